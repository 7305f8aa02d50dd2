# Controller layout

The controller jinrel_ctrl is synthesised, placed and routed by the stock OpenROAD flow scripts of this machine ($FLOW_HOME, platform asap7) with the kit's RVT standard cells. The project keeps only its own settings, constraints and two Tcl files under flow/. The flow bench, benches/flow.py, runs the whole flow in its run folder and then times the routed layout with extracted parasitics, one cell corner at a time.

| File | Contents |
|---|---|
| flow/config.mk | design configuration for the flow's Makefile |
| flow/jinrel_ctrl.sdc | clocks, port budgets and crossing bounds, in ps and fF |
| flow/post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| flow/report.tcl | timing or power report of the routed layout, one corner a session |
| benches/flow.py | the command bench `flow` of signoff/flow.toml |
| tests/test_flow.py, tests/cases/flow_* | tests of the bench's parsers and their report excerpts |
| tests/faults/flow_period.patch | planted fault, the reference period off by ten |

## Flow settings

The RTL is read by Yosys through read_slang (SYNTH_HDL_FRONTEND = slang) and flattened. Synthesis maps to the slow library (CORNER = WC), because the flow's default for ASAP7 is the fast one. Placement, tree and routing repairs see both corners (CORNERS = slow fast, with the platform's WC and BC NLDM libraries).

| Variable | Value | Reason |
|---|---|---|
| ABC_AREA | 1 | area mapping, 2860 cells against 2889, and a shorter route |
| CORE_UTILIZATION | 30 % | a small square core with room for the cell padding |
| CORE_MARGIN | 2 µm | keeps the cells clear of the pins at the die's edge |
| PLACE_DENSITY | 0.45 | spreads the cells to ease M1 and M2 |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1 | one site on each side cut the pin access from 42 to 12 CPU seconds |
| HOLD_SLACK_MARGIN | 30 ps | room for the 5 % derate, which the flow's own repair does not apply |
| SETUP_SLACK_MARGIN | 20 ps | |
| SKIP_CTS_REPAIR_TIMING | 1 | repair is done by flow/post_cts.tcl instead |
| POST_CTS_TCL | flow/post_cts.tcl | sets ::clock_tree_built, reads the SDC again, repair_timing_helper, detailed_placement |
| JINREL_SDC | the SDC's path | the flow unsets SDC_FILE before the tree stage |
| SKIP_LAST_GASP | 1 | |
| TNS_END_PERCENT | 0 | setup repair follows the worst endpoint alone, which keeps a broken constraint from costing minutes of repair (see Planted fault) |
| NUM_CORES | 2 | the same layout and about the same CPU time as one thread, in 40 % less wall time |

The flow's power grid (M1, M2, M5 and M6), tap cells, pin placer (M4 and M5) and routing layers (M2 to M7) are left at the platform's defaults.

## Clocks

The reference clock clk_ref has a period of 4000 ps. The divided clock clk_div is constrained at 800 ps, the fastest rate that the search can leave running. The architecture's figure for clk_div (at most 1.5 ns) is exceeded at ff_cold, so the band table sets the period.

The band search holds tap 8 (0.51 VDD) and visits band 8 first, then bands down to 1 or up to 15 in binary steps, and counts band 0 in a fifth step when every count was slow. A reference above what the bands reach therefore drives the search to band 0. The level search then counts at taps 0 and 15 (0.3 and 0.7 VDD) of that band. When the count is still low at tap 15 of band 0, the sequencer stops in FAIL with hold high, so band 0 at 0.7 VDD runs for as long as the fault lasts. The overrides reach the same codes and no faster ones. The fastest entry of the osc bench's band table at ff_cold is band 0 at 0.7 VDD, 7.4515 GHz (`signoff sim signoff/jinrel.toml osc --corner ff_cold` at commit 9d39db8, schematic). Divided by the smallest N, 6, this is 1.242 GHz, a period of 805 ps, which the SDC rounds down to 800 ps.

The table stops at 0.7 VDD. With hold low the loop can pull vc higher, but only while it follows a reference that has left the bands' reach. The window comparator flags it at about 0.75 VDD, and lock is lost at the end of the first 64-cycle window that the flag fills. That excursion is not covered by the constraint. Scratch runs of the oscillator with its dividers at ff_cold reached 7.86 GHz in band 0 with vc at VDD (doc/logic_cells.md), which would give 763 ps at N = 6. The controller's logic at ff_cold is at the fast corner, where the clk_div paths have over 400 ps of setup slack (run below), so the slow-corner period of 800 ps is the binding one.

