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
| rj_ps | random jitter estimate from the jitter budget |
| cpu_s | CPU seconds of every deck that the bench ran |

The loop equations use the pump's charge gain (the slope of charge per cycle against the feedback delay over
20 ps), scaled to each lock vctrl by the DC current, because that is the gain for the small errors of a locked
loop. The behavioural loop carries the DC currents, which are the gain for errors larger than about 20 ps, and its
step is checked against the equations with those same currents.

The behavioural loop delivers each pump pulse into C2 at once, whereas the equations spread it over the reference
period, so their responses differ most in the first cycles after the step. The check therefore compares overshoot
and settling, which a 10% change of loop gain moves by about 10%.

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
| lf_model | loop filter | R1 3.5 kOhm in series with C1 90 pF, C2 4 pF shunt |
| dutydet_model | duty detector | 5 fF on each input; dec held low through 10 kOhm |

## Limits

The quadratic runs through the window's ends and centre, so at the centre it gives close to the band's average
slope. The ring's slope near vcm is steeper than that average (the ring's guide gives 0.82 GHz/V from points
0.133 V either side of vcm in one band where the three-point quadratic gives 0.78 GHz/V), so the bandwidths near vcm
may read about 5% low.

The model bench runs every ring deck with the ring's full load at 50 steps a period and at least eight periods a
point, and seven to ten bands hold a ratio at each corner. It therefore took 784 s (tt), 864 s (slow) and 1094 s
(fast) of CPU on a loaded machine, where the plan allows 6 minutes. The ring decks took 93% of it, the pump and
detector decks 30 to 45 s, the divider chain 12 to 19 s and the behavioural loop 12 to 14 s.
