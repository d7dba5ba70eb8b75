* Loop filter

* Sizes follow from r1, c1 and c2. Capacitors assume the typical cap_cmim density of 1.5 fF/um2.
* The rppd length takes off about 14 Ohm of head resistance for a 2 um wide strip.
.subckt lf vctrl vss r1=3.3k c1=90p c2=4p
xr1 vctrl zero vss rppd w=2u l={(r1-14)/260*2u}  ; 2 um wide for low mismatch and current density
xc1a zero vss cap_cmim w={sqrt(c1/4/1.5e-3)} l={sqrt(c1/4/1.5e-3)}  ; c1 in four equal plates
xc1b zero vss cap_cmim w={sqrt(c1/4/1.5e-3)} l={sqrt(c1/4/1.5e-3)}
xc1c zero vss cap_cmim w={sqrt(c1/4/1.5e-3)} l={sqrt(c1/4/1.5e-3)}
xc1d zero vss cap_cmim w={sqrt(c1/4/1.5e-3)} l={sqrt(c1/4/1.5e-3)}
xc2 vctrl vss cap_cmim w={sqrt(c2/1.5e-3)} l={sqrt(c2/1.5e-3)}
cw1 vctrl vss 20f  ; wire estimate
cw2 zero vss 20f  ; wire estimate
.ends lf