Both clocks carry 20 ps of setup and 10 ps of hold uncertainty. The SDC sets propagated clocks once the tree is built.

## Port budgets

Every input is driven by BUFx2_ASAP7_75t_R and every output carries 2 fF.

| Ports | Clock | Maximum | Minimum |
|---|---|---|---|
| reg_we, reg_addr, reg_wdata (input) | clk_ref | 2000 ps (50 %) | 400 ps (10 %) |
| reg_rdata (output) | clk_ref | 1000 ps (25 %) | 0 |
| therm, level, hold, s0, s1, out_of_range (output) | clk_ref | 1000 ps (25 %) | 0 |
| locked, ref_absent (output) | clk_div | 200 ps (25 %) | 0 |
| vc_hi, vc_lo, en (input) | clk_ref, and clk_div for en | 0 | 0 |

reg_rdata is combinational from reg_addr, so that path has the 1000 ps left between the two budgets. The zero delays on the asynchronous inputs only give OpenSTA a start point, and the bounds below replace them.

## Crossings

Every crossing and asynchronous input except the phase samplers is bounded by a set_max_delay with -ignore_clock_latency, and its hold check is removed with set_false_path -hold. No clock groups are used, so a crossing that the SDC does not name is timed as a synchronous path and shows up. The netlist is flat, so the SDC names leaf pins of the first synchroniser stages (lockdet.gray_sync.meta*/D and so on) and ports.

| From | To | Bound | Why |
|---|---|---|---|
| clk_div (Gray count) | lockdet.gray_sync.meta*/D | 800 ps | one clk_div period, so a sample sees at most one changing bit |
| clk_div (locked, ref_absent) | lockdet.status_sync.meta*/D | 800 ps | level signals into two-flop synchronisers |
| clk_div (ref_absent) | seq_reset.*/RESETN | 800 ps | asynchronous assertion of the sequencer reset |
| clk_ref (reference/8 toggle, lock state) | lockdet.div_sync.meta*/D | 4000 ps | one clk_ref period |
| vc_hi, vc_lo | lockdet.window_sync.meta*/D | 4000 ps | one period of the capturing clock |
| en | ref_reset, seq_reset and div_reset RESETN pins | 800 ps | reaches reset synchronisers in both domains |
| clk_ref (lock state, pair_kept) | lockdet.locked$*/RESETN | 800 ps | asynchronous clear of the locked flop, released only as lock_state rises while its D is low, so removal is not checked |
| clk_div (div_toggle) | lockdet.rise_sample*/D, lockdet.fall_sample*/D | −100 to +100 ps | set_max_delay and set_min_delay with the clock latency kept, so the toggle's delay from the clk_div pin stays within 100 ps of the clk_ref tree's latency at each sampler |

The last bound sets the guard band of the phase monitor, which the controller reference derives from the samplers' slacks.

Synthesis merges the top bit of the Gray count with the top bit of the binary count, so gray_sync.meta[11] is fed by lockdet.div_binary[11]. The bound is written from the clock to the first-stage pins, so it covers that flop too.

## Bench

benches/flow.py runs `make finish` of the flow with flow/config.mk, with WORK_HOME in $SIGNOFF_DIR, so nothing is written in the repository or in $FLOW_HOME. It then reads:

- the detailed router's log (5_2_route.log), whose last violation count after `Complete detail routing` must equal the number of entries in its final report (5_route_drc.rpt);
- one openroad session for each of the slow and fast corners, which loads that corner's libraries alone, the routed database 6_final.odb, the SDC with ::clock_tree_built set, and the OpenRCX parasitics 6_final.spef that the flow wrote. It applies a 5 % derate (early 0.95, late 1.05, on cells and nets), requires check_setup to print nothing and takes the worst setup and hold slack, recovery and the bounds above included;
- one session at the typical corner for power and area.

Each timing session also prints the worst setup and hold path into each phase sampler in full, for the guard band.

The flow's make, each library list (read from the flow's print target) and each session must exit with 0, and each report must contain every line that the parser expects, or the bench stops with a message and exit code 1. It copies 6_final.odb, 6_final.gds and 6_final.def into its run folder.

| Figure | Meaning |
|---|---|
| route_violations | the detailed router's violation count on the routed design |
| slack_slow_ns, slack_fast_ns | worst of setup and hold slack at the slow and fast corner, 5 % derate |
| cell_count | placed cells without tap and filler cells, ties included |
| cell_area_um2 | their area |
| core_area_um2 | the core's area |
| power_mw | total power at the typical corner in the locked state at 2.0 GHz |

