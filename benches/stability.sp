OTA differential and common-mode loop stability in the ladder, both clock phases
* benches/stability.py adds ota_cm_open, the OTA with the gates of its CMFB devices on a port of
* their own, and the cells that are not in the configuration's netlist.
.include spice/ladder_caps.spice

.param rdc=1e7 cload_w=40.7u

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vin_cm in_cm 0 {vdd/2}
rinp in_cm inp 1k
rinn in_cm inn 1k

* INTEGRATOR WITH PROBES
* The integrator of the filter, with a Tian probe (series source, shunt current source) between
* the OTA and each output, and another between the CMFB error node and the gates of the CMFB
* devices, which opens the common-mode loop inside the cell.
.subckt stage vgp vgn outp outn vocm vicm ibias en rst rstb vdd vss w=60u
xota vgn vgp drvp drvn vocm ibias en vdd vss cm_drive cm_gate ota_cm_open
vtestp outp drvp dc 0 ac 0
itestp vss outp dc 0 ac 0
vtestn outn drvn dc 0 ac 0
itestn vss outn dc 0 ac 0
vtestc cm_gate cm_drive dc 0 ac 0
itestc vss cm_gate dc 0 ac 0
xcap_p vgp outp cap_cmim w={w} l={w}
xcap_n vgn outn cap_cmim w={w} l={w}
xload_p outp vss cap_cmim w={cload_w} l={cload_w}
xload_n outn vss cap_cmim w={cload_w} l={cload_w}
xrst_out outp outn rst rstb vdd vss tgate
xrst_p vgp vicm rst vss nswitch
xrst_n vgn vicm rst vss nswitch
* The capacitive feedback passes no DC, so an ideal level shifter behind 10 Mohm (rdc) holds each
* virtual ground at vicm with the differential loop closed below a few kHz. Through 1 Gohm the
* input pair's gate current would lift the virtual grounds by 120 mV at ff_hot.
edc_p dc_p vss vol='v(vicm) + (v(outp) - v(outn))/2'
edc_n dc_n vss vol='v(vicm) - (v(outp) - v(outn))/2'
rdc_p dc_p vgp {rdc}
rdc_n dc_n vgn {rdc}
.ends stage

