# Delay-locked loop of the quadrature pair

The quadrature pair delays the reference and clk_div by a quarter of the reference period (T/4 = 1 ns at 250 MHz). A delay-locked loop sets that delay. The reference line, eight current-starved stages and an output inverter (circuits/dll_line.sp), delays the reference, and the lock detector, an xor_pd of the reference and the line's output, drives the charge pump of circuits/dll_pump.sp. The pump sets the starvers' gate voltage vctl for the reference line and for a replica of it on clk_div. circuits/quad_pd.sp wires the blocks, and its ports (vdd vss vbn rst_n ref div y vctl) are unchanged from the first cut (doc/quadrature_first_cut.md).

The line inverts, so the lock detector's output y is high for a share 1 − 2d/T of the period at a delay d. y high switches the down sink onto the pump's capacitor, which lowers vctl and lengthens the delay, and y low switches the up source. Equal up and down currents balance at d = T/4, whatever the reference's duty. A delay of 3T/4 balances as well, so the line starts from its shortest delay, which lies under T/4 at every corner and crossing, and rst_n low pulls the pump's capacitor to vdd to hold it there. Only the pull-downs are starved, and each stage also has a floor device on vfloor from the pump's bias diode, so a line at its longest delay still passes every edge.

## Pump and control node

The first cut's pump carried about 1.5 µA, and the loop had not locked after 480 ns. Its 1-fin switches sat between the sources and the capacitor, and at four times the current they dropped so much that both sources ran in triode (design failures below). The pump now carries about four times the current, with 4-fin switches on the rails, so each source's drain sits on the capacitor and its vds stays near that of its diode. Between the pump's capacitor (vpump) and the lines' control node (vctl) a series resistor and a second capacitor form a pole that cuts the 500 MHz triangle which the pump leaves on vpump.

| Device | Size | Reason |
|---|---|---|
| Nb1 | nmos_slvt, 1 fin, l = 42 nm | a quarter of the cgm_bias current, the only gate on vbn |
| Nb2, Nb3 | pmos_lvt, 2 fins, l = 84 nm | up-source diode and its copy into Nb4 |
| Nb4 | nmos_lvt, 2 fins, l = 84 nm | diode for the down sink and the line floors (vfloor) |
| Nup, Ndn | 4 fins each, l = 84 nm | twice the diode current, about 5 µA |
| Nups, Ndns | 4 fins each, l = 42 nm | switches on the rails, under 25 mV of drop |
| Nrst | pmos_lvt, 4 fins, l = 42 nm | holds vpump near vdd against the down sink while rst_n is low |
| Cctl | 0.5 pF (×cap_scale) | integrating capacitor on vpump |
| Rf | 25 kΩ (×res_scale) | from vpump to vctl |
| Cf | 0.25 pF (×cap_scale) | on vctl, with Rf and Cctl in series a pole at 38 MHz |

Operating points of the pump alone, with its output held near the corner's locked vctl (scratch decks on the sizes above, not kept in the project, schematic), gave these currents:

| Corner | vctl | Up | Down | Up over down |
|---|---|---|---|---|
| tt | 0.309 V | 5.09 µA | 4.97 µA | 1.024 |
| ss_hot | 0.318 V | 6.00 µA | 6.08 µA | 0.988 |
| ff_cold | 0.290 V | 4.69 µA | 4.49 µA | 1.044 |

A ratio r of up to down current moves the lock point to d = (T/2)/(1 + r), so 1 % of mismatch moves it by about 5 ps. The XOR's own edges and the switches' timing add to that, and the bench measures the sum.

The loop is of first order up to the pole. With a total capacitance C on the control node, a pump current I and a line slope K = |dd/dvctl|, its time constant is T·C/(4·I·K). The first cut's sweep gave K near 1 ns of 8.5, 6.6 and 17 ns/V at tt, ss_hot and ff_cold, which puts the loop's bandwidth at about 9, 7 and 21 MHz, and the pole at 38, 27 and 60 MHz with the corners' R and C scales (hand estimates, not simulated). Far from lock, the slope near vdd is small, and the pump slews vctl at up to I/C, about 7 mV/ns.

