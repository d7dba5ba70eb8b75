* TSPC divide-by-6/7/8 counter

* Edge-triggered TSPC flop, qb is the inverse of d sampled on the rising clock edge
.subckt tspc_flop d clk qb vddl vss
xp1 n1 d vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06  ; stage 1, pmos pair twice the nmos
xp2 x clk n1 vddl sg13_lv_pmos w=1.5u l=0.13u ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
xp3 y clk vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; precharge stage
xn2 y x n2 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn3 n2 clk vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xp4 qb y vddl vddl sg13_lv_pmos w=1.5u l=0.13u ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06  ; output stage
xn4 qb clk n3 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn5 n3 y vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
.ends tspc_flop

* Static inverter for the counter state
.subckt tspc_inv a y vddl vss
xp y a vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
.ends tspc_inv

.subckt tspc vddl vss clk m0 m1 out

* Buffer the clock
xp0 clkb clk vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; small input load for the converter
xn0 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
xp1 clki clkb vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; drives twelve clock gates
xn1 clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
cclk clki vss 5f  ; wire estimate

* Decode the ratio, a enables q3 (ratio 7, 8), b enables q2 (ratio 6, 7)
xim0 m0 m0b vddl vss tspc_inv
xim1 m1 b vddl vss tspc_inv
xpa1 a m0b vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xpa2 a b vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xna1 a m0b na vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xna2 na b vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* Feed back d0 = not(q3 a + q2 b)
xpf1 pf q3 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; AOI22, series pmos doubled
xpf2 pf a vddl vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xpf3 d0 q2 pf vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xpf4 d0 b pf vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xnf1 d0 q3 nf1 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnf2 nf1 a vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnf3 d0 q2 nf2 vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnf4 nf2 b vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* Correct illegal states with d2 = q1 + q0 q2, an OAI21 of the inverse outputs
xpc1 d2 qb1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xpc2 d2 qb0 pc vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; series pair doubled
xpc3 pc qb2 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xnc1 d2 qb1 nc vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnc2 nc qb0 vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnc3 nc qb2 vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* Shift through four flops
xf0 d0 clki qb0 vddl vss tspc_flop
xf1 q0 clki qb1 vddl vss tspc_flop
xf2 d2 clki qb2 vddl vss tspc_flop
xf3 q2 clki qb3 vddl vss tspc_flop
xi0 qb0 q0 vddl vss tspc_inv
xi1 qb1 q1 vddl vss tspc_inv
xi2 qb2 q2 vddl vss tspc_inv
xi3 qb3 q3 vddl vss tspc_inv

* Drive the output
xpo out qb0 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; drives the detector's input stage, the logic's inverter and wire
xno out qb0 vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
cout out vss 10f  ; wire estimate
.ends tspc
