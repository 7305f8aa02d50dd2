# Oscillator drift after calibration

The band and level searches calibrate the loop at the temperature and supply of the moment, and afterwards only vc tracks. On one die the oscillator's frequency at fixed vc must therefore move little enough over temperature and supply for the lock point to stay inside the window comparator's 0.25 to 0.75·VDD with margin. The converter vi_conv is compensated at the source for this: its offset current is split between a supply-referenced resistor and a Vgs/R sink, so that the temperature and supply terms of its output current cancel. No tracking path is built. The drift bench holds the result at every corner with two rows, and the model bench holds a 35 mV supply step while locked.

A die is a corner with its process and R, C scale kept and its temperature and supply changed: tt (tt, ×1.0), ss (ss, ×1.2, the corner ss_hot) and ff (ff, ×0.8, the corner ff_cold). vc is given as a share of the supply at each end, as in the osc bench.

## Converter compensation

In the converter of the release the follower Nf drives Rs, and Roff from the mirror's gate node carries a fixed offset. From −40 to 125 °C the follower's Vgs falls by 56 mV and the Rs current rises by 36 %, and the Roff current follows VDD − Vsg, which makes the converter four fifths of the oscillator's temperature term and all of its net supply term (Drift of the release's converter, below).

The compensated converter keeps the follower and mirror and changes the offset path:

| Part | Release | Compensated | Reason |
|---|---|---|---|
| Rs | 1.467 kΩ | 1.7 kΩ | holds Kv/f near 0.95 /V with the smaller follower share of the current |
| Roff | 1.075 kΩ | 2.7 kΩ | carries about 40 % of the offset, so that the converter's current follows the supply about as fast as relax_osc's trip point |
| Vgs/R sink | none | Nh 16 fins, Nc 120 fins, Nd 256 fins, Rc 850 Ω | carries the other 60 %, as Vgs(Nc)/Rc, which falls by 29 % from −40 to 125 °C and hardly moves with the supply, so it cancels the follower's rise |

Nh copies the mirror current into Nc, because a copy of the cgm_bias current doubled the converter's output noise in the scratch runs. Nd is wide so that it stays saturated at −40 °C. The sink adds 4 devices and about 3.3 µm² (doc/area.md).

Scratch decks of band 8 at tt, vc = 0.35 V, on commit e36f09b, with the osc bench's deck and run settings, compared the two converters (schematic, with the ratios and drifts arithmetic on the runs; the decks are not kept in the project):

| Figure at tt, band 8, vc = 0.35 V | Release | Compensated |
|---|---|---|
| pushing ratio (df/dVDD)/(df/dvc) | 0.812 | 0.030 |
| Δf from −40 °C, 0.665 V to 125 °C, 0.735 V | +22.63 % | +0.31 % |
| Δf from −40 °C, 0.735 V to 125 °C, 0.665 V | +10.30 % | −0.12 % |
| Δf from −40 to 125 °C at 0.7 V | +16.15 % | +0.01 % |
| Kv/f | 0.953 /V | 0.970 /V |
| band 8 at 0.5·VDD | 1.995 GHz | 2.006 GHz |
| converter and cgm_bias supply current | 1.827 mA | 1.895 mA |
| converter output noise at 100 MHz | 25.4 pA/√Hz | 31.3 pA/√Hz |

The cancellation holds where resistors and transistors move together. Where they move apart it is weaker, because the sink's current is a Vgs over a resistor: on the ss die with R and C at 0.8 the same scratch decks gave a pushing ratio of 0.240 and a diagonal drift of −3.46 %, about a fifth of the release converter's drift there.

## Drift bench

benches/drift.py is the command bench `drift` of signoff/drift.toml. It lists the model bench's leaf cells, so each run sees the corner's own cell netlist. The die is kept: at each end a copy of $SIGNOFF_HEADER in $SIGNOFF_DIR/END has its vdd parameter replaced and a `.temp` line added, and nothing else is changed.

