# Duty detector (dutydet)

The duty detector tells the logic whether the duty cycle of one buffer output is above or below 50%. It is shared by the ten output buffers. Each buffer output is averaged by its own low-pass filter, a DC multiplexer picks one filtered pair, a swap stage can exchange the two lines, and an amplifier and a clocked comparator decide which line is higher once every reference cycle. The amplifier and the comparator both follow the swap, so their offsets are chopped together, and no active stage sits in front of the multiplexer.

With the bench's 300 mV inputs the difference of the filtered means is 0.6 V x (D - 0.5), so 1% of duty is 6 mV at the detector. The bench measures 5.8 to 5.9 mV per % at the compare nodes. At the slow corner the buffer swing is near 277 mV, and 1% is about 5.5 mV there.

## Circuit

- Each of the 20 buffer outputs drives a 40 kOhm rppd resistor into 0.1 pF of cap_cmim (with an estimated 30 fF of wiring). The resistor is placed at the buffer, so the long route to the multiplexer carries only the mean and the buffer sees no more than the few femtofarads of the resistor body.
- The mux resistance and the amplifier's input capacitance (about 0.3 pF a side) form a second RC section. The small first capacitor keeps the step response of the two sections at 20 ns to 63% and 42 ns to 90% (tt, a hand run with a 1 mV step, see the design notes), while the second section holds the ripple at the sampling instants to a few hundredths of a millivolt.
- vctrl passes through 200 kOhm into 4 pF (0.8 us). The slow tap keeps the comparator and the mux off the loop filter (see Timing).
- An rppd divider from vdda makes the window edges at 0.38 and 0.62 of vdda, 0.95 V and 1.55 V at 2.5 V, and a parking level at half of vdda. The pump makes vcm as half of vdda, so the edges stay 0.3 V (0.12 vdda) either side of vcm. The divider draws 25 uA.
- s0..s3 and swap each get their complement from a kit inverter on vddl and are shifted to vdda by a cross-coupled sg13_hv stage. They drive a binary tree of sg13_hv transmission gates (s0 at the inputs, s3 at the output) with the same switches on both lines, followed by the swap gates.
- The amplifier has two sg13_hv nmos pairs with rppd loads and an rppd tail each. The first pair (w=30u l=1u) works at low current density, and its loads are 2 um wide for 0.1% matching. Its gain is 5.6 to 6.5, and the whole amplifier's is 22 to 31 over the corners (DC runs of the amplifier alone by hand). A tail resistor sets a current that follows the input level, and the loads' drop follows it, so the outputs sit near 2 V at every corner. The amplifier draws about 175 uA at tt.
- The amplifier needs the buffer level at its inputs, and the window edges sit far below it. A decoder on the shifted select lines therefore connects the latch's inputs to the amplifier's outputs for codes 0 to 9 and straight to the compare nodes for codes 10 to 15, through sg13_hv transmission gates. A 0.1 pF cap_cmim on each latch input takes up the latch's kickback.
- The clock is shifted to vdda and drives a StrongARM latch of sg13_hv devices (input pair and latch devices w=4u l=1u, tail w=2u l=1u). Two sg13_hv pull-downs, gated by the inverted latch outputs at vdda levels, set a small latch on vddl, so the decision crosses back to vddl inside the block. A kit inverter drives dec.

The amplifier and the window divider draw static current, and the latch and shifters draw current at the clock rate. The vdda current is 0.21 to 0.30 mA at 100 MHz over the corners, against a budget of 0.4 mA plus the amplifier's share.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |
| i0p, i0n .. i9p, i9n | input | outputs of buffers 0 to 9 (outp, outn), 300 mV CML, high level vdda |
| vctrl | input | control voltage, tapped through 200 kOhm |
| s0..s3 | input | select code, 0 / vddl, s0 least significant |
| swap | input | 0 / vddl, 1 exchanges the two selected lines |
| clk | input | 100 MHz reference, 0 / vddl CMOS, one kit inverter load |
| dec | output | decision, 0 / vddl CMOS |

## Select codes

| Code (s3..s0) | Line p | Line n | Path to the latch | dec = 1 (swap = 0) means |
|---|---|---|---|---|
| 0 to 9 | ikp | ikn | amplifier | duty of buffer k (outp - outn) above 50% |
| 10 | vctrl | low edge (0.38 vdda) | direct | vctrl above vcm - 0.3 V (0.95 V at 2.5 V) |
| 11 | vctrl | high edge (0.62 vdda) | direct | vctrl above vcm + 0.3 V (1.55 V at 2.5 V) |
| 12 to 15 | half of vdda | half of vdda | direct | nothing (parking before codes 10 and 11) |

