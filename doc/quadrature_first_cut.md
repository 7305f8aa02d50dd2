# Quadrature detector pair, first cut

The pair adds a second XOR detector that compares the reference and clk_div, each delayed by a quarter of the reference period (T/4 = 1 ns at 250 MHz). Its output is that of the first detector shifted by half a period of the 500 MHz ripple. When both detectors drive the filter through 2·R1 each, the odd harmonics of 500 MHz cancel on vc, and the mean, with it Kd, stays that of one XOR.

The two delays come from a delay-locked loop. A line of current-starved stages delays the reference, and an XOR of the reference and the line's output drives a charge pump into the line's control capacitor. A full replica of the line, on the same control voltage and with the same load, delays clk_div. The blocks below are a first cut. They are not yet instantiated in jinrel_core, and no row of the specification is signed off with them. The pump has since been redrawn so that the loop locks, and doc/dll.md describes it with the dll bench.

## Blocks

The tables of this page describe the first cut. The pump has since been redrawn with cascodes and a pole on vctl (15 devices, so quad_pd has 117), the line's floors have 4 fins, and with the resistor DAC hold circuit and the pair the core has 371 devices (doc/dll.md, doc/control_blocks.md).

| Block | File | Ports | Devices | Function |
|---|---|---|---|---|
| dll_line | circuits/dll_line.sp | vdd vss vctl vfloor in out | 34 | eight inverters with starved pull-downs, then an output inverter |
| dll_pump | circuits/dll_pump.sp | vdd vss vbn rst_n y vctl vfloor | 9 | bias mirror from the core's vbn, charge pump, reset switch, control capacitor |
| quad_pd (parent) | circuits/quad_pd.sp | vdd vss vbn rst_n ref div y vctl | 111 | two dll_line, two xor_pd (lock detector and second detector), dll_pump, a dummy gate load |

### Delay line

Each stage is an inverter whose pull-down passes through two devices in parallel to vss: the starver, driven by vctl, and the floor device, driven by vfloor. Only the pull-down is starved, so every edge passes four slow falls and four fast rises on its way through the eight stages, and the rising and falling delays match. The line's delay is set by the falling stages, each discharging its own load capacitor through the starver and the floor. The output inverter restores a fast edge for the detectors, and it makes the line inverting. An XOR does not see the inversion when both of its inputs are inverted, which is the case for the second detector.

vctl at vdd gives the shortest delay. Lowering vctl lengthens it until the starvers are off and only the floor current is left. The floor keeps every stage's fall within half a reference period at the slowest corner, so that a line left at its longest delay still passes every edge.

| Device | Size | Reason |
|---|---|---|
| stage pull-up Np1 to Np8 | pmos_lvt, 2 fins, l = 42 nm | fast rise, a small share of the delay |
| stage pull-down Nn1 to Nn8 | nmos_lvt, 2 fins, l = 42 nm | switch, with an on-resistance under the starver's |
| starver Ns1 to Ns8 | nmos_lvt, 2 fins, l = 42 nm | sets the shortest delay |
| floor Nf1 to Nf8 | nmos_lvt, 1 fin, l = 84 nm | mirrors the pump's bias diode, sets the longest delay |
| output inverter | 2 fins each, l = 42 nm | drives two detector inputs |
| stage load Cl1 to Cl8 | 2 fF (×cap_scale) | sets the delay against the starved current |

### Pump and bias

The pump takes its current from a local mirror of the core's cgm_bias. Only one device's gate sits on vbn, so the pump's switching does not kick the comparators' bias. The mirror gives vfloor, the gate level of the line floors and of the pump's down sink.

The line inverts, so the lock detector's output is high for a share 1 − 2d/T of the period at a delay d. y high switches the down sink onto the pump's capacitor, which lowers vctl and with it the starvers' current and lengthens the delay. Equal up and down currents balance at d = T/4 whatever the reference's duty. A delay of 3T/4 balances as well. The line therefore starts from its shortest delay, which must lie below T/4 at every corner, and rst_n low pulls the pump's capacitor, and through it vctl, to vdd to hold it there.

doc/dll.md gives the pump's present sizes and their reasons. The first cut had 1-fin sources of about 1.5 µA behind 1-fin switches and a 1 pF capacitor on vctl.

### Pair

quad_pd wires the blocks. The reference line's output (ref_late) drives the lock detector and the second detector, and the replica's output (div_late) drives the second detector and a dummy gate load of one xor_pd input, so both lines see the same load. The second detector's output y goes to the filter through its own resistor. In the deck below the filter is a copy of loop_filter with R1 split into two resistors of 2·R1, one from each detector to vc.

## Delay range

benches/dll_line.sp was the bench `dll_line` of signoff/dll_draft.toml, a draft configuration outside CI that was retired with the dll bench (commit 14799ca). It drove one line from a 250 MHz reference through two inverters, loaded its output with two xor_pd inputs as in the pair, and took vfloor from cgm_bias through dll_pump held in reset. vctl was a source stepped from 0 to 650 mV and then set to vdd. The delay was the mean of the rising-to-falling and falling-to-rising delays at the second reference cycle, which is the delay that the lock detector holds at T/4.

