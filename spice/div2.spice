* CML divide-by-2
.subckt div2 vdda vss ckp ckn qp qn vbn

* clock level shift, emitter followers of 4 units
xfp vdda ckp ckps vss npn13G2 Nx=1
xfn vdda ckn ckns vss npn13G2 Nx=1
xufp1 ckps vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufp2 ckps vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufp3 ckps vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufp4 ckps vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufn1 ckns vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufn2 ckns vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufn3 ckns vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xufn4 ckns vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
xum1 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum2 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum3 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum4 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum5 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum6 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum7 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xum8 me vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
xus1 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus2 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus3 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus4 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus5 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus6 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus7 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xus8 se vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
