Design review
=============

The plan was reviewed before any circuit was designed, and again later by reading the plan against the
specification. Each finding below was worked as a concrete case. The table gives the case, its severity, the fix
taken into the plan, and the test or run that covers it. Where that test does not exist yet, the last column says
so and the finding has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The replica holds I x R, so the stage delay follows R x C. The slow corner slows the ring by about 1.24 and
       the fast corner speeds it by about 0.81, so eight bands alone cannot hold 2.3 to 3.3 GHz at every corner.
     - serious
     - Range bit b3 switches a cap_cmim onto every ring node. The typical range is 1.8 to 4.2 GHz over both
       ranges, sized from the measured corner spread.
     - Ring bench at tt, slow and fast in every sign-off run (rows fmin, fmax, band_overlap).
   * - R2
     - The crossed secondary wrap is positive feedback at DC with gain A(2s - 1). An undegenerated stage at -40 C
       latches once s passes 0.57.
     - serious
     - Degenerated pairs (A about 3 at -40 C), and no setting pushes A(2s - 1) past 0.7.
     - Ring bench: band 7 of the fast range starts from the latched state at -40 C with vctrl at the pump's upper
       limit (row latch_start).
   * - R3
     - During the band search the ring runs anywhere in its range, up to about 5.2 GHz at the fast corner. A
       divider that stops toggling returns a wrong count and the search keeps a wrong band.
     - serious
     - The first divider toggles from 1.0 to 5.2 GHz, the second to 2.6 GHz, the converter and counter to 1.3 GHz.
     - Divider-chain bench over 1.0 to 5.2 GHz at every corner (rows divider_top, divider_bottom).
   * - R4
     - Keeping the highest band whose count is not above the target rounds down by a whole band, so the loop can
       settle at the window edge or rail.
     - serious
     - The search keeps the band nearest the target, counts it again and sets band_fail outside its reach.
     - Logic bench: targets 0.3% and 4% either side of a band boundary and 8.8% above a band centre at each
       ratio, and two searches that find no band (row logic_bench).
   * - R5
     - Calibrated at -40 C near a band edge, the loop leaves the window when the die heats to 125 C.
     - serious
     - Nearest-band search, a band span of the step plus twice the drift plus 4%, and two detector inputs that
       flag vctrl at the window edges (vctrl_edge).
     - Detector window inputs: dutydet bench (row detector_window). The logic's reads of them: logic bench case
       window_edges. Model temperature ramp: `make ramp`, which fails at tt: on the extracted ring vctrl leaves 0.95 to 1.55 V
       at 13.0 C, because the ring drifts 13.8% over temperature (pending, design notes).
   * - R6
     - A ring 1.25% short of the target counts 63 or 64 in every 64-cycle window, so lock is declared while it
       slips.
     - serious
     - Lock needs the accumulated count difference within 1 over 1024 cycles; a difference of 2 sets lost_lock.
     - Logic bench case capped_oscillator (row logic_bench).
   * - R7
     - A divided clock absent at enable gives zero counts, band 7, band_fail, and a loop that never locks.
     - serious
     - A count below half the target repeats the step; the lock wait times out and restarts with auto-relock.
     - Logic bench cases clock_absent_at_enable and clock_stopped_in_lock (row logic_bench).
   * - R8
     - One 10% area factor per npn13G2 instance gives 0.84 ps sigma per spacing at 300 mV swing.
     - serious
     - 400 mV ring swing, two or more instances per input transistor, dummy tap-buffer loads.
     - Spacing bench with ten seeds on the schematic before layout: at tt 0.74 to 1.48 ps, at slow 0.89 to
       3.10 ps. On the extracted ring and replica: at tt 0.63 to 1.96 ps in the sign-off run of cae5c1d (row phase_spacing);
       at slow 0.78 to 3.17 ps, and seed 5 misses by 0.17 ps at about 190 mV of swing (``make spacing-slow``;
       unmet, pending).
   * - R9
     - A chopper on vdda steers only tails, so the selected pair's offset (about 2% of duty) is never removed.
     - serious
     - Each buffer output has its own low-pass; sg13_hv switches select and swap DC levels ahead of one chopped
       comparator.
     - Dutydet bench at every corner (row detector_residual). Duty bench with four mismatch samples at tt, slow
       and fast in every sign-off run (rows duty_trimmed, duty_untrimmed, trip_steps).
   * - R10
     - The serial trim through the shared detector needs about 67 CPU-minutes a sample.
     - serious
     - The duty bench trims in parallel and adds the comparator's residual; the serial trim runs in the model,
       the logic bench and one recorded run.
     - Duty bench in every sign-off run, one held-code run a search step, each decision on the buffer's mean in mV
       against the trip point in mV. ``make duty-serial`` runs the serial trim of buffer 0 once at tt with
       mismatch seed 1 (rtl/duty_trim.sv through d_cosim, the detector and the buffer on transistors, an ideal
       3.2 GHz source for the ring) and fails unless each of its two searches and its stored code lie within one
       step of the parallel search's on a code sweep of the same deck. Its run at revision 4d0037a passed, with
       searches ending on +1 and 0 against +1 and +1 and both storing +1, in 42 CPU-minutes (duty trim bench
       guide, Serial trim results).
   * - R11
     - 2.5 us at 3.2 GHz is about 25 CPU-minutes, and a fault caught by the lock row adds 75 more.
     - serious
     - The loop starts near lock with a 300 ps error, steps the reference by 300 ps at 1.0 us and ends at
       2.0 us. No planted fault reruns the loop bench.
     - The whole transistor deck costs 8.5 to 10 CPU-seconds a nanosecond at tt, so the 2 us run alone would
       take about 5 CPU-hours. The loop bench therefore makes the specification's two runs: a 2 us settling run
       with the oscillator and dividers fitted at the corner, and ten reference cycles on transistors alone
       (rows loop_count, loop_correction). It prints its CPU time (row loop_cpu), and CI prints every bench's.
       `make loop-long` runs the settling run at tt 0.5 us past its settled end. In its run on the schematic the
       run settled at 2.62 us and went on to 3.12 us, and the hold error moved by 0.82 ps (14.41 to 13.59 ps)
       and the static error by 0.41 ps (13.86 to 13.45 ps), both within 2 ps, in 678 CPU-seconds.
   * - R12
     - A 0.1% fit error between model and transistor oscillator already moves a preset-start comparison by 20%.
     - serious
     - Both runs lock first, then a 300 ps reference step follows; errors are referred to their own mean.
     - Loop bench: the settling scenario is compared again with the model's oscillator detuned by 0.3%, and
       the change of its step_err_pct is row model_detune (within 2 points). The ten-cycle scenario of P4 starts
       at the release and follows the detuning by design, so it is printed but not judged by this row.
   * - R13
     - The kit flip-flops make a 0.3 to 0.42 ns reset overlap, so 5% pump mismatch gives over 20 ps static error.
     - serious
     - The pump matches UP and DN within 2% over the window, ref and fb pass identical kit buffers, and the
       static error is budgeted from the measured overlap.
     - PFD bench at every corner with the pump as load (rows reset_overlap, pump_match), and the loop bench's
       static_err_ps (row static_phase_error).
   * - R14
     - Pump current proportional to N moves the crossover from 2.2 to 1.66 MHz across the ratios.
     - minor
     - 7 pump units at every ratio.
     - The loop bench runs 7 units. The model bench prints the bandwidth at each ratio in the band that the
       search keeps and their spread (row bandwidth_ratios, within 5%). It misses at slow (20.6%) and tt (6.0%),
       where the top band's gain is a smaller fraction of its frequency than the lower bands' and the ratios lock
       at different points of their bands. `make ratio-study` tried whole pump units for each ratio, the best
       band choice and half units set from a counted gain on the CI fits, and each misses at slow (pending).
   * - S1
     - Two chopped decisions a step follow the comparator's raw offset whenever it exceeds the duty error: with
       10 mV of offset and +8 mV of error, the direct decision sees +18 mV and the swapped one +2 mV, so the
       search ends near the offset, 1.7% of duty, and chopping removes nothing. A duty bench that trims in
       parallel and adds the comparator's residual from a separate deck hides it.
     - serious
     - The trim runs its 5-step search once in each swap state and stores the mean of the two codes. The duty
       bench applies the comparator's raw offset inside that search.
     - Dutydet bench reports the raw offset and the residual after averaging both swap states. The logic bench
       trims with a raw offset of 20 mV in each swap state (case duty_offset, row logic_bench). The duty bench
       applies each sample's raw trip points inside both searches in every sign-off run (rows duty_trimmed and
       trip_steps).
   * - S2
     - A static error read while the phase error still moves reports the settling tail, not the loop's offset.
     - serious
     - The static error is the mean over the last 20 cycles of a run whose slope there is under 0.1 ps a cycle.
     - Loop bench (rows loop_settled_before_step, loop_settled_at_end), as for L4 and P2.
   * - S3
     - A preset that clears the trims also clears codes written over the bus, so a part trimmed at test loses
       them at every relock.
     - minor
     - skip_trim keeps the bus trim codes through preset; without it, preset clears them.
     - Logic bench, case registers ("skip_trim keeps the bus trim codes through preset", "preset clears the trim
       codes"; row logic_bench).
   * - S4
     - Selecting a window input straight after a phase code shares the mux's charge with vctrl and kicks the
       locked loop.
     - serious
     - The logic parks the detector's mux at vcm (codes 12 to 15) for 16 cycles before it reads code 10 or 11.
     - Logic bench: the detector plant counts every window read that did not follow 16 cycles of parking, and
       the cases cold_start, duty_offset and window_edges check that the count is zero (row logic_bench). The
       detector bench prints the charge that vctrl gives to the mux after parking (figure vctrl_charge_fc).
   * - L1
     - The top level adds 5 fF on every ring node and takes vcm = vdda / 2 from the pump, while the ring bench and
       the loop's fit had neither, so the whole deck ran 1.5 to 3.6% below the fitted frequency at the preset.
     - serious
     - The ring, its buffers, tap buffers, divider input copies and the wiring between them are one netlist
       (spice/oscillator.spice) that the top level and every ring-based bench include, and every bench takes vcm
       as vdd / 2. The window is vcm ± 0.4 V at every corner.
     - Ring bench at three corners on that netlist (rows fmin, fmax, band_overlap). The loop bench's ten cycles on
       transistors read the ring at the preset against the bench's own fit (row loop_fit, within 0.3%).
   * - L2
     - Frequency read over about two periods made the gain from neighbouring points uncertain by up to 15%.
     - serious
     - Every ring measurement reads at least eight periods after a fixed settling, and the loop bench sets its
       own preset from its own fit.
     - Ring bench: the same point read with two schedules (row schedule_diff, within 0.1%). Loop bench:
       preset_vctrl_v from its own fit, refined on the ring to within 0.05% of 3.2 GHz.
   * - L3
     - After the release the settling run's error swung from +351 ps to -1.2 ns while vctrl jumped 90 mV.
     - serious
     - The cause was the pump's dump node, which rode to the rail while DN stayed set through the 250 ns wait
       before the release. The run now holds the pump's nodes at its operating point until the release.
     - Loop bench prints the largest error of the opposite sign after the release and the time to stay within
       20 ps (rows loop_release_overshoot, loop_release_within); the model's settling scenario follows the same
       trajectory (row model_agreement).
   * - L4, P2
     - The reference step came while the error still moved 3 ps a cycle, and the static error mixed the tail of
       the step with the offset.
     - serious
     - The step comes only once the error's slope over 20 cycles has stayed under 0.1 ps a cycle, the run ends
       once the same holds, and a run not settled by 4 us fails.
     - Loop bench (rows loop_settled_before_step, loop_settled_at_end); `make loop-long` runs 0.5 us past the
       settled end and compares the hold and static errors (design review R11).
   * - L5
     - The lock plot and the loop's guide described an older run.
     - minor
     - `make lock-plot` draws the plot from the settling run that sign-off ran, and the guide describes the
       present bench.
     - Reading doc/plots/lock_transient.png and the loop's guide against the sign-off run.
   * - L6
     - The ring swings 200 to 290 mV in oscillation, not the 400 mV of the replica at DC.
     - serious
     - The budgets use the swing measured at the operating point.
     - Ring bench prints the swing at the 3.2 GHz point (row ring_swing). The jitter budget in the model bench sizes
       its charge kicks from the swing at that point and checks it against the swing of its own kick run.
   * - L7, P1
     - The benches outgrew CI: the ring bench took 25.6 CPU-minutes a corner and the settling run 24.6.
     - serious
     - Kit MOS unit sources are one device with w and ng; the ring bench reads the window ends and centre in
       decks that start the ring once; the settling run's step grows to 0.2 ns between edges; no bench runs
       simulations in parallel.
     - .ci/run prints each bench's CPU time against its budget and the CPU time of the whole of CI; a bench over
       its budget stands in signoff/pending. The clean-clone CI run of c6c479f took 210.8 CPU-minutes, planted
       faults included.
   * - L8
     - The ring made its own 1.2 V for the band inverters from an rppd divider on vdda.
     - minor
     - vddl is a port of the ring.
     - The ring netlist's ports (make build).
   * - L9
     - With a slower reference edge from a higher source impedance the static error was 38 ps, because the
       detector's input buffer delay grew with the input slew.
     - serious
     - Both detector inputs pass the same input stage, whose low switching point cancels most of the slow edge's
       delay. The detector's guide states the reference edge that the IP accepts, and the loop bench's
       reference lies inside it.
     - PFD bench sweeps the reference edge over the stated range at every corner (rows detector_edge_spread,
       detector_path_skew).
   * - P3
     - The temperature ramp of R5 cannot run on an oscillator fitted at one temperature.
     - serious
     - The model's oscillator takes fits at -40 C and 125 C and interpolates from an input that the bench ramps.
     - `make ramp` (model run of design review R5), recorded in the README.
   * - P4
     - The settling run shares the model's oscillator fit, so an error in the fit cancels in the agreement
       figure.
     - serious
     - The model also runs the ten transistor cycles from the same release vctrl and error, with its oscillator
       at the frequency that the transistor deck shows, and step_err_pct is the larger difference.
     - Loop bench (row model_agreement), with both differences printed.
   * - P5
     - The duty bench cannot settle the detector's filters within its budget.
     - serious
     - Each code is found from the buffer's crossings, with the comparator's offset applied inside the search.
     - Duty bench in every sign-off run (doc/blocks/duty.md): each read is a run with the codes held from time
       zero, and each decision reads the whole-period mean that the filter settles to (design review U5).
   * - T1, T5
     - The ring falls 12.1% from -40 to 125 C at a fixed setting and vctrl, so a calibration at one end of the
       temperature range loses the control window at the other.
     - serious
     - Loads of rppd in series with rhigh, with the replica's resistor built the same way, hold the drift at a
       fixed setting within 2.5% over -40 to 125 C in both ranges; a smaller band step is the next means.
     - Not built yet: the ring bench has no drift_pct row, and `make ramp` runs one direction only (extracted
       ring: 13.8% drift, vctrl leaves the window at 13.0 C). Pending (review_T1, review_R5).
   * - T2, T6
     - The static error (13.9 / 5.7 / 10.0 ps) has no budget of its parts, and the hold switch's leakage changes
       sign with the lock vctrl.
     - serious
     - A signed budget of the static error at each corner's lock vctrl, a T-switch for the hold switch, matched
       UP and DN paths, at most 10 ps at every corner.
     - Not built yet: the budget, the T-switch, the 10 ps stretch row and the settling runs at slow near
       vcm - 0.3 V and vcm + 0.3 V. Pending (review_T2).
   * - T3, T7
     - The remaining benches and faults barely fit 240 CPU-minutes, and two cores cannot pack them.
     - serious
     - Every bench within its share of the architecture's table, 240 CPU-minutes the ceiling and 210 the aim.
     - .ci/run prints each bench's CPU time and the whole (benches/cputime.py).
   * - T4
     - The bench code imports itself through sys.path edits, and two modules are named loop.py.
     - minor
     - One importable package for what benches and the model share; thin commands with no sys.path edits.
     - Not built yet. Pending (review_T4).
   * - T8
     - The tails would follow the new load mix while other swings and the degeneration stay rppd.
     - serious
     - Every resistor whose drop follows a tail current takes the same rppd and rhigh mix, or its block a bias
       of its own.
     - Not built yet, with T1. Pending (review_T1).
   * - U1
     - The buffer drew its trim current from one output, so each step moved the detector's filtered mean by 7.2
       to 8.5 mV while the duty moved by only 0.47 to 0.76%, and a search on the mean left half or more of each
       phase's error (1.46% at slow, seed 4). The duty bench converted the trip point to duty through the swing
       and did not see it.
     - serious
     - The buffer is two CML stages: the trim acts on the first stage, and a limiting output stage drives the
       selector and the detector, so the mean of outp - outn follows the crossings alone. The duty bench decides
       on the whole-period mean of outp - outn in mV against the trip point in mV of the same sample.
     - Buffer tracking bench at tt, slow and fast (row duty_tracking). Duty bench in every sign-off run (rows
       duty_trimmed, duty_trimmed_stretch, duty_untrimmed). ``make duty-serial``: each of the serial trim's two
       searches within one step of the bench's search for the same buffer and sample; met at tt, seed 1 (duty
       guide).
   * - U2
     - The specification's duty row was not judged in CI, because a sample was measured at 5 to 8 CPU-minutes
       on a busy machine.
     - serious
     - The duty bench is in ``signoff/pll.toml`` with four samples at tt, slow and fast.
     - Rows duty_trimmed, duty_trimmed_stretch and duty_untrimmed in every sign-off run.
   * - U3
     - CI's wall time follows the loop bench at its slowest corner and the filter fault's model-bench reruns,
       not the CPU sum, and a busy machine doubles the CPU of the same deck.
     - serious
     - The whole CI is held at 60 minutes on 8 cores and under 240 CPU-minutes, and each bench's figure in the
       architecture is a design guide.
     - ``.ci/run`` prints each bench's CPU time, the whole CPU and the wall time (``benches/cputime.py``).
   * - U4
     - A limiting sense stage after the filters' inputs would trim its own offset into the output, because the
       swap chops only what follows it.
     - serious
     - No sense stage: the trim sits ahead of the limiting output stage, whose offset is a real duty error that
       the trim removes. Every stage of the detector sits after the swap.
     - Duty bench at slow under mismatch (row duty_trimmed); detector bench (row detector_residual).
   * - U5
     - A code run that reads the filter's node while the filter starts from its static value reads about one
       trim step off.
     - minor
     - The code runs leave the detector out and read the whole-period mean of the buffer output, the level that
       the filter settles to.
     - ``make duty-filters``: the decisions of one sample against runs whose filters are preset and held (duty
       guide). At tt, seed 1, 18 of 20 decisions agree; the two that differ lie within 0.13 mV of the trip
       point, inside the outputs' thermal drift of up to 0.63 mV after the start. Pending (review_U5).
   * - U6
     - One trim at start-up leaves a Vbe-driven duty error that grows 1.71 times from -40 to 125 C.
     - serious
     - A tracking mode (track_en) keeps stepping each swap state's code toward its own null after trim_done.
     - Not built yet. Pending (review_U6).
   * - U7
     - The trim step is a whole step of quantisation in the stored mean of two searches.
     - minor
     - The duty budget carries a whole step at the slowest corner.
     - Duty bench (rows duty_trimmed and duty_trimmed_stretch); the buffer bench prints the step at each corner.
   * - U8
     - The comparator samples the same point of the filter's ripple at every decision, because the ring is
       locked to its clock.
     - minor
     - The ripple at the sampling instants is held under 0.05% of duty at 2.4 GHz.
     - Detector bench (row detector_ripple).
   * - U9
     - With the mean following the duty, a trim step moves it by only 2 to 3 mV, so a 20 mV comparator offset is
       7 or more steps, and a search can end at the end of its range unflagged.
     - minor
     - The comparator's raw offset stays within five steps at the smallest step under mismatch; the logic flags
       a saturated search (trim_sat).
     - Duty bench (row trip_steps). The trim_sat flag is not built yet. Pending (review_U6).