## Testbench

benches/dll.py is the command bench `dll` of signoff/dll.toml, which signoff/jinrel.toml includes for the three corners and signoff/crossings.toml for the four crossings. Its measurement code is benches/dll_measure.py, tested in tests/test_dll_measure.py. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (cells cgm_bias, xor_pd, dll_line and dll_pump) and circuits/quad_pd.sp, runs in $SIGNOFF_DIR, and uses gear integration with a largest step of 10 ps.

### Lock run

| Instance | Connection |
|---|---|
| Xpair (quad_pd) | its own supply Vpair, vbn from a source, rst_n low until 4 ns and then high within 20 ps |
| reference | a 250 MHz pulse with 20 ps edges through two bench inverters into ref |
| clk_div | the same pulse 45° later through two bench inverters into div |
| Rlate, Cvc | the second detector's y into 200 kΩ and 1 pF (×res_scale, ×cap_scale) |

Every net between blocks carries 0.5 fF·wire_scale. vbn is the level of cgm_bias from its own operating point at the corner, so the long run leaves out the bias's 14 devices. Only Nb1's gate is on vbn, so the bias sees the pump through that gate alone. clk_div lags by 45°, the early end of the range of lock phases (45 to 135°), because there the replica's edges cross the lines while vctl is at the top of its triangle and the reference line's edges while it rises through the middle.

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

### Mismatch

Both lines are copied from the cell netlist with their own threshold offsets, on a vctl and a vfloor held by sources at the means of the lock run, and both take the reference from the same two bench inverters. Each output carries two gate loads of one xor_pd input (2 pmos and 4 nmos fins), as in the pair, each an inverter with its output free. Every one of the 68 transistors of the two lines gets a delvtrand drawn from a normal distribution with a sigma of 20 mV/√nfin, from a generator seeded with the seed and the CRC-32 of the device's path (line_div.ns3, for example). The loads and inverters carry none. Seeds 1 to 30 run, and one run without offsets, which gave 0.000 ps at every corner. A run lasts one reference cycle from its operating point, which is the state before the first edge. On seeds 1 to 30 at tt, ss_hot and ff_cold the difference in that cycle agreed with the next within 0.35 ps (two-cycle runs of an earlier revision of the bench with the same lines, pump and step, whose gate loads had drain, source and bulk on the rails). dll.mismatch_ps is the larger magnitude of mean + 3σ and mean − 3σ of the 30 differences (replica minus reference line).

## Results

The runs below are `signoff sim signoff/jinrel.toml dll --corner C` for the corners and `signoff sim signoff/crossings.toml dll --corner X` for the crossings, each with `--out` into /work/runs_dll/final (schematic). ff_cold and ff_cold_rc_high ran on commit aa955b6, the others on commit 791a099. The two commits differ only in the third step of the retry (below). On 791a099 ff_cold and ff_cold_rc_high stopped on a mismatch run that stalled at 10 and 5 ps, and none of the other runs reached a second stall, so their figures stand for aa955b6. A rerun at tt on commit 4d7caeb, whose decks are the same text, printed every figure to the same digits (into /work/runs_dll/head_tt, 107.8 s of CPU).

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

The three missed delay rows are static offsets of the locked delay, not slow locking. At ss_cold the delay settles at 1010.7 ps, at ff_hot at 961.6 ps and at ss_hot_rc_low at 958.2 ps, and it no longer moves over the last 20 cycles. The offset follows the locked vctl against the bias: a low vctl (0.22 V at ff_hot) raises the up source's vds and lowers the down sink's, and at ss_hot_rc_low the bias current rises with R at 0.8, so vfloor stands at 0.375 V while vctl locks at 0.266 V. Both push the lock point early. At ss_cold vctl locks high (0.362 V) and the offset goes the other way. The rail-side switches took the corners inside 8 ps but do not hold the ratio over this range. A pump whose sink is set by a replica branch held at vctl by an amplifier would match the currents at every level, and it is the next step.

The mismatch row is missed by far at every corner. With the planted fault below, vctl stood at 0.683 V and the same 30 seeds gave 15.6 ps at tt, which points to the starvers' and floors' low overdrive at the locked vctl.