| End | Temperature | Supply |
|---|---|---|
| cold_low | −40 °C | 0.665 V |
| hot_high | 125 °C | 0.735 V |
| cold_high | −40 °C | 0.735 V |
| hot_low | 125 °C | 0.665 V |

At each end the detector levels, window thresholds, hold levels and hold settling are measured with the model bench's functions in benches/corner.py, through a setup object that names the end's header copy, supply and folder. The filter is read from the netlist at the corner's R and C scale. The model is built once and runs the free cold start (no forced closing phase) at N = 6, 8 and 10.

### Oscillator table

The model bench measures all 16 bands at 0.3, 0.5 and 0.7·VDD. The drift bench measures band 8 at those points first and fills every other band with a guess, the nearest measured band's row scaled by 1.12 for each band step. It then runs the three cold starts, reads the bands that the search selected (the model prints `trial band K` at each change of therm while en is high), measures each selected band that is still a guess at the same three points, and runs the cold starts again. It stops when a round selects no band that is still a guess, and fails after four rounds. Two or three rounds were needed in the runs below.

This cannot change the cold start's outcome. The controller sees the oscillator only through the counts of the bands that it selects, and the model reads a band's row only while that band is selected. When the last round ends, every band that its search selected has its measured row, so each count and each step of the band search, the level search and the closing loop are those that the full table gives. A guessed row that is never selected enters nothing. The guess sets only each run's length and time step, as the band above does in the model bench, so an entry can differ from the model bench's by the small effect of the step.

### Lock point after the move

For calibration at one end and each N, the band and vc_lock of that end's cold start are taken. At the other end of the same diagonal that band is measured at 0.3, 0.5 and 0.7·VDD unless its search selected it there, and then at 0.2, 0.1 and 0 (or 0.8, 0.9 and 1.0)·VDD in turn until its row reaches N × 250 MHz. The landing vc is read from the quadratic in frequency through the three points around the crossing. The margin is the distance from the landing to the nearer of that end's measured thresholds, as a share of its VDD, and is negative outside the window. tracking_margin is the least of the 12 cases (two diagonals, two calibration ends, three N), and every case is printed on stderr. A band that misses the target even at a rail cannot hold the lock at any vc. Its landing is then put at that rail, so the case's margin is a bound and the real loss is larger.

band8_change_cold_low_hot_high_pct and band8_change_cold_high_hot_low_pct are the change of band 8's frequency at fixed vc in volts (the first end's 0.5·VDD, read from the quadratic through the second end's three points) from the first end of each diagonal to the second. band8_change_share_cold_low_hot_high_pct and band8_change_share_cold_high_hot_low_pct are the same change at 0.5·VDD of each end, which includes the move of 0.5·VDD itself. Both are information.

### Supply pushing

At the corner's own temperature and supply the N = 8 cold start on the corner's own table gives the band and vc_lock. At ss_hot and ff_cold the corner is the end hot_low or cold_high of its die, whose cold start is used. The osc bench's deck then runs that band for 16 cycles at VDD × 0.99 and × 1.01 with vc held in volts, and at vc ± 5 mV with VDD held, all six runs with the same run length and step. The supply runs are made twice, with the controller's lines (en, s0 and the band lines) on the moved supply (tied) and with them held at the corner's own VDD (held), because the lines may come from a rail of their own and the band switches then gain gate drive when the core's supply falls. The supply copy moves every block, the clock buffer and divider included. df/dVDD of each case and df/dvc are central differences, and pushing_tied_rel and pushing_held_rel are their ratios. pushing_rel is the one of larger magnitude, with its sign kept, as the model bench's supply_step_deg takes the worse of its tied and held cases. The row bounds it on both sides, because a repair that overcompensates gives a negative ratio, and signoff fails a lone maximum that is met only by a negative figure.

| Row | Figure | Limit |
|---|---|---|
| tracking_margin | drift.tracking_margin | at least 0.03 (share of VDD) |
| pushing_rel | drift.pushing_rel | −0.25 to 0.25 |

