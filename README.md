# Ten-phase ring PLL in SG13G2

This IP is a replica-biased ring PLL in the IHP SG13G2 BiCMOS process for the PHY of a wide stacked-memory
interface. It multiplies a 100 MHz reference by N = 24, 28 or 32 and delivers ten CML clock phases, 36 degrees
apart, at 2.4, 2.8 or 3.2 GHz to the PHY's phase selectors. The oscillator is a five-stage feed-forward
differential ring of npn13G2 CML stages with rppd loads. Each stage sums a primary pair, driven by the previous
stage, and a secondary pair, driven by the stage two back. A constant tail current is steered between the pairs:
a band code sets the secondary share, the control voltage steers the rest, and a range bit adds a switched
capacitor to every ring node. A replica holds the CML swing at 400 mV over process, supply and temperature. Each output buffer has two CML stages,
with its duty trim ahead of a limiting output stage, so that the duty detector's mean follows the output's crossings.

```
 ref 100 MHz ─► PFD ─► CP ─► LF ─► vctrl ─► RING (5 x CML, feed-forward) ─► 10 x BUF ─► PHY selectors
                 ▲      ▲                     ▲ b3 range, b2..b0 band │           │ per-phase RC
                 │      │ units, hold          │ vbn   stage 0 tap ▼           ▼
              TSPC ◄─ CML2CMOS ◄─ DIV2 ◄─ DIV2 ◄─ TAPBUF     REPLICA      DUTYDET (DC mux, swap, comparator)
            ÷6/7/8    ≤1.3 GHz   ≤2.6 GHz  ≤5.2 GHz                            │ dec
                 └──────────── control logic at the reference rate (rtl/)
```

The analog supply vdda is 2.5 V and the logic supply vddl 1.2 V, each within 5%, over -40 to 125 C. Every block
is a hand-written SPICE subcircuit in `spice/`, on kit devices only. Each block has a short guide in
`doc/blocks/`.

## Results

