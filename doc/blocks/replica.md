# Replica bias generator

The replica sets vbn, the gate voltage of every CML tail unit in the PLL, so that the CML swing stays at 400 mV. It contains a swing reference, a replica of a fully switched ring half-stage, an error amplifier and the pump's reference current sink. Every other block builds its tails from the same unit (`sg13_hv_nmos w=1u l=1u`, source on vss) and scales its load resistor to its number of units, so its swing tracks the replica.

```
   vdda ─┬─────────────┬──────────────────────────────┬─────────────────┐
       16 kΩ       5 x 401 Ω                      pmos diode ─── pmos   │
         │             │                              da                │
        refh         coll ── npn follower ── fs ── npn pair ─── vbn ────┼── 1.4 pF
         │             │                                │               │
   mirror of Iref   npn, base at vdda   refh ── npn follower ── fr      │
         │             │                                                │
        vss          465 Ω ── 4 tail units ◄────────────────────────────┤
                                                                        │
   iref ── two strings of five series tail units ◄──────────────────────┘

   Iref = ΔVbe / 7.5 kΩ + Vbe / 41 kΩ  (1x and 8x npn diodes held equal by an amplifier)
```

## Swing reference

The swing reference is refh, a current Iref pulled from vdda through a 16 kohm rppd. Iref is the sum of a delta-Vbe current and a Vbe current: three equal sg13_hv_pmos sources feed a 1x npn13G2 diode, an 8x diode behind 7.5 kohm, and a 41 kohm resistor beside each diode, and an amplifier holds the two diode nodes equal. Two sg13_lv_pmos followers lift the diode nodes to about 1.4 V for the amplifier's npn pair. The third source's current reaches refh through an sg13_hv_nmos mirror of w=2u l=4u. The resistor ratio cancels the temperature slope, and every resistor is rppd, so the 400 mV across the 16 kohm is a ratio times a bandgap-like voltage and does not follow vdda or the resistor corner. A start-up branch (250 kohm from vdda into an Nx=4 npn on the 1x diode node) pulls the source gates down through an sg13_lv_nmos while the diodes are off, because the reference also balances with both diode nodes at 0.42 V.

## Bias loop

The half-stage is one npn13G2 with its base at vdda, a 465 ohm emitter resistor (the same 93 mV drop as a ring stage's degeneration at full current) and four tail units, loaded by five ring load resistors in series (2.0 kohm). Two emitter followers shift the collector and refh down by one Vbe into an npn pair with an sg13_hv_pmos mirror, whose output vbi is filtered into vbn by a 100 kohm rppd and about 10 pF. A 1.4 pF cap_cmim on vbi makes the loop's dominant pole. The loop starts by itself, because vbn at 0 leaves the collector at vdda and the amplifier then pulls vbn up. A transient of the replica alone with 2 pF on vbn starts from a 1 us supply ramp at every corner, and from a 1 ns ramp when the time step is held to 10 ps. It follows a 100 mV supply step with a swing change of about 1 mV.

The pump reference current is taken from vbn by two parallel strings of five series tail units, that is 0.4 of a unit. The unit current is the swing reference over the replica's rppd load (400 mV / 2.0 kohm / 4), so the pump current is the swing reference voltage over an rppd resistance, as the loop filter needs. The pump block receives it on a diode-connected sg13_hv_pmos from vdda.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vss | supply | ground |
| vbn | output | tail-unit gate voltage for every CML block |
| iref | input (sinks) | pump reference current, 20 uA typical, drawn from the pump's diode-connected pmos |

## Tail unit

The tail unit carries exactly the replica's load current divided by four, 49.9 uA at tt (398.8 mV over 2.005 kohm, plus the npn base current). A plain unit with its drain at 1.5 V carries 49.8 uA at tt, 44.4 uA at slow and 55.4 uA at fast. Size every block to units, not to a current, so that its swing follows the replica. A unit standing on an sg13_lv_nmos switch loses about 4% of its current when the switch is 2 um wide for each unit and about 2% at 4 um, so a block that switches units should use wide switches.

## Measured results

The figures come from the replica operating point in the ring bench (`benches/ring.py`, deck `ring_replica`), with a copy of the pump's reference diode (`sg13_hv_pmos w=20u l=2u` from vdda) on iref and a plain tail unit beside it.

| Corner | Swing (mV) | vbn (V) | Unit at 1.5 V (uA) | iref (uA) | Supply current (mA) |
|---|---|---|---|---|---|
| tt, 27 C, 2.5 V | 398.8 | 1.522 | 49.76 | 20.35 | 0.501 |
| slow, 125 C, 2.375 V | 395.3 | 1.721 | 44.45 | 18.45 | 0.453 |
| fast, -40 C, 2.625 V | 400.6 | 1.355 | 55.40 | 22.44 | 0.566 |

The swing stays within -1.2% and +0.2% of 400 mV over the three corners. At the crossings, run as operating points of the replica alone, it is 401.7 mV at slow and -40 C and 390.8 mV at fast, 125 C and 2.375 V. The supply current excludes iref, which the pump supplies. With iref added the block takes 0.52 mA at tt against a budget of 0.6 mA.

## Layout

The cell is drawn by `layout/replica.py` in KLayout's Python, from the kit's PCells and the npn13G2 cell of sg13g2_pr.gds, and `make gds` writes it to build/gds/replica.gds. It is 253 um wide and 42 um tall, the smallest height that its devices allow. vss runs along the bottom (y = 0 to 4 um) and vdda along the top (H - 4 um to H), both on Metal1 and Metal2 over the whole width, with substrate taps under vss. The npn13G2 row, the nMOS devices and the filter resistor sit above vss, the hv pMOS, the level shifters and the other resistors sit below vdda, and a channel of Metal3 tracks between the two rows carries the nets that join them. The capacitors lie over the devices on Metal5 and TopMetal1 with their top plates on the rails. To match a taller rail pitch, you change H at the top of the script: the devices keep their places and only the vdda taps grow.

Matched devices are neighbours in one orientation: the eight diodes around the single one, m1 m2 m3, ph pg, nd nm, qg qh, the error amplifier in ABBA order, and the resistor pairs r2a r2b, rsa rsb and rfs rfr.

| Port | Layer | Place |
|---|---|---|
| vdda | Metal1, Metal2 | top rail |
| vss | Metal1, Metal2 | bottom rail |
| vbn | Metal3 | right edge, y = 15.2 um |
| iref | Metal3 | right edge, y = 14.5 um |

For layout, the resistors over 16 um are bent, each with its stripe length, bends and spacing in the schematic, and the 80 x 80 um vbn capacitor is four of 50 x 32 um, because one MIM may not exceed 5625 um2 (see the design notes). `signoff run signoff/replica.toml` passes DRC and LVS and extracts 800 fF of wiring capacitance. Its replica bench runs the operating point of the replica with the pump's reference diode on iref, and 446 tail units and the buffers' trim sources on vbn.

| Corner | Swing, schematic (mV) | Swing, extracted (mV) |
|---|---|---|
| tt, 27 C, 2.5 V | 398.86 | 398.86 |
| slow, 125 C, 2.375 V | 395.30 | 395.30 |
| fast, -40 C, 2.625 V | 400.69 | 400.69 |

The schematic column comes from `signoff sim signoff/replica.toml replica --schematic`, with the bent resistors and the split capacitor, and the extracted column from `signoff run signoff/replica.toml`. The limit is 388 to 412 mV (400 mV within 3%).
