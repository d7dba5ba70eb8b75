* Loop filter test case
.subckt unit a b
xr a b rppd w=1u l=10u
.ends
.subckt lf vctrl vss
xr1 vctrl mid unit m=2
xc1 mid vss cap_cmim w=70u l=70u
* wire estimate
cw vctrl vss 5f
.ends
