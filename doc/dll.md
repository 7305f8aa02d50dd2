# Delay-locked loop of the quadrature pair

The quadrature pair needs the reference delayed by a quarter of the reference period (T/4 = 1 ns at 250 MHz) into the second XOR, whose other input is div_q. The quarter itself comes from the oscillator: the retimer (circuits/retimer.sp) gives div_i, the divided clock retimed by a flop on q, and div_q, div_i delayed by N/4 oscillator periods, which is exactly T/4 in lock. The delay-locked loop copies that quarter onto the reference. A ruler line on div_i is locked to div_q by a phase-frequency detector and its pump, and the reference line, a copy of the ruler on the same control voltage vctl and with the same load, delays the reference. The first XOR (ref against div_i) is xpd in jinrel_core and stays outside the pair. The sections from Lines to Design failures met describe the first attempt, and Second attempt gives the input buffers and the replayed lock deck that were added to it.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| vbn | input | cgm_bias's nmos bias, one 1-fin gate |
| rst_n | input | low holds vctl at vdd, the lines' shortest delay |
| ref | input | reference, into the reference line |
| div_i, div_q | input | the retimer's outputs, div_i into the ruler, div_q into the detector and the second XOR |
| y | output | the second XOR's output |
| vctl | output | the lines' control voltage |

| Block | File | Devices | Content |
|---|---|---|---|
| dll_line | circuits/dll_line.sp | 36 | eight current-starved stages and two output inverters |
| dll_pfd | circuits/dll_pfd.sp | 44 | a rising-edge and a falling-edge detector with their resets and output inverters |
| dll_pump | circuits/dll_pump.sp | 28 | local bias, two steered pumps, the replica amplifier, reset switch, loop capacitors |
| xor_pd | circuits/xor_pd.sp | 16 | the second XOR |
| quad_pd | circuits/quad_pd.sp | 164 | two dll_line, dll_pfd, dll_pump, xor_pd and 4 devices of dummy load |

quad_pd had 117 devices with the XOR lock detector. The new pair adds 47 devices to every transistor loop deck, on top of the retimer's 80 in the core (benches/pair_budget.py's count, 498 devices in jinrel_core).

## Lines

The stages are those of the earlier line: eight inverters whose pull-downs are starved by vctl, each with a floor device on vfloor. A second output inverter of 4 fins makes the count of inversions even (ten), so the ruler's output edge has the sense of its input edge. With an odd count the detector would lock the ruler at its shortest delay or at 3T/4. The second inverter also gives the detector and the XOR a sharp edge, because their inputs trip away from mid-supply. The shortest delay, at vctl = vdd, lies under T/4 at every corner, and the longest, at vctl = 0 with the floors alone, lies under T + T/4 (about 2.6 ns at tt), so the detector can neither start past the quarter nor lock a period late. Each line output carries one input of each detector, the other detector's as a dummy inverter with its output free.

## Detector

The lines' rising and falling delays differ by 25 to 40 ps near 1 ns, and by different amounts at every corner, while the second XOR sees both edges. A detector of rising edges alone would lock the rising delay to the quarter and leave the mean delay 12 to 20 ps off. dll_pfd therefore holds two detectors, one on the rising edges of div_q and the ruler and one on their falling edges, each driving a pump of its own into the same capacitor, so the loop locks the mean of the two delays.

Each detector half is a precharged stage in the style of div2's flops: the input edge discharges (or, in the falling-edge detector, charges) the output node through a two-device stack, and the reset clears the precharge node, which ends the pulse. The reset of the rising-edge detector is a nor of its two low-going outputs, and that of the falling-edge detector a nand of its two high-going outputs, with no delay beyond the gates themselves. The pulses that both halves give at zero phase error lasted 31 ps at ff_cold, 43 ps at tt and 48 ps at ss_cold and reached 0.63 to 0.69 V at ss_cold (scratch deck of dll_pfd alone, driven by bench inverters, on the detector of commit fa1ae55, which had keepers on the precharge nodes as well, schematic, not kept), long enough for the 4-fin switches to turn fully on, so no delay is added. Weak keepers hold the four outputs between pulses. The precharge nodes float for up to half a period.

## Pump

Each of the two pumps has an up source and a down source of about 10 µA that run all the time. Their switches steer each current either to vpump, the integrating node, or to vidle. The down sources' bias is trimmed by an amplifier (a 5-device OTA with an slvt input pair) until vidle rests at vpump. The idle sources are then a replica of the steered ones at the same drain voltages, so up and down currents match where the loop locks whatever the sources' headroom, and a source's drain does not move when it is steered, so no charge is shared at a switch. The amplifier injects its correction into the down diode, which keeps bn a fast node and leaves vidle with its 0.1 pF as the loop's one slow pole. The up switches are transmission gates, because vpump starts at vdd after a reset, and the down switches are slvt nmos, which pass the locked levels of 0.2 to 0.37 V.

| Device | Size | Reason |
|---|---|---|
| Nb1 | nmos_slvt, 1 fin, l = 42 nm | a quarter of the cgm_bias current, the only gate on vbn |
| Nb2, Nb4 | 1 fin, l = 84 nm | up and down diodes, at the sources' current density |
| Nb3, Nb5 | pmos_lvt, 1 fin, l = 84 nm | copies of the bias into the down diode and the floor diode |
| Nb6 | nmos_lvt, 8 fins, l = 84 nm | floor diode (vfloor), as before, so the lines' range is unchanged |
| Nu1s, Nu2s, Nd1s, Nd2s | 4 fins, l = 84 nm | sources, four times the diode current |
| switches | slvt, 4 fins, l = 42 nm | drop under 20 mV at 10 µA; the up ones with a pmos in parallel |
| Na1 to Na5 | 2 to 4 fins | replica amplifier, tail at half the diode current |
| Nrst | pmos_lvt, 4 fins, l = 42 nm | holds vpump at vdd while rst_n is low |
| Cctl | 0.4 pF (×cap_scale) | integrating capacitor |
| Rf, Cf | 10 kΩ (×res_scale), 0.15 pF (×cap_scale) | a pole near 150 MHz on vctl that takes the lines' gate kicks |
| Cidle | 0.1 pF (×cap_scale) | holds vidle while only one side steers |

In lock both detectors give pulses of about the reset width on both outputs, so each source conducts into vpump for about twice the reset time a cycle. The loop is of first order. Each cycle the two pulses move the delay by 2·I·K·e/C for an error e, where K is the lines' slope near 1 ns (6.6 to 17 ns/V over the corners) and C = 0.55 pF, a share of 0.16 to 0.40 of the error a cycle at 10 µA, and a time constant of 10 to 25 ns (hand estimates from the line sweep, not simulated).

## Testbench

benches/dll.py is the bench `dll` of signoff/dll.toml, which signoff/jinrel.toml includes for the three corners and signoff/crossings.toml for the four crossings. Its cells are cgm_bias, xor_pd, dll_line, dll_pfd, dll_pump, div345, div2 and the retimer, and circuits/quad_pd.sp is included. The decks run trap with rshunt = 1e10 and a largest step of 3 ps, the retime bench's settings, and a run that stops on "Timestep too small" is repeated at 1.5 and then 0.75 ps.

A 2 GHz clock (N = 8) reaches q and qb through two kit inverters each (INVx1 and INVx2 of the ASAP7 library), and div345 (s0 high, s1 low) and div2 divide q into the retimer's div input, so div_i and div_q come from the retimer at its own delays. The reference is a 250 MHz pulse through two bench inverters, 45° after div_i. Every supply ramps from 0 V in 20 ps, because the operating points of the detector's and the flops' keepers fail at −40 °C. vbn is cgm_bias's level from its own operating point.

A first run of 16 ns with both pairs held in reset gives the times of div_i's and div_q's rising edges. The lock run then holds two copies of quad_pd on the same retimer and reference, each on its own supply, and releases one 100 ps before and the other 100 ps after the first rising edge of div_q past 20 ns. rst_n needs about 15 ns to lift vctl from 0 V after the ramp, so no release comes earlier. The run lasts 60 reference cycles after the later release. For every cycle k the delay d_k of a line is the mean of its rising and falling delays, each from an input edge at VDD/2 to the next output edge of the same sense.

| Figure | Definition |
|---|---|
| dll.delay_err_ps | largest \|d_k − T/4\| of the reference line over the last 32 cycles, the worse of the two releases |
| dll.lock_ns | the first cycle's start after which every \|d_k − T/4\| stays within 10 ps to the end, from the release, the later of the two |
| dll.pfd_offset_ps | ruler output minus div_q over the last 32 cycles, mean of the rising- and falling-edge offsets, the release of larger magnitude |
| dll.quarter_ps | div_q minus div_i, the retimer's quarter, mean of both edges over the same window |
| dll.ruler_ps, dll.delay_ps | mean delay of the ruler and of the reference line over the same window |
| dll.lines_diff_ps | reference line minus ruler, the cycle of largest magnitude, sign kept |
| dll.reset_delay_ps | the reference line's delay in the last whole cycle before the release |
| dll.vctl_v | mean vctl over the last 32 cycles |
| dll.ripple_mv | peak-to-peak of vctl over the last 32 cycles, the worse release |
| dll.power_uw | mean power of one pair's supply over the last 32 cycles, the worse release |

delay_err_ps = |ref line − T/4| = |quarter + pfd_offset + (reference line minus ruler) − T/4|, so the retimer's own quarter error enters the row. Without 32 confirming cycles after the lock point the bench says why and prints no lock time, so signoff fails the lock row as not measured. A failed simulation or a figure that cannot be measured ends the bench with exit code 1. The measurement code is in benches/dll.py and benches/dll_measure.py, tested in tests/test_dll_bench.py and tests/test_dll_measure.py.

