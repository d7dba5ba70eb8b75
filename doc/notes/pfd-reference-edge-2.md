# Detector: second attempt at the reference edge spread

Cause: the first stage (a 6 um pull-down and a 0.45 um pull-up before an sg13g2_inv_1) cancels the lag of a slow edge with a trip point about 170 mV below vddl / 2 at every corner. Its lag, however, follows the devices' strength. Hand runs of the stage alone over the six edge settings (50, 100 and 200 ps from 50 and 500 Ohm) showed that from a 50 ps to a 200 ps edge the stage's delay grew by 15 ps in ss at 27 C and by 10 ps at vddl = 1.14 V, and fell by 3 ps at 125 C in tt. The trip point moved the other way, because it rides on the nmos threshold, which rises in ss. Re-measured in the corrected bench (see the notes "PFD bench: offsets not converged at the default tolerance" and "PFD bench: the pump takes five cycles to settle"), the first stage gives a spread of 5.85, 11.03 and 5.04 ps at tt, slow and fast, not the 4.28, 6.29 and 6.37 ps that its own note records.

Tried: in hand runs of the stage alone at the three corners (delay from the pin's mid-point to the stage output, spread over the six settings), these stages were dropped. A dash marks a corner that was not run.

| Stage | Spread tt / slow / fast (ps) | Why it was dropped |
|---|---|---|
| Ratioed inverter, 8 to 16 um pull-down | 4.7 / 8.0 / 9.2 at 8 um, 16.1 at fast with 12 um | a stronger ratio helps slow and over-compensates fast |
| Small ratioed stage, 2 to 4 um, into a 0.3 um inverter | 7.0 to 12.4 / - / 2.8 to 5.7 | less pull-back at fast, too little advance at tt and slow |
| Degenerated pull-down, 100 and 200 Ohm | 4.4 to 5.1 / - / 10.2 to 10.7 | moves the trip point too little |
| Cascoded pull-down | 13 to 15 / - / 5.9 to 7.7 | the cascode adds lag |
| 1 and 3 kOhm in series with the input | 13 to 22 / - / 6.4 to 16 | the RC adds lag on every edge |
| Two-pole rppd filter into a low trip point | 6.3 to 9.9 / - / - | 350 to 680 ps of delay, and the filter's charge still loads the source |
| Current-starved pull-down | 18 to 27 / 25 to 34 / - | 130 to 200 ps of delay, the switch's turn-on region is wide |
| Keeper pull-up gated by the output | 11 to 15 / 16 to 19 / - | the hysteresis raises the trip point |

Fix: the pull-down is split into a steady sink, a current source of about 100 uA biased from an rppd, and a sink gated by the input, against a 1.75 um pull-up gated by the input. The steady sink pulls mid down at a rate that does not follow the edge, so the stage's lag grows less with the rise time. The trip point now falls where the stage is slow, because the pull-up weakens in ss and at low vddl, and the gated sink limits its rise with temperature. In DC hand runs the trip point sits 216, 249 and 172 mV below vddl / 2 at tt, slow and fast (285 mV in ss at 27 C, 197 mV at 125 C in tt, 228 mV at 1.14 V in tt). The input devices are 3.85 um wide in all, against 6.45 um before. The stage draws about 120 uA while its input is low.

| Figure | tt | slow | fast |
|---|---|---|---|
| Offset spread over the reference edge range (ps) | 3.06 | 4.12 | 2.59 |
| Path skew (ps) | 1.18 | 1.68 | 0.70 |
| Offset, inputs driven alike, worst of three levels (ps) | 9.29 | 13.68 | 5.75 |
| Largest offset over the reference edge range (ps) | 7.5 | 13.3 | 5.3 |
| Same figures with the first stage in the same bench | 5.85, 1.19, 9.33, 6.9 | 11.03, 1.68, 13.54, 21.1 | 5.04, 0.70, 5.76, 4.5 |

The spread is met at every corner. The offset with both inputs driven alike comes from the pump and stayed within 0.15 ps of the first stage's. The largest offset over the edge range fell from 21.1 to 13.3 ps at slow and grew by 0.6 ps at tt and 0.8 ps at fast.

Runs: `signoff sim signoff/pll.toml pfd --corner tt` (and slow, fast) for the new stage; the same bench by hand (benches/handrun.py) with the first stage; hand runs of the candidate stages alone and of their DC trip points at the three corners and at ss 27 C, tt 125 C and tt 1.14 V.
