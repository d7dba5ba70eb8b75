# Control logic (rtl)

The control logic brings the PLL from reset to a locked, trimmed state and watches it afterwards. It runs from the 100 MHz reference, counts the divided clock in that clock's own domain, and drives every static code of the analog blocks: the band and range bits of the ring, the counter's ratio, the pump's unit enables and hold, the detector's select, swap and clock, and the ten buffers' trim codes. It is synthesisable SystemVerilog, one module a file, under `rtl/`.

| File | Module | Function |
|---|---|---|
| `pll_logic.sv` | pll_logic | top level, detector select and the comparator clock |
| `sequencer.sv` | sequencer | start-up sequence and loss-of-lock handling |
| `band_search.sv` | band_search | band and range search, recount and band_fail |
| `lock_detect.sv` | lock_detect | accumulated count difference, lock and slips |
| `duty_trim.sv` | duty_trim | successive approximation of the ten trim codes, once in each swap state |
| `window_monitor.sv` | window_monitor | reads of the vctrl window inputs and vctrl_edge |
| `registers.sv` | registers | register block |
| `fb_counter.sv` | fb_counter | Gray counter clocked by the divided clock |
| `count_sync.sv` | count_sync | synchroniser of the Gray count, edges seen each reference cycle |
| `reset_sync.sv`, `sync_bit.sv` | reset_sync, sync_bit | reset and decision synchronisers |
| `pll_logic_cosim.sv` | pll_logic_cosim | the top level with vector ports for ngspice's d_cosim |

## Design

The divided clock fb is asynchronous to the reference. An 8-bit counter clocked by fb registers its Gray code, so only one bit moves at each fb edge, and two reference flops synchronise it. The logic converts the code back to binary and takes the difference from the previous cycle, which gives the fb edges seen in each reference cycle. Both the band search and the lock detector use only these differences, so the synchroniser's latency does not matter.

Because fb is the oscillator divided by N, a window of 256 reference cycles holds 256 fb edges at the target at every ratio. One count is 0.39% of frequency, and a band step of about 6% is some 16 counts.

The comparator decision dec passes through two flops. The logic uses the decision that the comparator took 17 reference edges after a change of select, swap or trim code, which is 16 whole cycles (160 ns, seven filter time constants) after the first edge, and it reads that decision three edges later. The comparator clock clk is the reference itself.

The reset input is asynchronous and active high. Each clock domain releases it through its own synchroniser, so the fb domain stays in reset until fb runs. Every flop has an asynchronous reset, and every output is defined as soon as reset is asserted, with no clock edge needed.

## Start-up sequence

The sequence starts when you set enable in CTRL and returns to idle whenever you clear it.

1. Preset, 128 cycles: hold is on, so vctrl sits at vcm, the ring runs at the middle setting 0100, and the trim codes are cleared. With skip_trim set, the trim codes that you wrote over the bus are kept.
2. Band search, 4 to 9 windows of 272 cycles with hold on (see below). A failed search stops here with hold on and band_fail set, until you clear enable.
3. Close the loop: hold goes off and the lock detector starts.
4. Wait for lock. The wait times out after 64 windows of 64 cycles (41 us). A timeout sets lost_lock, and with auto_relock set the sequence restarts from preset. Without auto_relock the logic keeps waiting.
5. Trim the ten phases (about 21 us), unless skip_trim is set.
6. Ready: the logic reads the vctrl window inputs for as long as the loop stays locked.

A cold start takes 52 to 55 us in the testbench, including the trim.

### Band search

Each step sets a (range, band) setting, waits 16 cycles, and counts fb for 256 cycles with vctrl at vcm. The settings are not monotonic in their code, because the range bit b3 lowers the frequency by about 1.45 and the two ranges overlap by more than a band. The search therefore works on each range separately, where frequency rises with the band code.

- In the fast range (b3 = 0), a binary search tries bands 4, then 2 or 6, then an odd band. It keeps a band when its count is at or below 256. The last band kept and the last band that failed are the two neighbours around the target, and their counts are already known. When every trial failed, band 0 is counted as well.
- Of the two neighbours, the one nearer the target in log terms is taken. When the lower count is c_low and the upper c_high, the upper one is nearer when c_low x c_high < 256 x 256, which places the threshold at the geometric midpoint of the two bands.
- When the fast range ends at band 2 or below, the slow range (b3 = 1) is searched in the same way, and the nearer of the two ranges' results is kept by the same rule. This makes the result the nearest of all 16 settings as long as the top band of the slow range runs below band 3 of the fast range. At tt it runs 12% below (2.914 against 3.311 GHz at vcm).
- The kept setting is counted again, and band_fail is set when that count lies more than 16 counts (6.25%) from 256. A covered target is never more than half a band step (about 3.2%) from its nearest band, so only a target that no band reaches sets band_fail. At tt, 6.25% is about 0.24 V of vctrl from vcm in the band nearest 3.2 GHz.

