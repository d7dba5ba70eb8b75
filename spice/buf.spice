* CML output buffer with duty trim
.subckt buf vdda vss inp inn outp outn vbn t0 t1 t2 t3 t4

* first stage, three instances a side for matching and for the ring's load
xq1a mn inp ep vss npn13G2 Nx=1
xq1b mn inp ep vss npn13G2 Nx=1
xq1c mn inp ep vss npn13G2 Nx=1
xq2a mp inn en vss npn13G2 Nx=1
xq2b mp inn en vss npn13G2 Nx=1
xq2c mp inn en vss npn13G2 Nx=1

* first stage emitters, split tails of 3 units
* The emitter resistor keeps the stage near linear through the crossing, so the gain that a trim step sees
* varies little with temperature and corner.
xre ep en vss rppd w=1.07u l=5.9u   $ 1.5 kohm; ring load's l for the same contact share
xup ep vbn vss vss sg13_hv_nmos w=3u l=1u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u
xun en vbn vss vss sg13_hv_nmos w=3u l=1u ng=3 ad=1.02p as=1.02p pd=8.04u ps=8.04u

* first stage loads, 1 kohm for 300 mV at 6 units, tapped for the trim
* A trim current drawn from a tap lowers that output by I x R1 and leaves the pair's currents alone.
xrmp1 vdda tp vss rppd w=7.82u l=5.9u   $ 205 ohm, 4.9 mV a step at half a unit
xrmp2 tp mp vss rppd w=2.02u l=5.9u    $ 795 ohm
xrmn1 vdda tn vss rppd w=7.82u l=5.9u   $ 205 ohm
xrmn2 tn mn vss rppd w=2.02u l=5.9u    $ 795 ohm

* output stage, one instance a side
* Its offset is trimmed out, and a second instance a side left the null of the mean 0.12% rms from the
* crossings under mismatch, against 0.08% with one.
xq3 outn mp tail vss npn13G2 Nx=1
xq4 outp mn tail vss npn13G2 Nx=1

* output loads, 572 ohm a side in two segments, about 315 mV at 11 units for 300 mV at 3.2 GHz
* Their mismatch moves the mean of outp - outn against the crossings, so each side gets 66 um2 of body.
xrp1 vdda op1 vss rppd w=5.6u l=5.9u
xrp2 op1 outp vss rppd w=5.6u l=5.9u
xrn1 vdda on1 vss rppd w=5.6u l=5.9u
xrn2 on1 outn vss rppd w=5.6u l=5.9u

* output tail, 11 units
xu tail vbn vss vss sg13_hv_nmos w=11u l=1u ng=11 ad=3.74p as=3.74p pd=29.48u ps=29.48u

* trim magnitude, binary weights of two tail units in series
* A pair of l=1u units carries 0.48 to 0.49 of a tail unit over the corners, where one l=2u device gave 0.38 to 0.47.
xm0 dac vbn m0 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn0 m0 vbn s0 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm1 dac vbn m1 vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
xn1 m1 vbn s1 vss sg13_hv_nmos w=2u l=1u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
xm2 dac vbn m2 vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xn2 m2 vbn s2 vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xm3 dac vbn m3 vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u
xn3 m3 vbn s3 vss sg13_hv_nmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u
xw0 s0 t0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xw1 s1 t1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
xw2 s2 t2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xw3 s3 t3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=2.72p as=2.72p pd=21.44u ps=21.44u  $ switches scaled with their bits

* sign levels on vdda, signb = not t4, signa = t4, each 0 or vdda
xis1 signb vbn is1 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xiw1 is1 t4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xir1 vdda signb vss rppd w=0.5u l=219u  $ 114 kohm, one unit pulls signb near vss
xis2 signa signb vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xir2 vdda signa vss rppd w=0.5u l=219u  $ 114 kohm, about 22 uA while t4 is low

* sign steering, t4 = 1 pulls the trim current from the inp side's load
xsn tn signa dac vss sg13_hv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=42.88u ps=42.88u
xsp tp signb dac vss sg13_hv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=42.88u ps=42.88u

* dummy of the magnitude node on the other tap
* A capacitance on one side alone moved the duty by 0.1% at fast, so the two zero codes differed.
xdn tn signb dummy vss sg13_hv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=42.88u ps=42.88u
xdp tp signa dummy vss sg13_hv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=42.88u ps=42.88u
xdm dummy vss vss vss sg13_hv_nmos w=15u l=1u ng=15 ad=5.1p as=5.1p pd=40.2u ps=40.2u   $ drains of the four magnitude devices

* wire estimate
cwp outp vss 5f
* wire estimate
cwn outn vss 5f
.ends buf
