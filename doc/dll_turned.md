# The turned DLL, first attempt

This design is recorded and not in use. Its circuits, bench and model support are on the history of main through commit 93707ac: the DLL at 070dc48 (circuits of ae3cfe5), jinrel_core with the retimer's div_i as clk_div and the turned quad_pd at 765e56c, and the model with the retimer and the turned DLL at b7153c5. jinrel_core keeps the XOR-locked DLL of doc/dll.md. The design was not taken for three reasons, each from the runs below:

- dll_delay_error misses at every corner that ran (19.8 to 61.6 ps against 10 ps), so no DLL row would have left the pending list.
- Its lock run costs 814 to 1448 CPU seconds a corner against about 96 s for the lock run in use, and the dll, loop, model and drift benches each run it at every corner they hold. Over the run that is about 19 lock runs, some 4.5 CPU hours, which the run's budget of 320 CPU minutes on 8 cores cannot hold.
- With the retimer and the turned pair, jinrel_core has 506 devices against 371 (benches/pair_budget.py on 765e56c), 36 % more on every transistor loop deck. A later whole run of the ss_hot loop bench on 765e56c (below) slipped a cycle in its frequency step and gave a 500 MHz spur of −61.7 dBc, because the DLL left its lock point in the closed loop.

The text below is the design's own reference, as written with it.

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

## The core with the turned DLL in the loop bench

`signoff sim signoff/jinrel.toml loop --corner ss_hot --out /tmp/wcore_loop_ss_hot` on 765e56c (jinrel_core with the retimer's div_i as clk_div and the turned quad_pd, 506 devices, schematic) took 4027.4 s of user and 5.1 s of system time and 39.6 minutes of wall time, with two other simulations sharing the machine, and ended with exit code 1. Its phase-step deck ran 1422.5 s of analysis, under the 30 CPU minutes a deck, and its frequency-step deck 1132.4 s. The ss_hot phase-step deck of the core in use (371 devices) ran 1428.0 s in the whole run of ec2c6a2, but that run loaded the machine with about twelve processes on eight cores, so the two figures do not give the cost of the added devices. The XOR-locked core's deck took 1140 s in the two-core run of 8ea93c2.

The DLL's own lock run in the same bench did not lock within 10 ps (25.3 ps off T/4 from either release, vctl 0.32159 V). The phase-step deck preset the lines' control at that level, but vctl fell to 0.1715 V by the reference's release and to 0.1275 to 0.1294 V over the drift window (dll_vctl_window_mv = −193.1), so the second XOR ran on a line far longer than T/4. The deck still gave lock_drift_deg = 0.1865, lock_phase_deg = 91.504 and spur_250_dbc = −80.10, but spur_500_dbc = −61.65 against −79.8 dBc for the XOR-locked pair at ss_hot. The frequency step slipped one cycle on the transistors (phase 2.49 to 355.50° after the step, 1 slipped cycle), while the model held 48.29 to 91.00° with no slip, so the bench printed no phase range and no agreement figure. The deck presets only the nodes that benches/loop.py's dll_nodes finds on vctl, and the cause of the fall was not traced. Likely causes are a preset that leaves the phase-frequency detectors' and the replica amplifier's nodes in a state that does not belong to lock, and the detector taking a div_q edge of another cycle.

## Design failures met

The notes below are of this design. Scratch decks were not kept.

**Lines whose rising and falling delays differ.** The first version of the line made its inversions even with an input inverter. Near 1 ns its rising delay was 20 to 40 ps shorter than its falling delay at ss_hot (scratch sweep of one line on held vctl, schematic), and a detector of rising edges alone would have left the mean delay, which the second XOR sees, 10 to 20 ps off. The difference moves with vctl and the corner, so no trim holds it. The detector now compares both edges, and the extra inversion became a second output inverter that sharpens the edge into the detectors.

**No operating point of the detector.** The precharged halves leave nodes that only leakage defines between pulses, and the leakage drove the reset loop round, so gmin and source stepping failed at every corner. Weak keepers on every dynamic node gave an operating point at tt, ss_hot and ff_hot, but not at −40 °C, with or without a .nodeset or rshunt of 1 GΩ. Every supply of the lock decks now ramps from 0 V, as in the retime bench, so the run starts from a trivial operating point. A deck that solves an operating point of the pair at −40 °C will meet the same failure (the loop decks start under uic from presets).

**Keepers that raced the input edge.** The keepers on the precharge nodes were gated by the input and the output, and at an input edge both gates call for the keeper before the output has moved. With div_q from the retimer, whose edges are slower than the bench inverters', the keeper on the falling-edge detector's div_q side won: up2 rose to 0.36 V only, the detector never reset, dn2 stayed high, and both pairs ran to their longest delay at tt and ss_hot (runs of commit 2ae9d14, `signoff sim signoff/jinrel.toml dll --corner tt` into build/dll_tt, which stopped on "an edge lies 1.612e-09 s from the nearest reference edge"). The precharge keepers were taken out (commit ae3cfe5), and a 40 ns deck of the same run then showed every detector output pulsing each cycle. The ramped start covers the operating point that they were added for.

**Up and down currents apart.** With the down sources mirrored from a diode of their own and nmos switches on the up sources, the up current at vpump = 0.30 V was 0.68 of the down current at ss_hot, and the ruler locked 13.3 ps late against div_q (scratch lock run with div_i and div_q from sources). The replica amplifier that trims the down sources until vidle rests at vpump brought the offset to +4.9 ps at ss_hot and +7.1 ps at ss_cold in the same decks.

**Up switches shut at a high vpump.** With nmos switches alone, the up sources could not pass vpump above about 0.5 V, which it starts from after a reset, and the tt lock run stayed at vctl = 0.52 V with the ruler at 344 ps. The up switches are now transmission gates.

**Release before the reset had acted.** With the supplies ramped from 0 V, the first bench released the pairs at 6.5 ns, while rst_n was still lifting vctl (0.2 V at the release). The releases now come after 20 ns, with vctl at vdd. That run also ran to the longest delay, which the keepers' race above explains.

**Stalled steps and CPU time.** The lock decks with the 2 GHz clock through kit cells stall trap ("timestep too small" at the kit inverter's inner node) at 5 ps and sometimes at 3 ps, and gear stalls the same way at 10 ps. A 30 ns deck took 54 s of CPU at 3 ps, against about 0.25 s a nanosecond for the earlier lock run, because the clock, the retimer and the pair switch at every oscillator edge. Both releases therefore share one deck.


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
