# Replica: a divider reference made the swing follow vdda

Cause: the first swing reference was a resistor divider that put refh 0.16 of vdda below vdda. The swing then followed the supply, 382 mV at slow (2.375 V) and 421 mV at fast (2.625 V), outside the 400 mV +-3% target.

Fix: refh is now a current through a 16 kohm rppd from vdda. The current is the sum of a delta-Vbe current (1x and 8x npn13G2 diodes, 7.5 kohm) and a Vbe current (41 kohm), held by an amplifier that keeps the two diode nodes equal, and mirrored by sg13_hv_nmos. The ratio of the two resistors cancels the temperature slope, and every resistor is rppd, so the swing is a resistor ratio times a bandgap-like voltage. The swing is then 398.8, 395.3 and 400.6 mV at tt, slow and fast, 401.7 mV at slow and -40 C, and 390.8 mV at fast, 125 C and 2.375 V.

Run: ring bench replica deck at tt, slow and fast, and the replica operating point at the two crossings.