benches/dll_mismatch.py (bench `dll_mismatch`) runs as before on the new lines: the reference line and the ruler, each output loaded by one XOR input and one detector input, on a held vctl and vfloor, 30 seeds of delvtrand at 20 mV/√nfin on all 72 devices of the two lines. Its figure is now the reference line minus the ruler. vfloor comes from an operating point of cgm_bias and dll_pump with every source steered to vidle.

## Results

The runs below are on commit ae3cfe5 (circuits, bench and configuration; later commits change documents and the model bench's reading of the run only), `signoff sim signoff/jinrel.toml dll --corner C --out build/dll_C` (schematic). The CPU time is that of /usr/bin/time around signoff sim, with two other runs of this bench and other work sharing the machine.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dll.delay_err_ps | 19.758 | 25.333 | 20.088 |
| dll.lock_ns | not locked within 10 ps | not locked within 10 ps | not locked within 10 ps |
| dll.pfd_offset_ps | +12.484 | +19.528 | +9.808 |
| dll.quarter_ps | 1003.926 | 1005.437 | 1002.994 |
| dll.ruler_ps | 1016.410 | 1024.965 | 1012.802 |
| dll.delay_ps | 1019.757 | 1025.074 | 1020.087 |
| dll.lines_diff_ps | +3.348 | +0.486 | +7.287 |
| dll.reset_delay_ps | 309.846 | 519.613 | 184.846 |
| dll.vctl_v | 0.3060 | 0.3216 | 0.2934 |
| dll.ripple_mv | 0.367 | 1.007 | 0.536 |
| dll.power_uw | 34.127 | 33.706 | 36.835 |
| vfloor (V) | 0.2671 | 0.2538 | 0.2750 |
| CPU, user + sys (s) | 813.8 | 839.2 | 1448.2 |
| steps stalled at 3 ps and run at 1.5 ps | none | none | timing and lock decks |

Both releases, 100 ps before and 100 ps after the div_q edge, gave the same figures to 0.02 ps, so the ruler locks at the quarter from either side and not at its shortest delay or a period late. The loop settles and stays: the reference line's delay at tt rose from 310 ps to 1017 ps within about 65 ns of the release and stayed at 1019.8 ps, and at ss_hot to 1016 ps within about 105 ns and then to 1025.1 ps (delays read every second cycle from the runs' data). The rows miss because the locked point is late. The retimer's quarter is 3.0 to 5.4 ps over T/4, and the detector adds +9.8 to +19.5 ps. The detector's inputs trip away from mid-supply (the rising-edge halves at an nmos threshold, the falling-edge halves at a pmos threshold), so an input with slower edges is seen early. div_q comes from the retimer's output inverter with slower edges than the ruler's 4-fin output inverter, and the loop delays the ruler until the two trip together. At ff_cold the reference line also delays 7.3 ps more than the ruler. The scratch lock runs with div_q from bench inverters gave −4.1 to +7.1 ps. A matched buffer on div_q at the detector, with its twin on div_i ahead of the ruler so that their delays cancel, was not tried.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| dll_delay_error | 10 ps | 19.758 ps, missed | 25.333 ps, missed | 20.088 ps, missed |
| dll_lock_time | 1024 ns | not measured (no lock within 10 ps) | not measured | not measured |

The model takes from this run, through corner.line_figures, the reference line's delay at reset (dll_min_delay), its locked delay (dll_ref_delay), the ruler's locked delay in place of the divided clock's quarter (dll_div_delay), and the time constant of the reference line's approach (dll_tau). Read from the tt run's data (script outside the project, not a model bench run) they are 309.85 ps, 1019.76 ps, 1016.41 ps and 15.16 ns, the line entering 10 ps of its locked delay 64.6 ns after the release. At ss_hot the same reading stops, because the line enters 10 ps of its locked delay fewer than 32 cycles before the end of the run, which the model's reading needs, so the model bench would stop there as well until the run is longer. The retimer's own delay is measured by the retime bench. `signoff sim signoff/jinrel.toml model --corner tt` was not run.

tests/faults/dll_pump_swapped.patch now swaps the pump's up and down inputs in the .subckt line of circuits/dll_pump.sp, and tests/test_dll_bench.py checks that it applies to a copy and swaps them. Its run on a patched copy of ae3cfe5 at tt (`signoff sim signoff/jinrel.toml dll --corner tt` in /tmp/jh/faultcopy) was stopped unfinished, its lock deck having stalled at 3 ps and restarted at 1.5 ps, so the fault has no figure on this design. Of the crossings only ss_cold ran (`signoff sim signoff/crossings.toml dll --corner ss_cold --out build/dll_ss_cold` on ae3cfe5, 873.3 s of CPU): dll.delay_err_ps = 61.640 (59.943 released before the div_q edge), no lock, the line still approaching its locked point in the last 32 cycles (mean 1012.616 ps, 20.2 ps off T/4 in the last cycle, ripple 9.343 mV from vctl's slope), dll.pfd_offset_ps = +8.300, dll.quarter_ps = 1004.022, dll.lines_diff_ps = +2.381, dll.reset_delay_ps = 433.903, vctl 0.3615 V, 22.460 µW. ff_hot, ss_hot_rc_low and ff_cold_rc_high were not run on this design.

`signoff sim signoff/jinrel.toml dll_mismatch --corner tt --out build/mismatch_tt` on ae3cfe5 held vctl at 0.3081 V (line delay 999.440 ps) and vfloor at 0.2671 V, and gave a mean of +26.861 ps and a sigma of 92.480 ps over seeds 1 to 30 for the reference line minus the ruler, dll_mismatch.mismatch_ps = 304.302 ps against 20 ps (146.8 s of CPU). The lines' stages are unchanged, so the row misses as before.

## Design failures met

The notes below are of this design. Scratch decks were not kept.

**Lines whose rising and falling delays differ.** The first version of the line made its inversions even with an input inverter. Near 1 ns its rising delay was 20 to 40 ps shorter than its falling delay at ss_hot (scratch sweep of one line on held vctl, schematic), and a detector of rising edges alone would have left the mean delay, which the second XOR sees, 10 to 20 ps off. The difference moves with vctl and the corner, so no trim holds it. The detector now compares both edges, and the extra inversion became a second output inverter that sharpens the edge into the detectors.

**No operating point of the detector.** The precharged halves leave nodes that only leakage defines between pulses, and the leakage drove the reset loop round, so gmin and source stepping failed at every corner. Weak keepers on every dynamic node gave an operating point at tt, ss_hot and ff_hot, but not at −40 °C, with or without a .nodeset or rshunt of 1 GΩ. Every supply of the lock decks now ramps from 0 V, as in the retime bench, so the run starts from a trivial operating point. A deck that solves an operating point of the pair at −40 °C will meet the same failure (the loop decks start under uic from presets).

**Keepers that raced the input edge.** The keepers on the precharge nodes were gated by the input and the output, and at an input edge both gates call for the keeper before the output has moved. With div_q from the retimer, whose edges are slower than the bench inverters', the keeper on the falling-edge detector's div_q side won: up2 rose to 0.36 V only, the detector never reset, dn2 stayed high, and both pairs ran to their longest delay at tt and ss_hot (runs of commit 2ae9d14, `signoff sim signoff/jinrel.toml dll --corner tt` into build/dll_tt, which stopped on "an edge lies 1.612e-09 s from the nearest reference edge"). The precharge keepers were taken out (commit ae3cfe5), and a 40 ns deck of the same run then showed every detector output pulsing each cycle. The ramped start covers the operating point that they were added for.

**Up and down currents apart.** With the down sources mirrored from a diode of their own and nmos switches on the up sources, the up current at vpump = 0.30 V was 0.68 of the down current at ss_hot, and the ruler locked 13.3 ps late against div_q (scratch lock run with div_i and div_q from sources). The replica amplifier that trims the down sources until vidle rests at vpump brought the offset to +4.9 ps at ss_hot and +7.1 ps at ss_cold in the same decks.

**Up switches shut at a high vpump.** With nmos switches alone, the up sources could not pass vpump above about 0.5 V, which it starts from after a reset, and the tt lock run stayed at vctl = 0.52 V with the ruler at 344 ps. The up switches are now transmission gates.

**Release before the reset had acted.** With the supplies ramped from 0 V, the first bench released the pairs at 6.5 ns, while rst_n was still lifting vctl (0.2 V at the release). The releases now come after 20 ns, with vctl at vdd. That run also ran to the longest delay, which the keepers' race above explains.

