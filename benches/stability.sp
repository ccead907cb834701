OTA differential and common-mode loop stability in the ladder, both clock phases
.include spice/ladder_caps.spice
* The bias block is a stimulus here. Where it is a cell of the configuration, signoff's copy
* replaces this one.
.include spice/bias.spice
.param cpar=0.3p cadc_w=25.8u cload_w=40.7u

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 0
vbias_en bias_en 0 pulse(0 {vdd} 1u 5n 5n 1 2)
vrst rst 0 0

* BIAS
* The bias block starts in a short transient with the OTAs asleep, and ideal sources then carry
* its current and common modes. An operating point of the bias and the OTAs together often
* fails at ss_cold, because the bias core also has a zero-current solution.
xbias bias_en rst ib_out1 ib_out2 ib_out3 vocm_bias vicm_bias vdd 0 bias
vsense1 vdd load1 0
xload1 ib_out1 ib_out1 load1 vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
xload2 ib_out2 ib_out2 vdd vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
xload3 ib_out3 ib_out3 vdd vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u
vcm vocm 0 {vdd/2}
vic vicm 0 {0.225*vdd}
ibias_a1 ib_a1 0 5u
ibias_a2 ib_a2 0 5u
ibias_a3 ib_a3 0 5u
ibias_b1 ib_b1 0 5u
ibias_b2 ib_b2 0 5u
ibias_b3 ib_b3 0 5u

* Network a is phase p1 (V1 and V3 integrate, I2 holds) and network b is phase p2 (I2
* integrates, V1 and V3 hold). Each holds the three OTAs with the capacitors that their
* switches connect in that phase. The top-plate and bottom-plate switches are left out, and
* every virtual ground carries cpar for them and their wiring.

* Each OTA drives its loads through a Tian probe (series source, shunt current source), and
* its vocm pin has its own source for the common-mode run.
.subckt stage vgp vgn outp outn vocm_ac ibias en vdd vss vicm
xota vgn vgp drvp drvn vocm_ac ibias en vdd vss ota
vtestp outp drvp dc 0 ac 0
itestp vss outp dc 0 ac 0
vtestn outn drvn dc 0 ac 0
itestn vss outn dc 0 ac 0
xwire_p outp vss cparasitic c=30f
xwire_n outn vss cparasitic c=30f
xload_p outp vss cap_cmim w={cload_w} l={cload_w}
xload_n outn vss cap_cmim w={cload_w} l={cload_w}
xpar_p vgp vss cparasitic c={cpar}
xpar_n vgn vss cparasitic c={cpar}
* The capacitive feedback passes no DC, so an ideal level shifter behind 10 Mohm holds each
* virtual ground at vicm with the differential loop closed below a few kHz. Through 1 Gohm the
* input pair's gate current would lift the virtual grounds by 120 mV at ff_hot.
edc_p dc_p vss vol='v(vicm) + (v(outp) - v(outn))/2'
edc_n dc_n vss vol='v(vicm) - (v(outp) - v(outn))/2'
rdc_p dc_p vgp 1e7
rdc_n dc_n vgn 1e7
* Every analysis repeats the operating point of six OTAs, which converges from these rough
* levels.
.nodeset v(drvp)={vdd/2} v(drvn)={vdd/2} v(vgp)={0.225*vdd} v(vgn)={0.225*vdd} v(ibias)={vdd-0.57}
.nodeset v(xota.pg)={vdd-0.5} v(xota.vdd_on)={vdd-0.005} v(xota.tail)=0.62 v(xota.left)=0.36 v(xota.right)=0.36
.nodeset v(xota.casc_n)=0.6 v(xota.bias_n)=0.24 v(xota.src_p)={vdd-0.21} v(xota.src_n)={vdd-0.21}
.nodeset v(xota.snk_p)=0.25 v(xota.snk_n)=0.25 v(xota.cm_ref)={vdd-0.55} v(xota.cm_error)={vdd-0.55}
.nodeset v(xota.cm_comp)={vdd-0.55} v(xota.rect_a)=0.01 v(xota.rect_b)=0.01 v(xota.turn_a)={vdd-0.015}
.nodeset v(xota.turn_b)={vdd-0.015} v(xota.drive_a)=0.01 v(xota.drive_b)=0.01
.nodeset v(xota.deg_a1)=0.35 v(xota.deg_a2)=0.35 v(xota.deg_b1)=0.35 v(xota.deg_b2)=0.35
.ends stage

