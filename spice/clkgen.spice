.subckt clkgen clk run p1 p1d p1db p2 p2d p2db vdd vss

* RUN CONTROL
xp_run_b run_b run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter
xn_run_b run_b run vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum inverter

* HEADER
xp_head vcore run_b vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.08p ad=8.48p ps=35.04u pd=52.24u   $ 0.1 V droop on edges at ss_cold, 10 nA off at ff_hot

* CLOCK INPUT
* Every stage ahead of the drivers has a long channel. The kit's PSP103 has no Newton voltage
* limiting, and a timestep that spans a fast edge sent its iterates far outside the rails.
xp_clk_b clk_b clk vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel for edges near 1 ns
xn_clk_b clk_b clk vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel for edges near 1 ns

* PHASE 1 LATCH
* p2d is taken from the loaded line itself, so p1 cannot rise before p2d has fallen.
xp_nor1_a nor1_stack clk_b vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xp_nor1_b phase1 p2d nor1_stack vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_nor1_a phase1 clk_b vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge
xn_nor1_b phase1 p2d vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge
xp_phase1_b phase1_b phase1 vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_phase1_b phase1_b phase1 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge

* PHASE 1 DELAY
* A long-channel inverter into a MIM capacitor, because the rppd resistor that set this delay made
* the whole-circuit transient stop on clock edges.
xp_slow1 delay1 phase1_b vcore vdd sg13_lv_pmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, with xc_delay1 and its wiring sets 13.0 to 14.3 ns over the corners
xn_slow1 delay1 phase1_b vss vss sg13_lv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, twice the PMOS length for equal edges
xc_delay1 delay1 vss cap_cmim w=10u l=10u   $ about 160 fF
xp_delay1_b delay1_b delay1 vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_delay1_b delay1_b delay1 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge
xp_delay1_q delay1_q delay1_b vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_delay1_q delay1_q delay1_b vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge

* PHASE 1 DRIVERS
xp_p1 p1 phase1_b vcore vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.5 ns edges into the 70 fF of top-plate gates and wiring at ss_cold
xn_p1 p1 phase1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 1.5 ns edges into the 70 fF of top-plate gates and wiring at ss_cold
xn_p1_rest p1 run_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the line low against header leakage
xp_p1d p1d delay1_b vcore vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1.5 ns edges into the 0.22 pF of transmission gates at ss_cold
xn_p1d p1d delay1_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.5 ns edges into the 0.22 pF of transmission gates at ss_cold
xn_p1d_rest p1d run_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the line low against header leakage
xp_p1db p1db delay1_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.5 ns edges into the 0.15 pF of transmission gates at ss_cold
xp_p1db_rest p1db run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the line high in sleep only
xn_p1db p1db delay1_q p1db_stack vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ stacked, so twice the width
xn_p1db_run p1db_stack run vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ cut device of the complement in sleep

* PHASE 2 LATCH
* p1d is taken from the loaded line itself, so p2 cannot rise before p1d has fallen.
xp_nor2_a nor2_stack clk vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xp_nor2_b phase2 p1d nor2_stack vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_nor2_a phase2 clk vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge
xn_nor2_b phase2 p1d vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge
xp_phase2_b phase2_b phase2 vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_phase2_b phase2_b phase2 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge

* PHASE 2 DELAY
xp_slow2 delay2 phase2_b vcore vdd sg13_lv_pmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, with xc_delay2 and its wiring sets 13.0 to 14.3 ns over the corners
xn_slow2 delay2 phase2_b vss vss sg13_lv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, twice the PMOS length for equal edges
xc_delay2 delay2 vss cap_cmim w=10u l=10u   $ about 160 fF
xp_delay2_b delay2_b delay2 vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_delay2_b delay2_b delay2 vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge
xp_delay2_q delay2_q delay2_b vcore vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long channel, so no Newton step jumps a whole edge
xn_delay2_q delay2_q delay2_b vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long channel, so no Newton step jumps a whole edge

* PHASE 2 DRIVERS
xp_p2 p2 phase2_b vcore vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.5 ns edges into the 70 fF of top-plate gates and wiring at ss_cold
xn_p2 p2 phase2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 1.5 ns edges into the 70 fF of top-plate gates and wiring at ss_cold
xn_p2_rest p2 run_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the line low against header leakage
xp_p2d p2d delay2_b vcore vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1.5 ns edges into the 0.22 pF of transmission gates at ss_cold
xn_p2d p2d delay2_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.5 ns edges into the 0.22 pF of transmission gates at ss_cold
xn_p2d_rest p2d run_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the line low against header leakage
xp_p2db p2db delay2_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1.5 ns edges into the 0.15 pF of transmission gates at ss_cold
xp_p2db_rest p2db run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the line high in sleep only
xn_p2db p2db delay2_q p2db_stack vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ stacked, so twice the width
xn_p2db_run p2db_stack run vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ cut device of the complement in sleep

.ends
