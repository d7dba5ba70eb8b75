* Output buffer behavioural model
.subckt buf_model vdda vss inp inn outp outn vbn t0 t1 t2 t3 t4
+ swing=0.3 vin=0.08 rout=375 cout=10f cin=8f supply=0.8e-3

* Load the ring node
cinp inp vss {cin}
cinn inn vss {cin}

* Steer the tail between the loads
routp vdda outp {rout}
routn vdda outn {rout}
bsinkp outp vss i = {swing/rout}*(0.5 - 0.5*tanh((v(inp)-v(inn))/{vin}))
bsinkn outn vss i = {swing/rout}*(0.5 + 0.5*tanh((v(inp)-v(inn))/{vin}))
coutp outp vss {cout}
coutn outn vss {cout}
bsupply vdda vss i = {supply - swing/rout}
.ends buf_model
