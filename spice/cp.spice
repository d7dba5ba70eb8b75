* Current-steering charge pump

* Static level shifter to vdda
.subckt cp_shift vdda vss vcas in inb o ob
xn1 a1 in vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; lv pull-down, strong at a 1.2 V gate
xc1 ob vcas a1 vss sg13_hv_nmos w=2u l=0.45u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; cascode keeps the lv drain near 1 V
xn2 a2 inb vss vss sg13_lv_nmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xc2 o vcas a2 vss sg13_hv_nmos w=2u l=0.45u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xp1 ob o vdda vdda sg13_hv_pmos w=1u l=0.45u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; weak cross pair
xp2 o ob vdda vdda sg13_hv_pmos w=1u l=0.45u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
.ends cp_shift

* Fast level shifter to vdda, held low while hold is high
* The mirror draws current only while in is high, so it serves the short UP and DN pulses alone.
.subckt cp_fastshift vdda vss vcas in inb hold holdb o
xn1 a1 in s1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; about 0.5 mA into the mirror
xn1e s1 holdb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
xc1 d vcas a1 vss sg13_hv_nmos w=6u l=0.45u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05  ; cascode keeps the lv drain near 1 V
xm1 d d vdda vdda sg13_hv_pmos w=6u l=0.45u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05
xm2 o d vdda vdda sg13_hv_pmos w=6u l=0.45u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05
xn2 a2 inb vss vss sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xn2h a2 hold vss vss sg13_lv_nmos w=2u l=0.13u ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xc2 o vcas a2 vss sg13_hv_nmos w=6u l=0.45u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05
.ends cp_fastshift

* Inverters on vdda and vddl
.subckt cp_inv vdda vss a y
xp y a vdda vdda sg13_hv_pmos w=1.5u l=0.45u ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06  ; hv pmos about three times weaker
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
.ends cp_inv
.subckt cp_drive vdda vss a y
xp y a vdda vdda sg13_hv_pmos w=6u l=0.45u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05  ; drives eight small switch gates from a low rail
xn y a vss vss sg13_hv_nmos w=1u l=0.45u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
.ends cp_drive
.subckt cp_drivefall vdda vlow vss a y
xp y a vdda vdda sg13_hv_pmos w=1.7u l=0.45u ad=5.78e-13 as=5.78e-13 pd=4.08e-06 ps=4.08e-06  ; slow rise holds the pmos switch on a little longer
xn y a vlow vss sg13_hv_nmos w=3u l=0.45u ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06  ; fast fall, the pmos switches need the gate well below mid-rail
.ends cp_drivefall
.subckt cp_logic vddl vss a y
xp y a vddl vddl sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
.ends cp_logic
.subckt cp_predrive vddl vss a y
xp y a vddl vddl sg13_lv_pmos w=6u l=0.13u ad=2.04e-12 as=2.04e-12 pd=1.268e-05 ps=1.268e-05  ; drives the wide shifter gates
xn y a vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06
.ends cp_predrive

* One 20 uA cell, steered to vctrl or to the dump node
.subckt cp_unit vdda vss vctrl dump iref vbias upon upoff dnon dnoff enp enn
xpe sp enp vdda vdda sg13_hv_pmos w=4u l=0.45u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; enable, in triode
xps cp iref sp vdda sg13_hv_pmos w=20u l=2u ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05  ; long for output resistance, wide for headroom
xpv vctrl upon cp vdda sg13_hv_pmos w=1u l=0.45u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  ; small, its channel charge lands on vctrl
xpd dump upoff cp vdda sg13_hv_pmos w=1u l=0.45u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xnv vctrl dnon cn vss sg13_hv_nmos w=0.5u l=0.45u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06  ; small, its channel charge lands on vctrl
xnd dump dnoff cn vss sg13_hv_nmos w=0.5u l=0.45u ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
xns cn vbias sn vss sg13_hv_nmos w=4u l=2u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; long for output resistance
xne sn enn vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; grounded-source enable
cwp cp vss 5f  ; wire estimate
cwn cn vss 5f  ; wire estimate
.ends cp_unit

.subckt cp vdda vddl vss up upb dn dnb iref u0 u1 u2 hold vctrl vcm

* Hold the reference current
xpr iref iref spr vdda sg13_hv_pmos w=20u l=2u ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05  ; same as a unit source
xper spr vss vdda vdda sg13_hv_pmos w=4u l=0.45u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; always-on copy of the unit enable

* Complement the codes
xih vddl vss hold holdb cp_logic
xi0 vddl vss u0 u0b cp_logic
xi1 vddl vss u1 u1b cp_logic
xi2 vddl vss u2 u2b cp_logic

* Shift up, dn, hold and the unit enables to vdda, each side through one inverter
xpu1 vddl vss upb upi cp_predrive
xpu2 vddl vss up upbi cp_predrive
xpd1 vddl vss dnb dni cp_predrive
xpd2 vddl vss dn dnbi cp_predrive
xsu vdda vss vcas upi upbi hold holdb upo cp_fastshift
xsd vdda vss vcas dni dnbi hold holdb dno cp_fastshift
xsh vdda vss vcas hold holdb ho hob cp_shift
xs0 vdda vss vcas u0 u0b e0 e0b cp_shift
xs1 vdda vss vcas u1 u1b e1 e1b cp_shift
xs2 vdda vss vcas u2 u2b e2 e2b cp_shift

