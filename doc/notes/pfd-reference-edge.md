# Detector: the static phase error followed the reference's edge rate

Cause: both inputs passed through an sg13g2_buf_1, which switches at vddl / 2. At 1.2 V the lv devices are then close to their threshold, so the buffer's current builds up slowly once a slow edge has crossed the mid-point, and its delay grows with the rise time. Only the reference has a slow edge, because the counter drives fb sharply, so the difference went straight into the static phase error. The design review's case L9 records a settling run at tt whose slower reference, from a higher source impedance, settled at 38 ps. In hand runs of the buffer alone, with a flop's clock input as load, its delay from the input's mid-point grew by 41 ps at tt (46 ps at slow, 34 ps at fast) from a 50 ps to a 200 ps rise time. Larger kit inverters only shorten this lag. An sg13g2_inv_4 into an sg13g2_inv_1 still moved by 27 ps at tt, and its delay followed 24 ps + 105 ps / sqrt(slope in mV/ps) over 30 to 400 ps edges.

Fix: each input now has its own stage of a 6 um pull-down and a 0.45 um pull-up before an sg13g2_inv_1. It switches near 0.43 V, so a slow edge reaches it early, and that advance cancels most of the lag. With the same stage on fb, both paths match when both edges match. Over 50 to 200 ps edges from 50 to 500 Ohm the offset for zero charge now spreads by 4.3, 6.3 and 6.4 ps at tt, slow and fast, against a 5 ps budget. The spread that is left comes from the lag growing at slow while the switching point stays put, and from the switching point not following vddl / 2 at fast. Wider pull-downs trade slow against fast (an 8 um one gave 3.5, 4.2 and 8.5 ps).

Two other stages were tried and dropped. A comparator of ref against half of vddl, with a current-limited output so that its edge does not follow the input, switched at the right point. At 1.2 V, however, its input pair runs close to threshold, its delay came to 200 to 400 ps, and its spread was no better. Inverters loaded by self-biased inverters, meant as low-gain linear stages, kept the full lag.

Run: PFD and pump bench at tt, slow and fast through signoff sim, and hand runs of the input stages alone at the three corners over 30 to 400 ps edges from 50 to 1000 Ohm.

The figures above came from a bench whose tolerance was too loose and whose runs started too soon after the pump's operating point. Measured again in the corrected bench, this stage gives 5.85, 11.03 and 5.04 ps (see the note "Detector: second attempt at the reference edge spread").
