# Replica: the reference has a second operating point

Cause: the current-mode reference balances its two diode nodes, and at tt with 2.5 V and 2.625 V the operating point settled with both nodes at 0.42 V, where the diodes carry almost nothing and the resistors alone keep the nodes equal. The swing reference was then 165 mV.

Fix: a start-up branch (250 kohm rppd from vdda into an npn13G2 Nx=4 whose base is the 1x diode node) drives an sg13_lv_nmos that pulls the source gates down while the diode node is low. Once the diodes conduct the npn holds the branch near vss and the nmos is off. The reference then reaches the right point at every corner, and a transient from a 1 us supply ramp with vbn starting at 0 settles at the same swing.

Run: reference operating point at tt with 2.375, 2.5 and 2.625 V, and the replica start-up transient at tt, slow and fast.
