.subckt ota inp inn outp outn vocm ibias en vdd vss

* SLEEP SWITCH
Xinv_p sleep en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum size, static
Xinv_n sleep en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum size, short channel held off in sleep
Xheader vdd_on sleep vdd vdd sg13_lv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ cuts every branch in sleep, 21 mV drop at ff_hot

* BIAS
* The reference current crosses Xshift, so ibias sits 80 mV below the mirror gates at tt (60 to
* 110 mV over the corners). The PMOS cascodes take their gates there, which keeps the sources
* just out of triode as their Vdsat grows towards ff_hot.
Xref pg pg vdd_on vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u   $ 5 uA, the unit finger of every PMOS mirror on pg
Xshift pg ibias vss rppd w=0.5u l=31u b=0 $ 16 kohm
Xbias_src casc_n pg vdd_on vdd sg13_lv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u   $ 0.84 uA, one unit
Xcasc_diode casc_n casc_n bias_n vss sg13_lv_nmos w=1.8u l=4u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u   $ W/L 1/2 keeps sinks and cascodes saturated over the swing at both ends
Xbias_diode bias_n bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ shaped like the sense tails

* INPUT PAIR
Xtail tail pg vdd_on vdd sg13_lv_pmos w=67.2u l=8u ng=21 as=13.248p ad=13.248p ps=78.68u pd=78.68u   $ 17.5 uA fixed tail, 3.5 times the reference
Xin_p left inp tail tail sg13_lv_pmos w=240u l=0.8u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u   $ 192 um2 for flicker noise, W/L 300 stays in weak inversion
Xin_n right inn tail tail sg13_lv_pmos w=240u l=0.8u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u   $ 192 um2 for flicker noise, W/L 300 stays in weak inversion
Xload_p left left vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u   $ 46 um2, gm/Id 8 to 14 leaves the input pair its Vds at ff_hot
Xload_n right right vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u   $ 46 um2, gm/Id 8 to 14 leaves the input pair its Vds at ff_hot

* OUTPUT BRANCHES
* Each sink copies its side of the pair at a ratio of 1. The sources are fixed, so the output
* current is half the pair's difference current and the sources' noise is the only PMOS term.
Xsource_p src_p pg vdd_on vdd sg13_lv_pmos w=28.8u l=8u ng=9 as=5.952p ad=5.952p ps=35.72u pd=35.72u   $ 7.5 uA, 230 um2 at gm/Id 8 for flicker noise
Xcmfb_p src_p cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ the rest of the sink current, one finger of cm_ref
Xcasc_p_p outp ibias src_p vdd sg13_lv_pmos w=96u l=1u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u   $ deep weak inversion for the lowest Vsg
Xcasc_n_p outp casc_n snk_p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ weak inversion, gm/gds 25
Xsink_p snk_p left vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u   $ ratio 1 to its load
Xsource_n src_n pg vdd_on vdd sg13_lv_pmos w=28.8u l=8u ng=9 as=5.952p ad=5.952p ps=35.72u pd=35.72u   $ 7.5 uA, 230 um2 at gm/Id 8 for flicker noise
Xcmfb_n src_n cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ the rest of the sink current, one finger of cm_ref
Xcasc_p_n outn ibias src_n vdd sg13_lv_pmos w=96u l=1u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u   $ deep weak inversion for the lowest Vsg
Xcasc_n_n outn casc_n snk_n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ weak inversion, gm/gds 25
Xsink_n snk_n right vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u   $ ratio 1 to its load

