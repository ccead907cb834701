* Generated from rtl/sequencer.sv by make sequencer (scripts/netlist_to_spice.py); do not edit.
.subckt sequencer clk en bias_en int_rst run ready vdd vss
xu1 _abc_323_new_n12 count_2_ vdd vss sg13g2_inv_1
xu2 int_rst released vdd vss sg13g2_inv_1
xu3 _abc_323_new_n14 count_1_ count_0_ count_2_ vdd vss sg13g2_a21oi_1
xu4 _abc_323_new_n15 count_1_ run vdd vss sg13g2_nand2b_1
xu5 _abc_323_new_n16 count_2_ run vdd vss sg13g2_nand2b_1
xu6 _20y _abc_323_new_n15 _abc_323_new_n16 _abc_323_new_n14 vdd vss sg13g2_a21oi_1
xu7 _abc_323_new_n18 count_0_ count_2_ released vdd vss sg13g2_nand3_1
xu8 _23y _abc_323_new_n15 _abc_323_new_n18 vdd vss sg13g2_nor2_1
xu9 _abc_323_auto_rtlil_cc_3497_MuxGate_318 count_0_ _abc_323_new_n12 _abc_323_new_n15 _abc_323_new_n16 vdd vss sg13g2_a22oi_1
xu10 _abc_323_new_n21 count_1_ count_0_ vdd vss sg13g2_or2_1
xu11 _abc_323_auto_rtlil_cc_3497_MuxGate_322 run _abc_323_new_n14 _abc_323_new_n21 vdd vss sg13g2_and3_1
xu12 _abc_323_auto_rtlil_cc_3497_MuxGate_320 _abc_323_new_n15 _abc_323_new_n16 _abc_323_new_n14 vdd vss sg13g2_a21oi_1
xu13 count_0_ gated_clk _abc_323_auto_rtlil_cc_3497_MuxGate_318 en vdd vss sg13g2_dfrbpq_1
xu14 count_1_ gated_clk _abc_323_auto_rtlil_cc_3497_MuxGate_322 en vdd vss sg13g2_dfrbpq_1
xu15 count_2_ gated_clk _abc_323_auto_rtlil_cc_3497_MuxGate_320 en vdd vss sg13g2_dfrbpq_1
xu16 sync_0_ gated_clk _auto_hilomap_cc_39_hilomap_worker_336 en vdd vss sg13g2_dfrbpq_1
xu17 run gated_clk sync_0_ en vdd vss sg13g2_dfrbpq_1
xu18 ready gated_clk _23y en vdd vss sg13g2_dfrbpq_1
xu19 released gated_clk _20y en vdd vss sg13g2_dfrbpq_1
xu20 _auto_hilomap_cc_39_hilomap_worker_336 vdd vss sg13g2_tiehi
xu21 bias_en en vdd vss sg13g2_buf_1
xu22 gated_clk clk en vdd vss sg13g2_lgcp_1
.ends sequencer
