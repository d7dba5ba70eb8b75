* CML to CMOS converter behavioural model
.subckt cml2cmos_model vdda vddl vss inp inn out vbn
+ vin=0.05 rout=500 cout=20f cin=8f supply=0.6e-3

* Load the divider output
cinp inp vss {cin}
cinn inn vss {cin}

* Compare and drive the logic level
bout outi vss v = v(vddl)*(0.5 + 0.5*tanh((v(inp)-v(inn))/{vin}))
rout outi out {rout}
cout out vss {cout}
bsupply vdda vss i = {supply}
.ends cml2cmos_model
