# Ring bench: .ic start fails at the fast corner

Cause: an .ic on the ten ring nodes (either the running pattern or the latched state high, low, high, low, high) makes the operating point fail at the fast corner with "Transient op failed, timestep too small". At tt the same .ic converges.

Fix: the bench holds the ring nodes with bench current sources (1 mA split between op and on of each stage as the wanted state needs) through the operating point and releases them with a 30 ps ramp, at 50 ps for a running start and at 0.5 ns for the latched start. The ring then runs at its final frequency from the first period.

Run: ring deck with the replica at fast, band 7 of the fast range, vctrl 1.65 V.
