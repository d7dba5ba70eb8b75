* PHY selector input copy
.subckt selector vdda_load vss inp inn

* input pair, two instances a side
xq1a cn inp tail vss npn13G2 Nx=1
xq1b cn inp tail vss npn13G2 Nx=1
xq2a cp inn tail vss npn13G2 Nx=1
xq2b cp inn tail vss npn13G2 Nx=1

* loads, 750 ohm for 300 mV
xrp vdda_load cp vss rppd w=1u l=2.6u
xrn vdda_load cn vss rppd w=1u l=2.6u

* tail from a bench current source
itail tail vss 0.4m

* input wiring and pin load
cinp inp vss 40f
cinn inn vss 40f
.ends selector
