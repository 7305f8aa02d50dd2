# Model bench

The model bench fits the real-number model of Jinrel to the transistor blocks at one corner and runs it. benches/model.py is the command bench `model` of signoff/model.toml, which lists every leaf block as a cell, so each run sees the corner's own cell netlist. The script measures the blocks on transistors, writes the model's parameter file, builds the model with Verilator, runs cold starts at N = 6, 8 and 10, and takes bandwidth and peaking from the exact closed loop at the lock point that each N reaches. It ends with the random-jitter estimate at the N = 8 lock point. Nothing is carried from one corner or run to the next, and every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and is written to $SIGNOFF_DIR. The setup, the block measurements other than the oscillator table and the model runs are in benches/corner.py, which the drift bench shares, so that neither bench script imports the other.

## Block measurements

| Parameter | Deck | Method |
|---|---|---|
| vc_point, f_osc | osc testbench (benches/osc.py), 48 transients | cgm_bias and vi_conv drive relax_osc, clk_buf on q and qb drives 20 fF, and div345 is clocked from q. Every band runs at vc = 0.3, 0.5 and 0.7·VDD, and the frequency is taken from two settled periods of q. The deck, the run and the measurement are those of the osc bench, imported from it (osc.settled_run). At 0.5 and 0.7·VDD each band's run length comes from its frequency at the previous vc, scaled by the rise of the band above it. |
| pd_high, pd_low | operating point of four xor_pd copies | Each input pair is driven through two bench inverters, and y drives loop_filter with vc held at VDD/2. pd_high is the mean of the two pairs that differ, and pd_low the mean of the two that agree. |
| win_hi, win_lo | DC sweep of win_comp | vc is swept from 0 to VDD in 0.5 mV steps as in benches/win_comp.sp. Each threshold is the level where hi rises or lo falls through VDD/2, and each output must cross exactly once. |
| hold_level | operating point of one vc_hold copy, a deck for each of the 16 taps | Hold high, the code applied through 1 kΩ, vc and vcap unloaded. The levels are open-circuit because the model adds the pull of R1 itself. They must rise with the tap and lie within 0.05·VDD of (0.3 + 0.4·k/15)·VDD. |
| hold_r | 400 ns transient of vc_hold and loop_filter at tap 8 | The filter input is open, vc and vcap start at 0 and hold rises at 2 ns. The time constant τ of vcap is the slope of ln(error) while the error falls from 30 % to 3 % of the step, with the final value taken at the end of the run. The run fails unless τ is under a tenth of its length and the settling is monotonic. |
| r1, r2, c, c3 | none | `model_sim.filter_from_netlist` on the cell netlist, evaluated at the corner's res_scale and cap_scale. The two resistors of 2·R1 are read in parallel as r1. |
| dll_min_delay, dll_tau, dll_ref_delay, dll_div_delay, dll_period | the dll bench's lock deck (benches/dll.py, `lock_deck` and its stall retry), 80 reference cycles from reset | quad_pd from the reset state, rst_n released at 4 ns, clk_div 45° after the reference, vbn from cgm_bias's own operating point. Each cycle's delay of either line is the mean of its rising-in and falling-in delays (`dll.line_delays`). dll_min_delay is the reference line's delay in the last whole cycle before the release, dll_ref_delay and dll_div_delay are the means of the two lines over the last 32 cycles, and dll_period is the deck's reference period. dll_tau is the time constant that takes an exponential from dll_min_delay to within 10 ps of dll_ref_delay at the moment the reference line did, interpolated in ln(error) between the cycles on either side. The line must then stay within 10 ps for 32 cycles, or the bench stops. |
| retime_delay | three transients of div345, div2 and retimer, one for each N at its output frequency (1.5, 2.0 and 2.5 GHz) | q and qb come from complementary 10 ps pulses through two bench inverters each, div345 is clocked from q and drives div2, and the retimer takes q, qb and div2's output. div_i and div_q each drive a detector input and a bench inverter. The run lasts six divided periods at a 1 ps step (trap) and starts under uic from the clock's levels, because the flops' dynamic nodes leave no operating point at ss_hot. Over the last three periods every edge of div_i is timed from the last rising crossing of q before it, and every edge of div_q from the last rising crossing of its own clock (q at N = 8, qb at N = 6 and 10). retime_delay is the mean delay from q to div_i over the three N. The bench also prints each N's delay, div_i's lag behind div2's output in degrees of the reference (one oscillator period less the divider's delay plus the flop's), and the quarter error, div_q − div_i less N/4 oscillator periods, which the model takes as 0. It stops if div_i leaves no room for the divider within one oscillator period (the first flop took an edge a period late), or if the quarter error reaches a quarter of an oscillator period. |
| dll_max_delay | one dll_line at vctl = 0 V with vfloor at the lock deck's mean, one rising and one falling input edge 20 ns apart | The mean of the two edges' delays, each from the input's crossing of VDD/2 to the output's opposite crossing. The pump's sink holds vctl at ground when no reference edge reaches the lock detector, which is where the line drifts with the reference absent. The bench stops unless dll_min_delay < dll_ref_delay < dll_max_delay. |

