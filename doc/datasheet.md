# Jinrel datasheet

Jinrel is an integer-N clock generator for the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 6, 8 or 10 and gives a 1.5, 2.0 or 2.5 GHz clock on clk_out. The loop is type 1. An XOR phase detector drives a passive lag-lead filter, a source-follower converter turns the control voltage vc into a current, and that current charges the capacitor banks of a differential relaxation oscillator with 16 bands. A synthesisable controller starts the loop, searches the band and the hold level, closes the loop, raises locked and watches the reference. The analog core (circuits/jinrel_core.sp) is made of ASAP7 FinFETs and ideal resistors and capacitors, and the controller (rtl/jinrel_ctrl.sv) is to be placed and routed in the kit's standard cells by the OpenROAD flow, which is not finished yet.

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
| locked | out | clk_div | controller | lock flag, from a clk_div flop |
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

Each row of the specification (signoff/jinrel.limits.toml) is given with its conditions, its limit, the figure at tt and the worst figure over the three corners. The label says where a figure comes from. Schematic figures are transistor-level simulations of the blocks in ngspice. Model figures come from the real-number model, whose parameters the model bench measures on the transistor blocks at the same corner. Estimates are calculations from simulations, not a simulation of the figure itself. The run column names a row of the table of runs below.

| Row | Conditions | Limit | tt | Worst | Label | Run |
|---|---|---|---|---|---|---|
| lock_typical: phase drift over the last 16 reference cycles (deg) | N = 8, 2.0 GHz, closed loop from a 45° phase error | at most 1.0 | 0.285 | tt only | schematic | A |
| lock: the same drift at every corner (deg) | as above | at most 1.0 | 0.285 | 0.353 (ss_hot) | schematic | A |
| spur_250: reference spur at ±250 MHz (dBc) | N = 8, 2.0 GHz, locked | at most −35 | −74.0 | −72.3 (ss_hot) | schematic | A |
| spur_500: reference spur at ±500 MHz (dBc) | N = 8, 2.0 GHz, locked | at most −35 | −52.2 | −48.1 (ff_cold) | schematic | A |
| spur_250_stretch (dBc) | as spur_250 | at most −42, stretch | −74.0 | −72.3 (ss_hot) | schematic | A |
| spur_500_stretch (dBc) | as spur_500 | at most −42, stretch | −52.2 | −48.1 (ff_cold) | schematic | A |
| period_jitter: peak-to-peak period jitter (ps) | N = 8, 2.0 GHz, locked, noiseless devices | at most 16 | 1.07 | 2.01 (ff_cold) | schematic | A |
| power: supply power of the analog core (mW) | N = 8, 2.0 GHz, locked, tt | at most 13 | 1.66 | tt only | schematic | A |
| agree_phase_settle: settling time, model against transistors (%) | 45° phase step, N = 8 | at most 20 | 7.6 | 7.6 (tt) | model and schematic | C |
| agree_phase_overshoot: overshoot, model against transistors (%) | 45° phase step, N = 8 | at most 20 | 7.7 | 16.2 (ff_cold) | model and schematic | B, C |
| agree_freq_settle: settling time, model against transistors (%) | 2 % reference step toward a lock phase of 90°, N = 8 | at most 20 | 4.7 | 8.95 (ss_hot) | model and schematic | B, E |
| agree_freq_overshoot: overshoot, model against transistors (%) | as above | at most 20 | 4.6 | 6.92 (ff_cold) | model and schematic | B, E |
| band_low: lowest frequency of the slowest band (GHz) | vc from 0.3 to 0.7·VDD | at most 1.5 | 0.794 | 1.205 (ff_cold) | schematic | F |
| band_high: highest frequency of the fastest band (GHz) | vc from 0.3 to 0.7·VDD | at least 2.5 | 5.05 | 3.61 (ss_hot) | schematic | F |
| band_overlap: least overlap of adjacent bands (% of a span) | vc from 0.3 to 0.7·VDD | at least 25 | 57.9 | 51.3 (ss_hot) | schematic | F |
| ramp_share: ramp time as a share of the half period (%) | 2.5 GHz | at least 50 | 87.5 | 79.8 (ss_hot) | schematic | F |
| duty_low: duty cycle, mean − 3σ (%) | 30 seeds of threshold offset (20 mV/√nfin), worst of 2.0 and 2.5 GHz, no trim | at least 45 | 48.65 | 47.88 (ss_hot) | schematic | B, D |
| duty_high: duty cycle, mean + 3σ (%) | as above | at most 55 | 51.32 | 51.69 (ff_cold) | schematic | B, D |
| bandwidth_low: least closed-loop bandwidth (MHz) | N = 6, 8 and 10, each at its own lock point | at least 4 | 7.94 | 6.84 (ss_hot) | model | A |
| bandwidth_high: greatest closed-loop bandwidth (MHz) | as above | at most 12 | 8.03 | 8.91 (ff_cold) | model | A |
| peaking: greatest jitter-transfer peaking (dB) | as above | at most 3 | 0.98 | 1.22 (ff_cold) | model | A |
| random_jitter: random jitter from 1 to 100 MHz (ps rms) | worst of N = 6, 8 and 10, at the N = 8 lock point | at most 5 | 2.80 | 3.95 (ss_hot) | estimate | A |
| random_jitter_stretch (ps rms) | as above | at most 4, stretch | 2.80 | 3.95 (ss_hot) | estimate | A |
| lock_time: cold start to lock (µs) | worst N and closing phase, band search included | at most 4 | 3.348 | 3.348 (every corner) | model | A |
| logic_bench: failed checks of the controller's bench | around the model, tt parameters | at most 0 | 0 | tt only | model | A |
| logic_reset: outputs unknown after reset | Icarus, the controller's RTL | at most 0 | 0 | tt only | RTL | A |
| flow_routing: router violations of the controller | stock OpenROAD flow | at most 0 | not run | | layout | pending |
| flow_slack_slow: worst slack at the slow corner (ns) | 5 % derate | at least 0 | not run | | layout | pending |
| flow_slack_fast: worst slack at the fast corner (ns) | 5 % derate | at least 0 | not run | | layout | pending |

