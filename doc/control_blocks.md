# Control voltage blocks

Three blocks sit on the control voltage vc. The loop filter turns the detector output into vc, the hold circuit forces vc and the filter capacitor to one of 16 levels while the controller searches, and the window comparator flags vc near either end of the tuning window.

## Loop filter

The filter is passive. R1 carries the detector output to vc, R2 and C form the zero, and C3 on vc removes the 500 MHz ripple. Every element is ideal and scaled by the corner parameters.

| Element | Nodes | Typical value | Reason |
|---|---|---|---|
| R1 | in, vc | 100 kOhm | sets the loop gain with the detector |
| R2 | vc, vcap | 13 kOhm | zero with C, bounds the peaking |
| C | vcap, vss | 15 pF | integrating capacitor |
| C3 | vc, vss | 1.0 pF | ripple pole |

## Hold circuit

A resistor ladder between the supplies gives 16 taps from 0.3 to 0.7 VDD, with tap k at (0.3 + 0.4·k/15)·VDD and k = 8·l3 + 4·l2 + 2·l1 + l0. A binary tree of transmission gates picks the tap. At the first level l0 selects one tap of each pair, and l1, l2 and l3 select among the pairs, quads and halves, so four gates in series connect the selected tap to an internal bus (level). Each code bit passes through a buffer of three inverters inside the block. A 2-fin inverter loads the port, the second inverter drives the true line of the bit's tree level and the third, driven by the second, drives the complement line. Two hold transmission gates connect the bus to vc and to vcap. When hold is high both outputs are forced to the selected tap. When hold is low only the two hold gates open. The ladder stays on, so the bus rests at the selected tap and each open hold gate sees only the difference between that tap and vc.

The ladder is low in resistance because the detector keeps pulling vc through R1 while it is held, and the tap error is that current times the resistance of the ladder, the select tree and the hold gate. The same resistance, with C, sets the settling of vcap. The ladder draws 295 µA at tt, 234 µA at ss_hot and 387 µA at ff_cold with hold high or low (supply current of an operating point of the block, outside the benches). The controller holds hold high whenever the IP is disabled, so the ladder was already on in that state, and the current is added only while the loop runs. At tt it is 0.21 mW against the specification's 13 mW.

In lock the controller has left vc within about half a tap step (9 mV) of the selected tap. The hold gates are then reverse biased by about 0.2 V or more on both devices, because the bus and vc are near mid-supply, and the leakage into vc and vcap stays under 0.3 nA at every corner (hold_leak_na). At ss_hot it is 0.29 nA, which gives an offset of about 0.03 mV on vc through R1.

| Device | Size | Reason |
|---|---|---|
| ladder unit (Rtap1 to Rtap15) | 64 Ohm | 2.4 kOhm ladder, about 600 Ohm at a middle tap |
| end resistors Rtop, Rbottom | 708 Ohm | 12 Ohm under 11.25 units, which widens the span by about 1.4 mV at each end to centre the detector's pull at the end taps |
| tree gates, l0 level | LVT, 96 fins each side, l = 21 nm | about 80 Ohm at mid-rail at tt |
| tree gates, l1 level | LVT, 128 fins each side, l = 21 nm | about 60 Ohm |
| tree gates, l2 level | LVT, 192 fins each side, l = 21 nm | about 40 Ohm |
| tree gates, l3 level | LVT, 256 fins each side, l = 21 nm | about 30 Ohm, about 220 Ohm for the four in series |
| hold gates on vc and vcap | LVT, 32 fins each side, l = 21 nm | on-resistance for the settling of vcap, with the leakage held down by the powered bus |
| hold buffers | 2 fins, then two stages of 8 fins | light load on the hold port, sharp edges into about 80 fins of gate |
| code input inverters | LVT, 2 fins, l = 42 nm | light load on the code ports, like the hold port |
| code line drivers, l0 | LVT, 24 fins, l = 21 nm | 1536 fins of tree gate on each line |
| code line drivers, l1 | LVT, 16 fins, l = 21 nm | 1024 fins |
| code line drivers, l2 | LVT, 12 fins, l = 21 nm | 768 fins |
| code line drivers, l3 | LVT, 8 fins, l = 21 nm | 512 fins |

