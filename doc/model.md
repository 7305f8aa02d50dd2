# Real-number model

The model is the whole IP in SystemVerilog. `jinrel_model` (model/jinrel_model.sv) wires the unchanged controller `jinrel_ctrl` to `jinrel_core_model` (model/jinrel_core_model.sv), which stands for the analog side of circuits/jinrel_core.sp with real-valued state. The model is event-driven and has no time step. Its state changes only at an input edge or an oscillator edge, and between two events the filter and the oscillator phase are solved in closed form. It is compiled by Verilator 5 with `--binary --timing` and one build job.

## Ports

`ref` is a SystemVerilog keyword, so the reference input is called `clk_ref` in both modules, as it is in the controller. Every other port has the name it has in the core netlist or the controller.

| jinrel_model port | Direction | Function |
|---|---|---|
| clk_ref | in | reference, 250 MHz |
| en | in | IP enable, active high |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register port of the controller, clk_ref domain |
| clk_out | out | oscillator output, high for the first half of each cycle |
| clk_div | out | divided clock, f_out/N, 50 % duty |
| reg_rdata[7:0], locked, ref_absent, out_of_range | out | from the controller |
| vc, vcap | out, real | filter node voltages (V) |
| f_osc | out, real | oscillator frequency (Hz), 0 while en is low |

`jinrel_core_model` has the ports of jinrel_core (en, clk_ref, therm[15:1], s0, s1, hold, level[3:0] in, clk_out, clk_div, vc_hi, vc_lo out) and the same three real outputs, and also the inputs dll_rst_n and pair_en, which jinrel_model takes from the controller. They act only with dll_enable set in the parameter file. Both modules take the parameter file from their string parameter `PARAM_FILE`, or from the plusarg `+params=FILE` when the parameter is empty.

## Equations

### Filter and hold

R1 runs from the detector output u to vc, R2 from vc to vcap, C3 is on vc and C on vcap. While hold is high, vc and vcap are each pulled to the tap level V_h = hold_level[level] through hold_r, so g_h = 1/hold_r, and g_h = 0 while hold is low.

    C3 dvc/dt   = (u − vc)/R1 + (vcap − vc)/R2 + g_h (V_h − vc)
    C  dvcap/dt = (vc − vcap)/R2 + g_h (V_h − vcap)

With x = (vc, vcap) this is x' = A x + b, with A and b constant between events because u, hold and level change only at events. The solution is x(t) = x_f + P_1 e^(λ_1 t) d + P_2 e^(λ_2 t) d, where x_f = −A⁻¹b is the final value, d = x(0) − x_f, λ_1,2 are the eigenvalues of A and P_1 = (A − λ_2 I)/(λ_1 − λ_2), P_2 = I − P_1. The off-diagonal terms of A have a positive product, so the eigenvalues are real, negative and distinct, and no special case is needed. The model also keeps the running integral of vc, which is exact in the same form and gives the mean vc over any window.

| Corner (R and C scale) | Fast mode | Slow mode | Fast mode in hold (hold_r = 1.5 kΩ) | Slow mode in hold |
|---|---|---|---|---|
| tt (1.0) | 10.9 ns | 1.78 µs | 1.33 ns | 20.4 ns |
| ss_hot (1.2) | 15.7 ns | 2.57 µs | 1.62 ns | 24.8 ns |
| ff_cold (0.8) | 7.0 ns | 1.14 µs | 1.03 ns | 16.0 ns |

These open-loop time constants follow from the typical filter values. The closed loop's slow tail is about 160 ns (see the loop reference).

### Oscillator

The frequency f(band, vc) is interpolated linearly in vc between the points of the parameter table. Outside the table's range the end segment is extended as a straight line. The model refuses a table whose extension gives a frequency of zero or below anywhere between 0 and VDD. The band is the number of ones in therm, and a code that is not a thermometer code fails the assertion `therm_not_thermometer` (the band is then still the count of ones). Selecting a band that the parameter file does not give stops the run with a fatal error once the oscillator runs in that band.

