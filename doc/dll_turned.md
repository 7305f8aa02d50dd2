# The turned DLL

This design is recorded and not in use. jinrel_core keeps the XOR-locked DLL of doc/dll.md. Two attempts were made, and both are on the history of main. The first is the DLL at 070dc48 (circuits of ae3cfe5), jinrel_core with the retimer's div_i as clk_div and the turned quad_pd at 765e56c, and the model with the retimer and the turned DLL at b7153c5 (through merge 93707ac). The second adds input buffers, equal retimer loads and a replayed lock deck, on the DLL at 265c238 to 5845b8b (through merge 18600ba).

The second attempt meets dll_delay_error and dll_lock_time at the three corners and four crossings in the dll bench (0.27 to 5.0 ps against 10 ps, 43.6 to 135.6 ns), and its planted pump fault fails the delay row at tt (689.8 ps). It is still not taken, for these reasons:

- In the loop bench's closed-loop decks, which start the DLL at its lock level, it leaves that level within the first few nanoseconds and runs to its longest delay, at tt and ss_hot with either attempt. The 500 MHz spur then rises to −56.5 and −64.0 dBc, and the frequency step slips a cycle on the transistors. A scratch deck that released the DLL from reset in the closed loop locked at tt, so the decks and the detector's start must change first (The core with the turned DLL in the loop bench, below).
- Its lock run costs 713 to 1327 CPU seconds a corner against about 96 s for the lock run in use, and the dll, loop, model and drift benches each repeat it at every corner they hold. Over the run that is about 19 lock runs, some 4.5 CPU hours, which the run's budget of 320 CPU minutes on 8 cores cannot hold.
- dll_mismatch is unchanged, because the lines are those of the XOR-locked DLL (304.3 ps at tt on ae3cfe5).
- jinrel_core has 512 devices with it against 371.

The first attempt's design, bench and results follow as written with it, then the second attempt and the loop runs of the two cores.

## Design

The quadrature pair needs the reference delayed by a quarter of the reference period (T/4 = 1 ns at 250 MHz) into the second XOR, whose other input is div_q. The quarter itself comes from the oscillator: the retimer (circuits/retimer.sp) gives div_i, the divided clock retimed by a flop on q, and div_q, div_i delayed by N/4 oscillator periods, which is exactly T/4 in lock. The delay-locked loop copies that quarter onto the reference. A ruler line on div_i is locked to div_q by a phase-frequency detector and its pump, and the reference line, a copy of the ruler on the same control voltage vctl and with the same load, delays the reference. The first XOR (ref against div_i) is xpd in jinrel_core and stays outside the pair.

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

The other three crossings ran on commit 0d01317, whose circuits and bench are those of 265c238, with `signoff sim signoff/crossings.toml dll --corner C --out build/dll_C`, three at once.

| Figure | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|
| dll.delay_err_ps | 4.996 | 1.136 | 0.269 |
| dll.lock_ns | 47.64 | 55.44 | 83.43 |
| dll.quarter_ps | 996.55 | 997.57 | 997.58 |
| dll.buffers_diff_ps | +0.217 | +0.475 | −0.247 |
| dll.pfd_offset_ps | −10.221 | −5.263 | −1.791 |
| dll.lines_diff_ps | +8.481 | +6.082 | +4.189 |
| dll.ruler_ps | 986.54 | 992.78 | 995.54 |
| dll.delay_ps | 995.01 | 998.87 | 999.73 |
| dll.reset_delay_ps | 255.38 | 384.28 | 243.2 |
| dll.vctl_v | 0.2132 | 0.2635 | 0.3183 |
| dll.ripple_mv | 0.579 | 1.072 | 0.323 |
| dll.power_uw | 49.865 | 43.033 | 34.955 |
| CPU, user + sys (s) | 732.4 | 712.9 | 1123.5 |
| steps stalled at 3 ps and run at 1.5 ps | none | none | lock deck |

Both rows are met at all seven corners. ff_hot has the least margin (5.0 ps), because its detector offset (−10.2 ps) and its lines' difference (+8.5 ps) are the largest and no longer cancel. Its vctl locks at 0.21 V, the lowest of the seven corners. The cause of the larger offset there was not looked into.

dll_mismatch was not rerun, since the lines are unchanged, and it misses as before (304.3 ps at tt on ae3cfe5). The model bench was not run. The loop bench on a core with this DLL is in the last section.

### Design failures met

**Unequal loads on the retimer's outputs.** The first attempt loaded div_q with the detector and the second XOR and div_i with the ruler's input alone, so the retimer's quarter came out 3.0 to 5.4 ps long. Both outputs now carry a buffer input and the second XOR's gates.

**A dummy sized by its fins.** The dummy beside the ruler's input stage, sized to the fins of div_qb's load, left the div_i buffer 1.4 ps slower than the div_q buffer at tt. It was cut to 1 and 2 fins, which matched the buffers within 0.1 ps at tt, ss_hot and ff_cold in the held scratch deck, and within 1.2 ps in the lock runs.

