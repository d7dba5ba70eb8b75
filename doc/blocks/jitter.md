# Random jitter budget

The jitter budget (`model/jitter.py`) estimates the PLL's random jitter from 10 kHz to 40 MHz at 3.2 GHz. It runs
at the end of the model bench, in the band that the band search keeps for 3.2 GHz, at the bench's lock vctrl, with
the loop equations of that band. ngspice has no periodic noise analysis and its devices are silent in a transient,
so every figure here is an estimate from simulated sensitivities and device noise, not a measured jitter. The budget
takes every device's noise from the kit's models through the corner's header and netlist, as the rest of the model
bench does.

## How the budget works

Each source gives a one-sided phase density at the output, and the budget adds the densities and integrates the sum
over the band. The rms jitter is the square root of that integral over 2 pi x 3.2 GHz.

| Source | Deck | Density at its input | Shaping to the output |
|---|---|---|---|
| ring devices | the ring with its loads at the preset: one transient with 20 charge kicks into op0 (the ISF), and .noise at 20 bias points of one cycle with every ring node held | phase rate, the mean over the bias points of the ISF-weighted sum of the ten node currents | free-running phase, rate / (2 pi f)^2, through 1 / (1 + G) |
| vbn bias | the replica with its vbn filter and the pump's reference diode, .noise at vbn | vbn noise times (2 pi df/dvbn)^2 | as the ring devices |
| pump | the pump at 7 units with UP and DN both on and vctrl held, .noise of the current into vctrl | times the share of the reference period for which both switches are on (the measured reset overlap) | Z(s) 2 pi Kvco / s / (1 + G) |
| vcm | the same deck, .noise at vcm | vcm noise at the ring's steering pair, taken as -Kvco | 2 pi Kvco / s / (1 + G) |
| filter | the lf cell, .noise at vctrl with the node otherwise open | voltage at vctrl | 2 pi Kvco / s / (1 + G) |
| pfd | both input stages of the detector at their trip points, .noise | rms noise referred to the input over the input's slope, white edge jitter at 100 MHz | N G / (1 + G) |
| dividers | the tap buffer at the ring's crossing and the converter at its switching point, .noise | as for the detector | N G / (1 + G) |

G is the open loop of `model/loop.py` with the bench's pump gain, Kvco, filter and divider delay in the kept band,
so the shaping follows the loop's bandwidth and peaking at the corner.

### Oscillator

The kick run starts the ring with its full loads at the preset and holds vbn from a source at the replica's
operating point. After ten periods to settle and four quiet ones, a triangular current pulse of 1/20 of a period
puts a charge of 2% of 150 fF times the swing at the 3.2 GHz point into op0 every two periods, each one 1/20 of a
cycle later in phase than the last. The run takes 100 steps a period. The ten zero crossings of the five pairs in
each period are fitted by least squares to a common period plus a time step after each kick, leaving out the
crossings within one period of a kick while the amplitude settles. The phase step of each kick over its charge is
the ISF of op0 in rad/C at the phase of the kick, and a Fourier series of six harmonics through the 20 points
gives it at any phase. Every other node carries the same ISF, delayed by its own delay behind op0 (measured from
the crossings), and the n side of each pair is half a period later.

For the device noise, a second run of the same deck without kicks saves every node over one period, and 20 decks,
one for each bias point 1/20 of a period apart, hold the ten ring nodes at their voltages at that moment. One more
deck finds the operating point of the first bias point from every node's voltage in the run, and each noise deck
starts from the operating point of the bias point before it and writes its own (see the note on the noise decks'
operating points). Each deck sums the currents of the ten hold sources, each weighted by its
node's ISF at that moment, in a B-source, and .noise of that sum from 1 kHz to 1 GHz gives the density of the phase
rate. For white noise the mean of the 20 densities is the cyclostationary average that the ISF method asks for.
For flicker it counts every bias point's noise as uncorrelated with the others, which is an upper bound for its
upconversion. With the white level (the density at 1 GHz) alone, the ring's share in the runs below is 2.63 ps at
tt and 3.85 ps at slow instead of 2.82 and 4.00 ps, because the loop suppresses the ring below its bandwidth.

After the kicks, vbn steps 10 mV down and then 10 mV up, and the frequencies read over six periods after four of
settling give df/dvbn, which turns the replica's vbn noise into a phase rate.

### Edge path

The latches of both dividers, the counter's TSPC flip-flops and the detector's kit flip-flops switch by regeneration
and have no operating point at their switching instant, so the budget leaves them out. The static stages of the
edge path are held at their switching points: the tap buffer with its inputs at the ring's crossing level, the
converter and both detector input stages at the input where their output passes vddl / 2. The slope of each stage's
input comes from the kick run (tap buffer), from the divider chain's deck of the same model bench (converter), from
the counter's deck (detector feedback input) and from the reference's stated 100 ps edge (detector reference
input). The bench prints what 1 ps of white edge jitter a reference cycle gives at the output (0.30 ps at tt), so you
can judge how much edge jitter the left-out stages could add before the allocation of 0.2 ps is spent.

## Limits of the estimate

