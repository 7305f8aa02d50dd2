# Closed loop

The analog side of Jinrel is the parent subcircuit jinrel_core (circuits/jinrel_core.sp). It has no devices of its own. It wires the leaf blocks and the parent quad_pd into the loop and puts 0.5 fF·wire_scale on every net between blocks (en, vbn, vbp, isrc, q, qb, clk_div345, clk_div, pd, pd_late, pd_a, pd_b, dll_rst_n, pair_en, vc and vcap). The core holds 371 devices, of which the quadrature pair takes 143 (quad_pd 117, pair_steer 26).

| Instance | Block | Connections |
|---|---|---|
| xbias | cgm_bias | en, vbn, vbp |
| xconv | vi_conv | en, vc, isrc |
| xosc | relax_osc | isrc, t1 to t15, vbn, q, qb |
| xbuf | clk_buf | q, qb, clk_out |
| xdiv345 | div345 | clock q, s0, s1, clk_div345 |
| xdiv2 | div2 | clk_div345, clk_div |
| xpd | xor_pd | a = ref, b = clk_div, y = pd |
| xquad | quad_pd | vbn, rst_n = dll_rst_n, ref, div = clk_div, y = pd_late, vctl = dll_vctl |
| xsteer | pair_steer | pair_en, y1 = pd, y2 = pd_late, out_a = pd_a, out_b = pd_b |
| xfilter | loop_filter | in_a = pd_a, in_b = pd_b, vc, vcap |
| xhold | vc_hold | hold, l0 to l3, vc, vcap |
| xwin | win_comp | vc, vc_hi, vc_lo |

## Loop testbench

benches/loop.py is the command bench `loop` of signoff/loop.toml. It lists every leaf block as a cell (pair_steer is a cell of signoff/control.toml, dll_line and dll_pump of signoff/dll.toml) and includes circuits/relax_osc.sp, circuits/quad_pd.sp and circuits/jinrel_core.sp by absolute path. Every deck uses trap integration and a maximum step of 2.5 ps.

The bench characterises the corner once (steps 1 to 3 below: hold levels, band and the 2.0 GHz level) with decks in $SIGNOFF_DIR, run one at a time. From that point it runs two transistor decks of the closed loop, the 45° phase step below and the 2 % reference frequency step (Frequency step deck). Each works in a folder of its own, $SIGNOFF_DIR/phase_step and $SIGNOFF_DIR/freq_step, with its own band profile, model build and model run. When the bench's CPU affinity holds at least 2 cores the two decks run side by side as two ngspice processes of one thread each, and otherwise one after the other. Apart from the shared characterisation, each deck does exactly what the separate loop and step benches did before, and the recorded comparison below shows the same figures.

Every deck drives the core in the same way. Logic inputs (t1 to t15, s0, s1, l0 to l3, hold, en, dll_rst_n, pair_en) come through 1 kΩ from a bench rail. Each port carries 0.5 fF·wire_scale, clk_out drives 20 fF, and clk_div, vc_hi and vc_lo drive 1 fF each. The core has a supply source of its own, so the power figure covers the core alone. The reference is a pulse source with 20 ps edges that passes through the kit's BUFx2_ASAP7_75t_R on the bench supply. That cell is copied from the kit's CDL netlist into $SIGNOFF_DIR at run time, with its devices renamed from M to N for the OSDI models.

Every deck starts under `uic` from preset nodes. The filter nodes vc and vcap are preset to one level, and the oscillator's latch to q low and qb high. The latch preset is needed because the oscillator's DC solution has q and qb both high with both ramps charged, and it does not start from there. Starting under `uic` is needed because the operating point of several cores in parallel does not converge.

### Start of the run

The loop deck starts at the level of vc where the chosen band runs at 2.0 GHz, with hold low from the start, so that the run is the 45° phase step alone. A start at a hold tap would add the tap's rounding, up to half a tap step, which the filter's slow tail then carries into the drift window. The tap start belongs to the cold start, which the model covers.

1. Hold levels. An operating-point run of vc_hold and loop_filter, with the detector side of R1 at VDD/2 (the detector's mean while the reference is low), gives the hold circuit's level at each of the 16 taps. The sweep's cores are preset to these levels. At ss_hot they lie up to 4.4 mV from the ideal (0.3 + 0.4·k/15)·VDD.
2. Band. Cores in hold (hold high, reference low) run side by side for 8 ns at taps 0 and 15, and the clk_out frequency is taken from its rising edges over the last 6 ns. Band 8 runs first. From its frequency at mid-window the bench guesses the band that puts 2.0 GHz in the middle of the window, assuming a 12 % band step, and runs that band. For each band the tap of 2.0 GHz is interpolated. A band whose tap lies within 2 taps of 7.5 is kept at once, because a neighbour's tap lies a whole band step away, over 5.8 taps at the largest overlap of 61 %. Otherwise only the neighbour that could lie nearer is run (the slower band when the tap is low, the faster when it is high), and the nearest band is kept once that neighbour has been run (six rounds at most). This picks the band that running both neighbours picked before, in one to three sweep decks of two cores each.
3. Level. The first guess is the level of 2.0 GHz interpolated between the band's two sweep points. A held run of the loop deck itself (hold low, reference held off, 18 ns) starts with vc and vcap at that level. Its frequency is taken over the whole clk_div periods from 6 ns to the end, as eight clk_out periods each (the count is checked), and the mean of vc over the same span is recorded, because the detector pulls vc towards VDD/2 through R1 while the reference is low. The next level is the mean vc plus the frequency error divided by the slope (the sweep's slope for the first step, then the slope between the last two held runs). The search stops when the next level lies within 0.25 mV of the present one. After four held runs it keeps the run closest to that, which must be within 1 mV. The hold code is set to the tap nearest the level, and it matters only through the hold gates' leakage.
4. Reference. The loop deck is the kept held run's deck with the reference moved in and the pair engaged (next section). The first reference edge of the step is placed one lock phase plus 45° ahead of the first clk_div rising edge after 10 ns of the held run, where the lock phase is 180·v/VDD at the level v of step 3, so the loop always starts with the divided clock 45° late. Before that edge the reference runs 90° ahead of the held run's clk_div edges.

### The pair at the start

The controller resets the DLL at every calibration start, closes the loop on the first XOR alone and raises pair_en in LOCKED, DLL_WAIT = 192 reference cycles after the loop closes. A closed-loop deck starts from the locked loop as the controller then leaves the core: dll_rst_n and pair_en high from the start, and the lines' control node (dll_vctl, xquad's vctl) and the pump's own capacitor node at the DLL's locked level. The level comes from the DLL bench's own lock run at the corner (`lock_run` and `bias_level` of benches/dll.py, imported), which the loop bench runs in $SIGNOFF_DIR/dll beside its band decks. Its mean vctl over the last 32 cycles is printed as dll_vctl_v. The nodes are found from the netlists: the core's net on quad_pd's vctl port, and every node of dll_pump that carries a capacitor other than a wire load, so the presets follow a change of the DLL's insides that keeps its ports.

The band decks (sweeps, held runs, band profile) hold dll_rst_n and pair_en low, which puts the first detector on both resistors, as the controller does before the DLL has locked. The DLL and the second detector then carry no signal to vc.

A preset alone would not keep the DLL locked. Without reference edges the lock detector stays high, and the pump discharges its capacitor by several millivolts a nanosecond, so over the 10 to 14 ns before the first edge of the step the line would drift far from T/4 and lock again during the step. The deck therefore runs the reference from its start (the first edge after 0.2 ns, or high from 0 where a pulse is already under way) at 90° ahead of the held run's divided clock, up to the step's first edge. At 90° both detectors' mean is VDD/2, the same as the first detector's mean with the reference held low in the held run, so vc follows the held run and the divided edges that place the step stay where the held run put them. The step is then a jump of the reference's phase, and the figures take the first edge of the jump as the first reference edge. The frequency step deck and the supply step start the same way, with the jump to the lock phase itself.

The DLL's control voltage is saved in the loop deck, and the bench prints its distance from the preset at the first edge of the step (dll_vctl_release_mv) and its mean distance over the window (dll_vctl_window_mv), with the range on stderr. The model has one detector, with the pair's mean and Kd, and is unchanged.

For comparison runs only, `python3 benches/loop.py --single` (bench loop_single of signoff/dll_draft.toml, outside CI) holds pair_en low in the closed-loop deck as well and runs the phase step alone. Everything else in the deck, the DLL's preset and running lines included, is the same.

The run lasts 118 reference cycles from the first reference edge, about 485 ns. The measurement window is the 32 reference cycles (128 ns) that start 86 cycles after the first reference edge, together with the drift window, whose 16 cycles show the loop in lock. The loop's slow tail still moves the phase by a few tenths of a degree there, which the spur measurement's Hann window keeps out of the sidebands (measurement reference). The window started at cycle 110 before, and the run lasted 142 cycles. On the CI run's waveforms of commit f505849 the two windows give spurs within 0.26 dB of each other (schematic). With the pair and the 8 pF filter the drift window was moved from cycle 110 to 102 (Deck length).

