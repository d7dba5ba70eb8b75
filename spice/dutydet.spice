* Shared duty detector
.subckt dutydet vdda vddl vss i0p i0n i1p i1n i2p i2n i3p i3n i4p i4n i5p i5n i6p i6n i7p i7n i8p i8n i9p i9n
+ vctrl s0 s1 s2 s3 swap clk dec

* Filter each buffer output
* The resistor sits at the buffer, so the long route to the mux carries only the mean, and it puts
* about 4 fF of resistor body on the buffer.
* The filter is two RC sections: 40 kOhm into 0.13 pF here, then the mux resistance into the
* amplifier's input capacitance of about 0.3 pF. The small first capacitor keeps the step response
* near 20 ns (63%) so that a search step of three reference cycles has settled.
xr0p i0p mean0p vss rppd w=0.5u l=77u
xc0p mean0p vss cap_cmim w=8u l=8u
cw0p mean0p vss 30f  ; wire estimate
xr0n i0n mean0n vss rppd w=0.5u l=77u
xc0n mean0n vss cap_cmim w=8u l=8u
cw0n mean0n vss 30f  ; wire estimate
xr1p i1p mean1p vss rppd w=0.5u l=77u
xc1p mean1p vss cap_cmim w=8u l=8u
cw1p mean1p vss 30f  ; wire estimate
xr1n i1n mean1n vss rppd w=0.5u l=77u
xc1n mean1n vss cap_cmim w=8u l=8u
cw1n mean1n vss 30f  ; wire estimate
xr2p i2p mean2p vss rppd w=0.5u l=77u
xc2p mean2p vss cap_cmim w=8u l=8u
cw2p mean2p vss 30f  ; wire estimate
xr2n i2n mean2n vss rppd w=0.5u l=77u
xc2n mean2n vss cap_cmim w=8u l=8u
cw2n mean2n vss 30f  ; wire estimate
xr3p i3p mean3p vss rppd w=0.5u l=77u
xc3p mean3p vss cap_cmim w=8u l=8u
cw3p mean3p vss 30f  ; wire estimate
xr3n i3n mean3n vss rppd w=0.5u l=77u
xc3n mean3n vss cap_cmim w=8u l=8u
cw3n mean3n vss 30f  ; wire estimate
xr4p i4p mean4p vss rppd w=0.5u l=77u
xc4p mean4p vss cap_cmim w=8u l=8u
cw4p mean4p vss 30f  ; wire estimate
xr4n i4n mean4n vss rppd w=0.5u l=77u
xc4n mean4n vss cap_cmim w=8u l=8u
cw4n mean4n vss 30f  ; wire estimate
xr5p i5p mean5p vss rppd w=0.5u l=77u
xc5p mean5p vss cap_cmim w=8u l=8u
cw5p mean5p vss 30f  ; wire estimate
xr5n i5n mean5n vss rppd w=0.5u l=77u
xc5n mean5n vss cap_cmim w=8u l=8u
cw5n mean5n vss 30f  ; wire estimate
xr6p i6p mean6p vss rppd w=0.5u l=77u
xc6p mean6p vss cap_cmim w=8u l=8u
cw6p mean6p vss 30f  ; wire estimate
xr6n i6n mean6n vss rppd w=0.5u l=77u
xc6n mean6n vss cap_cmim w=8u l=8u
cw6n mean6n vss 30f  ; wire estimate
xr7p i7p mean7p vss rppd w=0.5u l=77u
xc7p mean7p vss cap_cmim w=8u l=8u
cw7p mean7p vss 30f  ; wire estimate
xr7n i7n mean7n vss rppd w=0.5u l=77u
xc7n mean7n vss cap_cmim w=8u l=8u
cw7n mean7n vss 30f  ; wire estimate
xr8p i8p mean8p vss rppd w=0.5u l=77u
xc8p mean8p vss cap_cmim w=8u l=8u
cw8p mean8p vss 30f  ; wire estimate
xr8n i8n mean8n vss rppd w=0.5u l=77u
xc8n mean8n vss cap_cmim w=8u l=8u
cw8n mean8n vss 30f  ; wire estimate
xr9p i9p mean9p vss rppd w=0.5u l=77u
xc9p mean9p vss cap_cmim w=8u l=8u
cw9p mean9p vss 30f  ; wire estimate
xr9n i9n mean9n vss rppd w=0.5u l=77u
xc9n mean9n vss cap_cmim w=8u l=8u
cw9n mean9n vss 30f  ; wire estimate

