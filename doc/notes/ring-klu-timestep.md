# Ring decks: KLU stops the transient at the first step

Cause: with `.options klu` the ring deck with the replica stopped at 80 fs with "timestep too small" on an input transistor, after a singular-matrix warning on a pair emitter node. The default solver runs the same deck without trouble.

Fix: the ring bench uses the default solver. KLU was about 30% faster on the factor step, so the bench loses that.

Run: ring deck with the replica and equivalent loads at tt, band 0, vctrl 0.85 V.

## KLU on the extracted ring

On the extracted ring and replica KLU runs most sweep decks, but it does not pay. With `.options klu` the ring bench at the slow corner needed 7.48 Newton iterations a time point in its second deck (fast range, bands 3 to 5) against 4.00 with the default solver, 4.5 and 5.2 in its last two decks against 4.1 and 4.0, and took a few more time points, since KLU rejected steps all through the deck. KLU's operating point fell back from dynamic to true gmin stepping (2876 iterations against 644 at the fast corner), which added about 9 s of CPU a deck. The latch deck at the slow corner and one sweep deck at the fast corner (range bit 0, bands 4 and 5) stopped with KLU and had to run again with the default solver. In the first fast-corner deck, where the iteration counts matched (18763 against 18785), KLU took 134 s of CPU against 140 s under similar load, operating point included, and in the decks where the iterations rose it took more than it saved. The ring decks therefore keep the default solver. The frequencies that KLU gave agreed with the default solver's within 0.002%, so accuracy was not the reason.

Runs: the ring bench at slow and fast with KLU on every deck and a fallback to the default solver (`signoff sim signoff/pll.toml ring`, extracted ring and replica), one fast-corner deck (band 7 of the fast range at the window ends) with either solver, and the first 6 ns of the slow corner's second deck with KLU, KLU and rshunt = 1e12, and the default solver (9464, 9523 and 3849 iterations for about 1000 time points).