| Figure | Definition |
|---|---|
| lock_drift_deg | peak-to-peak phase of clk_div against the reference at the core's ref pin, one sample at each reference rising edge, over the 16 reference cycles that end 101.5 cycles after the first reference edge (the window's first half) |
| spur_250_dbc, spur_500_dbc | larger sideband of clk_out at ±250 and ±500 MHz against the 2.0 GHz carrier, over the window |
| pj_pp_ps | peak-to-peak period of clk_out over the window |
| power_mw | mean power of the core's supply over the window |
| phase_settle_err_pct | 100·(model − schematic)/schematic for the settling time of the phase step, as a magnitude |
| phase_overshoot_err_pct | the same for the overshoot |
| phase_settle_ns_schematic, phase_settle_ns_model | settling time of each run (information) |
| phase_overshoot_pct_schematic, phase_overshoot_pct_model | overshoot of each run (information) |
| band | chosen band code (information) |
| level_v | the 2.0 GHz level of step 3 (information) |
| start_v | the preset of vc and vcap in the loop deck, equal to level_v unless LOOP_ROUNDING is set (information) |
| f_out_ghz | mean clk_out frequency over the window (information) |
| phase_low_deg, phase_high_deg | least and greatest phase of clk_div behind the reference in the transistor run, over every whole reference cycle from the first reference edge (own rows loop_phase_low, at least 10°, and loop_phase_high, at most 170°, which keep the run clear of the lock monitor's boundaries at 0° and 180°) |

The figures come from benches/measure.py. band and level_v are printed once, after the characterisation, and each deck's figures are printed when both decks have ended, phase step first. The bench exits non-zero when ngspice or the model fails in either deck, when a log reports an abort, a failed operating point or a time step that is too small, when the data stop before the end of a run, or when a figure of either deck cannot be measured (a cycle slip and a missing agreement figure included). It prints every figure that both decks found before it exits, and its message names the deck of each failure, for example `loop: frequency step deck: after the step the schematic run slipped a cycle, so there is no agreement figure`. The held runs and the band profile are listed on stderr, which signoff keeps in command.log, with the deck's name in front of each line written by a deck.

### Comparison with the model

After the loop deck, the same script measures the band in use and runs the model's phase step from the same start.

1. Band profile. One deck runs four cores of the chosen band side by side for 16 ns, each free-running from its own preset with hold low and the reference low, like the held runs. The presets lie 16 mV below the level of step 3 and 8, 24 and 48 mV above it, because vc rises first after the phase step. Each core gives its mean vc and its frequency over whole clk_div periods from 6 ns, the kept held run of step 3 gives the point at the level itself, and the table must rise in both. The model extends the end segments beyond the table, which only the far side of the window would need.
2. Parameters. `model_sim.write_params` writes the profile as vc_point and f_osc of the one band, the filter from `model_sim.filter_from_netlist` on the corner's cell netlist, VDD, and the detector levels at the rails (pd_high = VDD, pd_low = 0). The hold levels are the levels of step 1, hold_r is 1 kOhm and the window thresholds are 0.25 and 0.75·VDD. Neither step uses these, but the file must hold them. div_delay is left out.
3. Model run. The model is built in $SIGNOFF_DIR/phase_step with `model_sim.build` and run with `+case=phase_step`: the same band, vc and vcap preset to start_v, the release at 10 ns, and the reference's first edge one lock phase plus 45° ahead of the next clk_div edge, as in the transistor deck. It runs for 10 ns plus 104 reference periods and writes its edges, and vc at each reference edge to model_vc.txt (`+vc_out`).
4. Figures. Both runs' reference and divided edges go through `phase_deg` and `step_response` of benches/measure.py. The step starts at each run's first reference edge. The final value is the mean phase over that run's drift window (the 16 reference cycles that end 101.5 cycles after its first reference edge), and the settling band is ±5 % of the step.

The model's runs hold the pair as the transistor deck does. Its step instance raises dll_rst_n and pair_en, and its lines start at their lock delay, which the bench takes from its own DLL lock run through corner.line_figures, so XOR2 drives the second resistor from the first edge. Before commit 2abd3c3 the model's steps held pair_en low, and XOR1 drove both resistors with the pair's mean but not its ripple. `--single` passes `+pair=0` to the model as well. With the pair in the model's steps the four agreement figures moved as below (`signoff sim signoff/jinrel.toml loop --corner C` on a worktree of 78a6656, model against schematic, the schematic figures unchanged from 8ea93c2).

| Agreement (%) | tt, 8ea93c2 | tt, 78a6656 | ss_hot, 8ea93c2 | ss_hot, 78a6656 | ff_cold, 8ea93c2 | ff_cold, 78a6656 |
|---|---|---|---|---|---|---|
| phase step settling | 2.527 | 4.101 | 5.577 | 7.347 | 2.240 | 3.737 |
| phase step overshoot | 12.65 | 14.28 | 15.15 | 15.27 | 16.18 | 18.30 |
| frequency step settling | 0.8376 | 0.5237 | 1.960 | 2.521 | 2.655 | 3.310 |
| frequency step overshoot | 2.825 | 0.2211 | 7.084 | 5.128 | 8.444 | 7.370 |

Every row is met. The phase step's overshoot at ff_cold keeps 1.7 points of its 20 % limit.

A cycle slip in either run, or a phase that never settles inside its band, gives no agreement figure, so both agreement rows fail as missing. The bench then prints the other figures and exits non-zero with the run that slipped or did not settle. If the schematic run has no overshoot, phase_overshoot_err_pct is 0 when the model has none either and is missing otherwise.

Each run also leaves a trace for the datasheet's plots in $SIGNOFF_DIR/phase_step: loop_trace_schematic.csv and loop_trace_model.csv, with the phase error against the lock phase of the level (180°·level/VDD) and vc at each reference rising edge. A trace that cannot be written is reported on stderr and changes no figure and no exit status, because benches/plots.py fails on its own when the file is missing.

### Rounding option

The environment variable LOOP_ROUNDING, empty by default and never set by sign-off, is for design work only. `LOOP_ROUNDING=worst` presets vc and vcap half a tap step (0.4·VDD/30, 8.9 mV at ss_hot) below the 2.0 GHz level, as a start from the nearest tap could at its worst. The low side is used because the oscillator then runs slow, so its error adds to the 45° lag and the filter's tail is longest. One more held run at that preset places the reference, while the lock phase is still taken from the 2.0 GHz level, and the model runs from the same preset. The frequency step keeps its start at the level.

### Behavioural stand-ins

Every block of the loop has a stand-in under behav/ with the same subcircuit name and ports. The bias stand-in holds the transistor bias's levels at tt. The dividers are XSPICE frequency dividers behind bridges with 1 ps delays. The bridges sample at the simulator's time points, so the stand-in divided clock carries up to one time step (0.2° of the reference) of jitter. These stand-ins are the behavioural half of a split deck.

The converter and oscillator stand-ins are written by behav/fit.py from a run of the osc bench at tt (`python3 behav/fit.py RUN --source TEXT`, where RUN is the --out folder of `signoff sim signoff/jinrel.toml osc --corner tt`). The script reads the run's band table (bands.csv) and sweeps the transistor converter alone with the run's header and cell netlist, with its output held at 0.30, 0.35 and 0.40 V. The converter stand-in gives

i = i_centre·(1 + slope·x + bend·x²)·(1 − droop·(v(isrc) − 0.35 V)), with x = vc/VDD − 0.5.

The quadratic is fitted to the sweep at 0.35 V over 0.3 to 0.7·VDD, and droop is the mean fall of the current per volt of output between 0.30 and 0.40 V. The oscillator stand-in holds isrc at 0.35 V, so the droop term matters only when the stand-in converter drives the transistor oscillator. In hand-written transients of the transistor oscillator in bands 0, 8 and 15 at 0.3, 0.5 and 0.7·VDD, the mean isrc voltage over a period lay between 0.33 V (band 15 at 0.3·VDD) and 0.40 V (band 0 at 0.7·VDD).

The oscillator keeps the form T/2 = C·ΔV/I + t_d, with one charge C·ΔV for each band and one t_d for all bands, scaled by cap_scale and the supply as before. I is the current into isrc. The charges and t_d are a least-squares fit of the relative half period to the 48 points of the band table, with I taken from the converter's fit at 0.3, 0.5 and 0.7·VDD. The phase is still kept on an amplitude-locked quadrature pair.

| Value | Fit |
|---|---|
| i_centre | 1350.06 µA |
| slope, bend | 0.6999, 0.1268 |
| droop | 0.375 per V |
| converter current at 0.3, 0.5 and 0.7·VDD | 1167.9, 1350.1 and 1545.9 µA |
| worst converter error, 0.3 to 0.7·VDD | 0.21 % |
| t_d | 23.13 ps |
| C·ΔV, band 0 to band 15 | 116.0, 130.1, 145.9, 163.8, 186.4, 211.4, 239.1, 271.2, 306.6, 346.9, 391.5, 441.7, 497.6, 560.4, 630.9 and 709.8 fC |

The stand-ins' frequency against the band table, as 100·(stand-in − schematic)/schematic in %, is given below. The stand-in figures come from the fit's formula, and the schematic figures from `signoff sim signoff/jinrel.toml osc --corner tt` on commit 9d39db8 (2.1 CPU minutes), whose band rows equal the README's at tt. The fit ran on that run's folder, and its output was committed as 2a55983.

| Band | 0.3·VDD | 0.5·VDD | 0.7·VDD |
|---|---|---|---|
| 0 | −0.81 | +0.05 | +0.84 |
| 1 | −0.34 | +0.06 | +0.30 |
| 2 | +0.04 | +0.09 | −0.13 |
| 3 | +0.35 | +0.11 | −0.48 |
| 4 | +0.29 | +0.12 | −0.42 |
| 5 | +0.27 | +0.12 | −0.40 |
| 6 | +0.28 | +0.12 | −0.41 |
| 7 | +0.17 | +0.13 | −0.30 |
| 8 | +0.11 | +0.12 | −0.23 |
| 9 | +0.02 | +0.12 | −0.14 |
| 10 | −0.04 | +0.11 | −0.07 |
| 11 | −0.09 | +0.09 | +0.01 |
| 12 | −0.11 | +0.08 | +0.04 |
| 13 | −0.14 | +0.08 | +0.06 |
| 14 | −0.18 | +0.08 | +0.10 |
| 15 | −0.22 | +0.07 | +0.15 |

Every point lies within 0.84 %, against 1.8 % for the fit to the oscillator before its repair and noise scale. The worst points are those of band 0, whose isrc voltage moves most with vc, so the fixed 0.35 V costs it most. One t_d for each band would follow that, but the single t_d already meets the band table within 1 %, so the form was kept. Hand-written transients outside signoff, with the header and cell netlist of the osc run above, checked the committed files (commit 2a55983). The two stand-ins together ran within 0.05 % of the formula in bands 0, 8 and 15 at the three levels of vc. In bands 0 and 8 at 0.3 and 0.7·VDD, the transistor converter with the stand-in oscillator came within −0.74 to +0.56 % of the band table, and the stand-in converter with the transistor oscillator within −0.15 to +0.53 %.

With both stand-ins in the loop (`LOOP_BEHAV=vi_conv,relax_osc signoff sim signoff/jinrel.toml loop --corner tt`, commit 2a55983) the bench picks the transistor run's band and a level within 0.6 mV of it. The decks of that run include behav/vi_conv.sp and behav/relax_osc.sp and a cell netlist without vi_conv, so the variable reached the bench through signoff. The transistor figures are the tt row of the table above for the four-core band profile.

| Figure | Transistors | Stand-ins for vi_conv and relax_osc |
|---|---|---|
| band | 8 | 8 |
| level_v (V) | 0.35177 | 0.35121 |
| lock_drift_deg | 0.286 | 0.304 |
| settling time, transistor or stand-in run / model (ns) | 188.8 / 174.5 | 191.6 / 181.0 |
| overshoot, transistor or stand-in run / model (%) | 11.87 / 10.96 | 10.92 / 10.54 |
| spur_250_dbc, spur_500_dbc | −74.0, −52.2 | −72.9, −52.7 |
| pj_pp_ps | 1.07 | 1.06 |
| power_mw | 1.66 | 1.22 |
| CPU, bench | 26.3 min | 13.3 min |

The stand-in run settles 1.5 % slower than the transistors and overshoots 0.95 points less. Its model figures move too, because the model's band profile is measured on the stand-ins in that run. Its agreement figures were 5.5 % (settling) and 3.5 % (overshoot). Its power is not comparable, because the stand-in oscillator draws no supply current beyond the converter's. The two CPU times were taken under different machine loads. The bench labels the run's figures schematic, but the oscillator side of that run is behavioural.

The environment variable LOOP_BEHAV, empty by default and never set by sign-off, names the blocks to replace, for example `LOOP_BEHAV=vc_hold,win_comp signoff sim signoff/jinrel.toml loop --corner tt`, or `all`. The bench then drops those subcircuits from its copy of the cell netlist and includes the stand-ins. relax_osc replaces the whole oscillator parent.

## Frequency step deck

The loop bench's second deck steps the reference frequency by 2 % in lock. It starts from the band and the 2.0 GHz level of steps 1 to 3, the same as the phase step. The lock phase 180·v/VDD of that level and the sign of the step are written to stderr.

The step deck is the kept held run's deck with the reference moved in at the lock phase itself. vc and vcap start at the 2.0 GHz level with hold low, and the first reference edge comes one lock phase ahead of the first clk_div rising edge after 10 ns, so the loop starts in lock. The edge is placed at the kit buffer's input, one buffer delay (1.0 to 1.4°) ahead of the core's ref pin. Over the four cycles before the step the transistor phase averages 2.8 to 3.9° below the placed lock phase in the runs below, and the model's, which has no buffer, within 1.1° of it. The reference source is a piecewise-linear copy of the loop deck's pulse (20 ps edges) into the same kit buffer. Its period is 4 ns for four cycles and 4 ns/(1 ± 0.02) from the fifth reference edge on, which is the step edge. The deck stops 1.5 new periods after the last cycle that the figures use.

The step raises the reference frequency when the lock phase is below 90° and lowers it otherwise. A higher reference frequency needs a higher vc, and the lock phase follows vc, so the lock point moves toward the middle of the detector's range. The phase swing during the step is far larger than that move (41 to 61° in the runs below), and stepping toward the middle keeps it away from the detector's folds at 0° and 180°.

| Figure | Definition |
|---|---|
| freq_settle_err_pct | 100·\|model − schematic\|/schematic for the settling time of the frequency step |
| freq_overshoot_err_pct | the same for the overshoot |
| freq_settle_ns_schematic, freq_settle_ns_model | settling time of each run (information) |
| freq_overshoot_pct_schematic, freq_overshoot_pct_model | overshoot of each run (information) |
| lock_phase_deg | 180·level_v/VDD, the lock phase that places the reference (information) |
| step_pct | the step of the reference frequency, +2 or −2 (information) |
| step_after_cycles | reference cycles after the step that the figures use (information) |
| step_phase_low_deg, step_phase_high_deg | least and greatest phase of clk_div behind the reference in the transistor run (own rows step_phase_low, at least 10°, and step_phase_high, at most 170°) |

The frequency over each reference cycle is N = 8 divided by each clk_div period, dated at the period's closing edge (`cycle_frequency` in benches/measure.py). The step starts at the step edge. The initial and final values are exactly 8 times the old and new reference frequencies, because a locked loop has no frequency error. The settling time runs from the step edge to the point where the frequency last enters the band of ±5 % of the step around the final value, interpolated between samples, and at least the last 16 samples of the cycles after the step must lie inside that band. The overshoot is the largest excursion past the final value in the direction of the step, as a share of the step (`settling`).

The model runs first, over 100 cycles after the step, and its settling time sets how many cycles the transistor deck runs after the step: the model's settling time divided by 0.8, in cycles of the new reference period, plus the 16 confirming cycles and 2 more, at most 100. Both runs are then judged over that many cycles. The agreement rows pass only while the transistors settle within 1/0.8 of the model's time, so every passing case gets the figures of the full 100-cycle run. A case that settles later fails the rows either way, and a model run without a settling time keeps the full run.

The model runs `+case=freq_step` from the same state: the band, vc and vcap preset to the level, release at 10 ns, its first reference edge one lock phase ahead of its own next clk_div edge, and the same step. The bench passes a step time half a cycle before the deck's step edge, so that the model steps at its own fifth reference edge, and checks that it did. The parameter file is written as for the phase step, except that the band profile is mirrored (16 mV above the level and 8, 24 and 48 mV below) when the step is downward, because vc then falls.

A cycle slip is a reference cycle that holds no rising clk_div edge or two (`cycle_phase`). A slip in either run, or a frequency that does not stay inside its band, gives no agreement figure, so both rows fail as missing. A slip in the transistor run also leaves step_phase_low_deg and step_phase_high_deg without a figure. The bench prints its other figures and exits non-zero in either case, as it does when a simulation fails, a log reports an abort or the data stop early. For each run stderr gives a phase trace: the mean phase over the four cycles before the step, the least and greatest phase over the cycles after it, the mean over the last 16 of them and the number of slipped cycles.

The option `--away` (`python3 benches/loop.py --away`) steps the other way. It is for design work only, is never run by sign-off, and prints the same figures. The phase step runs as usual beside it.

## Results with the quadrature pair

The runs below have the pair in the core as the loop's detector, with C3 = 0.5 pF and C = 8 pF. Each is `signoff sim signoff/jinrel.toml loop --corner C --out /work/runs_s23/core-pair/loop_C`, at tt and ss_hot on commit 66337c8 and at ff_cold on commit 60e09a9, which differs from it only in how the DLL lock run's lines are noted (design failures below). The tt and ss_hot runs also printed delay_err_ps, the DLL lock run's own figure (0.179 and 13.538 ps), which is left out here. The tt and ss_hot runs started together, and every run shared the machine with other runs, 8 to 10 on its 8 cores. Every figure is schematic except those ending in _model (model) and _err_pct (model against schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 8 | 5 | 12 |
| level_v | 0.34663 | 0.33769 | 0.38325 |
| dll_vctl_v | 0.30604 | 0.31867 | 0.29437 |
| lock_drift_deg | 0.2065 | 0.2685 | 0.0034 |
| spur_250_dbc | −68.9474 | −70.3600 | −66.7545 |
| spur_500_dbc | −87.0452 | −79.8187 | −78.0189 |
| pj_pp_ps | 0.2174 | 0.1297 | 0.1671 |
| power_mw | 1.7178 | 1.3078 | 2.3961 |
| phase_low_deg | 81.6318 | 84.8083 | 85.1859 |
| phase_high_deg | 131.8182 | 131.7771 | 136.5818 |
| dll_vctl_release_mv | 2.5254 | 2.0929 | 2.7547 |
| dll_vctl_window_mv | 0.1520 | −0.0657 | 0.2211 |
| start_v | 0.34663 | 0.33769 | 0.38325 |
| f_out_ghz | 1.99996 | 1.99992 | 2.00000 |
| phase_settle_ns_schematic | 200.3103 | 205.6593 | 173.1549 |
| phase_overshoot_pct_schematic | 16.0260 | 12.6447 | 20.3121 |
| phase_settle_ns_model | 194.6453 | 192.8520 | 168.9659 |
| phase_overshoot_pct_model | 13.9325 | 10.6890 | 16.9853 |
| phase_settle_err_pct | 2.8281 | 6.2274 | 2.4192 |
| phase_overshoot_err_pct | 13.0631 | 15.4659 | 16.3786 |
| lock_phase_deg | 89.133 | 91.404 | 93.856 |
| step_pct | 2 | −2 | −2 |
| step_after_cycles | 83 | 88 | 71 |
| step_phase_low_deg | 86.767 | 45.381 | 56.637 |
| step_phase_high_deg | 128.342 | 86.950 | 92.444 |
| freq_settle_ns_schematic | 202.0333 | 230.1799 | 177.4421 |
| freq_overshoot_pct_schematic | 14.7664 | 13.2568 | 18.8638 |
| freq_settle_ns_model | 203.7256 | 225.6693 | 172.7317 |
| freq_overshoot_pct_model | 14.3492 | 12.3177 | 17.2709 |
| freq_settle_err_pct | 0.8376 | 1.9596 | 2.6546 |
| freq_overshoot_err_pct | 2.8252 | 7.0836 | 8.4438 |

These runs closed the drift window 110 cycles after the step (the deck length below). Every row of signoff/loop.toml and signoff/jinrel.limits.toml that the bench's figures feed is met at every corner. The project's row spur_500_pair (at most −60 dBc) was added after the tt and ss_hot runs, so signoff judged it at ff_cold only (met, −78.02 dBc), and the tt and ss_hot figures (−87.05 and −79.82 dBc) meet it as well. The shortened runs of Deck length judged it at tt and ss_hot (met). Against the single detector with the former filter (C3 = 1 pF, C = 15 pF, commit 15a95bc in One bench against the separate benches), the 500 MHz spur falls from −51.7, −55.5 and −47.6 dBc to −87.0, −79.8 and −78.0 dBc, and the period jitter from 1.07, 0.67 and 1.95 ps to 0.22, 0.13 and 0.17 ps. The ±250 MHz spur rises by 4.1 to 7.1 dB (−74.3, −74.4 and −73.8 dBc before). The single detector on the present filter reads within 2.2 dB of the pair there (below), so the rise comes with the smaller C3 and C, not with the pair.

The figure nearest its limit is the phase overshoot agreement: 13.1, 15.5 and 16.4 % against 20 %, where the single detector with the former filter gave 7.4, 1.8 and 14.3 %. The transistors overshoot 2.0 to 3.3 points more than the model at every corner. The single-detector runs below, on the same filter and with the same start, give 15.6, 11.7 and 18.4 %, so the gap does not come from the second detector. Part of it at ss_hot is the deck's start (design failures below), and the rest was not traced.

The DLL's control voltage stays within 0.22 mV of its preset over the window at every corner, where the line's slope near 1 ns (6.6 to 17 ns/V, doc/quadrature_first_cut.md) puts the delay within 4 ps of T/4. At the step's first edge it lies 2.1 to 2.8 mV above the preset, about 14 to 47 ps of delay by the same slope (an estimate), so the pair's cancellation is shallower in the first tens of nanoseconds of the step, while its mean and Kd stay those of one XOR.

### Single detector against the pair

The comparison runs hold pair_en low in the closed-loop deck as well, so the first detector drives both resistors, and run the phase step alone: `signoff sim signoff/dll_draft.toml loop_single --corner C --out /work/runs_s23/core-pair/single_C`, at tt on commit 7659873 and at ss_hot and ff_cold on commit 60e09a9, whose loop bench is that of the pair's runs. Each ran pinned to one core. The pair's figures are those of the table above, from the same band, level and DLL preset at each corner. The filter is the present one (C3 = 0.5 pF, C = 8 pF) in both, and every figure is schematic except the agreement figures (model against schematic).

| Figure | tt, single | tt, pair | ss_hot, single | ss_hot, pair | ff_cold, single | ff_cold, pair |
|---|---|---|---|---|---|---|
| spur_500_dbc | −45.70 | −87.05 | −49.16 | −79.82 | −41.68 | −78.02 |
| spur_250_dbc | −67.57 | −68.95 | −68.18 | −70.36 | −67.88 | −66.75 |
| pj_pp_ps | 1.90 | 0.22 | 1.46 | 0.13 | 3.46 | 0.17 |
| lock_drift_deg | 0.1424 | 0.2065 | 0.2580 | 0.2685 | 0.0135 | 0.0034 |
| power_mw | 1.7180 | 1.7178 | 1.3079 | 1.3078 | 2.3968 | 2.3961 |
| phase_overshoot_err_pct | 15.55 | 13.06 | 11.69 | 15.47 | 18.44 | 16.38 |
| phase_settle_err_pct | 4.52 | 2.83 | 5.53 | 6.23 | 3.54 | 2.42 |

The pair lowers the 500 MHz spur by 41.3, 30.7 and 36.3 dB and the period jitter by a factor of 8.7 to 21, and keeps the ±250 MHz spur within 2.2 dB of the single detector's. With the smaller C3 the single detector would miss the stretch goal for the 500 MHz spur at ff_cold (−41.7 against −42 dBc), and it stays inside the specification's −35 dBc at every corner. The pair's depth on transistors (31 to 41 dB) is less than the 43 to 47 dB that the ripple bench measured on vc with the line held at 1 ns, and it lies in the range of the ripple bench's runs with a line error of ±10 ps (32 to 41 dB, doc/filter_with_pair.md). Its cause in these runs was not traced. The power is the same within 0.03 %, because the DLL runs in both.

### Deck length

With C = 8 pF the model study put the tail at 512 ns against 662 ns (doc/filter_with_pair.md). The transistor runs above were measured again with earlier drift windows by `python3 benches/loop_length.py /work/runs_s23/core-pair/loop_C/spec/loop/C --vdd VDD --recorded 110 --settle 102 94 86 78 70` on commit ca4c919. The script reads the run's own loop.dat and model_edges.txt and takes every phase-step figure as the bench does, with the drift window closing the given number of cycles after the step and the spur, jitter and power window starting 16 cycles before that. A deck that stops earlier runs the same transient up to its stop, so these are the figures of the shorter deck. At 110 cycles the script gives the bench's printed figures (spurs within 0.001 dB, from the stop time rounded in the deck). A window holds when every figure stays within these tolerances of the 110-cycle figure: lock_drift_deg 0.05°, spur_250_dbc and spur_500_dbc 1 dB, pj_pp_ps 0.1 ps, power_mw 0.5 %, phase_settle_err_pct and phase_overshoot_err_pct 1 point.

| Window end (cycles) | Deck (ns) | lock_drift_deg tt / ss_hot / ff_cold | phase_settle_err_pct tt / ss_hot / ff_cold | phase_overshoot_err_pct tt / ss_hot / ff_cold | Figures out of tolerance |
|---|---|---|---|---|---|
| 110 | 517 | 0.2065 / 0.2685 / 0.0034 | 2.83 / 6.23 / 2.42 | 13.06 / 15.47 / 16.38 | (the runs) |
| 102 | 485 | 0.1572 / 0.3111 / 0.0037 | 2.53 / 5.58 / 2.24 | 12.65 / 15.15 / 16.18 | none |
| 94 | 453 | 0.2288 / 0.4314 / 0.0039 | 2.57 / 5.20 / 2.02 | 12.83 / 15.05 / 15.93 | ss_hot: lock drift, settling agreement |
| 86 | 421 | 0.3893 / 0.5670 / 0.0040 | 2.64 / 4.92 / 1.93 | 12.97 / 15.08 / 15.83 | tt and ss_hot: lock drift; ss_hot: settling agreement |
| 78 | 389 | 0.6757 / 0.7026 / 0.1903 | 3.01 / 5.01 / 2.09 | 13.57 / 15.30 / 16.03 | every corner: lock drift; ss_hot: settling agreement; ff_cold: period jitter |
| 70 | 357 | 1.0348 / 0.9026 / 0.5015 | 3.46 / 5.67 / 2.58 | 14.10 / 15.84 / 16.67 | every corner: lock drift; tt: overshoot agreement; ff_cold: period jitter |

At 86 cycles or more the spurs moved by at most 0.20 dB, the period jitter by at most 0.03 ps and the power by at most 0.01 %. The tail that remains is the lock drift at ss_hot, which rises by 0.043° at 102 cycles and by 0.163° at 94. The bench now closes the drift window at 102 cycles (SETTLE_CYCLES in benches/loop.py), so the phase-step deck runs 118 reference cycles from the step (485 ns) instead of 126, and the model's run is shortened with it. The window and its 16-cycle drift window keep their definitions relative to that end. The frequency-step deck was not changed, because its length already follows the model's settling time (83, 88 and 71 cycles after the step in the runs above, against 89, 76 and 85 with the former filter).

The bench with the 102-cycle window was run at tt and ss_hot (`signoff sim signoff/jinrel.toml loop --corner C --out /work/runs_s23/core-pair/loop_short_C` on commit ca4c919, schematic and model). It printed the figures that the script gave for 102 cycles, to the printed digit: lock_drift_deg 0.1572 and 0.3111, spur_250_dbc −68.9720 and −70.3434, spur_500_dbc −87.0813 and −79.8007, pj_pp_ps 0.2186 and 0.1307, phase_settle_err_pct 2.5274 and 5.5772, phase_overshoot_err_pct 12.6542 and 15.1476, with every frequency-step figure unchanged. Every row was met in both runs, spur_500_pair included. The phase-step deck ran 195 417 and 195 436 time points against 208 313 and 208 332, 6.2 % fewer, and 660 932 and 641 173 Newton iterations against 704 508 and 683 523. The bench was not run again at ff_cold, where the script gives lock_drift_deg 0.0037, spur_250_dbc −66.82, spur_500_dbc −78.04, pj_pp_ps 0.166, phase_settle_err_pct 2.24 and phase_overshoot_err_pct 16.18 for 102 cycles.

## Results

All blocks on transistors, N = 8, started from the interpolated 2.0 GHz level. The tt row comes from `signoff sim signoff/jinrel.toml loop --corner tt` and the first ss_hot row from the same command at ss_hot, which gave the same figures in two runs, before and after the model was merged. The ff_cold row and the second ss_hot row come from the same script run outside signoff, with the header, cell netlist, start-up file and environment of a signoff run at that corner, because two runs of one bench under `signoff sim` share a folder. Every figure is a schematic figure.

| Corner | Start | Band | level_v (V) | lock_drift_deg | spur_250_dbc | spur_500_dbc | pj_pp_ps | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | level | 8 | 0.37779 | 0.408 | −72.7 | −54.4 | 0.89 | 0.306 |
| ss_hot | level | 4 | 0.28674 | 0.133 | −70.6 | −61.5 | 0.46 | 0.229 |
| ss_hot | worst rounding (0.27805 V) | 4 | 0.28674 | 1.185 | −59.4 | −56.8 | 0.49 | 0.229 |
| ff_cold | level | 12 | 0.38063 | 0.208 | −74.2 | −48.8 | 1.74 | 0.411 |

From the 2.0 GHz level every figure meets its limit. The second ss_hot row is the design-only start of `LOOP_ROUNDING=worst` and shows what a tap start can do at that corner: its drift exceeds the limit of 1.0°, and the slow tail also lifts the ±250 MHz spur by 11 dB. The drift that remains at the level is the phase step's own tail, because the 45° pull-in moves vcap by a few millivolts. At ss_hot the hold circuit's leakage, which grows through the run, offsets part of that tail (see the design failures below).

### Phase step against the model

| Corner | Run | phase_settle_ns_schematic | phase_settle_ns_model | phase_settle_err_pct | phase_overshoot_pct_schematic | phase_overshoot_pct_model | phase_overshoot_err_pct |
|---|---|---|---|---|---|---|---|
| tt | signoff sim | 224.3 | 213.9 | 4.7 | 10.31 | 9.83 | 4.6 |
| ff_cold | outside signoff | 216.9 | 208.2 | 4.0 | 13.85 | 12.86 | 7.2 |
| ss_hot | signoff sim | 93.5 | 226.3 | 142.2 | 4.03 | 8.12 | 101.5 |
| ss_hot | outside signoff, `LOOP_BEHAV=vc_hold` | 233.9 | 226.5 | 3.2 | 7.59 | 8.13 | 7.2 |

Columns ending in _model hold model figures and the rest schematic figures, each row from one bench run. At tt and ff_cold both agreement figures meet the specification's 20 %. At ss_hot both miss it, because the transistor hold circuit leaks into vc and vcap with hold low and the model has no such current (see the design failures below). The last row is the same bench with the behavioural vc_hold, which does not leak, and every other block on transistors. It agrees with the model within 8 %. Its lock_drift_deg was 0.584 and its spur_250_dbc −64.9, because there the filter's tail is not offset by the leakage.

The rows above were run before the hold ladder was kept on with hold low and before the oscillator was scaled by six for noise. With both changes in (`signoff sim signoff/jinrel.toml loop --corner C`, merges 5c39153 for tt and ff_cold and the hold branch with the scaled oscillator for ss_hot; the ss_hot run also had the ladder's final end resistors) every row that the bench prints is met:

| Corner | lock_drift_deg | spur_250_dbc | spur_500_dbc | pj_pp_ps | power_mw | settle ns, schematic / model | phase_settle_err_pct | overshoot %, schematic / model | phase_overshoot_err_pct | CPU, bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.286 | −74.0 | −52.2 | 1.07 | 1.66 | 188.8 / 174.9 | 7.4 | 11.87 / 10.93 | 7.9 | 25.5 min |
| ss_hot | 0.353 | −72.3 | −57.3 | 0.67 | 1.26 | 158.9 / 154.3 | 2.9 | 11.20 / 11.49 | 2.6 | 27.0 min |
| ff_cold | 0.022 | −75.2 | −48.1 | 2.01 | 2.32 | 204.1 / 192.0 | 5.9 | 14.52 / 12.38 | 14.7 | 26.9 min |

Power rose from about 0.3 mW to 1.3 to 2.3 mW with the oscillator's scale and the ladder's current. The hold leakage at ss_hot fell from 79.8 nA to 0.29 nA (control voltage blocks' reference), and with it the ss_hot disagreement.

With the four-core band profile of the present bench (`signoff sim signoff/jinrel.toml loop --corner C --out build/loop_C`) the transistor figures are those above to the last printed digit, and only the model's figures moved:

| Corner | Band | level_v (V) | lock_drift_deg | spur_250_dbc | spur_500_dbc | pj_pp_ps | power_mw | settle ns, schematic / model | phase_settle_err_pct | overshoot %, schematic / model | phase_overshoot_err_pct | CPU, bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 0.35177 | 0.286 | −74.0 | −52.2 | 1.07 | 1.66 | 188.8 / 174.5 | 7.6 | 11.87 / 10.96 | 7.7 | 26.3 min |
| ss_hot | 5 | 0.28835 | 0.353 | −72.3 | −57.3 | 0.67 | 1.26 | 158.9 / 155.0 | 2.5 | 11.20 / 11.49 | 2.6 | 28.0 min |
| ff_cold | 12 | 0.40331 | 0.022 | −75.2 | −48.1 | 2.01 | 2.32 | 204.1 / 191.1 | 6.3 | 14.52 / 12.26 | 15.5 | 27.5 min |

Every row that the bench prints is met at every corner. The overshoot at ff_cold is the figure closest to its limit: the model overshoots 2.3 points less than the transistors there, against 0.3 to 0.9 points at the other corners.

The traces of the whole CI run of commit 2543057 at ff_cold (loop_trace_schematic.csv and loop_trace_model.csv in the bench's run folder, schematic and model) show where that difference lies. The transistor run starts 1.6° nearer the lock phase (42.2° against 43.8°) and reaches its minimum at the same time, 100 ns, but 2.0° deeper (−7.63° against −5.68°). Over the tail the gap between the two traces falls from 1.9° at 108 ns to 1.4° at 204 ns and 1.1° at 300 to 444 ns, while vc differs by less than 0.2 mV. At the end of the settling window the transistor trace is flat (0.0005° a cycle over its last 16 cycles) and the model's still moves by 0.01° a cycle. A residual gap of about 1° stays in lock, more than the detector's own offset at 90° at ff_cold (0.43°, row xor_offset), so that offset does not account for all of it. The cause was not traced further.

### Frequency step against the model

Each row is one run of `signoff sim signoff/jinrel.toml step --corner C --out build/step_C`, the separate frequency-step bench of that time, on the present circuits, with all blocks on transistors. Columns ending in _model hold model figures and the rest schematic figures. The phase columns are the schematic run's phase trace from stderr.

| Corner | Band | level_v (V) | lock_phase_deg | step_pct | settle ns, schematic / model | freq_settle_err_pct | overshoot %, schematic / model | freq_overshoot_err_pct | phase before the step, then least to greatest (deg) | CPU, bench |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 0.35177 | 90.45 | −2 | 242.5 / 231.2 | 4.7 | 13.24 / 12.63 | 4.6 | 87.2, then 40.1 to 84.6 | 23.1 min |
| ss_hot | 5 | 0.28835 | 78.05 | +2 | 254.7 / 235.9 | 7.4 | 14.46 / 14.26 | 1.4 | 74.2, then 74.0 to 134.9 | 21.9 min |
| ff_cold | 12 | 0.40331 | 98.77 | −2 | 218.6 / 209.6 | 4.1 | 14.25 / 13.27 | 6.9 | 96.0, then 55.1 to 93.9 | 24.9 min |

Both agreement figures meet the specification's 20 % at every corner, and neither run slipped a cycle. The settling time is longest at ss_hot (254.7 ns on transistors), and the run of 100 reference cycles after the step leaves room for a settling time of 329 ns (step up) or 343 ns (step down) before the last 16 samples, a margin of 1.29 over the slowest run. A first ss_hot run with 120 cycles after the step gave the same band and level and 254.7 / 235.9 ns and 14.46 / 14.26 %, so with the exact final value the figures do not depend on the run's length.

The model settles 4 to 8 % faster than the transistors at every corner and overshoots 0.2 to 1.0 points less, as it does for the phase step at tt and ff_cold. Before the step the transistor phase lies 2.8 to 3.9° below the placed lock phase and the model's within 1.1° of it (see above).

### Frequency step away from 90°

The other sign was run once at ss_hot, the corner with the lowest loop gain (bw_min_mhz 6.84 MHz there, against 7.94 at tt and 8.36 at ff_cold in the last whole CI run). It is the same script with `--away`, run outside signoff with the header, cell netlist, start-up file and environment of the first ss_hot step run, and with 120 cycles after the step, before the run was shortened to 100. From the same band 5 and level 0.28835 V (lock phase 78.05°) the reference stepped down by 2 %.

| Run | Slipped cycles | Phase before the step (deg) | Least phase after it (deg) | Greatest phase after it (deg) | Mean phase, last 16 cycles (deg) | settle ns | overshoot % |
|---|---|---|---|---|---|---|---|
| schematic | 0 | 74.16 | 17.11 | 71.09 | 60.39 | 261.1 | 14.40 |
| model | 0 | 76.99 | 21.24 | 75.98 | 62.13 | 247.0 | 13.93 |

The loop did not slip, but the phase came within 17° of the detector's fold at 0°, against a least distance of 45° (from 134.9° to the fold at 180°) for the step toward 90° at the same corner. The agreement figures of this run were 5.4 % for the settling time and 3.2 % for the overshoot. The run took 26.9 CPU minutes.

### Start from a hold tap

Before the preset start, the loop deck began with hold high at the tap nearest 2.0 GHz and released it at 10 ns. Those runs predate the start-up breaker in ramp_core (see the oscillator reference) and the hold circuit's code buffers.

| Corner | vc_hold | Band | Tap | lock_drift_deg | spur_250_dbc | spur_500_dbc | pj_pp_ps | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | 80 devices | 8 | 7 | 0.010 | −75.4 | −53.6 | 0.78 | 0.30 |
| tt | 196 devices | 8 | 7 | 0.011 | −75.2 | −53.5 | 0.77 | 0.30 |
| ss_hot | 80 devices | 5 | 11 | 0.94 | −62.3 | −59.4 | 0.36 | 0.24 |
| ff_cold | 80 devices | 12 | 7 | 0.034 | −70.8 | −48.1 | 1.75 | 0.40 |

The tap's rounding decided the drift there. The sign-off run of commit 8730daa (README) gave 0.358° at tt and 0.335° at ss_hot (band 4), against 0.010° and 0.94° in the rows above.

### One bench against the separate benches

The merged bench was checked against the two separate benches that it replaces, on the same circuits. The separate runs are the loop and step benches of commit a57146e, `signoff sim signoff/jinrel.toml loop --corner C --out /work/cmp_runs/sep_loop_C` and `signoff sim signoff/jinrel.toml step --corner C --out /work/cmp_runs/sep_step_C`, six runs side by side. The merged runs are `signoff sim signoff/jinrel.toml loop --corner C --out /work/cmp_runs/merged_loop_C` on commit 15a95bc, three runs side by side, each with two cores for its decks. Commit 15a95bc differs from a57146e in the benches and the locked limits only, so the circuits are the same. Each run was timed with `/usr/bin/time -v`. The figures are the lines `name = value` of each run's command.log, as the bench printed them. The separate step bench printed step_phase_low_deg and step_phase_high_deg as phase_low_deg and phase_high_deg, and both separate benches printed band and level_v, with equal values. All figures are schematic figures except those ending in _model (model) and _err_pct (model against schematic).

| Figure | tt, separate | tt, merged | ss_hot, separate | ss_hot, merged | ff_cold, separate | ff_cold, merged |
|---|---|---|---|---|---|---|
| band | 8 | 8 | 5 | 5 | 12 | 12 |
| level_v | 0.34667 | 0.34667 | 0.33770 | 0.33770 | 0.38324 | 0.38324 |
| lock_drift_deg | 0.3723 | 0.3723 | 0.2467 | 0.2467 | 0.1618 | 0.1618 |
| spur_250_dbc | −74.2680 | −74.2680 | −74.4392 | −74.4392 | −73.8135 | −73.8135 |
| spur_500_dbc | −51.7010 | −51.7010 | −55.4609 | −55.4609 | −47.5837 | −47.5837 |
| pj_pp_ps | 1.0688 | 1.0688 | 0.6682 | 0.6682 | 1.9490 | 1.9490 |
| power_mw | 1.7024 | 1.7024 | 1.2912 | 1.2912 | 2.3808 | 2.3808 |
| phase_low_deg | 82.0120 | 82.0120 | 83.8822 | 83.8822 | 86.1855 | 86.1855 |
| phase_high_deg | 131.6259 | 131.6259 | 133.8241 | 133.8241 | 136.1724 | 136.1724 |
| start_v | 0.34667 | 0.34667 | 0.33770 | 0.33770 | 0.38324 | 0.38324 |
| f_out_ghz | 1.99990 | 1.99990 | 1.99992 | 1.99992 | 1.99997 | 1.99997 |
| phase_settle_ns_schematic | 185.8500 | 185.8500 | 142.5988 | 142.5988 | 205.1435 | 205.1435 |
| phase_overshoot_pct_schematic | 12.1362 | 12.1362 | 12.0026 | 12.0026 | 14.5960 | 14.5960 |
| phase_settle_ns_model | 170.6379 | 170.6379 | 138.6371 | 138.6371 | 194.4590 | 194.4590 |
| phase_overshoot_pct_model | 11.2344 | 11.2344 | 12.2153 | 12.2153 | 12.5141 | 12.5141 |
| phase_settle_err_pct | 8.1852 | 8.1852 | 2.7782 | 2.7782 | 5.2083 | 5.2083 |
| phase_overshoot_err_pct | 7.4304 | 7.4304 | 1.7719 | 1.7719 | 14.2636 | 14.2636 |
| lock_phase_deg | 89.145 | 89.145 | 91.406 | 91.406 | 93.855 | 93.855 |
| step_pct | 2 | 2 | −2 | −2 | −2 | −2 |
| step_after_cycles | 89 | 89 | 76 | 76 | 85 | 85 |
| step_phase_low_deg | 84.955 | 84.955 | 35.657 | 35.657 | 49.810 | 49.810 |
| step_phase_high_deg | 135.116 | 135.116 | 89.004 | 89.004 | 91.637 | 91.637 |
| freq_settle_ns_schematic | 230.2793 | 230.2793 | 205.7496 | 205.7496 | 219.2804 | 219.2804 |
| freq_overshoot_pct_schematic | 13.0923 | 13.0923 | 15.2588 | 15.2588 | 14.2918 | 14.2918 |
| freq_settle_ns_model | 221.6437 | 221.6437 | 186.3312 | 186.3312 | 216.2056 | 216.2056 |
| freq_overshoot_pct_model | 12.8339 | 12.8339 | 14.9251 | 14.9251 | 13.3674 | 13.3674 |
| freq_settle_err_pct | 3.7500 | 3.7500 | 9.4379 | 9.4379 | 1.4022 | 1.4022 |
| freq_overshoot_err_pct | 1.9742 | 1.9742 | 2.1874 | 2.1874 | 6.4677 | 6.4677 |

Every figure is the same to the last printed digit at every corner, and every run exited 0 with all of its rows met. The loop, step and band profile decks of the merged runs are the separate runs' decks line for line, apart from the folder names in their .include lines, and ran the same number of time points.

CPU time is user plus system time from `/usr/bin/time -v` around signoff sim, and wall time is its elapsed time:

| Run | tt | ss_hot | ff_cold | Sum of CPU |
|---|---|---|---|---|
| loop bench, separate | 19.53 min (19.9 min wall) | 19.89 min (20.3 min wall) | 20.54 min (20.9 min wall) | 59.96 min |
| step bench, separate | 15.86 min (16.3 min wall) | 14.83 min (15.3 min wall) | 16.53 min (16.9 min wall) | 47.23 min |
| both separate benches | 35.40 min | 34.72 min | 37.07 min | 107.19 min |
| merged loop bench | 33.21 min (20.8 min wall) | 31.49 min (20.4 min wall) | 34.06 min (21.6 min wall) | 98.76 min |

The merged bench saved 2.19, 3.23 and 3.01 CPU minutes at tt, ss_hot and ff_cold (8.4 minutes or 7.9 % over the three corners), about the analysis time of the characterisation that it no longer repeats (1.5, 2.0 and 2.1 minutes of sweeps and held runs in the separate loop bench). Its wall time is that of the longer deck after one characterisation, 0.5 to 0.7 minutes more than the separate loop bench's. Both sets ran with six simulations of their own on the 8-core machine beside other work of about two cores (single samples of the load average: 7.7 during the separate runs, 2.2 between the sets and 8.7 during the merged runs). In the merged runs the loop deck's analysis time was 2 to 5 % longer than in the separate runs (951.8 against 907.3 s at tt) and the step deck's 5 to 7 % longer (718.1 against 682.1 s), with the same time points, so the saving above is net of that. The cause of the slower decks was not traced. Each deck stayed well under 30 minutes: the phase step's loop deck and band profile took 17.9 to 18.9 minutes of ngspice analysis time a corner, and the frequency step's band profile and step deck 13.3 to 14.7 minutes, to which each model build adds about half a minute (28 s of wall time at tt).

Where the phase step and the frequency step ask for the same band profile deck, which happens when the frequency step moves vc up as the phase step does (tt), the deck runs once and both decks read it, and the model build is shared at every corner. `signoff sim signoff/jinrel.toml loop --corner tt` on commit 9ff3b55 ran one profile deck (178.8 s of analysis) in place of two and printed the same 28 figures as the merged run of 15a95bc to the last digit. It took 35.1 CPU minutes and 18.6 minutes of wall time with no other simulation on the machine, more CPU than the merged run's 33.2 although it did less work, because its loop and step decks ran 7 to 8 % longer in analysis time for the same time points (1016.7 against 951.8 s and 774.2 against 718.1 s). The machine's speed moves by that much from run to run, so CPU figures of single runs are compared by their analysis work here.

The loop bench of the whole `taskset -c 0,1 bash .ci/run` on a clean clone of commit 19a807c, which has the shared profile and the lock monitor's pair checks, printed the same figures at tt, ss_hot and ff_cold as the merged runs of 15a95bc, every printed name and value alike.

## Supply step on transistors

`python3 benches/loop.py --supply-step` is the command bench `supply_step` of signoff/supply_step.toml, with the same cells as the loop bench. It is a design run and has no row. signoff/jinrel.toml does not include its file, so neither `signoff run` nor CI runs it. `make supply-step` runs it at ss_hot, the corner with the lowest loop gain, into build/supply_step_ss_hot and writes the commit beside the run.

`signoff sim` needs a configuration with a kind, a kit and corners, and a file that lacks them does not validate. signoff/supply_step.toml therefore includes the locked limits for those, and signoff/osc.toml, signoff/logic_cells.toml and signoff/control.toml for the cells. `signoff sim` runs only the bench that it names, so the rows of the included files are not judged. `signoff run` is not meant for this file, because the locked rows whose benches it lacks would fail as missing.

The bench finds the hold levels, the band and the 2.0 GHz level as in steps 1 to 3 of the loop bench, and starts its deck in lock as the frequency-step deck does. It runs neither step deck, and its files stay in $SIGNOFF_DIR. vc and vcap are preset to the level with hold low, and the first reference edge comes one lock phase ahead of the first clk_div rising edge after 10 ns. The reference is the loop deck's 250 MHz pulse and does not change. The core's own supply source (vcore, which feeds every block of jinrel_core) is piecewise linear:

| Time from the first reference edge | Core supply |
|---|---|
| 0 to 16 ns (4 reference cycles) | VDD |
| 16 to 17 ns | ramp to VDD − 35 mV |
| 17 to 316 ns | VDD − 35 mV |
| 316 to 317 ns | ramp to VDD |
| 317 to 622 ns | VDD |

The times are those of the reference source, one buffer delay ahead of the core's ref pin. Each hold lasts 75 reference cycles (300 ns) from the start of its ramp, and the deck stops 1.5 cycles after the end of the second hold, so that the last cycle has its clk_div edge. The bench rail stays at VDD. It feeds the reference's kit buffer and the logic inputs through 1 kΩ, so during the low hold the core's static inputs stand 35 mV above its supply. The bench reads v(vdd_core) in the middle of each segment and stops when it lies more than 1 mV from the intended level.

The phase of a reference cycle is the delay from its rising edge at the core's ref pin to the one rising clk_div edge inside the cycle, in degrees of that cycle (`cycle_phase` in benches/measure.py). The 154 cycles from the first reference edge to the end of the second hold are used, and the divided clock must cover every one of them.

| Figure | Definition |
|---|---|
| supply_step_deg | largest \|phase − supply_lock_phase_deg\| over the cycles from the step down to the end of the second hold |
| supply_lock_phase_deg | mean phase over the 4 cycles before the step down |
| supply_low_final_deg | phase of the last cycle before the step back |
| supply_back_final_deg | phase of the last cycle of the second hold |
| slips | cycles with no clk_div edge or two |
| band, level_v | chosen band and the 2.0 GHz level (information) |

A slip gives no supply_step_deg. The bench then prints slips and exits non-zero, as it does when a simulation fails, a log reports an abort, the data stop early, the divided clock does not cover the cycles or the supply check fails. supply_step_trace.csv in the run folder (build/supply_step_ss_hot/spec/supply_step/ss_hot) holds one row for each cycle without a slip: the reference edge (time_ns), the phase (phase_deg) and vc at that edge (vc_v). stderr (command.log) gives the range of the phase in each hold. tests/test_loop.py checks the figures on traces with a known excursion of either sign, and that a slip, a divided clock that stops and edges out of order fail.

### Run at ss_hot

The run below is `make supply-step` on commit da4d9e0, that is `signoff sim signoff/supply_step.toml supply_step --corner ss_hot --out build/supply_step_ss_hot`, with every block on transistors (schematic). The machine was loaded to about 9 runs on its 8 cores.

| Figure | Value |
|---|---|
| band, level_v | 5, 0.33770 V |
| supply_lock_phase_deg | 88.18° |
| supply_step_deg | 31.56° |
| phase on the low supply, least to greatest | 88.66 to 119.74° |
| supply_low_final_deg | 105.76° |
| phase after the step back, least to greatest | 75.10 to 104.17° |
| supply_back_final_deg | 85.27° |
| slips | 0 |
| CPU, whole bench | 20.5 min (1230.9 s user, 2.0 s system) |
| CPU, supply-step deck | 18.5 min of analysis time (255 682 time points) |

The largest excursion came on the low supply, 119.74° at 68 ns after the step down, and the least phase after the step back came 68 ns after it as well. Neither hold is long enough for the filter's slow tail: in the last cycles of the low hold the phase still fell by 0.13° a cycle, and at the end of the run it still rose by 0.09° a cycle, 2.9° below the lock phase. The start is not fully settled either. Over the 4 cycles before the step the phase fell from 89.00 to 87.55°, so the lock phase carries about 0.7° of the start's own drift. The comparison with the model's supply_step_deg is made in the model bench documentation (doc/model_bench.md).

## Swap sequence

The loop was closed first with every block behavioural, and the transistor blocks were then swapped in at tt, one at a time, in the order in which they were finished. Each row is a full bench run with that block and every block above it on transistors.

| Step | Block swapped in | Locked | lock_drift_deg |
|---|---|---|---|
| 0 | none (all stand-ins) | yes | 0.43 |
| 1 | xor_pd | yes | 0.52 |
| 2 | div2 | yes | 0.40 |
| 3 | div345 | yes | 0.41 |
| 4 | clk_buf | yes | 0.49 |
| 5 | loop_filter | yes | 0.49 |
| 6 | vc_hold | yes | 0.37 |
| 7 | win_comp | yes | 0.37 |
| 8 | cgm_bias, vi_conv and relax_osc | yes | 0.011 |

Steps 0 to 3 ran with the first stand-in oscillator, before it was fitted, and from an operating point. Steps 4 to 7 ran with the fitted stand-ins under `uic`. Step 8 is the tt sign-off run of the final bench. The oscillator side went in as one step, because each run with the transistor vc_hold of that time took about 25 CPU minutes. It had also been run earlier with stand-ins for vc_hold and win_comp only, where it locked with a drift of 0.84° at tap 8 before the sign rule for the 45° offset existed, and with 0.01° at tap 7 after that rule and a retune of the oscillator's banks.

In the stand-in steps the drift is set mostly by the slow tail of the filter and by the bridges' time-step jitter in the stand-in dividers (steps of about 0.17° every 13 to 20 cycles).

## CPU time

| Run | Start | Transistors | Whole bench | Loop deck | Time points of the loop deck |
|---|---|---|---|---|---|
| tt, `signoff sim signoff/jinrel.toml loop --corner tt` | level, with the model | 268 | 24.2 min | 15.8 min | 234 048 |
| ss_hot, `signoff sim signoff/jinrel.toml loop --corner ss_hot` | level, model not yet merged | 268 | 23.4 min | 14.9 min | 234 149 |
| ss_hot, outside signoff, `LOOP_ROUNDING=worst` | worst rounding, model not yet merged | 268 | 23.1 min | 14.9 min | 234 176 |
| ff_cold, outside signoff | level, with the model | 268 | 26.1 min | 16.1 min | 234 050 |
| ss_hot, `signoff sim signoff/jinrel.toml loop --corner ss_hot` | level, with the model | 268 | 29.2 min | 18.1 min | 234 149 |
| ss_hot, outside signoff, `LOOP_BEHAV=vc_hold` | level, with the model | 172 | 18.8 min | 11.5 min | 234 149 |
| tt, `signoff sim signoff/jinrel.toml loop --corner tt` | tap, 196-device vc_hold | 368 | 35.0 min | 30.6 min | 234 110 |
| tt, `signoff sim signoff/jinrel.toml loop --corner tt` | tap | 252 | 22.4 min | 19.1 min | 234 111 |
| ss_hot, `signoff sim signoff/jinrel.toml loop --corner ss_hot` | tap | 252 | 25.7 min | 21.5 min | 234 058 |
| ff_cold, outside signoff | tap | 252 | 26.3 min | 21.7 min | 234 468 |

The bench's CPU time is that of /usr/bin/time around signoff sim or the script, and each deck's is ngspice's analysis time from its log (`rusage all`). Every run shared the machine with another run of this bench and with other work. The time points are set by the 2.5 ps step limit, so the CPU time follows the transistor count. The loop deck of the present runs took less CPU time than the tap runs with 16 more transistors and the same number of time points, so the two sets were timed under different machine loads and compare only roughly. The two ss_hot runs of the first set stopped at the model, before it was merged, so they lack its build and run (about 0.4 minutes at tt).

The decks of the tt run:

| Deck | Cores | Length | CPU |
|---|---|---|---|
| sweep0 (band 8) | 2 | 8 ns | 0.5 min |
| sweep1 (bands 7 and 9) | 4 | 8 ns | 1.2 min |
| held0, held1 | 1 each | 18 ns | 0.5 and 0.6 min |
| loop | 1 | 581 ns | 15.8 min |
| profile | 7 | 16 ns | 5.2 min |

The hold levels, the model's build with Verilator and its run take the remaining 0.4 minutes. The band profile is the largest cost after the loop deck, because its seven cores run side by side at one shared time step. Every run stayed under 30 minutes, the ss_hot run with the model only just (29.2 minutes, while another run shared the machine). `minutes = 60` in signoff/loop.toml leaves room for a loaded machine.

### Present benches

The runs below were made with the present code and circuits, on a machine that was loaded to about 8 runs on its 8 cores throughout. The bench's CPU time is user plus system time from /usr/bin/time around signoff sim. Each deck's time is the analysis time in its ngspice log, which counts elapsed time, so under this load the decks of a run add up to more than its CPU time. The same loop deck at tt (234 064 time points) took 24.0 minutes in one run and 19.7 in another, against 15.8 minutes in the earlier run above, so the load alone moves these times by about 20 %. The time points do not depend on the load.

| Run | Whole bench | Main deck (time points) | Profile | Sweeps | Held runs |
|---|---|---|---|---|---|
| loop tt before, commit 1d55709 | 31.9 min | 24.0 min (234 064) | 7.45 min (7 cores, 16 ns) | 2.3 min | 1.3 min |
| loop tt | 26.3 min | 19.7 min (234 064) | 2.7 min (4 cores, 14 ns) | 2.1 min | 1.2 min |
| loop ss_hot | 28.0 min | 20.1 min (234 145) | 2.7 min | 4.1 min | 1.8 min |
| loop ff_cold | 27.5 min | 19.8 min (234 013) | 2.6 min | 3.3 min | 1.1 min |
| step tt | 23.1 min | 17.9 min (178 272) | 2.6 min | 2.5 min | 1.2 min |
| step ss_hot | 21.9 min | 14.2 min (171 853) | 2.8 min | 3.0 min | 1.2 min |
| step ss_hot, 120 cycles after the step | 25.4 min | 20.6 min (203 457) | 3.4 min | 3.2 min | 1.2 min |
| step ff_cold | 24.9 min | 18.3 min (178 221) | 2.7 min | 3.8 min | 1.2 min |

The "before" run is the loop bench of commit 1d55709, whose figures at tt equal those of the last whole CI run to the last printed digit. Its band profile ran seven cores for 16 ns, and the present one runs four cores for 14 ns and takes the point at the level from the kept held run. That cut the profile from 7.45 to 2.6 to 3.4 minutes of analysis time. The transistor decks of the loop bench are unchanged, so its schematic figures are the same as before. The model's settling time and overshoot moved by at most 1.0 % of their values at the same corner, within the 2 % stated for this change (tt: 174.87 ns and 10.93 % before, 174.52 ns and 10.96 % after; ss_hot: 154.3 ns and 11.49 % in the CI run, 155.03 ns and 11.49 % after; ff_cold: 192.0 ns and 12.38 % in the CI run, 191.14 ns and 12.26 % after). The agreement figures moved by at most 0.8 points.

The loop deck's settling is not shortened. Its settling window ends 110 reference cycles after the first reference edge, and both the lock drift and the phase step's final value are taken over its last 16 cycles, while the filter's slow tail is still moving. A model run of the phase step with the tt parameters of the run above gave these figures for windows that end earlier:

| Window end (reference cycles) | 80 | 90 | 100 | 110 |
|---|---|---|---|---|
| settling time (ns) | 141 | 153 | 165 | 175 |
| overshoot (%) | 9.0 | 9.8 | 10.4 | 10.9 |
| lock drift (deg) | 0.56 | 0.44 | 0.35 | 0.27 |

A window of 100 cycles would save about 40 ns of 581 (7 %), but it moves the settling time by 6 % and the lock drift by 27 %, so the figures would no longer be those of the present definitions. The step deck's final value is exact (8 times the reference frequency), so its run is sized from the settling time alone: 100 cycles after the step, which is 1.29 times the slowest measured settling plus 16 cycles inside the band.

Both benches were run once more at tt on the final code, and every printed figure came out the same, in 22.2 CPU minutes for the step bench and 27.8 for the loop bench.

In the whole CI run of commit 6b4f761, with eight runs on the eight cores, the loop bench took 22.7 to 23.9 minutes a corner and the step bench 18.6 to 20.0, from the first to the last file of each run, and the whole run 230.8 CPU minutes (signoff/pending, ci_cpu). The shorter windows were then tried on transistors, in a copy of commit 2543057 with the loop deck's settling window at 80 cycles and the step deck's run at 80 cycles after the step (`signoff sim signoff/jinrel.toml loop --corner C` and `step --corner ss_hot`, three runs side by side, schematic and model). The loop bench took 18.3 CPU minutes at ss_hot and 19.3 at ff_cold, against 22.9 and 23.9 minutes in the CI run, which was more loaded, so the cut of about 4 minutes a corner is approximate. Its lock drift rose from 0.353 to 0.414 deg at ss_hot and from 0.022 to 0.666 deg at ff_cold, spur_250_dbc moved from −72.18 to −67.83 and from −75.29 to −71.41 dBc, and the phase overshoot agreement at ss_hot moved from 2.60 to 4.55 %. The step bench gave no agreement figure at ss_hot, because its settling at 255 ns leaves fewer than the 16 cycles inside the band that the figure needs before an 80-cycle run ends, so that run fails both frequency rows. Neither change is adopted: the step run can't be shortened that far, and the loop's cut would take two thirds of the lock row's limit at ff_cold.

Neither bench reaches the CI budget's aim of 15 CPU minutes for the step bench and 20 for the loop bench. The step bench took 21.9 to 24.9 CPU minutes and the loop bench 26.3 to 28.0 under this load, and the loop bench's cut (31.9 to 26.3 minutes at tt) comes from the band profile alone. Its deck runs 234 000 time points and the step deck 172 000 to 178 000, all at the 2.5 ps maximum step.

**Time step.** The loop deck stops with 'timestep too small' when the maximum step is 5 ps or more. The first sweep deck of the tt before run reproduces it: at 10 ps it stops at 0.27 ns and at 5 ps at 2.0 ns, naming logic_high (or t1 of a core, once logic_high is tied to an ideal source), while at 4 ps it runs to its end with 2017 time points against 3216 at 2.5 ps (27 against 37 seconds of analysis time). Every accepted step before the stop sits at the maximum, so the truncation error does not limit the step with the default tolerances, and the step carries a comparator's or the latch's regenerative edge (0.4 V) in one step, where Newton then fails at every smaller step as well. A smaller charge tolerance (chgtol 1e-17 and 1e-18), itl4 = 100 and gear with maxord 2 each still stopped within 0.2 ns at 10 ps. The decks keep the 2.5 ps step. A 4 ps step ran on that sweep deck, but the loop deck of the ff_cold run in the table above, with its maximum step set to 4 ps, stopped the same way at 0.73 ns, so no larger step is safe.

## Design failures met

**DLL drifting before the reference.** The first closed-loop deck with the pair preset the lines' control node at the DLL's locked level but kept the reference low until the step, as the held runs do. With no reference edges the lock detector's output stays high and the pump's down sink (about 5 µA) discharges its 0.5 pF capacitor at about 10 mV/ns, so over the 10 to 14 ns before the step the line would have left T/4 by several hundred picoseconds. A preset of vctl and the pump's capacitor above the locked level cannot offset that, because the two nodes would have to start some 0.4 V apart to meet at the locked level when the step comes. Both are hand estimates from the pump's current and its Rf, Cctl and Cf, and that deck was not run. The deck now runs the reference in quadrature with the held run's divided clock from its start (The pair at the start). The DLL's control voltage then lay 2.5 mV (tt) and 2.1 mV (ss_hot) above its preset at the step's first edge, from the lines' start under `uic`, and within 0.15 mV of it over the window.

**The DLL bench's figure read as the loop's.** The first runs with the pair printed delay_err_ps among the loop's figures, although the DLL lock run's output went to stderr, because signoff reads the `name = value` lines of both streams (`signoff sim signoff/jinrel.toml loop --corner tt` on commit 66337c8). The loop bench now keeps the DLL run's lines and notes them on stderr without their '='.

**Start of the step moved by the quadrature reference.** The loop deck repeats the held run up to the step only approximately now. The reference before the step moves vc by up to 2.7 mV against the held run in the first 12 ns, mostly in the first reference cycle, where the lines and the divider start from `uic`, so the divided edges at the step lie 1.7 ps (tt) and 19.8 ps (ss_hot) from the held run's (`python3 benches/loop_length.py RUN --held 1`, below). At ss_hot the transistor step therefore starts 40.4° from its final phase, against 44.1° in the model and 42.4° in the single-detector bench of main (phase_high_deg 133.82 at a lock phase of 91.41°). A second held run with the quadrature reference, whose divided edges place the step, would make the deck repeat a held run exactly again. It was not made.

**Oscillator stuck at its operating point.** The relaxation oscillator's DC solution had q and qb both high, with both ramps charged and both comparators tripped, and the transient did not leave it. The loop decks preset the latch (q low, qb high), as the osc bench does. The same state was then reached by a slow supply ramp, and ramp_core was given a start-up breaker for it (see the oscillator reference). The presets stay, because every deck starts under `uic`.

**No operating point for parallel cores.** The sweep's operating point with six cores in parallel failed after gmin and source stepping, while a single core converged. Every deck now starts under `uic` from its presets. Under `uic` the stand-in oscillator's phase pair would sit at its zero point, so its capacitor carries an initial condition.

**Stand-in clocks at mid-supply.** The first stand-in oscillator began at the centre of its phase pair, so q and qb stood at VDD/2 at the operating point and the TSPC divider's operating point failed. The stand-in now starts with q low and qb high.

**XSPICE bridge delay.** adc_bridge rejects delays below 1 ps, so the stand-in bridges use 1 ps.

**Filter tail.** The lag-lead filter leaves a closed-loop tail with a time constant of about 160 ns, set by the zero at 1/(R2·C). An offset Δ between the preset vcap and the lock level of vc shows as a phase error of about 180·(R1/R2)·Δ/VDD that decays along this tail (10° for 5 mV at tt). The 45° pull-in also moves vcap by a few millivolts. With the offset on the lagging side, the two added in one early run and gave a drift of 0.84° at tt. For a time the bench chose the side that moves vcap towards its lock level. That choice favours the measurement, so the bench went back to a fixed lagging offset. At tt and ss_hot the two rules picked the same side (the tt and ss_hot tap-start rows came out identical under both), and the tail is shortest at ff_cold. The loop deck no longer starts at a tap, and `LOOP_ROUNDING=worst` keeps the lagging side.

**Hold levels off the ideal.** The transistor ladder's levels lie up to 4.4 mV from the ideal taps at ss_hot, and vcap, preset to the ideal, would then carry that error into the tail. The sweep's presets are now the ladder's own levels from an operating-point run.

**Spur reading set by the window's leakage.** With its window moved from cycle 110 to cycle 94, the loop bench read spur_250_dbc 4.6 dB higher at tt (−69.40 against −74.02 dBc) and 2.9 dB higher at ss_hot, with every other figure the same (signoff run of the phase-step rows on the working tree of f7f88b6, schematic). The 250 MHz sideband was not the loop's own. The carrier was a few degrees off whole periods over the window while the slow tail settled, and the rectangular window leaked that into the sideband bins about 70 dB down. The spur measurement now weights the samples with a Hann window (measurement reference), which reads −74.67 and −74.65 dBc at tt over the two windows.

**Sweep settling check.** In hold, the detector still drives vc through R1, and the clk_out frequency moves by about ±0.3 % at the divided rate. The check that the sweep's frequency has settled compares the two halves of the window within 1 %.

**Drift set by the tap's rounding.** From a hold tap, lock_drift_deg at ss_hot was 0.94° in one run and 0.335° in another against a limit of 1.0°. The tap lies up to half a tap step (8.9 mV at ss_hot) from the level of 2.0 GHz, and that offset excites the filter's tail of 160 to 230 ns, which is still moving in the drift window. The loop deck now presets vc and vcap at the interpolated 2.0 GHz level with hold low, and the tap start is left to the model's cold start. The same ss_hot deck gives 0.133° from the level and 1.185° from the worst rounding.

**Hold leakage missing from the model at ss_hot (fixed in the circuit).** The phase step agrees with the model within 5 % at tt and ff_cold, but at ss_hot the transistor run settles in about 94 ns against the model's 226 ns, with 4.0 % overshoot against 8.1 %. With hold low, the hold circuit's bus floats up to about 0.62 V at ss_hot and its hold gates leak into vc and vcap. In a separate transient of vc_hold alone at ss_hot, with vc and vcap held at 0.28674 V and hold low from the start under `uic` as in the loop deck, the current into the two nodes together was 0.3 nA at 100 ns, 6 nA at 200 ns, 42 nA at 300 ns, 71 nA at 400 ns and 76 nA at 600 ns, split evenly between them. The same transient gave under 0.1 nA at tt and ff_cold. The rising current pushes vcap the way its own tail is relaxing, so the transistor phase flattens about 3° short of the model's. A cycle-averaged linear loop with the corner's filter and band profile reproduces both runs: 227 ns and 7.9 % without the leakage current and 92 ns and 4.6 % with it. The same ss_hot bench with the behavioural vc_hold (`LOOP_BEHAV=vc_hold`, no leakage) and every other block on transistors gave 233.9 ns and 7.59 % against the model's 226.5 ns and 8.13 %, so phase_settle_err_pct 3.2 and phase_overshoot_err_pct 7.2, with lock_drift_deg 0.584. The model's filter, detector and oscillator therefore agree with the transistors at ss_hot, and the missing part is the hold circuit's leakage with hold low. The circuit's leakage was removed by keeping the hold ladder on with hold low, so the bus sits at the selected tap (control voltage blocks' reference). The bus starts at 0 V in the loop deck because of `uic`, but it passes 0.37 V within 50 ns, as it does after a real release from a tap (see the control voltage blocks' reference), so the deck's leakage follows that of a real release within a few tens of nanoseconds.

**Band profile window too short for the slowest core.** With the compensated converter the frequency-step bench at ss_hot stopped with 'profile at 0.2897 V, clk_div: 1 rising edges from 6.0 to 14.0 ns' (`signoff run signoff/jinrel.toml --only =spec` on commit f12c7e5). The downward profile's lowest core ran at 1.91 GHz, so a divided period was 4.18 ns and the 8 ns between the measurement start and the stop held only one rising edge of clk_div. The deck now stops at 16 ns, so two divided periods fit down to 1.68 GHz.
