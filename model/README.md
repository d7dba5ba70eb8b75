# Loop model

The model is a behavioural copy of the PLL's loop in ngspice, whose parameters block decks measure at the corner
where the model runs. It serves two purposes. The model bench
(`benches/model.py`) takes the loop's bandwidth and phase margin from the phase-domain equations in `loop.py` for
every band that can hold each ratio, and checks one point against a step of the behavioural loop. The loop bench
runs the behavioural loop through `behaviour.simulate()` to compare it with the transistors.

## Parts

| Part | Form | Parameters and where they come from |
|---|---|---|
| oscillator | Verilog-A module `pll_oscillator` (`oscillator.va`), compiled by OpenVAF into `build/model/oscillator.osdi` by `make model` | f(vctrl) = a0 + a1 (v - vcm) + a2 (v - vcm)^2 for one band, fitted through the ring at vcm - 0.4, vcm and vcm + 0.4 V (`fit.measure_band`); the CML swing is the measured single-ended swing at the lock point |
| dividers | phase / N inside the oscillator, then a digital delay | the divider chain's delay from a ring edge to the rising feedback edge at N x 100 MHz, traced stage by stage in a deck of the replica, tap buffer, both dividers and the converter, and in a deck of the counter clocked with the converter's edges (`fit.divider_delay`) |
| PFD | XSPICE `d_dff` pair reset through `d_and`, with `adc_bridge` inputs and a `dac_bridge` to the pump; every delay is set | the reset overlap of the transistor PFD with the pump as load, from the run with both edges together (`fit.pump_charge`) |
| pump | B-source current on vctrl, UP and DN pulses times their currents | UP and DN currents at the lock vctrl from DC sweeps of the transistor pump at 7 units (`fit.pump_currents`); the zero-charge offset at the lock vctrl from the PFD deck with the pump as load, applied as a skew inside the detector |
| filter | ideal R1, C1 and C2 | R1 from an operating point of the lf cell with its inner node grounded, C1 + C2 at 1 kHz and C2 at 1 MHz from AC runs (`fit.filter_values`) |

Every block deck is the transistor netlist at the corner, through the signoff header and netlist, so the model always
describes the circuit as it is.

## Oscillator

The oscillator integrates one phase state in oscillator cycles, d(phase)/dt = f(vctrl, temp), and never wraps it, so
it needs no event. The phase has no DC equation, so it is held at its start value through the operating point and
released at the first time step. A quadrature pair was not used, because trapezoidal integration adds a frequency
error of about (2 pi f h)^2 / 12 to such a pair (0.3% at 3.2 GHz with 10 ps steps), while a plain integral of the
frequency is exact whatever the step. The test deck `tests/cases/oscillator_check.sp` shows the fitted frequency
within 0.01% and exactly N oscillator cycles in every divided cycle.

| Port | Description |
|---|---|
| vdda, vddl, vss | supplies; the CML outputs hang from vdda, the divided clock swings to vddl |
| vctrl | control voltage |
| temp | temperature input, 1 V for 100 C; it weights the cold and hot fits |
| outp, outn | CML pair, tanh(shape sin(2 pi phase)) scaled to the swing |
| div | divided clock, vddl (1 + tanh(s sin(2 pi phase / N))) / 2, with a stated 10 to 90% rise |
| cycles | the phase in oscillator cycles, for exact edge times |

| Parameter | Meaning |
|---|---|
| c0, c1, c2 | quadratic fit at tcold (default -40 C) |
| h0, h1, h2 | quadratic fit at thot (default 125 C) |
| vref, vlow, vhigh | centre of the fit and the window; outside the window the fit continues along its end slope |
| detune | relative frequency error applied to the whole curve |
| swing, shape | CML single-ended swing and squareness |
| ratio, rise, start | N, the divided clock's rise time, and the start phase in divided cycles |

For a run at the reference rate, load div with a capacitor and set rise to a few time steps, so that the time step
follows the divided edge. The CML outputs can then be left open, since nothing integrates their charge.

