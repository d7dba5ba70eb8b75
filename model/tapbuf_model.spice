* Tap buffer behavioural model
.subckt tapbuf_model vdda vss inp inn outp outn vbn
+ swing=0.4 vin=0.08 rout=1k cout=10f cin=8f supply=0.4e-3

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
.ends tapbuf_model