Power is taken with both clocks at 250 MHz, which is the locked state at N = 8 and 2.0 GHz, and with every data input toggling at an activity of 0.1 a cycle, OpenSTA's default, propagated through the logic. In lock the register port is idle and the comparator flags are quiet, so this is an upper estimate of the data power. The clock tree, which is a quarter of the total, does not depend on it.

## Results

The figures come from `signoff sim signoff/jinrel.toml flow --out build/flow_lockmon` at commit 99fbfd1, and are layout figures: the routed design with OpenRCX parasitics, timed with the kit's Liberty. Before the lock monitor, the run at commit 9ad1d5c, the first with TNS_END_PERCENT = 0, gave the same figures and the same 6_final.def as the run at commit a5d3a4e with the flow's default of 100 %. The run on the tree of merge commit 5ce3c08, which has both the lock monitor's SDC and TNS_END_PERCENT = 0 (`--out build/flow_merged`), gave the same figures and the same 6_final.def as the run of commit 99fbfd1 in the table below.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | flow_routing, at most 0, met |
| slack_slow_ns | 0.0051 ns (setup, hold 0.0638 ns) | flow_slack_slow, at least 0, met |
| slack_fast_ns | 0.0253 ns (hold, setup 0.0483 ns) | flow_slack_fast, at least 0, met |
| cell_count | 3321 | |
| cell_area_um2 | 377.74 µm² | |
| core_area_um2 | 1162.87 µm² | |
| power_mw | 0.3967 mW (typical corner, both clocks at 250 MHz, input activity 0.1) | |

The worst setup path at both corners is the bound into rise_sample (slow) and fall_sample (fast), the phase samplers' set_max_delay. The 12-bit clk_div counter into lockdet.div_binary[11] follows at the slow corner with 41 ps of slack. The worst hold at the fast corner is a flop-to-flop path into lockdet.lo_whole. The power splits into 22 % in the flops, 60 % in the logic and 19 % in the clock tree. Leakage is 0.3 µW.

The earlier run at commit a5d3a4e, before the phase monitor, gave slack_slow_ns = 0.0372 (setup, the clk_div counter), slack_fast_ns = 0.0236 (hold), 3234 cells, 368.85 µm² of cells, a core of 1142.71 µm² and 0.2714 mW. Nearly all of the rise in power is in the logic (0.122 to 0.237 mW). In this run OpenSTA's vectorless propagation gives the sequencer's state flops 1.2e8 to 2.3e8 transitions a second, although they do not change in lock, because lock_lost now reaches their next state through combinational logic from the phase monitor. No run with annotated activity was made, so 0.3967 mW is an upper estimate.

The run at commit 56ba226, with the pair checks of the lock monitor (`signoff sim signoff/jinrel.toml flow --out build/flow`), gave route_violations = 0, slack_slow_ns = 0.0047 (setup, the bound into rise_sample, hold 0.0661 ns), slack_fast_ns = 0.0266 (hold, into lockdet.window_sync.q[1], setup 0.0474 ns), 3334 cells, 380.13 µm² of cells, a core of 1166.55 µm² and 0.2191 mW, in 480.1 CPU seconds by the bench's count. A session on its routed database with the same libraries, SDC, parasitics and derate gave pair_kept's clear a recovery slack of 1838 ps and a removal slack of 89.1 ps at the slow corner (1917 ps and 32.0 ps at the fast corner), and the path from pair_kept to the locked flop's RESETN pin 665.9 ps of slack (737.3 ps) against its 800 ps bound. The power fell in the logic's vectorless estimate (0.237 to 0.067 mW), and the cause was not traced. Both figures are upper estimates without annotated activity.

That run took 465.8 CPU seconds by the bench's own count (426.5 user and 40.7 sys under /usr/bin/time for the whole signoff command) and 309 s of wall time on two threads, while the machine carried other runs (load average about 8 on 8 cores). Earlier runs of the bench took 463 to 501 CPU seconds, and it is over the architecture's budget of 6 CPU minutes.

## Planted fault

tests/faults/flow_period.patch changes the reference period in the SDC from 4000 to 400 ps, the slip of one zero. signoff/flow.toml runs it as fault_flow against the row flow_slack_slow. The bench on a copy of commit 9ad1d5c with the patch applied (`signoff sim signoff/jinrel.toml flow` in the copy) gave slack_slow_ns = −1.6293 (setup, into search.level[0] of the level search) and slack_fast_ns = −0.5858, so both slack rows fail, with route_violations = 0. The layout has 3972 cells. Before TNS_END_PERCENT was set, at commit 4e10708, the same run gave −1.6368 and −0.5867 with 4097 cells. On a copy of commit 97a24ce, with the pair checks, the same run gave slack_slow_ns = −1.6277 and slack_fast_ns = −0.5859 with route_violations = 0 and 4057 cells (545.6 CPU seconds).

