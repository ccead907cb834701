* Clock-edge stop: seven kit flops, tiehi and two buf_1, clocked as in the whole-circuit decks
.param vdd=1.2
.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 rshunt=1e12 cshunt=1e-15
.options klu

* SUPPLY, CLOCK AND ENABLE
vdd vdd 0 pwl(0 0 0.5u {vdd})
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 200
cclk clk 0 0.5p
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en 200

* CELLS
xclk gated_clk clk vdd 0 sg13g2_buf_1
xen bias_en en vdd 0 sg13g2_buf_1
xhi one vdd 0 sg13g2_tiehi
xf0 q0 gated_clk one en vdd 0 sg13g2_dfrbpq_1
xf1 q1 gated_clk q0 en vdd 0 sg13g2_dfrbpq_1
xf2 q2 gated_clk q1 en vdd 0 sg13g2_dfrbpq_1
xf3 q3 gated_clk q2 en vdd 0 sg13g2_dfrbpq_1
xf4 q4 gated_clk q3 en vdd 0 sg13g2_dfrbpq_1
xf5 q5 gated_clk q4 en vdd 0 sg13g2_dfrbpq_1
xf6 q6 gated_clk q5 en vdd 0 sg13g2_dfrbpq_1

.control
tran 0.1u 30u 0 0.1u
meas tran q6_end find v(q6) at=29.9u
.endc
.end