The oscillator phase φ is counted in cycles. clk_out is high while the fractional part of φ is below 0.5, so an edge falls due at every multiple of 0.5. Between events φ advances by the integral of f(vc(t)). At every event the model solves for the time at which φ reaches the next multiple of 0.5, assuming no input moves, and schedules an edge there. An input event in between cancels that edge and schedules a new one. When en rises, φ starts at 0.5 with clk_out low and the divided clock low.

### Phase integration and its error

Over an interval Δt the model replaces f(vc) by the straight line of the table segment that holds vc at the middle of the interval and integrates that line exactly against the closed-form vc(t):

    Δφ = (f_s − k_s v_s) Δt + k_s ∫ vc dt

where k_s is the segment's slope and (v_s, f_s) its lower point. This is exact while vc stays inside one segment, which covers nearly every interval. The edge time is found by a bracketed Newton iteration on the same expression, to 1e-12 cycles.

The only error comes from an interval in which vc crosses a table point where the slope changes by Δk. If vc moves by Δv in the interval and nearly linearly (Δt is far below the fast filter mode), the error is at most |Δk|·|Δv|·Δt/8 cycles. An interval is at most half an oscillator period (0.25 ns at 2.0 GHz, 0.63 ns at the 0.8 GHz floor of the divider), because every oscillator edge is an event. In lock inside the middle half of the window, vc moves at most 0.6·VDD/(R1·C3) = 4.2 mV/ns, so Δv ≤ 1.1 mV at 2.0 GHz. With |Δk| taken as large as a whole band's gain (1.5 GHz/V), one crossing costs at most 5e-5 oscillator cycles, which is 0.002° at the divided clock for N = 8, against a fast mode of 7 to 16 ns and a loop tail of about 160 ns. A level change during hold moves vc by up to about 0.1 V within one interval (the hold fast mode is 1.0 to 1.6 ns), so a crossing there can cost up to about 0.1 oscillator cycle. That only happens in the settling wait that follows the change, before the next count window opens.

Edge times are rounded to the 1 fs time precision of the simulation. The phase itself is integrated from the simulated time, so this rounding does not accumulate.

### Dividers

div345 and div2 are modelled together as one counter of rising oscillator edges. With M = 3, 4 or 5 from (s0, s1) = (0, 0), (1, 0) and (0, 1), the divider's output rises on every 2M-th rising edge and falls M rising edges later, so it has 50 % duty and N = 2M. A ratio change takes effect from the next count. s0 and s1 both high fails the assertion `div_ratio_illegal` and leaves the ratio as it was. Without the retimer the divider's output is clk_div, and each of its edges follows its oscillator edge by div_delay.

### Retimer

With retime_enable = 1 the model carries the retimer of circuits/retimer.sp, and clk_div is its output div_i. The first flop takes the divider's output at the rising oscillator edge after the one at which the divider changed, so div_i changes one oscillator period after the divider's edge, and retime_delay after that oscillator edge. div_q is div_i moved by M half periods of the oscillator, which is N/4 periods (2 at N = 8, 1.5 at N = 6 and 2.5 at N = 10), and also comes out retime_delay after its own oscillator edge, rising or falling. In lock div_q − div_i is therefore exactly T/4, and the model has no quarter error ε. A ratio change lengthens or shortens the quarter by one half period at each oscillator edge until it holds M half periods again.

The transistor divider's own delay does not appear, because the flop retimes it away while it stays under one oscillator period. The model bench checks that on transistors (Block measurements in the model bench reference). div_i and not the divider's output is the loop's divided clock: the first XOR, the controller's clk_div (lock monitor and band counter) and the turned DLL's ruler take it. div_delay and the retimer exclude each other.

### Detector and window comparator

The detector output u is pd_high while clk_ref and clk_div differ and pd_low while they agree. vc_hi is high while vc is above win_hi and vc_lo while vc is below win_lo. Both flags are updated at every event, so they lag a crossing by at most one event interval (half an oscillator period, or half a reference period while the oscillator is stopped). The controller samples them through two-flop synchronisers on the 4 ns reference, so this lag does not matter.

