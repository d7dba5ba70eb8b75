# Ring bench: a sweep deck stopped at its last time point

Cause: in the slow and cold crossing (ss transistors, hbt wcs, bcs passives, -40 C, 2.375 V) the ring bench stopped in its seventh sweep deck, the second attempt of the slow range's bands 5 to 7, with "timestep too small" in the replica's npn13G2 diode xqd. The time was 36.9022 ns, which is the end time of the transient itself. The steps of 5.12 ps had met the end time within rounding, and ngspice tried one more step of 6.4e-24 s. The same deck run alone stopped in the same place, and the deck run 50 ps longer completed with waveforms identical to the last time point before the end. The ring and the replica did nothing unusual there.

Fix: every sweep deck and the latch deck run their transient half a step past the schedule's end. The read windows are unchanged, and the waveforms up to the old end time are the same, so the figures do not move. The schedule's first guess of the frequency at the two crossings is also set from this run (1.16 and 0.855 of the typical guess), because with the typical guess every deck at both crossings ran outside its schedule and was run again. At the fast and hot crossing the bench then took 1503 s of CPU, against 574 s with the new guess.

Runs: the ring bench (benches/ring.py) on the schematic by `make crossings` at the slow and cold crossing before and after the change, the failing deck alone with its own end time and 50 ps later, and `signoff sim signoff/pll.toml ring --corner tt` after the change.
