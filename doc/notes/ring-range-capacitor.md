# Ring: a 30% range capacitor did not cover the corners

Cause: with a 51 fF range capacitor (about 30% of the node), the slow corner topped out at 3.27 GHz and the fast corner started at 2.27 GHz, so 2.3 to 3.3 GHz was not covered at either corner. The measured spread is 0.78 (slow) and 1.26 (fast) of typical, a total of 1.61, wider than the 1.24 and 0.81 of the design review.

Fix: the fixed node capacitor was reduced to 62 fF and the range capacitor raised to 66 fF. The ring bench with the real loads then gave 3.433 GHz at the slow top but a fast bottom of 2.262 GHz, only 1.7% under 2.3 GHz, so the range capacitor went to 72 fF (6.9 um x 6.9 um, about 45% of the node). The fast bottom is then 2.184 GHz and the slow top 3.447 GHz with the final replica.

Run: ring deck with the replica and 32 fF equivalent loads at tt, slow and fast, bands 0 and 7 of both ranges at the window ends, then the ring bench at the three corners.
