# Loop bench: the whole transistor deck cannot run 2 us in 15 CPU-minutes

Cause: the whole loop on transistors holds about 1300 kit devices (940 MOS with PSP, 230 npn13G2 with VBIC, 170
rppd) plus the ten selector loads. Each Newton iteration evaluates every device, about 10 us each, so an iteration
costs 11 to 15 ms, and the bench takes about 4.1 iterations for every time point at the 6.25 ps step (maxstep
1/(50 x 3.2 GHz)). That is 8.5 to 10 CPU-seconds for every nanosecond, so the 2 us run with its 25 ns first run
needs about 17000 to 20000 CPU-seconds (4.7 to 5.5 hours) at tt against 900 s. KLU instead of the default solver
saves only 11% (13.8 against 15.4 ms an iteration over the same 4 ns), because the device models, not the matrix,
take the time.

The cost grows with each block as follows (CPU-seconds a nanosecond at tt on a loaded machine, from the first runs
of each swap stage and 12 ns runs with one block group added):

| Blocks on transistors | s/ns | Share |
|---|---|---|
| none (behavioural loop, bench inverters, selector loads) | 0.34 | 4% |
| ring, replica | +1.5 | 17% |
| 10 buf, 5 tapbuf, 4 divload | +2.35 | 27% |
| 2 div2, cml2cmos, tspc | +1.0 | 11% |
| pfd, cp, lf | +1.3 to 2.4 | 20% |
| dutydet (static during the run) | +0.8 | 9% |

The output buffers are the largest single group: each carries 16 separate tail-unit transistors, 4 trim and 3 sign
devices, 24 MOS in all, so the ten buffers hold 240 MOS. Merging each buffer's tail units into one device of ng=16
would save about 8% of the deck and leave its currents unchanged. Nothing within the rules brings the 2 us run near
15 minutes; the split that the specification allows (a settling run with the behavioural oscillator and dividers,
and ten reference cycles on transistors started in lock, about 100 ns or 15 CPU-minutes) is the way to meet the row.

Runs: run folder s1, s2, s3, s5 (first runs, loop_pre), c_s3, c_duty, c_pump (12 ns), klu (4 ns).

## Preset search in fewer decks

A preset search that reads each setting at the window ends and centre in one deck, starting from the setting that
the ring bench's first guesses put nearest 3.2 GHz, was tried at tt (`signoff sim signoff/pll.toml loop --corner tt`,
extracted ring and replica, against the same bench at commit 67a042d). The guess put 0011 first, so the search read
0011 and 0010 at three points each (27.2 and 29.0 s) and refined twice (12.8 and 12.5 s), 81.5 CPU-seconds against
85.3 s for the five decks of the search at 67a042d (16.1, 15.4, 24.4, 14.0 and 15.4 s). The preset vctrl stayed at
1.3459 V, but the centre read inside a deck moved fit_kvco_ghz_per_v by -0.1%, and the settling run's hold_err_ps and
static_err_ps by +1.3 and +1.2 ps (14.31 to 15.63 and 13.80 to 14.99 ps). It saved 4 s and moved figures, so it was
not kept. The search takes 80 to 90 of the bench's 1160 to 1390 CPU-seconds at tt, and the settling run (578 s) and
the ten transistor cycles (686 s) take the rest.

Runs: loop bench at tt at commit 67a042d and with the search above (figures above).

## Cuts of the loop bench's CPU time

The loop bench took 1559 s (tt), 1567 s (slow) and 1815 s (fast) of CPU in the clean-clone CI of cae5c1d against
its budget of 24 CPU-minutes (1440 s). Four cuts were kept.

| Cut | Part | Effect on the work |
|---|---|---|
| KLU solver (`.options klu`, `option klu` before the ring decks' transient) | settling run, ten cycles, ring decks of the preset search | same iterations and time points as the default solver; back to back on the same decks, 20% less CPU on 100 ns of the settling deck (43.8 against 54.9 s), 15% less on 3 ns of the whole deck (26.6 against 31.2 s) and 35% less on one ring deck (27.7 against 42.6 s); the ring deck's frequency moved by 7e-9 |
| the settling rule checked at every edge, advancing only by the cycles that it still needs | settling run | the step and the end come at the first edge where the rule holds, where the checks every ten cycles ran up to nine cycles past it each time; 40041 against 42697 time points at tt |
| the ten-cycle run ends 1 ns after its tenth reference cycle | ten cycles | 2 ns less of the whole deck, the feedback edge that closes the tenth cycle still inside the run |
| the preset search starts at the setting that the ring bench's first guesses put nearest the target | preset search | at tt the same first setting as before (0011); at slow and fast the fixed start at 0011 was two or more settings away, so one or more centre decks fewer are expected there |

The settling deck also lost the two code inverters of the counter's ratio bits, which drive nothing in that deck.

A release 6 ns after the start instead of 12 ns (arming on the first feedback edge after 6 ns) was tried and not kept.
At tt the reference then came at 17.7 ns instead of 27.7 ns, which saved 10 ns of the whole deck, but vctrl moved
-0.27 mV after the first pump pulse against a +281 ps error, so correction_ok read 0, and cycles_step_err_pct rose from
12.0 to 19.2.

Under load the CPU time of the same deck varies by 20 to 55% (the model decks, which did not change, took 71.9 s in
the first run and 111.6 s in the second), so the runs below are compared part by part, and the time points show the
work itself. The load average over the runs was 7 to 10 on 8 cores.

| Part | base_tt | cut_tt | cut2_tt |
|---|---|---|---|