**Dummy gates that do not see the real gates' state.** The inverter dummies on div_i and on the ruler's output load by their full output swing, while the second XOR's inputs load by the level of the other input at the edge. At the bench's 45° the quarter comes out 1.2 to 2.8 ps short and the reference line 3.3 to 6.6 ps long, and the two partly cancel. A copy of xor_pd on div_i with ref on its other input would see the second XOR's own state at any lock phase, but it was not tried, and the lines' difference needs an equal answer on the ruler's output.

**Confirmation one cycle short.** With 60 cycles after the later release, the ss_hot run (commit ddd2f4d, `signoff sim signoff/jinrel.toml dll --corner ss_hot`, 588.1 s of CPU) settled within 10 ps at 111.6 ns with 31 confirming cycles, one short of the 32 that the row needs, and its last 32 cycles still held the approach (dll.delay_err_ps = 7.387). The run now lasts 80 cycles, and the same corner confirms at 111.64 ns with 0.767 ps. At tt the 60-cycle run on commit c2637c1 (ddd2f4d adds tests only) gave 0.703 ps and 67.64 ns in 572.3 s of CPU, as the 80-cycle run does.

**Stalled steps without the 2 GHz parts.** The replayed lock deck at ff_cold and ff_cold_rc_high stopped on "timestep too small" at 3 ps and ran at 1.5 ps, as the full deck did in the first attempt, so the stall is not the kit inverters' alone. It cost 1326.8 and 1123.5 s of CPU there.

## The model with the retimer and the turned DLL

The model at b7153c5 carries the retimer (clk_div is div_i, one oscillator edge after the divider plus retime_delay, and div_q follows it by N/4 oscillator periods into XOR2) and the turned DLL (the ruler on div_i settles with dll_tau to the gap from div_i to div_q, and the reference line copies it). retime_delay comes from three short decks of div345, div2 and the retimer in corner.retimer_figures, 66.8, 90.1 and 52.2 ps at tt, ss_hot and ff_cold. The DLL's figures in that model are those of the XOR-locked DLL's lock run, standing in for the turned one. On an export of 55fec3b the model bench met every row at the three corners (schematic blocks, model loop):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth, least / greatest (MHz) | 8.0245 / 8.1610 | 7.3892 / 7.6746 | 8.4808 / 8.6093 |
| peaking (dB) | 1.3736 | 1.1554 | 1.7741 |
| cold start (µs) | 3.3481 | 3.3482 | 3.3482 |
| random jitter (ps) | 2.9469 | 4.0576 | 2.4479 |
| supply step (deg) | 16.39 | 32.59 | 6.75 |
| lock phase against div_i, N = 6 / 8 / 10 (deg) | 102.90 / 89.19 / 89.24 | 108.58 / 91.63 / 91.83 | 104.38 / 93.82 / 95.94 |
| lag of div_i behind div2, N = 6 / 8 / 10 (deg) | 53.98 / 38.95 / 29.98 | 51.81 / 36.78 / 27.81 | 55.36 / 40.34 / 31.36 |

The retimer decks add 2 to 4 CPU minutes a corner to the model bench.

## The core with the turned DLL in the loop bench

