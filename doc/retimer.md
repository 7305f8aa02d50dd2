# Retimer

The retimer makes the loop's two divided clocks from flops on the oscillator's own clock. div_i is clk_div (the output of div2) sampled by one flop on the latch output q, and div_q is div_i delayed by N/4 oscillator periods in a short shift register of the same flops. In lock N oscillator periods make one reference period, so div_q − div_i is a quarter of the reference period up to the flops' own error. At N = 8 the two periods come from flops on q. At N = 6 and 10 the last half period comes from a flop on qb, whose rising edge follows its own comparator's trip as q's rising edge does.

jinrel_core does not carry the retimer yet. The retime bench signs it off as a cell, and the core that used it with the turned DLL is recorded in doc/dll_turned.md and not in use, so clk_div in the core is still div2's output.

Four positive-edge TSPC flops of div2's kind form the register (circuits/retimer.sp). Each flop inverts into its dynamic output x, which floats while its clock is low, so a static inverter p restores the polarity of div, holds x through a weak keeper and drives the next flop or an output gate. Flop 1 samples div on q, flops 2 and 3 follow on q, and flop 4 samples on qb the output of flop 2 (s1 low, N = 6) or of flop 3 (s1 high, N = 10). div_q is taken from flop 3 at N = 8 and from flop 4 otherwise, through a pair of transmission gates. div_i passes one transmission gate of the same size that is always on, so both outputs see the same series resistance and the DLL's tap selection can be matched on div_i.

q and qb each drive a copy of div345's input buffer (a 1-fin inverter, then a 3-fin driver). The q driver clocks three flops and the qb driver one, so the qb driver also carries an inverter with the clocked fins of the two flops it lacks, and qb's edge reaches flop 4 as q's reaches flop 1.

## Ports

| Port | Direction | Function |
|---|---|---|
| q, qb | in | the oscillator latch's outputs (relax_osc q and qb) |
| div | in | clk_div, the output of div2 |
| s0, s1 | in | ratio select of div345: N = 2·(3 + s0 + 2·s1), N = 10 whenever s1 is high |
| div_i | out | div retimed by one flop on q |
| div_q | out | div_i delayed by N/4 oscillator periods |
| vdd, vss | supply | |

div_i is meant for one xor_pd input, the first stage of a DLL line (about a 2-fin inverter) and the controller's clk_div pin. div_q is meant for one xor_pd input and one input of the phase-frequency detector.

## Devices

The cell has 80 devices, all LVT with l = 42 nm except the keepers.

| Group | Devices | Size (nfin) | Reason |
|---|---|---|---|
| clock input inverters on q and qb | 4 | 1 N, 1 P | the same two-fin load on each latch output as div345's input |
| clock drivers | 4 | 3 N, 3 P | twelve clocked gates on q, as in div345 |
| qb driver's dummy inverter | 2 | 8 N, 4 P | the clocked fins of two flops, so both drivers carry the same load |
| ratio decode (s1n, sel8n = nand(s0, s1n), sel8) | 8 | 1 | static select |
| TSPC flops, four of nine devices | 36 | as div2 | first stage 1 fin, second stage 2 N in series and 1 P precharge, output stage 2 P and 2 N in series to override the keeper |
| restoring inverters p | 8 | 3 N, 3 P | drive the output gate and its load, and the same on every flop so that their outputs are loaded alike |
| keepers | 8 | 1 N, 1 P, l = 126 nm | weak, hold x while the clock is low |
| half-period data select | 4 | 1 | drives one flop input |
| output gates | 6 | 2 N, 2 P | the tap select on div_q and its always-on copy on div_i |

An earlier estimate of about 50 devices counted only the four flops and the tap select. The keepers with their restoring inverters (16), the full decode of s0 and s1 (8) and the matched qb driver with its dummy (6) take the count to 80.

## Testbench

The retime bench (benches/retime.py, signoff/retime.toml) runs div345, div2 and the retimer from a differential clock. Two complementary pulses with 20 ps edges each pass a kit INVx1 and INVx2 (ASAP7 LVT cells from the kit's CDL netlist), which give q and qb, and qb carries a copy of div345's input inverter so that both latch outputs see the same load. The outputs carry the gate fins of their intended loads as inverters (an xor_pd input is 2 P and 4 N fins, and the DLL stage and the detector input 2 fins each), 0.5 fF of wire on each output and another 0.5 fF on div_i for the controller's pin. Every deck starts from zero with its supplies ramped over 20 ps.

The bench makes these runs at the corner and at both ends of its die's temperature and supply (−40 °C at 0.665 V and 125 °C at 0.735 V, the corner's header with a later `.temp` line):

