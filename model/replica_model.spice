* Replica bias behavioural model
.subckt replica_model vdda vss vbn iref vbias=1.525 rbias=1k unit=20u
bvbn vbni vss v = {vbias}
rvbn vbni vbn {rbias}
iref vdda iref {unit}
bsupply vdda vss i = 0.6m
.ends replica_model
