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

A resistor ladder between two supply switches gives 16 taps from 0.3 to 0.7 VDD, with tap k at (0.3 + 0.4·k/15)·VDD and k = 8·l3 + 4·l2 + 2·l1 + l0. A binary tree of transmission gates picks the tap. At the first level l0 selects one tap of each pair, and l1, l2 and l3 select among the pairs, quads and halves, so four gates in series connect the selected tap to an internal bus (level). Each code bit passes through a buffer of three inverters inside the block. A 2-fin inverter loads the port, the second inverter drives the true line of the bit's tree level and the third, driven by the second, drives the complement line. Two hold transmission gates connect the bus to vc and to vcap. When hold is high the ladder is on and both outputs are forced to the selected tap. When hold is low both hold gates and both supply switches are open, so the ladder draws no current.

The ladder is low in resistance because the detector keeps pulling vc through R1 while it is held, and the tap error is that current times the resistance of the ladder, the select tree and the hold gate. The same resistance, with C, sets the settling of vcap. The ladder therefore draws about 290 µA at tt, 230 µA at ss_hot and 380 µA at ff_cold (supply current of an operating point with hold high, outside the benches), which is paid only while hold is high.

| Device | Size | Reason |
|---|---|---|
| ladder unit (Rtap1 to Rtap15) | 64 Ohm | 2.4 kOhm ladder, about 600 Ohm at a middle tap |
| end resistors Rtop, Rbottom | 663 Ohm, 678 Ohm | 11.25 units less the supply switch resistance at tt (57 and 42 Ohm) |
| supply switches Nhead, Nfoot | LVT, 128 fins, l = 21 nm | drop small against the end resistors at every corner |
| tree gates, l0 level | LVT, 96 fins each side, l = 21 nm | about 80 Ohm at mid-rail at tt |
| tree gates, l1 level | LVT, 128 fins each side, l = 21 nm | about 60 Ohm |
| tree gates, l2 level | LVT, 192 fins each side, l = 21 nm | about 40 Ohm |
| tree gates, l3 level | LVT, 256 fins each side, l = 21 nm | about 30 Ohm, about 220 Ohm for the four in series |
| hold gates on vc and vcap | LVT, 32 fins each side, l = 21 nm | on-resistance traded against leakage after release |
| hold buffers | 2 fins, then two stages of 8 fins | light load on the hold port, about 200 fins of gate to drive |
| code input inverters | LVT, 2 fins, l = 42 nm | light load on the code ports, like the hold port |
| code line drivers, l0 | LVT, 24 fins, l = 21 nm | 1536 fins of tree gate on each line |
| code line drivers, l1 | LVT, 16 fins, l = 21 nm | 1024 fins |
| code line drivers, l2 | LVT, 12 fins, l = 21 nm | 768 fins |
| code line drivers, l3 | LVT, 8 fins, l = 21 nm | 512 fins |

The block has 96 transistors. The levels widen toward the root because fewer gates share each code line there. Each code port and the hold port present 4 fins of gate, so the controller's outputs need no buffers of their own. The line drivers are sized for a fanout of about 64, and each drives one line only, so a line at the root carries the same load as one at the taps.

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
| vc_hold_tran | benches/vc_hold_tran.sp | hold_settle_ns for vcap from 0 V to within 1 mV of its final value at code 8, hold_leak_mv for the worst vc drift from 50 to 550 ns after release at codes 0, 8 and 15 with in left open, hold_release_step_mv for the step on vc at release |
| win_comp | benches/win_comp.sp | win_hi_frac and win_lo_frac, the trip points of hi and lo as fractions of VDD from a DC sweep in 0.5 mV steps |

The hold benches put a 1 GOhm shunt on every node (`.options rshunt=1e9`), and vc_hold_tran also sets `chgtol=1e-16`. Both are needed for convergence at ff_cold (see the design notes). The shunt moves vc by less than 0.02 mV in 500 ns.

## Measured figures

Each figure was made by `signoff sim signoff/jinrel.toml BENCH --corner CORNER` for the bench and corner shown, and is a schematic figure. The hold figures are those of the block with its code buffers, and they equal the figures of the unbuffered block to the digits shown except hold_release_step_mv at tt (0.04 before).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| filter_dc_gain_db | −0.0005 | −0.0011 | −0.0002 |
| filter_atten_250_db | 43.9 | 47.1 | 40.1 |
| filter_atten_500_db | 50.0 | 53.1 | 46.1 |
| filter_ripple_500_mv | 1.42 | 0.94 | 2.32 |
| hold_tap_err_mv | 5.30 | 8.41 | 4.62 |
| hold_settle_ns | 97.3 | 150.0 | 59.0 |
| hold_leak_mv | 0.11 | 0.64 | 0.15 |
| hold_release_step_mv | 0.05 | 0.03 | 0.06 |
| win_hi_frac | 0.755 | 0.776 | 0.740 |
| win_lo_frac | 0.253 | 0.257 | 0.248 |

