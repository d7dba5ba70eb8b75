# Edge and waveform measurements

The Python package `pllmeasure` turns the tables that the benches write into the figures that the specification judges. It needs only numpy. Every function checks its input and raises `pllmeasure.MeasurementError` when the input is missing, empty, non-finite, too short, garbled, or has a time axis that is not strictly increasing. No function returns a default value, so a bench that catches nothing exits non-zero when a waveform is bad.

You install it with `pip install -e .` from the repository root, or you run from the root, where `import pllmeasure` works as is. You run its tests with `python3 -m pytest -q tests`.

## Reading tables

`read_table(path)` reads a file that ngspice's `wrdata` wrote after `set wr_singlescale` and `set wr_vecnames`: one header line of vector names, then one row of numbers a time point. It returns a dict from name to numpy array in file order; the first column is time.

```
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(op0) v(on0) i(vdda)
```

The reader fails on a missing or empty file, a header without names or with a repeated name, a row with the wrong number of columns, a field that is not a number, a NaN or infinity, fewer than two rows, and a time column that does not strictly increase (which is also what a second table appended to the same file gives). Blank lines are skipped. For a DC sweep whose scale runs downwards, pass `ordered=False`.

## Functions

Times are in seconds, frequencies in hertz. `start` and `stop` select a window inside the data; `None` means the end of the data, and a window outside the data fails.

| Function | What it measures | Definition and sign convention |
|---|---|---|
| `read_table(path, ordered=True)` | Columns of a wrdata table | Dict of arrays; the first column is time |
| `read_raw(path)` | Vectors of an ngspice ASCII raw file (`set filetype=ascii`, then `write`) | Dict from vector name to array, one entry a point; an operating point gives arrays of one value |
| `crossings(t, v, level, edge="rise")` | Times where `v` crosses `level` | Linear interpolation between the two samples around the crossing. A rise goes from below `level` to `level` or above; a fall goes the other way. `edge` is `"rise"`, `"fall"` or `"both"`. For a differential signal pass `vp - vn` and level 0. Fails when there is no crossing of the kind asked for |
| `frequency(t, v, level=0, start=None, stop=None)` | Mean frequency | (n - 1) / (t_n - t_1) over the n rising crossings inside the window; at least 3 edges |
| `duty_cycle(t, vp, vn, start=None, stop=None)` | Mean duty cycle in % | Time that vp - vn spends above 0, summed over the whole periods between the first and last rising crossings in the window, over their total length, x 100. Swapping vp and vn gives 100 minus the duty |
| `period_mean(t, vp, vn, start=None, stop=None)` | Mean of vp - vn in V | The trapezoid integral of vp - vn from its first to its last rising zero crossing in the window, over that time, the level that a low-pass filter of vp - vn settles to; at least one whole period |
| `rise_time(t, v, start=None, stop=None, low=0.1, high=0.9)` | Mean rise time in seconds | The swing runs from the least to the largest value in the window. Each rising crossing of the low share is paired with the next rising crossing of the high share, and the result is the mean of their differences; at least two whole edges |
| `null_crossing(codes, means, duties)` | Null of a trim sweep | Codes ascending, with the mean of outp - outn (V) and the duty (%) at each. Returns the code where the mean crosses zero, interpolated linearly between the two codes that bracket it, the duty interpolated the same way, and the mean's step a code at the bracket. A mean at exactly zero on a code gives that code |
| `phase_spacing_error(edge_lists, period=None)` | Worst adjacent phase spacing error in seconds | Rising edges of phases 0, 36, ..., 324 degrees in that order. Each edge of phase k is paired with the edge of phase k + 1 nearest to it plus T/10, and phase 324 pairs with phase 0 of the next cycle. The result is the largest \|spacing - T/10\|. T is the mean period of the ten lists unless given |
| `pair_spacing_errors(edge_lists, period=None)` | Spacing error of each adjacent pair in seconds | The same pairing as `phase_spacing_error`. Entry k is the signed error of largest magnitude over the cycles for phases k and k + 1, positive where phase k + 1 comes late, and entry 9 is phase 324 against phase 0 of the next cycle. A pair that shares no cycle gives NaN. `phase_spacing_error` is the largest magnitude of these |
| `phase_errors(ref_edges, fb_edges, start=None, stop=None)` | Phase error at the PFD for each reference edge | Returns (times, errors), times being the reference rising edges in the window and error = t_fb - t_ref with the nearest feedback rising edge. Positive means the feedback is late |
| `hold_error(times, errors, cycles=20)` | Lock hold error | Largest \|error\| over the last `cycles` reference cycles |
| `static_error(times, errors, cycles)` | Static phase error | \|mean error\| over the last `cycles` reference cycles |
| `ref_spur_dbc(edges, f_ref)` | Reference spur at the oscillator output in dBc | theta_k = 2 pi f0 (t_k - line), the line fitted to the edge times against their index and f0 its inverse slope. A least-squares fit of a cosine and a sine at `f_ref` plus a line gives the amplitude beta. The narrow-band PM sideband is 20 log10(beta / 2) |
| `overlap_min_pct(bands)` | Smallest band overlap in % | Bands are (fmin, fmax) pairs, in any order. Sorted by fmin, each pair of neighbours gives (fmax_lower - fmin_upper) / fmin_upper x 100; the smallest is returned. Negative is a gap |
| `coverage(bands, low, high)` | Tuning coverage | True when the union of the bands covers [low, high] |
| `power_mw(t, currents, volts, start, stop)` | Average supply power in mW | -mean over time of the sum of V x I, by the trapezoid rule on the simulator's uneven steps. Currents are `i(vsource)` as ngspice gives them, negative for a supply that delivers power |