Every row except the three flow rows is met at every corner. The ratio of 16.2 % in agree_phase_overshoot at ff_cold is the figure closest to its limit. The model overshoots less than the transistors there, and the row compares overshoots of 12 to 15 %, so a difference of about 2 points gives a large ratio. The random jitter at ss_hot is 1 % below the stretch goal in run A and 3 % below it in run G.

The figures below are printed by the benches but are not rows of the specification.

| Figure | tt | ss_hot | ff_cold | Label | Run |
|---|---|---|---|---|---|
| power of the analog core at 2.0 GHz (mW) | 1.66 | 1.26 | 2.32 | schematic | A |
| oscillator gain of the band nearest 2.0 GHz, relative to its frequency (1/V) | 0.921 | 0.845 | 0.942 | schematic | F |
| oscillator supply current of that band at vc = 0.5·VDD (µA) | 2014 | 1669 | 2607 | schematic | F |

### Runs

| Run | Command | Commit | What it gives |
|---|---|---|---|
| A | `.ci/run` (`signoff run signoff/jinrel.toml`), a clean clone with an empty HOME | f0ebbe3 | the figures of the results table in README.md |
| B | `.ci/run`, a clean clone with an empty HOME | 94ee6ee | only the worst figures that README.md records for it. It met every row except the flow rows. |
| C | `signoff sim signoff/jinrel.toml loop --corner C` with the four-core band profile | in doc/loop.md | phase agreement of 7.6, 2.5 and 6.3 % (settling) and 7.7, 2.6 and 15.5 % (overshoot) at tt, ss_hot and ff_cold |
| D | `signoff sim signoff/jinrel.toml duty --corner C` | bb8c470 | duty rows at each corner |
| E | `signoff sim signoff/jinrel.toml step --corner C` | in doc/loop.md | frequency agreement of 4.7, 7.4 and 4.1 % (settling) and 4.6, 1.4 and 6.9 % (overshoot) |
| F | `signoff sim signoff/jinrel.toml osc --corner C --out osc_C` | c058189 | band rows at tt, ss_hot and ff_cold, 122, 121 and 127 s of CPU |
| G | `signoff sim signoff/jinrel.toml model --corner ss_hot --out model_ss_hot` | c058189 | bw_min_mhz 6.83, bw_max_mhz 7.08, peaking_db 0.886, rj_ps 3.87 and lock_time_us 3.348 at ss_hot, 263 s of CPU |
| H | `signoff sim signoff/jinrel.toml loop --corner tt --out loop_tt` | 98089e0 | the lock transient plot, and the loop rows at tt, 1186 s of CPU |

