# Ring: the range capacitor plates kept their history

Cause: with range bit b3 at 0, the lower plate of each range capacitor floated behind the off switch. Its DC level was set by whatever it held when the switch opened or the ring started, and leakage would move it only over microseconds. The plate's level sets the bias of the switch's drain junction, which is in series with the range capacitor, so the frequency depended on the history. Band 2 of the fast range at vcm ran at 3.0325 GHz after a start from the held state (plates at 0.10 and 0.26 V) and at 3.0263 GHz after a visit to the slow range (plates at 0.04 and -0.035 V, pulled to ground and then left by the switch's charge). The two readings of one point differed by 0.2%, twice the 0.1% that the ring bench allows between two schedules.

Fix: a 20 kohm rppd (w=0.5u l=38.5u) from each plate to vss holds it at ground while the switch is off. With the plate's 79 fF the time constant is 1.6 ns, so a plate forgets a switch or a start within a few nanoseconds. At 3 GHz the resistor adds about 40 uS of loss to the node, under 2% of the 400 ohm load's conductance, and leaves the off-state capacitance where it was. The ring bench also holds the ring in its running pattern with 0.1 mA instead of 1 mA before the release, so that the nodes start near their running mean and the plates take a smaller step.

Run: ring deck at tt, band 2 of the fast range at vcm for 16 to 24 periods, then the slow range for 8, then the fast range again for 16, with the plate nodes saved, before and after the fix. After it the two readings agree within 0.03%.