vcm_a1 vocm_a1 0 dc {vdd/2} ac 0
vcm_a2 vocm_a2 0 dc {vdd/2} ac 0
vcm_a3 vocm_a3 0 dc {vdd/2} ac 0
vcm_b1 vocm_b1 0 dc {vdd/2} ac 0
vcm_b2 vocm_b2 0 dc {vdd/2} ac 0
vcm_b3 vocm_b3 0 dc {vdd/2} ac 0

* PHASE P1
xa1 g1p_a g1n_a v1p_a v1n_a vocm_a1 ib_a1 en vdd 0 vicm stage
xa2 g2p_a g2n_a i2p_a i2n_a vocm_a2 ib_a2 en vdd 0 vicm stage
xa3 g3p_a g3n_a o3p_a o3n_a vocm_a3 ib_a3 en vdd 0 vicm stage
xca1_p g1p_a v1p_a cap_cmim w={ca1_w} l={ca1_w}
xca1_n g1n_a v1n_a cap_cmim w={ca1_w} l={ca1_w}
xca2_p g2p_a i2p_a cap_cmim w={ca2_w} l={ca2_w}
xca2_n g2n_a i2n_a cap_cmim w={ca2_w} l={ca2_w}
xca3_p g3p_a o3p_a cap_cmim w={ca3_w} l={ca3_w}
xca3_n g3n_a o3n_a cap_cmim w={ca3_w} l={ca3_w}
* The input branch shorts its bottom plates while it transfers.
xcin_p_a g1p_a cin_a cap_cmim w={cin_w} l={cin_w}
xcin_n_a g1n_a cin_a cap_cmim w={cin_w} l={cin_w}
rcin_a cin_a vocm 1e9
xc11_p_a g1p_a v1p_a cap_cmim w={c11_w} l={c11_w}
xc11_n_a g1n_a v1n_a cap_cmim w={c11_w} l={c11_w}
xc21_p_a g1p_a i2p_a cap_cmim w={c21_w} l={c21_w}
xc21_n_a g1n_a i2n_a cap_cmim w={c21_w} l={c21_w}
xc23_p_a g3n_a i2p_a cap_cmim w={c23_w} l={c23_w}
xc23_n_a g3p_a i2n_a cap_cmim w={c23_w} l={c23_w}
xc33_p_a g3n_a vocm cap_cmim w={c33_w} l={c33_w}
xc33_n_a g3p_a vocm cap_cmim w={c33_w} l={c33_w}
xcb31_p_a g1n_a o3p_a cap_cmim w={cb31_w} l={cb31_w}
xcb31_n_a g1p_a o3n_a cap_cmim w={cb31_w} l={cb31_w}
xcb13_p_a g3n_a v1p_a cap_cmim w={cb13_w} l={cb13_w}
xcb13_n_a g3p_a v1n_a cap_cmim w={cb13_w} l={cb13_w}