**Stalled steps and CPU time.** The lock decks with the 2 GHz clock through kit cells stall trap ("timestep too small" at the kit inverter's inner node) at 5 ps and sometimes at 3 ps, and gear stalls the same way at 10 ps. A 30 ns deck took 54 s of CPU at 3 ps, against about 0.25 s a nanosecond for the earlier lock run, because the clock, the retimer and the pair switch at every oscillator edge. Both releases therefore share one deck.

## Second attempt

The second attempt keeps the lines, the detector and the pump of the first and changes what reaches them. div_i and div_q each pass a buffer before the ruler and the detector, and the loads on the retimer's two outputs are made equal. The lock deck replays the retimer's outputs instead of simulating the clock, the dividers and the retimer for the whole run. The second XOR still takes div_q as it leaves the retimer, and the reference line still takes ref, so the row's quantity (reference line delay against T/4) is unchanged.

### Input buffers

The buffer on div_q (div_qb) drives the detector's ref input, and its twin on div_i (div_ib) drives the ruler. Each is a copy of the line's output stage, a 2-fin inverter into a 4-fin inverter, so the detector compares the ruler's output edge with an edge from the same cells, and the two buffers' delays cancel in the lock point. The ruler's path has twelve inversions and the reference line ten, and both lines keep their own ten.

| Device | Size | Reason |
|---|---|---|
| Nbi1p, Nbi1n, Nbq1p, Nbq1n | lvt, 2 fins, l = 42 nm | the line's s9 inverter |
| Nbi2p, Nbi2n, Nbq2p, Nbq2n | lvt, 4 fins, l = 42 nm | the line's output inverter |
| Nip, Nin | 2 and 4 fins | on div_i, the gates of the second XOR's b input that div_q carries |
| Nqp, Nqn | 2 and 4 fins | on div_qb, the dummy XOR input that the ruler's output carries |
| Nlip, Nlin | 1 and 2 fins | on div_ib beside the line's input stage, sized so that the two buffers' delays agree |

The pair gains 14 devices, 178 in quad_pd and 512 in jinrel_core (benches/pair_budget.py's device_counts on commit 265c238). The dummy on div_ib was sized in a scratch deck of quad_pd on a held vctl (0.306, 0.3216 and 0.2934 V at tt, ss_hot and ff_cold), with div_i and div_q from bench inverters. Its first size, the 3 and 5 fins that would bring div_ib to the fin count of div_qb, left div_ib 1.4 ps slower, because the line's starved input stage loads more than its fins suggest. With 1 and 2 fins the buffers agreed within 0.1 ps at the three corners (scratch deck, schematic, not kept).

In the first attempt div_q carried the detector's input and the second XOR's b input (5 and 7 fins) and div_i the ruler's input stage alone (2 and 2 fins). div_q's edges were then slower (40 ps against 22 ps rising, 20 to 80 %, in the tt timing run of 070dc48), and the retimer's quarter read 3.0 to 5.4 ps over T/4. Both outputs now carry a buffer's input and the second XOR's gates, real on div_q and a dummy on div_i.

The lines' output loads were checked in the same scratch deck with the reference driven through a copy of the ruler's input buffer. The reference line then delayed 0.3 ps more than the ruler at tt, so the two outputs' fins and wire loads match, and the first attempt's difference of up to 7.3 ps came mostly from the ruler's slow input edge from the retimer. In lock the difference is still 3.3 to 6.6 ps (Results). The dummies are inverters whose outputs swing fully, while the second XOR's and the detector's inputs load by the state of their other inputs, so the real gates and the dummies differ at the bench's lock phase.

### Lock deck

The timing run (20 ns) holds the clock, the kit inverters, div345, div2 and the retimer, with both pairs held in reset on div_i and div_q, so that the retimer sees the pair's own input load. From it the bench takes the last whole period that opens T/8 after a falling edge of div_q, where both clocks are low as at the start of the lock deck. Every edge of that period must lie within 0.1 ps of one period after the same edge of the period before, or the bench stops. The samples are thinned to those needed to follow the waveform within 0.5 mV, and the lock deck drives div_i and div_q with them as periodic sources (`pwl(...) r=0 td=...`) at the recorded phase. The clock, the kit cells, the dividers and the retimer are not in the lock deck, and the retimer's quarter there is the one measured in the timing run. `python3 benches/dll.py --full-deck` runs the lock deck with them instead.

The replayed deck leaves out the following:

- the pair's load on div_i and div_q as the loop moves, since the load was recorded with both pairs in reset and the reference line at its shortest delay (the second XOR's input load on div_q depends on ref_late's level at div_q's edges)
- coupling from the pairs' switching back into the retimer and any change of the retimer's output over the run
- the kit inverters' and the flops' supply current, which the bench supply carries and no figure reads

Two figures are read differently from the first attempt. dll.ruler_ps is the ruler's delay from div_ib, and dll.pfd_offset_ps is the ruler's output minus div_qb. The new figure dll.buffers_diff_ps is div_qb's delay from div_q minus div_ib's from div_i, mean of both edges over the last 32 cycles, the release of larger magnitude. The reference line's error is then quarter + buffers_diff + pfd_offset + (reference line minus ruler) − T/4. The run now lasts 80 reference cycles after the later release, because at ss_hot the delay settled within 10 ps 31 cycles before the end of a 60-cycle run (Design failures met). The replay's code is recorded_period and replay_sources in benches/dll.py, and period_window and thin in benches/dll_measure.py, tested in tests/test_dll_bench.py and tests/test_dll_measure.py.

The full and the replayed deck at tt, both on commit 265c238:

| Figure | Full deck | Replayed | Difference |
|---|---|---|---|
| dll.delay_err_ps | 0.975 | 0.703 | 0.27 |
| dll.delay_ps | 999.026 | 999.30 | 0.27 |
| dll.quarter_ps | 997.119 | 997.39 | 0.27 |
| dll.pfd_offset_ps | −2.694 | −2.794 | 0.10 |
| dll.buffers_diff_ps | −0.131 | −0.139 | 0.01 |
| dll.lines_diff_ps | +4.732 | +4.848 | 0.12 |
| dll.ruler_ps | 994.294 | 994.46 | 0.17 |
| dll.reset_delay_ps | 309.869 | 309.84 | 0.03 |
| dll.lock_ns | 71.44 | 67.64 | one cycle |
| dll.vctl_v | 0.3079 | 0.3079 | under 0.1 mV |
| dll.ripple_mv | 0.477 | 0.483 | 0.006 |
| dll.power_uw | 34.702 | 34.706 | 0.01 % |
| CPU, user + sys (s) | 964.2 | 826.4 | 14 % |

Every delay figure agrees within 0.3 ps, and the lock time within one reference cycle (the full deck's release after the div_q edge entered the window one cycle later). The saving is small. A 50 ns part of the replayed deck at tt took 26 469 time points, more than one every 2 ps against the 3 ps largest step, at 3.75 ms each (ngspice's rusage, scratch run, not kept), so the two pairs' own switching and not the 2 GHz parts set the cost. Larger steps do not help: the same 50 ns at a largest step of 6 and 10 ps stopped on "timestep too small" at the bench inverter's node rsn after 0.80 and 0.11 ns (scratch runs, not kept). The full deck's figures are from `python3 benches/dll.py --full-deck`, run with the header, cell netlist and ngspice start-up file of the replayed tt run in the signoff environment variables and SIGNOFF_DIR in build/dll_tt_full/run.

### Results

The runs below are on commit 265c238 (later commits change this document and comments in circuits/quad_pd.sp only), `signoff sim signoff/jinrel.toml dll --corner C --out build/dll_C` for tt, ss_hot and ff_cold and `signoff sim signoff/crossings.toml dll --corner ss_cold --out build/dll_ss_cold` (schematic figures). The CPU time is that of /usr/bin/time around signoff sim, with up to three of these runs sharing the machine.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| dll.delay_err_ps | 0.703 | 0.767 | 1.708 | 0.685 |
| dll.lock_ns | 67.64 | 111.64 | 43.63 | 135.64 |
| dll.quarter_ps | 997.39 | 997.19 | 997.58 | 998.84 |
| dll.buffers_diff_ps | −0.139 | +0.192 | −0.239 | −1.152 |
| dll.pfd_offset_ps | −2.794 | −0.468 | −2.233 | −1.667 |
| dll.lines_diff_ps | +4.848 | +3.857 | +6.596 | +3.321 |
| dll.ruler_ps | 994.46 | 996.91 | 995.11 | 996.02 |
| dll.delay_ps | 999.30 | 1000.8 | 1001.7 | 999.33 |
| dll.reset_delay_ps | 309.84 | 523.48 | 184.83 | 434.03 |
| dll.vctl_v | 0.3079 | 0.3253 | 0.2947 | 0.3628 |
| dll.ripple_mv | 0.483 | 0.335 | 0.704 | 0.228 |
| dll.power_uw | 34.706 | 34.196 | 37.564 | 22.895 |
| CPU, user + sys (s) | 826.4 | 839.7 | 1326.8 | 804.8 |
| steps stalled at 3 ps and run at 1.5 ps | none | none | lock deck | none |

| Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| dll_delay_error | 10 ps | 0.703 ps, met | 0.767 ps, met | 1.708 ps, met | 0.685 ps, met |
| dll_lock_time | 1024 ns | 67.64 ns, met | 111.64 ns, met | 43.63 ns, met | 135.64 ns, met |

Both releases gave the same delay error within 0.001 ps at every corner. The last 32 cycles of the reference line's delay lie within 0.03 ps of each other at every corner, so the row reads a settled loop. The error is small partly because two terms of opposite sign cancel: the retimer's quarter is 1.2 to 2.8 ps under T/4 and the reference line delays 3.3 to 6.6 ps more than the ruler. The detector's offset of −0.5 to −2.8 ps is the mean of a rising-edge offset of +8 to +17 ps and a falling-edge offset of −13 to −20 ps, because the ruler's rising and falling delays differ.

The planted fault tests/faults/dll_pump_swapped.patch was applied to an export of commit 265c238 in /tmp/dll2_fault and run there at tt (`signoff sim signoff/jinrel.toml dll --corner tt --out build/dll_fault_tt`, 1223.0 s of CPU, its lock deck stalled at 3 ps and run at 1.5 ps). The loop drove the lines to their shortest delay and held them there: dll.delay_err_ps = 689.781, the reference line at 310.22 ps against 308.96 ps in reset, vctl 0.6839 V, the detector's offset −689.17 ps and no lock time, so the fault fails dll_delay_error and leaves dll_lock_time unmeasured. It ran at tt only.

ff_hot, ss_hot_rc_low and ff_cold_rc_high were not run. dll_mismatch was not rerun, since the lines are unchanged, and it misses as before (304.3 ps at tt on ae3cfe5). The model bench and the loop benches, which take the DLL's figures from this bench's lock run, were not run.

### Design failures met

**Unequal loads on the retimer's outputs.** The first attempt loaded div_q with the detector and the second XOR and div_i with the ruler's input alone, so the retimer's quarter came out 3.0 to 5.4 ps long. Both outputs now carry a buffer input and the second XOR's gates.

**A dummy sized by its fins.** The dummy beside the ruler's input stage, sized to the fins of div_qb's load, left the div_i buffer 1.4 ps slower than the div_q buffer at tt. It was cut to 1 and 2 fins, which matched the buffers within 0.1 ps at tt, ss_hot and ff_cold in the held scratch deck, and within 1.2 ps in the lock runs.

**Dummy gates that do not see the real gates' state.** The inverter dummies on div_i and on the ruler's output load by their full output swing, while the second XOR's inputs load by the level of the other input at the edge. At the bench's 45° the quarter comes out 1.2 to 2.8 ps short and the reference line 3.3 to 6.6 ps long, and the two partly cancel. A copy of xor_pd on div_i with ref on its other input would see the second XOR's own state at any lock phase, but it was not tried, and the lines' difference needs an equal answer on the ruler's output.

**Confirmation one cycle short.** With 60 cycles after the later release, the ss_hot run (commit ddd2f4d, `signoff sim signoff/jinrel.toml dll --corner ss_hot`, 588.1 s of CPU) settled within 10 ps at 111.6 ns with 31 confirming cycles, one short of the 32 that the row needs, and its last 32 cycles still held the approach (dll.delay_err_ps = 7.387). The run now lasts 80 cycles, and the same corner confirms at 111.64 ns with 0.767 ps. At tt the 60-cycle run on commit c2637c1 (ddd2f4d adds tests only) gave 0.703 ps and 67.64 ns in 572.3 s of CPU, as the 80-cycle run does.

**Stalled steps without the 2 GHz parts.** The replayed lock deck at ff_cold stopped on "timestep too small" at 3 ps and ran at 1.5 ps, as the full deck did in the first attempt, so the stall is not the kit inverters' alone. It cost 1326.8 s of CPU there.

## Earlier design, XOR lock detector

The sections below describe the DLL that this design replaced, whose reference line was held at T/4 by an XOR of the reference and the line's output and whose replica delayed clk_div. They are kept as the record of its runs.

The quadrature pair delays the reference and clk_div by a quarter of the reference period (T/4 = 1 ns at 250 MHz). A delay-locked loop sets that delay. The reference line, eight current-starved stages and an output inverter (circuits/dll_line.sp), delays the reference, and the lock detector, an xor_pd of the reference and the line's output, drives the charge pump of circuits/dll_pump.sp. The pump sets the starvers' gate voltage vctl for the reference line and for a replica of it on clk_div. circuits/quad_pd.sp wires the blocks, and its ports (vdd vss vbn rst_n ref div y vctl) are unchanged from the first cut (doc/quadrature_first_cut.md).

The line inverts, so the lock detector's output y is high for a share 1 − 2d/T of the period at a delay d. y high switches the down sink onto the pump's capacitor, which lowers vctl and lengthens the delay, and y low switches the up source. Equal up and down currents balance at d = T/4, whatever the reference's duty. A delay of 3T/4 balances as well, so the line starts from its shortest delay, which lies under T/4 at every corner and crossing, and rst_n low pulls the pump's capacitor to vdd to hold it there. Only the pull-downs are starved, and each stage also has a floor device on vfloor from the pump's bias diode, so a line at its longest delay still passes every edge. The floors have 4 fins on an 8-fin diode, which gives them the same current as the first attempt's 1 fin on a 2-fin diode.

### Pump and control node

The pump carries about 5 µA each way. Its switches sit on the rails, and a cascode between each source and the pump's capacitor (vpump) holds the source's drain while vctl moves over its locked range. The first attempt had no cascodes, and its up over down ratio moved by 16 to 71 % between a vctl of 0.2 and 0.4 V (table below). The bias diodes and the sources are four times as wide as before, so the sources run at a lower overdrive and leave more of the supply to the cascodes. Two weak diodes set the cascodes' gates (vcn, vcp). Between vpump and the lines' control node (vctl) a series resistor and a second capacitor form a pole that cuts the 500 MHz triangle which the pump leaves on vpump.

| Device | Size | Reason |
|---|---|---|
| Nb1 | nmos_slvt, 1 fin, l = 42 nm | a quarter of the cgm_bias current, the only gate on vbn |
| Nb2, Nb3 | pmos_lvt, 8 fins, l = 84 nm | up-source diode and its copy into Nb4 |
| Nb4 | nmos_lvt, 8 fins, l = 84 nm | diode for the down sink and the line floors (vfloor) |
| Nb5, Nb7 | 8 fins, l = 84 nm | copies of the bias current into the cascode diodes |
| Nb6 | nmos_lvt, 1 fin, l = 84 nm | vcn, leaves the sink about 0.13 V at ss_hot |
| Nb8 | pmos_lvt, 1 fin, l = 168 nm | vcp, leaves the source about 0.16 V at ss_hot |
| Nup, Ndn | 16 fins each, l = 84 nm | twice the diode current |
| Ncp, Ncn | 16 fins each, l = 42 nm | cascodes |
| Nups, Ndns | 4 fins each, l = 42 nm | switches on the rails, under 25 mV of drop |
| Nrst | pmos_lvt, 4 fins, l = 42 nm | holds vpump near vdd against the down sink while rst_n is low |
| Cctl | 0.5 pF (×cap_scale) | integrating capacitor on vpump |
| Rf | 25 kΩ (×res_scale) | from vpump to vctl |
| Cf | 0.25 pF (×cap_scale) | on vctl, with Rf and Cctl in series a pole at 38 MHz |

The pump alone was solved with its output held by a source and y held low (up) or high (down), at the corner's vbn from the lock run (scratch decks on the sizes of commits 6d87419 and 0e76bf1, not kept in the project, schematic). The up over down ratio was:

| Corner | Locked vctl (0e76bf1) | First attempt at lock | 0e76bf1 at lock | First attempt, 0.2 / 0.4 V | 0e76bf1, 0.2 / 0.4 V |
|---|---|---|---|---|---|
| tt | 0.306 V | 1.023 | 1.015 | 1.213 / 0.935 | 1.106 / 0.987 |
| ss_hot | 0.319 V | 0.981 | 0.966 | 1.409 / 0.800 | 1.258 / 0.857 |
| ff_cold | 0.294 V | 1.043 | 1.037 | 1.141 / 0.977 | 1.062 / 1.033 |
| ss_cold | 0.365 V | 0.978 | 1.021 | 1.118 / 0.947 | 1.045 / 1.013 |
| ff_hot | 0.200 V | 1.430 | 1.294 | 1.430 / 0.810 | 1.294 / 0.875 |
| ss_hot_rc_low | 0.233 V | 1.313 | 1.164 | 1.489 / 0.783 | 1.293 / 0.825 |
| ff_cold_rc_high | 0.322 V | 1.027 | 1.034 | 1.184 / 0.974 | 1.089 / 1.030 |

The cascodes flatten the ratio at the cold corners. At 125 °C the sink and the source each need about 0.14 V to stay saturated, so a stack of two does not fit under a vctl of 0.2 V (ff_hot) and leaves little margin over 0.3 V on either side at ss_hot, where the ratio still moves by a third over the range.

A ratio r of up to down current moves the lock point to d = (T/2)/(1 + r), so 1 % of mismatch moves it by about 5 ps. The static ratio alone does not predict the lock point, because the switches' edges and the charge that the sources' inner nodes take and give back at every edge add a net current of their own, and the XOR's edges add an offset. The bench measures the sum.

The loop is of first order up to the pole. With a total capacitance C on the control node, a pump current I and a line slope K = |dd/dvctl|, its time constant is T·C/(4·I·K). The first cut's sweep gave K near 1 ns of 8.5, 6.6 and 17 ns/V at tt, ss_hot and ff_cold, which puts the loop's bandwidth at about 9, 7 and 21 MHz, and the pole at 38, 27 and 60 MHz with the corners' R and C scales (hand estimates, not simulated). Far from lock, the slope near vdd is small, and the pump slews vctl at up to I/C, about 7 mV/ns.

### Testbench

signoff/dll.toml holds two command benches, which signoff/jinrel.toml includes for the three corners and signoff/crossings.toml for the four crossings. benches/dll.py is the bench `dll`, the lock run from reset, and benches/dll_mismatch.py is the bench `dll_mismatch`, the two lines' mismatch on a held vctl, which takes its decks from benches/dll.py. The mismatch is a bench of its own because the planted fault reruns the bench of its row, and the lock run alone serves dll_delay_error. The measurement code is benches/dll_measure.py, tested in tests/test_dll_measure.py, and the held-level search and the floor's operating point are tested in tests/test_dll_mismatch.py. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (cells cgm_bias, xor_pd, dll_line and dll_pump for dll, and cgm_bias, dll_line and dll_pump for dll_mismatch), runs in $SIGNOFF_DIR, and uses gear integration with a largest step of 10 ps. The lock run also includes circuits/quad_pd.sp. A run that stops on "Timestep too small" is repeated at 5 ps and then at 2.5 ps (simulate_stepped in benches/spice.py).

#### Lock run

| Instance | Connection |
|---|---|
| Xpair (quad_pd) | its own supply Vpair, vbn from a source, rst_n low until 4 ns and then high within 20 ps |
| reference | a 250 MHz pulse with 20 ps edges through two bench inverters into ref |
| clk_div | the same pulse 45° later through two bench inverters into div |
| Rlate, Cvc | the second detector's y into 200 kΩ and 1 pF (×res_scale, ×cap_scale) |

Every net between blocks carries 0.5 fF·wire_scale. A .nodeset puts vctl at vdd, the state that rst_n holds, as the operating point's first guess. vbn is the level of cgm_bias from its own operating point at the corner, so the long run leaves out the bias's 14 devices. Only Nb1's gate is on vbn, so the bias sees the pump through that gate alone. clk_div lags by 45°, the early end of the range of lock phases (45 to 135°), because there the replica's edges cross the lines while vctl is at the top of its triangle and the reference line's edges while it rises through the middle.

The run lasts 80 reference cycles after the release. For every cycle k the delay d_k of the reference line is the mean of its rising-in and falling-in delays, each from the input's crossing of VDD/2 to the next opposite crossing of the output, so a delay must stay under a period. The bench prints these figures:

| Figure | Definition |
|---|---|
| dll.delay_err_ps | largest \|d_k − T/4\| over the last 32 cycles |
| dll.lock_ns | the first cycle's start after which every \|d_k − T/4\| stays within 10 ps to the end of the run, from the release of rst_n |
| dll.delay_ps | mean d_k over the last 32 cycles |
| dll.replica_err_ps | replica minus reference line delay, the cycle of largest magnitude over the last 32, sign kept |
| dll.vctl_v | mean vctl over the last 32 cycles |
| dll.ripple_mv | peak-to-peak of vctl over the last 32 cycles |
| dll.power_uw | mean power of Vpair over the last 32 cycles (the pair: both lines, both detectors, pump, bias mirror and dummy load) |
| dll.reset_delay_ps | the reference line's delay in the last whole cycle before the release, with rst_n low |

The lock needs at least 32 confirming cycles after the lock point. Without them the bench says why, prints no lock time and goes on, so the delay row fails with its number and signoff fails the lock row as not measured. The delay error is printed as soon as it is known, before any later figure can fail. A failed simulation or a figure that cannot be measured ends the bench with exit code 1.

#### Mismatch

Both lines are copied from the cell netlist with their own threshold offsets, on a vctl and a vfloor held by sources, and both take the reference from the same two bench inverters. vfloor is the level of the pump's bias diode from an operating point of cgm_bias and dll_pump with rst_n high and y low. vctl is found by a secant search on the two lines without offsets, from 0.30 V and a slope of 10 ns/V, until the reference line's delay in the first cycle lies within 1 ps of T/4, at most 8 runs. That is the vctl of a pump whose up and down currents balance. The last run of the search is the run without offsets. Each output carries two gate loads of one xor_pd input (2 pmos and 4 nmos fins), as in the pair, each an inverter with its output free. Every one of the 68 transistors of the two lines gets a delvtrand drawn from a normal distribution with a sigma of 20 mV/√nfin, from a generator seeded with the seed and the CRC-32 of the device's path (line_div.ns3, for example). The loads and inverters carry none. Seeds 1 to 30 run, and the run without offsets gave 0.000 ps at every corner. A run lasts one reference cycle from its operating point, which is the state before the first edge. On seeds 1 to 30 at tt, ss_hot and ff_cold the difference in that cycle agreed with the next within 0.35 ps (two-cycle runs of an earlier revision of the bench with the same lines, pump and step, whose gate loads had drain, source and bulk on the rails). dll_mismatch.mismatch_ps is the larger magnitude of mean + 3σ and mean − 3σ of the 30 differences (replica minus reference line). The bench also prints the held levels and the delay that the search reached:

| Figure | Definition |
|---|---|
| dll_mismatch.mismatch_ps | larger magnitude of mean ± 3σ of the replica minus reference line delay over seeds 1 to 30 |
| dll_mismatch.vctl_v | held vctl |
| dll_mismatch.vfloor_v | held vfloor |
| dll_mismatch.line_delay_ps | reference line's delay without offsets at the held vctl |

Up to commit cf18063 the mismatch ran in the dll bench as dll.mismatch_ps, on vctl and vfloor held at the lock run's means over its last 32 cycles. The results below up to that commit are of that figure. At tt (`signoff sim signoff/jinrel.toml dll --corner tt` on cf18063 into /work/runs_s23/cpu/before_dll_tt, and `signoff sim signoff/jinrel.toml dll_mismatch --corner tt` on b1ab0e6 into /work/runs_s23/cpu/after_dll_mismatch_tt, schematic) the two definitions compare as follows.

| Figure | Lock run's means (cf18063) | Search (b1ab0e6) |
|---|---|---|
| vctl | 0.3060 V | 0.3067 V |
| vfloor | 0.2694 V | 0.2694 V |
| reference line's delay without offsets | not run | 1000.185 ps |
| mismatch mean, sigma | −38.830, 81.514 ps | −38.418, 80.733 ps |
| mismatch_ps | 283.373 ps | 280.617 ps |

The held vctl is 0.7 mV higher. At the lock run's vctl the lines of the mismatch deck would delay about 8 ps more than T/4 (interpolated between the search's last two runs), while the pair in the lock run delayed 1000.147 ps, so the mismatch deck's loads and drive do not give exactly the pair's delay. At other corners the lock run's delay also carries the pump's offset (13.5 ps at ss_hot, Results), which the search leaves out. The figure moved by 1.0 %, and the row is missed by 14 times either way. Both benches on commit f6dd097, which shares more code between them, printed the same lines at tt as on b1ab0e6 (into /work/runs_s23/cpu/v_dll and v_dll_mismatch).