Both rows are held at every corner. The bench also runs at the four crossings with `make drift-crossings`, which CI does not run (signoff/pending, drift_crossings).

### Results

The figures below come from `signoff sim signoff/jinrel.toml drift --corner C --out build/drift_C` on commit 4c3483e, run two at a time while other simulations shared the machine (schematic for the block tables and slopes, model for the cold starts). The tied case is the pushing of the earlier bench, which moved the lines with the supply.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tracking_margin (VDD) | 0.1565 | 0.1597 | 0.1050 |
| least case | hot_high to cold_low, N = 6 | hot_high to cold_low, N = 6 | cold_high to hot_low, N = 6 |
| band 8 change at fixed vc, cold_low to hot_high | +0.47 % | +0.35 % | +0.53 % |
| band 8 change at fixed vc, cold_high to hot_low | −0.28 % | −0.39 % | −0.44 % |
| band 8 change at 0.5·VDD, cold_low to hot_high | +3.79 % | +3.69 % | +3.77 % |
| band 8 change at 0.5·VDD, cold_high to hot_low | −3.54 % | −3.66 % | −3.62 % |
| push_band, push_vc_v | 8, 0.3469 V | 5, 0.3388 V | 12, 0.3831 V |
| df_dvc_ghz_per_v | 1.9532 | 1.9887 | 1.9043 |
| df_dvdd_tied_ghz_per_v | 0.0711 | 0.2041 | −0.1637 |
| pushing_tied_rel | 0.0364 | 0.1026 | −0.0859 |
| df_dvdd_held_ghz_per_v | 0.1243 | 0.3970 | −0.1492 |
| pushing_held_rel | 0.0636 | 0.1996 | −0.0783 |
| pushing_rel | 0.0636 (held) | 0.1996 (held) | −0.0859 (tied) |
| CPU time (s, cpu_s) | 469.9 | 362.8 | 386.8 |

Holding the lines raises df/dVDD at tt and ss_hot, because the band switches keep their gate drive while the core's supply falls, and it lowers its magnitude at ff_cold, where the pushing is negative. At ss_hot the held case takes the row to 0.1996, 0.05 inside its limit. The model bench's held kvdd there (0.481 GHz/V at N = 8, doc/model_bench.md) is larger than this bench's 0.397 GHz/V because it is the secant over a 35 mV fall, and the slope steepens toward the low supply, while this bench takes the central difference over ±1 % of VDD.

The tracking figures, the band 8 changes and the tied case at tt and ss_hot equal those of the whole two-core CI run of commit 3596792 to the last digit. At ff_cold that run gave df_dvc_ghz_per_v 1.8845, df_dvdd_ghz_per_v −0.1679 and pushing_rel −0.0891, and the bench of the base commit 59cd749 gave the same again on this machine (`--out build/drift_ff_cold_base`). The difference is numerical. The vc − 5 mV deck of 4c3483e differs from the base's only in the last digits of vc (0.37812872799999997 against 0.378128729 V, through hold levels that moved by at most 2.3 µV), and its 16-cycle run took 4002 time points instead of 4010 and ran 0.54 MHz slower. A spread of about 0.5 MHz a run puts about 0.03 GHz/V on each central difference and about 0.02 on pushing_rel, which must be allowed for when a figure lies near ±0.25.

The lock point hardly moves in volts. At tt the 2.0 GHz calibration locks at 0.3461 V at −40 °C, 0.665 V and at 0.3418 V at 125 °C, 0.735 V. As a share of the supply it moves by the supply's own 10 % (0.520 to 0.465·VDD), well inside the window. The least margin at every corner is a 1.5 GHz case, whose calibration lands furthest from mid-window (0.59·VDD at tt). Before the compensation the same bench gave −0.2531, −0.2455 and −0.2597·VDD (bounds at a rail, because the calibrated band could not reach its frequency at any vc) and pushing ratios of 0.8105, 0.8837 and 0.7005 (commits 58a0b54 and 730eae3).