### Delay line and detector pair

With dll_enable = 1 the model adds the quadrature pair. Without the retimer it is the XOR-balanced DLL of the present core, described first. With retime_enable = 1 the DLL is turned round, as described after it.

#### XOR-balanced DLL

The pair is a delay line on the reference, its replica on clk_div and the second XOR. The reference line has the delay d, and the replica, which shares its control, has d·dll_div_delay/dll_ref_delay at every instant, the ratio of the two lines' delays at lock on transistors. While dll_rst_n is low, d is the corner's shortest delay (dll_min_delay). While dll_rst_n is high and reference edges arrive, d moves toward the last reference period times dll_ref_delay/dll_period, the share of the period at which the transistor line locked, with the time constant dll_tau. When no reference edge has come for 1.5 periods, the line's lock detector sits high and its pump lowers the control, so d moves toward the longest delay (dll_max_delay) with the same time constant. The next reference edge turns it back toward the lock point. When dll_rst_n rises with the reference absent, d starts from the shortest delay toward the longest.

Each line is inertial. An input edge that comes less than d/8 (one of the eight stages) after the previous one cancels that edge's pending output and is lost itself, so a pulse shorter than a stage's delay does not pass. Every other edge comes out d after it went in, with d taken when it went in. A reference line that has passed no edge over two reference periods while the reference runs gives its lock detector a duty of one half, the pump's balance point, so d then stays where it is until the line passes edges again. A line that swallows edges therefore stays dead, as the circuit would. The model's lines do not invert, because the second XOR of the circuit sees both of its inputs inverted.

While pair_en is low, u is the first detector alone, as without the pair. While pair_en is high, the two detectors drive vc through 2·R1 each, so u is pd_low + (pd_high − pd_low)·(x1 + x2)/2, with x1 = clk_ref XOR clk_div and x2 the XOR of the two line outputs. A line that passes no edges leaves x2 constant, which halves Kd and moves the lock point, and the assertion pair_line_dead reports it.

#### DLL turned round

With the retimer the line on the divided clock is the ruler. It takes div_i, and its detector compares the ruler's output with div_q, so the ruler's delay r settles to the gap from the last div_i rising edge to the following div_q rising edge, which is N/4 oscillator periods and T/4 in lock. At every div_q rising edge the target becomes that gap, bounded by dll_min_delay and dll_max_delay, and r moves toward it with the time constant dll_tau. During the band search and frequency acquisition r therefore follows N/4 periods of the oscillator of the moment, or rests at its shortest delay where N/4 periods are shorter. While dll_rst_n is low r is dll_min_delay, and after its rise r starts from there toward the last gap. The ruler needs no reference, so the drift toward the longest delay of the XOR-balanced DLL does not occur.

The reference line copies the ruler on the same control. Its delay is r·dll_ref_delay/dll_div_delay at every instant, the ratio of the two lines' delays at lock on transistors, and it delays the reference into the second XOR, whose other input is div_q. x1 is clk_ref XOR div_i, and x2 the reference line's output XOR div_q. A reference line slower than the ruler by c moves the lock phase later by c/2 (4.5° for 100 ps), because the second XOR carries half of Kd. Both lines keep the inertial rule above, and pair_line_dead watches both.

#### Without the pair

With dll_enable absent or 0, neither line runs, dll_rst_n and pair_en are ignored, and u and every event are those of the model without the pair. predict_divided_rise, which the phase and frequency steps use to place the reference, follows every delayed input of the detectors: clk_div (after div_delay or, with the retimer, through its flops), and with the pair engaged the replica's output or div_q, with the edges already on their way. It assumes that the reference does not move. `signoff sim signoff/jinrel.toml model --corner tt` gave the same 51 figures, to the last printed digit, on commit 88c750d (before the pair) and on commit 94ed04c (schematic and model), among them lock_time_us = 3.3482, supply_step_deg = 18.14, bw_n8_mhz = 8.251, peaking_n8_db = 0.960 and rj_ps = 3.0452. Only cpu_s differed (510.7 and 484.3 s). The loop bench was not run.

