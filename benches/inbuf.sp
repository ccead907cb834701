inbuf output edges and supply current
vdd vdd 0 {vdd}
* The buffers have a supply of their own, so that the current of the loads is not counted.
vbuf vbuf 0 {vdd}

* CLOCK LINE
* The chip's clock line: 5 ns edges behind 200 ohm, with the wire's 0.5 pF.
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
rclk clk_src clk 200
xcclk clk 0 cparasitic c=0.5p
xclk_buf clk clk_seq vbuf 0 inbuf
xw_clk clk_seq 0 cparasitic c=50f
xgate gclk clk_seq vdd vdd 0 sg13g2_lgcp_1

* ENABLE LINE
ven en_src 0 pwl(0 0 1.5u 0 1.505u {vdd} 2.5u {vdd} 2.505u 0)
ren en_src en 200
xcen en 0 cparasitic c=0.2p
xen_buf en en_seq vbuf 0 inbuf
xw_en en_seq 0 cparasitic c=50f
xport bias_en en_seq vdd 0 sg13g2_buf_1

.save v(vdd) v(clk_seq) v(en_seq) i(vbuf)
.control
tran 1n 5u 0 0.2n
let v20 = 0.2 * vecmax(v(vdd))
let v80 = 0.8 * vecmax(v(vdd))

* EDGES, 20 TO 80 %
meas tran clk_rise trig v(clk_seq) val=$&v20 rise=1 targ v(clk_seq) val=$&v80 rise=1
meas tran clk_fall trig v(clk_seq) val=$&v80 fall=1 targ v(clk_seq) val=$&v20 fall=1
meas tran en_rise trig v(en_seq) val=$&v20 rise=1 targ v(en_seq) val=$&v80 rise=1
meas tran en_fall trig v(en_seq) val=$&v80 fall=1 targ v(en_seq) val=$&v20 fall=1
let clk_rise_ns = clk_rise * 1e9
let clk_fall_ns = clk_fall * 1e9
let en_rise_ns = en_rise * 1e9
let en_fall_ns = en_fall * 1e9
let edge_ns = max(max(clk_rise_ns, clk_fall_ns), max(en_rise_ns, en_fall_ns))
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
echo "en_rise_ns = $&en_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "edge_ns = $&edge_ns"

* SUPPLY CURRENT
* Static with both inputs low and with both high, and the average over one clock period with en
* low, which is what the two buffers draw while the macro sleeps.
meas tran i_low avg i(vbuf) from=0.5u to=0.95u
meas tran i_high avg i(vbuf) from=1.6u to=1.95u
meas tran i_clk avg i(vbuf) from=2.9u to=4.9u
let idd_static_na = max(abs(i_low), abs(i_high)) * 1e9
let idd_sleep_na = abs(i_clk) * 1e9
echo "idd_static_na = $&idd_static_na"
echo "idd_sleep_na = $&idd_sleep_na"
.endc
.end
