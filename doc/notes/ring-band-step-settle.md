# Ring bench: a band step had not settled after three periods

Cause: the sweep decks step the band code, and the first point after each band step was read three periods later. A step that changes b1 or b2 took about 1.8 ns to settle at tt, because the ring's own sg13g2_inv_1 drove the complement gates of five stages (16 um of switch gate a stage for b2), and the bench's sg13g2_inv_1 drove the bits themselves. In the first sign-off run at tt the top point of band 4 of the fast range, read right after band 3 (code 011 to 100), came out at 3.815 GHz, 1.3% below its settled value, and its Kvco at vcm fell below that of band 3. The check point, read after a control step, did not see it.

Fix: the ring's complement inverters are sized for their gates (sg13g2_inv_2 for b1, sg13g2_inv_4 for b2), and the bench drives stepped codes through sg13g2_inv_4. A 011 to 100 step then settles to 0.05% within about 1 ns at tt, and the bench waits three periods or 1.5 ns after a band step, whichever is longer. The point read twice for the schedule figure is now the first point after the band step that changes the most code bits in the sweep, so that the figure sees a band step that has not settled.

Run: ring deck at tt, band 3 and band 4 of the fast range at the window top in turn, then bands 5 and 6, 15 to 30 periods each, with the code and switch nodes saved, before and after the change; then the ring bench at tt through signoff sim.