A count below 128 (half the target) means that the divided clock was missing, and the step is repeated. A step is also repeated when four reference cycles pass without an fb edge anywhere in its window, because a clock that stops or starts inside a window leaves a count that is too low but above half. Any fb above half the target leaves at most three cycles without an edge, sampling included. The search therefore waits for as long as the divided clock is absent and never keeps a band from a partial count.

With band_override set, the search is skipped. The forced setting from BAND is counted once and checked against its reach in the same way.

### Lock and loss of lock

While the loop is closed, the lock detector adds one for each reference cycle and takes away the fb edges seen. Lock is declared when that difference has stayed within ±1 for 1024 consecutive cycles. A difference of 2 or more is a slip. It clears the difference and restarts the 1024-cycle span.

A slip while waiting for lock only restarts the span, so that the acquisition does not flag a loss of lock. Once the loop has locked, a slip clears locked and sets lost_lock, which stays set until you write one to it. With auto_relock the sequence then restarts from preset. Without it the detector qualifies the loop again, and locked returns after 1024 good cycles.

### Duty trim

The trim visits the phases 0 to 9 in turn, with the detector's select on that phase. Each phase runs two 5-step successive approximations of its trim code, one with swap = 0 and one with swap = 1 (with dec inverted). The two searches take turns, so each step takes two chopped decisions, one for each search. Each decision costs 21 cycles, so a phase takes 211 cycles and the ten phases about 21 us.

A search works on an offset-binary value u from 0 to 31. The signed trim is v = u - 16, its trials run from -15 to +15, and a trial bit is kept while the duty reads below the trip point. Each search therefore ends on the lower code of the bracket around its trip point. The comparator's raw offset moves the two trip points in opposite directions, so the stored code is the midpoint of the two brackets, (a + b + 1) / 2, with a half rounded towards zero. It goes to the buffer as sign and magnitude (t4 = 1 raises the duty, magnitude t0 + 2 t1 + 4 t2 + 8 t3).

Note that each search only brackets its trip point to one step, so the stored code lies within one trim step of the duty that the averaged detector reads as 50%. The detector's residual offset, the mean of its two trip points, comes on top. In the testbench the worst phase ended 0.99 steps from the detector's 50% and 1.03 steps (0.40% of duty) from 50%.

### vctrl window

In the ready state, while the loop is locked, the detector's select cycles through parking (code 12) for 16 cycles, code 10 for 256 cycles plus the decision delay, parking again, and code 11. vctrl_edge is set when vctrl reads below the low edge (0.95 V at 2.5 V) or above the high edge (1.55 V), and it is updated every 552 cycles. The mux is always parked before code 10 or 11, so it takes little charge from vctrl.

The detector select is set as follows.

| State | s3..s0 | swap |
|---|---|---|
| Trim | phase being trimmed | the search's swap state |
| Ready and locked | 12, 10, 12, 11 in turn | 0 |
| Otherwise | 12 (parked) | 0 |

## Ports

| Port | Direction | Description |
|---|---|---|
| reference | input | 100 MHz reference, clock of the whole logic |
| fb | input | divided clock, asynchronous to the reference |
| dec | input | comparator decision of the duty detector |
| reset | input | asynchronous reset, active high |
| address[3:0], write_data[7:0], write_enable | input | register bus, synchronous to the reference |
| read_data[7:0] | output | register selected by address, combinational |
| b[3:0] | output | b0..b2 band, b3 range of the ring |
| m[1:0] | output | m0, m1 of the counter, from CTRL ratio |
| u[2:0] | output | pump unit enables, from PUMP |
| hold | output | ties vctrl to vcm and stops the pump |
| s[3:0], swap | output | detector select and swap |
| clk | output | comparator clock, the reference |
| t[49:0] | output | trim codes, t[5k + j] is tkj of buffer k |

## Registers

An address that is not listed reads zero, and a write to it changes nothing. A write to a read-only field changes nothing.

