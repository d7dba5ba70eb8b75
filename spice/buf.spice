* CML output buffer with duty trim
.subckt buf vdda vss inp inn outp outn vbn t0 t1 t2 t3 t4

* input pair, two instances a side for matching
xq1a outn inp tail vss npn13G2 Nx=1
xq1b outn inp tail vss npn13G2 Nx=1
xq2a outp inn tail vss npn13G2 Nx=1
xq2b outp inn tail vss npn13G2 Nx=1

* loads, 375 ohm for 300 mV at 16 units
xrp vdda outp vss rppd w=2u l=2.6u
xrn vdda outn vss rppd w=2u l=2.6u

* tail, 16 units
xu tail vbn vss vss sg13_hv_nmos w=16u l=1u ng=16 ad=5.44p as=5.44p pd=42.88u ps=42.88u

* trim magnitude, binary weights of a unit drawn twice as long
* The least significant device carries about 0.4 of a unit (8 mV on a load), one 0.4% duty step at 3.2 GHz.
xm0 dac vbn s0 vss sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm1 dac vbn s1 vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 dac vbn s2 vss sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3 dac vbn s3 vss sg13_hv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xw0 s0 t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xw1 s1 t1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xw2 s2 t2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xw3 s3 t3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ switches scaled with their bits

* sign levels on vdda, signb = not t4, signa = t4, each 0 or vdda
xis1 signb vbn is1 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xiw1 is1 t4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xir1 vdda signb vss rppd w=0.5u l=219u  $ 114 kohm, one unit pulls signb near vss
xis2 signa signb vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xir2 vdda signa vss rppd w=0.5u l=219u  $ 114 kohm, about 22 uA while t4 is low

* sign steering, t4 = 1 pulls the trim current from outn
xsn outn signa dac vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ gate at vdda leaves dac near 1.8 V for the magnitude devices
xsp outp signb dac vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wire estimate
cwp outp vss 5f
* wire estimate
cwn outn vss 5f
.ends buf
