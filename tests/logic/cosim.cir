* PLL logic through d_cosim

* The Icarus build of the logic; d_cosim lists each port's bits from the most significant
.model logic_core d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp"]
.model to_digital adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* Reference, divided clock, reset and one bus write of PUMP = 5, then reads of PUMP and BAND
vref ref 0 pulse(0 1.2 5n 50p 50p 4.95n 10n)
vfb fb 0 pulse(0 1.2 2n 50p 50p 5n 10.3n)
vrst rst 0 pwl(0 1.2 40n 1.2 40.1n 0)
vwe we 0 pwl(0 0 61n 0 61.1n 1.2 68n 1.2 68.1n 0)
va0 a0 0 pwl(0 0 60n 0 60.1n 1.2 140n 1.2)
va1 a1 0 pwl(0 0 60n 0 60.1n 1.2 140n 1.2 140.1n 0)
vd0 d0 0 pwl(0 0 60n 0 60.1n 1.2 70n 1.2 70.1n 0)
vd2 d2 0 pwl(0 0 60n 0 60.1n 1.2 70n 1.2 70.1n 0)
vzero zero 0 0

abridge [ zero zero zero zero zero d2 zero d0 zero zero a1 a0 we rst zero fb ref ] [ dd7 dd6 dd5 dd4
+ dd3 dd2 dd1 dd0 da3 da2 da1 da0 dwe drst ddec dfb dref ] to_digital
alogic [ dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 da3 da2 da1 da0 dwe drst ddec dfb dref ] [ r7 r6 r5 r4 r3
+ r2 r1 r0 clk swap s3 s2 s1 s0 hold u2 u1 u0 m1 m0 b3 b2 b1 b0 t29 t28 t27 t26 t25 t24 t23 t22 t21
+ t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 t49 t48 t47 t46 t45 t44
+ t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 ] logic_core
aout [ b0 b1 b2 b3 u0 u1 u2 hold s2 s3 clk r0 r1 r2 r3 r4 r5 r6 r7 ] [ vb0 vb1 vb2 vb3 vu0 vu1 vu2
+ vhold vs2 vs3 vclk vr0 vr1 vr2 vr3 vr4 vr5 vr6 vr7 ] to_analog

.control
set num_threads=1
tran 0.1n 200n
meas tran pump_u0 find v(vu0) at=120n
meas tran pump_u1 find v(vu1) at=120n
meas tran pump_u2 find v(vu2) at=120n
meas tran pump_r0 find v(vr0) at=120n
meas tran pump_r1 find v(vr1) at=120n
meas tran pump_r2 find v(vr2) at=120n
meas tran pump_r3 find v(vr3) at=120n
meas tran pump_r4 find v(vr4) at=120n
meas tran pump_r5 find v(vr5) at=120n
meas tran pump_r6 find v(vr6) at=120n
meas tran pump_r7 find v(vr7) at=120n
meas tran band_b0 find v(vb0) at=170n
meas tran band_b1 find v(vb1) at=170n
meas tran band_b2 find v(vb2) at=170n
meas tran band_b3 find v(vb3) at=170n
meas tran band_hold find v(vhold) at=170n
meas tran band_s2 find v(vs2) at=170n
meas tran band_s3 find v(vs3) at=170n
meas tran band_r0 find v(vr0) at=170n
meas tran band_r1 find v(vr1) at=170n
meas tran band_r2 find v(vr2) at=170n
meas tran band_r3 find v(vr3) at=170n
meas tran band_r4 find v(vr4) at=170n
meas tran band_r5 find v(vr5) at=170n
meas tran band_r6 find v(vr6) at=170n
meas tran band_r7 find v(vr7) at=170n
meas tran clock_low find v(vclk) at=172n
meas tran clock_high find v(vclk) at=177n
.endc
.end
