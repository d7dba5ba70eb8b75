* Ring with its loads

.subckt oscillator vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn
+ t00 t01 t02 t03 t04 t10 t11 t12 t13 t14
+ t20 t21 t22 t23 t24 t30 t31 t32 t33 t34
+ t40 t41 t42 t43 t44 t50 t51 t52 t53 t54
+ t60 t61 t62 t63 t64 t70 t71 t72 t73 t74
+ t80 t81 t82 t83 t84 t90 t91 t92 t93 t94
+ out0p out0n out1p out1n out2p out2n out3p out3n out4p out4n
+ out5p out5n out6p out6n out7p out7n out8p out8n out9p out9n
+ tap0p tap0n

* Ring
xring vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn op0 op1 op2 op3 op4 on0 on1 on2 on3 on4 ring

* Output buffers, phase k against phase k + 180 degrees
xbuf0 vdda vss op0 on0 out0p out0n vbn t00 t01 t02 t03 t04 buf
xbuf1 vdda vss op1 on1 out1p out1n vbn t10 t11 t12 t13 t14 buf
xbuf2 vdda vss op2 on2 out2p out2n vbn t20 t21 t22 t23 t24 buf
xbuf3 vdda vss op3 on3 out3p out3n vbn t30 t31 t32 t33 t34 buf
xbuf4 vdda vss op4 on4 out4p out4n vbn t40 t41 t42 t43 t44 buf
xbuf5 vdda vss on0 op0 out5p out5n vbn t50 t51 t52 t53 t54 buf
xbuf6 vdda vss on1 op1 out6p out6n vbn t60 t61 t62 t63 t64 buf
xbuf7 vdda vss on2 op2 out7p out7n vbn t70 t71 t72 t73 t74 buf
xbuf8 vdda vss on3 op3 out8p out8n vbn t80 t81 t82 t83 t84 buf
xbuf9 vdda vss on4 op4 out9p out9n vbn t90 t91 t92 t93 t94 buf

* Tap buffers; stage 0 feeds the divider, the others a copy of its input
xtap0 vdda vss op0 on0 tap0p tap0n vbn tapbuf
xtap1 vdda vss op1 on1 tap1p tap1n vbn tapbuf
xtap2 vdda vss op2 on2 tap2p tap2n vbn tapbuf
xtap3 vdda vss op3 on3 tap3p tap3n vbn tapbuf
xtap4 vdda vss op4 on4 tap4p tap4n vbn tapbuf
xdivload1 vdda vss tap1p tap1n vbn divload
xdivload2 vdda vss tap2p tap2n vbn divload
xdivload3 vdda vss tap3p tap3n vbn divload
xdivload4 vdda vss tap4p tap4n vbn divload

* Wiring from the ring to the buffers
cwop0 op0 vss 5f   $ wire estimate
cwop1 op1 vss 5f   $ wire estimate
cwop2 op2 vss 5f   $ wire estimate
cwop3 op3 vss 5f   $ wire estimate
cwop4 op4 vss 5f   $ wire estimate
cwon0 on0 vss 5f   $ wire estimate
cwon1 on1 vss 5f   $ wire estimate
cwon2 on2 vss 5f   $ wire estimate
cwon3 on3 vss 5f   $ wire estimate
cwon4 on4 vss 5f   $ wire estimate

* Wiring from the buffers
cwout0p out0p vss 5f   $ wire estimate
cwout0n out0n vss 5f   $ wire estimate
cwout1p out1p vss 5f   $ wire estimate
cwout1n out1n vss 5f   $ wire estimate
cwout2p out2p vss 5f   $ wire estimate
cwout2n out2n vss 5f   $ wire estimate
cwout3p out3p vss 5f   $ wire estimate
cwout3n out3n vss 5f   $ wire estimate
cwout4p out4p vss 5f   $ wire estimate
cwout4n out4n vss 5f   $ wire estimate
cwout5p out5p vss 5f   $ wire estimate
cwout5n out5n vss 5f   $ wire estimate
cwout6p out6p vss 5f   $ wire estimate
cwout6n out6n vss 5f   $ wire estimate
cwout7p out7p vss 5f   $ wire estimate
cwout7n out7n vss 5f   $ wire estimate
cwout8p out8p vss 5f   $ wire estimate
cwout8n out8n vss 5f   $ wire estimate
cwout9p out9p vss 5f   $ wire estimate
cwout9n out9n vss 5f   $ wire estimate
cwtap0p tap0p vss 5f   $ wire estimate
cwtap0n tap0n vss 5f   $ wire estimate
cwtap1p tap1p vss 5f   $ wire estimate
cwtap1n tap1n vss 5f   $ wire estimate
cwtap2p tap2p vss 5f   $ wire estimate
cwtap2n tap2n vss 5f   $ wire estimate
cwtap3p tap3p vss 5f   $ wire estimate
cwtap3n tap3n vss 5f   $ wire estimate
cwtap4p tap4p vss 5f   $ wire estimate
cwtap4n tap4n vss 5f   $ wire estimate
.ends oscillator
