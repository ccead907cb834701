.subckt ota inp inn outp outn vocm ibias en vdd vss

* SLEEP SWITCH
Xinv_p sleep en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, static
Xinv_n sleep en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum size, short channel held off in sleep
Xheader vdd_on sleep vdd vdd sg13_lv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ cuts every branch in sleep, L 0.4 leaks under 10 nA at ff_hot, 14 mV drop

* BIAS
Xref ibias ibias vdd_on vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 uA reference, 0.5 uA per um of width
Xref_n bias_n ibias vdd_on vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
Xdiode_n bias_n bias_n vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 uA diode, shaped like the CMFB tails
Xref_cn casc_n ibias vdd_on vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA
Xdiode_cn casc_n casc_n vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ W/L 1/20 lifts the gate so the sinks keep 0.21 to 0.25 V
Xref_cp casc_p bias_n vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 uA, shaped like its diode
Xdiode_cp casc_p casc_p vdd_on vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ W/L 1/4 leaves the sources 0.2 to 0.27 V of Vsd

* INPUT PAIR
* Each rectifier feeds the tail with a loop gain of 0.38 at balance and 1.9 once one side
* takes the whole tail, so a large step makes the tail grow on its own until the input
* difference collapses. Keep the balance gain well below 1, because rectifier mismatch moves
* it and the tail would latch there.
Xtail tail ibias vdd_on vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 4 uA fixed tail, 0.38 V of Vsd left at ss_cold
Xtail_a tail adapt_a vdd_on vdd sg13_lv_pmos w=3.8u l=1u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u $ 3.8 times the rectified current
Xtail_b tail adapt_b vdd_on vdd sg13_lv_pmos w=3.8u l=1u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u $ 3.8 times the rectified current
Xin_p left inp tail tail sg13_lv_pmos w=48u l=1.5u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u $ 72 um2 for flicker noise, W/L 32 stays weak near 20 uA
Xin_n right inn tail tail sg13_lv_pmos w=48u l=1.5u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u $ 72 um2 for flicker noise, W/L 32 stays weak near 20 uA
Xload_p left left vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA, W/L 1 and small area for a fast mirror pole
Xload_n right right vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA, W/L 1 and small area for a fast mirror pole

* CROSS MIRRORS
Xcross_p cross_p left vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the left input current
Xcross_casc_p up_n casc_n cross_p vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the copy at the Vds of the sinks
Xcross_n cross_n right vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the right input current
Xcross_casc_n up_p casc_n cross_n vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the copy at the Vds of the sinks
* wide-swing inputs, so the diodes sit at the Vsd of the output sources
Xup_diode_n up_mid_n up_n vdd_on vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA, W/L 2 for Vsg above the source Vsd
Xup_casc_n up_n casc_p up_mid_n vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the output cascode density, keeps its own Vsd at ff_hot
Xup_diode_p up_mid_p up_p vdd_on vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA, W/L 2 for Vsg above the source Vsd
Xup_casc_p up_p casc_p up_mid_p vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the output cascode density, keeps its own Vsd at ff_hot

* RECTIFIERS
Xrect_casc_a adapt_a casc_n rect_mid_a vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ no adaptive current without bias
Xrect_a_n rect_mid_a left vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the left current
Xrect_a_p adapt_a up_p vdd_on vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 of the opposite half, standing current keeps it awake
Xrect_a adapt_a adapt_a vdd_on vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ left minus 0.8 right, halved, into a W/L 1 diode
Xrect_casc_b adapt_b casc_n rect_mid_b vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ no adaptive current without bias
Xrect_b_n rect_mid_b right vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the right current
Xrect_b_p adapt_b up_n vdd_on vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.8 of the opposite half, standing current keeps it awake
Xrect_b adapt_b adapt_b vdd_on vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ right minus 0.8 left, halved, into a W/L 1 diode

