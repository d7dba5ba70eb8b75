* Oscillator model check

.control
pre_osdi @OSDI@
.endc

* Supplies, a control step every 20 ns, 27 C on the temperature input
vdda vdda 0 2.5
vddl vddl 0 1.2
vctrl vctrl 0 pwl(0 1.0 20n 1.0 20.01n 1.5 40n 1.5 40.01n 1.8 60n 1.8)
vtemp temp 0 0.27

* Cold and hot fits that differ, divide by 32
nosc vdda vddl 0 vctrl temp outp outn div cycles osc
.model osc pll_oscillator c0=3e9 c1=0.8e9 c2=-0.2e9 h0=2.4e9 h1=0.6e9 h2=-0.1e9 tcold=-40 thot=125
+ vref=1.25 vlow=0.85 vhigh=1.65 ratio=32 swing=0.26 rise=50p start=-0.25

.options method=trap
.tran 2p 60n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata oscillator_check.txt v(outp) v(outn) v(div) v(cycles)
.endc
.end
