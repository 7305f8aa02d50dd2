# Measurements

The figures of the loop and duty benches are taken from ngspice transient output by `benches/measure.py`, a module that uses numpy alone. A bench writes its waveforms with `wrdata`, loads them with `load_wrdata`, finds clock edges with `crossings` and passes edges or waveforms to the functions below. Every function raises `MeasureError` (a `ValueError`) on a missing, garbled, too short or inconsistent input and never returns a default, NaN or stale value in place of a figure.

## Reading ngspice output

The bench must `set wr_singlescale` and `set wr_vecnames` before `wrdata file v(a) v(b) ...`, so that the file holds one header line naming time and each vector, then one row of numbers for each time point. It should also `set numdgt=15`, because the default format of nine significant digits resolves only 1 fs at 600 ns, and two time points closer than that would load as time that does not increase. `load_wrdata` returns a dictionary from each column name as written (for example `v(clk_out)`) to a numpy array.

The loader rejects a missing or empty file, a header whose first name is not `time` or that repeats a name (the sign of a missing `wr_singlescale`), fewer than two rows, a row of the wrong length, a field that is not a finite number, and time that does not strictly increase. Messages give the file and line.

## Figures

Edge times are linear interpolations between the samples on either side of the level. A window given as `t_start`, `t_stop` selects edges with t_start ≤ t < t_stop. A function that integrates a waveform over a window requires the data to cover the whole window.

| Function | Result | Definition | Needs at least |
|---|---|---|---|
| `crossings(t, v, level, edge)` | edge times (s) | Times where v passes `level` upward (`"rise"`) or downward (`"fall"`). A sample exactly at the level counts as below it. | 2 samples |
| `phase_deg(ref_edges, div_edges, f_ref)` | reference edge times (s), phase (deg) | 360·(t_div − t_ref)·f_ref for each reference rising edge, with the first divided edge at or after it, unwrapped along the sequence. Positive phase means the divided clock lags. | 1 reference edge inside the divided record |
| `lock_drift_deg(ref_edges, div_edges, f_ref, t_start, t_stop)` | deg | Peak-to-peak of the phase over the reference edges in the window. | 4 reference edges |
| `periods(edges, t_start, t_stop)` | s | Differences of consecutive rising edges that both lie in the window. | 2 edges |
| `period_jitter_pp(edges, t_start, t_stop)` | s | Largest minus smallest of `periods`. | 8 periods |
| `spurs_dbc(t, v, f_carrier, offsets, t_start, t_stop)` | dict of offset to dBc | For each offset, the larger of the lower and upper sideband amplitude relative to the carrier's fundamental, 20·log10 of the ratio, through a Hann window. | 20 samples a carrier period |
| `mean_power_mw(t, i_supply, vdd, t_start, t_stop)` | mW | Trapezoid time average of −i_supply·vdd over the window, with the ends interpolated. | window inside the data |
| `duty_pct(t, v, level, t_start, t_stop)` | % | Mean over whole periods (consecutive rising crossings in the window) of the share of the period during which v is above `level`. | 2 whole periods |
| `cycle_slips(ref_edges, div_edges, f_ref)` | count | Reference periods inside the divided record that hold no divided edge, with the edges chosen as in `phase_deg`. | 1 reference edge inside the divided record |
| `step_response(times, values, t_step, t_start, t_stop, band=0.05)` | settling time (s), overshoot (share of the step) | Response of a sampled signal (the phase from `phase_deg`) to a step that starts at `t_step`. See below. | 4 samples in the final window |

### Phase

A reference edge more than one reference period before the first divided edge, or after the last one, has no defined phase and is left out of the result. Inside the divided record, a reference period that holds no divided edge is a cycle slip or a loop out of lock, and `phase_deg` raises. If a reference period holds two divided edges, the first is taken. `lock_drift_deg` also raises when the divided edges end before the window does, so a divider that stops cannot shorten the sample set unnoticed.

### Spurs

The window must hold a whole number of periods of the carrier and of every offset, to within 0.1 % of one period, so that the carrier and each sideband sit on exact bins. A loop that is still settling leaves its carrier a little off the nominal frequency, a few degrees over the window, and through a rectangular window that part leaks into the sidebands at about −70 dBc. The samples are therefore weighted with a Hann window, whose leakage falls by 60 dB a decade and whose gain is the same for the carrier and the sidebands, so it cancels in the ratio. On the transistor loop decks of the CI run of commit f505849 the rectangular window read the 250 MHz spur 0.6 to 3.6 dB above the Hann window over the same 32 cycles, and the Hann window's figures from cycle 94 and from cycle 110 agreed within 0.26 dB (schematic, recomputed from the runs' waveforms). The waveform is resampled by linear interpolation onto a uniform grid whose spacing matches the finest tenth of the simulator's time steps (at least 64 and at most 4096 points a carrier period). This grid is needed to resolve the edges. On a 64-point grid the harmonics of a clock with 4 ps edges fold back onto the sidebands and move them by about 2 dB. Each amplitude is a single DFT term at the exact carrier or sideband frequency after the mean is removed.

The carrier must be a rail-to-rail clock at `f_carrier`, so its fundamental is about 0.64 of the swing. A fundamental below 0.25 of the swing means a wrong frequency or a stopped clock, and the function raises. Every offset must lie below the carrier.

### Step response

The final value is the mean of the samples in the final window (t_start ≤ t < t_stop), which must start after `t_step`. The step is the first sample at or after `t_step` less the final value. The settling time is measured from `t_step` to the moment the signal enters the band of ±5 % of the step (the argument `band`) around the final value for the last time, found by linear interpolation between the last sample outside the band and the next one. The overshoot is the largest excursion past the final value, on the side away from the first sample, as a share of the step, and is 0 when the signal never crosses the final value. Only the samples from `t_step` to `t_stop` are used.

