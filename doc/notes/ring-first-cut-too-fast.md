# Ring: first cut ran far above its range

Cause: with only the devices, the ten buffer, tap buffer and divider inputs on each node, the first cut ran at 4.4 GHz in band 0 and 7.2 GHz in band 7 at the typical corner, about 1.9 times too fast for the planned 1.8 to 4.2 GHz.

Fix: a fixed cap_cmim from every ring node to vdda slows the ring without changing the stage current or swing. It was first 70 fF from runs with equivalent loads, and then 62 fF (6.4 um x 6.4 um) once the real buffer, tap buffer and divider loads proved about 4% heavier, which puts the top of the fast range at 4.54 GHz at typical.

Run: ring deck with the replica and 32 fF equivalent loads at tt, band 0 at vctrl 0.85 V and band 7 at 1.65 V, then the ring bench at tt.
