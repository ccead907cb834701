.param ca1_w = 40u
.param ca2_w = 50.5u
.param ca3_w = 0.04m
.param cin_w = 30u
