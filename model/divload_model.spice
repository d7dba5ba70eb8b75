* Divider input load behavioural model
.subckt divload_model vdda vss inp inn vbn cin=10f supply=0
cinp inp vss {cin}
cinn inn vss {cin}
bsupply vdda vss i = {supply}
.ends divload_model
