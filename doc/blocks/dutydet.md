# Duty detector (dutydet)

The duty detector tells the logic whether the duty cycle of one buffer output is above or below 50%. It is shared by the ten output buffers. Each buffer output is averaged by its own low-pass filter, a DC multiplexer picks one filtered pair, a swap stage can exchange the two lines, and a clocked comparator decides which line is higher once every reference cycle. Only the comparator follows the swap, so its offset can be chopped, and no input pair sits in front of the multiplexer.

For a 300 mV output swing the difference of the filtered means is 0.6 V x (D - 0.5), so 1% of duty is 6 mV at the detector. At the slow corner the buffer swing is near 277 mV, and 1% is about 5.5 mV.

## Circuit

- Each of the 20 buffer outputs drives a 40 kOhm rppd resistor into 0.4 pF of cap_cmim (with an estimated 30 fF of wiring), a 9 MHz corner. The resistor is placed at the buffer, so the long route to the multiplexer carries only the mean and the buffer sees no more than the few femtofarads of the resistor body. The time constant of a filter with the comparator input capacitor behind it is about 22 ns.
- vctrl passes through 200 kOhm into 4 pF (0.8 us). The slow tap keeps the comparator and the mux off the loop filter (see Timing).
- An rppd divider from vdda makes the window edges at 0.38 and 0.62 of vdda, 0.95 V and 1.55 V at 2.5 V, and a parking level at half of vdda. The pump makes vcm as half of vdda, so the edges stay 0.3 V (0.12 vdda) either side of vcm. The divider draws 25 uA.
- s0..s3 and swap each get their complement from a kit inverter on vddl and are shifted to vdda by a cross-coupled sg13_hv stage. They drive a binary tree of sg13_hv transmission gates (s0 at the inputs, s3 at the output) with the same switches on both lines, followed by the swap gates.
- A 0.1 pF cap_cmim on each comparator input takes up the comparator kickback and, with the multiplexer resistance, adds a second pole against the clock ripple.
- The clock is shifted to vdda and drives a StrongARM latch of sg13_hv devices (input pair and latch devices w=4u l=1u, tail w=2u l=1u). Two sg13_hv pull-downs, gated by the inverted latch outputs at vdda levels, set a small latch on vddl, so the decision crosses back to vddl inside the block. A kit inverter drives dec.

The block draws no static current apart from the window divider. The vdda current is 74 to 90 uA at 100 MHz over the corners, against a budget of 0.4 mA.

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

| Code (s3..s0) | Line p | Line n | dec = 1 (swap = 0) means |
|---|---|---|---|
| 0 to 9 | ikp | ikn | duty of buffer k (outp - outn) above 50% |
| 10 | vctrl | low edge (0.38 vdda) | vctrl above vcm - 0.3 V (0.95 V at 2.5 V) |
| 11 | vctrl | high edge (0.62 vdda) | vctrl above vcm + 0.3 V (1.55 V at 2.5 V) |
| 12 to 15 | half of vdda | half of vdda | nothing (parking before codes 10 and 11) |

With swap = 1 the comparator sees the lines exchanged, so dec is inverted, apart from the comparator's offset.

## Timing

The comparator decides on the rising edge of clk, and dec holds until the next rising edge. dec settles within about 1 ns when the input is more than a millivolt from the trip point. Closer to it the latch can take several nanoseconds to resolve, so the logic reads dec on its next reference edge, which gives the decision taken one cycle earlier.

After any change of the select code, swap or a buffer trim code, the logic must wait 16 reference cycles (160 ns, seven time constants of the filters) before it uses dec.

To read the window, the logic first selects a parking code (12 to 15) and waits 16 cycles, then selects code 10 or 11 and waits 256 cycles (2.56 us, three time constants of the vctrl tap) before it uses dec. Parking brings the mux nodes to vcm, so they take little charge from vctrl when code 10 or 11 follows. The charge that still flows reaches the loop filter through the slow tap as a current of a few tens of nanoamperes, which the pump cancels (see Measured results). Selecting code 10 or 11 straight from a phase code takes three to four times more charge, and it must be avoided while the loop is locked.

## Duty-trim rule

The trim must cancel the comparator's offset by averaging two complete searches. Two chopped decisions a step do not cancel it, because when the raw offset is larger than the duty error being measured, both decisions follow the offset and not the duty. For example, with a 300 mV output, 1% of duty is 6 mV at the detector, so a raw offset of 10 mV is 1.7% of duty, which is above the specification's 1.5% limit unless it is cancelled.

For each phase the logic therefore runs its 5-step successive approximation once with swap = 0 and once with swap = 1 (with dec inverted), and it stores the mean of the two codes. The raw offset shifts the two codes by the same amount in opposite directions, so the mean is free of it to within one code step. The raw offset must stay well inside the trim range, so that neither search ends at a limit. A duty bench that models the search must apply the comparator's raw offset inside each search in this way, not subtract it afterwards.

## Measured results

The figures come from the duty detector bench (benches/dutydet.py), run by hand at each corner through benches/handrun.py on the schematic. There is no mismatch in these runs, so the raw offset is the systematic part only (see Mismatch below).

