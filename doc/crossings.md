# Corner crossings

The PLL's blocks are judged at three locked corners, and each of them moves the transistors and the passives the same way. The replica holds the CML swing at I x R, so a ring stage's delay follows R x C, while the CMOS blocks on vddl follow the MOS corner alone. The crossings pull the two apart. You run them with `make crossings`, once before the corners count as closed. They are not part of CI or of sign-off.

| Crossing | MOS | HBT | Resistors | Capacitors | Diodes | Temperature | vdda | vddl |
|---|---|---|---|---|---|---|---|---|
| cross_sc, slow and cold | mos_ss | hbt_wcs | res_bcs | cap_bcs | dio_ss | -40 C | 2.375 V | 1.14 V |
| cross_fh, fast and hot at low supply | mos_ff | hbt_bcs | res_wcs | cap_wcs | dio_ff | 125 C | 2.375 V | 1.14 V |

The names are the sections of the kit's corner libraries (cornerMOSlv, cornerMOShv, cornerHBT, cornerRES, cornerCAP and cornerDIO under the kit's ngspice models). The diode library has only tt, ss and ff sections, so the diodes follow the MOS corner.

## Running

`make crossings` runs each block's shortest bench once at each crossing, one simulation at a time, through `benches/handrun.py`, which writes the corner header with the libraries above. It prints every bench's progress and figures as they come, the CPU time of each bench, and a summary.

| Bench | Blocks it covers | Cells in the deck |
|---|---|---|
| divider chain (benches/divchain.py) | div2, cml2cmos | replica, tapbuf, div2, cml2cmos |
| PFD and pump (benches/pfd.py) | pfd, cp, lf as the pump's load | pfd, cp, lf |
| counter (benches/tspc.py) | tspc | tspc, pfd |
| detector (benches/dutydet.py) | dutydet | dutydet |
| buffer (benches/buf.py) | buf, tapbuf, divload | replica, buf, tapbuf, div2, divload, cml2cmos |
| ring (benches/ring.py) | ring, replica | ring, replica, buf, tapbuf, div2, divload |

The ring bench runs its full sweep, all 16 settings at the window ends and centre, and its latch deck. The loop filter has no bench of its own short of the loop bench, so it is covered only as the pump's load.

| Variable | Default | Use |
|---|---|---|
| `CROSSING_CORNERS` | cross_sc,cross_fh | the crossings to run, with commas between them |
| `CROSSING_BENCHES` | divchain,pfd,tspc,dutydet,buf,ring | the benches to run |
| `CROSSING_OUT` | build/crossings | the output folder |

Each bench's log is `CROSSING_OUT/CORNER/BENCH.log`, and its decks and tables are in `CROSSING_OUT/CORNER/BENCH/`. `CROSSING_OUT/CORNER/summary.txt` lists the figures and CPU time of every bench of that crossing. The command exits non-zero when any bench fails, after running the rest. Both crossings take about 47 CPU-minutes together, half of it in the ring bench.

## Slow and cold

The figures come from one run of `make crossings CROSSING_CORNERS=cross_sc`, on the schematic, with every bench as it now stands. The first run, before the counter and ring benches were mended, stopped in those two benches (see Bench faults that the crossings found) and gave the same figures in the others.

| Bench | Row | Value | Limit | Result |
|---|---|---|---|---|
| ring | Lowest frequency (GHz) | 1.957 | at most 2.3 | pass |
| ring | Highest frequency (GHz) | 5.205 | at least 3.3 | pass |
| ring | Smallest overlap of adjacent bands (%) | 14.4 | at least 3 | pass |
| ring | Start from the latched state at -40 C | oscillates, 5.21 GHz | oscillates | pass |
| ring | Frequency read again after a longer settle (%) | 0.0034 | at most 0.1 | pass |
| ring | Swing at the 3.2 GHz preset, code 1110 (mV) | 231 | reported | |
| divider chain | Lowest input that divides correctly (GHz) | 1.0 | at most 1.0 | pass |
| divider chain | Highest input that divides correctly (GHz) | 6.0 | at least 5.2 | pass |
| counter | Count error at ratios 6, 7 and 8, 1.3 GHz | 0 | 0 | pass |
| PFD and pump | UP to DN mismatch over vcm +- 0.4 V (%) | 0.17 | at most 2 | pass |
| PFD and pump | Reset overlap with the pump as load (ns) | 0.69 | reported | |
| PFD and pump | Offset for zero charge, worst of three vctrl levels (ps) | +16.2 | reported | |
| PFD and pump | Offset spread over the reference edge range (ps) | 7.54 | at most 5 | **miss** |
| PFD and pump | Path skew, inputs driven alike (ps) | 2.09 | at most 2 | **miss** |
| detector | Offset left after chopping (% of duty) | 0.002 | at most 0.3 | pass |
| detector | Window inputs at vcm - 0.35 and vcm + 0.35 V | correct | correct | pass |
| buffer | Trim range, code -15 / +15 (% of duty) | -6.84 / +6.88 | reported | |
| buffer | Smallest and largest step (% of duty) | 0.447 / 0.470 | reported | |
| buffer | Trim monotonic over all 31 codes | yes | reported | |
| buffer | Mean of outp - outn a step (mV) | 2.87 | reported | |
| buffer | Delay (ps) and swing on outp (mV) | 44.3, 306 | reported | |

