* Duty detector behavioural model
.subckt dutydet_model vdda vddl vss i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n i9p i9n vctrl s0 s1 s2 s3 swap clk dec
+ cin=5f rdec=10k supply=0.4m

* Load the buffer outputs
c0p i0p vss {cin}
c0n i0n vss {cin}
c1p i1p vss {cin}
c1n i1n vss {cin}
c2p i2p vss {cin}
c2n i2n vss {cin}
c3p i3p vss {cin}
c3n i3n vss {cin}
c4p i4p vss {cin}
c4n i4n vss {cin}
c5p i5p vss {cin}
c5n i5n vss {cin}
c6p i6p vss {cin}
c6n i6n vss {cin}
c7p i7p vss {cin}
c7n i7n vss {cin}
c8p i8p vss {cin}
c8n i8n vss {cin}
c9p i9p vss {cin}
c9n i9n vss {cin}

* Hold the decision low; the loop run does not trim
rdec dec vss {rdec}
bsupply vdda vss i = {supply}
.ends dutydet_model