* Filter vctrl
* The 0.8 us time constant, well beyond the loop's, spreads the charge that the mux brings when
* code 10 or 11 is selected, so the loop sees a slow trickle that the pump cancels.
xrctrl vctrl meanctrl vss rppd w=0.5u l=385u
xcctrl meanctrl vss cap_cmim w=51.6u l=51.6u

* Divide vdda for the window edges and the parking level
* Edges at 0.38 and 0.62 of vdda (0.95 and 1.55 V at 2.5 V) track vcm, which is half of vdda.
xrbottom vss edgelow vss rppd w=0.5u l=73u
xrlower edgelow edgemiddle vss rppd w=0.5u l=22.9u
xrupper edgemiddle edgehigh vss rppd w=0.5u l=22.9u
xrtop edgehigh vdda vss rppd w=0.5u l=73u
xcedgelow edgelow vss cap_cmim w=16u l=16u
xcedgemiddle edgemiddle vss cap_cmim w=16u l=16u
xcedgehigh edgehigh vss cap_cmim w=16u l=16u

* Shift select and swap to vdda
xinvs0 s0bar s0 vddl vss sg13g2_inv_1
xpulls0 select0bar s0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u  ; a 1.14 V gate must beat the pull-up at slow
xpulls0bar select0 s0bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xlifts0 select0bar select0 vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u  ; weak, static codes need no speed
xlifts0bar select0 select0bar vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

xinvs1 s1bar s1 vddl vss sg13g2_inv_1
xpulls1 select1bar s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpulls1bar select1 s1bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xlifts1 select1bar select1 vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
xlifts1bar select1 select1bar vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

xinvs2 s2bar s2 vddl vss sg13g2_inv_1
xpulls2 select2bar s2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpulls2bar select2 s2bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xlifts2 select2bar select2 vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
xlifts2bar select2 select2bar vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

xinvs3 s3bar s3 vddl vss sg13g2_inv_1
xpulls3 select3bar s3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpulls3bar select3 s3bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xlifts3 select3bar select3 vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
xlifts3bar select3 select3bar vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

xinvswap swapbar swap vddl vss sg13g2_inv_1
xpullswap swappedbar swap vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpullswapbar swapped swapbar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xliftswap swappedbar swapped vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
xliftswapbar swapped swappedbar vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u