### Results

Each attempt ran `signoff sim signoff/jinrel.toml dll --corner C` for the corners and `signoff sim signoff/crossings.toml dll --corner X` for the crossings, each with `--out` into the folder named below (schematic).

#### Third attempt, not in use

The third attempt (commit 89b7338) is recorded here and is not the design in use, which is the second attempt's (0e76bf1, Cascoded sources). It met the mismatch row at every corner where it ran, but its lock deck finds no operating point at −40 °C, which would also stop the loop bench's own DLL deck at ff_cold, its delay error at 125 °C is two to three times that of the second attempt, and it takes 0.4 mW and 700 µm² against 18 µW and 141 µm².

The third attempt makes each device that sets a slow edge large and gives the range of the loop to a share of the current. Each stage's node carries a 200 fF load capacitor and falls through a 4.3 kΩ resistor and a starver in parallel, behind a switch, and rises fast through a wide pmos. The resistor alone sets the longest delay (over 1 ns where R and C are at 0.8) and carries no offset. The starver adds the current that the slow corners need, and at those corners vctl locks high (0.54 V at ss_hot), where the starver's gm/Id is small. At the fast corners vctl locks low, but there the resistor carries most of the current. Four stages in place of eight halve the devices that every transistor loop deck carries, and the fins that replace them cost no CPU. The line has 18 devices against 34, and quad_pd 90 against 117.

