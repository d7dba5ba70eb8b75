# Block benches: CPU over their shared budget

Cause: the divider-chain, PFD and pump, counter and detector benches took 17.4 CPU-minutes over tt, slow and fast in the last clean-clone CI run, against the 16 minutes that the four share. Per deck, the time went to steps that no figure reads:

| Bench | Where the time went |
|---|---|
| PFD and pump | Five transients, each from its own operating point with five warm-up cycles, so 25 of 36 simulated reference cycles were warm-up. The two reference-edge transients alone were 16 cycles for six measured ones. |
| Detector | The trip-point search (about 10,000 steps at the 100 ps cap) and the duty-step deck (15,300 steps), each a third of the bench. The duty-step deck ran 2.4 GHz inputs at 20 steps a period for 200 ns, of which the two swap-only states spent three cycles waiting for filters that had already settled. |
| Divider chain | Seven input frequencies at 50 steps a period (capped at 10 ps), 34 periods each. The counted edges need far fewer. |
| Counter | Two decks at 50 steps a clock period, 40 periods each. |

The ngspice time of a step is set by the devices, so the CPU follows the number of time points and Newton iterations.

## What was cut

- PFD and pump bench: the two reference-edge transients start from the pump's and detector's nets as the first transient (both inputs alike, at vcm) left them at the end of its five warm-up cycles, set with `.ic`, and take one warm-up cycle with their own drive instead of five. The nets are named from an operating point of the first transient's deck and read with `meas ... at=` at the quiet moment 2 ns before an edge. The gate rails alone (vcas, vgate, vcm, vlow) were not enough. With only them carried, the slow corner read 4 ps off, because the dump node and its buffer also settle over several cycles. The two control-level transients keep their own five warm-up cycles, because the dump node follows vctrl.
- Detector bench: the duty-step deck runs at 10 steps a period (a largest step of 42 ps), and a swap on the same input is read after one decision instead of three. The trip-point search halves its step from 12 mV (8 steps down to 0.09 mV, then four more at that step) instead of taking 12 steps of 0.65, and still waits three decisions between steps.
- Divider-chain bench: the largest step is a thirtieth of the input period instead of a fiftieth, still at most 10 ps and never an exact divisor of the period.
- Counter bench: the largest step is a 25th of the clock period instead of a fiftieth.

No point, ratio, level, edge setting, row or gate was removed. The counter's planted fault (ratio code bits swapped) still fails the row counter_ratio.

## Before and after

Every run is `signoff sim signoff/pll.toml BENCH --corner C` on the schematics, one run at a time, on a machine that ran eight to ten other simulations (load average 7 to 11). "Before" is revision df65e6d, "after" the present benches. The PFD bench's fast corner before was run from a copy of df65e6d beside the after runs. Time points are the data rows of every deck's transient, summed.

| Bench | Corner | CPU before (s) | CPU after (s) | Time points before | Time points after |
|---|---|---|---|---|---|
| divchain | tt | 76.1 | 86.1 | 17230 | 14070 |
| divchain | slow | 121.9 | 109.0 | 17230 | 14070 |
| divchain | fast | 140.6 | 138.3 | 17230 | 14070 |
| pfd | tt | 272.9 | 249.1 | 18356 | 14073 |
| pfd | slow | 241.0 | 207.2 | 17184 | 13182 |
| pfd | fast | 300.2 | 277.3 | 18913 | 14566 |
| tspc | tt | 59.0 | 63.4 | 4970 | 3064 |
| tspc | slow | 58.7 | 58.6 | 4970 | 3030 |
| tspc | fast | 59.1 | 58.5 | 5009 | 3214 |
| dutydet | tt | 262.3 | 223.2 | 36416 | 27741 |
| dutydet | slow | 256.5 | 203.6 | 35660 | 27113 |
| dutydet | fast | 258.0 | 225.5 | 36540 | 27928 |
| all | | 2106.3 (35.1 min) | 1899.8 (31.7 min) | 229708 | 176121 |

The time points fell by 23% in all. The measured CPU fell less, by 10%, because the cost of a time point on this machine moved by 30% or more from run to run: the same first PFD transient at tt took 45.7 s before and 74.1 s after, and a divider-chain deck with unchanged time points 12.5 s in one run and 24.5 s in the next. Run one after the other, the counter's two decks took 38.9 and 34.2 s at 50 steps a period and 20.8 and 29.4 s at 25 (Newton iterations 8878 and 9195 against 6064 and 7779). The larger steps take more iterations each, so the counter's CPU falls by about 30% where its time points fall by 38%. If the CPU follows the time points, the clean-clone CI's 17.4 minutes become about 13.3. That is an estimate from these runs, not a CI measurement.

Figures, divider-chain bench:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| divchain_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| fin_min_ok_ghz | 1 | 1 | 1 | 1 | 1 | 1 |
| fin_max_ok_ghz | 6 | 6 | 6 | 6 | 6 | 6 |

