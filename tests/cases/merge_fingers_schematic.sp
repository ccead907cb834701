.subckt ota_slice outp outn inp tail mir vdd vss
Xpair outn inp tail vdd sg13_lv_pmos w=8u l=0.5u ng=4
Xsink outn mir vss vss sg13_lv_nmos w=2u l=1u ng=2
Xshort outn mir vss vss sg13_lv_nmos w=1u l=0.5u
Xnarrow outn mir vss vss sg13_lv_nmos w=0.5u l=1u
Xoff outp vss vss vss sg13_lv_nmos w=1u l=1u
Xother outp mir vss vss sg13_lv_nmos w=2u l=1u ng=2
Xload outp tail vss rppd w=0.5u l=20u b=3
Xcap outp vss cap_cmim w=25.8u l=25.8u
.ends ota_slice
