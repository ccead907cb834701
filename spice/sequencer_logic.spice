* Generated from rtl/sequencer.sv by make sequencer (scripts/netlist_to_xspice.py); do not edit.
.subckt sequencer clk en bias_en int_rst run ready vdd vss

* INPUT BRIDGES
ain [clk en] [d_clk d_en] in_bridge

* LOGIC
aone d_one pullup
a1 d_count_1_ d__abc_323_new_n13 inverter_gate
a2 d_count_2_ d_int_rst inverter_gate
a3 [d_count_1_ d_count_0_] d__abc_323_new_n15 nand_gate
a4 [d_int_rst d__abc_323_new_n15] d__abc_323_new_n16 nand_gate
a5 [d__abc_323_new_n13 d_run] d__abc_323_new_n17 nand_gate
a6 [d_int_rst d_run] d__abc_323_new_n18 nand_gate
a7 [d__abc_323_new_n17 d__abc_323_new_n18] d__abc_323_new_n19 nand_gate
a8 [d__abc_323_new_n16 d__abc_323_new_n19] d__20y and_gate
a9 [d_count_0_ d_count_2_] d__abc_323_new_n22 nand_gate
a10 [d__abc_323_new_n17 d__abc_323_new_n22] d__23y nor_gate
a11 [d_int_rst d_count_0_] d__abc_323_new_n24 nand_gate
a12 [d__abc_323_new_n19 d__abc_323_new_n24] d__abc_323_auto_rtlil_cc_3497_MuxGate_318 and_gate
a13 [d_count_1_ d_count_0_] d__abc_323_new_n26 xnor_gate
a14 [d__abc_323_new_n18 d__abc_323_new_n26] d__abc_323_auto_rtlil_cc_3497_MuxGate_322 nor_gate
a15 d__abc_323_auto_rtlil_cc_3497_MuxGate_318 d_gated_clk null ~d_en d_count_0_ null flop
a16 d__abc_323_auto_rtlil_cc_3497_MuxGate_322 d_gated_clk null ~d_en d_count_1_ null flop
a17 d__20y d_gated_clk null ~d_en d_count_2_ null flop
a18 d_one d_gated_clk null ~d_en d_sync_0_ null flop
a19 d_sync_0_ d_gated_clk null ~d_en d_run null flop
a20 d__23y d_gated_clk null ~d_en d_ready null flop
a21 d_en ~d_clk null null d_clock_gate_latch null latch
a21_and [d_clk d_clock_gate_latch] d_gated_clk clock_and

* OUTPUT BUFFERS
aout [d_en d_int_rst d_run d_ready] [bias_en_drive int_rst_drive run_drive ready_drive] out_bridge
xbias_en bias_en bias_en_drive vdd vss sg13g2_buf_1
xint_rst int_rst int_rst_drive vdd vss sg13g2_buf_1
xrun run run_drive vdd vss sg13g2_buf_1
xready ready ready_drive vdd vss sg13g2_buf_1

* MODELS
.model and_gate d_and rise_delay=5e-11 fall_delay=5e-11
.model inverter_gate d_inverter rise_delay=5e-11 fall_delay=5e-11
.model nand_gate d_nand rise_delay=5e-11 fall_delay=5e-11
.model nor_gate d_nor rise_delay=5e-11 fall_delay=5e-11
.model xnor_gate d_xnor rise_delay=5e-11 fall_delay=5e-11
.model flop d_dff clk_delay=1.9e-10 reset_delay=2.4e-10 set_delay=2.4e-10 rise_delay=1e-11 fall_delay=1e-11
.model latch d_dlatch data_delay=1e-10 enable_delay=1e-10 rise_delay=1e-11 fall_delay=1e-11
.model clock_and d_and rise_delay=7e-11 fall_delay=7e-11
.model pullup d_pullup
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10
.ends sequencer
