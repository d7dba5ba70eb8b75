* Ring with its loads

.subckt osc vdda vss op0 op1 on0 on1
xring vdda vss op0 op1 on0 on1 ring
.ends osc
