* CML divide-by-2
.subckt div2 vdda vss ckp ckn qp qn vbn

* clock level shift, emitter followers of 4 units
xfp vdda ckp ckps vss npn13G2 Nx=1
xfn vdda ckn ckns vss npn13G2 Nx=1
xufp ckps vbn vss vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xufn ckns vbn vss vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u

* Every pair transistor is two repeated instances against the kit's per-instance area mismatch.
* master latch, clock pair
xcm1a mt ckps me vss npn13G2 Nx=1
xcm1b mt ckps me vss npn13G2 Nx=1
xcm2a mh ckns me vss npn13G2 Nx=1
xcm2b mh ckns me vss npn13G2 Nx=1

* master latch, track pair
xdm1a mn qn mt vss npn13G2 Nx=1
xdm1b mn qn mt vss npn13G2 Nx=1
xdm2a mp qp mt vss npn13G2 Nx=1
xdm2b mp qp mt vss npn13G2 Nx=1

* master latch, hold pair
xhm1a mn mp mh vss npn13G2 Nx=1
xhm1b mn mp mh vss npn13G2 Nx=1
xhm2a mp mn mh vss npn13G2 Nx=1
xhm2b mp mn mh vss npn13G2 Nx=1

* master latch, loads for 300 mV at 8 units
xrmp vdda mp vss rppd w=1u l=2.6u
xrmn vdda mn vss rppd w=1u l=2.6u

* master latch, tail of 8 units
xum me vbn vss vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u

* slave latch, clock pair
xcs1a st ckns se vss npn13G2 Nx=1
xcs1b st ckns se vss npn13G2 Nx=1
xcs2a sh ckps se vss npn13G2 Nx=1
xcs2b sh ckps se vss npn13G2 Nx=1

* slave latch, track pair
xds1a qn mp st vss npn13G2 Nx=1
xds1b qn mp st vss npn13G2 Nx=1
xds2a qp mn st vss npn13G2 Nx=1
xds2b qp mn st vss npn13G2 Nx=1

* slave latch, hold pair
xhs1a qn qp sh vss npn13G2 Nx=1
xhs1b qn qp sh vss npn13G2 Nx=1
xhs2a qp qn sh vss npn13G2 Nx=1
xhs2b qp qn sh vss npn13G2 Nx=1

* slave latch, loads for 300 mV at 8 units
xrsp vdda qp vss rppd w=1u l=2.6u
xrsn vdda qn vss rppd w=1u l=2.6u

* slave latch, tail of 8 units
xus se vbn vss vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u

* wire estimate
cwm1 mp vss 3f
* wire estimate
cwm2 mn vss 3f
* wire estimate
cwq1 qp vss 5f
* wire estimate
cwq2 qn vss 5f
* wire estimate
cwc1 ckps vss 4f
* wire estimate
cwc2 ckns vss 4f
.ends div2
