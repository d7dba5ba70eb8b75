# Replica: a switched tail unit carries 4% less

Cause: a tail unit standing on an sg13_lv_nmos switch of w=2u drops about 30 mV across the switch, and at vbn near 1.5 V that costs about 4% of its current. A replica unit behind such a switch would set every unswitched unit in other blocks 4% high.

Fix: the replica's four tail units stand directly on vss, as the tail unit is defined. The ring's band switches are 4 um wide for each unit they carry, so a switched unit is within about 2% of a plain one, and the fixed and steered units in the ring have no switch.

Run: replica operating point at tt with a plain unit beside it at 1.45 V drain (52.0 uA against 50.2 uA in the replica behind a switch).