## Rules that fail a measurement

| Function | Fails when |
|---|---|
| `frequency`, `duty_cycle` | fewer than 3 rising edges in the window, or an edge interval more than 25% away from the mean period (a glitch or a missing edge) |
| `period_mean` | fewer than 2 rising crossings in the window, or uneven crossings |
| `rise_time` | no swing in the window, levels outside 0 < low < high < 1, a rising edge that falls back below the low share before it reaches the high share (a glitch), or fewer than 2 whole edges |
| `null_crossing` | codes not strictly increasing, means or duties of another length than the codes, a mean that does not rise from one code to the next (a swapped trim sign), or every mean on one side of zero, which raises `NoBracket`, a `MeasurementError` whose `direction` is +1 when the null lies above the codes and -1 below |
| `phase_spacing_error`, `pair_spacing_errors` | not exactly ten lists, a list with fewer than 3 edges, or an interval more than 25% away from T |
| `phase_errors` | a reference edge with no feedback edge within half a reference period, one feedback edge paired twice, more or fewer feedback edges than reference edges across the window, or uneven reference edges |
| `hold_error`, `static_error` | fewer errors than `cycles`, or times and errors of different lengths |
| `ref_spur_dbc` | fewer than 8 edges, edges spanning fewer than 3 reference periods, an oscillator slower than 4 x `f_ref`, or uneven edges |
| `overlap_min_pct`, `coverage` | fewer than two bands (one for coverage), or a band whose fmin is not below its fmax |
| `power_mw` | no explicit window, currents and voltages of different counts, or a negative result (a current passed with the wrong sign) |

Because of the interval rule you measure frequency and duty after the oscillator has settled: pass a `start` past the start-up.

## Examples

The ten phase lists come from the differential ring outputs: phases 0 to 144 degrees are the rising crossings of opk - onk, and phases 180 to 324 degrees are its falling crossings.

```python
from pllmeasure import crossings, phase_spacing_error, read_table

table = read_table("spacing.txt")
t = table["time"]
edges = [crossings(t, table[f"v(op{k})"] - table[f"v(on{k})"], 0.0, "rise") for k in range(5)]
edges += [crossings(t, table[f"v(op{k})"] - table[f"v(on{k})"], 0.0, "fall") for k in range(5)]
print(f"spacing_err_ps = {phase_spacing_error(edges) * 1e12:.4g}")
```

The phase error of the loop comes from the PFD inputs at half the logic supply.

```python
times, errors = phase_errors(crossings(t, table["v(ref)"], 0.6), crossings(t, table["v(fb)"], 0.6), start=1.2e-6)
print(f"hold_err_ps = {hold_error(times, errors) * 1e12:.4g}")
```

`python3 -m pllmeasure FILE ... [--diff P N] [--start S] [--stop S]` prints each column's range and toggle rate, and the frequency and duty of each pair P - N. It exits with 1 when a file cannot be measured.

## Tests

The tests build signals with known answers and check each function against them: trapezoid clocks with known edge times, 45% and 55% duty (which must not read the other way round), ten phases with chosen offsets (for each pair's error, one late phase and two phases listed the wrong way round), a 3.2 GHz clock phase-modulated at 100 MHz for spurs of -32, -40 and -55 dBc (within 0.5 dB) and an unmodulated one (below -80 dBc), supply currents on uneven time steps, trapezoid ramps of known length for the rise time, and linear trim sweeps with a known null, whose duty must be read at the same fraction of the bracket. Where a function picks a worst value, the tests place unequal values in both orders. Each function also meets missing, empty, NaN, short, glitched and unordered input, which must raise `MeasurementError`, and a trim sweep whose mean falls with the code must fail. The table `tests/cases/pulse_table.txt` was written by ngspice from the deck beside it: a 100 MHz differential pulse with 45% duty and a 2.5 V supply into 1 kOhm (6.25 mW).