With swap = 1 the comparator sees the lines exchanged, so dec is inverted, apart from the offset of the amplifier and the latch.

## Timing

The comparator decides on the rising edge of clk, and dec holds until the next rising edge. dec settles within about 1 ns when the input is more than a millivolt from the trip point. Closer to it the latch can take several nanoseconds to resolve, so the logic reads dec on its next reference edge, which gives the decision taken one cycle earlier.

After any change of the select code, swap or a buffer trim code, the logic must wait 16 reference cycles (160 ns) before it uses dec. A swap or a select change shares charge between the amplifier's input and the filter capacitor, and the compare nodes then recover through the filter resistor. The duty-step deck reads the 52% input eight cycles after selecting it within 0.1 mV of its settled level, and 160 ns is twice that.

To read the window, the logic first selects a parking code (12 to 15) and waits 16 cycles, then selects code 10 or 11 and waits 256 cycles (2.56 us, three time constants of the vctrl tap) before it uses dec. Parking brings the mux nodes to vcm, so they take little charge from vctrl when code 10 or 11 follows. The charge that still flows reaches the loop filter through the slow tap as a current of under 0.11 uA, which the pump cancels (see Measured results). Selecting code 10 or 11 straight from a phase code takes three to four times more charge, and it must be avoided while the loop is locked.

## Duty-trim rule

The trim must cancel the detector's offset by averaging two complete searches. Two chopped decisions a step do not cancel it, because when the raw offset is larger than the duty error being measured, both decisions follow the offset and not the duty.

For each phase the logic therefore runs its 5-step successive approximation once with swap = 0 and once with swap = 1 (with dec inverted), and it stores the mean of the two codes. The raw offset shifts the two codes by the same amount in opposite directions, so the mean is free of it to within one code step. The raw offset must stay well inside the trim range, so that neither search ends at a limit. Under mismatch it reaches 4.0 mV (see Mismatch), which is under five trim steps even at the smallest step of about 1.7 mV that the design review gives once the buffer's mean follows the duty (U9). A duty bench that models the search must apply the raw offset inside each search in this way, not subtract it afterwards.

## Measured results

The figures come from the duty detector bench (benches/dutydet.py), run on the schematic through `signoff sim signoff/pll.toml dutydet --corner C --out DIR` at each corner. There is no mismatch in these runs, so the raw offset is the systematic part only (see Mismatch below).

The bench has five parts:

- Trip points: input 2 is held at the mean of a 50% clock, and a known DC offset is added between its lines. In each swap state the bench searches the trip point like the logic, stepping the offset, waiting three decisions for the filters and stepping again (8 steps from 12 mV down, each 0.65 of the one before, then six more at the smallest step of 0.59 mV). This is the duty bench's trip deck. Each search starts from zero offset. The trip point is the mean offset over the last five steps, good to about 0.3 mV, and the bench fails when those steps do not move both ways. raw_offset_mv is the larger of the two trip points, and residual_offset_pct is their mean in % of duty (6 mV = 1%).
- Duty steps: inputs 0 and 1 are driven with 2.4 GHz differential CML clocks of 48% and 52% duty from 375 ohm sources with 30 ps edges and 40 fF loads, with a largest time step of a tenth of the period. Input 0 starts settled and is read after one decision, a swapped input after two, and the newly selected input 1 after eight. dec_ok is 1 when dec gives the sign of the duty (measured on the input waveform) in both swap states. The bench also takes the mean of the compare nodes' difference over twelve ring periods at the 48% and 52% reads, and gain_mv_per_pct is its change per % of measured duty.
- Ripple: input 0 runs at 50% duty from its settled mean, with code 0 selected and a largest time step of a twentieth of the period. At each rising edge of the latch clock after 10 ns, the bench averages the compare nodes' difference over the two ring periods that end at the edge and takes the largest deviation from that mean within them, which bounds what the edge can catch. ripple_pct is the largest such deviation divided by gain_mv_per_pct.
- Window: vctrl is held 0.35 V below, at and above the window centre (half of vdda), and codes 10 and 11 are read. window_ok is 1 when every decision is right.
- Charge into vctrl: the bench selects code 12 after code 0, then code 10 110 ns later, while vctrl sits on the loop filter (3.3 kOhm, 90 pF, 4 pF) with the pump idle. It reports the charge that flows between vctrl and the block in the 250 ns after code 10 is selected, and its peak current. A current i into the loop filter looks to the loop like a phase offset of i x 10 ns / 140 uA.