Both comparator thresholds are inside 0.25 and 0.75 ± 0.05 VDD at the three corners. About ±3.5 mV of the tap error comes from the detector current through R1, and the rest is a slope over the codes at ss_hot, where the supply switches are more resistive than the trim assumes. The settling at ss_hot is about 1.5 times the 100 ns aim.

## Design notes

**Ladder span compressed by the supply switches.** With 32-fin supply switches the drops were 59 mV at the top and 43 mV at the bottom at tt, and the taps missed by up to 34 mV with a slope over the codes. The switches were widened to 128 fins and each end resistor was shortened by its switch resistance at tt. The worst error fell to 5.5 mV at tt.

**Operating point fails at ff_cold.** The first vc_hold netlist gave no operating point at ff_cold, with gmin stepping and source stepping both failing. The KLU solver converged at some codes and failed at others. A 1 GOhm shunt on every node (`.options rshunt=1e9`) gave an operating point at every code and corner. The circuit itself was not changed for this, so a parent deck that includes vc_hold may need the same option.

**Time step collapse at the hold edge.** A transient at ss_hot and ff_cold stopped just after hold rose, with a time step of 6e-23 s at the hold inverter's output. That inverter had 2 fins and drove about 200 fins of gate, so two 8-fin buffer stages were added. ss_hot then ran, and ff_cold still stopped at the first inverter. A charge tolerance of 1e-16 (`chgtol=1e-16`) cured it, and so did `trtol=1`. The bench checks that each transient reaches its stop time before it prints a figure.

**High threshold out of range with a plain skewed inverter.** A sweep of ratioed inverters (SLVT or LVT PMOS of 2 to 8 fins against stacks of one to four LVT or RVT NMOS) put the high trip point at best between 0.694 and 0.802 VDD over the corners, among the runs that completed. It rose when hot, most likely because the PMOS ran near its threshold and the NMOS well above it. Some DC sweeps of the longer RVT stacks did not finish at ff_cold, which is a further reason to keep stacks short. Diode-connected devices in series with the weak side fixed both sides, giving 0.740 to 0.776 VDD high and 0.248 to 0.257 VDD low.

**Leakage after release at ss_hot (open).** With the ladder off, the bus floats up to about 0.61 V at ss_hot, so the open hold gates see up to 0.27 V. With the NAND decoder the bus was there within 50 ns of release and vc drifted 1.7 mV in 500 ns (about 55 nA into 16 pF). The select tree adds the junctions of the whole conducting path to the bus, so it rises more slowly (0.37 V at 50 ns and 0.59 V at 550 ns after release at code 0, from a separate transient of the bench circuit), and the bench drift fell to 0.64 mV. The bus still approaches the same voltage, so in lock the leakage through R1 is still a static offset of about 7 mV on vc. A smaller offset would need the bus held near vc after release, or hold gates of lower leakage with more fins to keep the settling. In the transistor loop at ss_hot the current into vc and vcap grows to about 76 nA within 400 ns of the start, and it changes the phase-step response enough that the model, which has no such current, misses the agreement rows at that corner (see the closed-loop reference). At tt and ff_cold the same current stays under 0.1 nA.

**Decoder cost in the loop deck.** The first hold circuit decoded the code with static NAND2 gates (4 code inverters, 8 predecode gates with inverters, 16 select gates with inverters) and switched each tap with its own transmission gate. Its 196 transistors were half the devices of the transistor loop deck, and since the BSIM-CMG evaluation per device sets that deck's run time, the loop deck took about 35 CPU minutes a corner against a 30-minute aim. The decoder and tap gates were replaced by the select tree (30 gates and 4 inverters), which brought the block to 80 transistors. The tree gates were widened so that the four in series have less resistance than the one 32-fin tap gate that they replace, and every hold figure is equal to or better than before at the three corners. A single transient of the tran bench circuit (code 0 at ss_hot) took 26 s of CPU against 60 s for the first circuit.

**Code ports loaded by the tree.** l0 to l3 drove the gates of their tree level directly, 512 to 1536 fins a port, while the hold port saw 4 fins. Each bit now has a buffer of three inverters (16 devices in all, 80 to 96 for the block), sized for its line. In a separate transient at ss_hot with a 1 kOhm source and a 20 ps edge on l0, the true line crossed mid-supply 60 ps after a rising port and 68 ps after a falling one, and the complement line 96 and 108 ps after. The benches drive the codes with DC sources, so their figures do not depend on these buffers.
