* Two-stage ring

.subckt ring vdda vss op0 op1 on0 on1
r0 vdda op0 400
r1 vdda op1 400
r2 vdda on0 400
r3 vdda on1 400
.ends ring
