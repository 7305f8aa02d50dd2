# Closed loop

The analog side of Jinrel is the parent subcircuit jinrel_core (circuits/jinrel_core.sp). It has no devices of its own. It wires the leaf blocks into the loop and puts 0.5 fF·wire_scale on every net between blocks (en, vbn, vbp, isrc, q, qb, clk_div345, clk_div, pd, vc and vcap).

| Instance | Block | Connections |
|---|---|---|
| xbias | cgm_bias | en, vbn, vbp |
| xconv | vi_conv | en, vc, isrc |
| xosc | relax_osc | isrc, t1 to t15, vbn, q, qb |
| xbuf | clk_buf | q, qb, clk_out |
| xdiv345 | div345 | clock q, s0, s1, clk_div345 |
| xdiv2 | div2 | clk_div345, clk_div |
| xpd | xor_pd | a = ref, b = clk_div, y = pd |
| xfilter | loop_filter | pd, vc, vcap |
| xhold | vc_hold | hold, l0 to l3, vc, vcap |
| xwin | win_comp | vc, vc_hi, vc_lo |

## Loop testbench

benches/loop.py is the command bench `loop` of signoff/loop.toml. It lists every leaf block as a cell and includes circuits/relax_osc.sp and circuits/jinrel_core.sp by absolute path. Its decks are written to $SIGNOFF_DIR and run one at a time, with trap integration and a maximum step of 2.5 ps.

Every deck drives the core in the same way. Logic inputs (t1 to t15, s0, s1, l0 to l3, hold, en) come through 1 kΩ from a bench rail or a PWL source. Each port carries 0.5 fF·wire_scale, clk_out drives 20 fF, and clk_div, vc_hi and vc_lo drive 1 fF each. The core has a supply source of its own, so the power figure covers the core alone. The reference is a pulse source with 20 ps edges that passes through the kit's BUFx2_ASAP7_75t_R on the bench supply. That cell is copied from the kit's CDL netlist into $SIGNOFF_DIR at run time, with its devices renamed from M to N for the OSDI models.

Every transient starts under `uic` from preset nodes. The filter nodes vc and vcap are preset to the level of the chosen hold tap, and the oscillator's latch to q low and qb high. The latch preset is needed because the oscillator's DC solution has q and qb both high with both ramps charged, and it does not start from there. Starting under `uic` is needed because the operating point of several cores in parallel does not converge.

### Start of the run