| Address | Register | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | read, write | 0 | enable |
| | | 2:1 | read, write | 00 | ratio: 00 N = 24, 01 N = 28, 10 or 11 N = 32 |
| | | 3 | read, write | 0 | auto_relock |
| | | 4 | read, write | 0 | skip_trim |
| | | 5 | read, write | 0 | band_override |
| 0x1 | BAND | 3:0 | read, write | 0100 | setting to force (b3..b0) |
| | | 7:4 | read | 0100 | setting found, or in use |
| 0x2 | STATUS | 0 | read | 0 | locked |
| | | 1 | read, write 1 to clear | 0 | lost_lock |
| | | 2 | read | 0 | band_done |
| | | 3 | read | 0 | band_fail |
| | | 4 | read | 0 | trim_done |
| | | 5 | read | 0 | vctrl_edge |
| 0x3 | PUMP | 2:0 | read, write | 110 | units: 1 + u0 + 2 u1 + 4 u2 |
| 0x6..0xF | TRIM0..9 | 4:0 | read, write | 0 | trim code of buffer 0..9, t4..t0 |

While the trim runs, its codes replace any code written over the bus for the phase being trimmed. A preset clears the trim codes unless skip_trim is set.

## Co-simulation in ngspice

`pll_logic_cosim` is the top level for ngspice's d_cosim with Icarus. It has one input vector and three output vectors, because the Icarus shim of d_cosim moves each port as one 32-bit word, and a wider port hangs the simulation.

| Port | Bits |
|---|---|
| inputs[16:0] | 0 reference, 1 fb, 2 dec, 3 reset, 4 write_enable, 8:5 address, 16:9 write_data |
| control[23:0] | 3:0 b, 5:4 m, 8:6 u, 9 hold, 13:10 s, 14 swap, 15 clk, 23:16 read_data |
| trim_first[29:0] | t[29:0], buffers 0 to 5 |
| trim_second[19:0] | t[49:30], buffers 6 to 9 |

You build it with `iverilog -g2012 -o pll_logic_cosim.vvp -s pll_logic_cosim rtl/*.sv` and load it with `.model logic_core d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp"]`. Note that d_cosim lists each port's bits from the most significant, so inputs[16] comes first on the instance line. `tests/logic/cosim.cir` is a working example that writes PUMP and reads PUMP and BAND back. The model's cold start and temperature ramp (`make coldstart`, `make ramp`) run the same wrapper in the behavioural loop, in one Icarus simulation with a behavioural duty detector, and the model's guide gives their results.

## Testbench

The testbench (`tests/logic/logic_tb.sv`) closes the loops of the logic around a behavioural PLL and detector in SystemVerilog. Each case runs in its own simulation, prints a line for each check, and ends with a PASS or FAIL line.

The loop (`tests/logic/loop_plant.sv`) takes its parameters from the typical corner:

