* Co-simulation view of the sequencer: the RTL runs in Icarus through d_cosim (build/sequencer.vvp,
* made by make cosim), and the kit's buffers drive the analog blocks as the gate netlist would.
.subckt sequencer clk en bias_en int_rst run ready vdd vss
aseq_in [clk en] [dclk den] seq_in
aseq [dclk den] [dbias drst drun drdy] seq_core
aseq_out [dbias drst drun drdy] [nbias nrst nrun nrdy] seq_out
xbias_en bias_en nbias vdd vss sg13g2_buf_1
xint_rst int_rst nrst vdd vss sg13g2_buf_1
xrun run nrun vdd vss sg13g2_buf_1
xready ready nrdy vdd vss sg13g2_buf_1
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=1e-10
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends sequencer