`pll_oscillator_bank` (`oscillator_bank.va`) is the same oscillator with the quadratic of all 16 settings, c0_k,
c1_k and c2_k for k = b3 b2 b1 b0, and without a temperature input. Its ports b0..b3, m0 and m1 take the logic's
codes and ratio, read at half of vddl, in place of the ratio parameter, and the other parameters are those above.

At one corner the bench gives the same fit for both temperatures, so the temperature input has no effect. For a
temperature ramp, fit the band at -40 C and 125 C with `fit.temperature_fits()` and pass both coefficient lists
(cold, hot) and a PWL of the temperature input (temp) to `behaviour.deck()`.

## Running the behavioural loop

`behaviour.simulate(ctx, params, setting, vctrl_start, start_error_s, stop_s, ...)` builds the deck, runs it and
returns the phase error t_fb - t_ref at each reference edge, with vctrl there. The detector sees the oscillator's
divided clock (phase / N), and the CML outputs are not loaded. The feedback edge is read from the cycles output,
where the phase passes a whole multiple of N, plus the divider chain's delay, so edge times carry no time-step
error. With `step_at="settled"` the loop runs once to find the first reference edge where the error's slope over
the 20 cycles before it is under 0.1 ps a cycle and their spread under 2 ps, and again with the 300 ps reference
delay step placed on that edge. Both runs are the same deck up to the step.

`fit.band_params(ctx, range_bit, band, ratio)` measures one band and the pump, detector, filter and divider chain at
the corner in about three CPU-minutes and returns the `params` that `simulate()` takes.

## Model bench

The bench prints its figures at the corner that signoff gives it.

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | closed-loop bandwidth and phase margin over every band that holds 2.4, 2.8 or 3.2 GHz inside vcm +- 0.4 V |
| bw_2g4_mhz, bw_2g8_mhz, bw_3g2_mhz, vlock_*_v | bandwidth and lock vctrl at each ratio in the band that the band search keeps |
| bw_ratio_spread_pct | how far the three bandwidths spread |
| model_step_check_pct | larger of the overshoot difference (share of the step) and the relative difference in cycles to stay within 10% of the step, behavioural loop against the equations |
| step_whole_diff_pct | largest difference of the two step responses at the reference edges, a share of the step |
| rj_ps | random jitter estimate from 10 kHz to 40 MHz at 3.2 GHz, from the jitter budget (`doc/blocks/jitter.md`) |
| rj_ring_devices_ps, rj_vbn_bias_ps, rj_pump_ps, rj_vcm_ps, rj_filter_ps, rj_pfd_ps, rj_dividers_ps | each source's share of rj_ps |
| kvbn_ghz_per_v, rj_cpu_s | the ring's frequency change with vbn at the preset, and the CPU seconds of the budget's decks |
| cpu_s | CPU seconds of every deck that the bench ran |

The loop equations use the pump's charge gain (the slope of charge per cycle against the feedback delay over
20 ps), scaled to each lock vctrl by the DC current, because that is the gain for the small errors of a locked
loop. The behavioural loop carries the DC currents, which are the gain for errors larger than about 20 ps, and its
step is checked against the equations with those same currents.

The behavioural loop delivers each pump pulse into C2 at once, whereas the equations spread it over the reference
period, so their responses differ most in the first cycles after the step. The check therefore compares overshoot
and settling, which a 10% change of loop gain moves by about 10%.

## Runs with the control logic

Two make targets run the behavioural loop at the typical corner with the project's RTL through ngspice's d_cosim
(Icarus). The oscillator gives its phase / N alone, so the run moves at the reference rate and 100 us of loop take
about 75 CPU-seconds. Each target measures its ring fits once, and those ring decks take most of its CPU time.

| Target | What it runs | CPU at tt |
|---|---|---|
| `make coldstart` | all 16 settings of the ring at the window's ends and centre (one sweep of the ring bench, 48 points), then a cold start from power-up at N = 24, 28 and 32 | 1082 s beside two other simulations, of which the ring sweep 832 s |
| `make ramp` | every setting at vcm at -40 C, the kept setting at three points at -40 C and 125 C, then a lock at -40 C and a ramp to 125 C at N = 32 | 2027 s, of which the ring decks 1907 s |

