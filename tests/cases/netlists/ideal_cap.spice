* Loop filter test case
.subckt unit a b
xr a b rppd w=1u l=10u
.ends
.subckt lf vctrl vss
xr1 vctrl mid unit
c1 mid vss 90p
* wire estimate
cw vctrl vss 5f
.ends
