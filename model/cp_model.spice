* Charge pump behavioural model
.subckt cp_model vdda vddl vss up upb dn dnb iref u0 u1 u2 hold vctrl vcm
+ unit=20u vswitch=0.1 vlogic=0.05 headroom=0.3 rhold=1k rvcm=2k rref=20k

* Weight the switches and codes
bupon upon vss v = 0.5 + 0.5*tanh((v(up)-v(upb))/{vswitch})
bdnon dnon vss v = 0.5 + 0.5*tanh((v(dn)-v(dnb))/{vswitch})
bunits units vss v = 1 + (0.5 + 0.5*tanh((v(u0) - v(vddl)/2)/{vlogic}))
+ + 2*(0.5 + 0.5*tanh((v(u1) - v(vddl)/2)/{vlogic})) + 4*(0.5 + 0.5*tanh((v(u2) - v(vddl)/2)/{vlogic}))
bhold holdon vss v = 0.5 + 0.5*tanh((v(hold) - v(vddl)/2)/{vlogic})

* Pump into the filter, limited near each rail
bpump vss vctrl i = {unit}*v(units)*(v(upon)*(0.5 + 0.5*tanh((v(vdda) - {headroom} - v(vctrl))/0.05))
+ - v(dnon)*(0.5 + 0.5*tanh((v(vctrl) - {headroom})/0.05)))

* Tie the filter to the window centre under hold
bholdpath vss vctrl i = v(holdon)*(v(vcm) - v(vctrl))/{rhold}

* Make the window centre from vdda
bvcm vcmi vss v = 0.5*v(vdda)
rvcm vcmi vcm {rvcm}

* Load the reference current input
rref iref vss {rref}
bsupply vdda vss i = 65u
.ends cp_model