The block has 94 transistors. The levels widen toward the root because fewer gates share each code line there. Each code port and the hold port present 4 fins of gate, so the controller's outputs need no buffers of their own. The line drivers are sized for a fanout of about 64, and each drives one line only, so a line at the root carries the same load as one at the taps.

With the detector at either rail, the tap error at the end taps leans toward mid-supply, because the pull is 0.7·VDD/R1 one way and 0.3·VDD/R1 the other. With ends of exactly 11.25 units the worst error was at tap 15 with the detector low (5.34 mV at tt, 5.67 mV at ss_hot, 5.12 mV at ff_cold, from the vc_hold bench at each corner) while the middle taps stayed within 4 mV. The shorter end resistors move taps 0 and 15 outward by about 1.4 mV, and the worst error is then at taps 12 to 14 with the detector low.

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

Each figure was made by `signoff sim signoff/jinrel.toml BENCH --corner CORNER` for the bench and corner shown, and is a schematic figure. The hold figures are those of the circuit with the ladder always on (commit a5d2b25). The filter and comparator figures were not rerun with it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| filter_dc_gain_db | −0.0005 | −0.0011 | −0.0002 |
| filter_atten_250_db | 43.9 | 47.1 | 40.1 |
| filter_atten_500_db | 50.0 | 53.1 | 46.1 |
| filter_ripple_500_mv | 1.42 | 0.94 | 2.32 |
| hold_tap_err_mv | 4.04 | 4.34 | 3.79 |
| hold_settle_ns | 96.6 | 148.7 | 58.6 |
| hold_leak_mv | 0.0049 | 0.0077 | 0.0076 |
| hold_leak_na | 0.12 | 0.29 | 0.19 |
| hold_release_step_mv | 0.030 | 0.024 | 0.048 |
| win_hi_frac | 0.755 | 0.776 | 0.740 |
| win_lo_frac | 0.253 | 0.257 | 0.248 |

Both comparator thresholds are inside 0.25 and 0.75 ± 0.05 VDD at the three corners. About ±3.5 mV of the tap error comes from the detector current through R1. The settling at ss_hot is about 1.5 times the 100 ns aim. The leakage that remains does not depend on the bus. It is the same with the ladder off at tt and ff_cold, grows with vc from code 0 to code 15, and is present with vc and the bus at the same voltage (operating points of the block with vc and vcap driven, outside the benches).

The table below compares the hold circuit with switched supplies (the parent of commit a5d2b25) with the present one. Both columns of each corner come from the same bench decks of commit a5d2b25, with only circuits/vc_hold.sp exchanged. Each vc_hold_tran run took 124 to 151 s of CPU and each vc_hold run 9 to 11 s.

| Figure | tt, switched | tt, always on | ss_hot, switched | ss_hot, always on | ff_cold, switched | ff_cold, always on |
|---|---|---|---|---|---|---|
| hold_leak_na | 0.12 | 0.12 | 79.8 | 0.29 | 0.19 | 0.19 |
| hold_leak_mv | 0.0066 | 0.0049 | 2.11 | 0.0077 | 0.0077 | 0.0076 |
| hold_tap_err_mv | 5.30 | 4.04 | 8.41 | 4.34 | 4.62 | 3.79 |
| hold_settle_ns | 97.2 | 96.6 | 150.0 | 148.7 | 58.9 | 58.6 |
| hold_release_step_mv | 0.032 | 0.030 | 0.024 | 0.024 | 0.051 | 0.048 |