| Device | Size | Reason |
|---|---|---|
| Nip, Nin | 2 fins each, l = 42 nm | input buffer, the same input load as one inverter |
| Nbp, Nbn | 8 fins each, l = 42 nm | drive the first stage's 80 fins of gate in about 10 ps |
| Np1 | pmos_lvt, 48 fins, l = 42 nm | first pull-up, its gate sees a fast edge |
| Np2 to Np4 | pmos_lvt, 512 fins, l = 42 nm | switching point of each slow fall, 0.9 mV of sigma |
| Nn1 | 32 fins, l = 42 nm | switch, small drop against the resistor |
| Nn2 to Nn4 | 128 fins, l = 42 nm | switch, small drop against the resistor |
| Ns1 to Ns4 | nmos_slvt, 128 fins, l = 1008 nm | starvers, 1.8 mV of sigma, overdrive 0.2 to 0.4 V at lock |
| Rb1 to Rb4 | 4.3 kΩ (×res_scale) | floor, the longest delay with no control current |
| Cl1 to Cl4 | 200 fF (×cap_scale) | stage load, sets the current for 1 ns |
| Rv, Cg | 2 kΩ (×res_scale), 0.25 pF (×cap_scale) | local control node, keeps the other line's gate kicks off this line |
| Nop, Non | 256 and 128 fins, l = 42 nm | output inverter, switching point of the last slow fall |

The input buffer and the output inverter make seven inversions, so the line still inverts and the bench's delay measurement (input edge to the next opposite output edge) holds.

The pump's core is that of the second attempt: about 5 µA each way, switches on the rails and a cascode between each source and vpump. The starvers lock at 0.27 to 0.54 V, where the cascoded up source has no headroom at 125 °C, so vpump does not drive them directly. vpump is filtered into vfilt, which drives a pmos (Ntc) whose current flows into a diode (Nd) of the starvers' own kind, size and length. vctl is the diode's voltage, so the starvers copy Ntc's current one to one and vctl follows their threshold at every corner. A 1 pF capacitor on vctl takes the gate kicks that pass the lines' own filters. Because more vpump now gives less current, an inverter between y and the switches keeps the loop's sign. rst_n low lifts vctl near vdd through Nrv and clamps vpump near |Vtp| through a pmos, just above the range in which Ntc's current saturates, so the loop does not slew through that range after the release.

These runs are on the circuits of commit 89b7338, into /work/runs_s23/dll3/dll_C (schematic). The CPU time is that of /usr/bin/time around signoff sim, with two of these runs and other work sharing the machine.

| Figure | tt | ss_hot | ff_hot | ss_hot_rc_low |
|---|---|---|---|---|
| dll.reset_delay_ps | 524.4 | 872.3 | 396.1 | 604.0 |
| dll.lock_ns | 84.2 | not locked | not locked | not locked |
| dll.delay_err_ps | 7.012 | 25.771 | 40.277 | 43.007 |
| dll.delay_ps | 993.1 | 976.0 | 959.9 | 957.0 |
| dll.replica_err_ps | −1.091 | −1.966 | −0.569 | −1.495 |
| dll.vctl_v | 0.3956 | 0.5350 | 0.2693 | 0.3608 |
| dll.ripple_mv | 5.165 | 6.154 | 7.560 | 8.398 |
| dll.power_uw | 409.4 | 468.3 | 380.8 | 320.5 |
| mismatch mean (ps) | −2.0 | −1.0 | −1.3 | −1.3 |
| mismatch sigma (ps) | 5.62 | 3.13 | 4.17 | 3.72 |
| dll.mismatch_ps | 18.848 | 10.385 | 13.802 | 12.476 |
| mismatch runs stalled at 10 ps, and again at 5 ps | 25, 6 | 19, 0 | 12, 0 | 13, 0 |
| CPU, user + sys (s) | 194.3 | 128.2 | 130.4 | 117.5 |

