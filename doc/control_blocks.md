# Control voltage blocks

Three blocks sit on the control voltage vc. The loop filter turns the detector output into vc, the hold circuit forces vc and the filter capacitor to one of 16 levels while the controller searches, and the window comparator flags vc near either end of the tuning window.

## Loop filter

The filter is passive. The two detectors of the quadrature pair reach vc through R1a and R1b, R2 and C form the zero, and C3 on vc takes what is left of the 500 MHz ripple after the pair cancels it. Until pair_en rises, XOR1 drives both resistors, which then act as one R1 of 100 kOhm. Every element is ideal and scaled by the corner parameters. C3 and C were chosen with the pair in the model (doc/filter_with_pair.md).

| Element | Nodes | Typical value | Reason |
|---|---|---|---|
| R1a | in_a, vc | 200 kOhm | XOR1, with R1b sets the loop gain as one R1 of 100 kOhm |
| R1b | in_b, vc | 200 kOhm | XOR1 or XOR2 through pair_steer |
| R2 | vc, vcap | 13 kOhm | zero with C, bounds the peaking |
| C | vcap, vss | 8 pF | integrating capacitor |
| C3 | vc, vss | 0.5 pF | ripple pole |

## Hold circuit

The hold circuit is a binary-weighted resistor DAC. Each code bit passes through a small input inverter and a bit driver, and each driver feeds the level node through a resistor of conductance weight 1, 2, 4 or 8 units for l0 to l3. Two fixed resistors of 11.25 units tie the level node to vdd and to vss. Code k = 8·l3 + 4·l2 + 2·l1 + l0 then sets the level node to (11.25 + k)/37.5·VDD, which is tap k at (0.3 + 0.4·k/15)·VDD, and its Thevenin resistance is 600 Ohm at every code (from the element values with the drivers' on-resistance at tt). Two hold transmission gates connect the level node to vc and to vcap. When hold is high both outputs are forced to the selected tap. When hold is low only the two hold gates open. The DAC stays on, so the level node rests at the selected tap and each open hold gate sees only the difference between that tap and vc.

The drivers' fins follow the bit weights, so the on-resistance of every driver is about 2 % of its resistor at tt, and the fixed resistors are lengthened by the same 2 %. At tt the levels then depend only on the ratios of the resistors. At the other corners the drivers' share moves by the same amount in every driven branch, which changes the span slightly but keeps the 15 steps equal.

The Thevenin resistance is set by two needs. The detector keeps pulling vc through R1 while it is held, and the tap error is that current times the resistance of the DAC and the hold gate. The same resistance, with C, sets the settling of vcap. 600 Ohm is below the 0.8 kOhm of the earlier ladder and select tree for about the same current, and the model bench fits 933 Ohm at tt to the DAC and the hold gate together (hold_r_ohm). The DAC draws 243 to 290 µA at tt, 192 to 230 µA at ss_hot and 318 to 380 µA at ff_cold over the 16 codes, with hold high or low, the least at codes 0 and 15 (supply current of an operating point of the block with the filter input open, outside the benches). At tt that is at most 0.20 mW against the specification's 13 mW.

The fixed resistors are a further 1.4 % long. This widens the span by about the ratio of the DAC and hold gate resistance to R1, so that every tap is exact with the detector at its mean of VDD/2 and the error with the detector at either rail is close to ±0.5·VDD times that ratio at every code.

In lock the controller has left vc within about half a tap step (9 mV) of the selected tap. The hold gates are then reverse biased by about 0.2 V or more on both devices, because the level node and vc are near mid-supply, and the leakage into vc and vcap together stays within 0.31 nA at every corner (hold_leak_na). At ss_hot it is 0.30 nA, which gives an offset of about 0.03 mV on vc through R1.

| Device | Size | Reason |
|---|---|---|
| bit resistors Rl0 to Rl3 | 22, 11, 5.5 and 2.75 kOhm | weights 1, 2, 4 and 8 |
| fixed resistors Rtop, Rbottom | 2025 Ohm | 11.25 units (1956 Ohm), 2 % longer for the drivers' share and 1.4 % longer to centre the detector's pull |
| bit drivers | LVT, l = 21 nm, 12 NMOS and 16 PMOS fins for l0, doubled for each higher bit up to 96 and 128 for l3 | about 450 Ohm for l0 at tt, 2 % of its resistor |
| code input inverters | LVT, 2 fins, l = 42 nm | light load on the code ports, like the hold port |
| hold gates on vc and vcap | LVT, 32 fins each side, l = 21 nm | on-resistance for the settling of vcap, with the leakage held down by the powered level node |
| hold buffers | 2 fins, then two stages of 8 fins | light load on the hold port, sharp edges into about 80 fins of gate |

The block has 26 transistors and 600 fins. Each code port and the hold port present 4 fins of gate, so the controller's outputs need no buffers of their own. The l3 driver is 224 fins of gate behind a 4-fin inverter, so its edges are slow, but the DAC's settling through C is far slower.

## Window comparator

Each side is an inverter whose trip point is moved by a diode-connected device in series with its weak transistor, followed by rail-restoring inverters. On the high side two diode-connected NMOS devices sit under the input NMOS, and on the low side one diode-connected PMOS sits above the input PMOS. A ratioed inverter alone drifts too far with temperature (see the design notes below). The diode drop falls when hot and partly cancels that drift. hi is asserted above the high trip point, and lo is asserted below the low trip point.

| Device | Size | Reason |
|---|---|---|
| Nhigh_p | SLVT, 1 fin, l = 42 nm | strong side of the high inverter, one fin on vc |
| Nhigh_n | LVT, 1 fin, l = 21 nm | weak side of the high inverter, one fin on vc |
| Nhigh_d1, Nhigh_d2 | SLVT, 1 fin, l = 21 nm | raise the high trip point |
| Nlow_n | SLVT, 1 fin, l = 21 nm | strong side of the low inverter, one fin on vc |
| Nlow_p | LVT, 1 fin, l = 42 nm | weak side of the low inverter, one fin on vc |
| Nlow_d | LVT, 1 fin, l = 21 nm | lowers the low trip point |
| output inverters | LVT, 2 fins, l = 42 nm | restore the rails |

The load on vc is four fins of gate.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| loop_filter | benches/loop_filter.sp | filter_dc_gain_db, filter_atten_250_db and filter_atten_500_db (in to vc), filter_ripple_500_mv for the fundamental of a full-swing 500 MHz square wave |
| vc_hold | benches/vc_hold.sp | hold_tap_err_mv, the worst offset of vc from the ideal tap over the 16 codes with the detector (R1's far end) at 0 V and at VDD |
| vc_hold_tran | benches/vc_hold_tran.sp | hold_settle_ns for vcap from 0 V to within 1 mV of its final value at code 8, hold_release_step_mv for the step on vc at release, and two leakage figures over nine runs with in left open: hold_leak_mv, the worst vc drift in 500 ns, and hold_leak_na, the worst mean current from the block into vc and vcap together over the last 100 ns of a run |
| win_comp | benches/win_comp.sp | win_hi_frac and win_lo_frac, the trip points of hi and lo as fractions of VDD from a DC sweep in 0.5 mV steps |

The leakage runs of vc_hold_tran are of two kinds, each at codes 0, 8 and 15. Three runs hold the tap from 2 to 400 ns and are measured from 450 to 950 ns. Six runs never assert hold and start from an operating point with vc, vcap and in preset 9 mV above or below the ideal tap, which is the loop's state in lock, and are measured from 50 to 550 ns. Current sensing sources sit between the block's outputs and the filter. Their currents ring from step to step under trap, so only their mean is used.

Both hold benches put a shunt on every node. vc_hold uses 1 GOhm (`.options rshunt=1e9`), which is needed for its operating point at ff_cold (see the design notes). vc_hold_tran uses 1 TOhm like the loop deck, because 1 GOhm draws a large share of the leakage of a floating node, and it sets `chgtol=1e-16` for the hold edge at ff_cold.

## Measured figures

Each figure was made by `signoff sim signoff/jinrel.toml BENCH --corner CORNER` for the bench and corner shown, and is a schematic figure. The hold figures are those of the resistor DAC (commit 5d4285f, `signoff sim signoff/jinrel.toml vc_hold vc_hold_tran --corner CORNER -j 1`). The filter and comparator figures are older and were not rerun with it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| filter_dc_gain_db | −0.0005 | −0.0011 | −0.0002 |
| filter_atten_250_db | 43.9 | 47.1 | 40.1 |
| filter_atten_500_db | 50.0 | 53.1 | 46.1 |
| filter_ripple_500_mv | 1.42 | 0.94 | 2.32 |
| hold_tap_err_mv | 3.23 | 3.87 | 3.39 |
| hold_settle_ns | 77.2 | 115.8 | 47.8 |
| hold_leak_mv | 0.0050 | 0.0093 | 0.0076 |
| hold_leak_na | 0.12 | 0.30 | 0.19 |
| hold_release_step_mv | 0.041 | 0.033 | 0.037 |
| win_hi_frac | 0.755 | 0.776 | 0.740 |
| win_lo_frac | 0.253 | 0.257 | 0.248 |

Both comparator thresholds are inside 0.25 and 0.75 ± 0.05 VDD at the three corners. With the detector at either rail the tap error lies between −3.2 and +3.1 mV at every code at tt, and nearly all of it is the detector current through R1. The span is about 0.9 mV narrower at ss_hot and 0.5 mV wider at ff_cold, because the drivers' share of each branch grows when slow and hot, and the worst error at ss_hot is at code 15 with the detector low. The settling at ss_hot is 1.16 times the 100 ns aim. The leakage is that of the hold gates, which are the same devices as in the ladder circuit, and it grows with vc from code 0 to code 15.

The vc_hold and vc_hold_tran benches together took 30 to 34 s of CPU a corner, against 130 to 131 s for the ladder circuit.

## Design notes

**Ladder span compressed by the supply switches.** With 32-fin supply switches the drops were 59 mV at the top and 43 mV at the bottom at tt, and the taps missed by up to 34 mV with a slope over the codes. The switches were widened to 128 fins and each end resistor was shortened by its switch resistance at tt. The worst error fell to 5.5 mV at tt. The switches were removed later, when the ladder was made to stay on with hold low.

**Operating point fails at ff_cold.** The first vc_hold netlist gave no operating point at ff_cold, with gmin stepping and source stepping both failing. The KLU solver converged at some codes and failed at others. A 1 GOhm shunt on every node (`.options rshunt=1e9`) gave an operating point at every code and corner. The circuit itself was not changed for this, so a parent deck that includes vc_hold may need the same option.

**Time step collapse at the hold edge.** A transient at ss_hot and ff_cold stopped just after hold rose, with a time step of 6e-23 s at the hold inverter's output. That inverter had 2 fins and drove about 200 fins of gate, so two 8-fin buffer stages were added. ss_hot then ran, and ff_cold still stopped at the first inverter. A charge tolerance of 1e-16 (`chgtol=1e-16`) cured it, and so did `trtol=1`. The bench checks that each transient reaches its stop time before it prints a figure.

**High threshold out of range with a plain skewed inverter.** A sweep of ratioed inverters (SLVT or LVT PMOS of 2 to 8 fins against stacks of one to four LVT or RVT NMOS) put the high trip point at best between 0.694 and 0.802 VDD over the corners, among the runs that completed. It rose when hot, most likely because the PMOS ran near its threshold and the NMOS well above it. Some DC sweeps of the longer RVT stacks did not finish at ff_cold, which is a further reason to keep stacks short. Diode-connected devices in series with the weak side fixed both sides, giving 0.740 to 0.776 VDD high and 0.248 to 0.257 VDD low.

**Leakage into vc with hold low at ss_hot.** The ladder used to be switched off with hold low, through a 128-fin PMOS head and NMOS foot driven from the hold buffers. The ladder and the select tree then floated, and at ss_hot the head switch's leakage pulled them to about 0.62 V. The open hold gates saw up to 0.3 V and leaked about 38 nA each into vc and vcap, most likely through their PMOS devices, which had only about 0.05 V of reverse gate bias (operating points of the block with vc and vcap driven, outside the benches). In lock this was a static offset of about 7 mV on vc. In the loop bench's phase step, which starts with the bus at 0 V, it was a current that grew over the step, and the transistor loop at ss_hot settled in 93.5 ns against 226 ns for the model, missing both phase agreement rows (see the closed-loop reference). RVT hold gates cut the leakage only two to four times, and a switch that tied the bus to vc with hold low drew 370 nA from the floating ladder. The fix removes the supply switches, so the ladder is always on and the bus rests at the selected tap. The end resistors were set to 708 Ohm in the same change, and the slope over the codes that the switches gave at ss_hot went with them (hold_tap_err_mv 8.41 before, 5.67 with 720 Ohm ends, 4.34 with 708 Ohm ends). The leakage with vc 9 mV off the tap fell from 79.8 to 0.29 nA at ss_hot (hold_leak_na).

The table below compares the ladder with switched supplies (the parent of commit a5d2b25) with the ladder always on. Both columns of each corner come from the same bench decks of commit a5d2b25, with only circuits/vc_hold.sp exchanged. Each vc_hold_tran run took 124 to 151 s of CPU and each vc_hold run 9 to 11 s.

| Figure | tt, switched | tt, always on | ss_hot, switched | ss_hot, always on | ff_cold, switched | ff_cold, always on |
|---|---|---|---|---|---|---|
| hold_leak_na | 0.12 | 0.12 | 79.8 | 0.29 | 0.19 | 0.19 |
| hold_leak_mv | 0.0066 | 0.0049 | 2.11 | 0.0077 | 0.0077 | 0.0076 |
| hold_tap_err_mv | 5.30 | 4.04 | 8.41 | 4.34 | 4.62 | 3.79 |
| hold_settle_ns | 97.2 | 96.6 | 150.0 | 148.7 | 58.9 | 58.6 |
| hold_release_step_mv | 0.032 | 0.030 | 0.024 | 0.024 | 0.051 | 0.048 |

With switched supplies at ss_hot the release runs drifted 1.5 to 1.6 mV and the preset runs 1.8 to 2.1 mV, because the bus of a preset run starts at its floating level of about 0.6 V. The two leakage figures of that corner agree with each other, since 79.8 nA for 500 ns into the filter's 19.2 pF gives 2.08 mV against the 2.11 mV measured. The switched figures of hold_tap_err_mv are those recorded before with the same vc_hold deck, and the ss_hot figure was repeated (8.41).

The loop bench at ss_hot (`signoff sim signoff/jinrel.toml loop --corner ss_hot`) gave the phase step below. The first row is the sign-off run recorded in the closed-loop reference. The second is the same command on an export of commit a5d2b25, which has the always-on ladder and the oscillator of the first run. The third is the always-on ladder with the oscillator scaled by six for noise (commit fc9c1e7), so its settling times differ from the others for that reason. Columns ending in _model are model figures and the rest schematic figures.

| Run | phase_settle_ns_schematic | phase_settle_ns_model | phase_settle_err_pct | phase_overshoot_pct_schematic | phase_overshoot_pct_model | phase_overshoot_err_pct |
|---|---|---|---|---|---|---|
| switched ladder, first oscillator | 93.5 | 226.3 | 142.2 | 4.03 | 8.12 | 101.5 |
| always on, first oscillator | 233.8 | 226.3 | 3.2 | 7.58 | 8.12 | 7.1 |
| always on, scaled oscillator | 158.9 | 154.3 | 2.9 | 11.20 | 11.49 | 2.6 |

The run with the scaled oscillator locked in band 5 at 0.28835 V, within 1 mV of tap 5, with lock_drift_deg 0.353, spur_250_dbc −72.3, spur_500_dbc −57.3, pj_pp_ps 0.674 and power_mw 1.260, and met every row that the bench prints. It took 27.0 CPU minutes, of which the loop deck took 17.5.

With the first oscillator the transistor loop now matches the earlier run with the behavioural vc_hold, which has no leakage (233.9 ns and 7.59 %), with lock_drift_deg 0.584 and spur_250_dbc −65.0 against 0.584 and −64.9 there. Its spur_500_dbc was −62.4 and pj_pp_ps 0.466. It locked in band 4 at 0.28674 V and drew 0.383 mW against 0.229 mW with the switched ladder, which is the ladder's 234 µA at 0.665 V. It took 25.8 CPU minutes, of which the loop deck took 16.2.

**Bench shunt hid half the leakage.** vc_hold_tran first used the 1 GOhm shunt of vc_hold. The floating ladder of the switched circuit has about 20 nodes near 0.6 V, and 1 GOhm on each drew enough current to hold the bus lower, which halved the leakage into each output (19 nA against 37 nA in an operating point at code 8 with vc driven). The release drift at ss_hot was therefore given as 0.64 mV, where the same circuit drifts 1.5 mV with a 1 TOhm shunt. The bench now uses 1 TOhm, as the loop deck does, and converges at every corner.

**Decoder cost in the loop deck.** The first hold circuit decoded the code with static NAND2 gates (4 code inverters, 8 predecode gates with inverters, 16 select gates with inverters) and switched each tap with its own transmission gate. Its 196 transistors were half the devices of the transistor loop deck, and since the BSIM-CMG evaluation per device sets that deck's run time, the loop deck took about 35 CPU minutes a corner against a 30-minute aim. The decoder and tap gates were replaced by the select tree (30 gates and 4 inverters), which brought the block to 80 transistors (94 with the code buffers added later and the supply switches removed). The tree gates were widened so that the four in series have less resistance than the one 32-fin tap gate that they replace, and every hold figure is equal to or better than before at the three corners. A single transient of the tran bench circuit (code 0 at ss_hot) took 26 s of CPU against 60 s for the first circuit.

**Code ports loaded by the tree.** l0 to l3 drove the gates of their tree level directly, 512 to 1536 fins a port, while the hold port saw 4 fins. Each bit was then given a buffer of three inverters (16 devices in all), sized for its line. In a separate transient at ss_hot with a 1 kOhm source and a 20 ps edge on l0, the true line crossed mid-supply 60 ps after a rising port and 68 ps after a falling one, and the complement line 96 and 108 ps after. The benches drive the codes with DC sources, so their figures do not depend on these buffers.

**Span narrowed by the drivers at ss_hot.** The first DAC sized its drivers for 4 % of their resistors (6 NMOS and 8 PMOS fins for l0, up to 48 and 64 for l3). At ss_hot their share grew enough to narrow the span by about 1.6 mV, and hold_tap_err_mv was 4.36 mV there, against 3.23 mV at tt and 3.64 mV at ff_cold (the vc_hold deck run outside signoff with each corner's header). Every driver was doubled to 2 % of its resistor, for 210 more fins, which gave 3.87 mV at ss_hot and 3.39 mV at ff_cold.

**Ladder and select tree replaced by a resistor DAC.** The hold circuit used to be a 16-tap ladder (15 units of 64 Ohm between end resistors of 708 Ohm, 2.4 kOhm in all) with a binary tree of 30 transmission gates, four code buffers of three inverters each, and the same hold drive and hold gates as now. Its 94 transistors and 8100 fins were a third of the core's 296 devices, although with hold low only the four hold gates touch vc and vcap, and the BSIM-CMG evaluation of every device sets the run time of the loop bench's transistor decks. The DAC gives the same 16 levels with 26 transistors and 600 fins, so the core has 228 devices. The ladder and tree gave a source resistance of about 0.7 kOhm at the end taps and 0.8 kOhm in the middle, against 600 Ohm for the DAC at every code, and the ladder drew 295 µA at tt, 234 µA at ss_hot and 387 µA at ff_cold at every code, against at most 290, 230 and 380 µA for the DAC. The ladder's end resistors were 12 Ohm under 11.25 units, which moved taps 0 and 15 outward by about 1.4 mV to centre the detector's pull at the end taps. With ends of exactly 11.25 units its worst error had been at tap 15 with the detector low (5.34 mV at tt, 5.67 mV at ss_hot, 5.12 mV at ff_cold), while the middle taps stayed within 4 mV.

The table gives both circuits on the same bench decks, each from `signoff sim signoff/jinrel.toml vc_hold vc_hold_tran --corner CORNER -j 1`, on an export of commit 88c750d for the ladder and on commit 5d4285f for the DAC. All are schematic figures.

| Figure | tt, ladder | tt, DAC | ss_hot, ladder | ss_hot, DAC | ff_cold, ladder | ff_cold, DAC |
|---|---|---|---|---|---|---|
| hold_tap_err_mv | 4.04 | 3.23 | 4.34 | 3.87 | 3.79 | 3.39 |
| hold_settle_ns | 96.6 | 77.2 | 148.7 | 115.8 | 58.6 | 47.8 |
| hold_leak_mv | 0.0049 | 0.0050 | 0.0077 | 0.0093 | 0.0076 | 0.0076 |
| hold_leak_na | 0.121 | 0.121 | 0.289 | 0.304 | 0.193 | 0.193 |
| hold_release_step_mv | 0.030 | 0.041 | 0.024 | 0.033 | 0.048 | 0.037 |

The settling is faster by about the ratio of the source resistances with the hold gate's added. The leakage is that of the same hold gates and is unchanged at tt and ff_cold. At ss_hot it is 5 % higher, most likely because the levels of the two circuits differ there by up to 0.7 mV, which changes the 9 mV across the open gates. The release step stays under 0.05 mV.

The closed loop at tt (`signoff sim signoff/jinrel.toml loop --corner tt --out /work/runs_hold/loop_tt` on commit d9a49e7) met every row that the bench prints. It found the same band (8), level (0.34667 V) and step (89 cycles) as the CI run of the ladder (commit 19a807c, whose circuits are those of 88c750d), and every other figure moved as below. Columns ending in _model are model figures and the rest schematic figures.

| Figure | ladder, CI run | DAC | Change |
|---|---|---|---|
| lock_drift_deg | 0.3723 | 0.3711 | −0.0012 |
| spur_250_dbc | −74.268 | −74.281 | −0.013 |
| spur_500_dbc | −51.701 | −51.702 | −0.001 |
| pj_pp_ps | 1.0688 | 1.0681 | −0.0007 |
| power_mw | 1.7024 | 1.6989 | −0.0035 |
| phase_low_deg | 82.012 | 82.028 | +0.016 |
| phase_high_deg | 131.626 | 131.623 | −0.003 |
| phase_settle_ns_schematic | 185.85 | 185.78 | −0.07 |
| phase_overshoot_pct_schematic | 12.136 | 12.104 | −0.033 |
| phase_settle_ns_model | 170.638 | 170.675 | +0.037 |
| phase_overshoot_pct_model | 11.234 | 11.229 | −0.005 |
| phase_settle_err_pct | 8.185 | 8.129 | −0.056 |
| phase_overshoot_err_pct | 7.430 | 7.222 | −0.209 |
| lock_phase_deg | 89.145 | 89.143 | −0.002 |
| step_phase_low_deg | 84.955 | 84.962 | +0.007 |
| step_phase_high_deg | 135.116 | 135.130 | +0.014 |
| freq_settle_ns_schematic | 230.28 | 230.21 | −0.07 |
| freq_overshoot_pct_schematic | 13.092 | 13.133 | +0.040 |
| freq_settle_ns_model | 221.644 | 221.734 | +0.090 |
| freq_overshoot_pct_model | 12.834 | 12.838 | +0.004 |
| freq_settle_err_pct | 3.750 | 3.680 | −0.070 |
| freq_overshoot_err_pct | 1.974 | 2.245 | +0.270 |

The two decks' ngspice logs give the work below. The CI run shared two cores among four ngspice runs, so its load time per iteration is no measure of the circuit. The second run of the ladder is the same command on an export of commit 88c750d (`--out /work/runs_hold/old_loop_tt`), run right after the DAC's on the same machine. It gave every figure of the CI run to the last printed digit. Other work shared the machine during both runs and was not controlled (load averages of 3 to 6 on its 8 cores, the two decks included).

| Deck | Run | Circuit equations | Transient timepoints | Total iterations | Matrix load time (s) | Load time per iteration (ms) |
|---|---|---|---|---|---|---|
| phase step (loop.log) | ladder, CI run | 803 | 208281 | 699110 | 2096.3 | 3.00 |
| phase step (loop.log) | ladder, same machine | 803 | 208281 | 699110 | 784.2 | 1.12 |
| phase step (loop.log) | DAC | 633 | 208281 | 699090 | 719.1 | 1.03 |
| frequency step (step.log) | ladder, CI run | 803 | 154405 | 519306 | 1546.0 | 2.98 |
| frequency step (step.log) | ladder, same machine | 803 | 154405 | 519306 | 581.8 | 1.12 |
| frequency step (step.log) | DAC | 633 | 154401 | 519284 | 520.4 | 1.00 |

Both circuits took the same time points and, to 22 in half a million, the same iterations. The DAC's 170 fewer equations and 68 fewer devices (23 % of the core's) cut the load time per iteration by only 8 % and 11 % between the two long runs, which ran a quarter of an hour apart under a changing load. Short copies of the two phase-step decks, stopped at 40 ns (54 068 and 54 064 iterations) and run outside signoff with one ngspice thread each, were closer to the device count. Run side by side three times, so that both saw the same load, the DAC's took 0.94, 0.88 and 0.91 ms an iteration against 1.23, 1.13 and 1.14 ms for the ladder's, 21 to 24 % less. Run one after the other they took 0.83 and 0.96 ms against 1.10 ms twice. The whole loop bench took 26.7 CPU minutes and 14.6 minutes of wall time with the DAC, against 29.4 and 15.8 with the ladder, in the two long runs.

The model bench at tt (`signoff sim signoff/jinrel.toml model --corner tt -j 1`, an export of 88c750d against commit d9a49e7) met every row with both circuits. hold_r_ohm fell from 1190.9 to 933.2 Ohm and hold_tau_ns from 16.49 to 13.12 ns, and the figures below moved. The other 34 figures, lock_time_us (3.3482) among them, were the same to the last printed digit.

| Figure | ladder | DAC |
|---|---|---|
| lock_phase_n6_deg | 103.20 | 103.36 |
| lock_phase_n8_deg | 89.52 | 89.64 |
| lock_phase_n10_deg | 89.66 | 89.78 |
| kvdd_tied_n6_ghz_per_v | −0.0027 | −0.0036 |
| kvdd_tied_n10_ghz_per_v | 0.2384 | 0.2379 |
| kvdd_held_n6_ghz_per_v | 0.0373 | 0.0362 |
| kvdd_held_n8_ghz_per_v | 0.1989 | 0.1994 |
| kvdd_held_n10_ghz_per_v | 0.3638 | 0.3632 |
| supply_step_tied_n6_deg | 6.21 | 6.16 |
| supply_step_tied_n10_deg | 13.76 | 13.74 |
| supply_step_held_n6_deg | 8.35 | 8.29 |
| supply_step_held_n8_deg | 14.06 | 14.08 |
| supply_step_deg (supply_step_held_n10_deg) | 18.14 | 18.12 |
| rj_ps | 3.0452 | 3.0254 |

The drift bench at tt (`signoff sim signoff/jinrel.toml drift --corner tt -j 1`, the same two commits) met both rows with the same tracking_margin (0.1565 VDD). pushing_rel fell from 0.0636 to 0.0631, pushing_tied_rel rose from 0.0364 to 0.0366, df_dvc_ghz_per_v went from 1.9532 to 1.9563, df_dvdd_tied_ghz_per_v from 0.0711 to 0.0715 and df_dvdd_held_ghz_per_v from 0.1243 to 0.1235. Its cpu_s was 593.5 with the ladder and 499.4 with the DAC, and the model bench's 466.5 and 471.9, on a machine shared with other work, so the model bench shows no saving that this run can resolve.