Figures, PFD and pump bench:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| up_dn_mismatch_pct | 0.13649 | 0.13649 | 0.34397 | 0.34397 | 0.043261 | 0.043261 |
| icp_ua | 139.57 | 139.57 | 138.73 | 138.73 | 139.79 | 139.79 |
| pump_gain_ua | 154.31 | 154.31 | 154.99 | 154.99 | 153.38 | 153.38 |
| cp_vdda_ua | 434.08 | 434.08 | 420.45 | 420.45 | 448.34 | 448.34 |
| cp_power_mw | 1.0852 | 1.0852 | 0.99858 | 0.99858 | 1.1769 | 1.1769 |
| reset_overlap_ns | 0.51412 | 0.51412 | 0.72502 | 0.72502 | 0.37317 | 0.37317 |
| path_skew_ps | 1.1884 | 1.1884 | 1.6734 | 1.6734 | 0.70147 | 0.70147 |
| static_offset_ps | 9.5074 | 9.5074 | 13.181 | 13.181 | 5.8989 | 5.8989 |
| offset_spread_ps | 3.1037 | 3.0749 | 4.13 | 4.2436 | 2.698 | 2.784 |
| edge_offset_max_ps | 7.6661 | 7.6744 | 13.038 | 13.349 | 5.4517 | 5.4397 |

Figures, counter bench:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vddl_ua_each | 152.02 | 151.58 | 141.08 | 141.04 | 165.61 | 164.22 |
| count_ratio6 | 6 | 6 | 6 | 6 | 6 | 6 |
| count_ratio7 | 7 | 7 | 7 | 7 | 7 | 7 |
| count_ratio8 | 8 | 8 | 8 | 8 | 8 | 8 |
| count_error | 0 | 0 | 0 | 0 | 0 | 0 |

Figures, detector bench:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| raw_offset_mv | 0.12251 | 0.033263 | 0.10719 | 0.23759 | 0.020244 | 0.021134 |
| residual_offset_pct | 0.015475 | 0.0041359 | 0.0048507 | 0.0065783 | 0.0014256 | 0.001262 |
| dec_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| window_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| vctrl_charge_fc | 15.329 | 15.329 | 11.914 | 11.914 | 19.599 | 19.599 |
| vctrl_peak_na | 71.376 | 71.376 | 53.055 | 53.055 | 98.327 | 98.327 |
| vdda_current_ma | 0.079892 | 0.08043 | 0.073692 | 0.074265 | 0.089556 | 0.090196 |

Every figure of the divider chain, the counter's counts and every figure of the pump's DC sweep and first transient are unchanged. The reference-edge offsets moved by up to 0.31 ps (slow, 50 ps edge from 50 Ohm), which moved offset_spread_ps by -0.03, +0.11 and +0.09 ps and edge_offset_max_ps by +0.01, +0.31 and -0.01 ps at tt, slow and fast. The old figures were not settled to that level either: at slow, the 50 Ohm run with twelve warm-up cycles read -12.95, -8.83 and -11.42 ps against -13.04, -9.36 and -12.10 ps with five. The counter's vddl current moved by at most 0.9% (fast). The detector's trip points moved by up to 0.13 mV, about one step of either search, so residual_offset_pct moved by at most 0.011 points against its 0.3% limit. vdda_current_ma rose by 0.7% because the shorter swap states weigh the clocked inputs differently.

The planted counter fault, applied to a copy of the tree (`signoff sim signoff/pll.toml tspc --corner tt`), gave counts of 6, 8 and 7 for the codes of 6, 7 and 8, count_error 1, and the row counter_ratio missed, as before.

## Spacing bench

The spacing bench has 2 CPU-minutes a sample. Two samples at tt on the extracted ring and replica (`signoff sim signoff/pll.toml spacing --samples 2 --seed 4`, seeds 40001 and 40002) took 180 and 150 CPU-seconds on the same loaded machine, both needing the neighbouring band's fit, against 60 to 111 s in the clean-clone CI of cae5c1d. Fit points read over two periods instead of three, and the spacing deck at 100 steps a period instead of 200, cut seed 40002's time points from 4628 to 2942 (by hand, `benches/handrun.py --seed 40002`). The spacing error read 0.962 ps against 0.954 ps, and every pair error moved by at most 0.01 ps. Neither change was kept: the spacing deck keeps its 200 steps a cycle, and a frequency read over two periods is the noisy read of design review L2. The overrun of the loaded runs follows the machine's load.

Runs: the runs named in the tables; hand runs of single decks at tt and slow for the step and warm-up choices (PFD edge runs with 1, 2 and 12 warm-up cycles, with the rails alone and with every pump and detector net carried; divider-chain points from 2.6 to 6.0 GHz at 30 steps a period at slow; the counter decks at 25 steps a period; the detector's duty-step deck at 10 steps a period and its search with two decisions a step and with halving steps).
