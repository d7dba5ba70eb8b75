# Loop filter (lf)

The loop filter turns the pump current into the control voltage. A series rppd resistor R1 and cap_cmim capacitor C1 run from vctrl to vss, and a cap_cmim capacitor C2 sits directly across vctrl and vss.

| Component | Default | Realisation |
|---|---|---|
| R1 | 3.3 kOhm | one rppd strip, w = 2 um, l = (R1 - 14 Ohm) / 260 Ohm x 2 um |
| C1 | 90 pF | four equal cap_cmim plates, each about 122 um square |
| C2 | 4 pF | one cap_cmim plate, about 52 um square |

The values are parameters of the subcircuit (r1, c1, c2), so you can change them on the instance line, for example `xlf vctrl vss lf r1=3k c1=80p`, and every device size follows. The plate sizes assume the kit's typical cap_cmim density of 1.5 fF/um2, which is 10% lower at the fast (bcs) corner. The resistor length removes about 14 Ohm of head resistance measured on a 2 um strip.

## Ports

| Port | Description |
|---|---|
| vctrl | control voltage, driven by the pump and read by the ring |
| vss | ground |

## Measured results

The model bench's filter deck at tt (27 C) gave 3301 Ohm for R1 with the length formula above, 90.1 pF for C1 and 4.03 pF for C2 (clean-clone CI of revision cdd484e); at slow R1 reads 3698 Ohm and at fast 2949 Ohm. The filter carries no DC current. It adds 20 fF of estimated wiring on each of its two nodes.

R1, C1 and C2 were first chosen from the planned loop budget (0.9 GHz/V, 140 uA), with R1 at 3.5 kOhm. R1 was lowered to 3.3 kOhm when the two-stage output buffers let N = 24 lock low in band 0000 at tt, where 3.5 kOhm gave 6.05 MHz (see the design note on R1 and the two-stage buffer).

## Check against the extracted ring's gain

The model bench measures the oscillator gain of every band that can hold each ratio inside the window, on the extracted ring and replica at each corner, and puts it into the loop's equations with the pump current that the pump deck measures (153 to 155 uA of charge gain for 7 units). In the clean-clone CI of revision cdd484e the filter above gave the following bandwidths and margins (model, loop equations).

| Corner | Bandwidth (MHz) | Smallest phase margin (deg) | Widest case |
|---|---|---|---|
| tt | 2.85 to 5.66 | 59.5 | N = 24 in 0000 at 0.867 V, 1.03 GHz/V |
| slow | 2.83 to 3.72 | 61.8 | N = 24 in 0010 at 1.095 V, 0.63 GHz/V |
| fast | 2.91 to 4.45 | 60.0 | N = 32 in 0000 at 1.076 V, 1.26 GHz/V |

Every case lies within 1.5 to 6 MHz with at least 55 degrees. The margin is smallest at the top: band 0 of the fast range bends down at the low end of the window on the extracted ring, and at tt N = 24 can lock there (0.867 V) with 1.03 GHz/V, where the loop reaches 5.66 MHz, 5.6% below the limit. The band search keeps 1100 for N = 24, so that case needs a forced band. A lower R1 or pump current would buy more margin at the top at the cost of the bottom (2.83 MHz at slow) and the phase margin.