The ring and its replica are drawn (`layout/`), and every bench simulates them as extracted: Magic's capacitance
extraction of the layout, with each MOS's fingers merged back into one device and coupling under 0.1 fF moved to
ground (see the ring's guide). The other blocks are simulated from their schematics, with junction areas and
estimated wire loads. Every figure below comes from the `signoff run` inside one clean-clone CI run (`bash .ci/run`)
of revision cdd484e, at the three corners of the locked limits: tt (27 C, 2.5/1.2 V), slow (ss, 125 C,
2.375/1.14 V) and fast (ff, -40 C, 2.625/1.26 V), except where the last column names a make target. The last column
names the bench and the run. The loop and model rows are figures of the behavioural model where the run says so,
and the jitter is an estimate from device noise and the impulse sensitivity function (see `doc/blocks/jitter.md`).

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 2.3 | 1.678 | 1.319 | 2.120 | ring bench |
| Highest frequency (GHz) | at least 3.3 | 4.595 | 3.538 | 5.865 | ring bench |
| Smallest overlap of adjacent bands (%) | at least 3 | 12.9 | 12.0 | 13.5 | ring bench |
| Start from the latched state | oscillates | yes | yes | yes | ring bench |
| Single-ended swing at the 3.2 GHz point (mV) | reported | 265 | 204 | 249 | ring bench |
| Worst adjacent phase spacing error at 3.2 GHz, ten mismatch samples (ps) | at most 3 | 1.80 | 3.17 | not run | spacing bench; slow from `make spacing-slow` at revision afa1d72, before the two-stage buffers |
| Hold error over the last 20 cycles (ps) | at most 50 | 15.5 | 5.1 | 10.4 | loop bench, settling run |
| Static phase error (ps) | at most 20 | 15.0 | 4.6 | 9.9 | loop bench, settling run |
| Reference spur (dBc) | at most -32 | -57.4 | -55.1 | -62.0 | loop bench, settling run |
| Largest overshoot after the release (ps) | reported | 30.3 | 34.2 | 42.5 | loop bench, settling run |
| Feedback cycles of 32 ring cycles | every one | yes | yes | yes | loop bench, ten cycles on transistors |
| Error corrected in the right direction | yes | yes | yes | yes | loop bench, ten cycles on transistors |
| Ring at the preset against the bench's fit (%) | at most 0.3 | 0.023 | 0.012 | 0.023 | loop bench, ten cycles on transistors |
| Power, 3.2 GHz, ten buffers (mW) | at most 60 at tt | 54.9 | 46.1 | 64.7 | loop bench, ten cycles on transistors |
| Model against transistors, step_err_pct (%) | at most 20 | 6.0 | 9.9 | 6.6 | loop bench, model on both scenarios |
| Change with the model's oscillator detuned 0.3% (points) | at most 2 | 0.26 | 0.74 | 0.40 | loop bench, model on the settling scenario |
| Smallest loop bandwidth (MHz) | at least 1.5 | 2.85 | 2.83 | 2.91 | model bench, loop equations |
| Largest loop bandwidth (MHz) | at most 6 | 5.66 | 3.72 | 4.45 | model bench, loop equations |
| Smallest phase margin (deg) | at least 55 | 59.5 | 61.8 | 60.0 | model bench, loop equations |
| Bandwidth spread over 2.4, 2.8, 3.2 GHz (%) | at most 5 | 6.7 | 31.4 | 9.9 | model bench, loop equations |
| Linear loop against a behavioural step (%) | at most 10 | 0.92 | 0.67 | 1.17 | model bench, behavioural loop in ngspice |
| Random jitter, 10 kHz to 40 MHz at 3.2 GHz (ps) | at most 5 | 3.13 | 4.56 | 3.11 | model bench, jitter budget (an estimate) |
| Divider chain counts correctly (GHz in) | 1.0 to 5.2 | 1.0 to 6.0 | 1.0 to 6.0 | 1.0 to 6.0 | divider-chain bench |
| Counter ratio errors at 1.3 GHz | 0 | 0 | 0 | 0 | counter bench |
| UP to DN mismatch over 0.85 to 1.65 V (%) | at most 2 | 0.14 | 0.34 | 0.04 | PFD and pump bench |
| PFD reset overlap with the pump as load (ns) | reported | 0.51 | 0.72 | 0.37 | PFD and pump bench |
| PFD and pump offset for zero charge (ps) | reported | 9.4 | 14.0 | 5.8 | PFD and pump bench |
| Offset spread over the reference edge range (ps) | at most 5 | 3.24 | 4.01 | 2.71 | PFD and pump bench |
| PFD path skew, inputs driven alike (ps) | at most 2 | 1.17 | 1.67 | 0.70 | PFD and pump bench |
| Detector offset left after chopping (% of duty) | at most 0.3 | 0.010 | 0.019 | 0.010 | detector bench |
| Detector window inputs at vcm +- 0.4 V | correct | yes | yes | yes | detector bench |
| Detector ripple at the comparator's sampling instants, 2.4 GHz (% of duty) | at most 0.05 | 0.0056 | 0.0020 | 0.012 | detector bench |
| Duty at the code where the buffer's mean crosses zero, 48% and 52% sources (worst \|duty - 50%\|, %) | at most 0.3 | 0.013 | 0.043 | 0.022 | buffer tracking bench |
| Worst duty error after trim, four mismatch samples (%) | at most 1.5 (0.8 stretch) | 0.570 | 0.783 | 0.697 | duty bench, extracted ring and replica |
| Worst duty error before trim, four mismatch samples (%) | reported | 2.23 | 3.99 | 1.72 | duty bench, extracted ring and replica |
| Comparator offset in trim steps, four mismatch samples | at most 5 | 0.99 | 0.65 | 0.95 | duty bench, row trip_steps |

The power limit holds at the typical corner, where the specification states it. The phase spacing row is judged at
tt, where every sample meets 3 ps; at slow one of the ten samples misses by 0.17 ps, which stays open under the
design review's R8. The bandwidth spread over the three ratios misses at every corner and is marked out of reach
with its three recorded attempts, and the jitter misses its 3.5 ps stretch at slow. `make ratio-study` takes the model bench's fits from the last signoff run and tries the pump
and band choices that the logic could make against that spread. On the fits of the clean-clone CI run of ae63eaf
(schematic ring) each choice still missed 5% at slow (best 9.1%), as the design notes record. The largest bandwidth
at tt (5.66 MHz) belongs to N = 24 locked at the low end of band 0000, a band that the search does not keep (see the
filter's guide).

The loop bench runs at N = 32 alone. `make loop-ratios` runs its settling run and the model's settling scenario
at N = 24 and 28 at the typical corner, each from the setting nearest its target at vcm, with the extracted ring
and replica. The figures below come from that target's hand runs at revision d3e6a8c.

| Figure | Limit | N = 24 | N = 28 | Run |
|---|---|---|---|---|
| Preset setting (range, band) | | 1, 4 | 0, 0 | `make loop-ratios`, tt |
| Preset vctrl (V) | 0.95 to 1.55 | 1.2135 | 1.3228 | `make loop-ratios`, tt |
| Oscillator gain at the preset (GHz/V) | | 0.609 | 0.838 | `make loop-ratios`, tt |
| Hold error over the last 20 cycles (ps) | at most 50 | 15.2 | 16.0 | `make loop-ratios`, settling run |
| Static phase error (ps) | at most 20 | 14.6 | 15.4 | `make loop-ratios`, settling run |
| Reference spur (dBc) | at most -32 | -60.1 | -57.1 | `make loop-ratios`, settling run |
| Slope before the step and at the end (ps a cycle) | at most 0.1 | 0.012, 0.004 | 0.017, 0.039 | `make loop-ratios`, settling run |
| Model against transistors on the settling scenario (% of the step) | at most 20 | 3.7 | 4.0 | `make loop-ratios`, model |
| CPU time (s) | | 639 | 601 | `make loop-ratios` |

The drawn blocks have a sign-off configuration of their own, `signoff/ring.toml`, which the same CI run (cdd484e) passed
(`SIGNOFF PASS`): DRC with the kit's KLayout deck, LVS against the schematics, capacitance extraction, and two rows
of the extracted cells alone. The planted layout fault (stage 1's secondary wrap left uncrossed) is caught by LVS.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| DRC errors, ring and replica | 0 | 0 | | | drawn-block configuration |
| LVS, ring and replica against their schematics | match | match | | | drawn-block configuration |
| Ring, b3 = 0, band 2, vctrl at vcm (GHz) | 1.8 to 4.2 | 3.163 | 2.458 | 3.997 | free-running bench, extracted |
| Replica's held DC swing (mV) | 388 to 412 | 398.9 | 395.3 | 400.7 | replica bench, extracted |
| Ring area (um2) | reported | 11160 | | | drawn-block configuration |
| Replica area (um2) | reported | 18823 | | | drawn-block configuration |

The logic bench runs in Icarus and Yosys with no process corner.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Logic bench cases run | at least 6 | 27 | logic bench (Icarus, Yosys) |
| Logic bench cases failed | 0 | 0 | logic bench (Icarus, Yosys) |
| Output bits x or z after reset | 0 | 0 | logic bench (Icarus, Yosys) |
| Latches after synthesis | 0 | 0 | logic bench (Icarus, Yosys) |
| Cells after synthesis (Yosys) | reported | 2030 | logic bench (Icarus, Yosys) |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 0.7236 (slow) | signoff sim flow, routed logic |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.1214 (fast) | signoff sim flow, routed logic |
| Derate applied (%) | at least 5 | 5 | signoff sim flow, routed logic |
| Routing violations | 0 | 0 | signoff sim flow, routed logic |
| Logic area, die (um2) | reported | 164909 | signoff sim flow, routed logic |

The flow bench (`make flow`) takes the logic through the kit's stock OpenROAD flow in `build/flow/` and times the
routed design at the slow and fast Liberty corners itself (see the logic's guide); it took 367 CPU-seconds in the same CI run.
Four planted faults, each a patch that signoff applies to a copy of the project, check that the benches catch a
designer's slip. Each must fail the row named below at every corner.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/lf_r1_length.patch` | the filter's R1 strip takes the length of a 1 um strip while it stays 2 um wide | model bench, row phase_margin |
| `tests/faults/tspc_code_bits_swapped.patch` | the counter's ratio decode takes m1 for m0 and m0 for m1 | counter bench, row counter_ratio |
| `tests/faults/lock_count_kept.patch` | the lock detector keeps its count of good cycles across a slip | logic bench, row logic_bench |
| `tests/faults/ring_wrap_uncrossed.patch` | stage 1's secondary wrap is drawn uncrossed | LVS of the drawn ring (`signoff/ring.toml`) |

The duty bench (`benches/duty.py`) trims the ten buffers on transistors under mismatch, with the extracted ring and
replica, and finds each phase's code by the logic's search rule. Each decision compares the mean of the buffer's
outp - outn over whole periods with the detector's trip point of the same sample and swap state, both in mV, as the
comparator does (see `doc/blocks/duty.md`). Each buffer carries its trim ahead of a limiting output stage, so that
mean follows the output's crossings. CI runs four samples at each corner, and every sample trims to within the
0.8% stretch (worst 0.783% at slow). `make duty-serial` ran the logic's serial trim of buffer 0 through the
transistor detector at tt (revision 4d0037a) and stored the same code as the bench's search. `make duty-filters`
compared the bench's decisions with settled filters on one sample: 18 of 20 agree, and the two others lie within
0.13 mV of the trip point, where the outputs' thermal start moves the mean by up to 0.63 mV; that item stays open
(`signoff/pending`, review_U5).

### Model runs with the control logic

`make coldstart` and `make ramp` run the behavioural loop (`model/`) at the typical corner with the RTL through
d_cosim, and with a behavioural duty detector of stated duty errors and comparator offsets. Its oscillator is fitted
to the extracted ring with its real loads, at 27 C for the cold start, and at -40 C and 125 C for the ramp. The cold
start enables the PLL over the register bus from power-up, with auto_relock set. The cold start figures come from
`make coldstart` at revision 4d0037a, which took 1082 CPU-seconds beside two other simulations, 832 s of them in the
ring sweep of all 16 settings. Its behavioural detector moves the mean by 2.98 mV a trim step, the buffer bench's
mean step at tt, and takes its trip points from the detector's mismatch run at seed 1 (+1.33 / -1.21 mV).

| Figure | N = 24 | N = 28 | N = 32 | Run |
|---|---|---|---|---|
| Band found | 1100 | 1110 | 0010 | model at tt with the RTL, `make coldstart` |
| band_fail | 0 | 0 | 0 | model at tt with the RTL, `make coldstart` |
| band_done after enable (us) | 23.18 | 23.18 | 20.45 | model at tt with the RTL, `make coldstart` |
| locked after enable (us) | 33.42 | 33.42 | 30.69 | model at tt with the RTL, `make coldstart` |
| Lock vctrl (V), vcm 1.25 V | 1.154 | 1.265 | 1.292 | model at tt with the RTL, `make coldstart` |
| trim_done after enable (us) | 54.55 | 54.55 | 51.82 | model at tt with the RTL, `make coldstart` |
| Worst phase after trim (trim steps from the detector's 50%) | 0.43 | 0.43 | 0.43 | model at tt with the RTL, `make coldstart` |
| Verdict | PASS | PASS | PASS | model at tt with the RTL, `make coldstart` |

The ramp figures come from `make ramp` at revision d3e6a8c, which took 994 CPU-seconds, 913 s of them in its ring
decks at -40 C and 125 C. At -40 C the target lies 0.02% below the boundary between bands 0001 and 0010, and the
ramp keeps 0001.

| Figure (N = 32, 0001 kept at -40 C) | Value | Limit | Run |
|---|---|---|---|
| vctrl locked at -40 C (V) | 1.362 | | model at tt with the RTL, `make ramp` |
| vctrl at 125 C (V) | 2.013 | 0.95 to 1.55 | model at tt with the RTL, `make ramp` |
| vctrl change, run against the fits' drift (V) | +0.650 / +0.650 | | model at tt with the RTL, `make ramp` |
| Ring drift at the -40 C lock point, -40 to 125 C (%) | -13.8 | | ring decks of `make ramp` |
| Temperature where vctrl leaves 0.95 to 1.55 V (C) | 13.0 | stays inside | model at tt with the RTL, `make ramp` |
| vctrl_edge set (C) | 27.4 | | model at tt with the RTL, `make ramp` |
| lost_lock | clear | clear | model at tt with the RTL, `make ramp` |
| Verdict | FAIL | | model at tt with the RTL, `make ramp` |

The ramp fails: the extracted ring's frequency falls 13.8% from -40 to 125 C at a fixed vctrl, while a band spans
about 23% over the window, so vctrl follows the drift out of vcm +- 0.3 V (see the model's guide, section Runs with
the control logic, and the design notes).

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_transient.png)

![Phase noise by source at slow](doc/plots/phase_noise.png)

![Ring layout](doc/plots/ring_layout.png)

## The closed loop

The whole transistor deck costs 8.5 to 10 CPU-seconds for each nanosecond at tt, so the 2 us closed loop on
transistors alone would take about 5 CPU-hours. The loop bench (`benches/loopsplit.py`) therefore makes the two
runs that the specification allows in its place. The settling run closes the loop over 2 us with the oscillator
and dividers replaced by a behavioural block whose frequency and gain are fitted, at the same corner, from the ring
bench's deck for the preset band. The replica, PFD, pump, filter and duty detector stay on transistors. The second
run is the whole transistor deck for ten reference cycles, started at the lock point with the reference 300 ps
ahead, and shows that every feedback cycle holds 32 ring cycles and that the pump corrects the error in the right
direction. The power figure comes from that run, with all ten buffers running. `doc/blocks/loop.md` has the
details and the record of the block-by-block swap into the loop.

## What you need

The project runs on a machine with these tools on its PATH: `ngspice` (45), `make`, Python 3.11 with pip, Icarus
Verilog (`iverilog`, `vvp`), `yosys` with its built-in SystemVerilog reader, `openvaf` for the model's Verilog-A, and
`signoff`, the sign-off command of this project's machines. The IHP SG13G2 kit must be under `$PDK_ROOT`
(default `/opt/pdk`). Python packages (numpy, matplotlib, pytest) are installed by the set-up step. The layouts are
drawn by a Python with KLayout's module, `PYTHON_EXE` (default `/opt/eda/bin/python3`), when `make gds` or
`make build` runs.

`signoff` judges every figure against the specification's limits in `signoff/pll.limits.toml`. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items in `signoff/pending`.

## Commands

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make lock-plot` | installs the Python packages, compiles the model, takes the settling run at the typical corner from the last `signoff run` (or runs the loop bench alone through `signoff sim` when there is none), and writes `doc/plots/lock_transient.png` |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make duty` | runs the duty bench's four mismatch samples at one corner (`DUTY_CORNER`, tt by default) through `signoff sim`, two at a time, with logs in `build/duty-CORNER/`; `make duty-filters` runs seed 1 at tt and compares the bench's decisions with the detector's settled filters (see the duty trim bench guide) |
| `make duty-serial` | runs the logic's serial trim of buffer 0 (`rtl/duty_trim.sv` through d_cosim with Icarus) through the duty detector on transistors at the typical corner with mismatch seed 1, finds the parallel search's codes for the same buffer from a code sweep of the same deck, each decision taken on the buffer's mean in mV against the trip points in mV, and fails when either search's end code or the stored code lies more than one trim step from the parallel search's; 42 CPU-minutes at revision 4d0037a, where it passed (codes +1 and 0 against +1 and +1, both storing +1), log in `build/duty-serial.log` (see the duty trim bench guide, section Serial trim results) |
| `make dutydet-mismatch` | searches the detector's trip points over mismatch seeds 1 to 8 at tt, slow and fast, two samples at a time, logs in `build/dutydet-mismatch/` (see the detector's guide) |
| `make datasheet` | runs `benches/datasheet.py`, which writes `doc/datasheet.md` from the last whole `signoff run` (`build/signoff/pll`), `signoff/pending` and the plots, and fails when a figure that it needs is missing |

`make gds` draws the ring's and the replica's layouts (`build/gds/`), and `make extract` extracts them and reduces
the netlists that every bench simulates (`build/extracted/*_reduced.spice`); both are part of `make build`.
`signoff/ring.toml` signs the drawn cells off on their own with DRC, LVS, extraction, the extracted ring's
free-running frequency and the replica's swing. `make layout-plot` draws `doc/plots/ring_layout.png`. Hand runs
(`benches/handrun.py`) take the drawn cells from their extraction, as signoff does. `make tuning-plot` runs the ring
bench at the typical corner and writes `doc/plots/tuning_tt.png`. `make coldstart` and `make ramp` run the model
with the control logic (see Results). `make crossings` runs each block's shortest bench at the two corner crossings
(slow transistors with fast passives at -40 C, fast transistors with slow passives at 125 C, both at 2.375 V),
outside CI. `doc/crossings.md` records them. `make loop-long` runs the loop's settling run at tt 0.5 us past its
settled end, and `make noise-plot` runs the model bench at slow and draws the phase noise by source
(`doc/plots/phase_noise.png`). `make spacing-slow` runs the spacing bench's ten mismatch samples at the slow corner.
`make ratio-study` reads the model bench's fits from the last `signoff run` and prints the bandwidth spread over
ratios for the pump and band choices that the logic could make. CI runs `bash .ci/run`, which installs, builds
(`make build`), runs `make test`, prints `signoff/pending` and the CPU time of every bench run. The clean-clone CI
run of cdd484e, alone on 8 cores, took 263.3 CPU-minutes and 67.6 minutes, the planted faults included, against the
budget of 240 CPU-minutes and 60 minutes, so the whole CI's budget is an open item (`signoff/pending`, ci_budget). Its
main sign-off run ended as SIGNOFF OPEN (bandwidth_ratios, out of reach) after 39.4 minutes, the planted faults were
all caught in 26.4 more, and the drawn blocks' configuration passed (SIGNOFF PASS). The loop, ring, model and duty
benches take most of the CPU time.

The plots in the README name their runs: the tuning curves come from `make tuning-plot` at revision cc7711a (the same layout and
extraction as cae5c1d), the lock transient from the settling run at tt and the phase noise from the model bench at slow, both in the clean-clone CI
of cae5c1d, all on the extracted ring and replica.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top level `pll.spice` |
| `layout/` | layout scripts of the drawn blocks, in KLayout's Python on the kit's PCells |
| `benches/` | bench commands (Python writing plain ngspice decks), the selector load, plot scripts, the datasheet generator |
| `model/` | the fitted model: the oscillator in Verilog-A, behavioural blocks, the loop's equations, the fits and the jitter budget |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `flow/` | the logic's OpenROAD flow configuration, constraints and timing script |
| `pllmeasure/` | edge and waveform measurements used by every bench (`doc/measurements.md`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, the logic's Icarus benches (`tests/logic/`), planted faults (`tests/faults/`), inputs in `tests/cases/` |
| `doc/` | block guides, the design review table, design notes and plots |