* PHASE P2
xb1 g1p_b g1n_b v1p_b v1n_b vocm_b1 ib_b1 en vdd 0 vicm stage
xb2 g2p_b g2n_b i2p_b i2n_b vocm_b2 ib_b2 en vdd 0 vicm stage
xb3 g3p_b g3n_b o3p_b o3n_b vocm_b3 ib_b3 en vdd 0 vicm stage
xca1_p_b g1p_b v1p_b cap_cmim w={ca1_w} l={ca1_w}
xca1_n_b g1n_b v1n_b cap_cmim w={ca1_w} l={ca1_w}
xca2_p_b g2p_b i2p_b cap_cmim w={ca2_w} l={ca2_w}
xca2_n_b g2n_b i2n_b cap_cmim w={ca2_w} l={ca2_w}
xca3_p_b g3p_b o3p_b cap_cmim w={ca3_w} l={ca3_w}
xca3_n_b g3n_b o3n_b cap_cmim w={ca3_w} l={ca3_w}
xc12_p_b g2n_b v1p_b cap_cmim w={c12_w} l={c12_w}
xc12_n_b g2p_b v1n_b cap_cmim w={c12_w} l={c12_w}
xc32_p_b g2p_b o3p_b cap_cmim w={c32_w} l={c32_w}
xc32_n_b g2n_b o3n_b cap_cmim w={c32_w} l={c32_w}
xc33_p_b vicm o3p_b cap_cmim w={c33_w} l={c33_w}
xc33_n_b vicm o3n_b cap_cmim w={c33_w} l={c33_w}
xcb31_p_b g1n_b o3p_b cap_cmim w={cb31_w} l={cb31_w}
xcb31_n_b g1p_b o3n_b cap_cmim w={cb31_w} l={cb31_w}
xcb13_p_b g3n_b v1p_b cap_cmim w={cb13_w} l={cb13_w}
xcb13_n_b g3p_b v1n_b cap_cmim w={cb13_w} l={cb13_w}
xadc_p o3p_b 0 cap_cmim w={cadc_w} l={cadc_w}
xadc_n o3n_b 0 cap_cmim w={cadc_w} l={cadc_w}

.control
save vsense1#branch vocm_bias vicm_bias

* BIAS AT THIS CORNER
tran 20n 8u
let last = length(time) - 1
let ib_value = vsense1#branch[last]
let vocm_value = v(vocm_bias)[last]
let vicm_value = v(vicm_bias)[last]
let vdd_value = @vdd[dc]
foreach source ibias_a1 ibias_a2 ibias_a3 ibias_b1 ibias_b2 ibias_b3
  alter $source dc = $&ib_value
end
foreach source vcm vcm_a1 vcm_a2 vcm_a3 vcm_b1 vcm_b2 vcm_b3
  alter $source dc = $&vocm_value
end
alter vic dc = $&vicm_value
alter ven dc = $&vdd_value
set vocm_level = "$&vocm_value"


save v1p_a i2p_a o3p_a v1p_b i2p_b o3p_b v1n_a i2n_a o3n_a v1n_b i2n_b o3n_b
+ i(v.xa1.vtestp) i(v.xa2.vtestp) i(v.xa3.vtestp) i(v.xb1.vtestp) i(v.xb2.vtestp) i(v.xb3.vtestp)

