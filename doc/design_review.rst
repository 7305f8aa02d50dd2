Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was worked as a concrete failing case, and the plan was changed for it. No limit was eased. The cases numbered 11 to 15 came from a second reading of the plan and the specification, and no simulation was run for them. The cases numbered 16 to 22 came from a review of the first closed loop on transistors, its benches and runs at the crossings of the specification's ranges, and 23 to 26 from the duty, step and wire-load benches. The cases numbered 30 to 34 came from a review of the release as a system-on-chip uses it, calibrated once and then left running, and of its CI time, 35 to 41 from a review of the drift and lock-monitor work, with cases of its own on more dies and larger steps, and 42 to 48 from a review of the quadrature pair's work, with the transistor loop on a die with the replica line offset and larger controller cases of its own. The last column names the test or run that covers each finding. Where that part is not built yet, the finding also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Spur at 500 MHz offset at ff_cold, N = 8, lock at 90 deg. R and C at 0.8 move the ripple pole from 51 to 80 MHz and leave 8.4 mV on vc, which gives -34.6 dBc at the highest Kv. The ripple had been budgeted with typical passives.
     - fails spur_500
     - Ripple budgeted at ff_cold with the highest Kv. C = 15 pF, R1 = 100 kOhm, R2 = 13 kOhm, C3 = 1.0 pF and a lower Kv/f give 2.3 mV and -45 dBc there.
     - loop bench, rows spur_250 and spur_500 at every corner
   * - 2
     - Bandwidth at K/2pi = 96 MHz is 14.5 to 15.5 MHz, because the -3 dB point lies 1.3 to 1.45 times above m K and not at m K.
     - fails bandwidth_high
     - Bandwidth and peaking are taken from the exact closed loop with C3. K/2pi is held to 27 to 68 MHz, which gives 4.4 to 11.2 MHz and at most 1.8 dB of peaking.
     - model bench, rows bandwidth_low, bandwidth_high and peaking, at the lock point of each N
   * - 3
     - Overlap of the two top codes at ss_hot with a linear binary bank is 20.4 % of the upper band's span.
     - fails band_overlap
     - 15 thermometer units in geometric progression, so every step is about 12 % and overlap about 50 %.
     - osc bench, row band_overlap at every corner
   * - 4
     - Band ends within 1 % of the targets at the extreme corners, and an RVT follower that is off at vc = 0.3 VDD at ff_cold.
     - fails band_low, blocks N = 6 at ff_cold
     - Bank spans 0.82 to 4.4 GHz at tt. The follower is SLVT with vc - Vgs of at least 50 mV at 0.3 VDD.
     - osc bench, rows band_low and band_high, at the three corners and at the four crossings of signoff/crossings.toml
   * - 5
     - Cold start at ss_hot, N = 10, top band: eight taps, a count of +-1 in 64 and the lag of C during hold leave up to 6 % error against a lock-in of 2.7 %, and a second search brings lock to 5.95 us.
     - fails lock_time
     - 16 taps chosen from counts over 128 cycles, hold switches on vc and vcap, a nearest-of-two band step, and only the level search repeated after a failed check.
     - vc_hold bench (hold switches on both nodes); model bench row lock_time over closing phases; logic bench cases check_off_by_one and check_failed
   * - 6
     - At ss_hot, N = 10, the search ends at code 0 with a count of 55 to 57 and flags a reachable target as out of range.
     - blocks lock
     - Out of range only when band and level are both at an end and the count is still off on that side.
     - logic bench cases range_fast_beyond, range_fast_inside, range_slow_beyond and range_slow_inside
   * - 7
     - With no reference the sequencer never leaves reset, a lost reference freezes the status at locked, and a level-sampling detector raises false alarms.
     - fails logic_bench
     - Bias and oscillator start from the enable pin with band 8, a reference toggle flop is watched from clk_div, and the pins locked and ref_absent come from the clk_div domain.
     - logic bench cases ref_absent_start and ref_lost
   * - 8
     - A 2 % frequency step from a lock phase of 126 deg swings the phase past the detector's fold at 180 deg.
     - cycle slip, voids agreement rows
     - Lock point kept between 72 and 108 deg, window comparator thresholds at 0.25 and 0.75 VDD, relock after a flagged window.
     - rows window_high and window_low of the win_comp bench; the model's assertion on the control window; loop bench rows agree_freq_settle and agree_freq_overshoot
   * - 9
     - The NAND latch's q has a duty of 50 % plus one gate delay over the period, about 52 %, and 56 % with the 3 sigma spread at ss_hot.
     - fails duty_high
     - The output is taken from matched events of q and qb by the differential stage in clk_buf.
     - rows clk_buf_duty_2000 and clk_buf_duty_2500 of the clk_buf bench (systematic duty, driven from sr_latch); duty bench rows duty_low and duty_high at every corner
   * - 10
     - An 800 ns loop run at 2.5 ps is at least 320 k steps, 11 to 22 minutes before step cuts.
     - erodes CI time
     - Split into a loop deck (about 600 ns) and a step deck (about 450 ns) that run in parallel.
     - CPU time of the loop deck at tt and ss_hot recorded in the loop reference; step deck (not built, pending)
   * - 11
     - The reference runs at 200 MHz during the band search and then settles at 250 MHz. The band found tops out near 1.8 GHz, the level search ends at the top tap, the check fails, and the sequencer repeats only the level search, forever.
     - blocks lock
     - The band search is repeated when the level search ends at an end tap with the count still off, after a second failed check, and after any loss of lock.
     - logic bench cases ref_settles_late and check_failed_twice
   * - 12
     - After a reference gap the clk_ref lock state was never cleared, so locked rises as soon as the reference returns. With enable low, the clk_div flop behind locked has no clock and stays high.
     - wrong status
     - ref_absent clears the clk_ref lock state asynchronously and a fresh check is needed. The clk_div locked flop is cleared asynchronously while enable is low.
     - logic bench cases ref_lost and en_fall
   * - 13
     - Duty cycle is judged only at 2.0 GHz, but the fixed skews of latch, steering and buffer give 55.6 % at 2.5 GHz with the same 22.5 ps.
     - fails duty_high at 2.5 GHz
     - The duty bench runs its mismatch seeds at 2.0 and 2.5 GHz and prints the worst figures. The duty budget is set at 2.5 GHz.
     - duty bench rows duty_low and duty_high at 2.0 and 2.5 GHz, at every corner
   * - 14
     - A hold released near the unstable point of the XOR's falling slope (270 deg) makes the phase cross 360 deg inside the check window, the check fails, and the retry takes cold start to 4.56 us.
     - fails lock_time
     - A count off by one repeats the 64-cycle check before any new level search (812 cycles, 3.25 us). Lock time is measured over closing phases, including the unstable point.
     - model bench lock_time over closing phases (270 deg included); logic bench cases close_270 and check_off_by_one
   * - 15
     - The absent-reference toggle flop has an 8 ns period. With clk_div near 125 MHz (band 8 at N = 10 between tt and ss_hot) it is sampled at the same level every time, and ref_absent rises with a healthy reference.
     - false alarm, start-up can repeat
     - The clk_div domain watches the reference divided by 8 (32 ns period), so it always samples both levels, with the same 32-cycle timeout.
     - logic bench case half_ref
   * - 16
     - osc bench at ss, 0.665 V, 125 C with R and C at 0.8: least band overlap 17.3 % and Kv/f 0.44 /V (tt at the same conditions 29.4 %). The 16-fin steering PMOS needed about 0.41 V on isrc, so the mirror ran in triode over most of the ramp.
     - fails band_overlap at a legal crossing
     - Steering pair widened (48 fins before the noise scale) with stronger drivers, Rs and Roff re-centred. Overlap at that crossing rose to 50.2 % and Kv/f to 0.77 /V. The four crossings are kept as rows in signoff/crossings.toml, which CI runs whole.
     - osc, div, clk_buf, xor_pd and win_comp benches at the four crossings of signoff/crossings.toml
   * - 17
     - lock_drift_deg at ss_hot was 0.94 deg in one run and 0.335 deg in another (limit 1.0). The offset between the held tap and the 2.0 GHz level starts the filter's 160 to 230 ns tail, which is still moving in the drift window.
     - lock row rests on the rounding
     - The loop bench presets vc and vcap at the interpolated 2.0 GHz level of its band, found by held runs, with hold low, so the run is the 45 deg phase step alone. The tap start is covered by the model's cold start. With the earlier hold circuit, ss_hot gave 0.133 deg from the level and 1.185 deg from the worst rounding (half a tap step off, a design option of the bench).
     - loop bench row lock at every corner; the worst-rounding run at ss_hot recorded in the loop reference
   * - 18
     - 0.31 mW core with 6 uA comparators: white mirror noise alone gives about -83 dBc/Hz at 1 MHz and 4 to 5 ps at a 4 MHz bandwidth.
     - likely fails random_jitter
     - The jitter budget was built first. Its estimate at the design-point loop was 6.15, 7.66 and 5.11 ps at tt, ss_hot and ff_cold, led by the comparators and the converter with its mirror, so the oscillator was scaled by six (banks, converter currents, switches, comparators and latch), which keeps every frequency and raises the oscillator side to about 1.4 mW at tt.
     - model bench row random_jitter (estimate) at every corner
   * - 19
     - Kv/f falls in the fast bands, so K/2pi at 2.5 GHz can fall under 27 MHz and the bandwidth under 4 MHz.
     - may fail bandwidth_low
     - Bandwidth and peaking are taken at the band and vc that the model's own cold start reaches for each N at the corner, with Kv the local slope of the measured table there. Before the oscillator repair, ss_hot at N = 10 locked in band 2 at Kv/f 0.47 /V and gave 3.81 MHz. The repair and the scale raised Kv/f at ss_hot from 0.55 to 0.85 /V at 2.0 GHz.
     - model bench rows bandwidth_low, bandwidth_high and peaking at every corner
   * - 20
     - An operating point of nmos_lvt with 10 fins at tt gives cjst = cjdt = 0, because the kit's BSIM-CMG cards have an empty junction section.
     - junction areas asked for but absent
     - Stated in the README. The wire-load report is to bound the effect with an estimated diffusion capacitance per fin.
     - doc/wire_loads.md, generated by make wire-report, with an estimate of 40.6 aF per fin on ramp_core, cap_bank and sr_latch
   * - 21
     - power_mw covers the analog core only.
     - row incomplete for the IP
     - The controller's power is to be added from the flow's power report once the logic goes through the flow.
     - datasheet power of the IP (core and the flow's power report of the controller), doc/datasheet.md
   * - 22
     - At ss_hot the first loop settled at 72.9 deg, the edge of the middle half. With 12 % band steps and a 17 % band span the lock point can sit anywhere from 62 to 118 deg, and a 2 % downward step at the lowest K then passes the detector's fold.
     - slip on a frequency step
     - The repair widened the band span (overlap at least 50 % at every corner), so the nearest band leaves the lock point nearer the middle. The model asserts the middle half (lock_point_outside_middle) and the model bench counts settled lock points outside it over every cold start and closing phase.
     - model bench figures lock_outside_middle and flag_phase_outside_middle; loop bench rows agree_freq_settle and agree_freq_overshoot at every corner
   * - 23
     - The clk_buf bench drove the buffer from a stand-in NAND latch of 3 and 6 fins, while sr_latch has 24-fin devices. Driven from sr_latch, the buffer gave 48.95 % at 2.5 GHz at ss_hot and at ss_hot_rc_low.
     - fails the clk_buf duty row
     - The clk_buf bench drives the buffer from sr_latch with comparator-strength drivers, and clk_buf's second stage gained one pull-up fin (7 fins). The runs after the change gave 49.47 to 50.77 % over the corners and crossings.
     - clk_buf bench rows clk_buf_duty_2000 and clk_buf_duty_2500 at every corner and crossing
   * - 24
     - The osc bench counted every rising crossing of the trip point as a trip. A ramp that dips under the trip point while it is reset crosses it twice, which added a false share of about 100 % to the mean. It raised ramp_share_pct at ff_cold from 90.1 to 93.1 %, and by 4.7 points at tt with doubled wires.
     - ramp share overstated
     - A rising crossing within half a period of the ramp's previous trip is not taken as a trip, with a test of a ramp that crosses twice.
     - osc bench row ramp_share at every corner and crossing; tests/test_osc.py
   * - 25
     - q drives div345 as well as clk_buf and ramp_core, and qb does not, which could skew the latch.
     - may fail duty_low or duty_high
     - The duty bench's design-only option --qb-load puts div345's clock inverters on qb as well. It moved the mean duty by 0.005 % at tt and 0.003 % at ss_hot over 30 seeds, so no dummy load was added.
     - duty bench, runs recorded in doc/duty.md
   * - 26
     - The stepped reference's other sign at the lowest loop gain (ss_hot, lock phase 78 deg, 2 % down) carries the phase to 17.1 deg, within 17 deg of the detector's fold, against 45 deg of room for the sign that the frequency step uses.
     - little margin against a slip
     - Recorded, with no slip. The loop bench's frequency step moves the phase toward 90 deg, as the architecture sets, and the model asserts the middle half of the detector's range for the lock point.
     - loop bench's --away run at ss_hot, recorded in doc/loop.md
   * - 27
     - The dividers were tested at 0.8 and 4.0 GHz, while the bands reach 0.487 GHz (ss_cold) and 7.45 GHz (ff_cold) over the window, and an out-of-range reference can hold the oscillator at either end.
     - dividers untested where the search can leave them
     - The div bench tests 0.45 and 8.0 GHz at every corner and crossing, and the model's divider range assertion reads 0.45 to 8.0 GHz. Every ratio divided there, with no change to the dividers.
     - div bench rows at every corner and crossing; doc/logic_cells.md
   * - 28
     - The jitter estimate's numerical floor check passed at ff_cold with a ratio of 0.37 against its bound of 0.5, because the kicks' pulse corners re-anchored the simulator's time grid and the blank slots saw none of that error.
     - a floor check too close to its bound
     - The kicks sit on whole steps of a 1.6 ps maximum step in both transients, and a run whose period moves the kicks is refused. The ratio is 0.04 to 0.08 over the corners, for about one more CPU minute a corner.
     - model bench at every corner; doc/jitter.md, tests/test_jitter.py
   * - 29
     - The controller took 7.8 CPU minutes through the stock flow, two thirds of them in the detailed router, and its planted fault 12.6, which took the whole CI run to 230.8 CPU minutes.
     - CI over its CPU budget
     - Recorded. More than ten flow settings gave no cut. The item stands in signoff/pending as ci_cpu.
     - .ci/run's CPU figure, doc/flow.md
   * - 30
     - The osc bench's band tables at -40 and 125 C on one die: the frequency at fixed vc rises by about 17 %, so the lock point moves by about 0.27 VDD. On the ss die (0.665 V, R and C at 1.2) a 2.0 GHz calibration at -40 C (band 4, 0.52 VDD) needs 0.246 VDD at 125 C, under the window comparator's lower threshold, and at 1.5 GHz a cold calibration leaves the window when hot on the tt, ss and ff dies.
     - lock lost in normal use
     - vi_conv's offset current is split between Roff (2.7 kOhm) and a Vgs/R sink whose current falls with temperature and cancels the follower's rise (doc/drift.md). The drift bench calibrates the model's cold start at both ends of either diagonal of temperature and supply and reads the lock point at the other end.
     - drift bench, tracking_margin at every corner; ``make drift-crossings`` at the crossings and ``make fault-drift`` for the uncompensated converter (signoff/pending, drift_crossings and fault_drift)
   * - 31
     - A 35 mV supply step while locked at tt carried the phase from 87 to 168 deg, 12 deg from the detector's fold, because the oscillator's supply pushing (about 1.5 GHz/V) is as large as its gain from vc.
     - a slightly larger droop slips cycles
     - Roff's share of the offset is cut so that the converter's current follows the supply about as fast as relax_osc's trip point (doc/drift.md). The model follows VDD in its detector levels, window thresholds and oscillator, with the supply sensitivity measured on transistors at each lock point.
     - drift bench, pushing_rel; model bench, supply_step; ``make supply-step`` on transistors at ss_hot (doc/loop.md, doc/model_bench.md)
   * - 32
     - Reference frequency steps of 3 to 12 % while locked slipped 2 to 8 divided cycles with locked still high, and some steps of 3 to 4 % pulled in through 1 to 3 slips without locked falling, because the count monitor tolerates one count in 64.
     - locked reports a clock that is slipping
     - A phase monitor in jinrel_lockdet samples a clk_div toggle at both edges of clk_ref, and a slip through 0 or 180 deg drops locked 1.5 to 2.5 reference cycles later. The samplers' paths are bounded in the SDC, which leaves a guard band of -6.7 to +1.8 deg at the slow corner. Slips are counted 270 deg after each reference rise, so both signs count alike.
     - logic bench cases step_up2_n6 to step_down10_n10 and the hold cases on every parameter set (failures = 0, exit_latency_max_cycles = 2.50); loop bench rows loop_phase_low, loop_phase_high, step_phase_low and step_phase_high at every corner; doc/controller.md
   * - 33
     - The logic bench's parameter sets carried the first loop's oscillator tables (band 0 at 3.68 to 4.29 GHz at tt against 4.12 to 5.05 GHz now).
     - the controller tested around a stale plant
     - The sets were written again by tests/cases/make_logic_params.py from the osc runs of commit 182aae0, each naming its run. doc/controller.md says when they must be written again.
     - tests/cases/logic_*.params; logic bench
   * - 34
     - `.ci/run` took 213.5 CPU minutes on 8 cores, and 114.2 minutes of wall time (224.4 CPU minutes) under `taskset -c 0,1`, 5.8 minutes inside CI's 120.
     - no room on a 2-core machine for the drift bench and the quadrature pair
     - The time of every bench and fault was measured, the swapped-lines fault was aimed at a bank bench of a few seconds, the converter fault at the osc bench's Kv/f row, the loop and step benches sweep fewer bands and size the frequency-step run from the model, and the loop deck's spur window starts with its drift window. A coarser step, a looser Newton tolerance and a separate jitter bench were tried or checked and not adopted, and the loop and step benches later became one loop bench (row 35). The run of e36f09b took 197.9 CPU minutes and 100.1 minutes on 2 cores, still over the budget.
     - doc/cpu.md; signoff/pending, ci_cpu
   * - 35
     - The loop and step benches took about 60 % of CI's 202 CPU minutes (two-core run of 3596792, 103.8 minutes), and each characterised the same band before its own transistor deck. The quadrature pair will add 20 to 34 % to every such deck.
     - CI over its budget before the specification's last part is in
     - One loop bench finds the band and the 2.0 GHz level once a corner and runs the phase-step and frequency-step decks side by side from them. A band profile that both decks ask for (at tt) and the model build run once. The locked frequency-step agreement rows name loop.freq_settle_err_pct and loop.freq_overshoot_err_pct, and the rows step_phase_low and step_phase_high moved to the loop bench. Every figure of both decks at the three corners equals the separate benches' (a57146e against 15a95bc), and the merged bench took 98.8 CPU minutes over three corners against 107.2.
     - loop bench rows at every corner; comparison run in doc/loop.md; doc/cpu.md; signoff/pending, ci_cpu
   * - 36
     - The filter's C (15 pF) is 2589 of the analog core's 3365 um2, and its zero at 0.82 MHz leaves the 160 to 195 ns tail that sets every deck's length. C3's pole near 14 MHz stops C from shrinking alone (2.5 dB of peaking at 8 pF on the ss die with R and C at 0.8).
     - area and CI time
     - Open. With the quadrature pair cancelling the 500 MHz ripple, C3 and C come down together, chosen in the model with C3 in the loop and 0.8 dB of peaking margin over N, the corners and that die, and the decks are shortened only by the settling then measured on transistors.
     - not built; signoff/pending, quadrature_pd
   * - 37
     - The drift bench on the tt die with R and C at 0.8 stopped at its cold, low-supply end (-40 C, 0.665 V): the hold-level deck, 16 copies of vc_hold in one operating point, failed gmin, true gmin and source stepping, while one copy alone converged with the same header and netlist.
     - no figure on a die that the specification allows
     - corner.hold_levels, which the model and drift benches share, solves each tap in a deck of its own. On that die the drift bench gives tracking_margin 0.1075 VDD and pushing_rel 0.1352 (commit 4c3483e, schematic and model), and the model bench's figures at tt are unchanged to the last digit.
     - tests/test_model_bench.py (a tap without an operating point fails); ``signoff sim signoff/jinrel.toml drift --corner tt --at res_scale=0.8 --at cap_scale=0.8``, doc/drift.md
   * - 38
     - The compensated converter's cancellation rests on Vgs/R tracking the follower. On the ss die with R and C at 0.8 the tracking margin is -0.033 VDD (two attempts recorded).
     - lock lost hot on a legitimate die
     - Open. The third attempt is judged on dies that pair any process with any R and C scale from 0.8 to 1.2. A slow tracking path (a second window comparator near 0.4 and 0.6 VDD and a fine step that keeps Kv/f) does not rely on the two spreads tracking.
     - ``make drift-crossings``; signoff/pending, drift_crossings
   * - 39
     - pushing_rel moved the controller's lines with the supply. With them held at their level the model bench's kvdd at ss_hot and N = 8 is 0.48 GHz/V, 0.24 of Kv.
     - a near miss hidden by the row's definition
     - The drift bench measures pushing with the lines tied and held, and pushing_rel is the one of larger magnitude with its sign. On commit 4c3483e the held case gives 0.0636, 0.1996 and -0.0783 at tt, ss_hot and ff_cold (tied 0.0364, 0.1026 and -0.0859), and misses at the crossings ss_cold (0.2914) and ss_hot_rc_low (0.3297).
     - drift bench, pushing_rel at every corner; tests/test_drift.py; signoff/pending, drift_crossings
   * - 40
     - From a lock point at the drift limit, with the window comparator's trips at 0.20 and 0.80 VDD (the bound of their spread over dies, 34.7 to 38.7 deg from the detector's fold) and 49 % reference duty, a 10 % reference step down slipped once 0.25 reference cycles before locked fell, in every parameter set at N = 6 and 10. The lock monitor's reach was 9 %.
     - a cycle slip with locked high
     - Two pair checks, flops on opposite edges of clk_ref, read the phase samplers half a cycle after each sample and clear locked asynchronously through pair_kept, which is armed again only outside LOCKED. locked now falls 0.5 to 1.0 reference cycles after the phase leaves 0 to 180 deg, and every step up to 12 %, the largest tested, drops locked at least 1.24 reference cycles before the first slip. Beyond the reach the bench would check the fall within 2 cycles of the first slip in place of the cycle_slip assertion.
     - logic bench reach cases from the measured and the spread's trips (monitor_reach_pct = 12, model, commit 56ba226); tests/test_lockdet.py; flow bench; doc/controller.md
   * - 41
     - benches/model.py and benches/drift.py imported each other (the end setup and frequency_at), and the README's results gave the frequency-step phase rows the source "model against schematic", although they come from the transistor run.
     - harder to change, and a wrong label
     - What both benches use is in benches/corner.py, and neither imports the other. The model bench's figures at tt are unchanged. benches/results.py labels the step_phase rows "schematic".
     - tests/test_model_bench.py, tests/test_drift.py, tests/test_results.py
   * - 42
     - The replica line's starvers 30 mV slow (the replica 253 ps short of the reference line, between 2 and 3 sigma of the mismatch run) at tt gave spur_500 -59.6 dBc in the transistor loop, against -87.1 dBc on the nominal die. The pair's cancellation held only on the nominal die.
     - the -60 dBc row fails on a mismatched die
     - Open. The quarter is to come from flops on the oscillator's clock and one line is to stay, on the reference. The retimer is built as a cell (circuits/retimer.sp, 80 devices), and the retime bench meets its margin and 8 GHz rows at the three corners and four crossings. A turned DLL with a phase-frequency detector was built and is recorded and not in use, because its first attempt missed dll_delay_error by 10 to 52 ps, its second holds the delay row in the dll bench but not its lock in the closed loop, and its lock run costs 713 to 1448 CPU seconds a corner (doc/dll_turned.md).
     - retime bench, rows retime_margin and retime_8ghz; signoff/pending, quadrature_pd, turned_dll and dll_mismatch
   * - 43
     - logic_bench, a locked row met since the first controller, was put on the pending list when the pair's checks compared the model's line delay, typed from the transistor DLL, with T/4 +- 10 ps. The search fault, which aims at that row, then went unjudged.
     - a met gate eased
     - The bench's failures count the logic's own checks: the DLL's reset in START, on ref_absent and on out-of-range, pair_en only in LOCKED and only after the wait, and relock within 4 us. The line-delay comparisons are printed beside them as listed misses with their reason (listed_misses = 8 at ss_hot and ff_cold, failures = 0, commit c480c1d, model). The search fault gave 1329 failures on a patched copy of d69a8ff. In the whole run of ec2c6a2 logic_bench gave 0 failures and signoff judged the search fault as caught, with 1329 failures.
     - logic bench, row logic_bench, and the planted fault fault_search in CI; tests/test_logic.py
   * - 44
     - The pump's offset sets the reference line's locked delay: 13.5 ps at ss_hot and 11.2 ps at ff_cold on the nominal die, 113.7 ps at ss_cold, and 5 ps for each 1 % of up-down mismatch, which no run measures over seeds.
     - the DLL's rows and the pump fault unjudged
     - Open, for the matched lines and the pump of the next DLL.
     - signoff/pending, dll_delay_error, dll_lock_time and dll_pump_swapped
   * - 45
     - The model's phase and frequency steps held pair_en low, so XOR1 drove both resistors and the agreement rows compared the transistors with the pair against a model without its ripple or its second path.
     - the agreement rows compared unlike loops
     - The model's steps run with the pair engaged and the line preset at its lock delay, as the transistor decks do (benches/model_tb.sv, commit 2abd3c3). The four agreement rows are met at the three corners in the whole run of ec2c6a2, the largest 18.3 % (phase step overshoot at ff_cold).
     - loop bench, the four agreement rows at tt, ss_hot and ff_cold; tests/test_model_sim.py, tests/test_loop.py
   * - 46
     - Reference phase jumps of -120 and -170 deg fired the model's cycle_slip assertion at N = 6, 8 and 10 for every parameter set, and at N = 6 a -170 deg jump counted a slip with locked high at both ends of the period that held the jump.
     - a jump across the fold failed the bench's assertion rather than its reach check
     - Jumps of +-120 and +-170 deg at N = 6, 8 and 10 are beyond-reach cases of every parameter set, judged by locked falling within 2 reference cycles of the first slip, with the period that holds the jump left out of the count. All 36 cases pass, and locked falls 1.75 to 88.75 reference cycles ahead of the first slip (jump_unlock_latency_max_cycles = -1.75, commit c480c1d, model).
     - logic bench, row logic_bench; doc/controller.md
   * - 47
     - The README's block diagram showed one XOR and no DLL, line or output stage, although the pair is the loop's detector.
     - a reader's first picture is wrong
     - The README shows the pair, pair_steer and quad_pd with its DLL as the core has them. The retimer is not in the core, so it is not drawn.
     - README
   * - 48
     - The DLL's pump with only its own 15 devices offset (20 mV/sqrt(nfin), seeds 1 to 8 at tt): the line locked 44 to 501 ps off T/4 and three seeds did not settle, because an XOR-balanced pump moves the lock by T delta/8, 5 ps a percent.
     - the DLL works on no real die
     - Open. The turned DLL (ruler on div_i locked to div_q by a phase-frequency detector, reference line on the same control) locked at the quarter from releases on either side of a div_q edge, but 19.8 to 25.3 ps late at the three corners and 61.6 ps at ss_cold. Its second attempt, with matched buffers on div_i and div_q, met dll_delay_error and dll_lock_time at the three corners and four crossings in the dll bench (0.27 to 5.0 ps, 43.6 to 135.6 ns, DLL of 265c238), but in the loop bench on c8a15d8 its lines ran to their longest delay and the frequency step slipped a cycle at tt and ss_hot, so it is not in use (doc/dll_turned.md).
     - signoff/pending, quadrature_pd, turned_dll and dll_mismatch

One suggestion was not taken: feeding the loop bench from the model bench's results, because benches share no results. The loop bench characterises the band that it uses instead.
