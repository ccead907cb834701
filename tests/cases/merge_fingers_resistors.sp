* divider_slice, extracted by Magic
.subckt divider_slice top tap vss
X0 top mid_1 vss rppd l=3.4u w=0.5u
X1 vss vss vss rppd l=3.4u w=0.5u
X2 mid_1 tap vss rppd l=3.4u w=0.5u
X3 tap vss vss rppd l=3.4u w=0.5u
X4 vss vss vss rppd l=3.4u w=0.5u
.ends divider_slice