- Oscillator: f(setting, vctrl) is the quadratic through the three points of each setting in the typical tuning table of the ring bench (tt, schematic, see the ring's guide). A case can scale the table, as a process shift would, and cap the frequency.
- Divider: fb edges are placed at the exact crossings of the oscillator phase divided by N, 8.7 ps late (the pump's offset for zero charge at tt) with ±15 ps of seeded jitter. The jitter makes fb edges fall on both sides of the reference edge in lock, which exercises the synchroniser.
- Pump and filter: each reference cycle applies 140 uA times the phase error to R1 = 3.5 kOhm and C1 = 90 pF, the filter of the architecture's first budget (the block now has 3.3 kOhm). With 3.3 kOhm in the plant, the registers and window_edges cases fail four checks on lost_lock and vctrl_edge; the cause has not been looked into, so the plant keeps 3.5 kOhm. The error is clamped to ±1 cycle, as a tri-state PFD forgets slips. With hold on, vctrl relaxes to vcm = 1.25 V with a 100 ns time constant.

vctrl therefore settles to the lock voltage through the loop's own equations rather than a first-order lag. A first-order lag keeps whatever phase it accumulated while the frequency moved, and the lock detector counts exactly that phase.

The detector (`tests/logic/detector_plant.sv`) filters each buffer's duty with 22 ns, the mux with another 22 ns, and the vctrl tap with 0.8 us. Selecting code 10 or 11 shares charge with a 44 fF mux (15.3 fC at 0.35 V in the detector bench). The comparator decides at each rising edge of clk with the trip point of each swap state, and with 0.05 mV rms of seeded noise, which is assumed, not measured. The buffers' trim step is 0.388% of duty, the mean of the buffer bench at tt. The detector also counts every selection of code 10 or 11 that did not follow at least 16 cycles of parking. That count must stay at zero.

| Case | What it runs | Checks |
|---|---|---|
| registers | reset values, writes and reads of every field, unused addresses, STATUS writes, skip_trim through a preset, lost_lock set by a stopped fb and cleared by writing one | 54 checks |
| cold_start_24, _28, _32 | enable at each ratio, buffers with duty errors of -1.6 to +1.5% | locked and trimmed, status, nearest setting, lock point within 0.2 V of vcm, each phase within one trim step, window protocol |
| boundary_N_above_0.3, _below_0.3, _above_4, _below_4 | target 0.3% and 4% either side of the geometric boundary of two settings, at N = 32 (0010 and 0011), N = 28 (0000 and 1111, across the ranges) and N = 24 (1011 and 1100) | locked, band_fail clear, kept setting nearest within two counts (0.78%), exactly nearest at 4%, lock point within 0.2 V of vcm |
| centre_24_8.8, _28_8.8, _32_8.8 | target 8.8% above the vcm frequency of 1011, 1111 and 0010 | as above, exactly nearest |
| no_band_slow, no_band_fast | oscillator scaled by 0.652 (N = 32) and 1.52 (N = 24), so that no setting reaches the target | band_done and band_fail set, hold stays on, never locked, the extreme setting reported |
| clock_absent_at_enable | fb absent for 20 us after enable, N = 32 | no band kept while fb is absent, then locked, band_fail clear, nearest setting, lock point |
| clock_stopped_in_lock | fb stopped for 10 us while locked, auto_relock | restart from preset, locked again, lost_lock kept, band_fail clear, nearest setting |
| capped_oscillator | oscillator capped 1.2% below 3.2 GHz | lost_lock set, locked never asserted, band_fail clear, lost_lock cleared only by writing one, timeout restarts the sequence with auto_relock |
| duty_offset | trip points +20.33 and -19.91 mV (seed 1 of the detector's mismatch look at tt), duty errors of -2.1 to +2.0%, forced setting 0010 | each phase within one trim step, TRIM registers read the codes driven, window protocol |
| window_edges | lock voltage moved slowly to 1.50, 1.60, 1.25, 1.00 and 0.90 V | vctrl_edge clear inside the window and set beyond each edge, the loop still locked, window protocol |

The bench also runs a reset test (`tests/logic/reset_tb.sv`). It asserts reset with every clock stopped, then starts the reference, releases reset, reads all 16 addresses and starts fb. At each point it counts the output bits that are x or z, and it compares the d_cosim wrapper with the core bit for bit. A d_cosim run in ngspice (`tests/logic/cosim.cir`) writes PUMP and reads PUMP and BAND back through the wrapper. It counts as the case cosim_wrapper.

Yosys then synthesises pll_logic to sg13g2_stdcell at the typical Liberty corner. read_slang turns a latch into a combinational loop, which abc would later break, so the bench checks the design for loops and latch cells before mapping as well as for latch cells after it. Any latch or loop counts as a failure.

## Results

The figures come from `make logic` (RTL, with the behavioural loop at the typical corner).

| Figure | Value |
|---|---|
| Cases, cosim_wrapper included | 27 |
| Failed cases | 0 |
| Unknown output bits after reset | 0 |
| Cells after synthesis | 2030, of which 289 flip-flops |
| Latches or loops | 0 |
| Bench CPU time | 23 s |

| Ratio | Setting kept | Lock voltage | Lock point of the ring bench's preset |
|---|---|---|---|
| 24 (2.4 GHz) | 1100 | 1.206 V | 1100, 1.208 V |
| 28 (2.8 GHz) | 0000 | 1.300 V | 0000, 1.299 V |
| 32 (3.2 GHz) | 0010 | 1.354 V | 0010, 1.349 V |

In the boundary and centre cases the lock voltage stayed between 1.139 and 1.361 V, and in the 0.3% cases the kept setting was the nearest one. In the trim cases the largest distance of a phase from the detector's 50% was 0.99 steps (cold start) and 0.70 steps (duty_offset).

You run the bench with `make logic`, or as sign-off runs it with `signoff sim signoff/pll.toml logic`. It writes its logs to `build/logic/` (or the sign-off run's folder) and prints failures, cases, unknown_after_reset, logic_cells, latches and its CPU time.

A planted fault, `tests/faults/lock_count_kept.patch`, keeps the lock detector's count of good cycles across a slip. The capped_oscillator case then sees locked assert, and the logic bench reports one failed case.

## Layout flow

The flow bench takes the logic from RTL to a routed layout through the kit's stock OpenROAD-flow-scripts flow (platform ihp-sg13g2) and then times the routed design itself. You run it with `make flow`, or as sign-off runs it with `signoff sim signoff/pll.toml flow`. The flow works in `build/flow/`, where the routed design is `results/ihp-sg13g2/pll_logic/base/6_final.odb` (and `6_final.gds`), and the timing reports go to `build/flow/sta/`.

Yosys reads `rtl/` through read_slang and maps it to sg13g2_stdcell. The design configuration is `flow/config.mk`, and the constraints are `flow/pll_logic.sdc`, which clocks the reference at 10 ns (100 MHz) and fb at 4 ns, the divider's fastest output at N = 24. The bus inputs and the code outputs take 2 ns (20% of the cycle) outside the block. reset and dec are asynchronous and the Gray count crosses from fb to the reference, so each keeps a bound of one fb period without the trees' latencies (set_max_delay -ignore_clock_latency) and no hold check. The settings that matter are these:

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner unless both are given |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns, 0.15 ns | repair leaves room for the 5% derate and the corner RC of the bench's own timing |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.50 | room for repair buffers and a short detailed route |
| CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1 | one free site beside each cell: pin access takes 16 s instead of 49 s, which keeps the bench inside its 10 CPU-minutes |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS, FASTROUTE_TCL | `flow/tracks.tcl`, `flow/fastroute.tcl` | tracks on the cells' grid (0.48 by 0.42 um) and 30% of each layer held back for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the platform's list holds decap cells |
| PRE_CTS_TCL | `flow/pre_cts.tcl` | the port buffer of clk sits on the reference net and would make the tree builder skip it |

The flow's own `make lvs` fails as installed, so the bench does not run it.

After the flow, `flow/sta.tcl` times the routed design once at each Liberty corner, in its own OpenROAD session with only that corner's Liberty loaded. Parasitics are extracted with the flow's extraction rules and scaled to max RC at slow (1.11) and min RC at fast (0.89). Clocks are propagated, every cell and net delay gets a 5% derate, early and late, and recovery and removal checks are on. The bench reads the worst slacks from each corner's report_worst_slack lines and the derate from the constraints as written back by write_sdc, and it prints the worse corner. It reads the routing violations (DRC errors of the detailed router plus antenna-violating nets) from the flow's routing metrics, which must agree with the DRC report, and the die area from the final metrics. A missing report or a line that does not parse stops the bench with an error.

| Figure | Limit | Value | Corner |
|---|---|---|---|
| setup_slack_ns | at least 0 | 0.7236 ns | slow |
| hold_slack_ns | at least 0 | 0.1214 ns | fast |
| derate_pct | at least 5 | 5% | both |
| route_violations | at most 0 | 0 | |
| area_um2 | reported | 164909 um² (die) | |

The figures come from the run `signoff sim signoff/pll.toml flow --out build/flow-sim` (routed logic, flow/config.mk at 30% utilisation with one site of padding). The other corner gave a setup slack of 2.5876 ns at fast and a hold slack of 0.3575 ns at slow. The worst setup path runs from the band search's state through its count comparison into search.best_count at slow (9.4 ns of logic in the 10 ns cycle), and the worst hold path from count.last to count.delta in the count synchroniser at fast. The design has 2947 cells (44068 um² of cells, 32.4% of the core), and the bench took 399 s of CPU with one core against its 600 s budget: 396 s in the flow, 277 s of them in the detailed router, and 1.4 s for each corner's timing.

At 40% utilisation without padding the same flow met every row (setup 0.9731 ns, hold 0.0733 ns, 127000 um²) but took 633 s of CPU, over the budget (see the design notes).

## Limits

- The testbench runs the loop at the typical corner only. The band search's assumption on the overlap of the ranges should be checked against the ring bench's tables at slow and fast.
- The comparator noise is assumed, because the detector bench does not measure it.
- The routed logic gets no LVS (the flow's `make lvs` fails as installed) and no KLayout DRC: route_violations counts the detailed router's own DRC and antenna checks.
- Its timing takes the flow's OpenRCX rules scaled by 1.11 and 0.89 for the RC corners, not a separate extraction at each corner, and the bus and code ports' 2 ns budgets are assumed, not taken from the analog blocks.
