# Duty bench: the code runs read the buffers before their input pairs' temperatures settle

The filter check of the duty bench at tt (mismatch seed 1) reran the stored codes with the detector's filters preset to the code run's means for 30 ns. The filters' means ended up to 0.34 mV from the bench's means, with the same sign and size for a buffer at every code, and the pattern over the ten buffers followed the ring's start state. The outputs' own means over whole periods moved by as much as the filters did. Buffer 0 read -0.044 mV over its fifth period, +0.177 mV 30 periods later and +0.267 mV after 90, and buffer 4 went from -1.237 to -1.654 mV.

Cause: the kit's npn13G2 carries self-heating, and a code run starts from an operating point with the ring held in its running start pattern. Each buffer's input pair is held unbalanced there, so one side is warmer. Buffer 4's pair sat at 2.11 K and 1.39 K above ambient at the start and at 1.48 K and 1.49 K after 30 ns, and buffer 0's at 1.71 K and 2.02 K went to 1.50 K and 1.61 K. The difference of the two sides is an offset of the pair, and it decays over a few tens of nanoseconds, far longer than the read at the fifth period. vbn stayed within 0.2 mV. The detector's filters are not the cause, because they follow the outputs' mean.

Fix: none kept. A preset (`.ic`) of each pair's four thermal nodes to their mean took the operating point of the check deck from 479 Newton iterations to 833 and the 30 ns run from 110 to 149 CPU-seconds, and it moved three other buffers the wrong way (buffer 2 read +0.169 mV at the fifth period instead of +0.478 mV, and about +0.43 mV at the end either way), because the ring's devices and the selectors keep their own start temperatures. Waiting for the temperatures would cost about 100 ns a code run. With the single-stage buffer of that time the bench's decisions still matched those of settled filters, and the error, at most 0.34 mV in that sample, was recorded as a limit of the reads. The section below gives what changed with the two-stage buffer.

Runs: `benches/duty.py --filters 30` through benches/handrun.py at tt with mismatch seed 1, and two hand runs of its check deck for 30 ns that also saved the thermal nodes of buffers 0 and 4 and two ring devices, without and with the pairs' thermal nodes preset.

## With the two-stage buffer

The buffer's trim now acts ahead of a limiting output stage, and a trim step moves the mean by 3.9 to 4.1 mV at tt (seed 1) instead of 6.2 to 7.8 mV, while the comparator's trip points fell from about 16 mV to +1.33 / -1.21 mV. `make duty-filters` (100 ns, tt, seed 1) found each output's mean up to 0.63 mV from the bench's read at the end of the run, against 0.46 mV before, and two of its 20 decisions now differ from those of the settled filters: buffers 2 and 8 at the last swap-0 step, 0.045 and 0.13 mV from the trip point. With the settled decisions buffer 2 would store +1 instead of 0, and buffer 8 would store the same -1. The filters follow their outputs within 0.0004 mV, so the cause is still the outputs' thermal start, not the filters.

Fix: not found yet. The error is a sixth of a trim step at most, and the read would have to wait about 20 ns, some eight times the code run's cost, for the pairs to settle. The open item is in the project's list of open items.