With switched supplies at ss_hot the release runs drifted 1.5 to 1.6 mV and the preset runs 1.8 to 2.1 mV, because the bus of a preset run starts at its floating level of about 0.6 V. The two leakage figures of that corner agree with each other, since 79.8 nA for 500 ns into the filter's 19.2 pF gives 2.08 mV against the 2.11 mV measured. The switched figures of hold_tap_err_mv are those recorded before with the same vc_hold deck, and the ss_hot figure was repeated (8.41).

## Design notes

**Ladder span compressed by the supply switches.** With 32-fin supply switches the drops were 59 mV at the top and 43 mV at the bottom at tt, and the taps missed by up to 34 mV with a slope over the codes. The switches were widened to 128 fins and each end resistor was shortened by its switch resistance at tt. The worst error fell to 5.5 mV at tt. The switches were removed later, when the ladder was made to stay on with hold low.

**Operating point fails at ff_cold.** The first vc_hold netlist gave no operating point at ff_cold, with gmin stepping and source stepping both failing. The KLU solver converged at some codes and failed at others. A 1 GOhm shunt on every node (`.options rshunt=1e9`) gave an operating point at every code and corner. The circuit itself was not changed for this, so a parent deck that includes vc_hold may need the same option.

**Time step collapse at the hold edge.** A transient at ss_hot and ff_cold stopped just after hold rose, with a time step of 6e-23 s at the hold inverter's output. That inverter had 2 fins and drove about 200 fins of gate, so two 8-fin buffer stages were added. ss_hot then ran, and ff_cold still stopped at the first inverter. A charge tolerance of 1e-16 (`chgtol=1e-16`) cured it, and so did `trtol=1`. The bench checks that each transient reaches its stop time before it prints a figure.

**High threshold out of range with a plain skewed inverter.** A sweep of ratioed inverters (SLVT or LVT PMOS of 2 to 8 fins against stacks of one to four LVT or RVT NMOS) put the high trip point at best between 0.694 and 0.802 VDD over the corners, among the runs that completed. It rose when hot, most likely because the PMOS ran near its threshold and the NMOS well above it. Some DC sweeps of the longer RVT stacks did not finish at ff_cold, which is a further reason to keep stacks short. Diode-connected devices in series with the weak side fixed both sides, giving 0.740 to 0.776 VDD high and 0.248 to 0.257 VDD low.

**Leakage into vc with hold low at ss_hot.** The ladder used to be switched off with hold low, through a 128-fin PMOS head and NMOS foot driven from the hold buffers. The ladder and the select tree then floated, and at ss_hot the head switch's leakage pulled them to about 0.62 V. The open hold gates saw up to 0.3 V and leaked about 38 nA each into vc and vcap, most likely through their PMOS devices, which had only about 0.05 V of reverse gate bias (operating points of the block with vc and vcap driven, outside the benches). In lock this was a static offset of about 7 mV on vc. In the loop bench's phase step, which starts with the bus at 0 V, it was a current that grew over the step, and the transistor loop at ss_hot settled in 93.5 ns against 226 ns for the model, missing both phase agreement rows (see the closed-loop reference). RVT hold gates cut the leakage only two to four times, and a switch that tied the bus to vc with hold low drew 370 nA from the floating ladder. The fix removes the supply switches, so the ladder is always on and the bus rests at the selected tap. The end resistors were set to 708 Ohm in the same change, and the slope over the codes that the switches gave at ss_hot went with them (hold_tap_err_mv 8.41 before, 5.67 with 720 Ohm ends, 4.34 with 708 Ohm ends). The leakage with vc 9 mV off the tap fell from 79.8 to 0.29 nA at ss_hot (hold_leak_na).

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

**Code ports loaded by the tree.** l0 to l3 drove the gates of their tree level directly, 512 to 1536 fins a port, while the hold port saw 4 fins. Each bit now has a buffer of three inverters (16 devices in all), sized for its line. In a separate transient at ss_hot with a 1 kOhm source and a 20 ps edge on l0, the true line crossed mid-supply 60 ps after a rising port and 68 ps after a falling one, and the complement line 96 and 108 ps after. The benches drive the codes with DC sources, so their figures do not depend on these buffers.