### Enable

While en is low the oscillator is stopped, clk_out and clk_div are low and f_osc is 0. The filter still follows the detector, whose output is then pd_high while the reference is high. The controller holds every flop in reset while en is low, except its two phase samplers, which sample a flop held in reset.

## Parameters

The parameter file has one entry a line, `NAME A B VALUE` with two integer indices (0 where unused) and SI units. A line whose first word starts with `#` is a comment. The model stops with a fatal error on a line that does not parse, an unknown name, an entry given twice, a missing scalar, a vc_point that is missing or not strictly ascending, a band whose f_osc does not cover every vc_point, and a missing hold tap.

| Name | A | B | Value | Source at the corner |
|---|---|---|---|---|
| vdd | 0 | 0 | supply (V) | the corner's supply |
| r1, r2, c, c3 | 0 | 0 | loop filter (Ω, F) | the loop_filter subcircuit of the corner's cell netlist, scaled by res_scale and cap_scale (`filter_from_netlist`) |
| pd_high, pd_low | 0 | 0 | detector output while its inputs differ and agree (V) | xor_pd loaded by the filter, measured by the model bench |
| vc_point | 0 | i | control voltages of the table, ascending (V) | chosen by the bench that writes the file |
| f_osc | band | i | oscillator frequency at vc_point i (Hz) | the model bench measures all 16 bands, the loop bench only the band in use |
| hold_level | 0 | tap | level of each of the 16 hold taps (V) | vc_hold with the filter, measured by the model bench |
| hold_r | 0 | 0 | resistance from the tap to vc and to vcap while held (Ω) | fitted by the model bench to vcap's settling in a vc_hold transient |
| win_hi, win_lo | 0 | 0 | window comparator thresholds (V) | DC sweep of win_comp by the model bench |
| div_delay | 0 | 0 | delay from an oscillator edge to the clk_div edge without the retimer (s), optional, 0 when absent | not measured |
| retime_enable | 0 | 0 | 1 adds the retimer and turns the DLL round, optional, 0 when absent | set by the bench that writes the file (1 in the model and drift benches) |
| retime_delay | 0 | 0 | delay from the oscillator edge that clocks a retimer flop to the edge of div_i or div_q (s), needed with retime_enable = 1 and refused without it | the model bench's divider and retimer decks, the mean over N = 6, 8 and 10 |
| dll_enable | 0 | 0 | 1 adds the delay line and the pair, optional, 0 when absent | set by the bench that writes the file |
| dll_min_delay, dll_max_delay | 0 | 0 | the locked line's shortest and longest delay (s), needed with dll_enable = 1 | the model bench's DLL decks (doc/model_bench.md) |
| dll_tau | 0 | 0 | time constant of the locked line's delay toward its target (s), needed with dll_enable = 1 | the model bench's lock deck |
| dll_ref_delay, dll_div_delay | 0 | 0 | the delays at lock of the reference line and of the line on the divided clock (the replica, or with the retimer the ruler), each under half of dll_period, needed with dll_enable = 1 | the model bench's lock deck |
| dll_period | 0 | 0 | the reference period at which the two lock delays were measured (s), needed with dll_enable = 1 | the lock deck's 250 MHz reference |

The model bench is described in its own reference, and the loop bench's comparison in the loop reference.

## Assertions

Every assertion prints a line that starts with `assertion NAME failed` and gives the time and the values involved. All of them count towards `assert_failures` except `lock_point_outside_middle`, which is printed and counted apart because the search can legitimately miss the middle half at a slow corner.