1. Hold levels. An operating-point run of vc_hold and loop_filter, with the detector side of R1 at VDD/2 (the detector's mean while the reference is low), gives the ladder's level at each of the 16 taps. These levels are the presets of every later deck. At ss_hot they lie up to 4.4 mV from the ideal (0.3 + 0.4·k/15)·VDD.
2. Band. Cores in hold (hold high, reference low) run side by side for 8 ns at taps 0 and 15, and the clk_out frequency is taken from its rising edges over the last 6 ns. Band 8 runs first. From its frequency at mid-window the bench guesses the band that puts 2.0 GHz in the middle of the window, assuming a 12 % band step, and runs that band and its neighbours. For each band the tap of 2.0 GHz is interpolated, and the band whose tap lies nearest 7.5 is kept once both of its neighbours have been run (five rounds at most).
3. Tap. A held run of the loop deck itself (hold high, reference low, 18 ns) measures the frequency at the interpolated tap. If the band's mean slope points to a tap nearer 2.0 GHz, that tap is run as well (three held runs at most), and the tap nearest 2.0 GHz is kept.
4. Reference. The loop deck is the held run's deck with two sources moved, so it repeats the held run up to the release. Hold falls at 10 ns. The reference's first rising edge is placed one lock phase plus 45° ahead of the first clk_div rising edge after the release, where the lock phase is 180·v_tap/VDD, so the loop always starts with the divided clock 45° late. The filter's zero and pole near 1/(R2·C) leave a tail of about 160 ns, in which the tap's error and the pull-in can add.

The run lasts 142 reference cycles from the first reference edge, about 580 ns. The measurement window is the 32 reference cycles (128 ns) that start 110 cycles after the first reference edge, which leaves the loop about 450 ns to settle.

| Figure | Definition |
|---|---|
| lock_drift_deg | peak-to-peak phase of clk_div against the reference at the core's ref pin, one sample at each reference rising edge, over the 16 reference cycles before the window |
| spur_250_dbc, spur_500_dbc | larger sideband of clk_out at ±250 and ±500 MHz against the 2.0 GHz carrier, over the window |
| pj_pp_ps | peak-to-peak period of clk_out over the window |
| power_mw | mean power of the core's supply over the window |
| band, tap | chosen band code and hold tap (information) |
| f_out_ghz | mean clk_out frequency over the window (information) |

The figures come from benches/measure.py. The bench exits non-zero when ngspice exits non-zero, when a log reports an abort, a failed operating point or a time step that is too small, when the data stop before the end of a run, or when a figure cannot be measured (a cycle slip included).

### Behavioural stand-ins

Every block of the loop has a stand-in under behav/ with the same subcircuit name and ports. The oscillator, converter and bias stand-ins are fitted to the transistor blocks at tt. The converter is a quadratic fit of the output current into 0.30 to 0.40 V. The oscillator follows T/2 = C·ΔV/I + t_d, with one charge C·ΔV for each band and t_d = 64 ps, within 1.8 % of the osc bench's band table, and keeps its phase on an amplitude-locked quadrature pair. The dividers are XSPICE frequency dividers behind bridges with 1 ps delays. The bridges sample at the simulator's time points, so the stand-in divided clock carries up to one time step (0.2° of the reference) of jitter. These stand-ins are the behavioural half of a split deck.

The environment variable LOOP_BEHAV, empty by default and never set by sign-off, names the blocks to replace, for example `LOOP_BEHAV=vc_hold,win_comp signoff sim signoff/jinrel.toml loop --corner tt`, or `all`. The bench then drops those subcircuits from its copy of the cell netlist and includes the stand-ins. relax_osc replaces the whole oscillator parent.

## Results

All blocks on transistors, N = 8. The ff_cold row comes from the same script run outside signoff with a header of the same corner settings. These runs predate the start-up breaker in ramp_core (see the oscillator reference), which loads each ramp with one more drain and lowers the top band by about 5 %. The figures of the present circuits are those of the sign-off run in the README.

| Corner | vc_hold | Band | Tap | lock_drift_deg | spur_250_dbc | spur_500_dbc | pj_pp_ps | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | 80 devices | 8 | 7 | 0.010 | −75.4 | −53.6 | 0.78 | 0.30 |
| tt | 196 devices | 8 | 7 | 0.011 | −75.2 | −53.5 | 0.77 | 0.30 |
| ss_hot | 80 devices | 5 | 11 | 0.94 | −62.3 | −59.4 | 0.36 | 0.24 |
| ff_cold | 80 devices | 12 | 7 | 0.034 | −70.8 | −48.1 | 1.75 | 0.40 |

Every figure meets its limit. The drift at ss_hot is close to its limit of 1.0°, because the loop is slowest there (lower Kv/f, and R and C 20 % up) and the filter's tail has not died out before the drift window. The same ss_hot deck with the earlier vc_hold gave 0.59°, which shows how far the tail depends on the start.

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

| Run | vc_hold | Transistors | Whole bench | Loop deck | Time points of the loop deck |
|---|---|---|---|---|---|
| tt, `signoff sim signoff/jinrel.toml loop --corner tt` | 196 devices | 368 | 35.0 min | 30.6 min | 234 110 |
| tt, `signoff sim signoff/jinrel.toml loop --corner tt` | 80 devices | 252 | 22.4 min | 19.1 min | 234 111 |
| ss_hot, `signoff sim signoff/jinrel.toml loop --corner ss_hot` | 80 devices | 252 | 25.7 min | 21.5 min | 234 058 |
| ff_cold, same script outside signoff | 80 devices | 252 | 26.3 min | 21.7 min | 234 468 |

The bench's CPU time is that of /usr/bin/time around signoff sim, and the loop deck's is ngspice's analysis time from its log (`rusage all`). Every run shared the machine with another run of this bench for part or all of its time. The time points are set by the 2.5 ps step limit, so the CPU time follows the transistor count. The rest of the bench (hold levels, two or three sweep runs and one held run) takes about 4 minutes. With the first vc_hold the tt run exceeded 30 minutes. With the present vc_hold every corner stays under 30 minutes. `minutes = 60` in signoff/loop.toml leaves room for a loaded machine.

## Design failures met

**Oscillator stuck at its operating point.** The relaxation oscillator's DC solution had q and qb both high, with both ramps charged and both comparators tripped, and the transient did not leave it. The loop decks preset the latch (q low, qb high), as the osc bench does. The same state was then reached by a slow supply ramp, and ramp_core was given a start-up breaker for it (see the oscillator reference). The presets stay, because every deck starts under `uic`.

**No operating point for parallel cores.** The sweep's operating point with six cores in parallel failed after gmin and source stepping, while a single core converged. Every deck now starts under `uic` from its presets. Under `uic` the stand-in oscillator's phase pair would sit at its zero point, so its capacitor carries an initial condition.

**Stand-in clocks at mid-supply.** The first stand-in oscillator began at the centre of its phase pair, so q and qb stood at VDD/2 at the operating point and the TSPC divider's operating point failed. The stand-in now starts with q low and qb high.

**XSPICE bridge delay.** adc_bridge rejects delays below 1 ps, so the stand-in bridges use 1 ps.

**Filter tail.** The lag-lead filter leaves a closed-loop tail with a time constant of about 160 ns, set by the zero at 1/(R2·C). An offset Δ between the preset vcap and the lock level of vc shows as a phase error of about 180·(R1/R2)·Δ/VDD that decays along this tail (10° for 5 mV at tt). The 45° pull-in also moves vcap by a few millivolts. With the offset on the lagging side, the two added in one early run and gave a drift of 0.84° at tt. For a time the bench chose the side that moves vcap towards its lock level. That choice favours the measurement, so the bench went back to a fixed lagging offset. At tt and ss_hot the two rules pick the same side (the tt and ss_hot rows below came out identical under both), and the tail is shortest at ff_cold.

**Hold levels off the ideal.** The transistor ladder's levels lie up to 4.4 mV from the ideal taps at ss_hot, and vcap, preset to the ideal, would then carry that error into the tail. The presets are now the ladder's own levels from an operating-point run.

**Sweep settling check.** In hold, the detector still drives vc through R1, and the clk_out frequency moves by about ±0.3 % at the divided rate. The check that the sweep's frequency has settled compares the two halves of the window within 1 %.