At ff_cold, ss_cold and ff_cold_rc_high the lock deck found no operating point (gmin stepping, source stepping and the transient operating point failed, /work/runs_s23/dll3/dll_C/spec/dll/C/lock/lock.log), and the bench stopped with exit code 1 before any figure. Those three rows are not measured (Design failures met).

| Row | Limit | Met at | Missed at |
|---|---|---|---|
| dll_delay_error | 10 ps | tt | ss_hot (25.8 ps), ff_hot (40.3 ps), ss_hot_rc_low (43.0 ps), early at all three; not measured at ff_cold, ss_cold, ff_cold_rc_high |
| dll_lock_time | 1024 ns | tt | not measured at the other six |
| dll_mismatch | 20 ps | tt, ss_hot, ff_hot, ss_hot_rc_low | not measured at ff_cold, ss_cold, ff_cold_rc_high |

The mismatch fell by 15 to 17 times at the four corners that ran (tt 283.4 to 18.8 ps, ss_hot 175.0 to 10.4 ps, ff_hot 214.8 to 13.8 ps, ss_hot_rc_low 178.9 to 12.5 ps). tt is the tightest, at 1.2 ps inside the limit, because the starvers lock at a moderate overdrive there while carrying about half the current. The local control nodes keep the replica within 2 ps of the reference line, where the first lock runs of this line on a shared vctl gave −26 ps.

The three missed delay rows are static offsets of the pump, all early, at the 125 °C corners. At ss_hot the delay settles at 976 ps by about 250 ns. vpump locks at 0.32 V there, which leaves the cascoded up source about 0.34 V under a supply of 0.665 V, and the up current falls short of the down current. At ff_hot and ss_hot_rc_low the starvers need less current (vctl 0.27 and 0.36 V), so vpump should lock higher and leave the up source less headroom still (not measured). The pump's core is unchanged from the second attempt, and its ratio at 125 °C is the open item (Not done).

The pair's power rises from 18.4 to 409.4 µW at tt, because each of the eight nodes now switches 200 fF, and the IP's power at 2.0 GHz (1.94 mW, doc/datasheet.md) would rise by about 0.39 mW, well inside 13 mW (estimate, not a loop run). benches/area.py's totals give quad_pd 699.6 µm² against 141.2 µm², of which 562.3 µm² is capacitance (3.5 pF). The CPU time of the tt bench rose from 106.6 to 194.3 s, because 25 of the 31 mismatch runs stalled at 10 ps and 6 at 5 ps as well.

#### Cascoded sources

These runs are on commit 0e76bf1, into /work/runs_dll2/b_C. Commit 0e76bf1 holds the cascoded sources and sinks, the 4-fin floors and the lock run's .nodeset, and it is the design described above.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| dll.reset_delay_ps | 307.9 | 514.8 | 182.9 | 431.4 | 252.8 | 380.5 | 241.9 |
| dll.lock_ns | 128.2 | not locked | not locked | not locked | 92.2 | 88.2 | 160.2 |
| dll.delay_err_ps | 0.179 | 13.538 | 11.230 | 113.711 | 6.333 | 4.921 | 8.755 |
| dll.delay_ps | 1000.1 | 1013.1 | 988.8 | 973.4 | 993.7 | 1004.9 | 991.5 |
| dll.replica_err_ps | +0.672 | +1.356 | +0.398 | +2.967 | −6.109 | −3.667 | +1.988 |
| dll.vctl_v | 0.3060 | 0.3187 | 0.2944 | 0.3645 | 0.2003 | 0.2334 | 0.3180 |
| dll.ripple_mv | 0.396 | 0.745 | 0.761 | 12.678 | 1.285 | 1.308 | 0.315 |
| dll.power_uw | 18.36 | 18.83 | 19.65 | 13.12 | 24.99 | 23.65 | 19.43 |
| vfloor (V) | 0.2694 | 0.2606 | 0.2762 | 0.2872 | 0.2467 | 0.2872 | 0.2714 |
| mismatch mean (ps) | −38.8 | −24.2 | −53.7 | −36.2 | −22.1 | −18.9 | −51.7 |
| mismatch sigma (ps) | 81.5 | 50.3 | 114.3 | 76.7 | 64.2 | 53.3 | 110.9 |
| dll.mismatch_ps | 283.4 | 175.0 | 396.6 | 266.2 | 214.8 | 178.9 | 384.3 |
| mismatch runs stalled at 10 ps, and again at 5 ps | 18, 0 | 0, 0 | 22, 4 | 20, 0 | 4, 0 | 0, 0 | 20, 2 |
| CPU, user + sys (s) | 106.6 | 81.8 | 130.5 | 118.1 | 88.9 | 78.3 | 116.2 |

| Row | Limit | Met at | Missed at |
|---|---|---|---|
| dll_delay_error | 10 ps | tt, ff_hot, ss_hot_rc_low, ff_cold_rc_high | ss_hot (13.5 ps), ff_cold (11.2 ps), ss_cold (113.7 ps, still settling) |
| dll_lock_time | 1024 ns | tt, ff_hot, ss_hot_rc_low, ff_cold_rc_high | not measured at ss_hot, ff_cold and ss_cold |
| dll_mismatch | 20 ps | none | every corner and crossing, by 9 to 20 times |

The cascodes took the two worst crossings of the first attempt inside the limit (ff_hot from −38.5 to −6.3 ps, ss_hot_rc_low from −41.8 to +4.9 ps) and tt to 0.2 ps, but the errors now spread from −11.2 ps at ff_cold to +13.1 ps at ss_hot. That spread of 24 ps does not fit in the ±10 ps window, so no trim of the up over down ratio meets both. At ss_hot the static ratio still falls with vctl (table above). At ff_cold the static ratio is flat at 1.037, and the offset comes from the edges. The shortest delay lies under T/4 everywhere (183 to 515 ps).

At ss_cold the loop had not settled by the end of the run. The delay entered the 10 ps window at 260.2 ns and reached 996 ps, but only 14 cycles followed, so the last 32 cycles still hold the approach (737 ps in the first of them) and the ripple figure holds the slope of vctl. A lock near 260 ns is well inside 1024 ns, but the bench's 80 cycles do not confirm it.

The 4-fin floors moved the mismatch by 0 to 11 % (ss_hot 176.2 to 175.0 ps, ff_hot 242.2 to 214.8 ps, tt 297.1 to 283.4 ps). The floors carry a small share of the current at lock except at ff_hot, and the starvers' 2 fins at a vctl of 0.2 to 0.36 V set the spread. The starvers were not changed in this attempt (Not done).

The CPU time fell at six of the seven runs, by 5.8 to 25.8 s, and rose at ss_cold by 8.9 s.

#### Cascoded diodes and trim, withdrawn

Commit 4fff043 added cascodes to the diodes Nb2 and Nb4 on vcp and vcn, so that each diode sees the drain voltage of the source that copies it, gave Nb6 2 fins, Nup 17 fins and Ndn a length of 85.5 nm to cancel the edges' net down charge. Commits bddf950 and b79da8c gave the mismatch runs a .nodeset of the stages' resting levels and a second try without it. The runs are on commit b79da8c, into /work/runs_dll2/f_C, with the machine more loaded than for the other attempts, so their CPU times do not compare.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| dll.reset_delay_ps | 307.2 | 513.4 | 182.4 | 430.4 | 252.0 | 379.2 | 241.5 |
| dll.lock_ns | 116.2 | 160.2 | 80.2 | not locked | not locked | 108.2 | 168.2 |
| dll.delay_err_ps | 4.776 | 9.304 | 2.376 | 34.817 | 14.281 | 0.196 | 6.232 |
| dll.delay_ps | 1004.8 | 1009.0 | 1002.3 | 1003.9 | 985.8 | 1000.0 | 1006.2 |
| dll.replica_err_ps | +3.388 | +3.793 | +4.130 | +3.336 | −1.887 | −0.481 | +3.984 |
| dll.vctl_v | 0.3007 | 0.3141 | 0.2875 | 0.3587 | 0.1768 | 0.2079 | 0.3136 |
| dll.ripple_mv | 0.419 | 0.601 | 0.840 | 5.082 | 1.373 | 1.449 | 0.263 |
| dll.power_uw | 18.92 | 19.18 | 20.52 | 13.58 | 25.59 | 24.13 | 20.20 |
| vfloor (V) | 0.2759 | 0.2679 | 0.2825 | 0.2934 | 0.2538 | 0.2952 | 0.2776 |
| mismatch mean (ps) | −37.8 | −23.6 | −50.8 | −38.3 | −17.1 | −14.7 | −51.4 |
| mismatch sigma (ps) | 79.2 | 48.9 | 110.0 | 79.9 | 67.3 | 55.1 | 108.8 |
| dll.mismatch_ps | 275.4 | 170.2 | 380.7 | 277.9 | 219.1 | 180.0 | 377.7 |
| mismatch runs stalled at 10 ps, and again at 5 ps | 14, 0 | 0, 0 | 20, 7 | 12, 0 | 6, 0 | 0, 0 | 19, 2 |
| mismatch runs solved again without the guess | 0 | 1 | 1 | 1 | 0 | 0 | 0 |
| CPU, user + sys (s) | 139.3 | 108.8 | 178.1 | 133.9 | 115.6 | 85.6 | 162.2 |