The buffer rows come from a later run of `make crossings CROSSING_BENCHES=buf` with the two-stage buffer whose trim is drawn from the first stage's loads, on the schematic.

The ring runs 14% faster here than at tt, because the bcs passives at -40 C shorten R x C by more than the wcs npn13G2 lengthens it. The presets move to lower settings, 2.4 GHz from code 1100 at tt to 1001 at vctrl 1.277 V, and 3.2 GHz from 0010 to the slow range's 1110 at 1.151 V. Band 0 of the slow range ends at 1.96 GHz, 15% below the row's limit. Every block works, and the two misses are the PFD and pump bench's.

## Fast and hot at low supply

The figures come from one run of `make crossings CROSSING_CORNERS=cross_fh`, on the schematic, with every bench as it now stands. An earlier run with the counter and ring benches before their changes gave the same verdicts.

| Bench | Row | Value | Limit | Result |
|---|---|---|---|---|
| ring | Lowest frequency (GHz) | 1.444 | at most 2.3 | pass |
| ring | Highest frequency (GHz) | 3.903 | at least 3.3 | pass |
| ring | Smallest overlap of adjacent bands (%) | 12.7 | at least 3 | pass |
| ring | Start from the latched state at -40 C | oscillates, 4.57 GHz | oscillates | pass |
| ring | Frequency read again after a longer settle (%) | 0.011 | at most 0.1 | pass |
| ring | Swing at the 3.2 GHz preset, code 0101 (mV) | 232 | reported | |
| divider chain | Lowest input that divides correctly (GHz) | 1.0 | at most 1.0 | pass |
| divider chain | Highest input that divides correctly (GHz) | 6.0 | at least 5.2 | pass |
| counter | Count error at ratios 6, 7 and 8, 1.3 GHz | 0 | 0 | pass |
| PFD and pump | UP to DN mismatch over vcm +- 0.4 V (%) | 0.94 | at most 2 | pass |
| PFD and pump | Reset overlap with the pump as load (ns) | 0.49 | reported | |
| PFD and pump | Offset for zero charge, worst of three vctrl levels (ps) | -20.1 | reported | risk, see Misses |
| PFD and pump | Offset spread over the reference edge range (ps) | 3.21 | at most 5 | pass |
| PFD and pump | Path skew, inputs driven alike (ps) | 0.72 | at most 2 | pass |
| detector | Offset left after chopping (% of duty) | 0.002 | at most 0.3 | pass |
| detector | Window inputs at vcm - 0.35 and vcm + 0.35 V | correct | correct | pass |
| buffer | Trim range, code -15 / +15 (% of duty) | -7.82 / +7.86 | reported | |
| buffer | Smallest and largest step (% of duty) | 0.516 / 0.535 | reported | |
| buffer | Trim monotonic over all 31 codes | yes | reported | |
| buffer | Mean of outp - outn a step (mV) | 3.12 | reported | |
| buffer | Delay (ps) and swing on outp (mV) | 50.7, 282 | reported | |

The buffer rows come from a later run of `make crossings CROSSING_BENCHES=buf` with the two-stage buffer whose trim is drawn from the first stage's loads, on the schematic.

The ring runs between the slow corner and tt, 14% slower than tt at the top, because the wcs passives at 125 C lengthen R x C and the bcs npn13G2 takes back only part of it. Its highest frequency keeps 18% over the row's limit, and the 3.2 GHz preset is code 0101 at vctrl 1.171 V. Every block works.

## Misses

The PFD and pump bench misses two rows at the slow and cold crossing. Neither is mended, and both stay listed here as misses.

| Row | Value | Limit | Crossing |
|---|---|---|---|
| Offset spread over the reference edge range (ps) | 7.54 | at most 5 | slow and cold |
| PFD path skew, inputs driven alike (ps) | 2.09 | at most 2 | slow and cold |

The spread comes from the 100 ps edge, which settles 5 to 7 ps later than the 50 and 200 ps edges. The offsets are +8.4, +13.6 and +6.6 ps from 50 Ohm and +9.2, +13.8 and +6.2 ps from 500 Ohm. The same shape is there at tt and slow (+4.5, +7.4 and +5.0 ps at tt), but the detector's input stage cancels the lag of a slow edge with a low trip point, and ss transistors at -40 C and 1.14 V move the lag and the trip point apart. The stage replaced a first stage and eight candidates that the design notes on the reference edge record, so a fix is a new input stage and its reruns at every corner, not a small change. The path skew is the ref path 2.09 ps later than the fb path, 0.09 ps over its limit, and a change to either path would move the spread as well. Spread and skew together are 9.6 ps, against the 7 ps that the static phase error leaves them.

