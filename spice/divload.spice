* Divider clock input copy
.subckt divload vdda vss inp inn vbn

* clock level shift, emitter followers of 4 units
xfp vdda inp ckps vss npn13G2 Nx=1
xfn vdda inn ckns vss npn13G2 Nx=1
xufp ckps vbn vss vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xufn ckns vbn vss vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u

* clock pair copies of both latches, collectors on vdda
xcm1a vdda ckps me vss npn13G2 Nx=1
xcm1b vdda ckps me vss npn13G2 Nx=1
xcm2a vdda ckns me vss npn13G2 Nx=1
xcm2b vdda ckns me vss npn13G2 Nx=1
xcs1a vdda ckns se vss npn13G2 Nx=1
xcs1b vdda ckns se vss npn13G2 Nx=1
xcs2a vdda ckps se vss npn13G2 Nx=1
xcs2b vdda ckps se vss npn13G2 Nx=1

* Bias each copied clock pair with one unit instead of eight, because their load reaches the input only through the followers.
xum1 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus1 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimate
cwc1 ckps vss 4f
* wire estimate
cwc2 ckns vss 4f
.ends divload
