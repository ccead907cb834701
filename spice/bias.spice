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
xp_a nbias pbias vcore vcore sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ long for mirror output resistance
xp_b pbias pbias vcore vcore sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ matches xp_a
xn_ak nbias vcn core_a vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ same current density as the sink cascodes
xn_a core_a nbias vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ weak inversion at 2.5 uA
xn_bk pbias vcn core_b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ matches xn_ak
xn_b core_b nbias degen vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u   $ K = 4
xr_core degen vss vss rppd w=1u l=71.5u b=0   $ 18.4 kohm, sets 5 uA sinks at tt
xc_nbias nbias vss cparasitic c=10f
xc_pbias pbias vss cparasitic c=10f

* START-UP
* kick is precharged high in sleep, so xn_kick pulls pbias down as the header turns on. Once the
* core runs, vcn discharges kick and nothing recharges it until the next sleep.
xp_kick kick bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ precharge only
xn_sense kick vcn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ short, cuts the precharge path in sleep
xn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pulls pbias down until vcn rises

* CASCODE BIAS
xp_c vcn pbias vcore vcore sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ matches xp_a
xr_casc vcn casc vss rppd w=0.5u l=100u b=0   $ 51 kohm, 0.09 to 0.15 V across the sinks
xn_c casc casc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ replica of the cascodes
xc_vcn vcn vss cparasitic c=20f

* SLEEP CLAMPS
xn_off_n nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum
xn_off_c vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum

* OUTPUT SINKS
* The short cascodes are the cut devices of the OTA bias paths in sleep.
xn_o1 sink1 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   $ twice xn_a for 5 uA
xn_k1 ibias1 vcn sink1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ narrow for 4 nA off at ff_hot
xn_o2 sink2 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   $ twice xn_a for 5 uA
xn_k2 ibias2 vcn sink2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ narrow for 4 nA off at ff_hot
xn_o3 sink3 nbias vss vss sg13_lv_nmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   $ twice xn_a for 5 uA
xn_k3 ibias3 vcn sink3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ narrow for 4 nA off at ff_hot
xc_ibias1 ibias1 vss cparasitic c=20f
xc_ibias2 ibias2 vss cparasitic c=20f
xc_ibias3 ibias3 vss cparasitic c=20f

* DIVIDER
xp_div divider_top en_b vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 1.8 kohm, taken off xr_top
xr_top divider_top vocm vss rppd w=0.5u l=143.8u b=0   $ 73.2 kohm
xr_mid vocm vicm vss rppd w=0.5u l=81u b=0   $ 41.3 kohm
xr_bot vicm vss vss rppd w=0.5u l=66.2u b=0   $ 33.8 kohm, vicm = 0.225 vdd

* RESET LEG
* A third of the divider resistance, so vicm settles from the OTA kick with 94 pF well before the release.
xp_leg_top leg_top leg_b vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ about 1 kohm, taken off xr_leg_top
xr_leg_top leg_top vocm vss rppd w=0.5u l=46.95u b=0   $ 24 kohm
xr_leg_mid vocm leg_mid vss rppd w=0.5u l=26.21u b=0   $ 13.4 kohm
xn_leg_mid leg_mid leg vicm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.3 kohm, taken off xr_leg_mid
xr_leg_bot vicm leg_bot vss rppd w=0.5u l=21.47u b=0   $ 11 kohm
xn_leg_bot leg_bot leg vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.2 kohm, taken off xr_leg_bot
xc_vicm vicm vss cparasitic c=50f
xc_vocm vocm vss cparasitic c=50f

.ends
