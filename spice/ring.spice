* Ring oscillator core

* Feed-forward CML stage
.subckt ring_stage vdda vss ip in sp sn op on vbn b0 b1 b2 b0n b1n b2n b3 vctrl vcm

* Load the outputs
xrp vdda op vss rppd w=4u l=5.9u   $ 400 ohm, 20 units give 400 mV
xrn vdda on vss rppd w=4u l=5.9u

* Drive from the previous stage
xqp1 on ip ep1 vss npn13G2 Nx=1   $ two instances a side for matching
xqp2 on ip ep1 vss npn13G2 Nx=1
xqp3 op in ep2 vss npn13G2 Nx=1
xqp4 op in ep2 vss npn13G2 Nx=1
xrep1 ep1 tp vss rppd w=4u l=1.16u   $ 93 ohm, stage gain near 3 at -40 C
xrep2 ep2 tp vss rppd w=4u l=1.16u

* Drive from two stages back
xqs1 on sp es1 vss npn13G2 Nx=1
xqs2 on sp es1 vss npn13G2 Nx=1
xqs3 op sn es2 vss npn13G2 Nx=1
xqs4 op sn es2 vss npn13G2 Nx=1
xres1 es1 ts vss rppd w=4u l=1.16u
xres2 es2 ts vss rppd w=4u l=1.16u

* Set the share floors
xmp tp vbn vss vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.4p as=2.4p pd=20u ps=20u   $ 8 units, primary floor
xms ts vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ 1 unit, secondary floor

* Switch band units onto the secondary pair
xmsb0 ts vbn wsb0 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xwsb0 wsb0 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u   $ wide, 15 mV drop keeps a switched unit within 2%
xmsb1 ts vbn wsb1 vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.6p as=0.6p pd=5.2u ps=5.2u
xwsb1 wsb1 b1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u
xmsb2 ts vbn wsb2 vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.2p as=1.2p pd=10.4u ps=10.4u
xwsb2 wsb2 b2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.8p as=4.8p pd=34.4u ps=34.4u

* Switch their complements onto the primary pair
xmpb0 tp vbn wpb0 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xwpb0 wpb0 b0n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmpb1 tp vbn wpb1 vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.6p as=0.6p pd=5.2u ps=5.2u
xwpb1 wpb1 b1n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=17.2u ps=17.2u
xmpb2 tp vbn wpb2 vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.2p as=1.2p pd=10.4u ps=10.4u
xwpb2 wpb2 b2n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.8p as=4.8p pd=34.4u ps=34.4u

* Steer four units with vctrl
xmca ca vbn vss vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.6p as=0.6p pd=5.2u ps=5.2u   $ 2 units a side
xmcb cb vbn vss vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.6p as=0.6p pd=5.2u ps=5.2u
xsca ts vctrl ca vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3p as=3p pd=16u ps=16u   $ low threshold keeps the tail drains above 0.7 V
xscb tp vcm cb vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3p as=3p pd=16u ps=16u
xrc ca cb vss rppd w=1u l=0.68u b=5 ps=0.3u   $ 3 kohm spreads the steering over the window; six legs, 11 um in the kit's model

* Slow every node
xcfp op vdda cap_cmim w=4.5u l=4.5u   $ about 31 fF, with the drawn wiring the schematic's 58 fF and 8 fF estimate
xcfn on vdda cap_cmim w=4.5u l=4.5u

* Add the range capacitors
xcp op cp cap_cmim w=7.1u l=7.1u   $ about 77 fF, keeps the schematic's ratio of the two ranges on the extracted ring
xwcp cp b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.4p as=2.4p pd=18.4u ps=18.4u   $ 125 ohm on
xcn on cn cap_cmim w=7.1u l=7.1u
xwcn cn b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.4p as=2.4p pd=18.4u ps=18.4u

* Hold the range plates at vss while their switches are off
xrbp cp vss vss rppd w=0.5u l=18.825u b=1 ps=0.3u   $ 20 kohm, 1.6 ns with the plate; a floating plate kept its history; two legs, 38.5 um in the kit's model
xrbn cn vss vss rppd w=0.5u l=18.825u b=1 ps=0.3u
.ends ring_stage

.subckt ring vdda vddl vss vctrl vcm b0 b1 b2 b3 vbn op0 op1 op2 op3 op4 on0 on1 on2 on3 on4

* Invert the band bits, each inverter sized for its five switch gates
xi0 b0n b0 vddl vss sg13g2_inv_1
xi1 b1n b1 vddl vss sg13g2_inv_2
xi2 b2n b2 vddl vss sg13g2_inv_4   $ 16 um of gate a stage; an inv_1 took 1.8 ns to settle a band step

* Close the ring, crossed at the wrap
xs0 vdda vss on4 op4 on3 op3 op0 on0 vbn b0 b1 b2 b0n b1n b2n b3 vctrl vcm ring_stage
xs1 vdda vss op0 on0 on4 op4 op1 on1 vbn b0 b1 b2 b0n b1n b2n b3 vctrl vcm ring_stage
xs2 vdda vss op1 on1 op0 on0 op2 on2 vbn b0 b1 b2 b0n b1n b2n b3 vctrl vcm ring_stage
xs3 vdda vss op2 on2 op1 on1 op3 on3 vbn b0 b1 b2 b0n b1n b2n b3 vctrl vcm ring_stage
xs4 vdda vss op3 on3 op2 on2 op4 on4 vbn b0 b1 b2 b0n b1n b2n b3 vctrl vcm ring_stage
.ends ring