At the fast and hot crossing the PFD and pump offset for zero charge reaches -20.1 ps at vcm + 0.3 V, and up to -21.9 ps over the reference edges, which means that the loop would settle with fb about 20 ps before ref. The row is reported without a limit, but its size is that of the loop's 20 ps limit on the static phase error. The loop bench, run once at each crossing (next section), settles there with a static phase error of 10.0 ps, half the offset that this bench reports, as at the locked corners, where the loop's static error also stayed below this bench's offset.

The two-stage buffer's trim range is 6.8 to 7.9% of duty each way at the two crossings, with steps of 0.45 to 0.54%, inside the 0.43 to 0.58% of the locked corners.

## Loop bench at the crossings

`make crossings` leaves the loop bench out, because it costs 20 to 30 CPU-minutes a crossing. It was run once at each crossing by hand, on the schematic, with `python3 benches/handrun.py --corner CROSSING --dir FOLDER --cells ring,replica,buf,tapbuf,divload,div2,cml2cmos,tspc,pfd,cp,lf,dutydet python3 benches/loopsplit.py`, and every row of the loop bench holds at both.

| Row | Slow and cold | Fast and hot | Limit |
|---|---|---|---|
| Static phase error (ps) | 8.9 | 10.0 | at most 20 |
| Hold error, the lock row (ps) | 9.3 | 10.6 | at most 50 |
| Reference spur (dBc) | -51.5 | -62.6 | at most -32 |
| Largest error after the release past its start (ps) | 27.7 | 50.1 | reported |
| Time to stay within 20 ps after the release (ns) | 430 | 1040 | reported |
| Error slope before the step, and at the end (ps a cycle) | 0.005, 0.030 | 0.032, 0.072 | at most 0.1 |
| Ten transistor cycles: count and sign of correction | right, right | right, right | right |
| Model against transistors, step_err_pct | 14.6 | 12.7 | at most 20 |
| Model detuned by 0.3%, shift of the settling comparison (points) | 0.002 | 0.60 | at most 2 |
| Power in the ten transistor cycles (mW) | 55.6 | 44.0 | 60 at tt only |
| CPU (s) | 1664 | 1209 | |

## Bench faults that the crossings found

Two benches failed at the slow and cold crossing for reasons of numerics, not of the blocks. Both were mended, and the figures above come from the mended benches.

- The counter bench found no operating point for its three dynamic counters with their detector loads. It now ramps its supplies from zero over the first 1 ns. The rerun at tt, slow and fast still counts every ratio right (see the design notes).
- A sweep deck of the ring bench stopped with a 1e-23 s step at its own end time. The ring bench now runs each transient half a step past the schedule's end, which leaves the read windows and waveforms as they were (see the design notes). The rerun at tt is in the table below.

| Ring bench row at tt | Before the change | After the change | Limit |
|---|---|---|---|
| Lowest frequency (GHz) | 1.6998 | 1.6998 | at most 2.3 |
| Highest frequency (GHz) | 4.5600 | 4.5600 | at least 3.3 |
| Smallest overlap of adjacent bands (%) | 13.544 | 13.544 | at least 3 |
| Start from the latched state at -40 C | oscillates | oscillates | oscillates |
| Frequency read again after a longer settle (%) | 0.00268 | 0.00268 | at most 0.1 |
| Swing at the 3.2 GHz preset (mV) | 272.41 | 272.41 | reported |
| Sweep time points | 35971 | 35976 | |
| CPU (s) | 537 | 523 | |

Both columns come from `signoff sim signoff/pll.toml ring --corner tt` on the schematic, before and after the change. The sweep decks' waveforms agree point for point up to the old end time, and every figure agrees to the digits printed.

## CPU time

CPU seconds of each bench on one thread, from the runs of the tables above, on a machine shared with other runs.

| Bench | Slow and cold (s) | Fast and hot (s) |
|---|---|---|
| divider chain | 45.6 | 42.3 |
| PFD and pump | 127.0 | 105.4 |
| counter | 31.8 | 33.2 |
| detector | 117.9 | 116.5 |
| buffer | 559.4 | 146.6 |
| ring | 867.6 | 574.5 |
| all | 1749.3 | 1018.5 |

The buffer's figures come from its later run with the two-stage buffer whose trim is drawn from the first stage's loads. Its 32-buffer trim deck took 534 s at the slow and cold crossing against 129 s at the fast and hot one. Its operating point there needed dynamic gmin stepping, and the tracking bench's two-buffer decks took their usual 4.5 s each at the same crossing (benches/handrun.py at each crossing, null_err_pct 0.016% at the slow and cold crossing and 0.032% at the fast and hot one). At the slow and cold crossing the first ring deck ran outside its schedule and was run again. The first runs, before the benches were mended, cost more. The ring bench at the slow and cold crossing failed after 1314 s, and at the fast and hot crossing it took 1503 s, because with the typical schedule guess every deck ran outside its schedule and was run again, some twice.
