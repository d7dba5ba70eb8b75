# Loop filter (lf)

The loop filter turns the pump current into the control voltage. A series rppd resistor R1 and cap_cmim capacitor C1 run from vctrl to vss, and a cap_cmim capacitor C2 sits directly across vctrl and vss.

| Component | Default | Realisation |
|---|---|---|
| R1 | 3.5 kOhm | one rppd strip, w = 2 um, l = (R1 - 14 Ohm) / 260 Ohm x 2 um |
| C1 | 90 pF | four equal cap_cmim plates, each about 122 um square |
| C2 | 4 pF | one cap_cmim plate, about 52 um square |

The values are parameters of the subcircuit (r1, c1, c2), so you can change them on the instance line, for example `xlf vctrl vss lf r1=3k c1=80p`, and every device size follows. The plate sizes assume the kit's typical cap_cmim density of 1.5 fF/um2, which is 10% lower at the fast (bcs) corner. The resistor length removes about 14 Ohm of head resistance measured on a 2 um strip.

## Ports

| Port | Description |
|---|---|
| vctrl | control voltage, driven by the pump and read by the ring |
| vss | ground |

## Measured results

A DC and AC deck at tt (27 C) gave 3500 Ohm for R1 with the length formula above and 94.2 pF total capacitance at 1 kHz. The filter carries no DC current. It adds 20 fF of estimated wiring on each of its two nodes.

R1, C1 and C2 are first-cut values from the planned loop budget (0.9 GHz/V, 140 uA). They must be derived again from the oscillator gain measured on the ring bench.
