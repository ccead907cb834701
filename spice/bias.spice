.subckt bias bias_en rst ibias1 ibias2 ibias3 vocm vicm vdd vss

* ENABLE AND RESET LOGIC
xp_en_b en_b bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xn_en_b en_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xp_leg_rst leg_b rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum nand
xp_leg_en leg_b bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum nand
xn_leg_rst leg_b rst leg_stack vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum nand
xn_leg_en leg_stack bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum nand
xp_leg leg leg_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xn_leg leg leg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter

* CORE HEADER
xp_head vcore en_b vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 14 mV drop at 7.5 uA, 1.3 nA off at ff_hot

* BETA MULTIPLIER
xp_a nbias pbias vcore vcore sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u   $ long for mirror output resistance, two fingers for the common centroid
xp_b pbias pbias vcore vcore sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u   $ matches xp_a
xn_ak nbias vcn core_a vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ same current density as the sink cascodes, wide for matching
xn_a core_a nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u   $ weak inversion at 2.5 uA
xn_bk pbias vcn core_b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ matches xn_ak
xn_b core_b nbias degen vss sg13_lv_nmos w=64u l=1u ng=16 as=21.76p ad=12.16p ps=138.88u pd=70.08u   $ K = 4
xr_core degen vss vss rppd w=1u l=71.5u b=0   $ 18.4 kohm, sets 5 uA sinks at tt

* START-UP
* kick is precharged high in sleep, so xn_kick pulls pbias down as the header turns on. Once the
* core runs, vcn discharges kick and nothing recharges it until the next sleep.
xp_kick kick bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ precharge only
xn_sense kick vcn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ short, cuts the precharge path in sleep
xn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pulls pbias down until vcn rises

* CASCODE BIAS
* The core's drain voltage is xp_c's copy of the core current across xr_casc_1 and xr_casc_2, so it
* falls with the current. With less than about 4 kT/q on xn_b at ss_cold, a mismatched core can fall
* back to near zero current once the kick has gone.
xp_c vcn pbias vcore vcore sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u   $ matches xp_a
xr_casc_1 vcn casc_mid vss rppd w=0.5u l=75u b=0   $ half of 77 kohm, 97 mV or more across xn_a and xn_b
xr_casc_2 casc_mid casc vss rppd w=0.5u l=75u b=0   $ half of 77 kohm
xn_c casc casc vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ replica of the cascodes

* SLEEP CLAMPS
xn_off_n nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum
xn_off_c vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum

* OUTPUT SINKS
* The short cascodes are the cut devices of the OTA bias paths in sleep.
xn_o1 sink1 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=6.08p ps=69.44u pd=35.04u   $ twice xn_a for 5 uA
xn_k1 ibias1 vcn sink1 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u   $ density of the core cascodes
xn_o2 sink2 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=6.08p ps=69.44u pd=35.04u   $ twice xn_a for 5 uA
xn_k2 ibias2 vcn sink2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u   $ density of the core cascodes
xn_o3 sink3 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=6.08p ps=69.44u pd=35.04u   $ twice xn_a for 5 uA
xn_k3 ibias3 vcn sink3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u   $ density of the core cascodes

* DIVIDER
* Unit rppd segments of 1.87 kohm, interleaved with the reset leg's in one row. xp_div stands for
* the fortieth unit of the top, so vocm and vicm sit at 40/80 and 18/80 of the supply.
xp_div divider_top en_b vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1.8 kohm, within 11 % of a unit at every corner
xr_top_1 divider_top top_1 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_2 top_1 top_2 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_3 top_2 top_3 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_4 top_3 top_4 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_5 top_4 top_5 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_6 top_5 top_6 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_7 top_6 top_7 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_8 top_7 top_8 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_9 top_8 top_9 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_10 top_9 top_10 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_11 top_10 top_11 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_12 top_11 top_12 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_13 top_12 top_13 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_14 top_13 top_14 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_15 top_14 top_15 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_16 top_15 top_16 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_17 top_16 top_17 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_18 top_17 top_18 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_19 top_18 top_19 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_20 top_19 top_20 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_21 top_20 top_21 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_22 top_21 top_22 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_23 top_22 top_23 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_24 top_23 top_24 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_25 top_24 top_25 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_26 top_25 top_26 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_27 top_26 top_27 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_28 top_27 top_28 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_29 top_28 top_29 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_30 top_29 top_30 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_31 top_30 top_31 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_32 top_31 top_32 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_33 top_32 top_33 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_34 top_33 top_34 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_35 top_34 top_35 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_36 top_35 top_36 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_37 top_36 top_37 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_38 top_37 top_38 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_top_39 top_38 vocm vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_1 vocm mid_1 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_2 mid_1 mid_2 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_3 mid_2 mid_3 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_4 mid_3 mid_4 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_5 mid_4 mid_5 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_6 mid_5 mid_6 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_7 mid_6 mid_7 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_8 mid_7 mid_8 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_9 mid_8 mid_9 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_10 mid_9 mid_10 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_11 mid_10 mid_11 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_12 mid_11 mid_12 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_13 mid_12 mid_13 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_14 mid_13 mid_14 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_15 mid_14 mid_15 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_16 mid_15 mid_16 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_17 mid_16 mid_17 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_18 mid_17 mid_18 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_19 mid_18 mid_19 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_20 mid_19 mid_20 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_21 mid_20 mid_21 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_mid_22 mid_21 vicm vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_1 vicm bot_1 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_2 bot_1 bot_2 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_3 bot_2 bot_3 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_4 bot_3 bot_4 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_5 bot_4 bot_5 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_6 bot_5 bot_6 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_7 bot_6 bot_7 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_8 bot_7 bot_8 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_9 bot_8 bot_9 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_10 bot_9 bot_10 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_11 bot_10 bot_11 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_12 bot_11 bot_12 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_13 bot_12 bot_13 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_14 bot_13 bot_14 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_15 bot_14 bot_15 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_16 bot_15 bot_16 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_17 bot_16 bot_17 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_bot_18 bot_17 vss vss rppd w=0.5u l=3.4u b=0   $ unit

