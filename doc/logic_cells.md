# Dividers, phase detector and output buffer

The feedback path divides the oscillator clock by N = 2·(3 + s0 + 2·s1) in two steps. A true single-phase clock (TSPC) counter, div345, divides by 3, 4 or 5, and a TSPC toggle flop, div2, divides its output by two, so the divided clock has 50 % duty whatever the first ratio. The phase detector xor_pd compares that clock with the reference and drives the loop filter. The output buffer clk_buf turns the two outputs of the oscillator's NAND latch into one clock for a 20 fF load. Every device is LVT with l=42n, twice the minimum, because flicker noise sets much of the jitter and speed allows it. The keepers are the exception, made weak with l=126n.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| div345 | clk | in | oscillator latch output q |
| div345 | s0, s1 | in | static ratio select |
| div345 | out | out | clock divided by 3, 4 or 5, to div2 |
| div2 | clk | in | div345 out |
| div2 | out | out | divided clock (clk_div), to xor_pd b and the controller |
| xor_pd | a | in | reference clock from its buffer |
| xor_pd | b | in | divided clock |
| xor_pd | y | out | detector output into R1 (100 kΩ) of the loop filter |
| clk_buf | q, qb | in | the two outputs of the oscillator's NAND latch |
| clk_buf | out | out | clock output, 20 fF |

Every block has the supply ports vdd and vss.

## div345

Three positive-edge TSPC flops form a shift register q1, q2, q3 with a feedback gate into the first flop. Each flop's first stage is an inverting gate that is transparent while the clock is low, and the flop output takes that gate's value at the rising edge, so every flop inverts. The first flop's gate is q1 = nor(q2, s1·q3, m3·q1), where m3 = nor(s0, s1). The second flop takes the static inverter output q1n, so that the ring q1, q2 has the one inversion a Johnson counter needs, and the third flop gives q3b, which a static inverter turns into q3.

| s1 | s0 | Ratio | Feedback | q1 q2 q3 sequence | out high |
|---|---|---|---|---|---|
| 0 | 0 | 3 | q1 = nor(q2, q1) | 100, 010, 001 | 1 of 3 cycles |
| 0 | 1 | 4 | q1 = not q2 | 100, 110, 011, 001 | 2 of 4 cycles |
| 1 | 0 | 5 | q1 = nor(q2, q3) | 100, 110, 011, 001, 000 | 2 of 5 cycles |
| 1 | 1 | 5 | as for 10 | | |

Every state outside these cycles falls into them within three clocks, so the counter starts by itself. The output edges all follow rising clock edges, and div2 uses only the rising edges of out, so the duty of out does not matter. The flop outputs float while the clock is low, so each carries a weak keeper, and the output pull-down stacks are sized to override it.

| Devices | Size (nfin) | Reason |
|---|---|---|
| clock input inverter | 1 N, 1 P | load on the latch output q is two fins |
| clock driver | 3 N, 3 P | drives the twelve clocked gates of the three flops |
| first-flop pull-up stack (q2, s1∥q3, m3∥q1, clock) | 3 each | four devices in series must charge the stage in half a 4 GHz period |
| first-flop pull-down branches | 1 (q2), 2 (two-high branches) | series devices doubled |
| second stage of each flop | 2 N in series, 1 P precharge | fast evaluation keeps the output glitch at the clock edge small |
| output stage of each flop | 2 P, 2 N in series | overrides the keeper |
| keepers | 1 N, 1 P, l=126n | weak, hold the floating flop outputs |
| output inverter | 3 N, 3 P | drives the div2 clock input and the wire |

## div2

A single TSPC flop whose first stage takes its own output p toggles at every rising edge of clk. The output p rises one stage later than it falls, because a rising p waits for the second stage to discharge. The output buffer compensates with a 2-fin pull-down on pn and a 3-fin pull-up on out. A keeper holds p through the low phase of clk, which is 6.7 ns at the slowest tested input (0.45 GHz divided by 5).

| Devices | Size (nfin) | Reason |
|---|---|---|
| first stage | 1 N, 1 P, 1 P clocked | light feedback load |
| second stage | 2 N in series, 1 P precharge | fast evaluation |
| output stage | 2 P, 2 N in series | overrides the keeper |
| keeper | 1 N, 1 P, l=126n | holds p while clk is low |
| pn inverter | 2 N, 1 P | duty trim |
| out inverter | 2 N, 3 P | duty trim, drives xor_pd b, the controller and the wire |