* Drive the switches, UP through one inversion and DN through two
* Each vctrl switch closes before its dump switch opens, so the common node never leaves vctrl on entry.
* The gate rails vlow and vgate keep every switch saturated, so its channel charge does not follow vctrl.
xdu1 vdda vlow vss upo upon cp_drivefall
xdu2 vdda vss upo upa cp_inv
xdu3 vdda vlow vss upa upoff cp_drivefall
xdd1 vdda vss dno dnc cp_inv
xdd2 vgate vss dnc dnon cp_drive
xdd3 vdda vss dno dnd cp_inv
xdd4 vdda vss dnd dne cp_inv
xdd5 vgate vss dne dnoff cp_drive

* Steer eight unit cells, one always on
xc0 vdda vss vctrl dump iref vbias upon upoff dnon dnoff vss vddl cp_unit
xc1 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e0b u0 cp_unit
xc2 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e1b u1 cp_unit
xc3 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e1b u1 cp_unit
xc4 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e2b u2 cp_unit
xc5 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e2b u2 cp_unit
xc6 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e2b u2 cp_unit
xc7 vdda vss vctrl dump iref vbias upon upoff dnon dnoff e2b u2 cp_unit

* Match the sink to the source in a replica held at vctrl, its switches closed at the rail levels
xcr vdda vss match dump iref vbias vlow vdda vgate vss vss vddl cp_unit
xcm match vss cap_cmim w=51.6u l=51.6u  ; 4 pF sets the dominant pole of the matching loop
xmt mt iref vdda vdda sg13_hv_pmos w=40u l=2u ng=2 ad=1.36e-11 as=1.36e-11 pd=8.136e-05 ps=8.136e-05  ; two unit sources, 40 uA
xma1 md match mt mt sg13_lv_pmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05  ; lv pair in its own well, hv thresholds leave no room at 0.85 V
xma2 vbias vctrl mt mt sg13_lv_pmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05
xma3 md md smd vss sg13_hv_nmos w=4u l=2u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; balances the other drain
xma4 smd vddl vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
xnd vbias vbias snd vss sg13_hv_nmos w=4u l=2u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06  ; same as a unit sink
xnde snd vddl vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06

* Hold the dump node at vctrl
xbt bt iref vdda vdda sg13_hv_pmos w=40u l=2u ng=2 ad=1.36e-11 as=1.36e-11 pd=8.136e-05 ps=8.136e-05  ; two unit sources, 40 uA
xb1 ba vctrl bt bt sg13_lv_pmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05  ; lv pair in its own well
xb2 dump dump bt bt sg13_lv_pmos w=10u l=0.5u ad=3.4e-12 as=3.4e-12 pd=2.068e-05 ps=2.068e-05
xb3 ba ba vss vss sg13_hv_nmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
xb4 dump ba vss vss sg13_hv_nmos w=4u l=1u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
xcd dump vss cap_cmim w=36.5u l=36.5u  ; 2 pF absorbs unbalanced steering

* Make the shifter cascode bias and the switch gate rails
xrv1 vdda vcas vss rppd w=1u l=37u  ; 9.6 kOhm, vcas near 0.76 vdda
xrv2 vcas vgate vss rppd w=1u l=12.3u  ; 3.2 kOhm, vgate near 0.68 vdda
xrv3 vgate vmid vss rppd w=1u l=27.7u  ; 7.2 kOhm
xrv4 vmid vlow vss rppd w=1u l=58.5u  ; 15.2 kOhm, vlow near 0.12 vdda
xrv5a vlow vtail vss rppd w=1u l=9.25u  ; 4.8 kOhm in two, 62 uA in the chain
xrv5b vtail vss vss rppd w=1u l=9.25u  ; three strips either side of vmid, so that it sits at vdda / 2
xcc vcas vss cap_cmim w=25.8u l=25.8u  ; 1 pF
xcg vgate vss cap_cmim w=51.6u l=51.6u  ; 4 pF takes the switch gate charge
xcl vlow vss cap_cmim w=51.6u l=51.6u  ; 4 pF

* Make vcm on its own divider
* The switch drivers draw their gate charge from vgate and vlow, which moved a vcm on their chain by 7 mV within 100 ns of the pump's first pulses.
xrm1 vdda vcm vss rppd w=1u l=38.5u  ; 10 kOhm, two equal strips put vcm at vdda / 2
xrm2 vcm vss vss rppd w=1u l=38.5u  ; 10 kOhm, a 5 kOhm source, half the chain's 10 kOhm
xcv vcm vss cap_cmim w=51.6u l=51.6u  ; 4 pF

* Tie vctrl to vcm on hold
xh1 vctrl ho vcm vss sg13_hv_nmos w=16u l=0.45u ad=5.44e-12 as=5.44e-12 pd=3.268e-05 ps=3.268e-05  ; wide, the gate drive falls to about 1.2 V at slow and cold
xh2 vctrl hob vcm vdda sg13_hv_pmos w=8u l=0.45u ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05
cwv vctrl vss 20f  ; wire estimate
cwd dump vss 20f  ; wire estimate
.ends cp