dll_delay_error was met at tt, ss_hot, ff_cold, ss_hot_rc_low and ff_cold_rc_high and missed at ff_hot (14.3 ps, early) and ss_cold (34.8 ps, still settling toward 11.3 ps). The five runs whose vctl lies over 0.28 V locked within 9 ps of each other. The design was withdrawn because Ndn's 85.5 nm is not a whole number of 21 nm gates, which benches/area.py rejects, and no length on that grid was run in its place. The branch was returned to the circuits and bench of commit 0e76bf1.

#### First attempt

The runs of the first attempt are `signoff sim signoff/jinrel.toml dll --corner C` for the corners and `signoff sim signoff/crossings.toml dll --corner X` for the crossings, each with `--out` into /work/runs_dll/final (schematic). ff_cold and ff_cold_rc_high ran on commit aa955b6, the others on commit 791a099. The two commits differ only in the third step of the retry (below). On 791a099 ff_cold and ff_cold_rc_high stopped on a mismatch run that stalled at 10 and 5 ps, and none of the other runs reached a second stall, so their figures stand for aa955b6. A rerun at tt on commit 4d7caeb, whose decks are the same text, printed every figure to the same digits (into /work/runs_dll/head_tt, 107.8 s of CPU).

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| dll.reset_delay_ps | 308.9 | 517.9 | 183.3 | 432.4 | 254.5 | 384.9 | 242.4 |
| dll.lock_ns | 108.2 | 160.2 | 76.2 | not locked | not locked | not locked | 152.2 |
| dll.delay_err_ps | 2.675 | 1.605 | 7.917 | 11.391 | 38.457 | 41.806 | 1.295 |
| dll.delay_ps | 997.3 | 999.1 | 992.2 | 1007.4 | 961.6 | 958.2 | 999.1 |
| dll.replica_err_ps | −1.093 | −0.464 | −3.088 | +0.714 | −3.340 | −1.376 | −0.143 |
| dll.vctl_v | 0.3087 | 0.3256 | 0.2962 | 0.3622 | 0.2196 | 0.2661 | 0.3187 |
| dll.ripple_mv | 0.435 | 0.374 | 0.866 | 2.376 | 1.345 | 1.334 | 0.268 |
| dll.power_uw | 13.90 | 14.00 | 14.96 | 10.59 | 17.39 | 16.27 | 15.47 |
| vfloor (V) | 0.3297 | 0.3393 | 0.3243 | 0.3350 | 0.3253 | 0.3746 | 0.3171 |
| mismatch mean (ps) | −41.0 | −24.5 | −58.4 | −39.9 | −27.2 | −23.3 | −54.8 |
| mismatch sigma (ps) | 85.4 | 50.6 | 125.2 | 82.7 | 71.7 | 53.7 | 115.6 |
| dll.mismatch_ps | 297.1 | 176.2 | 433.9 | 287.9 | 242.2 | 184.5 | 401.6 |
| mismatch runs stalled at 10 ps, and again at 5 ps | 12, 0 | 0, 0 | 23, 2 | 13, 0 | 5, 0 | 0, 0 | 20, 6 |
| CPU, user + sys (s) | 112.4 | 91.0 | 136.4 | 109.2 | 101.2 | 89.8 | 142.0 |

| Row | Limit | Met at | Missed at |
|---|---|---|---|
| dll_delay_error | 10 ps | tt, ss_hot, ff_cold, ff_cold_rc_high | ss_cold (11.4 ps), ff_hot (38.5 ps), ss_hot_rc_low (41.8 ps) |
| dll_lock_time | 1024 ns | tt, ss_hot, ff_cold, ff_cold_rc_high | not measured at ss_cold, ff_hot and ss_hot_rc_low, where the delay settles outside 10 ps |
| dll_mismatch | 20 ps | none | every corner and crossing, by 9 to 22 times |

The shortest delay, with rst_n low, lies under T/4 everywhere (183 to 518 ps). Where the loop locks it does so within 76 to 160 ns, under a sixth of DLL_WAIT.

The three missed delay rows are static offsets of the locked delay, not slow locking. At ss_cold the delay settles at 1010.7 ps, at ff_hot at 961.6 ps and at ss_hot_rc_low at 958.2 ps, and it no longer moves over the last 20 cycles. The offset follows the locked vctl against the bias: a low vctl (0.22 V at ff_hot) raises the up source's vds and lowers the down sink's, and at ss_hot_rc_low the bias current rises with R at 0.8, so vfloor stands at 0.375 V while vctl locks at 0.266 V. Both push the lock point early. At ss_cold vctl locks high (0.362 V) and the offset goes the other way. The rail-side switches took the corners inside 8 ps but do not hold the ratio over this range. The second attempt cascoded the pump's source and sink for this (above).

The mismatch row is missed by far at every corner. With the planted fault below, vctl stood at 0.683 V and the same 30 seeds gave 15.6 ps at tt, which points to the starvers' and floors' low overdrive at the locked vctl.

#### Planted fault

tests/faults/dll_pump_swapped.patch puts an inverter between y and the pump's switches. `signoff sim signoff/jinrel.toml dll --corner tt` on a copy of each commit with the patch applied held the line at its shortest delay and failed dll_delay_error with its number, against the limit of 10 ps:

| Commit | Output | vctl | dll.delay_ps | dll.delay_err_ps | dll.mismatch_ps |
|---|---|---|---|---|---|
| bddf950 | /work/runs_dll2/fault3_tt | 0.690 V | 307.6 | 692.437 | 15.295 |
| 4fff043 | /work/runs_dll2/fault2_tt | 0.690 V | 307.6 | 692.437 | 15.344 |
| 0e76bf1 | /work/runs_dll2/fault_tt | 0.690 V | 308.2 | 691.835 | 15.313 |
| 791a099 | /work/runs_dll/final/fault_tt | 0.683 V | 309.2 | 690.831 | 15.6 |
| 89b7338, third attempt | /work/runs_s23/dll3/fault_tt | 0.659 V | 518.8 | 481.211 | 4.959 |

The last row is of the third attempt, with the patch written for its pump (an inverter that the patch takes away), and the first two are of the withdrawn design. The design in use is that of 0e76bf1. With vctl near vdd the same 30 seeds give about 15.3 ps of mismatch, against 275 to 381 ps at the locked vctl. The fault entry in signoff/dll_fault.toml reruns the dll bench at the three corners of signoff/jinrel.toml. Since commit b1ab0e6 that bench is the lock run alone, and the last column comes from the mismatch runs that the bench then still held. On b1ab0e6 the patched copy at tt gave the same lock figures as on 0e76bf1 (delay_err_ps = 691.835, vctl 0.6899 V, into /work/runs_s23/cpu/after_fault_tt).

#### Step

The first attempt's bench at tt with a largest step of 2.5 ps (`python3 benches/dll.py --max-step-ps 2.5` on commit 791a099 with the header and cell netlist of the tt run above in the signoff environment variables, into /work/runs_dll/final/step2p5_tt) agreed with the 10 ps run as follows. The tolerance taken is 1 ps on a delay figure and one reference cycle on the lock time.

| Figure | 10 ps | 2.5 ps | Difference |
|---|---|---|---|
| dll.delay_err_ps | 2.675 | 3.039 | 0.36 |
| dll.delay_ps | 997.328 | 996.963 | 0.37 |
| dll.reset_delay_ps | 308.898 | 306.023 | 2.88 |
| dll.replica_err_ps | −1.093 | −1.007 | 0.09 |
| dll.lock_ns | 108.23 | 112.23 | one cycle |
| dll.vctl_v | 0.3087 | 0.3087 | under 0.1 mV |
| dll.ripple_mv | 0.435 | 0.436 | 0.001 |
| dll.power_uw | 13.897 | 13.907 | 0.07 % |
| dll.mismatch_ps | 297.112 (12 runs at 5 ps) | 296.915 | 0.20 |

Every figure but the reset delay is inside the tolerance. The reset delay differs by 2.9 ps, which is of no consequence against its margin of 690 ps to T/4, and it only informs. The 2.5 ps run took 246.7 s of CPU.

#### CPU time