The function raises when a sample inside the final window, or the last sample used, lies outside the band (the signal never settles), when the first sample already equals the final value, when no sample lies between the step and the final window, and on times that do not strictly increase or values that are not finite numbers. Note that a signal still decaying slowly through the final window pulls the final value along with it, so the band is only as good as that window is long against the decay.

### Power

ngspice reports a voltage source's current as negative while the source delivers power, so the supply current is passed as ngspice gives it. A mean power that is zero or negative means a wrong current and raises.

## Edge files

The model's phase step writes one line for each rising edge, `r TIME` for the reference and `d TIME` for the divided clock, in seconds. `load_edges(path)` returns the reference and divided edge times as two arrays, so that the model's run and the transistor run reach `phase_deg` and `step_response` in the same form. It skips blank lines and rejects a missing file, a line of another form, a time that is not a finite number, fewer than two edges of either kind and edges of one kind that do not increase.

## Tests

`python3 -m pytest -q tests/test_measure.py` runs the tests in under a second on one core. Every signal is generated in the test with a known answer.

| Test | Signal and check |
|---|---|
| `test_crossings_of_a_ramp` | Triangle wave, level 0.25, rising crossings at 0.25 and 2.25 and the falling one at 1.75. An unknown edge name raises. |
| `test_crossings_of_a_sine` | 1 GHz sine, level 0.5, rises at T/12 and falls at 5T/12 of each period within 1 fs. |
| `test_phase_constant_and_sign` | 250 MHz reference with a divided clock 0.8 ns later gives 72°, a further 50 ps delay gives 76.5°, and the drift is zero. |
| `test_lock_drift_linear` | A divided clock that slips 10 ps a cycle gives 72° + 0.9° per cycle and 13.5° over 16 edges, and the same drift when the phase falls instead. |
| `test_phase_cycle_slip_and_short_window_raise` | A missing divided edge raises as a cycle slip. A window of three reference edges raises. |
| `test_period_jitter` | 2 GHz trapezoid clock through `crossings`. Zero jitter when clean, 3 ps with one period 3 ps long, and 5 ps when a later period is also 2 ps short. |
| `test_period_jitter_too_few_edges` | Seven periods, and a window with no edges, raise. |
| `test_spurs_both_orders` | 2 GHz clock with 4 ps edges on uneven steps of 0.3 to 2.5 ps, phase-modulated at 250 and 500 MHz with indices 0.01 and 0.02 and then swapped. Each sideband is within 0.5 dB of 20·log10(β/2) (−46 and −40 dBc). |
| `test_spurs_pick_the_larger_sideband` | Additive tones at −40 and −50.5 dBc on the two sides of the carrier, in both orders, give −40 dBc. |
| `test_spurs_of_a_drifting_carrier` | A 2 GHz clock 90 kHz low (about 4° of drift over the 128 ns window), phase-modulated at 250 and 500 MHz with sidebands at −70 dBc, reads both within 1 dB (a rectangular window reads −67.1 dBc). The same clock without modulation reads under −85 dBc. |
| `test_spurs_window_not_whole_periods` | A window of 62.5 carrier periods, and a 300 MHz offset in a 32 ns window, raise. A carrier frequency of 1.5 GHz for a 2 GHz clock raises. |
| `test_mean_power` | A current ramp from 0 to −2 mA over 1 µs, window 0.13 to 0.61 µs off the sample points, gives 0.518 mW at 0.7 V. The current with the wrong sign raises. |
| `test_duty` | A 2 GHz clock high for 200 ps gives 40 %. A window with one whole period raises. |
| `test_load_wrdata` | A file in ngspice's own layout (leading space, padded columns) loads with its names and values. |
| `test_load_wrdata_rejects` | Empty file, header of numbers, repeated names, a non-numeric field, a short row, a NaN, a repeated time and a single row each raise. |
| `test_load_wrdata_missing_file` | A missing file raises. |
| `test_step_first_order_decay` | A 45° phase decay with τ = 40 ns, sampled every 4 ns, settles in τ·ln 20 within 2 % with no overshoot. A decay with τ = 8 ns, flat long before the final window, gives an overshoot of exactly 0. |
| `test_step_damped_sinusoid` | A second-order response with ζ = 0.4 and fn = 10 MHz gives an overshoot of exp(−ζπ/√(1 − ζ²)) = 25.4 % within 3 %, and a settling time within 1.5 ns of the last band exit found on a 10 ps grid. |
| `test_step_other_sign` | A rising phase and its mirror image give the same figures. A rise past the final value counts as overshoot in both signs, with the value expected from the curve. |
| `test_step_never_settles` | A sustained 7 MHz ringing and a single 5° disturbance inside the final window raise. |
| `test_step_garbled_input` | Unequal lengths, reversed times, a NaN, a reversed window, a step after the final window starts, a flat signal, a window past the data and a step time that is not a number each raise. |
| `test_step_from_edges` | Reference and divided edges whose lag decays from 117° to 72° give the same settling time through `phase_deg`. |
| `test_cycle_slips_counted` | No slip on a clean pair, 2 and 3 slips with divided edges removed, and a missing or reversed divided record raises. |
| `test_load_edges` | A file with mixed `r` and `d` lines and a blank line loads in order. |
| `test_load_edges_rejects` | An empty file, too few edges of one kind, a non-numeric time, an unknown tag, an extra field, decreasing edges, a NaN and a missing file each raise. |