The DLL figures come from the present XOR-balanced DLL's decks, in which the reference line is locked and the replica on clk_div copies it. The model turns the DLL round with the retimer (real-number model reference, DLL turned round): the ruler on div_i is the locked line, with dll_min_delay, dll_max_delay and dll_tau, and the reference line copies it at the measured ratio dll_ref_delay/dll_div_delay. Until benches/dll.py holds the turned DLL's lock deck, `corner.line_figures` stands in with the present lock run, because the two lines are copies on one control. When it does, that function must return the same entries (dll_min_delay, dll_max_delay, dll_tau, dll_ref_delay, dll_div_delay, dll_period, settle_s, vctl and vfloor) with dll_div_delay the ruler's locked delay and dll_ref_delay the reference line's on the same control.

The pair is the loop's detector, so the parameter file always carries dll_enable = 1 with the figures above, and retime_enable = 1 with retime_delay, and every model run of the bench, cold starts and supply steps alike, runs with both lines and both detectors. `corner.model_params` writes them, and a bench that calls it without having measured the line (the loop and drift benches) gets the two DLL decks run there once, at its own setup's corner, temperature and supply. Those benches list dll_line and dll_pump among their cells for this, and the retimer decks run the same way (the model and drift benches list retimer).

hold_r is the resistance that gives the model's hold equations the measured τ. In those equations hold_r connects the tap to vc and to vcap, R2 joins the two, C3 sits on vc and C on vcap, and the filter input is open as in the deck. The bench solves the slow eigenvalue of that two-node system for hold_r by bisection. Taking τ/C instead would set hold_r 8 % low at tt (1106 against 1198 Ω), because vcap also charges through R2 and the hold switch on vc. div_delay is not written, because the retimer takes its place.

The parameter file is written by `model_sim.write_params` to $SIGNOFF_DIR/model_params.txt.

## Cold starts

The model is built by `model_sim.build` in $SIGNOFF_DIR/model_build. Each N runs the coldstart case once with no forced phase and once for each closing phase of 0, 45, 90, 135, 180, 225, 270 and 315°, where 270° is the XOR's unstable point. The runs last 8 µs, so a lock later than the harness default of 6 µs still gives a figure. Every run must lock, without a cycle slip after the lock flag and without a failed assertion, or the bench exits with an error. lock_time_us is the worst lock time over all 27 runs.

The lock point of an N is that of its run without a forced phase: band, level, lock phase over the 16 reference cycles after the flag, and vc over the same cycles (vc_lock). The flag comes before the filter's slow tail has settled, so the bench also takes the settled phase, which the model gives over the last 16 reference cycles of the run (end_phase_deg). Two counts of lock points outside the middle half of the window (72° to 108°, design-review finding 22) are printed over all 27 runs: lock_outside_middle for the settled phase and flag_phase_outside_middle for the phase after the flag.

## Bandwidth and peaking

The loop is taken at the lock point that the controller reaches for each N, never at band 8 alone (design-review finding 19). Kd = (pd_high − pd_low)/π. Kv is the derivative at vc_lock of the parabola through the three table points nearest vc_lock, in the band where that N locks. With three points a band the parabola is the whole table row. The bandwidth and the peaking come from `loop_response.bandwidth_hz` and `loop_response.peaking_db`, which use the exact filter with C3 (see the random-jitter reference, section Loop transfer functions). bw_min_mhz and bw_max_mhz are the least and greatest bandwidth over N = 6, 8 and 10, and peaking_db the greatest peaking.

## Random jitter

`jitter.estimate` runs at the N = 8 lock point (band and vc_lock) with the three loops (N, Kd, Kv and the filter of each). rj_ps is its figure for the worst N, an estimate from kicked transients and .noise rather than a noise simulation. The method is in the random-jitter reference.

## Supply step

The model takes the supply as a piecewise-constant input (the task set_supply of jinrel_core_model), which starts at the measured vdd. When the supply moves to v, pd_high, pd_low, win_hi and win_lo are scaled by v/vdd, because the XOR swings rail to rail and the window comparator's thresholds are ratioed to the rail. The oscillator runs at f_osc(band, vc) + kvdd·(v − vdd) at the same vc in volts. kvdd is the parameter-file entry `kvdd 0 0 VALUE` in Hz/V, and a file without it gives kvdd = 0, so the model then behaves exactly as before the supply was added.

kvdd is measured for each N at its lock point (band and vc_lock). The osc testbench's deck runs that band for 16 cycles with vc held in volts, with `corner.EndSetup` and `corner.frequency_at`, which the drift bench also uses, at VDD and at VDD − 35 mV. kvdd is the secant between the two frequencies, the slope over the step itself. Two cases are taken, because the controller's lines (en, s0 and the band lines) may come from a rail of their own. In the tied case they follow the core's supply. In the held case they stay at the nominal VDD while the core steps, as in the transistor supply-step bench, and the band switches then gain gate drive on the low supply, which lowers the frequency further. Each case and N gets its own parameter file, $SIGNOFF_DIR/model_params_CASE_nN.txt.

The harness case supplystep starts cold at N and waits 1150 reference cycles after the lock flag, which is about the settling that the 8 µs cold starts allow before their end phase. The lock phase is the mean phase of clk_div over the last 16 of those cycles. The supply then steps by −35 mV on a reference rising edge, is held for 150 reference cycles (600 ns) and returns for another 150. supply_step_CASE_nN_deg is the largest |phase − lock phase| over both holds, and supply_step_deg the largest over both cases and N = 6, 8 and 10.

