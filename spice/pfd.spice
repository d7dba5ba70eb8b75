* Tri-state phase-frequency detector

* Input stage, one for each input
* A rising input turns xp off against the steady sink of xm and the growing sink of xn. The trip point sits below
* vddl / 2, so a slow edge reaches it early, and the steady sink pulls mid down at a rate that does not follow the
* edge. The trip point falls where the stage is slow (ss, low vddl), so the advance grows with the lag.
.subckt pfd_input vddl vss in out
xp mid in vddl vddl sg13_lv_pmos w=1.75u l=0.13u ad=5.95e-13 as=5.95e-13 pd=4.18e-06 ps=4.18e-06  ; its weakness in ss and at low vddl lowers the trip point
xn mid in vss vss sg13_lv_nmos w=2.1u l=0.13u ad=7.14e-13 as=7.14e-13 pd=4.88e-06 ps=4.88e-06  ; limits how far the trip point rises with temperature
xm mid vb vss vss sg13_lv_nmos w=2.1u l=0.26u ad=7.14e-13 as=7.14e-13 pd=4.88e-06 ps=4.88e-06  ; about 100 uA while the input is low
xd vb vb vss vss sg13_lv_nmos w=0.42u l=0.26u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xr vddl vb vss rppd w=0.5u l=68.65u  ; about 36 kOhm, 16 uA into xd
xc vb vss cap_cmim w=2.58u l=2.58u  ; 10 fF holds vb while mid falls
xo2n out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06  ; small, so that mid carries little load
xo2p out mid vddl vddl sg13_lv_pmos w=0.6u l=0.13u ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06
.ends pfd_input

.subckt pfd vddl vss ref fb up upb dn dnb

* Square up both inputs with the same stage
xsr vddl vss ref refb pfd_input
xsf vddl vss fb fbb pfd_input

* Hold the data inputs high
xtu hiu vddl vss sg13g2_tiehi
xtd hid vddl vss sg13g2_tiehi

* Catch the edges
xfu qu refb hiu rst vddl vss sg13g2_dfrbpq_1
xfd qd fbb hid rst vddl vss sg13g2_dfrbpq_1

* Reset both when both are high, through a delay cell
xna rstn qu qd vddl vss sg13g2_nand2_1
xdl rst rstn vddl vss sg13g2_dlygate4sd2_1  ; widens the overlap so that both pump switch drives reach full swing
crst rst vss 2f  ; wire estimate

* Drive the level shifters of the pump
xiu1 upb qu vddl vss sg13g2_inv_2
xiu2 up upb vddl vss sg13g2_inv_2
xid1 dnb qd vddl vss sg13g2_inv_2
xid2 dn dnb vddl vss sg13g2_inv_2
cup up vss 5f  ; wire estimate
cupb upb vss 5f  ; wire estimate
cdn dn vss 5f  ; wire estimate
cdnb dnb vss 5f  ; wire estimate
.ends pfd