The figures below come from `signoff sim signoff/dll_draft.toml dll_line --corner C` on commit a877876 (schematic). The line and the bias diode are unchanged since. The dll bench prints the shortest delay again as dll.reset_delay_ps. The vctl for 1 ns is interpolated linearly between the two points around it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| shortest delay, vctl = vdd (ps) | 303 | 510 | 180 |
| longest delay, vctl = 0, floor only (ps) | 2640 | 2701 | 2318 |
| vctl for 1 ns (mV) | 311 | 329 | 296 |
| slope near 1 ns (ns/V) | 8.5 | 6.6 | 17.0 |
| rise minus fall delay at the sweep point nearest 1 ns (ps) | 24 | 29 | 14 |
| vfloor (mV) | 330 | 339 | 324 |

1 ns lies inside the range at all three corners. The shortest delay stays under T/4 by 490 ps at ss_hot, and the longest exceeds it by a factor of 2.3 at ff_cold. Below about 200 mV the starvers are off and the floor alone sets the delay, which then lies between 2.32 and 2.70 ns at every corner.

## DLL from reset

With the first cut's pump the loop had not locked after 480 ns at tt and ss_hot (benches/dll_lock.sp of the same draft configuration, commit 851311d). The redrawn pump and the dll bench that runs the loop from reset at every corner and crossing are in doc/dll.md.

## Device count and deck time

The pair adds 111 devices to the core's 296 (37.5 %): two lines of 34, two xor_pd of 16, the pump's 9 and the dummy load's 2. The architecture estimated 60 to 100.

The first cut of benches/pair_budget.py took a recorded loop deck, wrote two copies of it into a run folder with the stop moved to 40 ns, and ran them side by side, one ngspice thread each. The first copy was the deck as it was. The second replaced jinrel_core with a copy that adds quad_pd beside xpd, driven by the core's ref and clk_div and biased from its vbn, with rst_n high and vctl preset. Both detectors then reach vc through 2·R1 each. The copy carried the first cut's pump, and the present pump has the same 9 transistors with larger switches and sources. The recorded deck is the phase-step deck of the loop bench at ss_hot (`signoff sim signoff/jinrel.toml loop --corner ss_hot`, band 5, circuits unchanged since). It was copied from /work/cmp_runs/merged_loop_ss_hot/spec/loop/ss_hot. With the pair in the core, the script now takes two recorded loop-bench folders, one of a core with one detector and one with the pair, and runs their phase-step decks side by side (doc/cpu.md).

The run was `python3 benches/pair_budget.py /work/cmp_runs/merged_loop_ss_hot/spec/loop/ss_hot build/pair_budget --vctl 0.329` on commit a877876 of the draft, with the machine otherwise idle (schematic). vctl was preset at the ss_hot point for 1 ns.

| Figure (ngspice rusage) | One detector | With the pair | Ratio |
|---|---|---|---|
| analysis time (s) | 65.7 | 98.7 | 1.50 |
| Newton iterations | 52725 | 52818 | 1.002 |
| time points | 16105 | 16105 | 1.00 |
| circuit equations | 803 | 1080 | 1.34 |

The analysis time grows by 50 %, more than the device count. The iterations hardly change, so the extra time is device evaluation and the larger matrix. The lines switch on every edge of both clocks, and their starved nodes move slowly through the whole cycle. The reference of this deck starts at 11.9 ns, so for the first 12 ns the lines do not switch and the lock detector sits high and pulls vctl down. vctl fell from 329 to 316 mV over the run. At its end the reference line delayed by 1072 ps and the replica by 1076 ps.

The architecture took 29 % for 96 devices at tt. If a whole deck scales by the ratio measured here, the recorded ss_hot decks, 930 s (phase step) and 642 s (frequency step) of analysis, grow to about 23 and 16 minutes, under the 30-minute limit a deck, and the loop bench's transistor decks add about half of their time at every corner. The CI budget must be redone from this ratio. A 40 ns run holds the oscillator's start and only seven reference cycles, so the ratio over a whole deck can differ.

## Not done

- jinrel_core and loop_filter were unchanged in this first cut, and the split R1 and quad_pd's instance existed only in the timed deck. The core now holds both (doc/loop.md).
- The switch that lets the first detector drive both resistors until the DLL has locked is not drawn.
- rst_n is a port only. The controller does not yet assert it at calibration start, on ref_absent or on out-of-range, and no logic case covers a late or lost reference.
- The depth of the ripple cancellation on vc has not been measured.
- The line's noise and supply sensitivity are not in any run, and the jitter estimate does not include the line. Its mismatch is in doc/dll.md.
- The delay sweep ran at tt, ss_hot and ff_cold only, and the deck was timed at ss_hot only, over 40 ns.
- No row of the specification is signed off with the pair.
