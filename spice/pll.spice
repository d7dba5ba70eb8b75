* Ten-phase ring PLL

.subckt pll vdda vddl vss ref fb b0 b1 b2 b3 m0 m1 u0 u1 u2 hold s0 s1 s2 s3 swap clk dec
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14
+ t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ t40 t41 t42 t43 t44 t50 t51 t52 t53 t54
+ t60 t61 t62 t63 t64 t70 t71 t72 t73 t74
+ t80 t81 t82 t83 t84 t90 t91 t92 t93 t94
+ out0p out0n out1p out1n out2p out2n out3p out3n out4p out4n
+ out5p out5n out6p out6n out7p out7n out8p out8n out9p out9n

* Oscillator with its loads, and bias
xosc vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14
+ t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ t40 t41 t42 t43 t44 t50 t51 t52 t53 t54
+ t60 t61 t62 t63 t64 t70 t71 t72 t73 t74
+ t80 t81 t82 t83 t84 t90 t91 t92 t93 t94
+ out0p out0n out1p out1n out2p out2n out3p out3n out4p out4n
+ out5p out5n out6p out6n out7p out7n out8p out8n out9p out9n
+ tap0p tap0n oscillator
xreplica vdda vss vbn iref replica

* Divider chain
xdiv1 vdda vss tap0p tap0n half1p half1n vbn div2
xdiv2 vdda vss half1p half1n half2p half2n vbn div2
xconv vdda vddl vss half2p half2n clock vbn cml2cmos
xcount vddl vss clock m0 m1 fb tspc

* Phase detector, pump and filter
xpfd vddl vss ref fb up upb dn dnb pfd
xcp vdda vddl vss up upb dn dnb iref u0 u1 u2 hold vctrl vcm cp
xlf vctrl vss lf

* Duty detector on the buffer outputs
xduty vdda vddl vss out0p out0n out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n out6p out6n out7p out7n out8p out8n out9p out9n vctrl s0 s1 s2 s3 swap clk dec dutydet

* Wiring between blocks
cwhalf1p half1p vss 5f   $ wire estimate
cwhalf1n half1n vss 5f   $ wire estimate
cwhalf2p half2p vss 5f   $ wire estimate
cwhalf2n half2n vss 5f   $ wire estimate
cwclock clock vss 5f   $ wire estimate
cwfb fb vss 10f   $ wire estimate
cwup up vss 5f   $ wire estimate
cwupb upb vss 5f   $ wire estimate
cwdn dn vss 5f   $ wire estimate
cwdnb dnb vss 5f   $ wire estimate
cwvctrl vctrl vss 20f   $ wire estimate
cwvcm vcm vss 20f   $ wire estimate
cwvbn vbn vss 50f   $ wire estimate
cwiref iref vss 10f   $ wire estimate
.ends pll