`signoff sim signoff/jinrel.toml loop --corner ss_hot --out /tmp/wcore_loop_ss_hot` on 765e56c (jinrel_core with the retimer's div_i as clk_div and the turned quad_pd, 506 devices, schematic) took 4027.4 s of user and 5.1 s of system time and 39.6 minutes of wall time, with two other simulations sharing the machine, and ended with exit code 1. Its phase-step deck ran 1422.5 s of analysis, under the 30 CPU minutes a deck, and its frequency-step deck 1132.4 s. The ss_hot phase-step deck of the core in use (371 devices) ran 1428.0 s in the whole run of ec2c6a2, but that run loaded the machine with about twelve processes on eight cores, so the two figures do not give the cost of the added devices. The XOR-locked core's deck took 1140 s in the two-core run of 8ea93c2.

The DLL's own lock run in the same bench did not lock within 10 ps (25.3 ps off T/4 from either release, vctl 0.32159 V). The phase-step deck preset the lines' control at that level, but vctl fell to 0.1715 V by the reference's release and to 0.1275 to 0.1294 V over the drift window (dll_vctl_window_mv = −193.1), so the second XOR ran on a line far longer than T/4. The deck still gave lock_drift_deg = 0.1865, lock_phase_deg = 91.504 and spur_250_dbc = −80.10, but spur_500_dbc = −61.65 against −79.8 dBc for the XOR-locked pair at ss_hot. The frequency step slipped one cycle on the transistors (phase 2.49 to 355.50° after the step, 1 slipped cycle), while the model held 48.29 to 91.00° with no slip, so the bench printed no phase range and no agreement figure. The deck's .ic line presets vc, vcap, vctl and the pump's vidle and vpump, and the deck starts under uic with dll_rst_n high, so the oscillator, the dividers, the retimer and both detectors start from zero. Read from the deck's own data, vctl stayed at 0.3209 to 0.3218 V for the first nanosecond, fell to 0.2599 V at 5 ns and 0.1728 V at 12 ns, and held 0.1267 to 0.1292 V from 40 ns to the end of the deck at 485 ns.

The same bench ran on commit c8a15d8 (765e56c with the second attempt's DLL of 0d01317 merged in, jinrel_core 512 devices), `signoff sim signoff/jinrel.toml loop --corner C --out /tmp/wcore2_loop_C` at tt, ss_hot and ff_cold, with other runs sharing the machine (schematic). The DLL's lock run in the bench met its window at every corner (43.6 ns and vctl 0.29467 V at ff_cold), and the decks preset vctl at its level. The tt and ss_hot benches ended with exit code 1, because the frequency step slipped a cycle on the transistors. At ff_cold both decks stopped on "Timestep too small" at node logic_high, the phase step at 243.0 ns and the frequency step at 317.1 ns, so that corner gave no loop figure (3218.8 s of CPU and 38.6 minutes).

| Figure | tt | ss_hot |
|---|---|---|
| DLL lock run in the bench | locked after 67.6 ns, 999.3 ps, vctl 0.30792 V | locked after 111.6 ns, 1000.8 ps, vctl 0.32525 V |
| phase step, vctl at the reference's release (V) | 0.03298 | 0.06960 |
| phase step, vctl over the drift window (V) | 0.00959 to 0.01151 | 0.01375 to 0.01500 |
| lock_drift_deg | 0.1930 | 0.2338 |
| lock_phase_deg | 89.210 | 91.503 |
| spur_250_dbc | −80.40 | −79.63 |
| spur_500_dbc | −56.51 | −63.99 |
| power_mw | 1.7403 | 1.3277 |
| frequency step, transistors | 6.96 to 360.00° after the step, 1 slipped cycle | 6.91 to 355.79°, 1 slipped cycle |
| frequency step, model | 89.86 to 128.29°, no slip | 48.29 to 89.19°, no slip |
| phase-step deck, analysis time (s) | 1404.1 | 1341.8 |
| frequency-step deck, analysis time (s) | 1036.3 | 1083.9 |
| bench, user + sys (s) / wall (min) | 3691.0 / 36.3 | 3946.6 / 39.1 |

The lines run to their longest delay in the closed loop with either attempt when the deck starts them at their lock level, while the same DLL locks at T/4 from reset in its own bench. A phase-frequency detector keeps either of two pairings of two periodic edge trains, the ruler's edge after div_q's or before the next one, and it is the first edge after the detector is cleared that chooses. The dll bench releases rst_n with the ruler at its shortest delay, under T/4, so the ruler's edge comes first and the loop lengthens the delay to T/4. In the loop decks the detectors start from zero under uic while the oscillator, the dividers and the retimer start up, and a pairing with the ruler early against the next div_q edge asks for a delay of T/4 + T, which the lines cannot reach, so the pump drives vctl down until it stops at a limit, 0.127 to 0.129 V with the first attempt at ss_hot and 0.010 to 0.015 V with the second. Whether the first attempt's level is the lines' longest delay, the pump's limit or a lock a whole period late was not measured. The same choice is made in the product at every release of the DLL's reset and after every irregular div_q edge (a band step, an N change, a reference that stops or jumps), so the design needs a guard, not only a deck that starts in lock. The traces of the detectors' outputs were not saved, so the pairing is the reading of the vctl traces and the bench figures, not a measured state.

A scratch copy of the tt phase-step deck of c8a15d8 held dll_rst_n low for the first 30 ns and then released it, and ran for 200 ns (`ngspice -b loop.sp` with the bench's own .spiceinit, 538.4 s of CPU, schematic, not kept). vctl rose to 0.6905 V in reset, fell after the release and held 0.3096 to 0.3106 V from 100 ns to the end, within 3 mV of the dll bench's lock level of 0.30792 V. That result agrees with the reading above: released from reset once the oscillator and the retimer run, the DLL locks in the closed loop too.

Three things are needed before the loop bench can judge this DLL. The loop decks must start the pair in reset and release it as the controller does, which also moves the DLL's settling into the decks' first 100 ns. The detector should be armed only by an edge of div_i after rst_n rises, or cleared when the ruler's output has not followed div_i within T/2, so that a restart with irregular div_q edges while rst_n is high cannot pair the ruler's edge with the next cycle. The dll bench should release the DLL after an irregular div_q edge as well as before and after a regular one. The lock run must also cost far less, for example with one release a deck in CI and the second release at tt only. The ff_cold stall at logic_high needs its own look.