* DECOUPLING
* vocm and vicm carry the CMFB pairs' reference and, in every phase, plates of the ladder's branches
* that reach the virtual grounds, so the divider's 37 and 26 kohm let each integrator's common mode
* move its own reference near the common-mode loop's crossover (0.5 to 0.8 MHz). 10 pF on each keeps
* that loop's margin over 55 deg.
xc_vocm_1 vocm vss cap_cmim w=28.8u l=28.8u   $ 1.25 pF unit, eight a net
xc_vocm_2 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vocm_3 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vocm_4 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vocm_5 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vocm_6 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vocm_7 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vocm_8 vocm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_1 vicm vss cap_cmim w=28.8u l=28.8u   $ 1.25 pF unit, eight a net
xc_vicm_2 vicm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_3 vicm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_4 vicm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_5 vicm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_6 vicm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_7 vicm vss cap_cmim w=28.8u l=28.8u   $ unit
xc_vicm_8 vicm vss cap_cmim w=28.8u l=28.8u   $ unit

* RESET LEG
* Half the divider resistance, from the same units in the same 20 : 11 : 9, so its taps match the
* divider's while the switches stay small against a unit. It settles vicm from the OTA kick with
* 94 pF well before the release.
xp_leg_top leg_top leg_b vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ 0.46 kohm
xr_leg_top_1 leg_top leg_top_1 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_2 leg_top_1 leg_top_2 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_3 leg_top_2 leg_top_3 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_4 leg_top_3 leg_top_4 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_5 leg_top_4 leg_top_5 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_6 leg_top_5 leg_top_6 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_7 leg_top_6 leg_top_7 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_8 leg_top_7 leg_top_8 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_9 leg_top_8 leg_top_9 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_10 leg_top_9 leg_top_10 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_11 leg_top_10 leg_top_11 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_12 leg_top_11 leg_top_12 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_13 leg_top_12 leg_top_13 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_14 leg_top_13 leg_top_14 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_15 leg_top_14 leg_top_15 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_16 leg_top_15 leg_top_16 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_17 leg_top_16 leg_top_17 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_18 leg_top_17 leg_top_18 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_19 leg_top_18 leg_top_19 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_top_20 leg_top_19 vocm vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_1 vocm leg_mid_1 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_2 leg_mid_1 leg_mid_2 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_3 leg_mid_2 leg_mid_3 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_4 leg_mid_3 leg_mid_4 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_5 leg_mid_4 leg_mid_5 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_6 leg_mid_5 leg_mid_6 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_7 leg_mid_6 leg_mid_7 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_8 leg_mid_7 leg_mid_8 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_9 leg_mid_8 leg_mid_9 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_10 leg_mid_9 leg_mid_10 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_mid_11 leg_mid_10 leg_mid vss rppd w=0.5u l=3.4u b=0   $ unit
xn_leg_mid leg_mid leg vicm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.28 kohm at vicm
xr_leg_bot_1 vicm leg_bot_1 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_2 leg_bot_1 leg_bot_2 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_3 leg_bot_2 leg_bot_3 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_4 leg_bot_3 leg_bot_4 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_5 leg_bot_4 leg_bot_5 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_6 leg_bot_5 leg_bot_6 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_7 leg_bot_6 leg_bot_7 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_8 leg_bot_7 leg_bot_8 vss rppd w=0.5u l=3.4u b=0   $ unit
xr_leg_bot_9 leg_bot_8 leg_bot vss rppd w=0.5u l=3.4u b=0   $ unit
xn_leg_bot leg_bot leg vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ 0.21 kohm

.ends