Run F repeated run A's band rows within the last printed digit, except the ramp share at ff_cold (90.1 %, against 93.1 % in run A), which changed when the osc bench stopped counting a second trip-point crossing during a ramp's reset (doc/oscillator.md). Run G gave rj_ps 3.87 at ss_hot against 3.95 in run A. Several benches and clk_buf changed between the two commits, and the worst figure of run A is kept in the table. Run H repeated run A's loop figures at tt within the last printed digit (lock_drift_deg 0.2847, spur_250_dbc −74.02, pj_pp_ps 1.069, power_mw 1.662), except spur_500_dbc at −52.35 against −52.2, and gave 7.56 % and 7.69 % for the phase agreement rows, as run C did.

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
| 7 to 15 | | read only | read as 0 | |

STATUS bits 0 and 1 are the locked and ref_absent pins synchronised into clk_ref. While the reference is stopped the register port has no clock, so the pins are then the only status. The sequencer states, the search and the retry rules are described in doc/controller.md.

## Area

The analog area is an estimate before layout, generated by `python3 benches/area.py` into doc/area.md from the devices in circuits/*.sp. The kit has no resistor or capacitor device, so the resistors and capacitors are counted as metal structures.

| Part | Area (µm²) | Source |
|---|---|---|
| analog core, devices (292 devices, 12 611 fins) | 38.9 | estimate, doc/area.md |
| analog core, capacitors (20.15 pF) | 3260 | estimate, doc/area.md |
| analog core, resistors (123.9 kΩ) | 63.4 | estimate, doc/area.md |
| analog core, total | 3362 | estimate, doc/area.md |
| controller | **to be filled from the flow run** | layout, flow bench |

The estimate uses these densities:

| Item | Density | Source |
|---|---|---|
| transistor | one fin pitch (27 nm) per fin, by one gate pitch (54 nm) for each gate and one more for the shared contact | ASAP7 PDK Design Rule Manual, release 1p7 ($PDK_ROOT/asap7/docs/asap7_drm.pdf), section 3.3, table 3.3.1, rule FIN.S.1, and section 3.4, table 3.4.1, rule GATE.S.1 |
| gates in series | one gate for each 21 nm of drawn length (l = 42n is two gates), because GATE.W.1 fixes the gate width | the same manual, section 3.4, table 3.4.1, rule GATE.W.1 |
| capacitor | 6.18 fF/µm², lateral fingers in M3, M4 and M5 at their minimum pitch (36, 48 and 48 nm) | coupling at minimum spacing from the OpenROAD flow's ASAP7 extraction rules, $FLOW_HOME/platforms/asap7/rcx_patterns.rules, sections "Metal 3 OVER 2 UNDER 4", "Metal 4 OVER 3 UNDER 5" and "Metal 5 OVER 4 UNDER 6", first row. The widths and spacings behind these pitches are in the design rule manual, sections 3.12 (M1.W.1, M1.S.1) and 3.14 (M4.W.1). |
| resistor | 1.956 kΩ/µm², M1 at minimum width on a 36 nm pitch, 70.4 Ω/µm | $FLOW_HOME/platforms/asap7/setRC.tcl, set_layer_rc for M1 |

The loop filter's 15 pF and 1 pF take 2589 µm², 77 % of the analog estimate, and the two oscillator banks take 671 µm². The device area counts neither wells, taps, guard rings and spacing between devices nor routing, so the drawn area of the transistors will be larger. The capacitor density leaves out the bus bars, vias and any dummy fingers of a real finger capacitor, and it holds only if M3 to M5 are free above the capacitors. The M1 resistor density assumes a meander at minimum pitch.

## Plots

The plots are made by `python3 benches/plots.py RUN...` from the benches' own run folders, and doc/plots/runs.md names the run, corner and commit of each. signoff records no commit, so each run folder must hold a file named commit with the commit that the run was made on.

Tuning curves of every band at tt, ss_hot and ff_cold (schematic, run F). Band 0 is the fastest.

![tuning curves at tt](plots/tuning_tt.png)
![tuning curves at ss_hot](plots/tuning_ss_hot.png)
![tuning curves at ff_cold](plots/tuning_ff_cold.png)

Lock transient after the 45° phase step at tt, on transistors and in the model from the same state (schematic and model, run H). The phase error is taken against the lock phase of the start level (180°·vc/VDD), and vc is sampled at each reference edge. At the end of the runs the transistors sit 1.3° and the model 0.6° below that phase.

![lock transient at tt](plots/lock_tt.png)

Phase noise by source at N = 8 at ss_hot, the corner with the worst random jitter, with the total for each N (estimate, run G).

![phase noise at ss_hot](plots/phase_noise_ss_hot.png)

The controller's layout will be shown here once the flow bench has run.

## Not met and not modelled

The items below are open in signoff/pending.

| Item | State |
|---|---|
| flow, flow_routing, flow_slack_slow, flow_slack_fast | The controller's flow script is not built yet, so its routing and slack rows have no figure, and the controller has no area. |
| fault_flow | The planted fault of the flow (the SDC clock period off by ten) waits for the flow. |
| logic_power | The power row covers the analog core only. The controller's power is to come from the flow's report. |
| div_top_band | The fastest bands reach 5.05 GHz at tt and 7.45 GHz at ff_cold, above the 4.0 GHz at which div345 is tested. The search's normal paths stay below, which the model asserts, but an out-of-range reference can drive the oscillator there. |
| jitter_floor | The jitter estimate's check of its numerical floor passes at ff_cold with a thin margin (0.37 against a bound of 0.5). |
| behav_refit | The behavioural stand-ins of vi_conv and relax_osc under behav/ predate the oscillator's repair and noise scale, so a split deck would need them refitted. |
| quadrature_pd | A quadrature detector pair that cancels the 500 MHz ripple is later work. The 500 MHz spur is the reference spur closest to its limit (−48.1 dBc at ff_cold). |

The figures have these limits:

- The kit's BSIM-CMG cards have an empty junction section, so no diffusion capacitance is simulated. An estimate of 40.6 aF per fin on each source and drain, added to ramp_core, cap_bank and sr_latch in a copy, raised the band overlap by 2.5 to 4.8 points, lowered the ramp share by 3.1 to 4.1 points and the fastest band by up to 13 %, and left every row met (doc/wire_loads.md).
- Wire loads are fixed estimates (0.15 fF on a local net, 0.5 fF between blocks). Doubling them moved no figure by more than 0.9 dB, 0.13 ps, 0.23 points of duty or 0.13 points of overlap.
- ASAP7 has no mismatch models. The duty rows use a threshold offset of 20 mV/√nfin on every device over 30 fixed seeds, and no other row includes mismatch.
- The random jitter is an estimate from the oscillator's impulse sensitivity and .noise at the cycle's bias points, shaped by the loop, because ngspice has no periodic noise analysis and its devices are silent in transient (doc/jitter.md). The period jitter row comes from a noiseless run and says nothing about random jitter.
- Bandwidth, peaking and lock time come from the model. The model agrees with the transistors within 16.2 % on the phase step and 8.95 % on the frequency step. After the frequency step it settles 4 to 8 % faster than the transistors at every corner.
- The closed loop on transistors runs at N = 8 and 2.0 GHz only. N = 6 and 10 are run in the model alone.
- The resistors and capacitors are ideal elements scaled by ±20 % at the corners. They have no parasitic capacitance to the substrate, no voltage coefficient and no matching.
- The area is an estimate before layout, as described above.