* OPERATING POINT
* Every AC analysis starts from this point, so each OTA's output common mode and output branch
* current are printed beside the ota_op bench's cm_offset_mv and ibranch_ua.
op
let cm_a1 = abs((v(v1p_a) + v(v1n_a))/2 - $vocm_level)*1000
let cm_a2 = abs((v(i2p_a) + v(i2n_a))/2 - $vocm_level)*1000
let cm_a3 = abs((v(o3p_a) + v(o3n_a))/2 - $vocm_level)*1000
let cm_b1 = abs((v(v1p_b) + v(v1n_b))/2 - $vocm_level)*1000
let cm_b2 = abs((v(i2p_b) + v(i2n_b))/2 - $vocm_level)*1000
let cm_b3 = abs((v(o3p_b) + v(o3n_b))/2 - $vocm_level)*1000
compose cm_list values $&cm_a1 $&cm_a2 $&cm_a3 $&cm_b1 $&cm_b2 $&cm_b3
let op_cm_max_mv = vecmax(cm_list)
let ib_a1 = abs(@n.xa1.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
let ib_a2 = abs(@n.xa2.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
let ib_a3 = abs(@n.xa3.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
let ib_b1 = abs(@n.xb1.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
let ib_b2 = abs(@n.xb2.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
let ib_b3 = abs(@n.xb3.xota.xcasc_p_p.nsg13_lv_pmos[ids])*1e6
compose ibranch_list values $&ib_a1 $&ib_a2 $&ib_a3 $&ib_b1 $&ib_b2 $&ib_b3
let op_ibranch_min_ua = vecmin(ibranch_list)
let op_ibranch_max_ua = vecmax(ibranch_list)
echo "op_cm_max_mv = $&op_cm_max_mv"
echo "op_ibranch_min_ua = $&op_ibranch_min_ua"
echo "op_ibranch_max_ua = $&op_ibranch_max_ua"

set outputs = ( v1 i2 o3 )
set labels = ( int1_int int1_hold int2_hold int2_int int3_int int3_hold )
set modes = ( dm cm )
set worst_dm = 1000
set worst_cm = 1000

* One loop is opened at a time, so the other two OTAs of each phase stay in closed loop.
foreach k 1 2 3
  set node = $outputs[$k]

  * DIFFERENTIAL LOOP, VOLTAGE INJECTION
  alter v.xa{$k}.vtestp acmag = 1
  alter v.xa{$k}.vtestn acmag = -1
  alter v.xb{$k}.vtestp acmag = 1
  alter v.xb{$k}.vtestn acmag = -1
  ac dec 20 10k 300meg
  set voltage_run = $curplot
  let v_a = v({$node}p_a)
  let i_a = i(v.xa{$k}.vtestp)
  let v_b = v({$node}p_b)
  let i_b = i(v.xb{$k}.vtestp)
  alter v.xa{$k}.vtestp acmag = 0
  alter v.xa{$k}.vtestn acmag = 0
  alter v.xb{$k}.vtestp acmag = 0
  alter v.xb{$k}.vtestn acmag = 0

  * DIFFERENTIAL LOOP, CURRENT INJECTION
  alter i.xa{$k}.itestp acmag = 1
  alter i.xa{$k}.itestn acmag = -1
  alter i.xb{$k}.itestp acmag = 1
  alter i.xb{$k}.itestn acmag = -1
  ac dec 20 10k 300meg
  set current_run = $curplot
  let v_a = {$voltage_run}.v_a
  let i_a = {$voltage_run}.i_a
  let v_b = {$voltage_run}.v_b
  let i_b = {$voltage_run}.i_b
  let loop_a = -1/(1 - 1/(2*(i_a*v({$node}p_a) - v_a*i(v.xa{$k}.vtestp)) + v_a + i(v.xa{$k}.vtestp)))
  let loop_b = -1/(1 - 1/(2*(i_b*v({$node}p_b) - v_b*i(v.xb{$k}.vtestp)) + v_b + i(v.xb{$k}.vtestp)))
  alter i.xa{$k}.itestp acmag = 0
  alter i.xa{$k}.itestn acmag = 0
  alter i.xb{$k}.itestp acmag = 0
  alter i.xb{$k}.itestn acmag = 0

  * COMMON-MODE LOOP
  * The CMFB loop closes inside the cell, and its pair weighs vocm and the output common mode
  * alike, so the return ratio is T = H/(1 - H) from the response H of the output common
  * mode to vocm. This holds near the crossover. At low frequency the 0.3 % gain difference
  * between the two inputs caps the estimate near 50 dB, though the integrating CMFB has far more.
  alter vcm_a$k acmag = 1
  alter vcm_b$k acmag = 1
  ac dec 20 10k 300meg
  let h_a = (v({$node}p_a) + v({$node}n_a))/2
  let h_b = (v({$node}p_b) + v({$node}n_b))/2
  let cmloop_a = h_a/(1 - h_a)
  let cmloop_b = h_b/(1 - h_b)
  alter vcm_a$k acmag = 0
  alter vcm_b$k acmag = 0

  * PHASE MARGINS
  * Each margin is read at the first fall of the return ratio through 0 dB, interpolated in
  * log frequency.
  let ret_1_1 = {$current_run}.loop_a
  let ret_2_1 = {$current_run}.loop_b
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
      end
      set mode_name = $modes[$mode]
      echo "{$mode_name}_pm_{$label}_deg = $&margin"
      if $mode eq 1
        if margin < $worst_dm
          set worst_dm = "$&margin"
        end
      else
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