| Run | Clock | Length | Step | Gives |
|---|---|---|---|---|
| lock ratio, N = 6, 8, 10 | N × 250 MHz (1.5, 2.0, 2.5 GHz) | 4 clock periods, one reference period and N/4 + 1 clock periods | 4 ps | divider delay, time to the sampling edge, div_i's lag, the quarter error, supply power |
| window | 2.5 GHz, the shortest precharge phase | 620 ps | 2 ps | the first flop's setup and hold times |
| fast, N = 6, 8, 10 (corner only) | 8.0 GHz | one divided period and 5.5 more | 2 ps | div_i and div_q periods |

A run that stops on "timestep too small" is repeated at half and then a quarter of its step.

The divider delay is the time from q's rising edge to div's edge after it, for both edges of div. The first flop's clock-to-output delay is taken from q's rising edge to div_i. Its setup time for one data edge is the least lead of div's edge over the q edge at which that delay stays within 10 % of its value with the data 100 ps ahead. Its hold time for one data edge is the least delay of div's edge after the q edge at which the flop still takes and keeps the level sampled at that edge, with the same 10 % bound. Each is found by seven bisection steps between 100 ps ahead (taken) and 100 ps after (missed), in the source's time, so the resolution is 1.6 ps, and the offset is read at the retimer's pins. The setup margin is the time from div's edge to the q edge that samples it, less the setup time for that data edge, and the hold margin is div's delay after the previous q edge less the hold time for that data edge. The flop's clock arrives through its two-inverter buffer after q's edge, so a rising data edge is still taken 20 to 33 ps after q's edge (a negative setup time), and a rising data edge up to 27 to 44 ps after it still disturbs the sample, because it stops the second stage's evaluation.

| Figure | Definition |
|---|---|
| retime.margin_min_ps | least setup or hold margin over both edges of div, 1.5, 2.0 and 2.5 GHz, at the corner and at both ends of its die |
| retime.ok_8000mhz | 1 when four consecutive periods of each edge of div_i and div_q lie within 1 % of N input periods at 8.0 GHz, for N = 6, 8 and 10 |
| eps_ps_nN_rise, eps_ps_nN_fall | (div_q − div_i) − N/4 · T_osc on that edge, less the bench clock's own half-period error at N = 6 and 10 |
| lag_div_ps_nN_EDGE, lag_q_ps_nN_EDGE | div_i's edge after div's edge, and after the q edge that sampled it |
| power_uw_2000mhz | mean power of the retimer's own supply over one reference period at N = 8 |
| div_delay_period_share_max | largest divider delay as a share of the clock period, over the three frequencies and the three dies |

The rows are retime_margin (at least 20 ps) and retime_8ghz (at least 1). The ends of the die are taken into the same least margin, and the bench prints the least margin at each end as well.

## Results

