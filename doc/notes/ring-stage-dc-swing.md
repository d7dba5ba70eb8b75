# Ring: a stage's DC swing falls 4% short of 400 mV at the slow corner

Cause: at the replica's vbn, a ring stage's 20 tail units carry less than 20 times the replica's copy of a unit. At the operating point with b3 = 0, band 2 and vctrl at vcm, the sum of both load drops of a stage (the swing of the stage fully switched) is 388.4 mV at tt, 383.3 mV at slow and 391.1 mV at fast, while the replica holds its own copy at 398.8, 395.3 and 400.6 mV. The ring's tail nodes sit lower than the replica's tail (1.54 V at slow): tp at 1.43 V and the steering units' drains ca and cb at 0.65 V. There the two-unit steering devices carry 76 uA each, 38 uA a unit, against 44 uA for a plain unit at 1.4 to 1.6 V drain. The slow corner is 4.2% below 400 mV, outside the replica's ±3%. The extracted ring gives the same DC figures.

Fix: none yet. The drawn ring's own sign-off row is therefore its free-running frequency, not this swing. Holding the stage within ±3% needs either the steering units' drains higher at the slow corner or a replica tail copied at the ring's tail voltage.

Run: `python3 benches/handrun.py --corner slow --dir build/swing --cells ring python3 benches/stageswing.py` (and tt, fast), on the schematic and on the extracted netlist.