A run that slips a cycle or drops the lock flag prints no excursion. The harness counts clk_div rising edges per reference period from the reference rise, the model's cycle_slip assertion counts them from 270° after it while the flag is up, and the larger count is taken. The bench then prints supply_step_CASE_nN_slips and supply_step_CASE_nN_lock_losses for that case and N and leaves supply_step_deg out, so the row fails as not measured.

| Row | Figure | Limit |
|---|---|---|
| supply_step | model.supply_step_deg | at most 45° |

### Results at ss_hot and the transistor check

ss_hot has the lowest loop gain of the three corners. `signoff sim signoff/jinrel.toml model --corner ss_hot --out build/model2_ss_hot` on commit b00ca34 gave the figures below (kvdd from the schematic, excursions from the model with it).

| Figure | N = 6 | N = 8 | N = 10 |
|---|---|---|---|
| kvdd, tied (GHz/V) | 0.1398 | 0.2647 | 0.4655 |
| supply step, tied | 16.46° | 19.20° | 25.26° |
| kvdd, held (GHz/V) | 0.2802 | 0.4810 | 0.7517 |
| supply step, held | 26.13° | 30.21° | 37.32° |

No run slipped or dropped the flag, and supply_step_deg was 37.32°. The transistor supply-step bench at the same corner and N = 8, with the controller's lines held on the bench rail (`make supply-step` on commit da4d9e0, loop reference), gave 31.56°. The model's held case at N = 8 is 4.3 % below it, inside the 20 % that the check allows. At an unchanged vc the detector's levels alone, which fall by 5 % with the supply, move the lock phase by about 5°.

The first version of the bench took kvdd as the central difference at VDD·0.99 and VDD·1.01 with the lines tied (commit b35ce3f). It gave 16.48° at ss_hot and N = 8, 48 % below the transistors, for two reasons. The slope steepens toward the low supply, so the secant over the step is 26 % above the slope at VDD at this lock point. The transistor bench holds the controller's lines at VDD, and a deck of the osc bench at VDD − 35 mV ran 7.6 MHz slower with its band lines at VDD than with them on its own supply (1.9842 against 1.9918 GHz, band 5 at 0.3388 V, scratch copies of the model bench's own deck).