#### With the pair in the model

Since commit 11d5d95 the bench's model runs with the pair, and `corner.model_params` runs the model bench's two DLL decks at each end and at the corner's own temperature and supply (model bench reference, Block measurements). `signoff sim signoff/jinrel.toml drift --corner tt --out /work/runs_s23/model-pair/drift_tt` on commit 5c27cfe, with the filter of 0.5 pF and 8 pF, gave tracking_margin = 0.1565 VDD (hot_high to cold_low, N = 6), band 8 changes of +0.47, −0.28, +3.79 and −3.54 %, push_band 8 at 0.3468 V, df_dvc_ghz_per_v = 1.9506, df_dvdd_tied_ghz_per_v = 0.0710, pushing_tied_rel = 0.0364, df_dvdd_held_ghz_per_v = 0.1176, pushing_held_rel = 0.0603 and pushing_rel = 0.0603 (held), with both rows met (schematic for the tables and slopes, model for the cold starts). The tracking figures equal those above to the last digit, and the pushing figures moved by under 0.007 GHz/V. The run took 894.3 s of CPU against 469.9 s above. The five pairs of DLL decks account for most of the difference (one pair took 96 s at tt in a scratch call). At hot_high the longest-delay deck stalled at a 10 ps step and ran at 5 ps. Since commit 486fc47 the bench measures the DLL once, at the corner's own temperature and supply, and hands the figures to every end, because the line does not move the oscillator's lock point that the margin reads, and the dll bench holds the line at the ends of temperature and supply on the crossings. On 486fc47 the same command (into /work/runs_s23/lead/drift_tt) gave the same figures to the last digit in 591.9 s of CPU. Only tt was run before the whole CI run.

### Die with R and C at 0.8

The tt die with R and C at 0.8 is no corner of the locked file and no crossing, but the specification allows it. `signoff sim signoff/jinrel.toml drift --corner tt --at res_scale=0.8 --at cap_scale=0.8 --out build/drift_tt_rc_low` on commit 4c3483e gave the figures below (schematic and model). Before the hold levels were solved one tap a deck, the bench stopped at cold_low without a figure (doc/model_bench.md, Design failures met).

| Figure | tt, R and C at 0.8 |
|---|---|
| tracking_margin (VDD) | 0.1075 |
| least case | cold_high to hot_low, N = 10 |
| band 8 change at fixed vc, cold_low to hot_high | +0.35 % |
| band 8 change at fixed vc, cold_high to hot_low | −1.87 % |
| band 8 change at 0.5·VDD, cold_low to hot_high | +3.53 % |
| band 8 change at 0.5·VDD, cold_high to hot_low | −4.91 % |
| push_band, push_vc_v | 11, 0.3006 V |
| df_dvc_ghz_per_v | 1.9698 |
| df_dvdd_tied_ghz_per_v, pushing_tied_rel | 0.2287, 0.1161 |
| df_dvdd_held_ghz_per_v, pushing_held_rel | 0.2662, 0.1352 |
| pushing_rel | 0.1352 (held) |
| CPU time (s, cpu_s) | 409.7 |

Both rows are met. With fast resistors the Vgs/R sink cancels less of the follower's terms, as at ss_hot_rc_low below, but the typical transistors leave band 8 moving by only −1.87 % at fixed vc on the harder diagonal, against −3.76 % there.

### Crossings

`make drift-crossings` runs the bench at the four crossings as a corner with its temperature, supply or passives moved (ss_cold is ss_hot at −40 °C, ff_hot is ff_cold at 125 °C and 0.665 V, and the rc crossings move R and C). ss_cold and ff_hot share their dies with ss_hot and ff_cold, so their tracking figures are those of those corners, and only the pushing point differs. The runs below were made one after another while other simulations shared the machine, with the drift bench and circuits of commit 44ec162 (schematic and model). The band 8 changes are at fixed vc in volts.

