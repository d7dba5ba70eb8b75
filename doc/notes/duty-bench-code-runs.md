# Duty bench: one run a search step instead of an altered transient

The duty bench used to run its ten searches in one transient and altered the trim drivers after every read. After an alteration, ngspice-45 stalled on a later resume and started the transient again from time zero (see the note on the duty bench's resume), so each read after a stall was a fresh run of the whole deck and the CPU time grew with the square of the reads. A sample took 775 to 883 CPU seconds at tt, 331 to 648 at slow and 737 to 947 at fast, against a budget of 120.

Cause of the remaining cost: a buffer's duty settles slowly after a code change. The trim current of a magnitude step flows through the buffer's DAC node, which settles with a time constant near 1 ns. In a hand run at tt (seed 2) with buffer 0 alone stepped from -8 to -7, the duty read 0.46% low one period after the step, 0.21% low after two and within 0.05% only after about 1.5 ns. Stepping all ten buffers at once gave the same settling, with a 13 mV dip of vbn that recovered within 1 ns. A sign change is slower still. The sign stage's 114 kOhm pull-up took more than 5 ns to bring signa to its level, and the duty of a step from -16 to +1 overshot by 0.4% and was still moving 3 ns after the step. The stalled resumes hid this, because most reads came from restarted runs in which the codes had been held from time zero.

A stepped table (every buffer through all 31 trial values on a fixed schedule, read between steps) was tried and dropped. With 0.5 periods between a step and its read, the reads were off by up to 1.0% after the carry from -8 to -7 and by 0.1 to 0.5% after most other steps. Reads within 0.05% would need about 3 ns a value, some 100 ns for the table, which costs more than the runs below.

Fix: each read is a run of its own. The trim inputs are held at the read's codes from time zero behind 2 kOhm and 20 fF, so the operating point settles the DAC nodes and the sign stages, and the ring is read four periods after its start. Each run sets every buffer to the trial value of its own search, so the ten searches of one swap state advance together. The first run at code zero serves as the first trial of both swap states, and four runs for each swap state finish them, so a sample needs nine search runs and one check run at the stored codes. Nothing is altered and nothing resumes.

The nodeset that the fit leaves holds every buffer at code -16. From it, the operating point of a run with some trim inputs high needed true gmin stepping (32 CPU seconds for a hand run of the check deck against 14 with every input low). The first code run (code zero) therefore leaves the buffers' inner nodes out of its nodeset and writes its operating point, and each later run takes a buffer's inner nodes from the point whose sign bit matches, less the DAC node and the drains of the switches that are on. The later runs then needed 14 to 25 Newton iterations for their operating points, and took 10 to 17 CPU seconds each at tt. The first run solves its operating point twice (once to write it), which took 90 iterations in one slow sample and dynamic gmin stepping (1560 iterations, 86 CPU seconds) in another.

A sample still takes 295 to 497 CPU seconds on a machine shared with other simulations (a load of about nine on eight cores), against 120. The trip deck (69 to 115 s, 11,000 time points at its 100 ps limit) and the fit (51 to 142 s) are as before, and alone exceed the budget. A sample needs ten code runs, about 150 s at tt.

| Corner | Altered transient, quieter machine (s a sample) | Code runs, shared machine (s a sample) |
|---|---|---|
| tt | 775 to 883 | 295 to 368 |
| slow | 331 to 648 | 338 to 380 |
| fast | 737 to 947 | 456 to 497 |

The same trip deck took 68 s in the first tt runs and 87 to 115 s in the runs of the table, so the load alone moves these figures by a third or more.

Runs: the duty bench through `signoff sim signoff/pll.toml duty --corner C --out DIR -j 2` at tt, slow and fast (four samples each) and at tt with seeds 1 and 2 (`--samples 2`), a stepped-table version of it with five periods read after each step (settling profile), and hand runs of the check deck at tt, seed 2, with buffer 0 alone and all ten buffers stepped from -8 to -7, and with all ten stepped from -16 to +1.

Three ways have now been recorded for this bench's CPU time: the altered transient, the stepped table and the runs
a step. None reaches 2 CPU-minutes a sample, so the bench stays out of signoff/pll.toml and `make duty` runs it.
Twelve samples at the figures above are about 80 CPU-minutes, which the CI's 240 cannot hold beside the other
benches.
