# Ring bench: CPU time far above seven minutes a corner

Cause: the bench reads 16 settings at three control points, each over at least eight periods at 50 time steps a period, on the ring with its real loads (the replica, ten buffers with selector loads, five tap buffers, the first divider and its four input copies). One time point of that deck costs 25 to 45 ms of CPU, measured from ngspice's own count of transient time points and analysis time: about 4.1 Newton iterations a point (6 at -40 C), each evaluating some 600 kit devices (PSP, VBIC with self-heating, r3_cmc). The device models, not the matrix, take the time, and KLU stops the deck (see the KLU note). The eight-period reads alone are 48 x 8 x 50 = 19200 time points, about 9 minutes at 28 ms, before any settling, start, operating point or latch deck, so seven minutes cannot be met with these loads and 50 steps a period.

What the bench does to stay near that floor: each deck starts the ring once and steps the codes and vctrl, so an operating point and a start (six periods) are paid once for two to three bands. A point waits two periods after a control step and three periods or 1.5 ns after a band step, the settles that the settle runs showed to be enough, and its read starts at the first zero crossing of either direction. Decks are cut where the estimated cost is least, because one deck has one time step, set by its fastest point, and a deck that spans many bands spends steps on its slow points. The multiprocessing pool is gone, since signoff gives each run one core. At tt the sweep takes about 36000 time points. 19200 of them are the eight-period reads, 9000 the settles, starts, read offsets and the 3% scheduling margin, and 7700 the steps that the slower points of a deck take at its fastest point's step.

Measured (schematic, `signoff sim signoff/pll.toml ring`, one corner at a time on a machine shared with other runs):

| Corner | Sweep time points | ms a time point | Iterations a point | Bench CPU (s) |
|---|---|---|---|---|
| tt | 35971 | 26.5 | 4.0 to 4.4 | 1044 |
| slow | 35713 | 38.1 | 4.0 to 4.1 | 1474 |
| fast | 36362 | 41.3 | 5.8 to 6.1 | 1648 |

The CPU time follows the load of the machine: the same decks took 24 to 32 ms a point at tt on a quieter machine and 40 to 50 ms with all eight cores busy. At -40 C the deck needs about six iterations a point instead of four. The latch deck and the replica operating points add 60 to 90 s a corner.

Fix: none that keeps the real loads, 50 steps a period and eight periods a point. The overrun is listed in the open items with the measured figure.

Run: ring bench at tt, slow and fast (figures sweep_points, step_cost_ms, cpu_s).
