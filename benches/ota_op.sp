OTA saturation margin and DC gain over the output swing
.param vicm=0.28

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vocm 0 {vdd/2}
ibias ib 0 5u

* DC LOOP
* Ideal unity feedback across the pair, offset by vset, places the differential output at vset
* while the CMFB alone sets the common mode.
vset set 0 dc 0 ac 1
einp inp 0 vol='vicm + (v(outn) - v(outp) + v(set))/2'
einn inn 0 vol='vicm + (v(outp) - v(outn) - v(set))/2'
xdut inp inn outp outn vocm ib en vdd 0 ota

.control
save outp outn inp inn vocm
set worst_margin = 1000
set worst_gain = 1000
set worst_offset = 0

* The sleep switch and its inverter are left out, since they work in triode by design, and so is
* the compensation capacitor. Vdsat is the PSP model's own vdss, which needs the schematic
* netlist for the device names.
foreach target -0.3 -0.2 -0.1 0 0.1 0.2 0.3
  alter vset dc = $target
  op
  let margin = vector(54)
  let margin[0] = abs(@n.xdut.xref.nsg13_lv_pmos[vds]) - abs(@n.xdut.xref.nsg13_lv_pmos[vdss])
  let margin[1] = abs(@n.xdut.xref_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xref_n.nsg13_lv_pmos[vdss])
  let margin[2] = abs(@n.xdut.xdiode_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xdiode_n.nsg13_lv_nmos[vdss])
  let margin[3] = abs(@n.xdut.xref_cn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xref_cn.nsg13_lv_pmos[vdss])
  let margin[4] = abs(@n.xdut.xdiode_cn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xdiode_cn.nsg13_lv_nmos[vdss])
  let margin[5] = abs(@n.xdut.xref_cp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xref_cp.nsg13_lv_nmos[vdss])
  let margin[6] = abs(@n.xdut.xdiode_cp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xdiode_cp.nsg13_lv_pmos[vdss])
  let margin[7] = abs(@n.xdut.xtail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtail.nsg13_lv_pmos[vdss])
  let margin[8] = abs(@n.xdut.xtail_a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtail_a.nsg13_lv_pmos[vdss])
  let margin[9] = abs(@n.xdut.xtail_b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtail_b.nsg13_lv_pmos[vdss])
  let margin[10] = abs(@n.xdut.xin_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xin_p.nsg13_lv_pmos[vdss])
  let margin[11] = abs(@n.xdut.xin_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xin_n.nsg13_lv_pmos[vdss])
  let margin[12] = abs(@n.xdut.xload_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xload_p.nsg13_lv_nmos[vdss])
  let margin[13] = abs(@n.xdut.xload_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xload_n.nsg13_lv_nmos[vdss])
  let margin[14] = abs(@n.xdut.xcross_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcross_p.nsg13_lv_nmos[vdss])
  let margin[15] = abs(@n.xdut.xcross_casc_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcross_casc_p.nsg13_lv_nmos[vdss])
  let margin[16] = abs(@n.xdut.xcross_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcross_n.nsg13_lv_nmos[vdss])
  let margin[17] = abs(@n.xdut.xcross_casc_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcross_casc_n.nsg13_lv_nmos[vdss])
  let margin[18] = abs(@n.xdut.xup_diode_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xup_diode_n.nsg13_lv_pmos[vdss])
  let margin[19] = abs(@n.xdut.xup_casc_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xup_casc_n.nsg13_lv_pmos[vdss])
  let margin[20] = abs(@n.xdut.xup_diode_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xup_diode_p.nsg13_lv_pmos[vdss])
  let margin[21] = abs(@n.xdut.xup_casc_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xup_casc_p.nsg13_lv_pmos[vdss])
  let margin[22] = abs(@n.xdut.xrect_casc_a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrect_casc_a.nsg13_lv_nmos[vdss])
  let margin[23] = abs(@n.xdut.xrect_a_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrect_a_n.nsg13_lv_nmos[vdss])
  let margin[24] = abs(@n.xdut.xrect_a_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xrect_a_p.nsg13_lv_pmos[vdss])
  let margin[25] = abs(@n.xdut.xrect_a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xrect_a.nsg13_lv_pmos[vdss])
  let margin[26] = abs(@n.xdut.xrect_casc_b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrect_casc_b.nsg13_lv_nmos[vdss])
  let margin[27] = abs(@n.xdut.xrect_b_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xrect_b_n.nsg13_lv_nmos[vdss])
  let margin[28] = abs(@n.xdut.xrect_b_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xrect_b_p.nsg13_lv_pmos[vdss])
  let margin[29] = abs(@n.xdut.xrect_b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xrect_b.nsg13_lv_pmos[vdss])
  let margin[30] = abs(@n.xdut.xsource_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource_p.nsg13_lv_pmos[vdss])
  let margin[31] = abs(@n.xdut.xfixed_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfixed_p.nsg13_lv_pmos[vdss])
  let margin[32] = abs(@n.xdut.xcasc_p_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcasc_p_p.nsg13_lv_pmos[vdss])
  let margin[33] = abs(@n.xdut.xcasc_n_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcasc_n_p.nsg13_lv_nmos[vdss])
  let margin[34] = abs(@n.xdut.xsink_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink_p.nsg13_lv_nmos[vdss])
  let margin[35] = abs(@n.xdut.xcmfb_p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcmfb_p.nsg13_lv_nmos[vdss])
  let margin[36] = abs(@n.xdut.xsource_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsource_n.nsg13_lv_pmos[vdss])
  let margin[37] = abs(@n.xdut.xfixed_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfixed_n.nsg13_lv_pmos[vdss])
  let margin[38] = abs(@n.xdut.xcasc_p_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcasc_p_n.nsg13_lv_pmos[vdss])
  let margin[39] = abs(@n.xdut.xcasc_n_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcasc_n_n.nsg13_lv_nmos[vdss])
  let margin[40] = abs(@n.xdut.xsink_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsink_n.nsg13_lv_nmos[vdss])
  let margin[41] = abs(@n.xdut.xcmfb_n.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcmfb_n.nsg13_lv_nmos[vdss])
  let margin[42] = abs(@n.xdut.xsense_a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsense_a.nsg13_lv_nmos[vdss])
  let margin[43] = abs(@n.xdut.xref_a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xref_a.nsg13_lv_nmos[vdss])
  let margin[44] = abs(@n.xdut.xtail_a1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtail_a1.nsg13_lv_nmos[vdss])
  let margin[45] = abs(@n.xdut.xtail_a2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtail_a2.nsg13_lv_nmos[vdss])
  let margin[46] = abs(@n.xdut.xsense_b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xsense_b.nsg13_lv_nmos[vdss])
  let margin[47] = abs(@n.xdut.xref_b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xref_b.nsg13_lv_nmos[vdss])
  let margin[48] = abs(@n.xdut.xtail_b1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtail_b1.nsg13_lv_nmos[vdss])
  let margin[49] = abs(@n.xdut.xtail_b2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtail_b2.nsg13_lv_nmos[vdss])
  let margin[50] = abs(@n.xdut.xcm_diode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcm_diode.nsg13_lv_pmos[vdss])
  let margin[51] = abs(@n.xdut.xcm_copy.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcm_copy.nsg13_lv_pmos[vdss])
  let margin[52] = abs(@n.xdut.xcm_drive.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcm_drive.nsg13_lv_pmos[vdss])
  let margin[53] = abs(@n.xdut.xcm_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcm_sink.nsg13_lv_nmos[vdss])
  let point_margin = vecmin(margin)*1000
  let point_offset = abs((v(outp) + v(outn))/2 - v(vocm))*1000
  if point_offset > $worst_offset
    set worst_offset = "$&point_offset"
  end
  if point_margin < $worst_margin
    set worst_margin = "$&point_margin"
  end
  ac lin 1 10 10
  let point_gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  if point_gain < $worst_gain
    set worst_gain = "$&point_gain"
  end
end

echo "sat_margin_mv = $worst_margin"
echo "gain_min_db = $worst_gain"
echo "cm_offset_mv = $worst_offset"
.endc
.end