## xor_pd

The detector is the four-NAND2 XOR: n1 = nand(a, b), n2 = nand(a, n1), n3 = nand(b, n1) and y = nand(n2, n3). An input edge reaches y through two gates when the other input is low and through three when it is high. Over one period each of the four edges of a and b takes one of each, so the lengthening of one output pulse cancels the shortening of the next and the mean stays VDD·φ/π. What remains is set by the balance of rise and fall delays in the gates, and the pull-down stack of the output gate was trimmed to bring the mean at 90° to within 0.5° over corners. The alternate pulse widths leave a small 250 MHz component at y, which the loop filter must remove with the 500 MHz ripple.

| Devices | Size (nfin) | Reason |
|---|---|---|
| n1, n2, n3 | 1 P each, 2 N in series | symmetric inner gates, light input load |
| output gate | 2 P each, 3 N in series | small on-resistance against 100 kΩ, stack trimmed for zero mean offset |

## clk_buf

The latch output q rises one gate delay after its comparator trips and falls two delays after the other comparator trips, so a plain inverter on q gives about 52 % duty. The buffer takes both outputs. An inverter on q and a second inverter on qbn (qb inverted) drive the node z together. While q and qb are both high, which happens for one gate delay at every flip of the latch, the two inverters fight and z moves part way on the early event and the rest on the late one. Both edges of z therefore see the same mix of a one-delay event (q or qb rising) and a two-delay event (the other output falling), and the duty of z no longer depends on the latch delay. Four tapered inverters follow, so that each output edge passes two pull-ups and two pull-downs and the p-to-n strength ratio cancels over corners. The first of them has an extra pull-up fin that trims the remaining skew at z. Note that out is inverted from q (it is high while qb is high).

| Devices | Size (nfin) | Reason |
|---|---|---|
| inverters on q and qb | 2 N, 2 P each | equal load on both latch outputs, 4 fins each |
| inverter from qbn onto z | 2 N, 2 P | equal to the inverter on q |
| first output inverter | 3 N, 4 P | light load on z, skew trim |
| second and third | 6 N, 6 P and 12 N, 12 P | taper of about 2.2 |
| last | 28 N, 28 P | drives 20 fF |

## Testbenches

Each bench drives its clocks from a pulse source with 20 ps edges through two bench inverters of 2 fins, about the strength of the oscillator latch. Each block port that is driven or loaded carries 0.5 fF·wire_scale. The benches use `.options rshunt=1e10` (10 GΩ on every node, 70 pA at full supply), because without it the operating point fails at −40 °C with the nodes between off transistors nearly singular.

| Bench | Drive | Load | Runs |
|---|---|---|---|
| benches/div.sp | pulse at 0.45, 1.5, 2.0, 2.5 and 8.0 GHz through two inverters into div345 clk | div345 into div2, div2 into xor_pd b, 1 fF for the controller, xor_pd into 100 kΩ and 1 pF | every ratio at 0.45 and 8.0 GHz, then N = 6, 8 and 10 at lock |
| benches/xor_pd.sp | 250 MHz reference and divided clock, each through two inverters, b lagging a by 45°, 90° and 135° | 100 kΩ into 1 pF, started at VDD·φ/π | mean of y over four reference periods |
| benches/clk_buf.sp | NAND2 latch (3 P, 6 N per gate) set and reset by quarter-period low pulses half a period apart, 1 fF on q and qb | 20 fF | 2.0 and 2.5 GHz |

A ratio figure divN_ok is 1 when four consecutive output periods each lie within 1 % of an input period of N input periods, and 0 otherwise. A divider that does not run at all leaves a failed measurement, which voids the run.

The div bench's nine transients are kept short, since CI runs the bench at seven corners.

| Setting | Value | Reason |
|---|---|---|
| wait before the first measured edge | 4 input periods | the dividers reach their cycle within three clocks of the operating point |
| length of a ratio check | the wait and 5N + 6 input periods | five output edges of a count one too long (N + 1) still fit, so such a count reads as 0 |
| length of a lock-ratio run | the wait and 4N + 2 input periods | two rising edges of the divided clock |
| largest step | 1/250 of the input period, but at least 2 ps and at most 5 ps | 2.67 ps at 1.5 GHz, where 2 ps gave more than 400 steps a period. Scratch runs at 0.1 GHz, with 40 ps steps, stopped with 'timestep too small' on the driver's edges. |

