rppd thermal noise against 4kTR
.lib {kit}/libs.tech/ngspice/models/cornerRES.lib {corner}
.temp {temp}
iin 0 a dc 1u ac 1
xr a 0 0 rppd w=0.5u l=20u b=23
.control
op
let resistance = v(a)/1u
noise v(a) iin lin 1 1k 1k
setplot noise1
let density = onoise_spectrum
echo "resistance = $&op1.resistance"
echo "density = $&density"
.endc
.end
