# Duty detector bench: coarse steps on a running clock move the filtered mean

Cause: to save time, a version of the bench searched the trip point with the 2.4 GHz input running at a 100 ps maximum step (four steps a period). The filtered means then wandered by up to 0.8 mV, in jumps that came with changes in the step pattern around the comparator's decisions, while the applied offset stood still. The search never settled, and the trip points it gave were off by about 0.5 mV. A filter alone at 100 ps was within 0.04 mV of a 2 ps run, so the error comes from the irregular steps of the whole circuit.

Fix: at 20 ps steps the means followed the applied offset to within 0.01 mV and the decisions changed sign at zero offset. The bench runs clocked inputs at 20 steps a period, and it searches the trip points on inputs held at the mean of a 50% clock, where no step-size error arises.

Run: hand runs at tt with input 2 clocked at 50% and the offset stepped through +0.2, -0.2, -0.5, 0 and +0.5 mV, 100 ns each, at 100 ps and at 20 ps maximum step.