Up to commit 1d55709 every run waited 20 input periods, lasted 7N + 2 more and used a 2 ps step. Scratch copies of the deck at tt that print the error of each measured output period gave ±0.05 % of an input period at 0.8 GHz (5 ps step) and ±0.23 % at 4.0 GHz (2 ps step), alternating from one period to the next, with waits of 20 and 8 input periods alike, against the 1 % allowed. The old 2 ps step at 0.8 GHz was not run with those prints.

Each column below comes from `signoff sim CONFIG div --corner CORNER --out build/NAME`, with signoff/jinrel.toml at tt, ss_hot and ff_cold and signoff/crossings.toml at ss_cold, on commit 1d55709 (before) and commit 0a88cfa (after). Every divN_ok was 1 in all eight runs. The duty moved by 0.001 points or less and the power by 0.1 % or less, and only at N = 6, the one lock ratio whose step changed.

| Figure | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold | ss_cold before | ss_cold |
|---|---|---|---|---|---|---|---|---|
| div2_duty_pct_n6 (%) | 50.0923 | 50.0913 | 50.0735 | 50.0729 | 50.1285 | 50.1286 | 50.0803 | 50.0799 |
| div2_duty_pct_n8 (%) | 50.0935 | 50.0936 | 50.0752 | 50.0753 | 50.1295 | 50.1296 | 50.0815 | 50.0815 |
| div2_duty_pct_n10 (%) | 50.0927 | 50.0927 | 50.0742 | 50.0742 | 50.1290 | 50.1289 | 50.0806 | 50.0807 |
| div_power_uw_n6 (µW) | 6.0203 | 6.0154 | 4.9793 | 4.9770 | 7.8164 | 7.8120 | 4.6699 | 4.6652 |
| div_power_uw_n8 (µW) | 7.1319 | 7.1319 | 5.8940 | 5.8940 | 9.2657 | 9.2657 | 5.5179 | 5.5179 |
| div_power_uw_n10 (µW) | 7.9900 | 7.9900 | 6.5916 | 6.5916 | 10.383 | 10.383 | 6.1784 | 6.1784 |
| CPU time (s) | 184 | 66 | 184 | 87 | 178 | 78 | 197 | 67 |

The CPU time is the user and system time of `signoff sim`, taken with `/usr/bin/time` while other simulations shared the machine. A second run of the old bench at tt took 197 s.

## Measured figures

All figures are from the schematic. They were made by `signoff sim signoff/jinrel.toml BENCH --corner CORNER` for BENCH div, xor_pd and clk_buf and CORNER tt, ss_hot and ff_cold, with `--out` set to a separate folder where two runs went in parallel.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| div3_ok, div4_ok, div5_ok at 800 MHz (before the low end moved) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| div3_ok, div4_ok, div5_ok at 450 MHz | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| div3_ok, div4_ok, div5_ok at 8000 MHz | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| div2_duty_pct at N = 6, 8, 10 (%) | 50.09, 50.09, 50.09 | 50.07, 50.08, 50.07 | 50.13, 50.13, 50.13 |
| div_power_uw at N = 8, div345 and div2 (µW) | 7.13 | 5.89 | 9.27 |
| xor_mean_v at 45°, 90°, 135° (V) | 0.1757, 0.3510, 0.5265 | 0.1660, 0.3326, 0.4998 | 0.1851, 0.3693, 0.5531 |
| xor_phase_err_deg_90deg (°) | 0.27 | 0.02 | 0.43 |
| xor_gain_v_per_rad (ideal VDD/π) | 0.2233 (0.2228) | 0.2125 (0.2117) | 0.2343 (0.2340) |
| xor_rise_ps, xor_fall_ps | 8.5, 9.1 | 13.3, 14.0 | 5.7, 6.3 |
| xor_power_uw | 1.72 | 1.33 | 2.32 |
| clk_buf_duty_pct at 2.0, 2.5 GHz (%) | 50.19, 50.24 | 49.86, 49.83 | 50.33, 50.42 |
| latch_q_duty_pct at 2.0, 2.5 GHz (%) | 53.28, 54.10 | 54.59, 55.73 | 52.42, 53.02 |
| clk_buf_rise_ps, clk_buf_fall_ps (20 to 80 %) | 17.1, 12.6 | 27.4, 18.5 | 10.8, 8.9 |
| latch_q_rise_ps (bench latch) | 19.6 | 30.2 | 13.4 |
| clk_buf_power_uw at 2.0, 2.5 GHz | 33.3, 41.7 | 28.9, 36.2 | 39.4, 49.3 |

