# Tracking bench: the first source gave the complement of its duty

Cause: the ring-like source pulls 1 mA from one side of a 400 ohm pair, so that side is low while the current flows. The first version held the current on for the duty's share of the period, and the 48% source read 52.04% at its crossings, so the bench searched the wrong side of the code range.

Fix: the current pulse now lasts (1 - duty) of the period less one ramp, and the tracking bench reads every source's duty at its crossings and fails when it is more than 0.5% from the set duty. A test checks the pulse widths for 48%, 50% and 52%.

Run: the tracking bench at tt, whose log prints each source's duty as read.
