.subckt ota inp inn outp outn vocm ibias en vdd vss

* SLEEP SWITCH
Xinv_p sleep en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum size, static
Xinv_n sleep en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum size, short channel held off in sleep
Xheader vdd_on sleep vdd vdd sg13_lv_pmos w=60u l=0.4u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u   $ cuts every branch in sleep, wide for the boost current and a 7 mV drop at 1.14 V

* BIAS
* The reference current crosses Xshift, so ibias sits 78 mV below the mirror gates at tt (61 to
* 105 mV over the corners). The PMOS cascodes take their gates there, which keeps the sources
* just out of triode as their Vdsat grows towards ff_hot. At 1.14 V, fast and hot, a source and
* its cascode share 0.41 V at the top of the swing, so every mirror on pg runs at W/L 0.8 for a
* low Vdsat and the cascodes are wide for a low Vsg.
Xref pg pg vdd_on vdd sg13_lv_pmos w=28.8u l=6u ng=6 as=6.912p ad=5.472p ps=41.28u pd=31.08u   $ 5 uA, the unit finger of every PMOS mirror on pg
Xshift pg ibias vss rppd w=0.5u l=30u b=0 $ 15.4 kohm
Xbias_src casc_n pg vdd_on vdd sg13_lv_pmos w=4.8u l=6u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u   $ 0.84 uA, one unit
Xcasc_diode casc_n casc_n bias_n vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ W/L 1/2 keeps sinks and cascodes saturated over the swing at both ends
Xbias_diode bias_n bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ shaped like the sense tails

* INPUT PAIR
Xtail tail pg vdd_on vdd sg13_lv_pmos w=110.4u l=6u ng=23 as=21.696p ad=21.696p ps=124.24u pd=124.24u   $ 19.2 uA, 17.2 uA for the pair and the rest for its slices
Xin_p left inp tail tail sg13_lv_pmos w=240u l=0.8u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u   $ 192 um2 for flicker noise, W/L 300 stays in weak inversion
Xin_n right inn tail tail sg13_lv_pmos w=240u l=0.8u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u   $ 192 um2 for flicker noise, W/L 300 stays in weak inversion
Xslice_p rect_a inp tail tail sg13_lv_pmos w=28u l=0.8u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u   $ 7 fingers beside the left device's 60, sets the peak current
Xslice_n rect_b inn tail tail sg13_lv_pmos w=28u l=0.8u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u   $ 7 fingers beside the right device's 60, sets the peak current
Xload_p left left vss vss sg13_lv_nmos w=10.8u l=4.8u ng=6 as=2.592p ad=2.052p ps=17.28u pd=13.08u   $ 52 um2, gm/Id 8 to 14 leaves the input pair its Vds at 1.14 V, fast and hot
Xload_n right right vss vss sg13_lv_nmos w=10.8u l=4.8u ng=6 as=2.592p ad=2.052p ps=17.28u pd=13.08u   $ 52 um2, gm/Id 8 to 14 leaves the input pair its Vds at 1.14 V, fast and hot

* OUTPUT BRANCHES
* Each sink copies its side of the pair at a ratio of 1. The sources are fixed, so the output
* current is half the pair's difference current and the sources' noise is the only PMOS term.
Xsource_p src_p pg vdd_on vdd sg13_lv_pmos w=43.2u l=6u ng=9 as=8.928p ad=8.928p ps=51.72u pd=51.72u   $ 7.5 uA, 259 um2 for flicker noise, gm/Id 8.5 to 11
Xcmfb_p src_p cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ the rest of the sink current, one finger of cm_ref
Xcasc_p_p outp ibias src_p vdd sg13_lv_pmos w=192u l=1u ng=40 as=37.92p ad=36.48p ps=217.4u pd=207.2u   $ deep weak inversion for the lowest Vsg
Xcasc_n_p outp casc_n snk_p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ weak inversion, gm/gds 25
Xsink_p snk_p left vss vss sg13_lv_nmos w=10.8u l=4.8u ng=6 as=2.592p ad=2.052p ps=17.28u pd=13.08u   $ ratio 1 to its load
Xsource_n src_n pg vdd_on vdd sg13_lv_pmos w=43.2u l=6u ng=9 as=8.928p ad=8.928p ps=51.72u pd=51.72u   $ 7.5 uA, 259 um2 for flicker noise, gm/Id 8.5 to 11
Xcmfb_n src_n cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ the rest of the sink current, one finger of cm_ref
Xcasc_p_n outn ibias src_n vdd sg13_lv_pmos w=192u l=1u ng=40 as=37.92p ad=36.48p ps=217.4u pd=207.2u   $ deep weak inversion for the lowest Vsg
Xcasc_n_n outn casc_n snk_n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ weak inversion, gm/gds 25
Xsink_n snk_n right vss vss sg13_lv_nmos w=10.8u l=4.8u ng=6 as=2.592p ad=2.052p ps=17.28u pd=13.08u   $ ratio 1 to its load