The CPU time is that of /usr/bin/time around signoff sim, with up to four of these runs and other work sharing the machine. The target was about 90 s a corner. In the second attempt tt took 106.6 s, and the corners and crossings 78.3 to 130.5 s (first attempt 112.4 s, and 89.8 to 142.0 s). The lock run takes about 73 s at tt (ngspice's analysis time of the same deck, from rusage): its 80 cycles at a largest step of 10 ps cost about 40 000 time points of 3.4 Newton iterations each, and larger steps stall (below). The rest is the 31 mismatch runs, and a run that stalls costs its stalled part and a second run at half the step, so the corners with most stalls cost most. Since commit b1ab0e6 these runs are the dll_mismatch bench. At tt the dll bench took 84.5 and 70.3 s and the dll_mismatch bench 45.4 and 36.7 s in two rounds, against 119.3 and 103.6 s for the bench with both on cf18063, and the fault's rerun 78.3 and 88.3 s against 131.3 and 114.4 s (doc/cpu.md, where the rounds and the load are described). The search for the held vctl took 3 runs at tt, one of which stalled at 10 ps, and the seeds' runs stalled in 18 of 30.


### Design failures met

**Pump sources in triode.** With the first cut's 1-fin switches between the sources and the capacitor and four times the current, the sources' vds fell to about 0.1 V at ss_hot. The up and down currents then differed by 15 % there, and the loop locked 47 ps off T/4. With 4-fin switches in the same place the error was −15, −8 and −18 ps at tt, ss_hot and ff_cold. These were design runs of earlier revisions of the bench with 1 pF on vpump, which are not kept. The switches have sat on the rails since, and the first attempt's error was under 8 ps at the three corners.

**Stalled steps.** With trap and a largest step of 10 ps the lock run stopped on "timestep too small" at ff_cold (14.4 ns), and with 15 or 20 ps at tt. Gear at 15 and 20 ps stopped in the same way at tt and ff_cold, and gear at 10 ps ran the lock run at every corner and crossing. The stall names a bench inverter's node and moves with any change to the deck. A 0.5 fF load on those nodes, a 1 kΩ resistor before the first inverter and 1 MΩ from its nodes to mid-supply did not remove it. The mismatch runs stall at 10 ps in up to 23 of the 31 runs of a corner, so a stalled run is repeated at 5 ps and then at 2.5 ps. At ff_cold 2 runs and at ff_cold_rc_high 6 runs needed the third step.

**Singular gate loads.** Gate loads with drain, source and bulk on one rail, like the pair's dummy load, leave the devices' inner drain nodes singular at the operating point. Two seeds at tt then took 21 s each in place of 0.5 s, and with rshunt = 1e9 on that deck the operating point needed source stepping. The log check took that for a failure, because ngspice printed singular matrix warnings between the gmin and source stepping lines, and it now accepts them (benches/spice.py, tests/test_spice.py). The mismatch deck's loads are now inverters with their outputs free. The pair's dummy load is unchanged.

**A deck overwritten by its own include.** The first mismatch runs wrote the lines' copies to lines.sp, the name of the deck itself, and ngspice crashed on the recursive include. The copies are now copies.sp.

**Cascodes short of headroom when hot.** At 125 °C a saturated source or sink needs about 0.14 V, and a cascoded one about 0.28 V. The locked vctl of 0.20 V at ff_hot leaves the down stack in triode, and at ss_hot (0.319 V, with 0.346 V above it) the sink was left 0.13 V and the source 0.16 V. Longer or wider cascode diodes moved the error at every corner together and did not narrow the spread of about 20 ps between ss_hot and ff_cold (scratch decks of the pump alone with y as a 500 MHz square wave, not kept). Cascodes on the diodes (the withdrawn design, Results) brought the locked delay at the five runs whose vctl lies over 0.28 V within 9 ps of each other, and a trim of Nup and Ndn placed them at 2 to 11 ps over T/4 (Results). ff_hot, whose vctl locks at 0.18 V, still locks 14 ps early. A pump whose sink follows a replica branch held at vctl by an amplifier would not need the stack, but it was not tried.

**No operating point at ff_cold.** With the 4-fin floors the lock deck at ff_cold failed gmin and source stepping, and the transient started from NaN and stopped at once (the first run of this design, before the .nodeset, into /work/runs_dll2/a1_ff_cold). Scratch operating points of the same deck failed with 3-fin floors as well and passed with 2 fins, and 4-fin starvers with 4-fin floors failed at tt. A .nodeset of vctl at vdd, the reset state, solved the deck at all seven in scratch operating points and in the runs above.

**No operating point for a mismatch seed.** On commit 4fff043 the mismatch run of seed 18 at ss_cold failed gmin and source stepping at every step of the retry, and the bench stopped (/work/runs_dll2/c_ss_cold). A .nodeset of the stages' resting levels (1b1eac4) solved it, but then seed 24 at ff_cold failed (/work/runs_dll2/d_ff_cold), and seed 3 at ss_hot reached its operating point only through a singular matrix, which the log check fails. A second try without the guess (b79da8c) ran all seven. These fixes left the branch with the withdrawn design, and commit 0e76bf1's bench, which the branch holds, ran all 31 mismatch runs at all seven without them.

**Slow settling at ss_cold.** At ss_cold the pump carries its least current (3.0 µA). With the cascoded sources (0e76bf1) the delay entered the 10 ps window only at 260.2 ns, 14 cycles before the end of the run, and with the withdrawn diodes' cascodes and trim it was 965.2 ps in the first of the last 32 cycles and still moved by 0.5 ps over the last twelve, toward about 1011.3 ps, 11.3 ps over T/4. The first attempt's run had settled by cycle 60, at 1010.4 ps in its last cycles. The cause of the slower approach was not established, and it is not fixed.

**Planted fault not judged.** In the two-core CI run of fe10a44 signoff refused to judge dll_pump_swapped, because its row dll_delay_error already fails at ss_hot and ff_cold without the fault, so the fault could catch nothing there, and the jinrel configuration ended in SIGNOFF FAIL. The fault stays in signoff/dll_fault.toml and is listed as pending (jinrel:faults:dll_pump_swapped) until the row is met. On a patched copy at tt it still gives 691.8 ps.

The notes below are of the third attempt.

**Line input too heavy.** The first cut of the third attempt put a 512-fin pull-up and a 128-fin switch on the line's input. The bench's 2-fin inverters then moved the reference's crossings from 0.2 and 2.2 ns to 1.3 and 2.6 ns at ss_hot, and no delay could be measured. A buffer of 2 and then 8 fins now drives a lighter first stage (scratch mismatch decks, not kept).

**Line that does not invert.** With one input inverter and the output inverter the line had six inversions, and the bench, which measures from an input edge to the next opposite output edge, read d + T/2. A second buffer inverter restores seven inversions, and the pump's inverter on y restores the loop's sign.

**Gate kicks on a shared vctl.** The 128-fin starvers couple each foot's step into their gates. With one vctl for both lines the kicks left 21 mV of ripple on vctl and the replica 26 ps short of the reference line at tt (scratch lock runs, not kept). Each line now has its own control node behind 2 kΩ with 0.25 pF, which gave 5 mV and −1 ps.

**Pump current doubled.** Twice the pump current (32-fin sources, cascodes and 8-fin switches) moved the lock point at tt from 993 to 977 ps, because the cascoded up source had less headroom at vpump 0.40 V (scratch lock runs, not kept). The pump carries 5 µA again.

**Slow lock from a reset to vss.** With vpump reset to vss, the loop slewed through the range where Ntc's current saturates while the delay error was small (860 against 1000 ps at ss_hot), and the delay was still 84 ps short after 320 ns. The pmos clamp now leaves vpump near |Vtp|, and Cctl and Cf were halved, which brought ss_hot to its settled delay within about 250 ns and tt to lock in 84 ns.

**No operating point at −40 °C.** The lock deck of this design fails gmin stepping, source stepping and the transient operating point at ff_cold, ss_cold and ff_cold_rc_high, with every node at NaN. The mismatch decks, with vctl held by a source, solve at the same corners. Scratch operating points of the lock deck (not kept) found that it solves at ss_cold with vctl held directly by a source at 0.3, 0.5 or 0.665 V, but not with 0.6 V, nor through 1 Ω from a source, nor with the pump's control stage in place, and not at ff_cold with a source at 0.735 V. A line with 2-fin pull-ups, switches and output inverter (the starvers unchanged) solved at all three cold corners, and intermediate sizes solved at some of them and not others. A free control node, the huge devices and the cold corners together defeat the solver, and neither KLU, smaller pivot tolerances, the pair's dummy load drawn as an inverter, nor a guess for every stage node helped. The cause is not established and it is not fixed. The second attempt met the same failure with 4-fin floors and solved it with the .nodeset of vctl at vdd, which no longer matches this design's reset state (vctl is held near but under vdd by Nrv against the control diode).

### Not done

- dll_delay_error is missed at ss_hot, ff_cold and ss_cold, and dll_lock_time is not measured there (Results). The withdrawn design met it at five of the seven but used an off-grid length.
- dll_mismatch is not met at any corner. The starvers run close to threshold with 2 fins, so a 14 mV offset moves a stage's current by roughly a third (an estimate from the spread, not a run). Starvers of 4 fins at 84 nm and of 8 fins at 168, 336 and 672 nm were swept in scratch decks of one line on held vctl and vfloor, not kept. 8 fins at 672 nm raised the locked vctl to about 0.40 V at ss_hot, 0.42 V at ss_cold and 0.24 V at ff_hot, with the shortest delay at 579 ps at ss_hot, but the pump's error at ss_hot grew in the scratch estimate, so none of these was run in the bench and the starvers are unchanged. At 20 mV/√nfin the row would need the lines' devices many times larger, or a line in which the pair shares its delay devices.
- The lock run's bias is a source at cgm_bias's level, not the block itself.
- The CPU target of about 90 s a corner is missed at tt (106.6 s), ff_cold, ss_cold and ff_cold_rc_high. The mismatch runs still stall at 10 ps in up to 22 of 31 runs.
- The crossings ran only in this bench. The first cut's delay sweep did not run at the crossings.
- Supply steps, noise and the pair inside the loop are not in this bench. jinrel_core and the controller's DLL_WAIT are unchanged here.

Of the third attempt:

- The lock deck finds no operating point at ff_cold, ss_cold and ff_cold_rc_high, so no row is measured there (Design failures met). Solving the reset state from a short transient in place of an operating point would take a change to benches/dll.py, which this work does not make. The same failure stops the planted fault's run at ff_cold. With the XORs and the dummy load taken out of quad_pd, the lock deck solved at ff_cold with vctl held by a source, and with either XOR in place it did not (scratch operating points, not kept).
- dll_delay_error is missed at ss_hot, ff_hot and ss_hot_rc_low, all early, and dll_lock_time is measured only at tt. The pump's cascoded up source lacks headroom at 125 °C. A pump whose source and sink follow a replica held at vpump by an amplifier, or a control stage that places vpump lower at the hot corners, were not tried.
- dll_mismatch at tt is 18.8 ps against 20, with little margin. More starver fins at the same overdrive need more current, and with it more load capacitance and power.
- The pair's power (about 0.4 mW) and area (700 µm²) were not run in the loop benches, and a loop deck with the 90-device pair was not timed.
- The mismatch runs still stall at 10 ps in 12 to 25 of 31 runs, and the CPU target of about 90 s a corner is missed at every corner that ran (117.5 to 194.3 s).
- The lock run's bias is a source at cgm_bias's level, not the block itself. Supply steps, noise and the pair inside the loop are not in this bench. jinrel_core and the controller's DLL_WAIT are unchanged here.