The ring decks at -40 C and 125 C take longer than at 27 C, because the ring bench schedules its decks from guesses
at the corner's own temperature and runs each deck again once a point runs outside its schedule.

### Deck

| Part | Form |
|---|---|
| oscillator | cold start: `pll_oscillator_bank` (`oscillator_bank.va`) holds the quadratic of every setting, and b0..b3 and m0, m1 from the logic, read at half of vddl, select the fit and N (24, 28, 32, 32 for m1 m0 = 00, 01, 10, 11, as the counter does); ramp: `pll_oscillator` of the kept setting with its -40 C and 125 C fits, weighted by the temperature input |
| reference | 100 MHz edges as a digital source at exact times |
| divider chain and PFD | as in the behavioural loop: the chain's delay on fb, the d_dff pair with the measured reset overlap, the zero-charge offset as a skew; the logic counts the same fb |
| pump | UP and DN currents of the DC sweep at 7 units as a function of vctrl over the window, scaled by (1 + u0 + 2 u1 + 4 u2) / 7 and off while hold is set; hold ties vctrl to vcm through 1 kOhm, and the current falls to zero within 0.3 V of either rail (both stated, not measured) |
| filter | R1, C1 and C2 at the corner, both capacitors empty at power-up |
| logic | `pll_logic_cosim`, wrapped with the detector model in `logic_detector_cosim.sv`, because ngspice holds only one Icarus simulation a run |
| duty detector | `duty_detector.sv`: each buffer's level at the comparator is 6 mV for each 1% of its stated duty error plus 2.98 mV a trim code (GAIN, the buffer bench's mean step of the mean of outp - outn at tt), through its own 22 ns filter, the mux with swap and a 22 ns mux filter, and a comparator at each rising clk with the trip point of the swap state, dec 1 ns later; the duty after trim is read as the stated error plus 0.484% of duty a code (the buffer bench's mean duty step at tt); the window inputs compare vctrl through the 0.8 us tap with 0.38 and 0.62 of vdda in ngspice, at the same trip points |
| bus | a digital source: reset for 10 cycles, then the writes at falling edges of the reference, CTRL last (enable, ratio, auto_relock, and for the ramp band_override after a write of BAND); the address then rests on STATUS, and BAND, TRIM0..9 and STATUS are read at the end |

The detector's stated values are the duty errors +0.8, -1.1, +1.5, -0.4, +0.2, -1.6, +1.0, -0.7, +0.5 and -1.3% of
the ten buffers at code 0, and trip points of +1.33 mV (swap 0) and -1.21 mV (swap 1), mismatch sample 1 of the
detector at tt in `make dutydet-mismatch`. The record is sampled once a reference cycle, 7.5 ns after each rising
edge, and every time below counts from the rising edge that takes the CTRL write.

### Cold start

Each run is 100 us long. A run passes when, at the end, locked and trim_done are set, band_fail has never been set,
the mean vctrl over the last 2 us lies within 0.2 V of vcm, lost_lock has never been set, the logic's counter code
gives the run's N, and every phase's duty after trim lies within one trim step of the duty that the averaged
detector reads as 50%. The results of `make coldstart` at revision 4d0037a (model at tt with the RTL, extracted ring and replica) are:

| N | Band found | band_fail | band_done | locked | Lock vctrl | trim_done | Trim done at | Verdict |
|---|---|---|---|---|---|---|---|---|
| 24 | 1100 | 0 | 23.18 us | 33.42 us | 1.1538 V | 1 | 54.55 us | PASS |
| 28 | 1110 | 0 | 23.18 us | 33.42 us | 1.2649 V | 1 | 54.55 us | PASS |
| 32 | 0010 | 0 | 20.45 us | 30.69 us | 1.2916 V | 1 | 51.82 us | PASS |

The ring ran within 0.01% of the target at the end of each run, and each search kept the setting whose vcm frequency
the fits put nearest the target. The trim codes were the same at every ratio, because the detector's values do not
depend on N:

| Phase | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Code t4..t0 | 00010 | 10010 | 00011 | 10001 | 10000 | 10011 | 00010 | 10001 | 00001 | 10011 |
| Trim (codes) | -2 | +2 | -3 | +1 | 0 | +3 | -2 | +1 | -1 | +3 |
| Duty after trim (%) | -0.168 | -0.132 | +0.048 | +0.084 | +0.200 | -0.148 | +0.032 | -0.216 | +0.016 | +0.152 |

The worst phase ended 0.43 steps from the detector's 50%, so the two swap states cancelled the comparator's offset
of about 1.3 mV.

### Temperature ramp

The ramp runs at N = 32 with the 100 MHz reference. It measures every setting at vcm at -40 C (tt process, 2.5 V)
and forces the setting that the band search keeps there, the one whose vcm frequency is nearest the target, through
BAND and band_override. The logic then counts that setting once, checks its reach, closes the loop, trims and reads
the vctrl window. The temperature input stays at -40 C for 50 us, ramps to 125 C over 100 us (1.65 C a
microsecond) and stays at 125 C for 20 us. Only the oscillator follows the temperature; the pump, PFD, divider chain
and filter keep their values at 27 C. The run passes when the loop has locked and trimmed before the ramp, band_fail
stays clear, vctrl stays within vcm +- 0.3 V (0.95 to 1.55 V, vcm = 1.25 V) from the start of the ramp to the end,
and lost_lock stays clear.

The figures in this paragraph and the first table come from the schematic ring, before it was drawn. At -40 C the search keeps 0010 (3.2694 GHz at vcm). The target lies 2.12% below that and 0.95% above the geometric
boundary with 0001 (3.0732 GHz), so the loop locks just inside the band on the boundary's side. The fits of 0010
are 2.9363, 3.2695 and 3.6225 GHz at 0.85, 1.25 and 1.65 V at -40 C and 2.5947, 2.8710 and 3.1564 GHz at 125 C: the
frequency falls 12.1% at a fixed vctrl. The results of `make ramp` (model at tt with the RTL, setting forced to the
search's choice at -40 C) are:

| Temperature (C) | -40 | -20 | 0 | 20 | 40 | 60 | 80 | 100 | 120 | 125 |
|---|---|---|---|---|---|---|---|---|---|---|
| vctrl (V) | 1.1696 | 1.2253 | 1.2829 | 1.3433 | 1.4069 | 1.4721 | 1.5412 | 1.6142 | 1.6897 | 1.7095 |
| Lock point of the fits (V) | 1.1685 | 1.2247 | 1.2830 | 1.3436 | 1.4067 | 1.4726 | 1.5416 | 1.6140 | 1.6903 | 1.7101 |

vctrl moved by +0.5415 V from -40 to 125 C, where the fits give +0.5416 V, and it left 0.95 to 1.55 V at 78.5 C.
vctrl_edge was set at 91.1 C, and lost_lock stayed clear. The run therefore fails. Above 110 C vctrl lies above
the fitted window (1.65 V), where the model continues along the fit's end slope, so lost_lock staying clear there
is not a measured result. The cause is the ring's drift against its band span (design notes).

On the extracted ring and replica (`make ramp` at revision d3e6a8c) the search keeps 0001 at -40 C, with the target
0.02% below the boundary with 0010. The ring falls 13.8% at the lock point from -40 to 125 C, and vctrl moves from
1.362 V to 2.013 V, as the fits predict to within 1 mV.

| Temperature (C) | -40 | -20 | 0 | 20 | 40 | 60 | 80 | 100 | 120 | 125 |
|---|---|---|---|---|---|---|---|---|---|---|
| vctrl (V) | 1.3629 | 1.4246 | 1.4910 | 1.5627 | 1.6379 | 1.7195 | 1.8038 | 1.8933 | 1.9878 | 2.0128 |
| Lock point of the fits (V) | 1.3622 | 1.4247 | 1.4914 | 1.5626 | 1.6386 | 1.7193 | 1.8042 | 1.8937 | 1.9881 | 2.0125 |

vctrl left 0.95 to 1.55 V at 13.0 C and vctrl_edge was set at 27.4 C. lost_lock stayed clear, but above about 50 C
the model runs beyond the fitted window, so that is not a measured result either. The run fails.

## Swap models of single blocks

The files `NAME_model.spice` are behavioural copies of single blocks with exactly the ports of the transistor block,
from the first loop. The transistor loop bench swaps any set of blocks for them (`benches/loop.py --model
ring,replica` or `--model all`). They use B-sources, resistors and capacitors only, and each draws its budgeted supply
current from vdda as a constant. `vcodiv_model.spice` is the fitted oscillator and divider that the settling run of
the loop bench uses.

| Model | What it models | Equations and parameters |
|---|---|---|
| ring_model | VCO of the preset band | phase in cycles, dphi/dt = f0 + Kvco (vctrl - vcm), f0 = 3.122 GHz and Kvco = 0.82 GHz/V (band 2 of the ring bench at tt), floor 0.5 GHz; opk = vdda - 0.2 + 0.2 tanh(2 cos 2pi(phi - k/10)), onk its complement, through 400 Ohm and 20 fF; band inputs are not used |
| replica_model | bias | vbn = 1.525 V (the replica at tt) through 1 kOhm; sinks 20 uA from iref as the transistor replica does |
| buf_model | output buffer | tail I = 0.3 V / 375 Ohm steered by tanh((inp - inn) / 80 mV) into 375 Ohm loads; 8 fF on each input; trims not modelled |
| tapbuf_model | tap buffer | as buf_model with 400 mV into 1 kOhm |
| divload_model | divider input copy | 10 fF on each input |
| div2_model | CML divide-by-2 | master tracks -slave while ckp < ckn, slave tracks master while ckp > ckn, tau = 8 ps; outputs vdda - 0.2 +- 0.2 x_slave through 400 Ohm |
| cml2cmos_model | converter | out = vddl (1 + tanh((inp - inn) / 50 mV)) / 2 through 500 Ohm and 20 fF |
| tspc_model | divide by 6, 7, 8 | synchronous 3-bit counter of master-slave latches (tau = 15 ps) that wraps after 5 (m1 m0 = 00) or 6 (01), or counts through 7 (10); out is the top bit, which rises once a count cycle |
| pfd_model | tri-state PFD | D = 1 flip-flops on ref and fb, tau = 10 ps; the reset is the AND of both outputs through three thresholded RC stages of 0.135 ns, which gives the 0.3 ns reset overlap measured on the model |
| cp_model | charge pump | I = 20 uA x (1 + u0 + 2 u1 + 4 u2) x (up - dn), each switch weighted by tanh((v - vb) / 100 mV), limited 0.3 V from either rail; hold ties vctrl to vcm through 1 kOhm; vcm = vdda / 2 through 2 kOhm; iref loaded with 20 kOhm |
| lf_model | loop filter | R1 3.3 kOhm in series with C1 90 pF, C2 4 pF shunt |
| dutydet_model | duty detector | 5 fF on each input; dec held low through 10 kOhm |

## Limits

The quadratic runs through the window's ends and centre, so at the centre it gives close to the band's average
slope. The ring's slope near vcm is steeper than that average (the ring's guide gives 0.82 GHz/V from points
0.133 V either side of vcm in one band where the three-point quadratic gives 0.78 GHz/V), so the bandwidths near vcm
may read about 5% low.

The model bench runs every ring deck with the ring's full load at 50 steps a period and at least eight periods a
point, after three periods of start or one after a control step, and eight to ten bands hold a ratio at each corner.
It took 631 s (tt), 549 s (slow) and 654 s (fast) of CPU in the clean-clone CI of cae5c1d, against its 9-minute
budget, and the survey about two thirds of it. Five-period reads would cut the survey's time points by 28%, but they
were not kept, because a frequency is read over at least eight periods (runs in the note on the model bench's CPU
time).