| Limit | Effect |
|---|---|
| noise from .noise at frozen bias points, not a periodic noise analysis | the white noise of every device near every harmonic counts at its low-frequency density |
| flicker of every bias point taken as uncorrelated | an upper bound for the ring's flicker upconversion |
| one ISF for all ten nodes, from kicks into op0 | the small load difference of stage 0 (tap buffer to the divider) is not seen |
| 20 kicks two periods apart, after ten periods of start | with the kicks two or four periods apart, rj_ring_devices_ps moved by -0.7 to +0.7% (kick runs at tt, slow and fast with only the spacing changed), and with four periods of start instead of ten (and two of vbn settling instead of four) it moved by +1.5% at slow, and with 50 steps a period and six periods of start (vbn read over four periods after two) by -1.0% at tt, +0.4% at slow and -4.3% at fast (model bench runs in the note on the model bench's CPU time), so the ISF carries about 1% from the schedule and the schedule stays as it is |
| vcm enters the ring as -Kvco | its own gain at the steering pair is not measured |
| pump reference from an ideal 20 uA, as in the pump's bench | the replica's noise on iref is not in the pump's share |
| latches and flip-flops of the edge path left out | see the figure per ps above |
| reference source noise left out | the reference is outside the IP |

## Results

Every figure below is a model and schematic-level noise estimate, from one run of the model bench at each corner
(`benches/handrun.py --corner C` with every cell, commit 1303a2f), in the band that the band search keeps for
3.2 GHz at the bench's lock vctrl. Shares add in power, not in ps. The limit is 5 ps and the stretch 3.5 ps.

| Corner | Setting | vctrl (V) | Swing (mV) | Kvco (GHz/V) | df/dvbn (GHz/V) | Ring devices (ps) | vbn bias (ps) | Pump (ps) | vcm (ps) | Filter (ps) | PFD (ps) | Dividers (ps) | rj_ps | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0010 | 1.3609 | 268 | 0.802 | 0.662 | 2.82 | 0.84 | 0.47 | 0.37 | 0.27 | 0.014 | 0.022 | 3.01 | model bench at tt |
| slow | 0111 | 1.1958 | 203 | 0.678 | 0.781 | 4.00 | 1.55 | 0.54 | 0.38 | 0.29 | 0.019 | 0.035 | 4.35 | model bench at slow |
| fast | 1100 | 1.4172 | 254 | 0.835 | 0.700 | 2.81 | 0.72 | 0.38 | 0.35 | 0.24 | 0.009 | 0.018 | 2.96 | model bench at fast |

Every corner meets the 5 ps limit. The slow corner, at 4.35 ps, misses the 3.5 ps stretch, and tt and fast meet it.
The ring's own devices give most of the jitter at every corner, several times their allocation of 0.5 ps, and the
slow corner's smaller swing (203 mV) raises their share to 4.0 ps. vbn is the second source, 0.72 to 1.55 ps behind
the replica's filter (see the design notes). The pump, vcm and filter together give 0.57 to 0.72 ps, above their
0.3 ps allocation, and the PFD and divider stages that the budget holds are far inside theirs. From its devices
alone the free-running ring has L(1 MHz) of -87.5 dBc/Hz at tt and fast and -85.1 dBc/Hz at slow. In the kick
runs the ring ran at 3.207 GHz (tt), 3.202 GHz (slow) and 3.207 GHz (fast), because the model bench holds the
quadratic's lock vctrl without refining it on the ring.

![Phase noise by source at slow](../plots/phase_noise.png)

The plot (`make noise-plot`, from the slow run above) shows the output phase noise of each source. Below about
30 kHz the pump's flicker leads, vbn leads from there to about 700 kHz with its peak near 300 kHz behind its 160 kHz
filter, and the ring's devices lead above that, where the loop no longer holds them.

### CPU time

| Corner | Budget's decks (CPU s) | Whole model bench (CPU s) | Wall time |
|---|---|---|---|
| tt | 267 | 744 | 12.5 min |
| slow | 1226 | 1686 | 28.2 min |
| fast | 322 | 937 | 15.7 min |

The budget was planned at 300 to 400 CPU-seconds a corner. tt and fast stay inside it: in these runs, made three
at a time, the kick run took 181 to 224 s, the states run 24 to 31 s, and each of the 20 noise decks 1.4 to 12 s.
At slow every noise deck took 43 to 67 s, because its operating point did not converge directly from the saved
node voltages at 125 C and ngspice fell back to gmin and source stepping, so the budget took 1226 s there. The
whole bench was already over its plan of 6 CPU-minutes before the budget was added.

Since then each noise deck starts from the operating point of the bias point before it, and the kick and states
runs from the band survey's last operating point. In the model bench by hand at commit 5fec041, on a machine shared
with other runs, the budget took 228 s at tt, 261 s at slow and 255 s at fast, with the kick run at 145, 175 and
168 s, against 222, 1214 and 255 s for the same bench at commit 6eeb24b beside it (see the note on the model bench's
CPU time).

## Running the budget

The model bench runs the budget after its step check, and fails if `model/jitter.py` is missing or any of its decks
fails. You run the model bench at a corner with

```
python3 benches/handrun.py --corner slow --dir build/model-slow \
    --cells ring,replica,buf,tapbuf,divload,div2,cml2cmos,tspc,pfd,cp,lf,dutydet python3 benches/model.py
```

It prints rj_ps and the share of each source (rj_ring_devices_ps, rj_vbn_bias_ps, rj_pump_ps, rj_vcm_ps,
rj_filter_ps, rj_pfd_ps, rj_dividers_ps), kvbn_ghz_per_v and rj_cpu_s as figures, and writes the output densities
of every source to jitter_spectrum.txt in the run folder. `make noise-plot` runs the bench at the slow corner (or
`NOISE_CORNER=tt`) unless build/noise-slow already holds a spectrum, and draws doc/plots/phase_noise.png.