| Figure | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|
| tracking_margin (VDD) | 0.1597 | 0.1050 | −0.0333 (missed) | 0.1139 |
| least case | hot_high to cold_low, N = 6 | cold_high to hot_low, N = 6 | cold_high to hot_low, N = 8 | hot_high to cold_low, N = 10 |
| band 8 change, cold_low to hot_high | +0.35 % | +0.53 % | +0.02 % | +0.16 % |
| band 8 change, cold_high to hot_low | −0.39 % | −0.44 % | −3.76 % | +1.06 % |
| push_band, push_vc_v | 5, 0.3430 V | 12, 0.3905 V | 11, 0.3563 V | 6, 0.4151 V |
| pushing_rel | 0.2328 | 0.0180 | 0.2545 (missed) | −0.1005 |
| CPU time (s, cpu_s) | 368.2 | 370.1 | 380.4 | 435.0 |

The pushing_rel figures of that table are the tied case alone, from before the held case was added. The crossings were run again on commit 4c3483e, with `signoff sim signoff/jinrel.toml drift --corner ss_hot --at temp=-40 --out build/drift_ss_cold` and `signoff sim signoff/jinrel.toml drift --corner ss_hot --at res_scale=0.8 --at cap_scale=0.8 --out build/drift_ss_hot_rc_low`, and ff_hot and ff_cold_rc_high were not run again:

| Figure | ss_cold | ss_hot_rc_low |
|---|---|---|
| tracking_margin (VDD) | 0.1597 | −0.0333 (missed) |
| push_band, push_vc_v | 5, 0.3430 V | 11, 0.3563 V |
| df_dvc_ghz_per_v | 1.9535 | 1.9087 |
| df_dvdd_tied_ghz_per_v, pushing_tied_rel | 0.4546, 0.2327 | 0.4857, 0.2545 |
| df_dvdd_held_ghz_per_v, pushing_held_rel | 0.5691, 0.2914 | 0.6292, 0.3297 |
| pushing_rel | 0.2914 (held, missed) | 0.3297 (held, missed) |
| CPU time (s, cpu_s) | 351.3 | 364.9 |

At ss_hot_rc_low the transistors are slow and the resistors fast, and the Vgs/R sink, whose current is a Vgs over Rc, no longer cancels the follower's temperature and supply terms. From −40 °C, 0.735 V to 125 °C, 0.665 V band 8 slows by 3.76 % at fixed vc. The cold start at −40 °C, 0.735 V places the 2.0 GHz lock in band 12 at 0.5875·VDD, and at 125 °C, 0.665 V the same band needs 0.8093·VDD, above the window's 0.776·VDD. Both rows are missed there and stand in signoff/pending (drift_crossings).

A scratch copy of vi_conv with Rc at 950 Ω in place of 850 Ω (less sink current, Roff unchanged), run through the drift bench on commit ea1d3be, moved ss_hot_rc_low's tracking_margin to 0.0896·VDD but its pushing_rel to 0.3117, and lowered the tracking margin at tt, ss_hot and ff_cold to 0.0855, 0.0867 and 0.0938·VDD, with band 8 moving by +1.8 % at fixed vc from −40 °C, 0.665 V to 125 °C, 0.735 V. It trades the rc crossing's temperature term against its supply term and the nominal dies' cancellation, so it was not adopted. The copy is not kept in the project.

The uncompensated converter is the planted fault tests/faults/converter_uncompensated.patch. `make fault-drift` applies it to a copy and runs the bench at tt. On commit f12c7e5 it gave tracking_margin = −0.2531 (a bound at a rail) and pushing_rel = 0.9351, against at least 0.03 and at most 0.25. CI does not run it (signoff/pending, fault_drift).

The bench took 5.6 to 7.4 CPU minutes a corner in the whole run, and 6.0 to 7.8 CPU minutes in the runs of 4c3483e, whose held case adds two 16-cycle runs and whose hold levels take 16 small decks at each end. The oscillator runs take most of it: 8 or 9 bands are selected at each end, so each end needs 24 to 27 runs of about 3 CPU seconds. At tt the corner is no end, so its own table and cold start add one more set.

