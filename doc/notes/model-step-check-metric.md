# Model: the loop equations and the behavioural loop differ most just after a step

Cause: the phase-domain equations treat the detector as a half-period hold, so the pump's charge reaches C2 spread over the reference period, while in the behavioural loop each pulse lands on C2 at once and decays through R1 with R1 Cs = 13.5 ns, longer than the period. At tt, band 0011, 3.2 GHz, the behavioural error one cycle after a 300 ps step was 0.941 of the step against 0.992 from the equations, and the two responses differed by up to 9.3% of the step in the first ten cycles. A sampled simulation of the same linear loop in Python agreed with the behavioural loop within 0.9%, so the difference belongs to the equations' continuous-time form, not to the behavioural loop. In that form the whole-response difference does not even grow with a gain error: a 20% higher loop gain in the equations came 7.4% from the sampled loop.

Fix: the check compares overshoot and the number of cycles until the error stays within 10% of the step, which the continuous form gets right (17.5% against 16.6%, 50 against 50 cycles) and a 10% gain error moves by about 10%. The whole-response difference is printed beside it. The row's limit is 10%.

Run: model bench at tt, and a 120-cycle sampled simulation of the linear loop with the same parameters.
