* Oscillator bank check

.control
pre_osdi @OSDI@
.endc

* Supplies, and codes and vctrl that step every 20 ns
vdda vdda 0 2.5
vddl vddl 0 1.2
vctrl vctrl 0 pwl(0 1.25 40n 1.25 40.01n 1.65 60n 1.65)
vb0 b0 0 pwl(0 0 20n 0 20.01n 1.2 60n 1.2)
vb1 b1 0 0
vb2 b2 0 pwl(0 1.2 20n 1.2 20.01n 0 60n 0)
vb3 b3 0 pwl(0 0 20n 0 20.01n 1.2 60n 1.2)
vm0 m0 0 pwl(0 0 20n 0 20.01n 1.2 60n 1.2)
vm1 m1 0 pwl(0 0 40n 0 40.01n 1.2 60n 1.2)

* Settings 0100, 1001 and 1001 with their own fits; the rest sit far away
nosc vdda vddl 0 vctrl b0 b1 b2 b3 m0 m1 outp outn div cycles osc
.model osc pll_oscillator_bank vref=1.25 vlow=0.85 vhigh=1.65 swing=0.26 rise=50p start=-0.25
+ c0_0=9e9 c0_1=9e9 c0_2=9e9 c0_3=9e9 c0_5=9e9 c0_6=9e9 c0_7=9e9 c0_8=9e9 c0_10=9e9 c0_11=9e9
+ c0_12=9e9 c0_13=9e9 c0_14=9e9 c0_15=9e9
+ c0_4=3.5e9 c1_4=0.85e9 c2_4=0.05e9
+ c0_9=2.0e9 c1_9=0.5e9 c2_9=0.1e9

.options method=trap
.tran 2p 60n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata oscillator_bank_check.txt v(outp) v(outn) v(div) v(cycles)
.endc
.end
