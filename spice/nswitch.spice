.subckt nswitch a b g vss
xn a g b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1.1 kohm at 0.3 V, ss_cold; minimum L keeps injection near 1 fC
.ends nswitch
