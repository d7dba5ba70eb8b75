* Tri-state phase-frequency detector

* Input stage, one for each input
* The wide pull-down and weak pull-up put the switching point at about 0.43 V, well below vddl / 2. A slow
* edge reaches it early, which offsets most of the delay that a slow edge adds to the stage.
.subckt pfd_input vddl vss in out
xn mid in vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05  ; 13 times the pull-up, a fast fall of mid
xp mid in vddl vddl sg13_lv_pmos w=0.45u l=0.13u ad=1.53e-13 as=1.53e-13 pd=1.58e-06 ps=1.58e-06  ; weak, restores mid within 0.3 ns after the input falls
xi out mid vddl vss sg13g2_inv_1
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
