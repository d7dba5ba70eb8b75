* Ring oscillator behavioural model
.subckt ring_model vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn op0 op1 op2 op3 op4 on0 on1 on2 on3 on4
+ f0=3.122e9 kvco=0.82e9 fmin=0.5e9 swing=0.4 sharp=2 rout=400 cout=20f

* Integrate frequency into phase, in cycles
* The phase node has no DC path, so it is held at 0 through the operating point and released at t > 0.
bphase vss phase i = time > 0 ? 1e-9*max({fmin}, {f0} + {kvco}*(v(vctrl)-v(vcm))) : -1e-3*v(phase)
cphase phase vss 1e-9

* Shape each phase from the cycle count
bop0 op0i vss v = v(vdda) - {swing/2} + {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.0)))
bop1 op1i vss v = v(vdda) - {swing/2} + {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.1)))
bop2 op2i vss v = v(vdda) - {swing/2} + {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.2)))
bop3 op3i vss v = v(vdda) - {swing/2} + {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.3)))
bop4 op4i vss v = v(vdda) - {swing/2} + {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.4)))
bon0 on0i vss v = v(vdda) - {swing/2} - {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.0)))
bon1 on1i vss v = v(vdda) - {swing/2} - {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.1)))
bon2 on2i vss v = v(vdda) - {swing/2} - {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.2)))
bon3 on3i vss v = v(vdda) - {swing/2} - {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.3)))
bon4 on4i vss v = v(vdda) - {swing/2} - {swing/2}*tanh({sharp}*cos(6.283185307*(v(phase) - 0.4)))

* Drive the nodes through the load resistance
rop0 op0i op0 {rout}
rop1 op1i op1 {rout}
rop2 op2i op2 {rout}
rop3 op3i op3 {rout}
rop4 op4i op4 {rout}
ron0 on0i on0 {rout}
ron1 on1i on1 {rout}
ron2 on2i on2 {rout}
ron3 on3i on3 {rout}
ron4 on4i on4 {rout}
cop0 op0 vss {cout}
cop1 op1 vss {cout}
cop2 op2 vss {cout}
cop3 op3 vss {cout}
cop4 op4 vss {cout}
con0 on0 vss {cout}
con1 on1 vss {cout}
con2 on2 vss {cout}
con3 on3 vss {cout}
con4 on4 vss {cout}

* Supply current of five stages
bsupply vdda vss i = 5e-3
.ends ring_model