With the broken period every repair of the flow meets hundreds of violating clk_ref endpoints (458 after the floorplan, 216 after the tree and 232 after global routing). At the flow's default, TNS_END_PERCENT = 100, repair_timing works on each of them in turn, and none can be met. TNS_END_PERCENT = 0 limits each setup repair to the worst endpoint, which it follows as the worst path moves. Hold repair is not affected. The clean run reaches no setup violation at the floorplan or after the tree, and exactly one endpoint inside the 20 ps margin after global routing (lockdet.div_binary[11]), which is repaired at any percentage. Its layout is therefore the same. If a change of the RTL or the SDC puts more than one endpoint inside the margin (RSZ-0094 in 4_1_cts.log or 5_1_grt.log of the clean run), the setting must be checked again against a run at 100.

The runs below used `/usr/bin/time -f "%U %S %e" signoff sim signoff/jinrel.toml flow --out DIR`, with CPU time taken as user plus system time of the whole command. The clean runs were made in a copy of the tracked files of commit 4e10708 and in the worktree at commit 9ad1d5c. The fault runs were made in copies with `patch -p1 < tests/faults/flow_period.patch` applied. Two runs went side by side on a shared machine of 8 threads.

| Run | Commit | CPU seconds (user + sys) | Wall time |
|---|---|---|---|
| clean | 4e10708 | 470.9 (431.7 + 39.2) | 325 s |
| clean | 9ad1d5c | 494.5 (451.1 + 43.4) | 327 s |
| fault | 4e10708 | 740.5 (641.9 + 98.6) and 757.4 (662.3 + 95.1) | 497 s and 456 s |
| fault | 9ad1d5c | 548.8 (499.2 + 49.6) | 356 s |
| fault | 4e10708 with TNS_END_PERCENT = 0 added | 539.4 (491.1 + 48.3) | 372 s |
| fault | 4e10708 with TNS_END_PERCENT = 5 added | 638.3 (576.5 + 61.7) and 621.8 (560.6 + 61.3) | 421 s and 387 s |

The two clean runs gave the same three figures (route_violations 0, slack_slow_ns 0.0372, slack_fast_ns 0.0236), the same 3234 cells and a 6_final.def with the same checksum, so their CPU times differ by the load of the machine alone. In the fault runs the three repair steps (2_1_floorplan, 4_1_cts and 5_1_grt, from the flow's own logs) fell from 281 and 293 CPU seconds to 62 and 65, against 51 in the clean run. At 5 % they took 82 and 79, and the layout of 4015 cells took the detailed router 417 CPU seconds instead of about 345, so 5 % is not used. The fault run still costs about 60 CPU seconds more than the clean one, about 35 of them in the detailed router. The timing-driven global placement adds about 700 buffers on the broken clk_ref paths, and no repair setting reaches them. Placement settings would change the clean layout too, so they are left alone.

## Design failures met

**Asynchronous inputs left unconstrained.** The first SDC bounded vc_hi, vc_lo and en with set_max_delay from the ports alone. OpenSTA starts no path at a port without an input delay, so check_setup reported the two window_sync first stages as unconstrained endpoints. The inputs now have a zero input delay against the clocks they reach, and the bounds replace it.

**Detailed routing over the CPU budget.** The first layout (utilisation 40 %, density 0.60, two threads) took 530 CPU seconds, 337 of them in the detailed router, whose first two iterations cost about two minutes each on ASAP7. A lower density alone moved it little (503 CPU seconds at 30 % and 0.45, and 630 at 50 % and 0.70, both on one thread), and routing only up to M5 made it slower. One site of cell padding cut the pin access, and area mapping cut the cell count. The flow still takes 7 to 8 CPU minutes, above the 6 that the architecture gives it. Five more single-thread runs of the bench on commit 344f157, made side by side, changed one setting each against the committed one: none (478 CPU seconds), ROUTING_LAYER_ADJUSTMENT of 0.7 (484), utilisation 50 % with density 0.65 (519), MAX_ROUTING_LAYER of M5 (478) and two sites of padding (490), so none of them is adopted. In the whole CI run of commit 6b4f761 the bench took 466 CPU seconds and its planted fault 755.

The flow's sessions that load both corners print STA-1111 warnings, because the platform's fast libraries have arcs (for example HAxp5 A to SN) that the slow ones lack. The bench's timing sessions load one corner each and are not affected.