* LADDER IN ONE PHASE
* The filter's bias, integrators, switches and capacitors, with every switch a kit device held on
* or off by the phase levels on its ports. The chip's ADC, 1 pF a side behind 300 ohm, hangs on
* the output while p2 is high.
.subckt network p1 p1d p1db p2 p2d p2db inp inn bias_en rst rstb vdd vss
xbias bias_en rst ibias1 ibias2 ibias3 vocm vicm vdd vss bias
xs1 g1p g1n v1p v1n vocm vicm ibias1 bias_en rst rstb vdd vss stage w={ca1_w}
xs2 g2p g2n i2p i2n vocm vicm ibias2 bias_en rst rstb vdd vss stage w={ca2_w}
xs3 g3p g3n outp outn vocm vicm ibias3 bias_en rst rstb vdd vss stage w={ca3_w}
xt1p_vg t1p g1p p1 vss nswitch
xt1p_cm t1p vicm p2 vss nswitch
xt1n_vg t1n g1n p1 vss nswitch
xt1n_cm t1n vicm p2 vss nswitch
xt2p_vg t2p g2p p2 vss nswitch
xt2p_cm t2p vicm p1 vss nswitch
xt2n_vg t2n g2n p2 vss nswitch
xt2n_cm t2n vicm p1 vss nswitch
xt3p_vg t3p g3p p1 vss nswitch
xt3p_cm t3p vicm p2 vss nswitch
xt3n_vg t3n g3n p1 vss nswitch
xt3n_cm t3n vicm p2 vss nswitch
xcin_p t1p cin_p cap_cmim w={cin_w} l={cin_w}
xcin_n t1n cin_n cap_cmim w={cin_w} l={cin_w}
xcin_p_in inp cin_p p2d p2db vdd vss tgate
xcin_n_in inn cin_n p2d p2db vdd vss tgate
xcin_short cin_p cin_n p1d p1db vdd vss tgate
xc11_p t1p c11_p cap_cmim w={c11_w} l={c11_w}
xc11_n t1n c11_n cap_cmim w={c11_w} l={c11_w}
xc11_p_in v1p c11_p p1d p1db vdd vss tgate
xc11_p_cm c11_p vocm p2d p2db vdd vss tgate
xc11_n_in v1n c11_n p1d p1db vdd vss tgate
xc11_n_cm c11_n vocm p2d p2db vdd vss tgate
xc21_p t1p c21_p cap_cmim w={c21_w} l={c21_w}
xc21_n t1n c21_n cap_cmim w={c21_w} l={c21_w}
xc21_p_in i2p c21_p p1d p1db vdd vss tgate
xc21_p_cm c21_p vocm p2d p2db vdd vss tgate
xc21_n_in i2n c21_n p1d p1db vdd vss tgate
xc21_n_cm c21_n vocm p2d p2db vdd vss tgate
xc12_p t2n c12_p cap_cmim w={c12_w} l={c12_w}
xc12_n t2p c12_n cap_cmim w={c12_w} l={c12_w}
xc12_p_in v1p c12_p p2d p2db vdd vss tgate
xc12_p_cm c12_p vocm p1d p1db vdd vss tgate
xc12_n_in v1n c12_n p2d p2db vdd vss tgate
xc12_n_cm c12_n vocm p1d p1db vdd vss tgate
xc32_p t2p c32_p cap_cmim w={c32_w} l={c32_w}
xc32_n t2n c32_n cap_cmim w={c32_w} l={c32_w}
xc32_p_in outp c32_p p2d p2db vdd vss tgate
xc32_p_cm c32_p vocm p1d p1db vdd vss tgate
xc32_n_in outn c32_n p2d p2db vdd vss tgate
xc32_n_cm c32_n vocm p1d p1db vdd vss tgate
xc23_p t3n c23_p cap_cmim w={c23_w} l={c23_w}
xc23_n t3p c23_n cap_cmim w={c23_w} l={c23_w}
xc23_p_in i2p c23_p p1d p1db vdd vss tgate
xc23_p_cm c23_p vocm p2d p2db vdd vss tgate
xc23_n_in i2n c23_n p1d p1db vdd vss tgate
xc23_n_cm c23_n vocm p2d p2db vdd vss tgate
xc33_p t3n c33_p cap_cmim w={c33_w} l={c33_w}
xc33_n t3p c33_n cap_cmim w={c33_w} l={c33_w}
xc33_p_in outp c33_p p2d p2db vdd vss tgate
xc33_p_cm c33_p vocm p1d p1db vdd vss tgate
xc33_n_in outn c33_n p2d p2db vdd vss tgate
xc33_n_cm c33_n vocm p1d p1db vdd vss tgate
xcb31_p g1n outp cap_cmim w={cb31_w} l={cb31_w}
xcb31_n g1p outn cap_cmim w={cb31_w} l={cb31_w}
xcb13_p g3n v1p cap_cmim w={cb13_w} l={cb13_w}
xcb13_n g3p v1n cap_cmim w={cb13_w} l={cb13_w}
xw_v1p v1p vss cparasitic c=30f
xw_v1n v1n vss cparasitic c=30f
xw_i2p i2p vss cparasitic c=30f
xw_i2n i2n vss cparasitic c=30f
xw_outp outp vss cparasitic c=30f
xw_outn outn vss cparasitic c=30f
xw_t1p t1p vss cparasitic c=20f
xw_t1n t1n vss cparasitic c=20f
xw_t2p t2p vss cparasitic c=20f
xw_t2n t2n vss cparasitic c=20f
xw_t3p t3p vss cparasitic c=20f
xw_t3n t3n vss cparasitic c=20f
xw_g1p g1p vss cparasitic c=10f
xw_g1n g1n vss cparasitic c=10f
xw_g2p g2p vss cparasitic c=10f
xw_g2n g2n vss cparasitic c=10f
xw_g3p g3p vss cparasitic c=10f
xw_g3n g3n vss cparasitic c=10f
xw_vocm vocm vss cparasitic c=50f
xw_vicm vicm vss cparasitic c=50f
xw_ibias1 ibias1 vss cparasitic c=30f
xw_ibias2 ibias2 vss cparasitic c=30f
xw_ibias3 ibias3 vss cparasitic c=30f
radc_p outp adc_p 300
radc_n outn adc_n 300
xadc_p adc_p adc_sw_p cap_cmim w=25.8u l=25.8u
xadc_n adc_n adc_sw_n cap_cmim w=25.8u l=25.8u
xadc_sw_p adc_sw_p p2 vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xadc_sw_n adc_sw_n p2 vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends network

* PHASE P1 AND PHASE P2
* V1 and V3 integrate in p1 and hold in p2, where I2 integrates.
xna vdd vdd 0 0 0 vdd inp inn bias_en rst rstb vdd 0 network
xnb 0 0 vdd vdd vdd 0 inp inn bias_en rst rstb vdd 0 network

