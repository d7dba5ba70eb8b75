* CML tap buffer
.subckt tapbuf vdda vss inp inn outp outn vbn

* input pair, two instances a side for matching
xq1a outn inp tail vss npn13G2 Nx=1
xq1b outn inp tail vss npn13G2 Nx=1
xq2a outp inn tail vss npn13G2 Nx=1
xq2b outp inn tail vss npn13G2 Nx=1

* loads, 1 kohm for 400 mV at 8 units
xrp vdda outp vss rppd w=1u l=3.6u
xrn vdda outn vss rppd w=1u l=3.6u

* tail, 8 units
xu tail vbn vss vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u

* wire estimate
cwp outp vss 5f
* wire estimate
cwn outn vss 5f
.ends tapbuf
