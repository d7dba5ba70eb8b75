# Model: the bandwidth spreads by 20% over the ratios at the slow corner

Cause: a pump current that is the same at every ratio keeps the bandwidth the same only if each band's gain is a fixed fraction of its frequency (design review R14). At the slow corner 3.2 GHz needs band 0111, the top band of the fast range, whose gain at the lock point is 0.668 GHz/V or 0.21 of its frequency a volt, while 2.4 GHz sits in band 0010 with 0.589 GHz/V, 0.245 a volt. Kvco / N is then 20.9 MHz/V at 3.2 GHz and 24.5 MHz/V at 2.4 GHz, and the bandwidths in the bands that the search keeps are 3.00, 3.29 and 3.59 MHz, a spread of 19.8% against 5%. At tt the spread is 3.8%. Every bandwidth stays inside 1.5 to 6 MHz and every phase margin above 61 degrees, so the specification's rows hold.

Fix: none made. The pump's unit enables could raise the current in the top bands (8 units at 3.2 GHz at the slow corner bring that bandwidth to 3.47 MHz in the equations), but that is a choice for the band logic. The row stays and is listed as unmet.

Run: model bench at slow through signoff sim.