* RECTIFIERS
* rect_a carries 0.095 of the fixed tail less a third of the right current, which is positive only
* once the pair is steered past 0.29/0.71 of its tail. At rest the copy wins, holds rect_a below
* 80 mV and keeps every device behind it off, so they add no current and no noise. The adaptive
* tail then feeds back at most 0.4 of the fixed tail. The boost devices sink on one side and
* source on the other, sized so the adaptive tail current is returned to the outputs too.
Xrect_n_a rect_a right vss vss sg13_lv_nmos w=3.2u l=4.8u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u   $ a third of the right current
Xrect_p_a rect_a pg vdd_on vdd sg13_lv_pmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u   $ two units, 0.095 of the tail
Xrect_a rect_a rect_a vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ short channel, off at 80 mV even at ff_hot
Xboost_n_a snk_p rect_a vss vss sg13_lv_nmos w=10u l=0.18u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 20 times, behind the cascode so its leakage costs no gain
Xturn_a turn_a rect_a vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ once
Xturn_diode_a turn_a turn_a vdd_on vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ short channel like its mirrors
Xbleed_a turn_a pg vdd_on vdd sg13_lv_pmos w=0.15u l=9.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ 25 to 50 nA, above the leakage of turn_a at ff_hot
Xboost_p_a src_n turn_a vdd_on vdd sg13_lv_pmos w=24u l=0.18u ng=5 as=5.28p ad=5.28p ps=31u pd=31u   $ 24 times, the NMOS boost plus the adaptive tail
Xadapt_a tail turn_a vdd_on vdd sg13_lv_pmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 4 times
Xrect_n_b rect_b left vss vss sg13_lv_nmos w=3.2u l=4.8u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u   $ a third of the left current
Xrect_p_b rect_b pg vdd_on vdd sg13_lv_pmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u   $ two units, 0.095 of the tail
Xrect_b rect_b rect_b vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ short channel, off at 80 mV even at ff_hot
Xboost_n_b snk_n rect_b vss vss sg13_lv_nmos w=10u l=0.18u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 20 times, behind the cascode so its leakage costs no gain
Xturn_b turn_b rect_b vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ once
Xturn_diode_b turn_b turn_b vdd_on vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ short channel like its mirrors
Xbleed_b turn_b pg vdd_on vdd sg13_lv_pmos w=0.15u l=9.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ 25 to 50 nA, above the leakage of turn_b at ff_hot
Xboost_p_b src_p turn_b vdd_on vdd sg13_lv_pmos w=24u l=0.18u ng=5 as=5.28p ad=5.28p ps=31u pd=31u   $ 24 times, the NMOS boost plus the adaptive tail
Xadapt_b tail turn_b vdd_on vdd sg13_lv_pmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 4 times

* CMFB
* Each output has its own pair against vocm, so a differential swing moves the two pairs in
* opposite directions and their odd transfers cancel. One pair weighing both outputs left 6 to
* 10 mV of common-mode error at full swing. The pairs work into a mirror load, so cm_error
* integrates the error on the MIM capacitor.
Xsense_a cm_ref outp deg_a1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ wide for low Vgs, 16 um2 for offset
Xref_a cm_error vocm deg_a2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ same as the output side
Xtail_a1 deg_a1 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 0.9 uA, weak inversion for Vds at ss_cold, 64 um2 for offset
Xtail_a2 deg_a2 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 0.9 uA, weak inversion for Vds at ss_cold, 64 um2 for offset
Xdeg_a deg_a1 deg_a2 vss rppd w=0.5u l=20u b=37 $ 400 kohm, senses +-0.3 V a side at ss_cold
Xsense_b cm_ref outn deg_b1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ wide for low Vgs, 16 um2 for offset
Xref_b cm_error vocm deg_b2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ same as the output side
Xtail_b1 deg_b1 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 0.9 uA, weak inversion for Vds at ss_cold, 64 um2 for offset
Xtail_b2 deg_b2 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 0.9 uA, weak inversion for Vds at ss_cold, 64 um2 for offset
Xdeg_b deg_b1 deg_b2 vss rppd w=0.5u l=20u b=37 $ 400 kohm, senses +-0.3 V a side at ss_cold
Xcm_ref cm_ref cm_ref vdd_on vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 1.8 uA, 32 um2 keeps its pole above 5 MHz
Xcm_copy cm_error cm_ref vdd_on vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 1.8 uA, same as cm_ref
Xzero cm_error cm_comp vss rppd w=0.5u l=20u b=23 $ 250 kohm, zero near 160 kHz
* A MIM capacitor, so the integrating node sees no gate leakage at ff_hot.
Xcomp cm_comp vdd_on cap_cmim w=51.6u l=51.6u $ 4 pF, 60 degrees of common-mode margin at ff_hot

* WIRING
Xwire_outp outp vss cparasitic c=20f
Xwire_outn outn vss cparasitic c=20f
Xwire_ibias ibias vss cparasitic c=30f
Xwire_cm_error cm_error vss cparasitic c=20f
Xwire_vdd_on vdd_on vss cparasitic c=30f
.ends ota
