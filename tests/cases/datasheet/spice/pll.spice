* Small top level for the datasheet tests

.subckt pll vdda vddl vss ref fb op0 op1 on0 on1
xosc vdda vss op0 op1 on0 on1 osc
xpfd vddl vss ref fb up dn pfd
cwfb fb vss 10f   $ wire estimate
.ends pll
