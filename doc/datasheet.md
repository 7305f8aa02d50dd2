# Jinrel datasheet

Jinrel is an integer-N clock generator for the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 6, 8 or 10 and gives a 1.5, 2.0 or 2.5 GHz clock on clk_out. The loop is type 1. An XOR phase detector drives a passive lag-lead filter, a source-follower converter turns the control voltage vc into a current, and that current charges the capacitor banks of a differential relaxation oscillator with 16 bands. A synthesisable controller starts the loop, searches the band and the hold level, closes the loop, raises locked and watches the reference. The analog core (circuits/jinrel_core.sp) is made of ASAP7 FinFETs and ideal resistors and capacitors, and the controller (rtl/jinrel_ctrl.sv) is placed and routed in the kit's RVT standard cells by the stock OpenROAD flow (doc/flow.md).

After en rises, the controller calibrates and closes the loop without any register access, at N = 8 unless CTRL selects another ratio. In the logic bench (model) locked rises 834 reference cycles (3.34 µs) after en at N = 8.

## Pins

The IP's pins are those of the whole model (model/jinrel_model.sv) with the supplies of the core. Pins marked analog end at the core, and the others at the controller.

| Pin | Direction | Domain | Kind | Function |
|---|---|---|---|---|
| vdd | supply | | analog | 0.7 V supply of the core and the controller |
| vss | supply | | analog | ground |
| en | in | asynchronous | analog and controller | enable, active high. Low turns off the bias and the converter and resets every controller flop. |
| clk_ref | in | reference | analog and controller | 250 MHz reference, full swing. It drives the phase detector and clocks the controller. |
| clk_out | out | output | analog | output clock, 1.5, 2.0 or 2.5 GHz, from clk_buf, for a load of 20 fF |
| clk_div | out | divided clock | analog | f_out/N. It is also the controller's count clock. |
| reg_we | in | clk_ref | register port | write strobe, sampled on the rising edge of clk_ref |
| reg_addr[3:0] | in | clk_ref | register port | register address |
| reg_wdata[7:0] | in | clk_ref | register port | write data |
| reg_rdata[7:0] | out | combinational from reg_addr | register port | read data |
| locked | out | clk_div | controller | lock flag, raised from a clk_div flop and cleared asynchronously on a loss of lock |
| ref_absent | out | clk_div | controller | the reference has stopped, from a clk_div flop |
| out_of_range | out | clk_ref | controller | the reference lies outside what the bands reach |

The controller drives the core through internal nets that are not pins of the IP.

| Net | From | To | Function |
|---|---|---|---|
| therm[15:1] (t1 to t15) | controller | relax_osc | band select, thermometer coded, therm[k] = (band ≥ k), band 0 the fastest |
| s0, s1 | controller | div345 | ratio: /3 (0, 0), /4 (1, 0), /5 (0, 1), followed by div2 |
| hold | controller | vc_hold | forces vc and vcap to the selected tap |
| level[3:0] (l0 to l3) | controller | vc_hold | hold tap k at (0.3 + 0.4·k/15)·VDD |
| vc_hi, vc_lo | win_comp | controller | vc above about 0.75·VDD or below about 0.25·VDD, asynchronous |
| dll_rst_n | controller | quad_pd (not yet in the core) | low holds the quadrature pair's delay line at its shortest delay: while en is low, in every calibration start, while ref_absent or out_of_range is high |
| pair_en | controller | pair_steer | high engages the second detector, in LOCKED and DLL_WAIT = 192 reference cycles after hold falls |

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 0.70 V ±5 % (0.665 to 0.735 V) |
| temperature | −40 to 125 °C |
| process | tt, ss and ff devices, with resistors and capacitors spread ±20 % |
| reference | 250 MHz, rail to rail, driven in the testbenches through the kit's BUFx2_ASAP7_75t_R |
| output frequency | 1.5, 2.0 or 2.5 GHz (N = 6, 8 or 10, CTRL bits 2:1) |
| clk_out load | 20 fF |
| clk_div load | 1 fF in the transistor testbenches, which leave out the controller's input |

The specification's three corners are listed below. Every figure in this datasheet comes from one of them unless it says otherwise. The four remaining crossings of supply, temperature and RC are run as a configuration of their own, signoff/crossings.toml, whose results are in README.md.

| Corner | Devices | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 0.700 | 25 | nominal |
| ss_hot | ss | 0.665 | 125 | +20 % |
| ff_cold | ff | 0.735 | −40 | −20 % |

## Performance

Every row of the specification (signoff/jinrel.limits.toml) is held at the three corners, and the tables below give its figure at each. The label says where a figure comes from. Schematic figures are transistor-level simulations of the blocks in ngspice. Model figures come from the real-number model, whose parameters the model bench measures on the transistor blocks at the same corner. The estimate is a calculation from simulations, not a simulation of the figure itself, and the layout rows are the controller's routed layout timed with extracted parasitics. The rows are measured under these conditions:

