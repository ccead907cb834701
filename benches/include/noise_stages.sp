* OTA NOISE STAGES
* Each stage holds one OTA with the capacitors that its switches connect in one phase. Every
* other OTA output, bottom plate and vocm is an AC ground, so each stage gives that OTA's own
* noise at its virtual ground. The DC paths are noiseless, since the switches that stand in for
* them are open. They are 10 Mohm, which holds the virtual grounds within 1.2 mV of vicm against
* the input pair's gate current at ff_hot.
.param cpar=0.3p cload_w=40.7u

.subckt noise_stage vgp vgn outp outn ibias vicm vocm vdd vss
xota vgn vgp outp outn vocm ibias vdd vdd vss ota
xwire_p outp vss cparasitic c=30f
xwire_n outn vss cparasitic c=30f
xload_p outp vss cap_cmim w={cload_w} l={cload_w}
xload_n outn vss cap_cmim w={cload_w} l={cload_w}
xpar_p vgp vss cparasitic c={cpar}
xpar_n vgn vss cparasitic c={cpar}
edc_p dc_p vss vol='v(vicm) + (v(outp) - v(outn))/2'
edc_n dc_n vss vol='v(vicm) - (v(outp) - v(outn))/2'
rdc_p dc_p vgp 1e7 noisy=0
rdc_n dc_n vgn 1e7 noisy=0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vicm} v(vgn)={vicm} v(ibias)={vdd-0.57}
.nodeset v(xota.pg)={vdd-0.5} v(xota.vdd_on)={vdd-0.005} v(xota.tail)=0.62 v(xota.left)=0.36 v(xota.right)=0.36
.nodeset v(xota.casc_n)=0.6 v(xota.bias_n)=0.24 v(xota.src_p)={vdd-0.21} v(xota.src_n)={vdd-0.21}
.nodeset v(xota.snk_p)=0.25 v(xota.snk_n)=0.25 v(xota.cm_ref)={vdd-0.55} v(xota.cm_error)={vdd-0.55}
.nodeset v(xota.cm_comp)={vdd-0.55} v(xota.rect_a)=0.01 v(xota.rect_b)=0.01 v(xota.turn_a)={vdd-0.1}
.nodeset v(xota.turn_b)={vdd-0.1} v(xota.drive_a)=0.01 v(xota.drive_b)=0.01
.nodeset v(xota.deg_a1)=0.35 v(xota.deg_a2)=0.35 v(xota.deg_b1)=0.35 v(xota.deg_b2)=0.35
.ends noise_stage

* SUPPLIES AND BIAS
* ibias, vocm and vicm are the bias block's own at this corner, from its start-up run.
vdd vdd 0 {vdd}
vcm vocm 0 {vocm}
vic vicm 0 {vicm}
vstim stim 0 dc 0 ac 1
ibias_1 ib_1 0 {ibias}
ibias_2 ib_2 0 {ibias}
ibias_3 ib_3 0 {ibias}
ibias_h ib_h 0 {ibias}

* INT1 INTEGRATING, P1
xs1 g1p g1n v1p v1n ib_1 vicm vocm vdd 0 noise_stage
xca1_p g1p v1p cap_cmim w={ca1_w} l={ca1_w}
xca1_n g1n v1n cap_cmim w={ca1_w} l={ca1_w}
xc11_p g1p v1p cap_cmim w={c11_w} l={c11_w}
xc11_n g1n v1n cap_cmim w={c11_w} l={c11_w}
xcin_p g1p stim cap_cmim w={cin_w} l={cin_w}
xcin_n g1n vocm cap_cmim w={cin_w} l={cin_w}
xc21_p g1p vocm cap_cmim w={c21_w} l={c21_w}
xc21_n g1n vocm cap_cmim w={c21_w} l={c21_w}
xcb31_p g1n vocm cap_cmim w={cb31_w} l={cb31_w}
xcb31_n g1p vocm cap_cmim w={cb31_w} l={cb31_w}
xcb13_p v1p vicm cap_cmim w={cb13_w} l={cb13_w}
xcb13_n v1n vicm cap_cmim w={cb13_w} l={cb13_w}

* INT2 INTEGRATING, P2
xs2 g2p g2n i2p i2n ib_2 vicm vocm vdd 0 noise_stage
xca2_p g2p i2p cap_cmim w={ca2_w} l={ca2_w}
xca2_n g2n i2n cap_cmim w={ca2_w} l={ca2_w}
xc12_p g2n stim cap_cmim w={c12_w} l={c12_w}
xc12_n g2p vocm cap_cmim w={c12_w} l={c12_w}
xc32_p g2p vocm cap_cmim w={c32_w} l={c32_w}
xc32_n g2n vocm cap_cmim w={c32_w} l={c32_w}

* INT3 INTEGRATING, P1
xs3 g3p g3n o3p o3n ib_3 vicm vocm vdd 0 noise_stage
xca3_p g3p o3p cap_cmim w={ca3_w} l={ca3_w}
xca3_n g3n o3n cap_cmim w={ca3_w} l={ca3_w}
xc23_p g3n stim cap_cmim w={c23_w} l={c23_w}
xc23_n g3p vocm cap_cmim w={c23_w} l={c23_w}
xc33_p g3n vocm cap_cmim w={c33_w} l={c33_w}
xc33_n g3p vocm cap_cmim w={c33_w} l={c33_w}
xcb13_p3 g3n vocm cap_cmim w={cb13_w} l={cb13_w}
xcb13_n3 g3p vocm cap_cmim w={cb13_w} l={cb13_w}
xcb31_p3 o3p vicm cap_cmim w={cb31_w} l={cb31_w}
xcb31_n3 o3n vicm cap_cmim w={cb31_w} l={cb31_w}

* INT3 HOLDING, P2, SAMPLED BY THE ADC
xsh ghp ghn ohp ohn ib_h vicm vocm vdd 0 noise_stage
xca3_ph ghp ohp cap_cmim w={ca3_w} l={ca3_w}
xca3_nh ghn ohn cap_cmim w={ca3_w} l={ca3_w}
xcb13_ph ghn stim cap_cmim w={cb13_w} l={cb13_w}
xcb13_nh ghp vocm cap_cmim w={cb13_w} l={cb13_w}
xc32_ph ohp vicm cap_cmim w={c32_w} l={c32_w}
xc32_nh ohn vicm cap_cmim w={c32_w} l={c32_w}
xc33_ph ohp vicm cap_cmim w={c33_w} l={c33_w}
xc33_nh ohn vicm cap_cmim w={c33_w} l={c33_w}
xcb31_ph ohp vicm cap_cmim w={cb31_w} l={cb31_w}
xcb31_nh ohn vicm cap_cmim w={cb31_w} l={cb31_w}
xadc_p ohp 0 cap_cmim w=25.8u l=25.8u
xadc_n ohn 0 cap_cmim w=25.8u l=25.8u

* CAPACITOR AT THIS CORNER
xprobe stim probe cap_cmim w=25.8u l=25.8u
vprobe probe 0 0