The bench has four parts:

- Trip points: input 2 is held at the mean of a 50% clock, and a known DC offset is added between its lines. In each swap state the bench searches the trip point like the logic, stepping the offset, waiting three decisions for the filters and stepping again (8 steps from 12 mV down to 0.09 mV, each half the one before, then four more at the smallest step). Each search starts from zero offset. The trip point is the mean offset over the last five steps, and the bench fails when those steps do not move both ways. raw_offset_mv is the larger of the two trip points, and residual_offset_pct is their mean in % of duty (6 mV = 1%).
- Duty steps: inputs 0 and 1 are driven with 2.4 GHz differential CML clocks of 48% and 52% duty from 375 ohm sources with 30 ps edges and 40 fF loads, with a largest time step of a tenth of the period. A newly selected input is read after three decisions, and the same input after a swap after one. dec_ok is 1 when dec gives the sign of the duty (measured on the input waveform) in both swap states.
- Window: vctrl is held 0.35 V below, at and above the window centre (half of vdda), and codes 10 and 11 are read. window_ok is 1 when every decision is right.
- Charge into vctrl: the bench selects code 12 after code 0, then code 10 110 ns later, while vctrl sits on the loop filter (3.5 kOhm, 90 pF, 4 pF) with the pump idle. It reports the charge that flows between vctrl and the block in the 250 ns after code 10 is selected, and its peak current. A current i into the loop filter looks to the loop like a phase offset of i x 10 ns / 140 uA.

Clocks and codes enter through kit inverters on vddl, and dec drives a kit inverter. In the trip-point and duty-step decks vctrl is held at half of vdda through 1 kOhm.

The trip points are searched on DC inputs, not on a running clock, because of the time step. With a running 2.4 GHz clock at 100 ps time steps the filtered means wandered by up to 0.8 mV as the step pattern changed, which is larger than the offsets being measured. At 20 ps steps the means followed the applied offset to within 0.01 mV, and with a running 50% clock the decisions alternated at zero offset at tt (a hand run with the first comparator, offsets of +0.2, -0.2, -0.5, 0 and +0.5 mV for 100 ns each). A search at 20 ps steps would take about 4.5 CPU-minutes a corner (scaled from the duty-step deck), so the bench runs the clock only for the duty steps.

| Figure | tt | slow | fast |
|---|---|---|---|
| Trip point, swap 0 / swap 1 (mV) | -0.12 / -0.06 | -0.11 / +0.05 | -0.00 / +0.02 |
| raw_offset_mv (larger trip point) | 0.12 | 0.11 | 0.02 |
| residual_offset_pct (mean of the two, % of duty) | 0.015 | 0.005 | 0.001 |
| dec_ok (48% and 52% inputs, both swap states) | 1 | 1 | 1 |
| window_ok (vctrl 0.35 V below, at and above the centre) | 1 | 1 | 1 |
| vctrl_charge_fc (code 12 then code 10, 250 ns) | 15.3 | 11.9 | 19.6 |
| vctrl_peak_na | 71 | 53 | 98 |
| vdda_current_ma (clocked, 100 MHz) | 0.080 | 0.074 | 0.090 |
| CPU time of the bench (s) | 161 | 165 | 172 |

After the bench's window inputs and vctrl sources were tied to half of vdda, a run through `signoff sim signoff/pll.toml dutydet --corner tt` gave the same tt figures, in 268 CPU-seconds on a loaded machine. With the shorter search and duty-step deck of the present bench, the same command at tt, slow and fast gave trip points within 0.13 mV of the table's, residual_offset_pct of 0.004, 0.007 and 0.001, the same decisions, window and vctrl charge, and vdda currents of 0.080, 0.074 and 0.090 mA, in 223, 204 and 226 CPU-seconds on a machine running eight other simulations (see the design notes).

The peak current into vctrl corresponds to a phase offset of 5 ps at tt and 7 ps at fast while it lasts, and it decays with the 0.8 us time constant of the tap.

The CPU times were taken on a shared, loaded machine.

### Mismatch

A short mismatch look ran the trip-point search alone at tt with the kit's MOS and resistor mismatch libraries, four seeds. It is not part of the bench.

| Seed | Trip point, swap 0 / swap 1 (mV) | Comparator offset (mV) | Residual after the two searches (mV) |
|---|---|---|---|
| 1 | +20.33 / -19.91 | -20.1 | +0.21 |
| 2 | -13.14 / +13.11 | +13.1 | -0.02 |
| 3 | +1.31 / -1.73 | -1.5 | -0.21 |
| 4 | +19.85 / -19.46 | -19.7 | +0.20 |

Seed 2 ran with an earlier version of the search that started the second swap state from the end of the first. Averaging the two swap states leaves at most 0.21 mV (0.036% of duty). The raw offset, however, reaches 20 mV (3.3% of duty) in two of four samples, which is larger than the 10 mV of the example in the duty-trim rule. The trim searches therefore need up to about 3.3% of trim range on top of the duty error itself, against a buffer trim range of 4.2% at fast.