.control
set num_threads=1
save xna.v1p xna.v1n xna.i2p xna.i2n xna.outp xna.outn xnb.v1p xnb.v1n xnb.i2p xnb.i2n xnb.outp xnb.outn
+ xna.g1p xna.g1n xna.g2p xna.g2n xna.g3p xna.g3n xnb.g1p xnb.g1n xnb.g2p xnb.g2n xnb.g3p xnb.g3n
+ xna.vocm xnb.vocm xna.vicm xnb.vicm xna.xs1.cm_gate xna.xs2.cm_gate xna.xs3.cm_gate xnb.xs1.cm_gate xnb.xs2.cm_gate xnb.xs3.cm_gate
+ i(v.xna.xs1.vtestp) i(v.xna.xs2.vtestp) i(v.xna.xs3.vtestp) i(v.xnb.xs1.vtestp) i(v.xnb.xs2.vtestp) i(v.xnb.xs3.vtestp)
+ i(v.xna.xs1.vtestc) i(v.xna.xs2.vtestc) i(v.xna.xs3.vtestc) i(v.xnb.xs1.vtestc) i(v.xnb.xs2.vtestc) i(v.xnb.xs3.vtestc)

* OPERATING POINT
* Every AC analysis starts from this point, so each OTA's output common mode, its virtual
* grounds' distance from vicm, its output branch current and its bias current are printed. The
* margins are void where a bias core is caught in its zero-current state, or where a virtual
* ground sits more than 20 mV from vicm, which is the unsettled end of ngspice's supply ramp.
op
set nets = ( v1 i2 out )
let cm_worst = 0
let vg_worst = 0
let ibranch_min = 1e9
let ibranch_max = 0
let iref_min = 1e9
foreach net xna xnb
  foreach k 1 2 3
    set node = $nets[$k]
    let cm = abs((v({$net}.{$node}p) + v({$net}.{$node}n))/2 - v({$net}.vocm))*1000
    let vg = abs((v({$net}.g{$k}p) + v({$net}.g{$k}n))/2 - v({$net}.vicm))*1000
    let ibranch = abs(@n.{$net}.xs{$k}.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
    let iref = abs(@n.{$net}.xs{$k}.xota.xref.nsg13_lv_pmos[ids])*1e6
    if cm > cm_worst
      let cm_worst = cm
    end
    if vg > vg_worst
      let vg_worst = vg
    end
    if ibranch < ibranch_min
      let ibranch_min = ibranch
    end
    if ibranch > ibranch_max
      let ibranch_max = ibranch
    end
    if iref < iref_min
      let iref_min = iref
    end
  end
end
echo "op_cm_max_mv = $&cm_worst"
echo "op_vg_max_mv = $&vg_worst"
echo "op_ibranch_min_ua = $&ibranch_min"
echo "op_ibranch_max_ua = $&ibranch_max"
echo "op_ibias_min_ua = $&iref_min"
set op_ok = 1
if iref_min < 1
  set op_ok = 0
end
if vg_worst > 20
  set op_ok = 0
end

set labels = ( int1_int int1_hold int2_hold int2_int int3_int int3_hold )
set worst_dm = 1000
set worst_cm = 1000

* One loop is opened at a time, so the other two OTAs of each phase stay in closed loop. Each
* return ratio comes from a voltage and a current injection at the same probe (Tian).
foreach k 1 2 3
  set node = $nets[$k]

  * DIFFERENTIAL LOOP
  alter v.xna.xs{$k}.vtestp acmag = 1
  alter v.xna.xs{$k}.vtestn acmag = -1
  alter v.xnb.xs{$k}.vtestp acmag = 1
  alter v.xnb.xs{$k}.vtestn acmag = -1
  ac dec 20 10k 300meg
  set dm_voltage = $curplot
  let v_a = v(xna.{$node}p)
  let i_a = i(v.xna.xs{$k}.vtestp)
  let v_b = v(xnb.{$node}p)
  let i_b = i(v.xnb.xs{$k}.vtestp)
  alter v.xna.xs{$k}.vtestp acmag = 0
  alter v.xna.xs{$k}.vtestn acmag = 0
  alter v.xnb.xs{$k}.vtestp acmag = 0
  alter v.xnb.xs{$k}.vtestn acmag = 0
  alter i.xna.xs{$k}.itestp acmag = 1
  alter i.xna.xs{$k}.itestn acmag = -1
  alter i.xnb.xs{$k}.itestp acmag = 1
  alter i.xnb.xs{$k}.itestn acmag = -1
  ac dec 20 10k 300meg
  set dm_current = $curplot
  let v_a = {$dm_voltage}.v_a
  let i_a = {$dm_voltage}.i_a
  let v_b = {$dm_voltage}.v_b
  let i_b = {$dm_voltage}.i_b
  let loop_a = -1/(1 - 1/(2*(i_a*v(xna.{$node}p) - v_a*i(v.xna.xs{$k}.vtestp)) + v_a + i(v.xna.xs{$k}.vtestp)))
  let loop_b = -1/(1 - 1/(2*(i_b*v(xnb.{$node}p) - v_b*i(v.xnb.xs{$k}.vtestp)) + v_b + i(v.xnb.xs{$k}.vtestp)))
  alter i.xna.xs{$k}.itestp acmag = 0
  alter i.xna.xs{$k}.itestn acmag = 0
  alter i.xnb.xs{$k}.itestp acmag = 0
  alter i.xnb.xs{$k}.itestn acmag = 0

  * COMMON-MODE LOOP
  alter v.xna.xs{$k}.vtestc acmag = 1
  alter v.xnb.xs{$k}.vtestc acmag = 1
  ac dec 20 10k 300meg
  set cm_voltage = $curplot
  let v_a = v(xna.xs{$k}.cm_gate)
  let i_a = i(v.xna.xs{$k}.vtestc)
  let v_b = v(xnb.xs{$k}.cm_gate)
  let i_b = i(v.xnb.xs{$k}.vtestc)
  alter v.xna.xs{$k}.vtestc acmag = 0
  alter v.xnb.xs{$k}.vtestc acmag = 0
  alter i.xna.xs{$k}.itestc acmag = 1
  alter i.xnb.xs{$k}.itestc acmag = 1
  ac dec 20 10k 300meg
  let v_a = {$cm_voltage}.v_a
  let i_a = {$cm_voltage}.i_a
  let v_b = {$cm_voltage}.v_b
  let i_b = {$cm_voltage}.i_b
  let cmloop_a = -1/(1 - 1/(2*(i_a*v(xna.xs{$k}.cm_gate) - v_a*i(v.xna.xs{$k}.vtestc)) + v_a + i(v.xna.xs{$k}.vtestc)))
  let cmloop_b = -1/(1 - 1/(2*(i_b*v(xnb.xs{$k}.cm_gate) - v_b*i(v.xnb.xs{$k}.vtestc)) + v_b + i(v.xnb.xs{$k}.vtestc)))
  alter i.xna.xs{$k}.itestc acmag = 0
  alter i.xnb.xs{$k}.itestc acmag = 0

  * PHASE MARGINS
  * Each margin is read at the first fall of the return ratio through 0 dB, interpolated in
  * log frequency, and taken into -180 to 180 deg, since the unwrapped phase can start a turn
  * away.
  let ret_1_1 = {$dm_current}.loop_a
  let ret_2_1 = {$dm_current}.loop_b
  let ret_1_2 = cmloop_a
  let ret_2_2 = cmloop_b
  let npts = length(frequency)
  foreach phase 1 2
    let case = 2*($k - 1) + $phase
    set label = $labels[$&case]
    foreach mode 1 2
      let mag = db(ret_{$phase}_{$mode})
      let ph = 180/pi*cph(ret_{$phase}_{$mode})
      let idx = 0
      let hit = -1
      while idx < npts - 1
        if mag[idx] >= 0
          if mag[idx+1] < 0
            let hit = idx
            break
          end
        end
        let idx = idx + 1
      end
      let margin = -1000
      if hit >= 0
        let frac = mag[hit]/(mag[hit] - mag[hit+1])
        let margin = 180 + ph[hit] + frac*(ph[hit+1] - ph[hit])
        let margin = margin - 360*floor((margin + 180)/360)
      end
      if $op_ok eq 0
        let margin = -1000
      end
      if $mode eq 1
        echo "dm_pm_{$label}_deg = $&margin"
        if margin < $worst_dm
          set worst_dm = "$&margin"
        end
      else
        echo "cm_pm_{$label}_deg = $&margin"
        if margin < $worst_cm
          set worst_cm = "$&margin"
        end
      end
    end
  end
end

echo "dm_pm_deg = $worst_dm"
echo "cm_pm_deg = $worst_cm"
let dm_worst = $worst_dm
let cm_worst = $worst_cm
let pm_min = dm_worst
if cm_worst < dm_worst
  let pm_min = cm_worst
end
echo "pm_min_deg = $&pm_min"
.endc
.end