### Planted fault

tests/faults/dll_pump_swapped.patch puts an inverter between y and the pump's switches. `signoff sim signoff/jinrel.toml dll --corner tt --out /work/runs_dll/final/fault_tt` on a copy of commit 791a099 with the patch applied held vctl at 0.683 V, the line at its shortest delay (309.2 ps), and printed dll.delay_err_ps = 690.831, against the limit of 10 ps. The row failed with that number. The fault entry in signoff/dll_fault.toml reruns it at the three corners of signoff/jinrel.toml.

### Step

The same bench at tt with a largest step of 2.5 ps (`python3 benches/dll.py --max-step-ps 2.5` on commit 791a099 with the header and cell netlist of the tt run above in the signoff environment variables, into /work/runs_dll/final/step2p5_tt) agreed with the 10 ps run as follows. The tolerance taken is 1 ps on a delay figure and one reference cycle on the lock time.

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

### CPU time

The CPU time is that of /usr/bin/time around signoff sim, with up to three of these runs and other work sharing the machine. The target was about 90 s a corner. tt took 112.4 s, and the corners and crossings 89.8 to 142.0 s. The lock run takes about 73 s at tt (ngspice's analysis time of the same deck, from rusage): its 80 cycles at a largest step of 10 ps cost about 40 000 time points of 3.4 Newton iterations each, and larger steps stall (below). The rest is the 31 mismatch runs, and a run that stalls costs its stalled part and a second run at half the step, so the corners with most stalls cost most.


## Design failures met

**Pump sources in triode.** With the first cut's 1-fin switches between the sources and the capacitor and four times the current, the sources' vds fell to about 0.1 V at ss_hot. The up and down currents then differed by 15 % there, and the loop locked 47 ps off T/4. With 4-fin switches in the same place the error was −15, −8 and −18 ps at tt, ss_hot and ff_cold. These were design runs of earlier revisions of the bench with 1 pF on vpump, which are not kept. The switches now sit on the rails, and the error is under 8 ps at the three corners.

**Stalled steps.** With trap and a largest step of 10 ps the lock run stopped on "timestep too small" at ff_cold (14.4 ns), and with 15 or 20 ps at tt. Gear at 15 and 20 ps stopped in the same way at tt and ff_cold, and gear at 10 ps ran the lock run at every corner and crossing. The stall names a bench inverter's node and moves with any change to the deck. A 0.5 fF load on those nodes, a 1 kΩ resistor before the first inverter and 1 MΩ from its nodes to mid-supply did not remove it. The mismatch runs stall at 10 ps in up to 23 of the 31 runs of a corner, so a stalled run is repeated at 5 ps and then at 2.5 ps. At ff_cold 2 runs and at ff_cold_rc_high 6 runs needed the third step.

**Singular gate loads.** Gate loads with drain, source and bulk on one rail, like the pair's dummy load, leave the devices' inner drain nodes singular at the operating point. Two seeds at tt then took 21 s each in place of 0.5 s, and with rshunt = 1e9 on that deck the operating point needed source stepping, which the bench's log check takes for a failure. The mismatch deck's loads are now inverters with their outputs free. The pair's dummy load is unchanged.

**A deck overwritten by its own include.** The first mismatch runs wrote the lines' copies to lines.sp, the name of the deck itself, and ngspice crashed on the recursive include. The copies are now copies.sp.

## Not done

- dll_mismatch is not met at any corner (Results). The starvers and floors run close to threshold with 2 and 1 fins, so a 14 mV offset moves a stage's current by roughly a third (an estimate from the spread, not a run). At 20 mV/√nfin the row would need the lines' devices many times larger, or a line in which the pair shares its delay devices. No such change was tried.
- The lock run's bias is a source at cgm_bias's level, not the block itself.
- The CPU target of about 90 s a corner is missed (112.4 s at tt, 89.8 to 142.0 s over all runs).
- The crossings ran only in this bench. The first cut's delay sweep did not run at the crossings.
- Supply steps, noise and the pair inside the loop are not in this bench. jinrel_core and the controller's DLL_WAIT are unchanged here.
