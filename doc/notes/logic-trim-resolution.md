# Duty trim: one trim step from 50% is not guaranteed

Cause: each of the two searches ends on the lower code of the one-step bracket around its trip point, so their mean is known only to within a one-step bracket too. When the two brackets add up to a half code, the stored code can sit almost a whole step from the duty that the averaged detector reads as 50%. The detector's residual offset (the mean of its two trip points, 0.04 step at tt) then comes on top. In the cold start at N = 24 and 32, phase 3 ended 0.99 steps from the detector's 50% and 1.03 steps (0.40% of duty) from 50%. No choice of the two codes can do better, because trim codes that are whole steps apart give no finer information.

Fix: none in the logic. The testbench checks each phase against one trim step from the detector's 50%, which is the logic's own error, and prints the distance from 50% beside it. The duty budget of the architecture already carries the detector's residual separately, and one step (0.39% at tt) is well inside the 1.5% limit.

Run: the logic bench, cases cold_start_24, cold_start_32 and duty_offset.
