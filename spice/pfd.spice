* Tri-state phase-frequency detector

.subckt pfd vddl vss ref fb up upb dn dnb

* Buffer both inputs alike
xbr refb ref vddl vss sg13g2_buf_1
xbf fbb fb vddl vss sg13g2_buf_1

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