| Name | Module | Fails when |
|---|---|---|
| cycle_slip | jinrel_model | a reference period, with locked high at both of its rising edges, holds other than exactly one clk_div rising edge |
| lock_point_outside_window | jinrel_model | while locked, the mean vc over a reference period lies outside win_lo to win_hi (once for each lock) |
| lock_point_outside_middle | jinrel_model | while locked, the mean vc over a reference period lies outside 0.4 to 0.6 VDD, which is 72° to 108° (once for each lock, counted apart) |
| band_order | jinrel_model | a band step of the search is not 4, then 2, then 1, followed by at most two steps of 1 for the nearest-of-two choice. A new search starts at band 8, and the check rests while BAND_OVR bit 4 is set |
| locked_with_ref_absent | jinrel_model | locked and ref_absent are high together |
| divider_input_range | jinrel_model | a band and level held by the search give a table frequency at that tap outside 0.45 to 8.0 GHz, the range over which the div bench tests div345 (the message names the band, the level and the frequency) |
| pair_without_dll | jinrel_model | pair_en is high while dll_rst_n is low, at a falling reference edge with en high |
| pair_too_early | jinrel_model | pair_en rises fewer than 256 (DLL_WAIT) falling reference edges after the rise of dll_rst_n |
| dll_free_in_start | jinrel_model | dll_rst_n is high at a falling reference edge with the sequencer in START |
| pair_line_dead | jinrel_core_model | with dll_enable = 1 and pair_en high, either line passed no edge over 4 reference periods |
| therm_not_thermometer | jinrel_core_model | therm is not a thermometer code |
| div_ratio_illegal | jinrel_core_model | s0 and s1 are both high |

The nearest-of-two choice can take two steps of 1, because the controller visits band 0 and returns to band 1 when every counted band was too slow.

## Testbench

benches/model_tb.sv (top `model_tb`) holds one standalone `jinrel_core_model` and one `jinrel_model`, and the case chosen by `+case=` drives one of them while the other stays disabled. Every case prints its figures as `name = value` lines and ends with `model_run_complete`. A missing or bad plusarg stops the run with a fatal error. All times in the edge files are in seconds (`%.15e`).