* Pick pairs by s0, line p
xnpair0pe mean0p select0bar pair0p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u  ; small, the mux carries no DC current
xppair0pe mean0p select0 pair0p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u  ; twice the nmos, it alone conducts near vdda
xnpair0po mean1p select0 pair0p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair0po mean1p select0bar pair0p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair1pe mean2p select0bar pair1p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair1pe mean2p select0 pair1p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair1po mean3p select0 pair1p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair1po mean3p select0bar pair1p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair2pe mean4p select0bar pair2p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair2pe mean4p select0 pair2p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair2po mean5p select0 pair2p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair2po mean5p select0bar pair2p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair3pe mean6p select0bar pair3p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair3pe mean6p select0 pair3p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair3po mean7p select0 pair3p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair3po mean7p select0bar pair3p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair4pe mean8p select0bar pair4p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair4pe mean8p select0 pair4p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair4po mean9p select0 pair4p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair4po mean9p select0bar pair4p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair5pe meanctrl select0bar pair5p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair5pe meanctrl select0 pair5p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair5po meanctrl select0 pair5p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair5po meanctrl select0bar pair5p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Pick quads by s1, line p
xnquad0pe pair0p select1bar quad0p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad0pe pair0p select1 quad0p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad0po pair1p select1 quad0p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad0po pair1p select1bar quad0p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad1pe pair2p select1bar quad1p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad1pe pair2p select1 quad1p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad1po pair3p select1 quad1p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad1po pair3p select1bar quad1p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad2pe pair4p select1bar quad2p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad2pe pair4p select1 quad2p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad2po pair5p select1 quad2p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad2po pair5p select1bar quad2p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Pick octets by s2, then bus by s3, line p
xnoctet0pe quad0p select2bar octet0p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet0pe quad0p select2 octet0p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnoctet0po quad1p select2 octet0p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet0po quad1p select2bar octet0p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnoctet1pe quad2p select2bar octet1p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet1pe quad2p select2 octet1p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnoctet1po edgemiddle select2 octet1p vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet1po edgemiddle select2bar octet1p vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnbuspe octet0p select3bar busp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpbuspe octet0p select3 busp vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnbuspo octet1p select3 busp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpbuspo octet1p select3bar busp vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Pick pairs by s0, line n
xnpair0ne mean0n select0bar pair0n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair0ne mean0n select0 pair0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair0no mean1n select0 pair0n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair0no mean1n select0bar pair0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair1ne mean2n select0bar pair1n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair1ne mean2n select0 pair1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair1no mean3n select0 pair1n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair1no mean3n select0bar pair1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair2ne mean4n select0bar pair2n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair2ne mean4n select0 pair2n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair2no mean5n select0 pair2n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair2no mean5n select0bar pair2n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair3ne mean6n select0bar pair3n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair3ne mean6n select0 pair3n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair3no mean7n select0 pair3n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair3no mean7n select0bar pair3n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair4ne mean8n select0bar pair4n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair4ne mean8n select0 pair4n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair4no mean9n select0 pair4n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair4no mean9n select0bar pair4n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair5ne edgelow select0bar pair5n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair5ne edgelow select0 pair5n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnpair5no edgehigh select0 pair5n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xppair5no edgehigh select0bar pair5n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Pick quads by s1, line n
xnquad0ne pair0n select1bar quad0n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad0ne pair0n select1 quad0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad0no pair1n select1 quad0n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad0no pair1n select1bar quad0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad1ne pair2n select1bar quad1n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad1ne pair2n select1 quad1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad1no pair3n select1 quad1n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad1no pair3n select1bar quad1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad2ne pair4n select1bar quad2n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad2ne pair4n select1 quad2n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnquad2no pair5n select1 quad2n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpquad2no pair5n select1bar quad2n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Pick octets by s2, then bus by s3, line n
xnoctet0ne quad0n select2bar octet0n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet0ne quad0n select2 octet0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnoctet0no quad1n select2 octet0n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet0no quad1n select2bar octet0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnoctet1ne quad2n select2bar octet1n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet1ne quad2n select2 octet1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnoctet1no edgemiddle select2 octet1n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpoctet1no edgemiddle select2bar octet1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnbusne octet0n select3bar busn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpbusne octet0n select3 busn vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnbusno octet1n select3 busn vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpbusno octet1n select3bar busn vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Exchange the lines by swap
xnstraightp busp swappedbar comparep vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpstraightp busp swapped comparep vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnstraightn busn swappedbar comparen vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpstraightn busn swapped comparen vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xncrossp busn swapped comparep vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpcrossp busn swappedbar comparep vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xncrossn busp swapped comparen vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpcrossn busp swappedbar comparen vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Load the compare nodes
cwbusp busp vss 10f  ; wire estimate
cwbusn busn vss 10f  ; wire estimate
cwcomparep comparep vss 5f  ; wire estimate
cwcomparen comparen vss 5f  ; wire estimate

* Shift the clock to vdda
xinvclock clockbar clk vddl vss sg13g2_inv_1
xinvclock2 clocklow clockbar vddl vss sg13g2_inv_1
xpullclock shiftbar clocklow vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u  ; four times the pull-up for a fast edge
xpullclockbar shift clockbar vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xliftclock shiftbar shift vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xliftclockbar shift shiftbar vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xdriveclockn clockhigh shiftbar vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xdriveclockp clockhigh shiftbar vdda vdda sg13_hv_pmos w=4u l=0.45u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u  ; drives the tail and four reset gates
cwclockhigh clockhigh vss 10f  ; wire estimate