The 8000 MHz row comes from the runs on commit e5fcbcc in the next section. The 4000 MHz point that it replaced also gave 1, 1, 1 at every corner. The latch_q figures describe the bench's own latch and show what the buffer removes. Its edges at ss_hot (30 ps) are slower than the 15 to 25 ps expected of the oscillator's latch, which makes the test harder, not easier.

## Other conditions

Each bench was also run once, outside CI, at two crossings of the specification's ranges and with doubled wire load. The commands were `signoff sim signoff/jinrel.toml BENCH --corner ss_hot --at temp=-40` (slow and cold), `--corner ff_cold --at temp=125 --at vdd=0.665` (fast and hot at low supply, R and C at 0.8) and `--corner tt --at wire_scale=2`.

| Figure | ss, −40 °C | ff, 125 °C, 0.665 V | tt, wire_scale 2 |
|---|---|---|---|
| every divN_ok at 800 and 4000 MHz | 1 | 1 | 1 |
| div2_duty_pct at N = 8 (%) | 50.08 | 50.14 | 50.06 |
| div_power_uw at N = 8 (µW) | 5.52 | 7.69 | 8.97 |
| xor_phase_err_deg_90deg (°) | 0.24 | 0.33 | 0.34 |
| xor_gain_v_per_rad | 0.2123 | 0.2122 | 0.2235 |
| clk_buf_duty_pct at 2.0, 2.5 GHz (%) | 50.36, 50.45 | 50.17, 50.21 | 50.25, 50.32 |
| clk_buf_rise_ps, clk_buf_fall_ps | 20.1, 14.8 | 16.3, 12.2 | 17.5, 12.9 |

No mismatch run was made on these blocks.

## Top of the input range

While the loop is closed, a reference beyond the bands' reach pulls vc toward a rail, and the oscillator can run in band 0 above the divider's earlier test point of 4.0 GHz before the lock check drops the loop. The search itself holds vc at the taps from 0.3 to 0.7 VDD. The div bench therefore tests the three ratios at 8.0 GHz, which lies above the fastest band at every corner and crossing, and above band 0 with vc at VDD wherever that was run. One frequency serves every corner, so the deck needs no corner table.

| Corner | Fastest band at vc = 0.7 VDD (GHz) | Band 0 at vc = VDD (GHz) | div345 at 8.0 GHz |
|---|---|---|---|
| tt | 5.05 | 5.28 | divides |
| ss_hot | 3.61 | 3.73 | divides |
| ff_cold | 7.45 | 7.86 | divides |
| ss_cold | 3.38 | not run | divides |
| ff_hot | 7.16 | 7.35 | divides |
| ss_hot_rc_low | 5.68 | 5.79 | divides |
| ff_cold_rc_high | 4.28 | not run | divides |

The first column is f_high_ghz of `signoff sim CONFIG osc --corner CORNER` on commit 9d39db8 (signoff/jinrel.toml for the three corners, signoff/crossings.toml for ff_hot and ss_hot_rc_low), and for ss_cold and ff_cold_rc_high that of the CI run of commit f0ebbe3, all schematic. The second comes from a scratch copy of the osc bench's deck for band 0 with vc at VDD and div2 added behind div345, on the circuits of commit 9d39db8 (schematic, not kept in the project). In those scratch runs the oscillator latch clocked div345 at each ratio, and after the first period of each, every div345 period held exactly 3, 4 or 5 oscillator periods and every div2 period twice that, over at least seven div345 periods at all five corners. The same deck with vc at 0.7 VDD at ff_cold (7.45 GHz) gave the same result.

The osc bench does not cover this. It clocks div345 from the latch at every band and tap, but only at ratio 4 and only as a load. It records q, the ramps and the supply current, and each run is only as long as the frequency measurement needs (1.76 ns in band 0, about 4.6 oscillator periods in the other bands).