| Case | Plusargs | Run | Figures |
|---|---|---|---|
| phase_step | `+params +band +vc +phase_deg +stop_ns +edges_out [+release_ns=10] [+ref_mhz=250] [+vc_out] [+pair=1]` | the standalone core with N = 8, hold low, the band fixed, vc and vcap preset to vc and the oscillator running from 0. With `+pair=1`, the default, dll_rst_n and pair_en are high from the start and the locked line is preset at its lock delay (dll_ref_delay, or with the retimer dll_div_delay), as the transistor decks preset the DLL's control, and a parameter file with dll_enable = 0 stops the run. `+pair=0` holds both low, so XOR1 drives both resistors. At the release the time of the next clk_div rising edge is predicted with the reference still low, and the reference's first rising edge is placed phase_deg of a reference period ahead of it, so clk_div lags by phase_deg. If that edge would fall before the release, the following clk_div edge is used. | first_ref_ns, ref_edges, div_edges, sim_seconds, assert_failures; every reference rising edge as `r TIME` and every clk_div rising edge as `d TIME` in the edge file, and with `+vc_out` the time and vc at every reference rising edge as `TIME VC` |
| coldstart | `+params +n=6\|8\|10 [+close_phase_deg] [+ref_mhz=250] [+stop_us=6] [+expect_nolock=1] [+edges_out]` | the whole model. The reference runs from 0 with its first rising edge at 0, and en rises a quarter period later. CTRL is written with nsel at the reference rising edge at 16 ns and read back. With close_phase_deg, at the first fall of hold the divided clock is placed so that its next rising edge comes close_phase_deg after the reference edge that clocked hold low. The run lasts stop_us. | locked, lock_time_us (from the rise of en), band, level, lock_phase_deg, vc_lock, end_phase_deg, vc_end, slips, with dll_enable = 1 line_delay_ps (the reference line's delay at the end) and with the retimer ruler_delay_ps, close_ns (with close_phase_deg), out_of_range, sim_seconds, lock_point_outside_middle, assert_failures |
| freq_step | `+params +band +vc +step_pct +step_ns +stop_ns +edges_out [+release_ns=10] [+ref_mhz=250] [+pair=1]` | the phase_step start with the reference placed at the lock phase of the preset vc, 180·(vc − pd_low)/(pd_high − pd_low) degrees, so the loop starts in lock when vc is the level of N·f_ref. From the first reference rising edge at or after step_ns the reference frequency is (1 + step_pct/100) times its start value. | first_ref_ns, step_edge_ns, ref_edges, div_edges, sim_seconds, assert_failures, and the edge file as in phase_step |
| filter_step | `+params +vc +stop_ns` | the standalone core with en low (oscillator stopped), hold low and the reference high, so the detector sits at pd_high, from vc = vcap = vc | vc_end, vcap_end, sim_seconds, assert_failures |

In coldstart, lock_phase_deg is the mean over 16 reference cycles, starting at the first reference rising edge after the lock flag, of the delay from each reference rising edge to the next clk_div rising edge, in degrees from 0 to 360. vc_lock is the mean of vc over the same 16 cycles, from the running integral. slips counts the reference periods, from that first reference edge to the end of the run, that hold other than exactly one clk_div rising edge. A run that does not lock by stop_us is an error unless `+expect_nolock=1`, in which case it prints `locked = 0` and none of the lock figures.

end_phase_deg and vc_end are the lock phase and vc over the last 16 whole reference cycles of the run (information, printed when at least 32 cycles follow the lock flag). The lock flag comes before the filter's slow tail has settled, so the two pairs can differ. For example, the parameter file that a run of the model bench (`signoff sim signoff/jinrel.toml model --corner ss_hot`) wrote, run here with `+case=coldstart +n=8 +close_phase_deg=315`, gave lock_phase_deg = 62.3 and end_phase_deg = 77.3 (model), while vc moved by only 1.2 mV. In steady state the lock phase is 180·(vc − pd_low)/(pd_high − pd_low).

The loop bench's comparison runs phase_step and freq_step with the pair engaged and the DLL figures of the loop bench's own lock run at the corner. `signoff sim signoff/jinrel.toml loop --corner C --out build/loop2_C`, one core at a time (`taskset -c`), gave these agreement figures, model against schematic (tt on an export of commit 55fec3b, ss_hot on 70fed1c, whose loop and model code are the same), against the run of 8ea93c2 with the model's steps on XOR1 alone. The transistor figures at tt are those of 8ea93c2's circuits, and every row of the bench was met at both corners.

| Figure (%) | tt | tt, 8ea93c2 | ss_hot | ss_hot, 8ea93c2 |
|---|---|---|---|---|
| phase_settle_err_pct | 4.1014 | 2.527 | 7.3473 | 5.577 |
| phase_overshoot_err_pct | 14.2841 | 12.65 | 15.274 | 15.15 |
| freq_settle_err_pct | 0.5237 | 0.8376 | 2.5209 | 1.96 |
| freq_overshoot_err_pct | 0.2211 | 2.825 | 5.1284 | 7.084 |

The enable waits for the first reference edge because every flop starts at 0 in Verilator and the controller's asynchronous reset only acts at a clock edge there. Without the wait the core would start in band 0 for the first reference cycle.

## Python driver

benches/model_sim.py raises `ModelError` with a message that names the file, line or figure at fault.

| Function | Result |
|---|---|
| `write_params(path, params)` | writes the parameter file from a dict (scalars as floats, optional div_delay, kvdd, the dll_ and the retime_ entries, vc_point as a list, f_osc as a dict from band to a list over vc_point, hold_level as a list of 16), after checking it |
| `read_params(path)` | the same dict from a file |
| `filter_from_netlist(netlist_path, res_scale=None, cap_scale=None)` | r1, r2, c and c3 of the loop_filter subcircuit, evaluated at SIGNOFF_RES_SCALE and SIGNOFF_CAP_SCALE unless the scales are given |
| `build(work_dir)` | compiles rtl/\*.sv, model/\*.sv and benches/model_tb.sv with Verilator in work_dir and returns the executable's path |
| `run(executable, params_path, case, **plusargs)` | runs one case and returns its figures as a dict |
| `read_edges(path)` | the reference and clk_div edge times of an edge file |

`build` passes `--no-sched-zero-delay`, which is safe because every delay that the model schedules is at least 1 fs, and `--timescale 1ns/1fs` for the controller's files, which carry no timescale of their own. `run` raises on a non-zero exit (the fatal message is quoted), a missing `model_run_complete`, a line that is neither a figure, an assertion message nor Verilator's `$finish` note, a figure given twice or not a number, a figure that the case must print, a non-zero assert_failures and, in coldstart, non-zero slips. `python3 benches/model_sim.py PARAMS CASE NAME=VALUE ... [--repeat K]` builds the model under build/model, runs one case K times and prints its figures with the CPU time of one run.

## Tests

`python3 -m pytest -q tests/test_model_sim.py` builds the model once and takes about 40 s on one core, of which the build is about 25 s. A machine without Verilator fails the tests.

| Test | Known answer |
|---|---|
| test_params_round_trip | a parameter set with and without div_delay and with absent bands reads back equal |
| test_write_params_rejects_bad_tables, test_read_params_rejects_garbled_lines | non-ascending vc_point, short rows, 15 taps, a missing name, a trailing unit, a word for a number, a non-integer index, an unknown name and a repeated entry raise |
| test_garbled_params_fail_in_model | the model itself stops on a missing r2, an absent band that is selected, a descending vc_point and a trailing unit |
| test_filter_step_response | with the detector held at pd_high and the oscillator stopped, vc and vcap at 6 ns and 240 ns agree within 0.1 % with the step response computed in the test by eigen decomposition |
| test_open_loop_frequency_follows_the_table | with pd_high = pd_low = vc the loop is open, and 8/T of clk_div equals the table frequency interpolated between points in bands 5 and 9 within 0.1 % |
| test_phase_step_settles_at_the_lock_phase | a linear oscillator through 2.0 GHz at 0.35 V, stepped to 135° and to 45°, starts within 2° of the step, moves toward 90°, stays within 3° of the cycle-averaged linear loop (solved in the test by eigen decomposition, 1.5° to 2.5° apart, against 15° with Kv halved or doubled) and settles within 1° of 180·vc/VDD = 90° |
| test_frequency_step_moves_the_lock_phase | the same oscillator locked at 90° holds within 0.5° until a 2 % reference step, after which the reference period is 4 ns/1.02 and the phase settles within 1° of 180·(0.35 + 0.02/0.77)/VDD = 96.7° |
| test_coldstart_locks_at_every_n | N = 6, 8 and 10 lock within 4 µs, with no slip, a lock phase within 1° of 180·vc_lock/VDD and an end phase within 0.2° of 180·vc_end/VDD |
| test_coldstart_places_the_closing_phase | with close_phase_deg = 150 the first sampled phase after hold falls is 150° within 3° |
| test_lock_point_outside_the_middle_is_counted_apart | identical bands with 2.0 GHz at 0.27 V lock in band 15 near 69° and count one lock_point_outside_middle without failing the run |
| test_divider_range_assertion | bands at 8.8 GHz at the middle tap fail divider_input_range |
| test_output_parsing, test_coldstart_output_needs_lock_figures, test_read_edges_rejects_garbled | garbled, missing and repeated figures, a missing end line, a failed assertion, slips and bad edge files raise |
| test_run_and_build_failures, test_build_reports_a_compile_error | a missing executable, a missing required plusarg, a plusarg with a unit, a run without lock, Verilator missing from the PATH and a source that does not compile raise |
| test_filter_from_netlist, test_filter_from_netlist_failures | the loop_filter of a typed netlist with a continuation line gives R1 = 120 kΩ, R2 = 15.6 kΩ, C = 12 pF and C3 = 0.8 pF at res_scale 1.2 and cap_scale 0.8; a missing subcircuit, a missing element, an unknown parameter, a misplaced element, a missing file and an unset corner raise |

| test_steps_run_with_the_pair_engaged | the linear oscillator stepped to 135° with the pair engaged starts within 1° of the step, settles at 90° with equal lines and 4.5° earlier (within 0.5°) with the replica 100 ps slow, and with `+pair=0` settles where the equal lines do |
| test_frequency_step_with_the_pair_retunes_the_line | after a 2 % step the pair settles within 1° of 96.7° and within 0.3° of XOR1 alone, because the line follows the shorter period |
| test_the_pair_needs_the_line_in_the_parameter_file | a step with the pair and a parameter file without the line stops with a fatal error |
| test_retimer_parameters_are_checked | a negative or missing retime_delay, a retime_enable of 2 and a retime_delay without the retimer stop the model |
| test_the_ruler_locks_to_a_quarter_period_at_every_n | with the retimer, cold starts at N = 6, 8 and 10 lock without a slip and leave the ruler and the reference line at 1000 ps within 2 ps |
| test_a_slow_reference_line_moves_the_lock_phase_late | a reference line 10 % longer than the ruler (1100 ps against the ruler's 1000 ps) moves the settled lock phase 4.5° later, within 0.5° |
| test_retimed_steps_place_the_reference_against_div_i | with retime_delay at 10 ps and at 90 ps the phase step's first phase is within 1° of 135° and the loop settles within 1° of 90° |

The delay line and the pair are tested through the logic bench, in tests/test_logic.py: the line at a quarter period, a line that passes no edges, and the controller faults that the pair assertions catch (see the controller reference). tests/test_model_sim.py runs cold starts at N = 8 with a replica 100 ps slower and 100 ps faster than the reference line, which must move the settled lock phase by −4.5° and +4.5° (within 0.5°), because the second XOR carries half of Kd. It also checks that a missing dll_div_delay and a lock delay over half of dll_period stop the model.

## Speed

`python3 benches/model_sim.py tests/cases/logic_tt.params coldstart n=8 --repeat 20`, at commit be82929, runs the cold start at N = 8 over 6 µs in 0.044 CPU seconds a run (model, the typed tt parameter set of the logic bench). That is 138 simulated µs per CPU second, with process start and file reading (about 2 ms) included. The same run over 30 µs (`stop_us=30 --repeat 5`) gives 155 µs per CPU second. The transistor loop deck simulates about 0.58 µs in 19.1 to 21.7 CPU minutes (schematic, loop reference), which is 4.5e-4 to 5.1e-4 µs per CPU second, so the model is about 3e5 times faster. The figures are CPU time, taken while the machine carried other runs (load average 5 to 8 on 8 cores).

## Failures met

**Truncated time in Verilator.** In Verilator 5.046 a function that returns `$realtime * 1e-9` returns the time truncated to whole nanoseconds, which put every edge on a 1 ns grid. The time is now copied into a variable before it is scaled.

**Reference stopped by `disable fork`.** The first coldstart waited for the lock flag in a `fork ... join_any` followed by `disable fork`, which also killed the reference generator forked earlier by the same task, so the run never ended. The waits are now plain loops on events.

**Start in band 0.** Verilator starts every flop at 0 and the controller's asynchronous reset found no edge, so therm stayed 0 (band 0) until the first reference edge. The enable now rises after that edge.

**Task named as a variable.** The first delay line kept the time of its last input edge in a variable with the same name as the task that takes the edge, which Verilator 5.046 refuses (a task with the same name as a variable is unsupported in C). The variable is now line_last, one entry for each line.

**Width warning in the model bench's build.** The first key of a cancelled line edge mixed a 64-bit id with the 32-bit line number. The logic bench builds with -Wno-fatal and ran, but the model bench's build treats warnings as errors and stopped on WIDTHEXPAND. The key is now a plain int.

**Dead line brought back by its own loop.** In the first model of the line, d moved toward T/4 whenever the reference ran, even while the line passed no edges. A line whose stages swallowed every edge then shortened itself and recovered within a few hundred nanoseconds, so a dead line could not be shown. In the circuit the lock detector of such a line sees the reference against a constant and sits at half duty, the pump's balance, so the control holds. The model now holds d after two reference periods without an edge from the line.

**Band read before therm settled.** When the testbench set therm and en in the same time step, the enable handler could start the oscillator before the therm handler had run, in whatever band therm had before. Starting the oscillator now reads therm, s0 and s1 itself.
