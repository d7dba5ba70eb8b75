# Duty bench: CPU for its place in CI

The duty bench runs in CI with four samples at each corner, and a sample must stay near 2.8 CPU-minutes in a whole CI run. At revision 5dd2ce7 seed 1 at tt took 117.5 CPU-seconds alone on an eight-core machine, of which the first code run took 16.4 s against 5.1 to 5.5 s for each later one.

Cause: the first code run solved its operating point twice, once to write it for the later runs' nodesets and once more for its transient. It also left the buffers out of its nodeset, because the fit's point holds them with the sign bit low, and it needed 57 Newton iterations where a later run needed 14. An operating-point iteration costs 70 to 90 ms here against 3 ms for a transient one, so the first run cost about 11 s more than the others. The code runs also went on for a quarter period after their reads.

Fix: the first code run takes the fit's point with each buffer's two sign levels swapped and without the node that the sign switch pulls down, and it solves one operating point in 14 iterations. The later runs take the buffers' nodes from its printed initial transient solution instead of a written operating point. Each code run now reads 1.55 periods from its start, enough for one whole period from the first crossing at the 2% period tolerance, and stops 0.05 periods later. The reads and every figure of seed 1 at tt stayed the same. Run side by side with the old bench, the sample took 107.8 s against 117.3 s.

Not kept: the trip deck at a largest step of 250 or 500 ps (25 and 23 s instead of 34 s) moved both trip points about 0.7 mV away from zero, code runs at 40 steps a period moved untrim_err_pct by up to 0.03% and the ring's frequency by 0.06%, and a read from the third period instead of the fourth moved the means by up to 0.17 mV at slow, where the ring had not settled.

The shorter runs first failed at fast (seed 1) in the check run: "window 1.46398e-09 to 1.83943e-09 leaves the data span 0 to 1.83312e-09". The mean of a period was read with a margin of a tenth of a period beyond its last crossing, which the shorter run no longer held. The margin is now clipped to the data, and a unit test reads a period whose last crossing lies 0.03 periods before the data's end.

Runs: `benches/handrun.py --corner tt --seed 1` with the bench of revision 5dd2ce7 alone and beside that of fcd5ccc; `benches/duty.py --steps 40` at tt and fast (seed 1); the bench with the shorter runs before the margin was clipped, at tt and fast; the reads from the third period taken from the code runs' saved outputs of `signoff sim signoff/pll.toml duty --corner tt -j 2` and of seed 1 at slow and fast.
