.subckt inbuf a y vdd vss

* INPUT STAGE
xn_in mid a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum inverter, little crowbar current on the 3 ns input edge
xp_in mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum inverter, little crowbar current on the 3 ns input edge

* OUTPUT STAGE
* Each side is a short device at the output in series with a longer one at the rail. The short
* device cuts the leakage, because a long one leaks several times more per um at ff_hot. The long
* one sets an edge near 1 ns into the sequencer's pin and wire.
xn_out y mid n_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, cuts the pull-down's leakage
xn_slow n_stack mid vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ 1.2 ns fall into 55 fF at tt
xp_out y mid p_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ cuts the pull-up's leakage, as wide as xp_slow
xp_slow p_stack mid vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ rise as fast as the fall
.ends inbuf
