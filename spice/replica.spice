* Replica bias generator
.subckt replica vdda vss vbn iref
* Each rppd over 16 um is bent as drawn: l is one stripe and b the bends, 0.7 um apart, so that the two
* heads sit at one end and their pSD stays 0.31 um apart. The stripe lengths keep each total length,
* (b+1) l plus the model's length per bend, within 0.01% of the straight resistor's.

* Balance a 1x and an 8x diode
xm1 a g vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=32u ps=32u   $ three equal sources, about 25 uA each
xm2 b g vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=32u ps=32u
xq1 a a vss vss npn13G2 Nx=1
xr1 b x vss rppd w=1u l=13.355u b=1 ps=0.7u   $ 7.5 kohm, the delta-Vbe current, 28.5 um
xq2a x x vss vss npn13G2 Nx=1   $ eight instances for the delta-Vbe
xq2b x x vss vss npn13G2 Nx=1
xq2c x x vss vss npn13G2 Nx=1
xq2d x x vss vss npn13G2 Nx=1
xq2e x x vss vss npn13G2 Nx=1
xq2f x x vss vss npn13G2 Nx=1
xq2g x x vss vss npn13G2 Nx=1
xq2h x x vss vss npn13G2 Nx=1
xr2a a vss vss rppd w=1u l=14.29u b=9 ps=0.7u   $ 41 kohm, the Vbe current; the ratio to r1 cancels the temperature slope, 159 um
xr2b b vss vss rppd w=1u l=14.29u b=9 ps=0.7u

* Shift the diode nodes up
xsa sa a vss sa sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrsa vdda sa vss rppd w=1u l=14.98u b=17 ps=0.7u   $ 78 kohm, about 14 uA, 300 um
xsb sb b vss sb sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xrsb vdda sb vss rppd w=1u l=14.98u b=17 ps=0.7u

* Hold the diode nodes equal
xqh gd sb ge vss npn13G2 Nx=1
xqg g sa ge vss npn13G2 Nx=1
xrge ge vss vss rppd w=1u l=11.845u b=5 ps=0.7u   $ 21 kohm, about 29 uA, 80 um
xph gd gd vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=32u ps=32u
xpg g gd vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=32u ps=32u
xcg vdda g cap_cmim w=10u l=10u   $ top plate on vdda, so that the bottom plate meets g's wiring below

* Start the reference
xrsu vdda s vss rppd w=0.5u l=15.94u b=27 ps=0.7u   $ 250 kohm, 480 um
xqd s a vss vss npn13G2 Nx=4   $ pulls s low once the diodes conduct; drawn by the PCell, whose Nx=4 passes the deck
xmsu g s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* Set the swing reference below vdda
xm3 o g vdda vdda sg13_hv_pmos w=20u l=1u ng=2 ad=6p as=6p pd=32u ps=32u
xnd o o vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u   $ long for matching
xnm refh o vss vss sg13_hv_nmos w=2u l=4u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xrsw vdda refh vss rppd w=1u l=14.16u b=3 ps=0.7u   $ 16 kohm, 400 mV at about 25 uA, 62 um

* Copy a fully switched half-stage
xrl1 vdda l1 vss rppd w=4u l=5.9u   $ five ring load resistors in series, 2 kohm for 4 units
xrl2 l1 l2 vss rppd w=4u l=5.9u
xrl3 l2 l3 vss rppd w=4u l=5.9u
xrl4 l3 l4 vss rppd w=4u l=5.9u
xrl5 l4 coll vss rppd w=4u l=5.9u
xq coll vdda e vss npn13G2 Nx=1   $ base at the ring's high level
xre e t vss rppd w=4u l=8.1u   $ 465 ohm, same degeneration drop as a ring stage
xmt t vbi vss vss sg13_hv_nmos w=4u l=1u ng=4 ad=1.2p as=1.2p pd=10.4u ps=10.4u   $ 4 tail units

* Shift both inputs down one Vbe
xfs vdda coll fs vss npn13G2 Nx=1
xrfs fs vss vss rppd w=1u l=14.51u b=5 ps=0.7u   $ 25 kohm, 50 uA, 96 um
xfr vdda refh fr vss npn13G2 Nx=1
xrfr fr vss vss rppd w=1u l=14.51u b=5 ps=0.7u

* Compare and drive the loop's output
xqa1 da fs ea vss npn13G2 Nx=1   $ two instances a side against offset
xqa2 da fs ea vss npn13G2 Nx=1
xqa3 vbi fr ea vss npn13G2 Nx=1
xqa4 vbi fr ea vss npn13G2 Nx=1
xrta ea vss vss rppd w=1u l=14.105u b=1 ps=0.7u   $ 8 kohm, about 60 uA, 30 um
xpa da da vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4 ad=3p as=3p pd=26u ps=26u   $ wide, the hv pmos is weak
xpb vbi da vdda vdda sg13_hv_pmos w=20u l=0.5u ng=4 ad=3p as=3p pd=26u ps=26u

* Hold the loop's output
xcb vss vbi cap_cmim w=30u l=30u   $ dominant pole of the replica loop; top plate on vss, as xcg

* Filter vbn for the tails
* The amplifier's noise on vbn frequency-modulates the ring near the loop's bandwidth.
xrf vbi vbn vss rppd w=0.5u l=6.11u b=25 ps=0.7u   $ about 100 kohm, 190 um; no DC current flows, so vbn equals vbi
* A MIM may not exceed 5625 um2 (MIM.g), so the 80 x 80 um capacitor is four of 50 x 32 um, top plates on vss
xcfa vss vbn cap_cmim w=50u l=32u   $ about 10 pF, a 160 kHz corner, far below the loop's 3 MHz
xcfb vss vbn cap_cmim w=50u l=32u
xcfc vss vbn cap_cmim w=50u l=32u
xcfd vss vbn cap_cmim w=50u l=32u

* Sink the pump reference, 0.4 of a unit
xi1 iref vbn i1 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   $ two strings of five units
xi2 i1 vbn i2 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi3 i2 vbn i3 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi4 i3 vbn i4 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi5 i4 vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi6 iref vbn i6 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi7 i6 vbn i7 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi8 i7 vbn i8 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi9 i8 vbn i9 vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xi10 i9 vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends replica
