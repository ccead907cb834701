.subckt tgate a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ L=0.5u has the lowest Vth near 0.65 V, ss_cold
xp a gb b vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ L=0.25u best from 0.6 to 0.77 V; 3.6 kohm worst at ss_cold
.ends tgate