| CPU time (s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| cpu_s on f12c7e5, before the supply step | 414.4 | 354.1 | 320.4 |
| cpu_s on b35ce3f | 453.3 | 425.5 | 392.2 |
| cpu_s on b00ca34 | | 386.2 | |

The supply step adds three comparator sweeps, nine 16-cycle oscillator runs and six model runs, about 70 s at ss_hot on b00ca34 (from the cold starts' end at 159.9 s to the supply steps' end at 230.9 s of CPU). The runs were taken while other simulations shared the machine, which spreads the block measurements and the jitter estimate by some tens of seconds from run to run.

## Figures

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | least and greatest closed-loop bandwidth over N (row figures) |
| peaking_db | greatest peaking over N (row figure) |
| rj_ps | random-jitter estimate, 1 to 100 MHz (row figure) |
| lock_time_us | worst cold start to the lock flag (row figure) |
| supply_step_deg | largest phase excursion of a supply step over N (row figure) |
| supply_step_CASE_nN_deg | phase excursion of the supply step at N, CASE tied or held |
| supply_step_CASE_nN_slips, supply_step_CASE_nN_lock_losses | slips and lock losses of a supply step that slipped, printed instead of its excursion |
| kvdd_CASE_nN_ghz_per_v | oscillator's supply sensitivity over the step at the lock point of N, vc held |
| band_nN, level_nN, lock_phase_nN_deg, settled_phase_nN_deg, vc_lock_nN_v | lock point of N without a forced phase |
| kv_nN_mhz_per_v, bw_nN_mhz, peaking_nN_db | loop of N at that lock point |
| lock_outside_middle, flag_phase_outside_middle | lock points outside 72° to 108°, settled and after the flag |
| pd_high_v, pd_low_v, win_hi_v, win_lo_v, hold_tau_ns, hold_r_ohm, kd_v_per_rad | block parameters |
| dll_min_delay_ps, dll_ref_delay_ps, dll_div_delay_ps, dll_max_delay_ps, dll_tau_ns, dll_settle_ns, dll_vctl_v | delay-line parameters, the time the reference line took to enter 10 ps of its lock delay, and the locked control voltage |
| cpu_s | CPU time of the script and every process it started |

When the jitter estimate refuses its result (its checks on the noise operating points and on the kicked transient's numerical floor are in the random-jitter reference), the bench prints every other figure and leaves rj_ps out, so the random_jitter rows fail as not measured while the loop rows still stand. This was added after the planted converter fault at ff_cold made the estimate refuse (blank slots scattering 0.158 ps rms against a 0.292 ps rms shift of the comp_a2 kicks) and, with the bench then exiting non-zero, voided the bandwidth figure that the fault must move. Otherwise the bench exits with an error when ngspice fails or stops early, when a block measurement cannot be made, when the oscillator table is incomplete or does not rise with vc, when the build or a model run fails, or when a model run lacks a figure.

## Results

### With the retimer and the DLL turned round

Each column comes from `signoff sim signoff/jinrel.toml model --corner C --out build/model_C` on commit 55fec3b, run from an export of that commit. The circuits are those of the runs below with the retimer of commit f44cbc4 added as a measured block. The model runs with the retimer (div_i as clk_div, div_q into the second XOR) and the DLL turned round, with the DLL figures of the present XOR-balanced lock deck standing in for the turned DLL's (Block measurements). Bandwidth, peaking, lock time, lock phase and supply step come from the model with parameters measured on the schematic, and rj_ps is an estimate.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bw_min_mhz | at least 4 | 8.0245 | 7.3892 | 8.4808 |
| bw_max_mhz | at most 12 | 8.1610 | 7.6746 | 8.6093 |
| peaking_db | at most 3 | 1.3736 | 1.1554 | 1.7741 |
| rj_ps | at most 5 (stretch 4) | 2.9469 | 4.0576 | 2.4479 |
| lock_time_us | at most 4 | 3.3481 | 3.3482 | 3.3482 |
| supply_step_deg | at most 45 | 16.39 | 32.59 | 6.75 |
| lock_phase_n6_deg, n8, n10 | | 102.90, 89.19, 89.24 | 108.58, 91.63, 91.83 | 104.38, 93.82, 95.94 |
| settled_phase_n6_deg, n8, n10 | | 102.89, 89.19, 89.25 | 108.63, 92.13, 91.87 | 104.38, 93.82, 95.94 |
| lock_outside_middle | | 0 | 9 | 0 |
| retime_delay_ps | | 66.809 | 90.116 | 52.214 |
| retime_lag_n6_deg, n8, n10 | | 53.98, 38.95, 29.98 | 51.81, 36.78, 27.81 | 55.36, 40.34, 31.36 |
| quarter_error_n6_ps, n8, n10 | | −1.580, −0.801, −1.450 | −2.304, −1.030, −2.207 | −1.171, −0.714, −1.046 |
| delay-line term at the worst N (ps rms) | | 0.808 | 0.601 | 1.089 |
| cpu_s | | 667.3 | 653.8 | 764.7 |

Every row of the bench was met at the three corners except random_jitter_stretch at ss_hot (4.0576 ps against 4 ps), which the run below also missed. The lock phases are measured against div_i, the clock that the first XOR and the lock monitor see, and the settled phases equal those of the runs below within 0.01°, because the loop places div_i where vc asks, whatever the retimer's delay. The ratio of the two lines' delays sets the lock point as before: with the ruler locked to T/4, the reference line at ss_hot sits 1.23 ps short of it, and the lock moves by half of that, as the replica's 1.25 ps did. The bandwidths, peaking, lock times and supply steps differ from the runs below by at most 0.08° (supply_step_deg at ff_cold). rj_ps rose by about 0.005 ps at tt and ss_hot and by 0.029 ps at ff_cold. The ruler's noise now reaches the detector at twice the weight of the replica's inside the DLL's bandwidth, because its detector samples it once a period, and not at all outside it (random-jitter reference, Delay lines of the pair). ff_cold has the shortest time constant and so the widest bandwidth. The retimer decks took about 80 s of CPU each at ss_hot in a scratch run with the full six periods, and the bench now runs three periods fewer.

### With the pair and the filter of 0.5 pF and 8 pF

Each column comes from `signoff sim signoff/jinrel.toml model --corner C --out /work/runs_s23/model-pair/model_C` on commit 11d5d95, and the last from the same command at ss_hot with `--at res_scale=0.8 --at cap_scale=0.8` (out model_ss_hot_rc08). The loop filter is that of circuits/loop_filter.sp (two resistors of 200 kΩ read as R1 = 100 kΩ, R2 = 13 kΩ, C = 8 pF, C3 = 0.5 pF, each scaled by the corner's res_scale and cap_scale), and the model runs with the pair and the delay line measured at the same corner. Bandwidth, peaking, lock time and supply step come from the model with parameters measured on the schematic. rj_ps is an estimate.

| Figure | Limit | tt | ss_hot | ff_cold | ss_hot, R and C at 0.8 |
|---|---|---|---|---|---|
| bw_min_mhz | at least 4 | 8.0245 | 7.3892 | 8.4808 | 7.0816 |
| bw_max_mhz | at most 12 | 8.1610 | 7.6746 | 8.6093 | 7.9951 |
| peaking_db | at most 3 | 1.3736 | 1.1554 | 1.7741 | 2.0078 |
| rj_ps | at most 5 (stretch 4) | 2.9424 | 4.0521 | 2.4193 | not printed (estimate refused) |
| lock_time_us | at most 4 | 3.3481 | 3.3482 | 3.3482 | 3.3481 |
| supply_step_deg | at most 45 | 16.38 | 32.57 | 6.83 | 42.79 |
| lock_outside_middle | | 0 | 9 | 0 | 0 |
| flag_phase_outside_middle | | 0 | 9 | 0 | 0 |
| peaking_n6_db, n8, n10 | | 1.374, 1.359, 1.369 | 1.152, 1.130, 1.155 | 1.760, 1.756, 1.774 | 1.847, 1.988, 2.008 |
| bw_n6_mhz, n8, n10 | | 8.025, 8.161, 8.070 | 7.425, 7.675, 7.389 | 8.583, 8.609, 8.481 | 7.995, 7.184, 7.082 |
| band_n6, n8, n10 | | 11, 8, 6 | 8, 5, 3 | 15, 12, 10 | 13, 11, 9 |
| settled_phase_n6_deg, n8, n10 | | 102.89, 89.19, 89.25 | 108.63, 92.13, 91.86 | 104.38, 93.82, 95.94 | 75.65, 97.88, 99.87 |
| kd_v_per_rad | | 0.21297 | 0.19933 | 0.22525 | 0.19357 |
| hold_r_ohm | | 931.3 | 1179.6 | 712.9 | 915.3 |
| dll_min_delay_ps | | 307.929 | 514.846 | 182.887 | 380.509 |
| dll_ref_delay_ps | | 1000.147 | 1013.058 | 988.771 | 1004.879 |
| dll_div_delay_ps | | 1000.769 | 1014.304 | 989.168 | 1001.237 |
| dll_max_delay_ps | | 2500.837 | 2467.873 | 2209.010 | 1230.792 |
| dll_tau_ns | | 29.467 | 44.623 | 19.941 | 21.870 |
| dll_settle_ns | | 124.86 | 174.41 | 87.53 | 90.42 |
| dll_vctl_v | | 0.3060 | 0.3187 | 0.2944 | 0.2334 |
| cpu_s | | 505.3 | 474.9 | 542.0 | 479.4 |

Rows missed: random_jitter_stretch at ss_hot (4.0521 ps against 4 ps), and random_jitter and random_jitter_stretch on the ss die with R and C at 0.8, where no rj_ps was printed (Design failures met). Every other row of the bench was met in these four runs. The peaking stays inside the 2.2 dB that the filter's choice allows (0.8 dB inside the 3 dB limit) over N, the three corners and the ss die with R and C at 0.8, whose 2.008 dB at N = 10 leaves 0.19 dB. The filter study's linear estimate for that die had given 2.07 dB at N = 6 (doc/filter_with_pair.md).

The two DLL decks took 96 s of CPU at tt in a scratch call of `corner.line_figures` with the tt run's header and cell netlist, on the bench code of the same commit. The dll bench's own figures at tt on the same circuits (`signoff sim signoff/jinrel.toml dll --corner tt --out /work/runs_s23/model-pair/dll_tt`) agree with this bench's lock deck: reset delay 307.93 ps, delay 1000.1 ps, replica error +0.672 ps (the largest cycle, against a mean of +0.62 ps here) and vctl 0.306 V.

### Before the pair

Each column comes from `signoff sim signoff/jinrel.toml model --corner C`, run on commit 55766bb (ss_hot and ff_cold) and on ad1534b, which changes only the jitter estimate (tt). Bandwidth, peaking and lock time come from the model with parameters measured on the schematic at the same corner. rj_ps is an estimate.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bw_min_mhz | at least 4 | 6.00 | 3.81 | 7.23 |
| bw_max_mhz | at most 12 | 6.48 | 4.94 | 7.73 |
| peaking_db | at most 3 | 1.14 | 1.20 | 1.33 |
| rj_ps | at most 5 (stretch 4) | 405 | 85.9 | 5.21 |
| lock_time_us | at most 4 | 3.348 | 3.348 | 3.348 |
| lock_outside_middle | | 0 | 0 | 0 |
| flag_phase_outside_middle | | 3 | 9 | 0 |
| CPU time of the bench (s) | | 435 | 436 | 435 |

The table above was run before the oscillator's repair and noise scale, and its rj_ps figures at tt and ss_hot are not valid estimates (see the failures below). With the scaled oscillator and the always-on hold ladder, the same command on the jfix branch (commit 572dcb4, `--out build/model_C`) gave:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bw_min_mhz | at least 4 | 7.94 | 6.84 | 8.36 |
| bw_max_mhz | at most 12 | 8.03 | 7.07 | 8.91 |
| peaking_db | at most 3 | 0.98 | 0.89 | 1.22 |
| rj_ps | at most 5 (stretch 4) | 2.80 | 3.95 | 2.41 |
| lock_time_us | at most 4 | 3.348 | 3.348 | 3.348 |
| CPU time of the bench (s) | | 368 | 348 | 361 |

Moving the shared code into benches/corner.py and solving the hold levels one tap a deck changed no figure. `signoff sim signoff/jinrel.toml model --corner tt --out build/model_tt` on commit 4c3483e and `--out build/model_tt_base` on its base 59cd749 printed the same 51 figures to the last digit (bw_min_mhz 8.1107, bw_max_mhz 8.2514, peaking_db 0.9681, rj_ps 3.0452, lock_time_us 3.3482, supply_step_deg 18.14, and the same hold levels), with cpu_s 411.3 and 443.4 s while other simulations shared the machine.

The lock points and loops below are those of the first table's runs. Lock points and loops without a forced phase:

| Corner | N | Band | Level | Phase after the flag (deg) | Settled phase (deg) | vc_lock (V) | Kv (MHz/V) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 11 | 11 | 105.4 | 106.2 | 0.4100 | 1116 | 6.48 | 1.09 |
| tt | 8 | 8 | 9 | 96.5 | 97.9 | 0.3791 | 1467 | 6.39 | 1.10 |
| tt | 10 | 6 | 11 | 107.0 | 106.9 | 0.4124 | 1724 | 6.00 | 1.14 |
| ss_hot | 6 | 7 | 7 | 68.7 | 84.5 | 0.3108 | 908 | 4.94 | 1.04 |
| ss_hot | 8 | 4 | 6 | 67.0 | 77.3 | 0.2860 | 1179 | 4.82 | 1.05 |
| ss_hot | 10 | 2 | 10 | 103.3 | 102.1 | 0.3732 | 1173 | 3.81 | 1.21 |
| ff_cold | 6 | 15 | 9 | 99.4 | 99.4 | 0.4051 | 1263 | 7.73 | 1.28 |
| ff_cold | 8 | 12 | 8 | 93.4 | 93.3 | 0.3810 | 1651 | 7.58 | 1.30 |
| ff_cold | 10 | 10 | 9 | 100.8 | 100.7 | 0.4104 | 1969 | 7.23 | 1.33 |

Kd is 0.213, 0.199 and 0.225 V/rad, and hold_r 1198, 1569 and 893 Ω at tt, ss_hot and ff_cold. Every cold start locked in 3.336 to 3.348 µs, because the sequencer's steps take a fixed number of reference cycles and no check failed. The closing phase moved the lock phase after the flag over up to 18° at ss_hot and under 1° at ff_cold, and left the lock time unchanged. The middle-half counts cover all 27 runs of a corner.

## CPU time

The bench's CPU time is the sum over the script and every process it starts, as the bench prints it (cpu_s). The oscillator table takes most of the block measurements, and the Verilator build most of the cold starts. The figures below come from `signoff sim signoff/jinrel.toml model --corner C --out build/NAME` on commit 1d55709 (before) and on commit 3a03c7c (after), which shortens the oscillator runs (oscillator reference, section Run settings). The other runs of the bench are unchanged. The times were taken while other simulations shared the machine.

| Part (CPU s) | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| block measurements | 259 | 174 | 269 | 171 | 261 | 164 |
| model build and 27 cold starts | 35 | 32 | 36 | 31 | 34 | 28 |
| jitter estimate | 146 | 124 | 143 | 125 | 143 | 135 |
| whole bench, user and system time of `signoff sim` | 441 | 331 | 449 | 328 | 439 | 328 |

| Figure | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| bw_min_mhz | 7.9371 | 7.9432 | 6.8363 | 6.8324 | 8.3588 | 8.3822 |
| bw_max_mhz | 8.0318 | 8.0365 | 7.0731 | 7.0779 | 8.9076 | 8.8897 |
| peaking_db | 0.9791 | 0.9787 | 0.8854 | 0.8856 | 1.2234 | 1.2214 |
| lock_time_us | 3.3482 | 3.3482 | 3.3481 | 3.3481 | 3.3481 | 3.3481 |
| lock_outside_middle, flag_phase_outside_middle | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| vc_lock_n8_v | 0.3522 | 0.3524 | 0.2868 | 0.2867 | 0.4024 | 0.4030 |
| rj_ps (estimate) | 2.7962 | 2.8457 | 3.9524 | 3.8744 | 2.4091 | 2.3765 |
| empty-slot scatter of the estimate (ps rms) | 0.079 | 0.090 | 0.024 | 0.031 | 0.102 | 0.083 |
| largest ratio of that scatter to a node's rms shift | 0.18 (a1) | 0.19 (a1) | 0.09 (vbn) | 0.11 (vbn) | 0.33 (q) | 0.37 (a2) |

Every band, level and block parameter (pd_high_v, pd_low_v, win_hi_v, win_lo_v, hold_tau_ns, hold_r_ohm, kd_v_per_rad) is the same before and after. The oscillator table moves by up to 0.07 % in any entry (osc bench before and after, same corners), which moves vc_lock by up to 0.6 mV, the lock and settled phases by up to 0.5° and Kv, bandwidth and peaking by up to 0.3 %. The jitter estimate is unchanged, but it moves by up to 2 % with a lock point this close. Its floor ratio at ff_cold went from 0.33 to 0.37 with the 0.6 mV move of vc, and scratch calls of the estimate near that point gave 0.28 to 0.49, so the check's margin was as thin as before. The estimate's kicks now fall on whole steps of a 1.6 ps step, which gave 0.06 at ff_cold and at most 0.10 within 0.6 mV of that lock point, for 47 to 63 s more CPU a corner (random-jitter reference, section Numerical floor).

## Planted fault

tests/faults/converter_half_resistor.patch halves Rs in vi_conv, which raises the follower's share of the mirror current and its slope. signoff/model.toml held it as the fault fault_converter against bandwidth_high. On a patched copy, `signoff sim signoff/jinrel.toml model --corner ff_cold` gave bw_max_mhz = 13.53 at N = 6 (Kv 2198 MHz/V in band 15), so bandwidth_high fails. That run took 501 s of CPU. A copy with a later converter (Rs 8.8 kΩ, Roff 6.45 kΩ, and a wider steering pair in ramp_core) gave bw_max_mhz = 8.34 at ff_cold as it stands and 14.62 with Rs at 4.4 kΩ, so the fault still fails bandwidth_high there. The run of that copy without the fault stopped in the jitter estimate, after it had printed its bandwidths. With the shorter runs of commit 3a03c7c, a patched copy gave bw_max_mhz = 14.84 at N = 6 (Kv 2419 MHz/V in band 15) at ff_cold (`signoff sim signoff/jinrel.toml model --corner ff_cold` in the copy, 321 s of CPU), so bandwidth_high still fails. Its jitter estimate finished, with the empty slots scattering 0.139 ps rms, 0.40 of the comp_a1 kicks' rms shift. Since signoff reruns the bench at every corner for the fault, which added the bench's CPU time three times to a full run, the fault is now held against the osc bench's row kvf_max in signoff/osc_fault.toml (oscillator reference, Planted faults).

## Design failures met

**Lock points outside the middle half at ss_hot, N = 6.** With the pair and the new filter, all nine cold starts at N = 6 settle at 108.63° (band 8, level 11, vc 0.3960 V), 0.63° past the middle half, and lock_outside_middle and flag_phase_outside_middle are 9 at ss_hot (run of Results). In the same run 1.5 GHz lies at about 0.42·VDD in band 7 and 0.60·VDD in band 8, so band 7 would have put the lock near 75°. The lock phase follows vc alone here (the replica differs from the reference line by 1.2 ps, 0.06°), so the landing comes from the band search and the oscillator table, not from the pair. The cause of the choice of band 8 was not established, and no fix is made. It is not a row of the bench, but it is the case of design-review finding 22.

**Jitter estimate refused on the ss die with R and C at 0.8.** The empty slots of the kicked run scattered by 0.069 ps rms, 0.66 of the 0.105 ps rms shift of the vbn kicks, against the rule of at most 0.5, so the estimate refused and rj_ps was not printed (run of Results). The cause is the numerical floor of the kicked transient against the small shifts of the vbn kicks on that die, not the delay lines, whose term comes after the kicks. No fix is made. A larger vbn charge or a finer step would be the first things to try, each checked for linearity as in the random-jitter reference.

**Bandwidth under 4 MHz at ss_hot, N = 10.** The loop at N = 10 locks in band 2, where Kv/f is 0.47/V, so K/2π is 23.4 MHz against the 27 MHz that the loop design assumes, and the bandwidth is 3.81 MHz. The cause is the loss of Kv/f in the fast bands at ss_hot, where t_d is a larger share of the period (design-review finding 19). No fix is made in the bench, and bandwidth_low stays a failing row until the oscillator or the filter raises the loop gain there.

**Lock phase after the flag at ss_hot.** The phase over the 16 reference cycles after the lock flag lies outside the middle half in 9 of the 27 runs at ss_hot: N = 8 in seven runs (62.3 to 71.4°), N = 6 without a forced phase (68.7°) and N = 10 closing at 270° (114.1°). Over the filter's slow tail the phase then settles to 84.5°, 77.3° and 102.1°. The flag comes before the tail has settled because the hold level differs from the settled vc by up to half a tap plus the interpolation error. Every settled lock point lies in the middle half, but a frequency step soon after the flag at ss_hot can start from 62°, nearer the detector's fold at 0° than the 72° that design-review finding 8 allows for.

**Jitter estimate spoiled by one .noise run.** At tt the converter term of the jitter estimate came out at 394 ps, which made rj_ps 405 ps. One of the 20 .noise runs of vi_conv (the bias point with isrc at 0.455 V) returned a flat 3.6 nA/√Hz, about 160 times the others, and the phase-noise sum took it as it was. At ss_hot the converter term was 79 to 86 ps, which points to the same fault, but that run's .noise output was not kept and was not examined. The cause was a cold operating point of the .noise deck that converged to a false solution without a warning. The estimate now starts each noise deck from a nodeset of a checked operating point and refuses any bias point that fails its checks (random-jitter reference, section Failures met).

**Retimer deck without an operating point at ss_hot.** The first form of the divider and retimer deck solved an operating point before its transient. At ss_hot it failed dynamic gmin, true gmin and source stepping ("trouble with node qn") on the N = 6 deck, and the bench stopped, while the same deck solved at tt. The flops are TSPC stages whose dynamic nodes have no DC level of their own, as the loop bench already found for whole cores. The deck now starts under uic from the clock's own levels, and the first two divided periods, which the measurement leaves out, settle the flops. A scratch run of that deck at ss_hot, with the header and cell netlist of the failed run, gave 90.2 ps from q to div_i at N = 6 and a lag of 51.8° behind div2's output.

**Hold levels without an operating point on a die with R and C at 0.8.** The hold levels were once solved as 16 vc_hold copies in one operating point. On the tt die with R and C at 0.8, at −40 °C and 0.665 V (the drift bench's end cold_low), that deck failed gmin stepping, true gmin stepping and source stepping after about 5 CPU minutes, and the drift bench stopped without a figure. One copy alone converged by dynamic gmin stepping with the same header and netlist. Each tap now runs in a deck of its own. At that end the 16 decks took 3.9 s of CPU together (a scratch call of corner.hold_levels on commit f91da74), and the drift bench there gives its figures (doc/drift.md, Die with R and C at 0.8).

## Tests

tests/test_model_bench.py checks the bench's own measurement code with known answers, in under a second.

| Test | Check |
|---|---|
| test_slope_of_a_straight_band | a linear band gives its slope at every vc |
| test_slope_of_a_curved_band_follows_vc | a parabola f = 1 GHz + 3 GHz/V·v − 2 GHz/V²·v² on five points gives 3 − 4v GHz/V at five vc |
| test_slope_rejects_a_garbled_row_or_a_far_vc | points out of order, a NaN, a short row and a vc far outside the table raise |
| test_table_check_rejects_a_garbled_table | a missing band, a NaN, a short row, a falling row and a zero frequency raise |
| test_worst_lock_time_in_both_orders | the worst of three unequal lock times and its run, in both orders |
| test_missing_or_garbled_figure_of_a_model_run_fails | a run without lock_time_us, a figure that is not a number and a NaN raise |
| test_cold_starts_fail_on_a_missing_figure | a model run lacking vc_lock stops the bench with the run named |
| test_cold_starts_sample_the_whole_turn | each N runs once without a forced phase and over closing phases around the turn, 270° included |
| test_kv_is_taken_in_the_band_where_each_ratio_locks | each N takes Kv from its own band (slopes 2.0, 1.0 and 1.5 GHz/V) |
| test_retimer_delay_lag_and_quarter | ideal edges with 40 ps from q to div_i, 45 ps from the clock to div_q and a 120 ps divider give those delays, a lag of 37.8° and a quarter error of +5 ps at N = 8, and at N = 6 the quarter from qb with −5 ps |
| test_retimer_edges_that_cannot_be_read_fail | a div_q that never moves, a div_i a whole period late and a div_q a period late raise |
| test_bandwidth_span_in_both_orders | least and greatest of unequal bandwidths in both orders, and a NaN raises |
| test_settling_time_constant_of_two_modes | a 1 ns and a 20 ns mode give 20 ns within 1 %, rising and falling |
| test_settling_time_constant_rejects_a_flat_or_ringing_wave | a flat and a ringing wave raise |
| test_hold_resistance_without_the_filter_zero, test_hold_resistance_with_r2 | hold_r = τ/C with R2 open, and 1 kΩ from the closed form with R2 = 13 kΩ |
| test_threshold_of_a_single_step | a step at 0.52 V and a fall at 0.18 V, and a second crossing raises |
| test_load_sweep_rejects_garbled_files | a wrong header, a non-number, a short row, a NaN and a falling sweep raise |
| test_supply_slope_in_both_orders | 1.5 and −0.4 GHz/V from runs at 0.693 and 0.707 V, given in either order |
| test_supply_slope_rejects_a_missing_or_garbled_run | one run, a missing or non-numeric frequency, a NaN and two runs at one supply raise |
| test_supply_sensitivity_holds_each_lock_point | each N runs its own band and vc at VDD − 35 mV and VDD and gets its own slope |
| test_worst_step_in_both_orders, test_supply_steps_keep_a_slip_apart | the largest excursion and its N, and a run that slipped is kept out of it |
| test_hold_levels_one_deck_a_tap | every tap runs in a deck of its own with one vc_hold copy, and the levels come back in tap order |
| test_hold_levels_fail_when_a_tap_has_no_operating_point | a report that lacks one tap's vc, names the wrong node for vcap, stops before the end of its control block or prints NaN raises |
| test_hold_levels_stop_on_a_failed_deck | a deck that ngspice fails stops the measurement |
| test_line_time_constant_of_an_exponential_approach | delays that approach 1000 ps from 300 ps with τ = 15, 30 and 60 ns give τ within 2 %, the reset and both lock delays (replica 5 ps slow) and the time to enter 10 ps |
| test_line_approaching_from_above_and_a_fast_replica | an approach from 1500 ps gives the same τ, and a replica 7 ps fast keeps its sign |
| test_line_that_does_not_settle_fails, test_garbled_line_runs_fail | a slow approach, a late jump, no cycle before the release, too few cycles, unequal lengths, a NaN and a short replica raise |
| test_longest_delay_from_one_edge_of_each_kind | rising and falling delays of 2 and 3 ns, in both orders, give 2.5 ns |
| test_longest_delay_failures | a line that does not invert, an output that never moves and an input without edges raise |
| test_model_params_carry_the_line | the parameter set carries dll_enable = 1 and every DLL figure, and retime_enable = 1 with the measured retime_delay |

tests/test_model_sim.py checks the supply in the model. A parameter file with kvdd reads back, and a duplicated or garbled kvdd line fails in the reader and in the model. kvdd = 0 gives the same cold start as a file without it, and a step of 0 V moves the phase by under 0.05°. With every band at 2.0 GHz + 1.54 GHz/V·(vc − 0.35 V) and N = 8, the settled phase under the step must lie within 0.3° of 180°·(0.35 V − kvdd·dv/Kv)/(vdd + dv) − 90° for kvdd = 0, 0.5, 1 and −1 GHz/V, the excursion must grow by 2 ± 0.5 times from 0.5 to 1 GHz/V, and at 3 GHz/V the run slips and prints no excursion.
