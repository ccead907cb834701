OTA saturation margin, DC gain and output common mode over the output swing

* SUPPLIES
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
ven en 0 0
vbias_en bias_en 0 pulse(0 {vdd} 1u 5n 5n 1 2)
vrst rst 0 0

* BIAS
* The bias block starts in a short transient with the OTA asleep, and an ideal source then
* carries its current into the OTA. An operating point of the two together often fails at
* ss_cold, because the bias core also has a zero-current solution.
xbias bias_en rst ib_out1 ib_out2 ib_out3 vocm_bias vicm_bias vdd 0 bias
vsense1 vdd load1 0
xload1 ib_out1 ib_out1 load1 vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
xload2 ib_out2 ib_out2 vdd vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
xload3 ib_out3 ib_out3 vdd vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
ibias ib 0 5u
vcm vocm 0 {vdd/2}
vic vicm 0 {0.225*vdd}

* DC LOOP
* Ideal unity feedback across the pair, offset by vset, places the differential output at vset
* while the CMFB alone sets the common mode.
vset set 0 dc 0 ac 1
einp inp 0 vol='v(vicm) + (v(outn) - v(outp) + v(set))/2'
einn inn 0 vol='v(vicm) + (v(outp) - v(outn) - v(set))/2'
xdut inp inn outp outn vocm ib en vdd_ota 0 ota

* OUTPUT CLAMP
* Closed only for the class-AB test, where it holds both outputs at vocm and vset becomes the
* input overdrive.
rclamp_p outp clamp_p 1e12
rclamp_n outn clamp_n 1e12
vclamp_p clamp_p vocm 0
vclamp_n clamp_n vocm 0
* Rough levels of every OTA node, from which the operating point converges directly.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ib)={vdd-0.57} v(xdut.pg)={vdd-0.5} v(xdut.vdd_on)={vdd-0.005} v(xdut.tail)=0.62
.nodeset v(xdut.left)=0.36 v(xdut.right)=0.36 v(xdut.casc_n)=0.6 v(xdut.bias_n)=0.24
.nodeset v(xdut.src_p)={vdd-0.21} v(xdut.src_n)={vdd-0.21} v(xdut.snk_p)=0.25 v(xdut.snk_n)=0.25
.nodeset v(xdut.cm_ref)={vdd-0.55} v(xdut.cm_error)={vdd-0.55} v(xdut.cm_comp)={vdd-0.55}
.nodeset v(xdut.rect_a)=0.01 v(xdut.rect_b)=0.01 v(xdut.turn_a)={vdd-0.1} v(xdut.turn_b)={vdd-0.1} v(xdut.drive_a)=0.01 v(xdut.drive_b)=0.01
.nodeset v(xdut.deg_a1)=0.35 v(xdut.deg_a2)=0.35 v(xdut.deg_b1)=0.35 v(xdut.deg_b2)=0.35

.control
save outp outn inp inn vocm vicm vsense1#branch vocm_bias vicm_bias vdd_ota#branch vclamp_p#branch vclamp_n#branch

* BIAS AT THIS CORNER
tran 20n 8u
let last = length(time) - 1
let ib_value = vsense1#branch[last]
let vocm_value = v(vocm_bias)[last]
let vicm_value = v(vicm_bias)[last]
let vdd_value = @vdd[dc]
alter ibias dc = $&ib_value
alter vcm dc = $&vocm_value
alter vic dc = $&vicm_value
alter ven dc = $&vdd_value
let ib_ua = ib_value*1e6
echo "ibias_ua = $&ib_ua"

set worst_margin = 1000
set worst_gain = 1000
set worst_offset = 0
set worst_overload = 0
set pmos = ( xref xbias_src xtail xin_p xin_n xslice_p xslice_n xsource_p xsource_n xcmfb_p xcmfb_n xcasc_p_p xcasc_p_n xcm_ref xcm_copy )
set nmos = ( xcasc_diode xbias_diode xload_p xload_n xsink_p xsink_n xcasc_n_p xcasc_n_n xsense_a xref_a xtail_a1 xtail_a2 xsense_b xref_b xtail_b1 xtail_b2 )

* FULL SWING
* The sleep switch and its inverter work in triode by design. So do the class-AB devices behind
* the rectifiers, which sit off in the dead zone at rest, and the rectifier copies, which
* leave saturation there. Vdsat is the PSP model's own vdss, which needs the schematic netlist
* for the device names. The output integrator peaks at 0.17 V a side in the filter, so the swing
* reaches 0.34 V differential.
foreach target -0.34 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.34
  alter vset dc = $target
  op
  let point_margin = 1000
  foreach device $pmos
    let margin = abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])
    if margin < point_margin
      let point_margin = margin
    end
  end
  foreach device $nmos
    let margin = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])
    if margin < point_margin
      let point_margin = margin
    end
  end
  let point_margin = point_margin*1000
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

* OVERLOAD
* Twice full scale, 0.3 V a side, where the CMFB must still sense the common mode.
foreach target -0.6 0.6
  alter vset dc = $target
  op
  let point_offset = abs((v(outp) + v(outn))/2 - v(vocm))*1000
  if point_offset > $worst_overload
    set worst_overload = "$&point_offset"
  end
end

* CLASS AB
* 0.1 V a side overdrives the pair fully. The figure is the larger of the two output currents,
* over the whole cell's quiescent current and over the quiescent current of one output branch.
* The smaller one is printed too, since the sink and the source of the boost differ.
alter vset dc = 0
op
let iq = -i(vdd_ota)
let ibranch = abs(@n.xdut.xcasc_p_p.nsg13_lv_pmos[ids])
set iq_value = "$&iq"
set ibranch_value = "$&ibranch"
alter rclamp_p = 1
alter rclamp_n = 1
alter vset dc = 0.2
op
let iout = max(abs(i(vclamp_p)), abs(i(vclamp_n)))
let ipeak_ua = iout*1e6
let iq_ua = $iq_value*1e6
let ipeak_ratio = iout/$iq_value
let ipeak_min_ratio = min(abs(i(vclamp_p)), abs(i(vclamp_n)))/$iq_value
let ipeak_branch_ratio = iout/$ibranch_value

echo "sat_margin_mv = $worst_margin"
echo "gain_min_db = $worst_gain"
echo "cm_offset_mv = $worst_offset"
echo "cm_overload_mv = $worst_overload"
echo "iq_ua = $&iq_ua"
echo "ipeak_ua = $&ipeak_ua"
echo "ipeak_ratio = $&ipeak_ratio"
echo "ipeak_min_ratio = $&ipeak_min_ratio"
echo "ipeak_branch_ratio = $&ipeak_branch_ratio"
.endc
.end
