# Duty bench: a resume after a code change stalls on its first step

The duty bench runs its ten parallel searches in one transient and pauses it after every code change to read the buffer outputs. After the first alteration of the session, a later resume gave up on its very first step with "Timestep too small" (timestep 3.9e-24 s, reported at the replica's xqd), at the time point where the previous pause had stopped.

Cause: the stall comes from ngspice-45's resume after an alter, not from the circuit or the code edge. The same deck resumes without a fault when nothing is altered. Every kind of change tried stalls in the same way: one or ten altered dc sources, a PWL source altered to a new PWL with a 40 ps edge, and pull-up and pull-down resistors switched between 2 kOhm and 1 GOhm. In each probe the stall happened once, at the second resume after the first alteration. A plain `resume` issued right after the stall reached the next stop, but by restarting the transient from time zero (see the fix). The exact mechanism inside ngspice was not found.

Fix (a workaround): the session resumes once more when a resume stalls within 1 ps of the last pause (`retry_stall` in the interactive session of benches/spicerun.py). That resume does not run on from the pause. ngspice starts the transient again from its initial solution at time zero, with every altered value in force, and runs it to the new stop. Each read after a stall is therefore a fresh run of the whole deck with that trial's codes held from the start, which is a valid reading of those codes, but the CPU time grows with the square of the number of reads. A second stall, or a stall anywhere else, still fails the run. The trim transient checks that every read window was reached, and the bench prints the count of such resumes as `stalled_resumes`. The trim inputs stay behind 2 kOhm pull resistors and 20 fF, so every code change is an RC edge.

The restarts were found in the session logs of the tt run below ("Initial Transient Solution" after every repeated resume), and they account for its trim transients of about 780 CPU seconds a sample. A trim that really runs on after each code change is still needed to bring the bench within its budget.

Runs: `signoff sim signoff/pll.toml duty --corner tt --out build/duty-tt -j 3` (8 stalls and restarts in each sample), benches/duty.py at tt with mismatch seed 1 through benches/handrun.py (extracted ring and replica), which stalled after its second code change, and two probe sessions of its trim deck at tt, each altering the drivers at 2.3 ns and resuming at 4, 5, 6 and 7 ns (resistor drivers, and PWL drivers altered twice).

At slow and fast (the same command with --corner slow and --corner fast, time-out raised to 45 minutes) the samples stalled 4 to 6 and 8 times and took 331 to 648 and 737 to 947 CPU seconds. The bench therefore stays out of CI until a trim runs on after each code change. Two ways remain untried: code drivers from d_cosim, which need no alter, and one transient with the codes stepped on a fixed schedule, read as a table of duty against code, with the search rule then applied to that table and the final codes checked in a second run.

The duty bench has since dropped the alterations: each search step is a run of its own with the codes held from time zero (see the note on the duty bench's code runs).