| Rows | Conditions |
|---|---|
| lock drift, spurs, period jitter, power | N = 8, 2.0 GHz, closed loop on transistors from a 45° phase error, figures over the 32 reference cycles from the 94th, in a run of about 515 ns. The period jitter comes from noiseless devices. The power is that of the analog core. |
| phase step agreement | the same run, settling time (within 5 % of the step) and overshoot against the model from the same state |
| frequency step agreement | N = 8, in lock, reference stepped by 2 % toward a lock phase of 90°, about 450 ns after the step |
| band rows | every band at vc = 0.3, 0.5 and 0.7·VDD. The ramp share is taken at 2.5 GHz. |
| duty rows | 30 seeds of threshold offset (20 mV/√nfin on every device), worst of 2.0 and 2.5 GHz, no trim |
| bandwidth, peaking | N = 6, 8 and 10, each at the lock point of the model's own cold start |
| random jitter | 1 to 100 MHz, worst of N = 6, 8 and 10 at the N = 8 lock point |
| lock time | cold start to the lock flag, worst N and closing phase, band search included |
| logic rows | the controller's self-checking bench around the model, and an Icarus reset run |
| flow rows | the routed controller at the slow and fast cell corners with a 5 % derate |

<!-- results: generated by benches/results.py from build/signoff/*/spec/values.csv; edit the script, not the tables -->

Every figure below comes from the whole `bash .ci/run` on a clean clone of commit ec2c6a2 with an empty HOME on the 8-core machine (exit 0, SIGNOFF OPEN in both configurations, every failing row and fault on the pending list). A blank cell is a corner at which the row is not held, 'open' a row on the pending list that gave no figure, and '(unmet)' a figure outside its limit.

Rows of the specification, signoff/jinrel.toml:

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Lock on transistors at the typical corner: phase error drift over the last 16 reference cycles | at most 1 deg | 0.1572 |  |  | schematic |
| Lock on transistors at every corner: phase error drift over the last 16 reference cycles | at most 1 deg | 0.1572 | 0.3111 | 0.0037 | schematic |
| Reference spur at +-250 MHz, 2.0 GHz output | at most -35 dBc | -68.97 | -70.34 | -66.82 | schematic |
| Reference spur at +-500 MHz, 2.0 GHz output | at most -35 dBc | -87.08 | -79.8 | -78.04 | schematic |
| Reference spur at +-250 MHz, stretch goal | at most -42 dBc, stretch | -68.97 | -70.34 | -66.82 | schematic |
| Reference spur at +-500 MHz, stretch goal | at most -42 dBc, stretch | -87.08 | -79.8 | -78.04 | schematic |
| Peak-to-peak period jitter of the noiseless locked run, 2.0 GHz | at most 16 ps | 0.2186 | 0.1307 | 0.1655 | schematic |
| Supply power, locked at 2.0 GHz | at most 13 mW | 1.718 |  |  | schematic |
| Settling time after a 45 degree phase step, model against transistors | at most 20 % | 4.101 | 7.347 | 3.737 | model against schematic |
| Overshoot after a 45 degree phase step, model against transistors | at most 20 % | 14.28 | 15.27 | 18.3 | model against schematic |
| Settling time after a 2 % frequency step, model against transistors | at most 20 % | 0.5237 | 2.521 | 3.31 | model against schematic |
| Overshoot after a 2 % frequency step, model against transistors | at most 20 % | 0.2211 | 5.128 | 7.37 | model against schematic |
| Lowest frequency of the lowest band over the tuning window | at most 1.5 GHz | 0.794 | 0.5475 | 1.232 | schematic |
| Highest frequency of the highest band over the tuning window | at least 2.5 GHz | 5.079 | 3.532 | 7.547 | schematic |
| Least overlap of adjacent bands, as a share of a band's span | at least 25 % | 59 | 57.24 | 59.56 | schematic |
| Ramp time as a share of the half period at 2.5 GHz | at least 50 % | 87.34 | 80.61 | 90.03 | schematic |
| Output duty cycle, mean less 3 sigma of the mismatch run, no trim | at least 45 % | 48.64 | 47.87 | 49.23 | schematic |
| Output duty cycle, mean plus 3 sigma of the mismatch run, no trim | at most 55 % | 51.33 | 50.96 | 51.68 | schematic |
| Least closed-loop bandwidth over N = 6, 8 and 10 | at least 4 MHz | 8.024 | 7.389 | 8.481 | model |
| Greatest closed-loop bandwidth over N = 6, 8 and 10 | at most 12 MHz | 8.161 | 7.675 | 8.609 | model |
| Greatest jitter-transfer peaking over N = 6, 8 and 10 | at most 3 dB | 1.374 | 1.155 | 1.774 | model |
| Random jitter integrated from 1 to 100 MHz, 2.0 GHz | at most 5 ps | 2.942 | 4.052 | 2.419 | estimate |
| Random jitter integrated from 1 to 100 MHz, stretch goal | at most 4 ps, stretch | 2.942 | 4.052 (stretch unmet) | 2.419 | estimate |
| Cold start to lock, band search included, worst of N = 6, 8 and 10 | at most 4 us | 3.348 | 3.348 | 3.348 | model |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  |  | RTL around the model |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  |  | RTL around the model |
| Router violations of the logic's routed layout | at most 0 | 0 |  |  | routed layout |
| Worst setup or hold slack of the routed logic at the slow corner, 5 % derate | at least 0 ns | 0.0066 |  |  | routed layout |
| Worst setup or hold slack of the routed logic at the fast corner, 5 % derate | at least 0 ns | 0.0242 |  |  | routed layout |

The project's own rows in the same run:

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Least step of ramp capacitance from one code to the next, either ramp | at least 8 % | 12.53 | 12.54 | 12.48 | schematic |
| Greatest step of ramp capacitance from one code to the next, either ramp | at most 18 % | 15.07 | 15.15 | 14.69 | schematic |
| Greatest difference between the ramps' capacitances over the codes | at most 1 % | 0.0001692 | 0.002378 | 7.036e-07 | schematic |
| Fractional tuning gain Kv/f of the band centred nearest 2.0 GHz, from 0.3 to 0.7 VDD, which keeps the loop bandwidth above its 4 MHz limit | at least 0.55 1/V | 0.943 | 0.9536 | 0.9207 | schematic |
| Fractional tuning gain Kv/f of the band centred nearest 2.0 GHz, from 0.3 to 0.7 VDD, which keeps the loop bandwidth under its 12 MHz limit | at most 1.25 1/V | 0.943 | 0.9536 | 0.9207 | schematic |
| div345 divides by 3 at 0.45 GHz input (1 when every output period is three input periods; schematic) | at least 1 | 1 | 1 | 1 | schematic |
| div345 divides by 3 at 8.0 GHz input, above the fastest band at every corner | at least 1 | 1 | 1 | 1 | schematic |
| div345 divides by 4 at 0.45 GHz input | at least 1 | 1 | 1 | 1 | schematic |
| div345 divides by 4 at 8.0 GHz input | at least 1 | 1 | 1 | 1 | schematic |
| div345 divides by 5 at 0.45 GHz input | at least 1 | 1 | 1 | 1 | schematic |
| div345 divides by 5 at 8.0 GHz input | at least 1 | 1 | 1 | 1 | schematic |
| Systematic output duty of clk_buf behind a NAND latch at 2.0 GHz, budget 1 % | 49 to 51 % | 50.23 | 49.57 | 50.61 | schematic |
| Systematic output duty of clk_buf behind a NAND latch at 2.5 GHz, budget 1 % | 49 to 51 % | 50.29 | 49.47 | 50.77 | schematic |
| Phase offset of the detector's mean output at 90 degrees | -1 to 1 deg | 0.266 | 0.01916 | 0.4343 | schematic |
| Upper window threshold of win_comp as a share of the supply, 0.75 +-0.05 | 0.7 to 0.8 | 0.7546 | 0.776 | 0.7404 | schematic |
| Lower window threshold of win_comp as a share of the supply, 0.25 +-0.05 | 0.2 to 0.3 | 0.2532 | 0.2567 | 0.248 | schematic |
| Least phase of clk_div behind the reference in the transistor phase-step run, clear of the lock monitor's boundary at 0 deg | at least 10 deg | 81.63 | 84.81 | 85.19 | schematic |
| Greatest phase of clk_div behind the reference in the transistor phase-step run, clear of the lock monitor's boundary at 180 deg | at most 170 deg | 131.8 | 131.8 | 136.6 | schematic |
| Least phase of clk_div behind the reference in the transistor frequency-step run, clear of the lock monitor's boundary at 0 deg | at least 10 deg | 86.77 | 45.38 | 56.64 | schematic |
| Greatest phase of clk_div behind the reference in the transistor frequency-step run, clear of the lock monitor's boundary at 180 deg | at most 170 deg | 128.3 | 86.95 | 92.44 | schematic |
| The project's own row: reference spur at +-500 MHz with the quadrature pair as the loop's detector, 2.0 GHz output | at most -60 dBc | -87.08 | -79.8 | -78.04 | schematic |
| Largest phase excursion of the model from its lock point for a 35 mV supply step and its return while locked at N = 6, 8 and 10, with the oscillator's supply sensitivity measured on transistors | at most 45 deg | 16.37 | 32.57 | 6.76 | model |
| Least distance of the moved lock point inside the window comparator's thresholds, calibrated at one end of either diagonal of temperature and supply on the corner's die and read at the other, N = 6, 8 and 10 | at least 0.03 VDD | 0.1565 | 0.1597 | 0.105 | schematic |
| Supply pushing against tuning gain, (df/dVDD)/(df/dvc) at the N = 8 lock point with vc held in volts, the worse of the controller's lines on the core supply and held at its own level | -0.25 to 0.25 | 0.0612 | 0.1992 | -0.0822 | schematic |
| Worst cycle's /d - T/4/ of the reference line over the last 32 cycles of the run from reset | at most 10 ps | 0.179 | 13.54 (unmet) | 11.23 (unmet) | schematic |
| Time from the release of rst_n until /d - T/4/ enters and stays within 10 ps | at most 1024 ns | open | open | open | schematic |
| Replica minus reference line delay on a vctl held where the lines without offsets delay T/4, larger magnitude of mean +- 3 sigma over 30 seeds | at most 20 ps | 280.6 (unmet) | 168.7 (unmet) | 397.6 (unmet) | schematic |
| Least setup or hold margin of the retimer's first flop on div at 1.5, 2.0 and 2.5 GHz, at the corner and at both ends of its die's temperature and supply | at least 20 ps | 92.7 | 106.6 | 74.22 | schematic |
| div_i and div_q keep N input periods at N = 6, 8 and 10 with 8.0 GHz input, above the fastest band at every corner | at least 1 | 1 | 1 | 1 | schematic |

The crossings, signoff/crossings.toml:

| Row | Limit | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band over the tuning window | at most 1.5 GHz | 0.5587 | 1.184 | 1.105 | 0.5877 | schematic |
| Highest frequency of the highest band over the tuning window | at least 2.5 GHz | 3.669 | 6.871 | 5.768 | 4.194 | schematic |
| Least overlap of adjacent bands, as a share of a band's span | at least 25 % | 56.92 | 58.28 | 55.7 | 58.43 | schematic |
| Ramp time as a share of the half period at 2.5 GHz | at least 50 % | 80.72 | 89.67 | 84.05 | 90.08 | schematic |
| Least step of ramp capacitance from one code to the next, either ramp | at least 8 % | 12.57 | 12.44 | 12.47 | 12.55 | schematic |
| Greatest step of ramp capacitance from one code to the next, either ramp | at most 18 % | 15.35 | 14.38 | 14.59 | 15.22 | schematic |
| Greatest difference between the ramps' capacitances over the codes | at most 1 % | 1.324e-06 | 0.005878 | 0.003445 | 4.849e-07 | schematic |
| Fractional tuning gain Kv/f of the band centred nearest 2.0 GHz, from 0.3 to 0.7 VDD, which keeps the loop bandwidth above its 4 MHz limit | at least 0.55 1/V | 0.9446 | 0.9705 | 0.891 | 0.9344 | schematic |
| Fractional tuning gain Kv/f of the band centred nearest 2.0 GHz, from 0.3 to 0.7 VDD, which keeps the loop bandwidth under its 12 MHz limit | at most 1.25 1/V | 0.9446 | 0.9705 | 0.891 | 0.9344 | schematic |
| div345 divides by 3 at 0.45 GHz input (1 when every output period is three input periods; schematic) | at least 1 | 1 | 1 | 1 | 1 | schematic |
| div345 divides by 3 at 8.0 GHz input, above the fastest band at every corner | at least 1 | 1 | 1 | 1 | 1 | schematic |
| div345 divides by 4 at 0.45 GHz input | at least 1 | 1 | 1 | 1 | 1 | schematic |
| div345 divides by 4 at 8.0 GHz input | at least 1 | 1 | 1 | 1 | 1 | schematic |
| div345 divides by 5 at 0.45 GHz input | at least 1 | 1 | 1 | 1 | 1 | schematic |
| div345 divides by 5 at 8.0 GHz input | at least 1 | 1 | 1 | 1 | 1 | schematic |
| Systematic output duty of clk_buf behind a NAND latch at 2.0 GHz, budget 1 % | 49 to 51 % | 50.39 | 50.14 | 49.57 | 50.61 | schematic |
| Systematic output duty of clk_buf behind a NAND latch at 2.5 GHz, budget 1 % | 49 to 51 % | 50.49 | 50.17 | 49.47 | 50.77 | schematic |
| Phase offset of the detector's mean output at 90 degrees | -1 to 1 deg | 0.2387 | 0.3304 | -0.1727 | 0.3792 | schematic |
| Upper window threshold of win_comp as a share of the supply, 0.75 +-0.05 | 0.7 to 0.8 | 0.7545 | 0.7586 | 0.776 | 0.7404 | schematic |
| Lower window threshold of win_comp as a share of the supply, 0.25 +-0.05 | 0.2 to 0.3 | 0.2553 | 0.244 | 0.2567 | 0.248 | schematic |
| Worst cycle's /d - T/4/ of the reference line over the last 32 cycles of the run from reset | at most 10 ps | 113.7 (unmet) | 6.333 | 4.921 | 8.755 | schematic |
| Time from the release of rst_n until /d - T/4/ enters and stays within 10 ps | at most 1024 ns | no figure | no figure | no figure | no figure | schematic |
| Replica minus reference line delay on a vctl held where the lines without offsets delay T/4, larger magnitude of mean +- 3 sigma over 30 seeds | at most 20 ps | no figure | no figure | no figure | no figure | schematic |
| Least setup or hold margin of the retimer's first flop on div at 1.5, 2.0 and 2.5 GHz, at the corner and at both ends of its die's temperature and supply | at least 20 ps | 106.6 | 83.15 | 106.6 | 74.22 | schematic |
| div_i and div_q keep N input periods at N = 6, 8 and 10 with 8.0 GHz input, above the fastest band at every corner | at least 1 | 1 | 1 | 1 | 1 | schematic |

<!-- end of results -->

These figures are printed by the benches but are not rows of the specification. The power of the IP adds the controller, whose figure comes from the flow's power report of the routed layout at the typical cell corner with clk_ref and clk_div at 250 MHz and a data activity of 0.1, which overstates the data power. It fell from 0.397 mW in the run of 3596792 to 0.219 mW with the lock monitor's pair checks and is 0.240 mW with the DLL reset and pair enable, all of it in the vectorless estimate of the logic's switching, and the cause was not traced.

| Figure | tt | ss_hot | ff_cold | Label | Run |
|---|---|---|---|---|---|
| power of the analog core at 2.0 GHz (mW) | 1.72 | 1.31 | 2.40 | schematic | A |
| power of the controller, locked at 2.0 GHz (mW) | 0.240 | | | estimate | A |
| power of the IP at 2.0 GHz (mW) | 1.96 | | | schematic and estimate | A |
| oscillator gain of the band nearest 2.0 GHz, relative to its frequency (1/V) | 0.943 | 0.954 | 0.921 | schematic | B |
| oscillator supply current of that band at vc = 0.5·VDD (µA) | 2082 | 1645 | 2738 | schematic | B |

### Runs

| Run | Command | Commit | What it gives |
|---|---|---|---|
| A | `bash .ci/run` (`signoff run` of signoff/jinrel.toml and signoff/crossings.toml), a clean clone with an empty HOME on the 8-core machine | ec2c6a2 | the results tables above, the controller's area and power |
| B | `signoff sim signoff/jinrel.toml osc --corner C --out osc_C` | 3ef30eb | the tuning curves at tt, ss_hot and ff_cold, and the oscillator figures above |
| C | `signoff sim signoff/jinrel.toml model --corner ss_hot --out model_ss_hot` | 3ef30eb | the phase noise plot, with rj_ps 4.3476, of the single detector and the filter of 1 pF and 15 pF (4.0521 in run A, with the pair and the filter of 0.5 pF and 8 pF) |
| D | `signoff sim signoff/jinrel.toml loop --corner tt --out loop_tt` | 3ef30eb | the lock transient plot |
| E | the flow bench of `taskset -c 0,1 bash .ci/run` on a clean clone (its folder spec/flow/tt) | 3596792 | the layout plot, before the lock monitor's pair checks |
| F | the dll and dll_mismatch benches of run A (their folders spec/dll/C and spec/dll_mismatch/C of both configurations) | ec2c6a2 | the DLL figures |
| G | `signoff sim signoff/dll_draft.toml pair_ripple --corner C` | ec2c44a (tt), 2aeb2fe (ss_hot), 423a311 (ff_cold) | the pair's cancellation and the ripple plot, on the first cut's line with 1-fin floors and its control held by a source (doc/filter_with_pair.md) |
| H | `signoff sim signoff/dll_draft.toml loop_single --corner C` and `signoff sim signoff/jinrel.toml loop --corner C` | 7659873 (single, tt), 66337c8 (pair, tt and ss_hot), 60e09a9 (single at ss_hot and ff_cold, pair at ff_cold) | the single detector beside the pair (doc/loop.md) |

## Registers

Registers are written on the rising edge of clk_ref while reg_we is high, and read combinationally from reg_addr. A write of restart, or a write that changes a setting, restarts the calibration, so locked falls before the new setting reaches the core.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CTRL | read, write | bit 0 restart (write 1, reads 0). Bits 2:1 nsel: 0 for N = 6, 1 for N = 8, 2 for N = 10. A write of 3 leaves nsel unchanged. | 0x02 |
| 1 | BAND_OVR | read, write | bit 4 band override enable, bits 3:0 band | 0x08 |
| 2 | LEVEL_OVR | read, write | bit 5 hold while overridden, bit 4 level override enable, bits 3:0 level | 0x08 |
| 3 | STATUS | read only | bit 0 locked, bit 1 ref_absent, bit 2 out_of_range, bit 3 fail, bits 7:4 sequencer state | |
| 4 | RESULT | read only | bits 3:0 band in use, bits 7:4 level in use | |
| 5 | COUNT | read only | low 8 bits of the last window count | |
| 6 | ATTEMPTS | read only | bits 2:0 calibration attempts since the last lock or restart | |
| 7 | PAIR | read only | bit 0 pair_en, bit 1 dll_rst_n | |
| 8 to 15 | | read only | read as 0 | |

STATUS bits 0 and 1 are the locked and ref_absent pins synchronised into clk_ref. While the reference is stopped the register port has no clock, so the pins are then the only status. The sequencer states, the search and the retry rules are described in doc/controller.md.

## Lock flag

locked rises when the count of the divided clock over a window of 64 reference cycles is exactly 64 with the window comparator quiet, and it stays high while a phase monitor and the count agree. The phase monitor samples a toggle of clk_div at the rising and the falling edge of clk_ref. For any phase of clk_div behind clk_ref from 0° to 180° the two samples differ, and a cycle slip must carry the phase through 0° or 180°. locked falls 0.5 to 1.0 reference cycles after the phase leaves that range, before the slip is complete, and it never falls while the phase stays inside it. Two check flops read the samplers half a reference cycle after each sample and clear locked asynchronously when the pair changes. The clear is armed again only while the lock state is low, so locked rises again only through a new count. The count drops locked on a window that is off by more than one count, or on a window comparator flag for a whole window. After a loss of lock the controller calibrates again.

| Figure | Value | Source |
|---|---|---|
| fall of locked after the phase leaves 0° to 180° | at most 1.0 reference cycle | model, logic bench (commit 56ba226) |
| reach of the lock monitor from the drift limit | every reference step of 2 to 12 % (the largest tested) up and down at N = 6 and 10, with the reference's duty at 49 and 51 % and the window trips as measured and at 0.20 and 0.80·VDD, drops locked at least 1.24 reference cycles before the first slip | model, logic bench (commit 56ba226) |
| guard band of the phase monitor at the controller's pins | −6.8° to +1.7° around 0° and 180° (slow corner), −2.9° to +1.1° (fast corner) | routed layout, flow bench (commit 56ba226) |
| phase range of the transistor loop after a 45° phase step and after a 2 % reference step | 35.7° to 136.2° over tt, ss_hot and ff_cold | schematic, loop bench (phase-step and frequency-step decks) |

A reference duty error of d % moves the 180° boundary by 3.6·d degrees, because that sample is taken at the falling edge of clk_ref. The logic bench holds the loop through reference steps of ±2 % at N = 6, 8 and 10 and 45° phase steps at N = 8 without a drop, and drops locked before the first slip of every step of ±4 % and ±10 % that slips. From a lock point at the drift limit every step of 2 to 12 % drops locked before its first slip (doc/controller.md).

## Drift after calibration

The loop is calibrated once, at the temperature and supply of the moment, and vc alone then tracks. The converter's offset current is split between a supply-referenced resistor and a Vgs/R sink so that its temperature and supply terms cancel (doc/drift.md). The results tables give the two rows of the drift bench and the model's supply step at each corner:

| Row | Meaning |
|---|---|
| tracking_margin | calibrated at one end of either diagonal of temperature and supply on the corner's die (−40 °C at 0.665 V against 125 °C at 0.735 V, and −40 °C at 0.735 V against 125 °C at 0.665 V) and read at the other, the least distance of the lock point inside the window comparator's thresholds, at N = 6, 8 and 10 |
| pushing_rel | the oscillator's frequency sensitivity to VDD over its sensitivity to vc at the 2.0 GHz lock point, the worse of the controller's lines tied to the core supply and held at the corner's level |
| supply_step | the model's largest phase excursion for a −35 mV step of the core's supply and its return while locked, at N = 6, 8 and 10, with the controller's lines tied to the core supply or held at the nominal level |

The same step on transistors at ss_hot, N = 8, with the lines held, gave 31.56° (`make supply-step`, commit da4d9e0, doc/loop.md), and the model's held case 30.21° (commit b00ca34, doc/model_bench.md). At the crossing ss_hot_rc_low the compensation is weaker and both drift rows are missed, and with the lines held pushing_rel is also missed at ss_cold, 0.2914 (signoff/pending, drift_crossings).

## Quadrature detector pair

The quadrature pair is the loop's detector. XOR1 compares the reference and clk_div, and XOR2 (in quad_pd) compares both delayed by T/4 = 1 ns. Each reaches vc through a resistor of 2·R1, so the 500 MHz ripple cancels while Kd stays that of one XOR. The DLL delays the reference through eight current-starved stages (circuits/dll_line.sp), locks that delay with an XOR and a cascoded charge pump (circuits/dll_pump.sp), and delays clk_div through a replica line on the same control (circuits/quad_pd.sp). pair_steer (circuits/pair_steer.sp) lets XOR1 drive both resistors until pair_en rises. The controller releases dll_rst_n when a calibration leaves START. The loop closes, pulls in and passes its check on XOR1 alone, and pair_en rises in LOCKED 192 reference cycles after hold falls, 894 to 965 reference cycles after en in the logic bench's cold starts, so the lock time is unchanged (logic bench on c480c1d, model, doc/controller.md). The model's phase and frequency steps, against which the agreement rows compare the transistor decks, run with the pair engaged and the line preset at its lock delay, as those decks do. Every row of the results above comes from the loop with the pair.

The single detector's spurs stand beside the pair's from the comparison runs of doc/loop.md (run H), on the same filter (C3 = 0.5 pF, C = 8 pF):

| Figure | tt, single | tt, pair | ss_hot, single | ss_hot, pair | ff_cold, single | ff_cold, pair | Source |
|---|---|---|---|---|---|---|---|
| 500 MHz spur (dBc) | −45.70 | −87.05 | −49.16 | −79.82 | −41.68 | −78.02 | schematic, run H |
| 250 MHz spur (dBc) | −67.57 | −68.95 | −68.18 | −70.36 | −67.88 | −66.75 | schematic, run H |
| period jitter, peak to peak (ps) | 1.90 | 0.22 | 1.46 | 0.13 | 3.46 | 0.17 | schematic, run H |

The DLL from reset, in the dll and dll_mismatch benches:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high | Limit | Source |
|---|---|---|---|---|---|---|---|---|---|
| shortest delay, rst_n low (ps) | 307.9 | 514.8 | 182.9 | 431.4 | 252.8 | 380.5 | 241.9 | under 1000 | schematic, run F |
| lock time from the release of rst_n (ns) | 128.2 | not locked | not locked | not locked | 92.2 | 88.2 | 160.2 | at most 1024 | schematic, run F |
| delay error over the last 32 cycles (ps) | 0.179 | 13.538 (unmet) | 11.230 (unmet) | 113.711 (unmet) | 6.333 | 4.921 | 8.755 | at most 10 | schematic, run F |
| replica minus reference line, no offsets, clk_div 45° late (ps) | +0.672 | +1.356 | +0.398 | +2.967 | −6.109 | −3.667 | +1.988 | | schematic, run F |
| replica minus reference line, mean ± 3σ over 30 seeds, vctl held for T/4 (ps) | 280.6 (unmet) | 168.7 (unmet) | 397.6 (unmet) | no figure | 215.2 (unmet) | 176.1 (unmet) | 384.0 (unmet) | at most 20 | schematic, run F |
| ripple of the lines' control node (mV peak to peak) | 0.396 | 0.745 | 0.761 | 12.678 | 1.285 | 1.308 | 0.315 | | schematic, run F |
| power of the DLL and the pair (µW) | 18.36 | 18.83 | 19.65 | 13.12 | 24.99 | 23.65 | 19.43 | | schematic, run F |
| cancellation of vc's 500 MHz ripple by the pair, line held at 1 ns, 60° / 90° / 120° (dB) | −44.5 / −43.2 / −44.4 | −46.6 / −45.2 / −45.4 | −44.9 / −43.4 / −46.0 | | | | | | schematic, run G |
| the same at 90° with the lines 10 ps / 20 ps long (dB) | −32.8 / −28.3 | −33.5 / −28.6 | −32.9 / −28.3 | | | | | | schematic, run G |

At ss_cold the loop had not settled within the bench's 80 cycles (the delay entered the 10 ps window at 260 ns), and the mismatch bench's search for the vctl of T/4 stopped there with no whole cycle of both output edges, so it gave no figure. The mismatch misses by 9 to 20 times, because the starvers run near threshold at the locked control voltage. The pair and its output stage hold 143 devices and about 141 µm², most of it the pump's 0.75 pF (estimate, benches/area.py). These rows stand in signoff/pending with three recorded attempts. The third met the mismatch row where it ran, but it found no operating point at −40 °C and locked 26 to 43 ps early at 125 °C, so it is not in use (doc/dll.md).

![vc ripple with one XOR and with the pair at tt](plots/ripple_tt.png)

The plot shows vc about its mean at tt and 90°, with one XOR and with the pair through pair_steer, the line held at 1 ns and the filter of loop_filter with R1 split (run G at tt, schematic).

## Area

The analog area is an estimate before layout, generated by `python3 benches/area.py` into doc/area.md from the devices in circuits/*.sp. The kit has no resistor or capacitor device, so the resistors and capacitors are counted as metal structures.

| Part | Area (µm²) | Source |
|---|---|---|
| analog core, devices (371 devices, 5998 fins) | 21.1 | estimate, doc/area.md |
| analog core, capacitors (13.43 pF) | 2173 | estimate, doc/area.md |
| analog core, resistors (494.6 kΩ) | 252.8 | estimate, doc/area.md |
| analog core, total | 2447 | estimate, doc/area.md |
| controller, cells (3382 after the flow) | 386.3 | layout, run A |
| controller, core | 1185.1 | layout, run A |

The estimate uses these densities:

| Item | Density | Source |
|---|---|---|
| transistor | one fin pitch (27 nm) per fin, by one gate pitch (54 nm) for each gate and one more for the shared contact | ASAP7 PDK Design Rule Manual, release 1p7 ($PDK_ROOT/asap7/docs/asap7_drm.pdf), section 3.3, table 3.3.1, rule FIN.S.1, and section 3.4, table 3.4.1, rule GATE.S.1 |
| gates in series | one gate for each 21 nm of drawn length (l = 42n is two gates), because GATE.W.1 fixes the gate width | the same manual, section 3.4, table 3.4.1, rule GATE.W.1 |
| capacitor | 6.18 fF/µm², lateral fingers in M3, M4 and M5 at their minimum pitch (36, 48 and 48 nm) | coupling at minimum spacing from the OpenROAD flow's ASAP7 extraction rules, $FLOW_HOME/platforms/asap7/rcx_patterns.rules, sections "Metal 3 OVER 2 UNDER 4", "Metal 4 OVER 3 UNDER 5" and "Metal 5 OVER 4 UNDER 6", first row. The widths and spacings behind these pitches are in the design rule manual, sections 3.12 (M1.W.1, M1.S.1) and 3.14 (M4.W.1). |
| resistor | 1.956 kΩ/µm², M1 at minimum width on a 36 nm pitch, 70.4 Ω/µm | $FLOW_HOME/platforms/asap7/setRC.tcl, set_layer_rc for M1 |

The loop filter takes 1587 µm², 65 % of the analog estimate: 1375 µm² for its 8 pF and 0.5 pF and 211 µm² for its two resistors of 200 kΩ and R2. The two oscillator banks take 671 µm², and the quadrature pair 141 µm², most of it the DLL pump's 0.75 pF. The device area counts neither wells, taps, guard rings and spacing between devices nor routing, so the drawn area of the transistors will be larger. The capacitor density leaves out the bus bars, vias and any dummy fingers of a real finger capacitor, and it holds only if M3 to M5 are free above the capacitors. The M1 resistor density assumes a meander at minimum pitch.

## Plots

The plots are made by `python3 benches/plots.py RUN...` from the benches' own run folders, and doc/plots/runs.md names the run, corner and commit of each. signoff records no commit, so each run folder must hold a file named commit with the commit that the run was made on.

Tuning curves of every band at tt, ss_hot and ff_cold (schematic, run B). Band 0 is the fastest.

![tuning curves at tt](plots/tuning_tt.png)
![tuning curves at ss_hot](plots/tuning_ss_hot.png)
![tuning curves at ff_cold](plots/tuning_ff_cold.png)

Lock transient after the 45° phase step at tt, on transistors and in the model from the same state (schematic and model, run D). The phase error is taken against the lock phase of the start level (180°·vc/VDD), and vc is sampled at each reference edge. At the end of the runs the transistors sit 1.3° and the model 0.6° below that phase.

![lock transient at tt](plots/lock_tt.png)

Phase noise by source at N = 8 at ss_hot, the corner with the worst random jitter, with the total for each N (estimate, run C).

![phase noise at ss_hot](plots/phase_noise_ss_hot.png)

The controller's routed layout of run E, with the lock monitor but before its pair checks (3321 cells in a core of 1162.9 µm²; run A has 3382 cells in 1185.1 µm²). The core is held at 30 % utilisation to keep the detailed route short (doc/flow.md).

![controller layout](plots/layout_controller.png)

## Not met and not modelled

Every row of the specification is met at every corner in run A. The DLL's own rows are not. These items are still open in signoff/pending:

| Item | State |
|---|---|
| quadrature_pd | The pair is the loop's detector, but its DLL misses its rows, and the quarter is not yet taken from the oscillator (Quadrature detector pair above). |
| dll_delay_error, dll_lock_time, dll_mismatch | The DLL misses its delay row at ss_hot, ff_cold and ss_cold, and its mismatch row everywhere, after three attempts (Quadrature detector pair above). |
| lock_middle_ss_hot | At ss_hot and N = 6 the model's cold starts settle at 108.6°, 0.6° outside the middle half (doc/model_bench.md). |
| drift_crossings | The drift bench runs at the three corners in CI and at the crossings only as `make drift-crossings`. At ss_hot_rc_low it gave tracking_margin −0.0333·VDD and pushing_rel 0.3297, and at ss_cold pushing_rel 0.2914, both with the lines held, against at least 0.03 and within ±0.25 (commit 4c3483e, doc/drift.md). |
| fault_drift | The planted fault of the drift repair runs as `make fault-drift` and not in CI. At tt it gave tracking_margin −0.2531·VDD. |
| jitter_stretch | The 4 ps stretch goal of the random jitter is missed at ss_hot (4.05 ps in run A), because the converter's sink adds noise, and the delay lines add 0.63 ps. The 5 ps row is met. |
| ci_cpu | The last two-core run, of 8ea93c2, took 308.9 CPU minutes and 156.6 minutes, against 190 and 100, most of it the loop decks with the pair. Run A took 269.1 CPU minutes and 44.0 minutes on 8 cores (doc/cpu.md). |

The figures have these limits:

- The kit's BSIM-CMG cards have an empty junction section, so no diffusion capacitance is simulated. An estimate of 40.6 aF per fin on each source and drain, added to ramp_core, cap_bank and sr_latch in a copy, raised the band overlap by 2.5 to 4.8 points, lowered the ramp share by 3.1 to 4.1 points and the fastest band by up to 13 %, and left every row met (doc/wire_loads.md).
- Wire loads are fixed estimates (0.15 fF on a local net, 0.5 fF between blocks). Doubling them moved no figure by more than 0.9 dB, 0.13 ps, 0.23 points of duty or 0.13 points of overlap.
- ASAP7 has no mismatch models. The duty rows use a threshold offset of 20 mV/√nfin on every device over 30 fixed seeds, and no other row includes mismatch.
- The random jitter is an estimate from the oscillator's impulse sensitivity and .noise at the cycle's bias points, shaped by the loop, because ngspice has no periodic noise analysis and its devices are silent in transient (doc/jitter.md). The period jitter row comes from a noiseless run and says nothing about random jitter.
- Bandwidth, peaking and lock time come from the model. The model, with the pair engaged in its steps, agrees with the transistors within 18.3 % on the phase step and 7.37 % on the frequency step in run A. After the frequency step it settles 0.5 % slower than the transistors at tt and 2.5 and 3.3 % faster at ss_hot and ff_cold.
- The closed loop on transistors runs at N = 8 and 2.0 GHz only. N = 6 and 10 are run in the model alone.
- The controller's clk_div is constrained at 800 ps, the fastest divided clock that the band search can leave running at ff_cold. With hold low, an out-of-range reference can pull vc above 0.7·VDD for up to one lock window, which that constraint does not cover (doc/flow.md).
- The dividers are tested from 0.45 to 8.0 GHz, beyond the bands' reach at every corner and crossing.
- The resistors and capacitors are ideal elements scaled by ±20 % at the corners. They have no parasitic capacitance to the substrate, no voltage coefficient and no matching.
- The area is an estimate before layout, as described above.