## Design failures met

**Supply pushing on slow dies with the lines held.** On the ss die at −40 °C and 0.665 V (the crossing ss_cold) the held case gives pushing_rel 0.2914, outside ±0.25, where the tied case gives 0.2327. Holding the lines adds 0.115 GHz/V to the tied case's 0.455 GHz/V. At ss_hot_rc_low, already missed, it adds 0.144 GHz/V and takes the row from 0.2545 to 0.3297. The likely cause is the band switches' gate drive, which stays at the lines' level while the core's supply moves and weighs most where the switches have the least overdrive, on slow transistors at 0.665 V (the split between blocks was not measured). No fix is made yet. Driving the band lines inside the core through buffers on the core's own supply would make the held case equal to the tied one whatever rail the controller uses, and otherwise the tied term itself must come down at ss_cold. Either change must be run again at every corner and crossing. The miss stands in signoff/pending (drift_crossings).

## Drift of the release's converter

The tables below were measured on the circuits of commit e36f09b, before the compensation, and are kept as the record of that design failure and of the terms that the compensation cancels.

A die is a corner with its process and R, C scale kept and its temperature and supply changed: tt (tt, ×1.0), ss (ss, ×1.2, the corner ss_hot) and ff (ff, ×0.8, the corner ff_cold). vc is given as a share of the supply at each end, as in the osc bench.

### Band tables at the ends

`signoff sim signoff/jinrel.toml osc --corner C --at temp=T --at vdd=V` ran at the four ends of each die, one run at a time on commit e36f09b (schematic). The ends ff at −40 °C and 0.735 V and ss at 125 °C and 0.665 V are the corners ff_cold and ss_hot, and they gave the f_high_ghz and kvf_per_v of the sign-off runs exactly.

Band 8 at 0.5·VDD:

| Die | −40 °C, 0.665 V (GHz) | 125 °C, 0.735 V (GHz) | Change | −40 °C, 0.735 V (GHz) | 125 °C, 0.665 V (GHz) | Change |
|---|---|---|---|---|---|---|
| tt | 1.795 | 2.276 | +26.8 % | 1.984 | 2.119 | +6.8 % |
| ss | 1.254 | 1.593 | +27.1 % | 1.391 | 1.479 | +6.3 % |
| ff | 2.695 | 3.389 | +25.7 % | 2.974 | 3.161 | +6.3 % |

Temperature and supply both raise the frequency, so they add from the cold, low end to the hot, high one and partly cancel on the other diagonal. Taken alone, −40 to 125 °C raises band 8 by 17 to 18 % at 0.665 V and 14 to 15 % at 0.735 V, and 0.665 to 0.735 V raises it by 10 to 11 % at −40 °C and 7 to 8 % at 125 °C, on every die. kvf_per_v falls from 1.04 /V at the cold, low end to 0.77 to 0.79 /V at the hot, high end.

### Lock point after the move

For calibration at one end, the band is the one whose 0.5·VDD point is nearest the target and the level is read from the quadratic through the band's three points. The same band is then read at the other end of the diagonal. The figures are arithmetic on the band tables above.

| Diagonal | Move of the lock point | Where it lands |
|---|---|---|
| −40 °C, 0.665 V and 125 °C, 0.735 V | 0.32 to 0.39·VDD on every die, at 1.5, 2.0 and 2.5 GHz, from either end | 0.07 to 0.28·VDD outside 0.325 to 0.675·VDD, and in most cases outside the window itself |
| −40 °C, 0.735 V and 125 °C, 0.665 V | 0.07 to 0.11·VDD | inside, except at tt for 2.0 and 2.5 GHz calibrated at 125 °C and 0.665 V, where calibration lands at 0.60·VDD and the move ends 0.001 to 0.003·VDD outside |

