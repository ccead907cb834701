.subckt ota inp inn outp outn vocm ibias en vdd vss

* SLEEP SWITCH
Xinv_p sleep en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ minimum size, static
Xinv_n sleep en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                  $ minimum size, short channel held off in sleep
Xheader vdd_on sleep vdd vdd sg13_lv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u                  $ cuts every branch in sleep

* BIAS
Xref pg pg vdd_on vdd sg13_lv_pmos w=19.2u l=8u ng=6 as=4.608p ad=3.648p ps=28.48u pd=21.48u                  $ 5 uA reference
Xbias_src casc_n pg vdd_on vdd sg13_lv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u                  $ 1 uA
Xcasc_diode casc_n casc_n bias_n vss sg13_lv_nmos w=1.8u l=4u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u                  $ lifts casc_n above bias_n
Xbias_diode bias_n bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                  $ 1 uA, shaped like the sense tails

Xshift pg ibias vss rppd w=0.5u l=31u b=0 $ 16 kohm

* INPUT PAIR
Xtail tail pg vdd_on vdd sg13_lv_pmos w=67.2u l=8u ng=21 as=13.248p ad=13.248p ps=78.68u pd=78.68u                  $ 17.5 uA fixed tail
Xin_p left inp tail tail sg13_lv_pmos w=240u l=0.8u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u                  $ 128 um2
Xin_n right inn tail tail sg13_lv_pmos w=240u l=0.8u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u                  $ 128 um2
Xload_p left left vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u                  $ 41 um2
Xload_n right right vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u                  $ 41 um2

* OUTPUT BRANCHES
Xsource_p src_p pg vdd_on vdd sg13_lv_pmos w=28.8u l=8u ng=9 as=5.952p ad=5.952p ps=35.72u pd=35.72u                  $ 7.5 uA
Xcmfb_p src_p cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ 1 uA
Xcasc_p_p outp ibias src_p vdd sg13_lv_pmos w=96u l=1u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u                  $ weak inversion
Xcasc_n_p outp casc_n snk_p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u                  $ gm/gds
Xsink_p snk_p left vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u                  $ B = 1
Xsource_n src_n pg vdd_on vdd sg13_lv_pmos w=28.8u l=8u ng=9 as=5.952p ad=5.952p ps=35.72u pd=35.72u                  $ 7.5 uA
Xcmfb_n src_n cm_error vdd_on vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ 1 uA
Xcasc_p_n outn ibias src_n vdd sg13_lv_pmos w=96u l=1u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u                  $ weak inversion
Xcasc_n_n outn casc_n snk_n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u                  $ gm/gds
Xsink_n snk_n right vss vss sg13_lv_nmos w=9.6u l=4.8u ng=6 as=2.304p ad=1.824p ps=15.68u pd=11.88u                  $ B = 1

* RECTIFIERS
Xrect_n_a rect_a right vss vss sg13_lv_nmos w=3.2u l=4.8u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u               $ quarter
Xrect_p_a rect_a pg vdd_on vdd sg13_lv_pmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u               $ reference
Xrect_a rect_a rect_a vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ rectified
Xboost_n_a snk_p rect_a vss vss sg13_lv_nmos w=10u l=0.18u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u               $ K
Xturn_a turn_a rect_a vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ copy
Xturn_diode_a turn_a turn_a vdd_on vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ diode
Xbleed_a turn_a pg vdd_on vdd sg13_lv_pmos w=0.15u l=9.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ bleeder
Xboost_p_a src_n turn_a vdd_on vdd sg13_lv_pmos w=24u l=0.18u ng=5 as=5.28p ad=5.28p ps=31u pd=31u               $ K
Xadapt_a tail turn_a vdd_on vdd sg13_lv_pmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ A
Xrect_n_b rect_b left vss vss sg13_lv_nmos w=3.2u l=4.8u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u               $ quarter
Xrect_p_b rect_b pg vdd_on vdd sg13_lv_pmos w=6.4u l=8u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u               $ reference
Xrect_b rect_b rect_b vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ rectified
Xboost_n_b snk_n rect_b vss vss sg13_lv_nmos w=10u l=0.18u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u               $ K
Xturn_b turn_b rect_b vss vss sg13_lv_nmos w=0.5u l=0.18u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ copy
Xturn_diode_b turn_b turn_b vdd_on vdd sg13_lv_pmos w=1u l=0.18u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ diode
Xbleed_b turn_b pg vdd_on vdd sg13_lv_pmos w=0.15u l=9.6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ bleeder
Xboost_p_b src_p turn_b vdd_on vdd sg13_lv_pmos w=24u l=0.18u ng=5 as=5.28p ad=5.28p ps=31u pd=31u               $ K
Xadapt_b tail turn_b vdd_on vdd sg13_lv_pmos w=4u l=0.18u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ A

* CMFB
Xsense_a cm_ref outp deg_a1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u         $ sense
Xref_a cm_error vocm deg_a2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u         $ reference
Xtail_a1 deg_a1 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u         $ tail
Xtail_a2 deg_a2 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u         $ tail
Xdeg_a deg_a1 deg_a2 vss rppd w=0.5u l=20u b=37 $ 400 kohm
Xsense_b cm_ref outn deg_b1 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u         $ sense
Xref_b cm_error vocm deg_b2 vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u         $ reference
Xtail_b1 deg_b1 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u         $ tail
Xtail_b2 deg_b2 bias_n vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u         $ tail
Xdeg_b deg_b1 deg_b2 vss rppd w=0.5u l=20u b=37 $ 400 kohm
Xcm_ref cm_ref cm_ref vdd_on vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                  $ 2 uA
Xcm_copy cm_error cm_ref vdd_on vdd sg13_lv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                  $ 2 uA
Xzero cm_error cm_comp vss rppd w=0.5u l=20u b=23 $ 250 kohm
Xcomp cm_comp vdd_on cap_cmim w=51.6u l=51.6u $ 2 pF

* WIRING
Xwire_outp outp vss cparasitic c=20f
Xwire_outn outn vss cparasitic c=20f
Xwire_ibias ibias vss cparasitic c=30f
Xwire_cm_error cm_error vss cparasitic c=20f
Xwire_vdd_on vdd_on vss cparasitic c=30f
.ends ota
