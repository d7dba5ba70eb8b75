# Loop settling run: the pump's dump node at the rail disturbs the release

Cause: the settling run let the pump settle for 250 ns before the release, with the reference held low. The feedback edges of the fitted oscillator kept DN set in the detector all that time, so every unit's sink current went to vctrl (held by the bench) and every source current to the dump node, which the dump buffer cannot sink. The dump node rose to 2.35 V, and the matching amplifier's node drifted from its operating point. After the release both recovered over some 100 ns and pushed their charge into the filter: at tt vctrl rose 56 mV, then fell 90 mV below the preset, and the phase error swung from +348 ps to -1.09 ns before it came back.

Fix: the run holds the pump's capacitor nodes (dump, match, the cascode and gate rails) at the pump's own operating point through bench switches until the release, as the ten-cycle run on transistors already did, and releases 20 ns after the start. The clearing reference edge still resets DN 5 ns before the first reference edge. The error then falls from 301 ps with a 47 ps overshoot, as a loop with about 60 degrees of margin should, and stays within 20 ps from 0.68 us after the release.

Runs: settling run at tt by hand, before (0.6 us, with the pump's nodes saved) and after the fix (the whole settling run).
