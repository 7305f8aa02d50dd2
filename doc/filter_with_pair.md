# Output stage of the pair, its ripple, and the loop filter with the pair

With the quadrature pair, the first detector (XOR1, on the reference and clk_div) and the second (XOR2, on both delayed by T/4 = 1 ns) each reach vc through a resistor of 2·R1 = 200 kΩ. XOR2's output is XOR1's shifted by half a period of 500 MHz, so the 500 MHz ripple cancels on vc while the mean, and with it Kd, stays that of one XOR. The output stage pair_steer sits between the detectors and the two resistors. It lets XOR1 drive both resistors until the delay line has locked, so that a dead or unlocked line never halves Kd. Once the ripple cancels, the ripple capacitor C3 and the filter capacitor C can come down, and they are chosen here with the linear loop analysis.

Commit 201737f put the pair into jinrel_core and the chosen filter (two resistors of 2·R1, C3 = 0.5 pF, C = 8 pF) into loop_filter. The ripple bench and the study below are drafts in signoff/dll_draft.toml, which CI does not run.

## Output stage

circuits/pair_steer.sp holds two matched static 2:1 selectors, each made of three NAND2 gates. Selector A drives resistor A and always passes y1 (XOR1), because its select is tied. Selector B drives resistor B and passes y1 while pair_en is low and y2 (XOR2) while pair_en is high. Both selectors are drawn alike so that the path from y1 to out_a has the delay of the path from y2 to out_b. In selector B, y2 takes the input that y1 takes in selector A (the NAND at the output end of the output gate's stack), so the two paths that carry the pair are built alike, device for device. Selector A's y2 input gates remain in place to give y1 and y2 the same load.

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

benches/pair_ripple.py is the command bench `pair_ripple` of signoff/dll_draft.toml. Its deck holds cgm_bias, quad_pd as it is on main, a separate xor_pd as XOR1, pair_steer, and the loop filter in the deck with R1 split into two resistors of 2·R1 and with R2, C and C3 as in circuits/loop_filter.sp. The reference and clk_div come from pulse sources through two bench inverters each, as in the dll bench, with clk_div lagging the reference by the lock phase. The reference drives XOR1 and quad_pd. clk_div has two drivers of its own, one for XOR1 and one for the replica line in quad_pd, and each of the two nets carries one detector input and one line input (dummy gates), so that a delay of the replica's driver can stand for a mismatch between the two lines. quad_pd's vctl is held by a source, and its rst_n is high.

The held level is found first. Short runs of four reference cycles measure the reference line's delay as the mean of its rising-to-falling and falling-to-rising delays at the third cycle, as in the lock bench, and a secant search over the held level brings it within 1 ps of the target. It starts from the sweep's level for 1 ns (311, 329 and 296 mV at tt, ss_hot and ff_cold) and its slope there. The targets are 1 ns, and 980, 990, 1010 and 1020 ps for the line delay errors. Each ripple run then lasts 20 reference cycles at a 1 ps step, with vc and vcap preset at VDD·phase/180. The components of vc at 500 and 250 MHz are taken over the last 8 cycles (32 ns), after 12 cycles (48 ns) of settling, by a Fourier sum on a uniform grid. The filter's slow mode still moves vc over the window, so a straight line through the means of the 8 reference cycles is taken off first, because a ramp would leak into every harmonic of the window. The runs are:

- one XOR (pair_en low) and the pair (pair_en high) at lock phases of 60, 90 and 120°, at a line delay of 1 ns
- the pair at 90° with both lines off 1 ns by −20, −10, +10 and +20 ps (the held level retuned)
- the pair at 90° with the replica's input 20 ps late (replica minus reference line = +20 ps)

The cancellation depth is 20·log10 of the pair's 500 MHz component over one XOR's at the same phase, and the sensitivity runs are set against one XOR at 90°. The measurement code is benches/ripple.py, tested by tests/test_ripple.py. The bench exits with an error when ngspice fails, a run stops early, the delay search does not converge within six runs or a component cannot be measured. A deck that ngspice stops with "timestep too small" is run once more, on a 0.7 ps step, or from its preset alone (uic) when the operating point failed (see the design failures below). The bench prints how many decks were run again.

## Results

The runs were `signoff sim signoff/dll_draft.toml pair_ripple --corner C --out /work/runs_pairout/ripple_C` (schematic). ss_hot ran on commit 2aeb2fe, tt on ec2c44a and ff_cold on 423a311. The measurement is the same on the three commits. The later two start each delay target's search from the levels already tried and run a deck again when ngspice stops (ec2c44a on a finer step only), and 423a311 runs two ripple decks at a time.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| held vctl for 1 ns (mV) | 308.34 | 325.41 | 295.46 |
| reference line delay (ps) | 999.9 | 999.1 | 1000.0 |
| replica delay (ps) | 1002.0 | 1000.7 | 1002.8 |
| reference line, rise minus fall delay (ps) | 17.7 | 20.4 | 8.0 |
| held vctl for a delay error of −20 ps (mV) | 310.24 | 328.44 | 296.83 |
| held vctl for a delay error of −10 ps (mV) | 309.28 | 326.93 | 296.15 |
| held vctl for a delay error of +10 ps (mV) | 307.40 | 323.90 | 294.77 |
| held vctl for a delay error of +20 ps (mV) | 306.48 | 322.38 | 294.10 |
| one XOR, 500 MHz at 60° (µV) | 1201.4 | 786.3 | 1977.5 |
| pair, 500 MHz at 60° (µV) | 7.13 | 3.69 | 11.23 |
| depth at 500 MHz, 60° (dB) | -44.5 | -46.6 | -44.9 |
| one XOR, 500 MHz at 90° (µV) | 1388.3 | 909.3 | 2284.3 |
| pair, 500 MHz at 90° (µV) | 9.55 | 4.98 | 15.42 |
| depth at 500 MHz, 90° (dB) | -43.2 | -45.2 | -43.4 |
| one XOR, 500 MHz at 120° (µV) | 1202.2 | 787.5 | 1978.0 |
| pair, 500 MHz at 120° (µV) | 7.25 | 4.25 | 9.97 |
| depth at 500 MHz, 120° (dB) | -44.4 | -45.4 | -46.0 |
| one XOR, 250 MHz at 60° (µV) | 72.0 | 65.0 | 90.3 |
| pair, 250 MHz at 60° (µV) | 38.7 | 35.0 | 55.1 |
| depth at 250 MHz, 60° (dB) | -5.4 | -5.4 | -4.3 |
| one XOR, 250 MHz at 90° (µV) | 58.7 | 53.0 | 74.0 |
| pair, 250 MHz at 90° (µV) | 29.2 | 25.5 | 42.5 |
| depth at 250 MHz, 90° (dB) | -6.1 | -6.3 | -4.8 |
| one XOR, 250 MHz at 120° (µV) | 41.5 | 37.5 | 52.8 |
| pair, 250 MHz at 120° (µV) | 24.5 | 20.0 | 28.9 |
| depth at 250 MHz, 120° (dB) | -4.6 | -5.5 | -5.2 |
| mean vc at 60°, one XOR (mV) | 233.27 | 221.52 | 245.01 |
| mean vc at 60°, pair (mV) | 233.28 | 221.52 | 245.03 |
| mean vc at 90°, one XOR (mV) | 349.94 | 332.35 | 367.51 |
| mean vc at 90°, pair (mV) | 349.89 | 332.31 | 367.43 |
| mean vc at 120°, one XOR (mV) | 466.61 | 443.22 | 489.99 |
| mean vc at 120°, pair (mV) | 466.49 | 443.12 | 489.79 |
| depth at 500 MHz, 90°, line delay error −20 ps (dB) | -32.2 | -32.1 | -32.2 |
| depth at 500 MHz, 90°, line delay error −10 ps (dB) | -41.2 | -40.1 | -41.0 |
| depth at 500 MHz, 90°, line delay error +10 ps (dB) | -32.8 | -33.5 | -32.9 |
| depth at 500 MHz, 90°, line delay error +20 ps (dB) | -28.3 | -28.6 | -28.3 |
| depth at 500 MHz, 90°, replica 20 ps late (dB) | -32.9 | -33.5 | -33.0 |
| decks run again (finer step or uic) | 0 | none failed | 5 |

![vc ripple at 90°, tt](plots/ripple_tt.png)

The plot shows vc about its mean over three reference cycles of the steady window at 90° and tt, one XOR against the pair. It was made by `python3 benches/ripple_plot.py /work/runs_pairout/ripple_tt` from the trace that the tt run above wrote (commit ec2c44a, schematic).

One XOR leaves 0.8 to 2.3 mV of 500 MHz ripple on vc, and the pair leaves 3.7 to 15.4 µV, 43 to 47 dB less at every lock phase and corner. The mean of vc with the pair stays within 0.2 mV of the mean with one XOR, so over 60 to 120° the pair's slope is that of one XOR within 0.1 % and Kd is kept. The 250 MHz component, which needs a difference between the two halves of the reference cycle, falls by only 4.3 to 6.3 dB.

The residue at 1 ns follows from a timing error. With the pair's second half late by e against T/4, the 500 MHz component falls to |sin(π·500 MHz·e)| of one XOR's, which is −36 dB at 10 ps and −30 dB at 20 ps. The measured depths fit an error of about +4 ps at 1 ns. The −10 ps runs come out near −41 dB and the +10 ps runs near −33 dB, because the two errors add. The replica's 20 ps mismatch costs about as much as a common error of 10 ps, since it moves only the clk_div edges of XOR2. A DLL that holds the line within ±10 ps of 1 ns keeps the cancellation at 32 dB or more.

## Loop filter with the pair

The loop is analysed with benches/loop_response.py, which the model bench uses for its bandwidth and peaking rows. Its filter already holds C3 beside the branch of R2 and C, so C3 is in the linear analysis, and no change to it was needed. Two functions were added to it, with tests in tests/test_loop_response.py: phase_error, the phase error after a phase step from the residues of the exact closed loop, and tail_s, the time from which the error moves less than a given amount over every span of a given length. The tail is the time after a 45° phase step until the phase moves less than 0.1° over 16 reference cycles. The 5 % settling time (the error within 5 % of the step) is given beside it. The 500 MHz attenuation is |vc/in| of the filter from R1 to vc.

benches/filter_study.py takes Kd and the Kv at each N's lock point from model bench runs, and the filter at each die from the model's parameter file. It scales each candidate C3 and C by the die's C scale. The dies are tt, ss_hot and ff_cold from the CI run of 19a807c (`/work/ci2/main/build/signoff/jinrel/spec/model/C`), and the ss die with R and C at 0.8 from `signoff sim signoff/jinrel.toml model --corner ss_hot --at res_scale=0.8 --at cap_scale=0.8 --out /work/runs_pairout/model_ss_rc08` on commit 88c750d. The model bench on that die gave Kd = 0.194 V/rad and Kv = 1203, 1718 and 2110 MHz/V at N = 6, 8 and 10. With the filter of loop_filter.sp, the study gives the model bench's own bandwidth and peaking at every die and N (for example 8.251 MHz and 0.960 dB at tt and N = 8).

The 500 MHz spur with the pair is estimated at tt, ss_hot and ff_cold from the single detector's spur_500 figures of the same CI run (−51.7, −55.5 and −47.6 dBc, transistor loop at N = 8), plus the attenuation lost against C3 = 1 pF, plus the cancellation depth. The depth taken is the least over the three lock phases at each corner, and the figure in brackets uses the least depth with a line delay error of ±10 ps instead. The ss die with R and C at 0.8 has no spur figure and is judged on peaking and bandwidth alone. A candidate meets the bounds when, at every die and N, the peaking is at most 2.2 dB (0.8 dB inside the 3 dB limit) and the bandwidth lies within 4 to 12 MHz, and when the spur is at most −60 dBc at the three corners.

The table comes from `python3 benches/filter_study.py --model tt=M/tt ss_hot=M/ss_hot ff_cold=M/ff_cold ss_rc08=/work/runs_pairout/model_ss_rc08/spec/model/ss_hot_cap_scale_0.8_res_scale_0.8 --loop tt=L/tt ss_hot=L/ss_hot ff_cold=L/ff_cold --ripple tt=/work/runs_pairout/ripple_tt/spec/pair_ripple/tt ss_hot=... ff_cold=...` on commit 423a311, with M and L the model and loop folders of the CI run (model, from schematic figures). The peaking, bandwidth and tails are the worst over the four dies and three N, and the attenuation is the nominal die's. In the tables, ss_rc08 is the ss die with R and C at 0.8.

| C3 (pF) | C (pF) | peaking, worst (dB) | bandwidth (MHz) | tail, worst (ns) | 5 % settling, worst (ns) | 500 MHz attenuation, nominal (dB) | spur 500 MHz, ff_cold (dBc) | spur 500 MHz, ss_hot (dBc) | spur 500 MHz, tt (dBc) | spur 250 MHz, worst (dBc) | meets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 15 | 1.45 | 6.35 to 8.39 | 662 | 268 | -49.9 | -91.0 (-80.5) | -100.7 (-89.0) | -94.9 (-84.5) | -78.1 | yes |
| 1 | 10 | 2.03 | 6.71 to 8.68 | 573 | 256 | -49.9 | -91.0 (-80.5) | -100.7 (-89.0) | -94.9 (-84.5) | -78.1 | yes |
| 0.75 | 10 | 1.89 | 6.61 to 8.54 | 575 | 261 | -47.5 | -88.5 (-78.0) | -98.2 (-86.5) | -92.5 (-82.0) | -75.6 | yes |
| 0.75 | 8 | 2.25 | 6.90 to 8.81 | 508 | 249 | -47.5 | -88.5 (-78.0) | -98.2 (-86.5) | -92.5 (-82.0) | -75.6 | no |
| 0.5 | 8 | 2.07 | 6.79 to 8.61 | 512 | 253 | -43.9 | -85.0 (-74.5) | -94.7 (-83.0) | -88.9 (-78.5) | -72.2 | yes |
| 0.5 | 6 | 2.54 | 7.29 to 9.12 | 416 | 232 | -43.9 | -85.0 (-74.5) | -94.7 (-83.0) | -88.9 (-78.5) | -72.2 | no |
| 0.5 | 5 | 2.89 | 7.66 to 9.49 | 438 | 216 | -43.9 | -85.0 (-74.5) | -94.7 (-83.0) | -88.9 (-78.5) | -72.2 | no |
| 0.35 | 6 | 2.39 | 7.23 to 8.99 | 421 | 233 | -40.9 | -81.9 (-71.4) | -91.6 (-79.9) | -85.9 (-75.4) | -69.2 | no |
| 0.35 | 5 | 2.70 | 7.52 to 9.40 | 429 | 218 | -40.9 | -81.9 (-71.4) | -91.6 (-79.9) | -85.9 (-75.4) | -69.2 | no |
| 0.25 | 5 | 2.58 | 7.33 to 9.31 | 417 | 219 | -38.0 | -79.1 (-68.6) | -88.7 (-77.0) | -83.0 (-72.5) | -66.6 | no |
| 0.25 | 4 | 2.96 | 7.62 to 9.92 | 404 | 200 | -38.0 | -79.1 (-68.6) | -88.7 (-77.0) | -83.0 (-72.5) | -66.6 | no |

With the pair, the 500 MHz spur estimate stays under −66 dBc for every candidate, even at C3 = 0.25 pF and with a line delay error of 10 ps, so the peaking sets the choice. The ss die with R and C at 0.8 has the highest peaking of the four dies. The 250 MHz spur estimate, from the CI figures (−74.3, −74.4 and −73.8 dBc) with the 250 MHz depth and attenuation, stays under −66 dBc as well.

The recommended pair is C3 = 0.5 pF and C = 8 pF. Its worst peaking is 2.07 dB (ss die with R and C at 0.8, N = 6), its bandwidth lies between 6.79 and 8.61 MHz, its worst tail is 512 ns against 662 ns today (ss_hot), and its 500 MHz spur estimate is −85.0 dBc at ff_cold (−74.5 dBc with a 10 ps line error). C3 = 0.75 pF with C = 8 pF misses the peaking bound by 0.05 dB, and every candidate below 8 pF exceeds 2.2 dB. On that die it lies 0.93 dB under the 3 dB limit, only 0.13 dB more than the margin asks, so a later change of the loop gain must be checked against it. C at 8 pF instead of 15 pF would save about 1200 µm² of the 2589 µm² that C takes today, if its area scales with its value.

The phase-step deck runs 94 reference cycles before the 32 cycles of its drift and spur windows (benches/loop.py). If those 94 cycles scale with the worst tail (512 against 662 ns), the deck would shorten from 126 to about 105 reference cycles, 17 % less. At tt and ff_cold alone the ratio of the tails (391 against 570 ns, 266 against 446 ns) would give about 96 and 88 cycles. This is an estimate from the linear loop only. The linear 5 % settling times of the present filter (239 to 268 ns) are longer than the 155 to 192 ns that the loop bench's model gives (doc/loop.md), so the linear figures serve only to compare the candidates. The decks must be shortened only by the settling measured on transistors with the new filter.

The worst cases of the recommended pair, and the present filter for comparison, come from the same run:

| Die | N | peaking (dB) | bandwidth (MHz) | tail (ns) | 5 % settling (ns) |
|---|---|---|---|---|---|
| tt | 6 | 1.37 | 8.02 | 392 | 215 |
| tt | 8 | 1.36 | 8.16 | 391 | 212 |
| tt | 10 | 1.37 | 8.07 | 391 | 214 |
| ss_hot | 6 | 1.15 | 7.43 | 511 | 252 |
| ss_hot | 8 | 1.13 | 7.67 | 507 | 246 |
| ss_hot | 10 | 1.16 | 7.39 | 512 | 253 |
| ff_cold | 6 | 1.76 | 8.58 | 265 | 178 |
| ff_cold | 8 | 1.76 | 8.61 | 264 | 178 |
| ff_cold | 10 | 1.77 | 8.48 | 266 | 180 |
| ss_rc08 | 6 | 2.07 | 6.79 | 421 | 210 |
| ss_rc08 | 8 | 1.99 | 7.18 | 399 | 202 |
| ss_rc08 | 10 | 2.01 | 7.08 | 405 | 204 |

The present filter, C3 = 1 pF and C = 15 pF:

| Die | N | peaking (dB) | bandwidth (MHz) | tail (ns) | 5 % settling (ns) |
|---|---|---|---|---|---|
| tt | 6 | 0.97 | 8.11 | 571 | 243 |
| tt | 8 | 0.96 | 8.25 | 567 | 239 |
| tt | 10 | 0.97 | 8.16 | 570 | 242 |
| ss_hot | 6 | 0.87 | 7.42 | 661 | 250 |
| ss_hot | 8 | 0.86 | 7.64 | 651 | 237 |
| ss_hot | 10 | 0.87 | 7.38 | 662 | 252 |
| ff_cold | 6 | 1.22 | 8.36 | 445 | 221 |
| ff_cold | 8 | 1.22 | 8.39 | 444 | 220 |
| ff_cold | 10 | 1.23 | 8.25 | 446 | 223 |
| ss_rc08 | 6 | 1.45 | 6.35 | 464 | 268 |
| ss_rc08 | 8 | 1.39 | 6.79 | 460 | 256 |
| ss_rc08 | 10 | 1.40 | 6.67 | 461 | 259 |

### Checked in the model bench with the pair

With C3 = 0.5 pF and C = 8 pF in circuits/loop_filter.sp and the pair in the model, `signoff sim signoff/jinrel.toml model --corner C --out /work/runs_s23/model-pair/model_C` on commit 11d5d95 at tt, ss_hot and ff_cold, and at ss_hot with `--at res_scale=0.8 --at cap_scale=0.8`, gave the peaking below (model with parameters measured on the schematic, model bench reference, Results).

| Die | N = 6 (dB) | N = 8 (dB) | N = 10 (dB) | bandwidth (MHz) |
|---|---|---|---|---|
| tt | 1.374 | 1.359 | 1.369 | 8.025 to 8.161 |
| ss_hot | 1.152 | 1.130 | 1.155 | 7.389 to 7.675 |
| ff_cold | 1.760 | 1.756 | 1.774 | 8.481 to 8.609 |
| ss, R and C at 0.8 | 1.847 | 1.988 | 2.008 | 7.082 to 7.995 |

The worst is 2.008 dB on the ss die with R and C at 0.8 at N = 10, inside the 2.2 dB bound by 0.19 dB, so the choice holds on the model bench's own lock points. The study's estimate for that die was 2.07 dB at N = 6 from the lock points of earlier runs. The bandwidth lies within 4 to 12 MHz on all four dies.

## Design failures met

**Held level off the 1 ns point.** At tt the sweep's 311 mV gave a line delay of 972 ps in the pair, not 1 ns. The delay's slope near 1 ns was about 11 ns/V, not the 8.5 ns/V of the sweep's linear interpolation between 300 and 350 mV, because the curve bends between the two points. The bench now searches the held level for each target delay, and the levels found are in the results.

**Timestep too small at a source edge.** The first tt run stopped in its eleventh delay search run (held level 306.5 mV, target 1020 ps), where ngspice gave "timestep too small" at 9.2 ns, a rising edge of the replica's driver source, with a 1 ps step. The same deck ran through with a 0.8 ps step. The bench now runs such a deck once more with a 0.7 ps step and prints how many it ran again. The run of the failure is kept in /work/runs_pairout/ripple_tt_failed (commit 135eb03).

**Ripple decks without an operating point at ff_cold.** The first ff_cold run stopped at the deck of one XOR at 120°, where every gmin and source stepping of the operating point failed (trouble at a node of cgm_bias's start-up). A preset of 0.4899 V instead of 0.49 V failed too. The same deck started from the preset alone (uic) had vbn and vfloor at their operating-point levels within 1 ns. The bench now runs such a deck once more with uic. In the ff_cold run above this was needed for five decks (one XOR at 120° and the four delay errors), whose figures therefore come from a uic start. The failed run is kept in /work/runs_pairout/ripple_ff_cold_failed (commit 90a2413).

**Output stage bench without an operating point at ff_cold.** The first pair_steer deck solved an operating point of four copies of the stage, and at ff_cold it failed every gmin and source stepping (trouble at a bench inverter's node). The deck now starts its transient from zero (uic) and reads every figure after the first two periods.

**Supply step on the ss die with R and C at 0.8.** The model bench run that gave the gains of that die also printed supply_step_deg = 48.38° (the row's limit is 45°) there. It is recorded here only. That die is not a corner of the locked file, and the pair was not in that run.

## Not done

- When this study was made, jinrel_core and loop_filter were unchanged, and the pair's output stage and the split filter existed only in the draft decks. Both are now in the core (commits 201737f and a286e18), and the loop bench's runs with them are in doc/loop.md.
- When this study was made the controller did not drive pair_en. It now raises it in LOCKED, DLL_WAIT after the close (doc/controller.md).
- The ripple bench holds vctl by a source. The DLL's own pump, its ripple on vctl and its lock error were not in these runs, and the delay error runs stand in for them.
- Mismatch (delvtrand), noise and supply steps were not run. The mismatch of the two lines was run with one sign (+20 ps) only.
- The spur with the pair is an estimate from the single detector's CI figures. No transistor loop deck ran with the pair or with a new filter, so the settling, the deck length and the spur must be measured on transistors before the decks are shortened.
- The ripple runs cover tt, ss_hot and ff_cold, not the crossings. The bench's two ripple decks at a time were used at ff_cold only.
