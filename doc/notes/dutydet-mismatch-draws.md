# Duty detector: turning off one device's mismatch re-draws all the others

Cause: the kit's mismatch models take mm_ok=0 on an instance to turn its mismatch off, as agauss(nominal, sigma, 0). ngspice then skips that random draw, so every device after it in the netlist takes the next device's number, and the whole sample changes. The first group look with mm_ok=0 gave trip points that moved in every direction and did not add up (seed 1 went from +16.5 to -12 mV with only the mux's mismatch removed).

Fix: benches/dutydet_mismatch.py writes a copy of the kit's models in which mm_ok=0 scales its draw by 1e-30 instead of skipping it. A test deck with three hv nmos devices showed the third device's delvto unchanged (0.906 mV) with the second one quieted, where the kit's own models gave it the second device's draw (-0.835 mV).

Run: three-device operating point at tt with seed 1, with the kit's and the copied models, then the group look in the note on the offset sources.