With calibration at 2.0 GHz, temperature alone moves the lock point by 0.21 to 0.28·VDD and supply alone by 0.11 to 0.15·VDD, against about 0.175·VDD of room on each side of mid-window less the calibration's own offset from 0.5·VDD (up to 0.1·VDD). Landing points below 0.3·VDD are extrapolated from the quadratic (a straight line through the two nearest points agrees within 0.02·VDD), and the follower would likely stop conducting before them.

### Sources of the temperature term

Band 8 at tt, vc = 0.35 V and 0.7 V, was run at −40, 25 and 125 °C with the osc bench's deck and run settings, a 0 V source in isrc to record the mirror current, and a DC sweep of vi_conv with cgm_bias for its current at a fixed isrc voltage. These decks were scratch copies made on commit e36f09b and are not kept in the project (schematic). The 25 °C case gave 1.9954 GHz, against 1.996 GHz in the tt band table. The frequency rose by 16.15 % from −40 to 125 °C. The split is arithmetic: the change of the half period is that of t_d plus that of the ramp time, and the ramp time's change is shared among C·swing/I in proportion to the logarithmic change of each factor.

| Term, −40 to 125 °C | Share of the rise at tt | Cause |
|---|---|---|
| converter current | 80.7 % | the current at 0.351 V on isrc rises by 14.2 % |
| of which Rs | 48.3 % | the follower's Vgs falls by 56 mV (0.34 mV/K), and the Rs current rises by 36 % |
| of which Roff | 22.4 % | the mirror's Vsg falls by 23 mV, and (VDD − Vsg)/Roff rises by 5.1 % |
| of which the mirror ratio | 9.9 % | 3.016 to 3.065 |
| comparator trip point | −6.2 % | rises by 3.4 mV, which lengthens the ramp |
| ramp floor | 14.6 % | rises by 8 mV, apparently from a reset left incomplete at 125 °C |
| t_d | 8.1 % | 24.0 to 21.0 ps |
| rest of the ramp | 2.9 % | capacitance and the ramp current against the DC current |

The same split at 0.7 V on the ss and ff dies gives the converter 80 % again. The ramp floor term was read from the waveforms only, and the reset switch was not varied.

### Supply pushing

At tt, 25 °C and band 8 the same scratch decks gave df/dVDD = 1.544 GHz/V with vc held at 0.35 V and df/dvc = 1.902 GHz/V, so the pushing ratio is 0.81 against the 0.25 that the pushing row will hold (schematic, with the ratio arithmetic). Moving one block's supply at a time gave +3.75 GHz/V for vi_conv and −2.22 GHz/V for relax_osc, and cgm_bias changed the frequency by at most 0.1 MHz. The converter's current at a fixed isrc voltage rises by 2.05 /V relative to itself, and 84 % of that is the Roff current, which follows VDD − Vsg. relax_osc works the other way, because the comparator's trip point rises by 0.464 V/V and the ramp swing with it (1.36 /V relative). If only the converter's relative supply gain changed and the frequency followed it linearly, a ratio of at most 0.25 would need that gain between about 0.95 and 1.47 /V, and the ratio would vanish near 1.21 /V (an estimate, not a run). Pushing was measured at tt and 25 °C only.

### What a repair must do

The converter carries four fifths of the temperature term and all of the net supply term, so a repair at the source starts there: an offset current that does not follow VDD (or follows it only as far as the trip point does) and a follower current whose temperature term is cancelled by a falling one. Whatever the converter leaves, a slow tracking path with a second window comparator near 0.4 and 0.6·VDD and fine steps of at most 1 % of frequency must absorb. With the present circuits the lock point's 0.175·VDD of room holds about 11 % of frequency (0.12 V at about 0.9 /V), so such a path would have to cover some 16 % more in either direction on the worst diagonal (arithmetic on the tables above). Kv/f falls by about a quarter from the cold, low end to the hot, high one, which the loop's bandwidth rows must allow at every end.