* OUTPUT BRANCHES
Xsource_p src_p up_p vdd_on vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ B = 3, 2 um fingers like its diode
Xfixed_p src_p ibias vdd_on vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 uA, so the CMFB sinks stay on under mirror mismatch
Xcasc_p_p outp casc_p src_p vdd sg13_lv_pmos w=24u l=0.5u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ short, weak inversion, gain set by the NMOS side
Xcasc_n_p outp casc_n snk_p vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ L 4 for the best NMOS gm/gds, about 35
Xsink_p snk_p left vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ B = 3, 2 um fingers like its diode
Xcmfb_p snk_p cm_ctrl vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice cm_sink, takes back the fixed current
Xsource_n src_n up_n vdd_on vdd sg13_lv_pmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ B = 3, 2 um fingers like its diode
Xfixed_n src_n ibias vdd_on vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 uA, so the CMFB sinks stay on under mirror mismatch
Xcasc_p_n outn casc_p src_n vdd sg13_lv_pmos w=24u l=0.5u ng=5 as=5.28p ad=5.28p ps=31u pd=31u $ short, weak inversion, gain set by the NMOS side
Xcasc_n_n outn casc_n snk_n vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ L 4 for the best NMOS gm/gds, about 35
Xsink_n snk_n right vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ B = 3, 2 um fingers like its diode
Xcmfb_n snk_n cm_ctrl vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ twice cm_sink, takes back the fixed current

* CMFB
* The sense pairs work into an active load, so cm_error integrates the output common-mode
* error on the compensation capacitor and the output common mode ends at vocm whatever the
* output mirrors and the fixed sources mismatch. The zero resistor sets the loop's phase margin.
Xsense_a cm_error outp deg_a1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ wide for low Vgs, 16 um2 for offset
Xref_a cm_ref vocm deg_a2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same as the output side
Xdeg_a deg_a1 deg_a2 vss rppd w=0.5u l=20u b=10 $ 115 kohm, senses +-0.3 V a side at ss_cold
Xtail_a1 deg_a1 bias_n vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 uA, W/L 0.5 and 18 um2 for offset
Xtail_a2 deg_a2 bias_n vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 uA, W/L 0.5 and 18 um2 for offset
Xsense_b cm_error outn deg_b1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ wide for low Vgs, 16 um2 for offset
Xref_b cm_ref vocm deg_b2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ same as the output side
Xdeg_b deg_b1 deg_b2 vss rppd w=0.5u l=20u b=10 $ 115 kohm, senses +-0.3 V a side at ss_cold
Xtail_b1 deg_b1 bias_n vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 uA, W/L 0.5 and 18 um2 for offset
Xtail_b2 deg_b2 bias_n vss vss sg13_lv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 uA, W/L 0.5 and 18 um2 for offset
Xcm_diode cm_ref cm_ref vdd_on vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA, 64 um2 because its mismatch is an offset
Xcm_copy cm_error cm_ref vdd_on vdd sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA, 64 um2 because its mismatch is an offset

* CMFB DRIVER
* Keep the driver at the current density of cm_diode, so cm_error rests at the level of cm_ref
* and both halves of each sense pair see the same Vds. Any difference returns as an offset of
* about 0.07 mV per mV.
Xcm_drive cm_ctrl cm_error vdd_on vdd sg13_lv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 1.3 uA, small gate for a fast cm_error node
Xcm_sink cm_ctrl cm_ctrl vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.3 uA
Xzero cm_error cm_comp vss rppd w=0.5u l=20u b=10 $ 115 kohm, zero near 0.5 MHz
* A MIM capacitor, so the integrating node sees no gate leakage at ff_hot.
Xcomp cm_comp vdd_on cap_cmim w=57.8u l=57.8u $ 5 pF, 62 degrees of common-mode margin at ff_hot

* WIRING
Xwire_outp outp vss cparasitic c=20f
Xwire_outn outn vss cparasitic c=20f
Xwire_ibias ibias vss cparasitic c=30f
Xwire_cm_ctrl cm_ctrl vss cparasitic c=20f
Xwire_cm_error cm_error vss cparasitic c=20f
Xwire_vdd_on vdd_on vss cparasitic c=30f
.ends ota