Each column is `signoff sim CONFIG retime --corner CORNER --out build/retime_CORNER` on commit bdc85ba (signoff/jinrel.toml for tt, ss_hot and ff_cold, signoff/crossings.toml for the crossings), schematic. The retimer's netlist is that of commit 29e8350. The later change to the bench's search bookkeeping printed the same figures at tt. Margins, delays and lags in ps, power in µW.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| Divider delay at 1.5, 2.0, 2.5 GHz | 131.7, 132.0, 131.7 | 176.9, 177.2, 176.7 | 104.0, 104.3, 104.0 | 142.4, 142.7, 142.3 | 140.6, 141.0, 140.7 | 176.9, 177.2, 176.7 | 104.0, 104.3, 104.0 |
| Setup margin at 1.5, 2.0, 2.5 GHz | 535.1, 368.1, 268.4 | 487.2, 320.3, 220.7 | 564.3, 397.3, 297.6 | 521.5, 354.5, 254.9 | 527.6, 360.6, 260.9 | 487.2, 320.3, 220.7 | 564.3, 397.3, 297.6 |
| Hold margin at 1.5, 2.0, 2.5 GHz | 97.0, 97.3, 97.0 | 133.2, 133.5, 133.0 | 74.2, 74.4, 74.2 | 106.7, 106.9, 106.6 | 102.5, 102.9, 102.6 | 133.2, 133.5, 133.0 | 74.2, 74.4, 74.2 |
| Setup time, rising and falling data | -24.6, -0.2 | -32.8, 2.7 | -19.6, -1.6 | -26.3, 2.8 | -26.1, -1.6 | -32.8, 2.7 | -19.6, -1.6 |
| Hold time, rising and falling data | 34.0, 4.9 | 43.7, 5.0 | 27.5, 6.3 | 35.7, 3.4 | 35.4, 6.2 | 43.7, 5.0 | 27.5, 6.3 |
| Least margin at −40 °C, 0.665 V | 92.7 | 106.6 | 83.2 | 106.6 | 83.2 | 106.6 | 83.2 |
| Divider delay at −40 °C, 0.665 V (largest) | 126.3 | 142.7 | 114.7 | 142.7 | 114.7 | 142.7 | 114.7 |
| Least margin at 125 °C, 0.735 V | 103.6 | 118.1 | 92.9 | 118.1 | 92.9 | 118.1 | 92.9 |
| Divider delay at 125 °C, 0.735 V (largest) | 141.1 | 159.3 | 128.8 | 159.3 | 128.8 | 159.3 | 128.8 |
| **retime.margin_min_ps** (row: at least 20) | 92.7 | 106.6 | 74.2 | 106.6 | 83.2 | 106.6 | 74.2 |
| Largest divider delay over the period | 0.352 | 0.442 | 0.321 | 0.397 | 0.352 | 0.442 | 0.321 |
| div_i after div, rising, N = 6, 8, 10 | 599.4, 432.4, 332.7 | 574.7, 407.8, 308.2 | 615.6, 448.8, 348.9 | 593.5, 426.6, 326.9 | 596.3, 429.2, 329.6 | 574.7, 407.8, 308.2 | 615.6, 448.8, 348.9 |
| div_i after div, falling, N = 6, 8, 10 | 607.2, 440.2, 340.5 | 587.8, 420.6, 321.0 | 618.7, 451.7, 351.9 | 603.3, 436.3, 336.6 | 602.0, 434.8, 335.1 | 587.8, 420.6, 321.0 | 618.7, 451.7, 351.9 |
| div_i after its q edge, rising and falling (N = 8) | 63.6, 72.2 | 84.9, 97.7 | 50.7, 56.0 | 69.2, 79.0 | 67.6, 75.8 | 84.9, 97.7 | 50.7, 56.0 |
| eps, rising, N = 6, 8, 10 | -3.1, -5.5, -2.6 | -5.1, -8.5, -4.5 | -1.8, -3.7, -1.4 | -3.8, -6.2, -3.2 | -2.8, -5.5, -2.4 | -5.1, -8.5, -4.5 | -1.8, -3.7, -1.4 |
| eps, falling, N = 6, 8, 10 | -1.9, -3.4, -2.1 | -2.7, -4.8, -3.0 | -1.2, -2.3, -1.3 | -2.4, -4.0, -2.6 | -1.7, -3.3, -1.9 | -2.7, -4.8, -3.0 | -1.2, -2.3, -1.3 |
| Supply power at 2.0 GHz (µW) | 9.1 | 7.5 | 11.8 | 6.9 | 9.9 | 7.5 | 11.8 |
| **retime.ok_8000mhz** (row: at least 1) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| CPU time of the bench (s) | 102.3 | 127.1 | 135.6 | 120.0 | 144.7 | 121.6 | 165.7 |

The divider delay stays under 45 % of the clock period at every corner and die, so the first flop's window never nears div's edges, and clk_div itself can be retimed. The least margin is a hold margin at every corner, and the smallest, 74.2 ps, is at ff_cold. The retimer, div345 and div2 hold no resistor or capacitor that the corners scale, so ss_hot_rc_low and ff_cold_rc_high repeat ss_hot and ff_cold, ss_cold repeats the cold end of the ss dies, and the ends of each die depend on its process alone.

The quarter error is taken with the bench's loads. At N = 8, where both output flops are on q, it is the difference of the two outputs' loads (the controller's pin wire on div_i) and of the restoring inverters' loads (flop 2's input on flop 1). At N = 6 and 10 the path through flop 4 on qb delays div_q by 1.9 to 4.0 ps more than flop 3 on q. The DLL's last gates balance the loads.

The CPU time is the bench's own count of user and system time (its last stderr line), with another bench sharing the machine. At tt `/usr/bin/time` gave 102.8 s of user time for `signoff sim`. Of that, the three dies' windows took about 38 s (30 runs each), the nine lock-ratio runs about 38 s and the three 8 GHz runs about 28 s. At the ff corners two lock-ratio runs stalled at 4 ps and ran again at 2 ps, which took the bench to 136 to 166 s. The seven corners together took 918 s (15.3 minutes).

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first window deck found no operating point at −40 °C and 0.665 V, with the matrix singular at the qb dummy's inner nodes. | The dummy load was a pair of devices with drain and source tied to a rail. | The dummy became an inverter (commit 29e8350). The operating point still failed every gmin and source stepping at −40 °C, with the keepers' bistable nodes, so every deck now starts from zero with its supplies ramped. |
| Lock-ratio runs stopped with "timestep too small" on 4 and 5 ps steps. | The kit's extracted .sp netlist of the clock inverters carries sub-attofarad parasitics, and the inverters' inner nets had no wire load. | The bench takes the kit's CDL netlist, the inner nets carry 0.15 fF of wire, and a stalled run is repeated at half its step. |
| The first full bench took 159 s of CPU at tt. | Eight bisection steps over 300 ps, window runs of 850 ps, and reruns of stalled lock decks. | Seven steps over 200 ps, runs of 620 ps and no stalls at tt: 102 s. |
