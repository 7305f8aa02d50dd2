# Output stage of the pair, its ripple, and the loop filter with the pair

With the quadrature pair, the first detector (XOR1, on the reference and clk_div) and the second (XOR2, on both delayed by T/4 = 1 ns) each reach vc through a resistor of 2·R1 = 200 kΩ. XOR2's output is XOR1's shifted by half a period of 500 MHz, so the 500 MHz ripple cancels on vc while the mean, and with it Kd, stays that of one XOR. The output stage pair_steer sits between the detectors and the two resistors. It lets XOR1 drive both resistors until the delay line has locked, so that a dead or unlocked line never halves Kd. Once the ripple cancels, the ripple capacitor C3 and the filter capacitor C can come down, and the last section of this note chooses them with the linear loop analysis.

Nothing here is yet in jinrel_core or loop_filter. The blocks and benches below are drafts in signoff/dll_draft.toml, which CI does not run.

## Output stage

circuits/pair_steer.sp holds two matched static 2:1 selectors, each made of three NAND2 gates. Selector A drives resistor A and always passes y1 (XOR1), because its select is tied. Selector B drives resistor B and passes y1 while pair_en is low and y2 (XOR2) while pair_en is high. Both selectors are drawn alike so that the path from y1 to out_a has the delay of the path from y2 to out_b. In selector B, y2 takes the input that y1 takes in selector A (the NAND at the output end of the output gate's stack), so the two paths that carry the pair are the same devices. Selector A's y2 input gates remain in place to give y1 and y2 the same load.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply |
| pair_en | input | XOR1 drives both resistors while it is low, and XOR2 drives resistor B while it is high |
| y1 | input | XOR1 output |
| y2 | input | XOR2 output (quad_pd port y) |
| out_a | output | into resistor A (2·R1), always XOR1 |
| out_b | output | into resistor B (2·R1), XOR1 or XOR2 |

| Devices | Size | Reason |
|---|---|---|
| input NAND pull-ups | pmos_lvt, 1 fin, l = 42 nm | one xor_pd input of load on each detector output |
| input NAND pull-downs | nmos_lvt, 2 fins, l = 42 nm | the stack of two matches one pull-up |
| output NAND pull-ups | pmos_lvt, 2 fins, l = 42 nm | on-resistance small against 200 kΩ |
| output NAND pull-downs | nmos_lvt, 4 fins, l = 42 nm | the stack of two matches one pull-up |
| select inverter | 1 fin each, l = 42 nm | static, minimum size |

Each edge passes one rising and one falling NAND output, so the rise and fall delays of the path match to first order. Each detector output carries two NAND inputs (2 pmos and 4 nmos fins), which is the gate load of two xor_pd inputs.

benches/pair_steer.sp, the bench `pair_steer` of signoff/dll_draft.toml, drives y1 and y2 as 500 MHz square waves half a period apart through two bench inverters each. It runs one copy with pair_en high and one with it low, each output into 200 kΩ to VDD/2, and two static copies whose outputs are held 10 mV from the rail to give the output resistance. The figures come from `signoff sim signoff/dll_draft.toml pair_steer --corner C --out /work/runs_pairout/steer_C` on commit d79906d (schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| output resistance, pull-up (kΩ) | 4.67 | 7.98 | 2.93 |
| output resistance, pull-down (kΩ) | 3.40 | 5.09 | 2.44 |
| y1 to out_a, rising (ps) | 22.9 | 31.7 | 17.2 |
| y1 to out_a, falling (ps) | 22.6 | 31.2 | 16.7 |
| y2 to out_b with pair_en high, rising (ps) | 22.3 | 30.9 | 16.7 |
| y2 to out_b with pair_en high, falling (ps) | 22.2 | 30.8 | 16.4 |
| y1 to out_b with pair_en low, rising (ps) | 26.6 | 36.5 | 20.0 |
| y1 to out_b with pair_en low, falling (ps) | 24.6 | 34.1 | 18.2 |
| pair's paths, out_b from y2 minus out_a from y1 (ps) | −0.50 | −0.65 | −0.41 |
| rise minus fall delay, y1 to out_a (ps) | 0.34 | 0.52 | 0.43 |

The output resistance is at most 4 % of 200 kΩ (ss_hot). Because both outputs see the same resistor and vc carries no DC load, the resistance itself does not change Kd. Only the difference between pull-up and pull-down can move the mean. At tt and 90° the ripple bench's mean vc with one XOR was 349.94 mV, 0.06 mV under VDD/2 (results below). The two paths of the pair differ by under 0.7 ps and the rise and fall delays by under 0.6 ps at every corner. With pair_en low, resistor B's path is 2 to 4 ps slower than resistor A's, because y1 then passes the inner input of selector B's output gate. Both resistors carry XOR1 in that mode, so the difference only rounds the ripple's edges on vc.

## Ripple bench

benches/pair_ripple.py is the command bench `pair_ripple` of signoff/dll_draft.toml. Its deck holds cgm_bias, quad_pd as it is on main, a separate xor_pd as XOR1, pair_steer, and the loop filter in the deck with R1 split into two resistors of 2·R1 and with R2, C and C3 as in circuits/loop_filter.sp. The reference and clk_div come from pulse sources through two bench inverters each, as in benches/dll_lock.sp, with clk_div lagging the reference by the lock phase. The reference drives XOR1 and quad_pd. clk_div has two drivers of its own, one for XOR1 and one for the replica line in quad_pd, and each of the two nets carries one detector input and one line input (dummy gates), so that a delay of the replica's driver can stand for a mismatch between the two lines. quad_pd's vctl is held by a source, and its rst_n is high.

The held level is found first. Short runs of four reference cycles measure the reference line's delay as the mean of its rising-to-falling and falling-to-rising delays at the third cycle, as in the lock bench, and a secant search over the held level brings it within 1 ps of the target. It starts from the sweep's level for 1 ns (311, 329 and 296 mV at tt, ss_hot and ff_cold) and its slope there. The targets are 1 ns, and 980, 990, 1010 and 1020 ps for the line delay errors. Each ripple run then lasts 20 reference cycles at a 1 ps step, with vc and vcap preset at VDD·phase/180. The components of vc at 500 and 250 MHz are taken over the last 8 cycles (32 ns), after 12 cycles (48 ns) of settling, by a Fourier sum on a uniform grid. The filter's slow mode still moves vc over the window, so a straight line through the means of the 8 reference cycles is taken off first, because a ramp would leak into every harmonic of the window. The runs are:

- one XOR (pair_en low) and the pair (pair_en high) at lock phases of 60, 90 and 120°, at a line delay of 1 ns
- the pair at 90° with both lines off 1 ns by −20, −10, +10 and +20 ps (the held level retuned)
- the pair at 90° with the replica's input 20 ps late (replica minus reference line = +20 ps)

The cancellation depth is 20·log10 of the pair's 500 MHz component over one XOR's at the same phase, and the sensitivity runs are set against one XOR at 90°. The measurement code is benches/ripple.py, tested by tests/test_ripple.py. The bench exits with an error when ngspice fails, a run stops early, the delay search does not converge within six runs or a component cannot be measured. A deck that ngspice stops with "timestep too small" is run once more with a 0.7 ps step (see the design failures below), and the bench prints how many were.

## Results

The runs were `signoff sim signoff/dll_draft.toml pair_ripple --corner C --out /work/runs_pairout/ripple_C` (schematic). ss_hot ran on commit 2aeb2fe, tt on ec2c44a and ff_cold on 90a2413. The bench's measurement is the same on the three commits. The later two start each delay target's search from the levels already tried and add the rerun on a finer step.

RIPPLETABLE

![vc ripple at 90°, tt](plots/ripple_tt.png)

The plot shows vc about its mean over three reference cycles of the steady window at 90° and tt, one XOR against the pair. It was made by `python3 benches/ripple_plot.py /work/runs_pairout/ripple_tt` from the trace that the tt run above wrote (commit ec2c44a, schematic).

RIPPLETEXT

## Loop filter with the pair

The loop is analysed with benches/loop_response.py, which the model bench uses for its bandwidth and peaking rows. Its filter already holds C3 beside the branch of R2 and C, so C3 is in the linear analysis, and no change to it was needed. Two functions were added to it, with tests in tests/test_loop_response.py: phase_error, the phase error after a phase step from the residues of the exact closed loop, and tail_s, the time from which the error moves less than a given amount over every span of a given length. The tail is the time after a 45° phase step until the phase moves less than 0.1° over 16 reference cycles. The 5 % settling time (the error within 5 % of the step) is given beside it. The 500 MHz attenuation is |vc/in| of the filter from R1 to vc.

benches/filter_study.py takes Kd and the Kv at each N's lock point from model bench runs, and the filter at each die from the model's parameter file. It scales each candidate C3 and C by the die's C scale. The dies are tt, ss_hot and ff_cold from the CI run of 19a807c (`/work/ci2/main/build/signoff/jinrel/spec/model/C`), and the ss die with R and C at 0.8 from `signoff sim signoff/jinrel.toml model --corner ss_hot --at res_scale=0.8 --at cap_scale=0.8 --out /work/runs_pairout/model_ss_rc08` on commit 88c750d. The model bench on that die gave Kd = 0.194 V/rad and Kv = 1203, 1718 and 2110 MHz/V at N = 6, 8 and 10. With the filter of loop_filter.sp, the study gives the model bench's own bandwidth and peaking at every die and N (for example 8.251 MHz and 0.960 dB at tt and N = 8).

The 500 MHz spur with the pair is estimated at tt, ss_hot and ff_cold from the single detector's spur_500 figures of the same CI run (−51.7, −55.5 and −47.6 dBc, transistor loop at N = 8), plus the attenuation lost against C3 = 1 pF, plus the cancellation depth. The depth taken is the least over the three lock phases at each corner, and the figure in brackets uses the least depth with a line delay error of ±10 ps instead. The ss die with R and C at 0.8 has no spur figure and is judged on peaking and bandwidth alone. A candidate meets the bounds when, at every die and N, the peaking is at most 2.2 dB (0.8 dB inside the 3 dB limit) and the bandwidth lies within 4 to 12 MHz, and when the spur is at most −60 dBc at the three corners.

The table comes from `python3 benches/filter_study.py --model tt=M/tt ss_hot=M/ss_hot ff_cold=M/ff_cold ss_rc08=/work/runs_pairout/model_ss_rc08/spec/model/ss_hot_cap_scale_0.8_res_scale_0.8 --loop tt=L/tt ss_hot=L/ss_hot ff_cold=L/ff_cold --ripple tt=/work/runs_pairout/ripple_tt/spec/pair_ripple/tt ss_hot=... ff_cold=...` on commit STUDYCOMMIT, with M and L the model and loop folders of the CI run (model, from schematic figures). The peaking, bandwidth and tails are the worst over the four dies and three N, and the attenuation is the nominal die's.

STUDYTABLE

STUDYTEXT

## Design failures met

**Held level off the 1 ns point.** At tt the sweep's 311 mV gave a line delay of 972 ps in the pair, not 1 ns. The delay's slope near 1 ns was about 11 ns/V, not the 8.5 ns/V of the sweep's linear interpolation between 300 and 350 mV, because the curve bends between the two points. The bench now searches the held level for each target delay, and the levels found are in the results.

**Timestep too small at a source edge.** The first tt run stopped in its eleventh delay search run (held level 306.5 mV, target 1020 ps), where ngspice gave "timestep too small" at 9.2 ns, a rising edge of the replica's driver source, with a 1 ps step. The same deck ran through with a 0.8 ps step. The bench now runs such a deck once more with a 0.7 ps step and prints how many it ran again. The run of the failure is kept in /work/runs_pairout/ripple_tt_failed (commit 135eb03).

**Output stage bench without an operating point at ff_cold.** The first pair_steer deck solved an operating point of four copies of the stage, and at ff_cold it failed every gmin and source stepping (trouble at a bench inverter's node). The deck now starts its transient from zero (uic) and reads every figure after the first two periods.

**Supply step on the ss die with R and C at 0.8.** The model bench run that gave the gains of that die also printed supply_step_deg = 48.38° (the row's limit is 45°) there. It is recorded here only. That die is not a corner of the locked file, and the pair was not in that run.

## Not done

- jinrel_core and loop_filter are unchanged. The pair's output stage and the split filter exist only in the draft decks, and no row of the specification is signed off with them.
- The controller does not drive pair_en yet, and nothing decides when the line is locked.
- The ripple bench holds vctl by a source. The DLL's own pump, its ripple on vctl and its lock error were not in these runs, and the delay error runs stand in for them.
- Mismatch (delvtrand), noise and supply steps were not run. The mismatch of the two lines was run with one sign (+20 ps) only.
- The spur with the pair is an estimate from the single detector's CI figures. No transistor loop deck ran with the pair or with a new filter, so the settling, the deck length and the spur must be measured on transistors before the decks are shortened.
- The ripple runs cover tt, ss_hot and ff_cold, not the crossings.
