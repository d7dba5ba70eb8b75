* CML to CMOS converter
.subckt cml2cmos vdda vddl vss inp inn out vbn

* level shift on vdda, followers of 6 units and a 2.6 kohm drop to about 0.75 V
xfp vdda inp ep vss npn13G2 Nx=1
xfn vdda inn en vss npn13G2 Nx=1
xrsp ep sp vss rppd w=1u l=9.6u
xrsn en sn vss rppd w=1u l=9.6u
xup sp vbn vss vss sg13_hv_nmos w=6u l=1u ng=6 ad=2.04p as=2.04p pd=16.08u ps=16.08u
xun sn vbn vss vss sg13_hv_nmos w=6u l=1u ng=6 ad=2.04p as=2.04p pd=16.08u ps=16.08u

* bias on vddl, one unit mirrored into the amplifier tail
xub pb vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb pb pb vddl vddl sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpm nb pb vddl vddl sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnb nb nb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* amplifier on vddl, tail three times the bias
xnt ct nb vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xn1 d1 sp ct vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn2 a sn ct vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1 d1 d1 vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp2 a d1 vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* output inverters
xi1 b a vddl vss sg13g2_inv_1
xi2 out b vddl vss sg13g2_inv_2

* wire estimate
cwa a vss 2f
* wire estimate
cwo out vss 5f
.ends cml2cmos
