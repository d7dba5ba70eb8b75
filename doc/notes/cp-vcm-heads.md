# Pump: vcm sat 2 mV below half of vdda

Cause: the rppd chain that makes vcas, vgate, vcm and vlow had three strips above vcm and two below it, with the same total length on each side. Each strip adds its head resistance, so the upper side was one head (about 35 Ohm in 20 kOhm) higher, and vcm sat at 1.2478 V at tt instead of 1.25 V. The ring benches take vcm as exactly half of vdda, so the loop's ring, released onto the pump's vcm, ran about 0.06% faster than the ring that the bench fitted.

Fix: the strip below vlow is split in two of half the length, so both sides of vcm carry three heads. The operating point gives vcm within 3 uV of half of vdda at tt, slow and fast.

Runs: operating point of the replica and pump at the three corners, by hand.