* Amplify the compared pair
* Two resistive-load stages after the swap keep the latch's kickback off the mux and divide the
* latch's offset by their gain (22 to 31 over the corners), and chopping cancels their own offset.
* Each tail is a resistor, so the current follows the input level and the loads' drop follows it.
xamp1p amp1n comparep amp1tail vss sg13_hv_nmos w=30u l=1u ng=6 ad=6p as=8p pd=32.4u ps=43.2u  ; 30 um2 for 1.5 mV of offset while its gate slows the filters little
xamp1n amp1p comparen amp1tail vss sg13_hv_nmos w=30u l=1u ng=6 ad=6p as=8p pd=32.4u ps=43.2u
xrload1p vdda amp1p vss rppd w=2u l=120u  ; 15.6 kOhm, wide for 0.1% matching
xrload1n vdda amp1n vss rppd w=2u l=120u
xrtail1 amp1tail vss vss rppd w=2u l=80u  ; about 120 uA at tt
xamp2p amp2n amp1p amp2tail vss sg13_hv_nmos w=20u l=1u ng=4 ad=4p as=6p pd=21.6u ps=32.4u  ; its offset counts divided by the first gain of 5.6 to 6.5
xamp2n amp2p amp1n amp2tail vss sg13_hv_nmos w=20u l=1u ng=4 ad=4p as=6p pd=21.6u ps=32.4u
xrload2p vdda amp2p vss rppd w=1u l=60u
xrload2n vdda amp2n vss rppd w=1u l=60u
xrtail2 amp2tail vss vss rppd w=1u l=40u  ; about 60 uA at tt
cwamp1p amp1p vss 10f  ; wire estimate
cwamp1n amp1n vss 10f  ; wire estimate
cwamp2p amp2p vss 10f  ; wire estimate
cwamp2n amp2n vss 10f  ; wire estimate

* Decode the window codes
* Codes 10 to 15 take the compare nodes straight to the latch, because the amplifier needs the
* buffer level at its inputs and the window edges sit far below it.
xnwindow3 windowbar select3 windowlow vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xnwindow1 windowlow select1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xnwindow2 windowlow select2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpwindow3 windowbar select3 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpwindow1 windowhigh select1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpwindow2 windowbar select2 windowhigh vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xnwindow window windowbar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xpwindow window windowbar vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* Pick the latch inputs
xnamplifiedp amp2p windowbar decidep vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpamplifiedp amp2p window decidep vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u  ; the pmos carries the 2 V amplifier level
xnamplifiedn amp2n windowbar deciden vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpamplifiedn amp2n window deciden vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xndirectp comparep window decidep vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpdirectp comparep windowbar decidep vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xndirectn comparen window deciden vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xpdirectn comparen windowbar deciden vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xcdecidep decidep vss cap_cmim w=8u l=8u  ; takes up the latch's kickback
xcdeciden deciden vss cap_cmim w=8u l=8u
cwdecidep decidep vss 5f  ; wire estimate
cwdeciden deciden vss 5f  ; wire estimate

* Compare on the rising clock
xinputp drainp decidep tail vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u  ; long gates for a small raw offset
xinputn drainn deciden tail vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u
xtail tail clockhigh vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u  ; medium, so the pair integrates before the latch takes over and still works at a 0.84 V input
xcrossnp latchp latchn drainp vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u  ; large, the latch offset dominates at a 2.3 V input
xcrossnn latchn latchp drainn vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u
xcrosspp latchp latchn vdda vdda sg13_hv_pmos w=4u l=1u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u
xcrosspn latchn latchp vdda vdda sg13_hv_pmos w=4u l=1u ng=2 ad=0.8p as=1.6p pd=4.8u ps=9.6u
xresetp latchp clockhigh vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u  ; resets in well under the 5 ns low phase
xresetn latchn clockhigh vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xresetdp drainp clockhigh vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xresetdn drainn clockhigh vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* Invert the latch outputs
xwonpn wonp latchp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xwonpp wonp latchp vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u  ; symmetric loads on both latch nodes
xwonnn wonn latchn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xwonnp wonn latchn vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* Hold the decision on vddl
* The hv pull-downs take the vdda gate swing while their drains stay on vddl.
xsetp holdn wonp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u  ; a 2.5 V gate overpowers the keepers
xsetn holdp wonn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xkeeppp holdp holdn vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u  ; weak, so the pull-downs win
xkeeppn holdp holdn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xkeepnp holdn holdp vddl vddl sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xkeepnn holdn holdp vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

* Drive dec
xinvdec dec holdn vddl vss sg13g2_inv_1
xinvbalance spare holdp vddl vss sg13g2_inv_1  ; balances the latch load
cwdec dec vss 5f  ; wire estimate
.ends dutydet