The last column is divN_ok of `signoff sim CONFIG div --corner CORNER` on commit e5fcbcc, the bench with 8.0 GHz in place of 4.0 GHz (schematic). Every divN_ok at 800 and 8000 MHz was 1 at all seven corners. The lock-ratio runs did not change, and at the four corners that both tables hold their duty and power equal those of the earlier runs above to the printed digits.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|
| div2_duty_pct_n8 (%) | 50.094 | 50.075 | 50.130 | 50.081 | 50.144 | 50.075 | 50.130 |
| div_power_uw_n8 (µW) | 7.1319 | 5.894 | 9.2657 | 5.5179 | 7.6853 | 5.894 | 9.2657 |
| CPU time (s) | 46.5 | 48.3 | 46.1 | 47.9 | 51.7 | 51.0 | 46.3 |

The CPU time is the user and system time of `signoff sim`, one run at a time. On the same machine the bench of commit 9d39db8, at 0.8 and 4.0 GHz, took 52.7 s at tt, and a scratch copy at 0.8, 4.0 and 8.0 GHz took 61.9 s. The 4.0 GHz point was dropped because it is neither an end of the range nor a lock ratio, and the lock-ratio runs already clock the dividers at 1.5, 2.0 and 2.5 GHz.

Scratch copies of the deck at other frequencies give the margin. div345 divided correctly up to 9 GHz at ss_hot and counted 6 in place of 5 at 10 GHz. It was correct at 10 GHz at tt, 11 GHz at ff_hot, 9 GHz at ss_cold and 14 GHz at ff_cold, the highest tried at each. No change to the divider was needed.

In every ratio check the measured output periods alternate about N input periods by 0.5 to 0.75 ps. At any one corner this changes little with the input frequency (0.45 to 14 GHz were run), and a 1 ps step at ff_hot and 8.0 GHz moved it by less than 0.01 ps. A scratch copy at tt and 8.0 GHz without div2 and xor_pd gave no alternation (below 0.001 %), so it comes from div2, whose clock input loads d345 differently in its two states. At 8.0 GHz this uses 0.60 % of the 1 % allowed at ff_hot, the worst corner.

The bottom of the range was tested at 0.8 GHz, while the slowest band reaches 0.584 GHz at ss_hot in the osc run above and 0.487 GHz at ss_cold in the CI run of commit f0ebbe3. Scratch copies of the deck divided correctly at 0.55 GHz at ss_hot, 0.45 GHz at ss_cold and 0.75 GHz at tt, and at 0.2 GHz at tt, ss_hot and ff_cold with the step held at 5 ps. The bench now tests 0.45 GHz, below the slowest band at every corner and crossing, and the model's divider range assertion reads 0.45 to 8.0 GHz. In `signoff sim CONFIG div --corner CORNER` with signoff/jinrel.toml at tt, ss_hot and ff_cold and signoff/crossings.toml at ss_cold (schematic, the commit that moved the low end) every divN_ok was 1, and each run took 60 to 62 CPU seconds against about 47 s with 0.8 GHz, because a 0.45 GHz run needs more steps.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The first div345 stuck with q1 high. | Each TSPC flop inverts, so a ring of two flops has no net inversion, and the first gate had been drawn as nand(q2b, xb), which latches the complement of q1. | The second flop takes q1n from a static inverter and the first flop's gate became the complex nor(q2, s1·q3, m3·q1) on true inputs. |
| No operating point at ff_cold (and at tt at −40 °C), in every run of the div bench. | The TSPC outputs float while the clock is low, and nodes between off transistors have almost no conductance at −40 °C. | Weak keepers (l=126n) on the flop outputs, with the output pull-down stacks raised to 2 fins. That was not enough for the divide-by-5 setting, and the benches add a 10 GΩ shunt on every node (rshunt). A 1 TΩ shunt still failed. |
| div2 duty 49.5 % at ss_hot (20 ps short at 250 MHz) once the keeper was added. | p rises one stage later than it falls, and the keeper slows both edges. | 2-fin pull-down on pn and 3-fin pull-up on out, giving 50.07 to 50.13 % over corners. |
| First clk_buf gave 45.7 to 48.3 % duty over corners at 2.5 GHz. | Three output inverters of equal p and n fins. The weaker pull-ups delayed the rising output edge, more at ss_hot, and z had a 3.7 ps skew of its own. | Four inverters, so the p-to-n ratio cancels, 2-fin input inverters, and one extra pull-up fin in the first inverter. |
| xor_pd mean 0.2° to 0.9° below VDD·φ/π at 90°. | The mean follows the rise-to-fall delay balance of the gates, and the 4-fin pull-down stack made y fall early. | Output pull-down stack reduced to 3 fins, giving +0.02° to +0.43°. |