* RECTIFIERS
* Each rectifier node takes a slice of one input device and loses a copy of the other side's load
* current and a small bleed. The slice follows the input at once, so a boost starts and stops
* with the input error itself and not with the slow load nodes. At rest the copy is 5.7 times
* the slice and holds rect_a near 0 V, and the pair must be steered past 0.85/0.15 before the
* node rises. Every node behind it sits off at rest, so the chain adds no current and no noise.
Xrect_n_a rect_a right vss vss sg13_lv_nmos w=7.2u l=4.8u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u   $ 0.67 of the right load, sets the dead zone
Xrect_bleed_a rect_a bias_n vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.2 uA, empties rect_a while the copy is still off
Xrect_a rect_a rect_a vss vss sg13_lv_nmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ small, so rect_a follows the slice within nanoseconds
Xrect_n_b rect_b left vss vss sg13_lv_nmos w=7.2u l=4.8u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u   $ 0.67 of the left load, sets the dead zone
Xrect_bleed_b rect_b bias_n vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.2 uA, empties rect_b while the copy is still off
Xrect_b rect_b rect_b vss vss sg13_lv_nmos w=0.8u l=0.3u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ small, so rect_b follows the slice within nanoseconds

* BOOST
* Side a sinks on outp and sources on outn, side b the reverse, both straight on the outputs so
* that the cascodes do not cap the current. Each side's sink and source come from one rectified
* current through mirrors of their own type, so they track over the corners. The sink passes
* one more node (drive_a), and its wider fingers give it about a third more current than the
* source. That excess cancels the node's delay, so a step leaves the common mode within a few
* tens of millivolts, where a statically balanced pair left over 100 mV for the CMFB to remove.
* The bleeds set each node's dead zone and end each pulse within nanoseconds.
Xturn_a turn_a rect_a vss vss sg13_lv_nmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u   $ 8 times rect_a
Xturn_diode_a turn_a turn_a vdd_on vdd sg13_lv_pmos w=3.4u l=0.3u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u   $ 0.3 um like the boost, for a fast node
Xbleed_a turn_a pg vdd_on vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 0.7 uA, above the leakage of turn_a at ff_hot
Xboost_p_a outn turn_a vdd_on vdd sg13_lv_pmos w=64.6u l=0.3u ng=13 as=13.02p ad=13.02p ps=74.81u pd=74.81u   $ 19 times its diode
Xdrive_a drive_a turn_a vdd_on vdd sg13_lv_pmos w=3.4u l=0.3u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u   $ once
Xdrive_diode_a drive_a drive_a vss vss sg13_lv_nmos w=1.2u l=0.18u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 0.18 um like the boost
Xdrive_bleed_a drive_a bias_n vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.4 uA, ends the sink's tail
Xboost_n_a outp drive_a vss vss sg13_lv_nmos w=22.8u l=0.18u ng=5 as=5.016p ad=5.016p ps=29.56u pd=29.56u   $ 19 times its diode by width; 0.18 um leaks least at ff_hot
Xturn_b turn_b rect_b vss vss sg13_lv_nmos w=6.4u l=0.3u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u   $ 8 times rect_b
Xturn_diode_b turn_b turn_b vdd_on vdd sg13_lv_pmos w=3.4u l=0.3u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u   $ 0.3 um like the boost, for a fast node
Xbleed_b turn_b pg vdd_on vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 0.7 uA, above the leakage of turn_b at ff_hot
Xboost_p_b outp turn_b vdd_on vdd sg13_lv_pmos w=64.6u l=0.3u ng=13 as=13.02p ad=13.02p ps=74.81u pd=74.81u   $ 19 times its diode
Xdrive_b drive_b turn_b vdd_on vdd sg13_lv_pmos w=3.4u l=0.3u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u   $ once
Xdrive_diode_b drive_b drive_b vss vss sg13_lv_nmos w=1.2u l=0.18u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ 0.18 um like the boost
Xdrive_bleed_b drive_b bias_n vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.4 uA, ends the sink's tail
Xboost_n_b outn drive_b vss vss sg13_lv_nmos w=22.8u l=0.18u ng=5 as=5.016p ad=5.016p ps=29.56u pd=29.56u   $ 19 times its diode by width; 0.18 um leaks least at ff_hot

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
* Four 1 pF units, since the kit's MIM is 30 um a side at most.
Xcomp_1 cm_comp vdd_on cap_cmim w=25.8u l=25.8u $ 4 pF in all, 60 degrees of common-mode margin at ff_hot
Xcomp_2 cm_comp vdd_on cap_cmim w=25.8u l=25.8u $ same as Xcomp_1
Xcomp_3 cm_comp vdd_on cap_cmim w=25.8u l=25.8u $ same as Xcomp_1
Xcomp_4 cm_comp vdd_on cap_cmim w=25.8u l=25.8u $ same as Xcomp_1

.ends ota