Clocks and codes enter through kit inverters on vddl, and dec drives a kit inverter. In the trip-point, duty-step and ripple decks vctrl is held at half of vdda through 1 kOhm.

The trip points are searched on DC inputs, not on a running clock, because of the time step. With a running 2.4 GHz clock at 100 ps time steps the filtered means wandered by up to 0.8 mV as the step pattern changed, which is larger than the offsets being measured. The ripple deck runs at 20 steps a period; at 40 a hand run at tt read 34.2 uV against 32.7 uV.

| Figure | tt | slow | fast |
|---|---|---|---|
| Trip point, swap 0 / swap 1 (mV) | -0.15 / +0.04 | +0.27 / -0.04 | +0.15 / -0.03 |
| raw_offset_mv (larger trip point) | 0.15 | 0.27 | 0.15 |
| residual_offset_pct (mean of the two, % of duty), row at most 0.3 | 0.010 | 0.019 | 0.010 |
| dec_ok (48% and 52% inputs, both swap states) | 1 | 1 | 1 |
| gain_mv_per_pct (compare nodes) | 5.88 | 5.82 | 5.90 |
| Ripple at the compare nodes, peak / at the edges (uV) | 32.7 / 18.0 | 11.8 / 8.3 | 71.7 / 61.1 |
| ripple_pct (% of duty), row at most 0.05 | 0.0056 | 0.0020 | 0.012 |
| window_ok (vctrl 0.35 V below, at and above the centre) | 1 | 1 | 1 |
| vctrl_charge_fc (code 12 then code 10, 250 ns) | 19.3 | 17.6 | 21.5 |
| vctrl_peak_na | 88 | 79 | 105 |
| vdda_current_ma (clocked, 100 MHz) | 0.250 | 0.214 | 0.298 |
| CPU time of the bench (s) | 126 | 113 | 125 |

The tt run shared the machine with a run of the previous detector and its bench, which took 88 CPU-seconds beside it. The slow and fast runs shared it with each other. Of the 126 s at tt, the trip search takes 43 s, the duty steps 35 s, the ripple 7 s, the window 22 s and the charge into vctrl 20 s. The search's two added repeats, the longer duty-step deck and the amplifier's cost at each time point (about 15% more) make up the difference.

The peak current into vctrl corresponds to a phase offset of 6.3 ps at tt and 7.5 ps at fast while it lasts, and it decays with the 0.8 us time constant of the tap.

### Mismatch

`make dutydet-mismatch` runs the trip-point search of the bench alone with the kit's MOS, resistor and capacitor mismatch sections and seeds 1 to 8 at tt, slow and fast, two samples at a time (benches/dutydet_mismatch.py). It is not part of CI. The last run took 1069 CPU-seconds for the 24 samples.

| Seed | tt, swap 0 / swap 1 (mV) | slow (mV) | fast (mV) |
|---|---|---|---|
| 1 | +1.33 / -1.21 | +0.78 / -1.09 | +0.89 / -1.24 |
| 2 | -1.45 / +1.56 | -2.15 / +2.03 | -1.45 / +1.56 |
| 3 | -1.45 / +1.56 | -1.80 / +1.92 | -1.45 / +1.56 |
| 4 | -3.99 / +3.87 | -3.99 / +3.88 | -3.96 / +3.84 |
| 5 | +0.38 / -0.27 | +0.39 / -0.51 | +0.39 / -0.27 |
| 6 | +2.15 / -2.03 | +1.84 / -2.02 | +2.15 / -2.26 |
| 7 | -3.09 / +2.97 | -2.62 / +2.74 | -3.09 / +2.97 |
| 8 | -3.26 / +3.37 | -3.52 / +3.40 | -3.33 / +3.44 |
| Worst raw offset | 3.99 | 3.99 | 3.96 |
| Worst residual (% of duty) | 0.010 | 0.026 | 0.029 |

The trip points come from the search's last five steps of 0.59 mV, so two samples can give the same figures. With the amplifier's mismatch turned off, the same search at tt gives at most 1.1 mV for seeds 4 to 8, so the amplifier's first pair now sets the raw offset. The previous detector, without the amplifier, had trip points of +16.5, -9, +18 and -6 mV for seeds 1 to 4 at tt in a slow offset staircase, set by its input pair and latch (see the design notes).

`python3 benches/dutydet_mismatch.py --quiet GROUP` turns one device group's mismatch off (preamp, input, latch, tail, reset, clock, mux, select, output, passive), and `--staircase` reads swap state 0 with a slow offset staircase instead of the search.
