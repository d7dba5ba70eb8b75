# Jitter budget: operating points of the noise decks

Two noise decks of the jitter budget found no operating point. At slow, the deck that held the tap buffer, the
converter and both detector input stages at their switching points together did not converge. The pump's noise deck
did not converge with the transistor replica sinking its reference.

Each static stage of the edge path now has a deck of its own, and each converges at every corner. The pump's deck
takes its reference from an ideal 20 uA source, as the pump's own bench does, so the replica's noise on iref is left
out of the pump's share. The budget's guide lists this among the limits of the estimate.

## Ring noise decks at slow

At slow, each of the 20 ring noise decks took 36 to 47 CPU-seconds, against 1.4 to 12 s at tt and fast, because
every one of them reached its operating point only through gmin or source stepping.

Cause: the kit's npn13G2 is a VBIC model with self-heating, and ngspice starts every VBIC junction at its critical
voltage before the first Newton step. From that start, plain Newton does not converge at 80 C and above. One
npn13G2 with its base and collector held and its emitter on 93 Ohm and 300 uA failed at 80, 100 and 125 C and
converged in 7 to 12 iterations at 27 and 60 C, and it failed at 125 C even with a .nodeset of its exact solution.
The whole noise deck at slow also failed with a .nodeset of its own converged solution, and it converged in one
second once its VBIC instances started off. A second cause made the saved node voltages a poor start: the buffers,
tap buffers and dividers lag the ring in the run, so at a bias point their voltages lie 0.1 to 0.2 V from their DC
values. With those groups taken from the DC solution, everything else from the run and the VBIC instances started
off, the deck converged directly.

Fix: one deck finds the operating point of the first bias point from the run's node voltages, with whatever
stepping ngspice needs. Each noise deck then takes the operating point of the bias point before it as its .nodeset,
solves and writes its own operating point, and runs .noise. Above 70 C the decks start every VBIC instance off
(`alter @q...[off]=1`), which makes ngspice start those junctions at zero bias inside the given node voltages. At
-40 C the off start failed where the junction start converged, so the cold and typical corners keep the junction
start. The start changes only the path to the solution: a deck that still fails falls back to ngspice's stepping, and
the bench prints which operating points needed it.

| Corner | Ring noise decks before (CPU s) | After (CPU s) | Largest change of a density | rj_ring_devices_ps before | After |
|---|---|---|---|---|---|
| tt | 45 | 59 | 1.5e-7 | 2.81514 | 2.81522 |
| slow | 822 | 45 | 2.0e-7 | 4.00125 | 4.00294 |
| fast | 40 | 53 | 1.8e-7 | 2.81467 | 2.81481 |

"Before" is the clean-clone CI run of 7152490, "after" the model bench by hand at each corner
(`benches/handrun.py --corner C`, commit 6d501a6, three corners at a time on a shared machine), both schematic.
The density column compares the 20 decks of the new start against the CI run's decks at the same held voltages and
weights. The small change of rj_ring_devices_ps at slow comes from the survey's band fit, which moved the kept
band's lock vctrl by 0.08 mV and its Kvco slightly, not from the noise decks. At tt and fast the decks now cost about
10 s more, because each solves its operating point twice (once to write it, once inside .noise).
