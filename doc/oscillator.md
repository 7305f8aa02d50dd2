# Relaxation oscillator

The oscillator is a differential relaxation oscillator. A source-follower converter (vi_conv) turns the control voltage vc into a current isrc, and ramp_core steers that current into one of two capacitor banks while it holds the other bank at vss. Each ramp drives its own inverter comparator (inv_comp). When the charging ramp reaches the comparator's trip point, the comparator pulls one input of a NAND2 SR latch (sr_latch) low, the latch flips, and the current moves to the other ramp. A constant-gm bias (cgm_bias) supplies vbn to the comparators. The period is

T = 2·(C·ΔV/I + t_d)

where C is the bank capacitance, ΔV the ramp swing up to the trip point, I the mirror current and t_d the delay of comparator, latch and steering switch. While the ramp term dominates, f is proportional to I, so the fractional gain Kv/f is close to the same in every band.

Every block except cgm_bias is sized six times larger than the first design, for lower noise (see Noise scale below).

## Blocks

| Block | Ports | Contents |
|---|---|---|
| cgm_bias | vdd vss en vbn vbp | constant-gm core with a 1:4 NMOS pair and Rb, start-up, power-down clamps |
| vi_conv | vdd vss en vc isrc | SLVT follower with Rs, offset resistor Roff, PMOS mirror 1:3 to isrc |
| ramp_core | vdd vss isrc q qb ra rb | gate drivers, PMOS steering pair, NMOS reset switches, start-up breaker |
| cap_bank | vss ramp t1 … t15 | fixed C0 and 15 switched units in geometric progression |
| inv_comp | vdd vss vbn in out | two inverter gain stages and a level shifter with a vbn tail |
| sr_latch | vdd vss sn rn q qb | cross-coupled NAND2 |
| relax_osc | vdd vss isrc t1 … t15 vbn q qb | ramp_core, two cap_bank, two inv_comp, sr_latch |

## Operation

### Converter

The follower Nf sits between the mirror diode Npd and Rs, so its current is (vc − Vgs)/Rs. Roff runs from the diode node to vss and carries the larger, fixed part of the reference current, which sets the centre frequency. The mirror copies the sum three times into isrc. At tt the output is 1.19 mA at vc = 0.3·VDD, 1.37 mA at 0.5·VDD and 1.57 mA at 0.7·VDD, with isrc held at 0.3 V (DC sweep of vi_conv alone). At ff_cold, vc − Vgs is 53 mV at vc = 0.3·VDD in the same sweep. The enable switches Nsw1 and Nsw2 sit at the foot of Rs and Roff, and Npoff pulls the mirror gate to vdd when en is low.

### Ramps and steering

ra charges while q is high and rb while q is low. A local inverter on each latch output drives both the steering PMOS and the reset NMOS of one side, so the steering and reset switches of a side move together. The reset NMOS must empty the largest bank well inside the idle half period.

The steering PMOS is what limits the mirror's headroom. Its gate is driven to vss, so isrc must stay at least one Vsg above vss while the ramp is low, and one drain drop above the ramp near the trip point. With 288 fins that Vsg is about 0.3 V at full current, which leaves the mirror output saturated up to the trip point at 0.665 V. The start-up breaker (a two-transistor stack on rb gated by q and qb, with an idle copy on ra) resets rb whenever both latch outputs are high, which is the oscillator's otherwise stable DC state.

Each cap_bank has C0 = 291.9 fF and units of 47.8 fF·1.12^(k−1) (47.8 to 233.5 fF) under a bottom-plate NMOS switch whose fin count follows the unit size. Band code k sets t1 … tk high, so code 0 is the fastest band. The units grow by 12 % from one to the next.

### Comparator

The ramp drives the first inverter directly, so the comparator trips where that inverter passes through its own trip point, and the second inverter adds gain at its trip point as the first one's output falls. The third stage is the level shifter. It is an inverter whose pull-down passes through a tail device biased from vbn, and it gives the active-low level that the latch inputs need. The osc testbench's DC sweep, with cgm_bias driving vbn, puts the trip point at 0.326 V (ss_hot), 0.337 V (tt) and 0.350 V (ff_cold).

A self-biased inverter with a coupled input was not used, because the ramp returns to vss every cycle and such a stage would hold its bias at the ramp's average, so the threshold would move with band and frequency. Taking the ramp directly keeps the threshold a fixed fraction of the supply. The inverters conduct only while the ramp crosses the trip point.

The tails of both comparators hang on vbn with no decoupling. Their drain swing couples about 30 mV of ripple onto vbn at ff_cold, once a cycle and the same in every cycle. In a scratch run of band 15 at ff_cold, 200 fF on vbn (100 fF for each comparator) cut it to 6 mV, but it delayed the bias start-up by several nanoseconds, so the testbench's runs had to be lengthened to settle, and it was left out.

### Latch and output

A trip on ra pulls rn low, qb rises one NAND delay later and q falls after two. The duty of q is therefore skewed by one NAND delay. clk_buf takes matched events from q and qb, so the latch does not correct it.

## Sizes

| Device | Model | l | Fins or value | Reason |
|---|---|---|---|---|
| vi_conv Nf | nmos_slvt | 42n | 384 | vc − Vgs above 50 mV at 0.3·VDD at ff_cold |
| vi_conv Rs, Roff | R | | 1.467 kΩ, 1.075 kΩ (×res_scale) | Kv/f and centre current |
| vi_conv Nsw1, Nsw2 | nmos_lvt | 21n | 96 | about 50 Ω, small next to Rs and Roff |
| vi_conv Npd, Npo | pmos_slvt | 42n | 120, 360 | low Vsg, ratio 3 |
| vi_conv Npoff | pmos_lvt | 21n | 6 | pulls the mirror gate to vdd when disabled |
| ramp_core drivers | pmos_lvt, nmos_lvt | 21n | 60, 42 | drive 432 fins of switch gate |
| ramp_core steering | pmos_slvt | 21n | 288 | Vsg about 0.3 V, mirror saturated at 0.665 V |
| ramp_core reset | nmos_lvt | 21n | 144 | empties the largest bank in time |
| ramp_core start-up breaker | nmos_lvt | 21n | 144 and 144 in series, idle copy on ra | pulls rb below the trip point against isrc |
| cap_bank C0 | C | | 291.9 fF (×cap_scale) | top band frequency |
| cap_bank unit k | C | | 47.8 fF·1.12^(k−1) (×cap_scale) | 12 % steps |
| cap_bank switch k | nmos_lvt | 21n | 12 to 54 | on-resistance follows the unit |
| inv_comp stage 1, 2 | pmos_lvt, nmos_lvt | 21n | 24/24, 24/24 | trip near mid-supply, speed |
| inv_comp level shifter | pmos_lvt, nmos_lvt, nmos_slvt tail | 21n, 42n tail | 12, 24, 96 | fast falling edge |
| sr_latch NAND2 | pmos_lvt, nmos_lvt | 21n | 24, 24 | drives the ramp_core inverters and the loads |
| cgm_bias Nn1, Nn2 | nmos_slvt | 42n | 4, 16 | gm ratio 4, low Vgs |
| cgm_bias Np1, Np2 | pmos_slvt | 42n | 8 | low Vsg |
| cgm_bias Rb | R | | 6 kΩ (×res_scale) | bias current |

The comparator, latch and switches use the minimum length for speed. The converter, mirror and bias use 42 nm to lower flicker noise.

## Noise scale

The first random-jitter estimate of the loop (the jitter script's first result, an estimate) was 6.23 ps at tt, 7.64 ps at ss_hot and 5.22 ps at ff_cold, against the specification's 5 ps and the 4 ps stretch goal. It was made on the oscillator before the steering repair and before this scale. A relaxation oscillator's jitter at a given frequency falls about as 1/√k when its capacitance, currents and device widths all rise by k, because the charge per cycle rises by k while the noise charge rises by √k. The oscillator budget is 3.0 ps, and (7.64/3.0)² = 6.5, so k was set to 6, the largest factor considered, with power as the cost.

Every transistor and bank capacitor in vi_conv, ramp_core, cap_bank, inv_comp and sr_latch was scaled by 6: Rs and Roff were divided by 6, and every fin count and bank capacitance multiplied by 6. cgm_bias was left as it is, because the comparator tails draw six times the current from the same vbn through their own width. The wire loads and the loads of clk_buf and div345 did not scale, so t_d fell and every band rose, by 2 % at the slow end and 9 % at the fast end at tt. The bank capacitance was then raised by a further 7.4 % to put 2.0 GHz back at the middle of band 8, so the banks are 6.44 times their first size.

The jitter estimate has not been rerun on the scaled oscillator, so the gain in noise is expected, not measured. The figures below come from `signoff sim signoff/jinrel.toml osc --corner tt` on the circuits before and after the scale (schematic).

| Figure at tt | Before the scale | After the scale |
|---|---|---|
| oscillator-side supply current, band 8, vc = 0.5·VDD (µA) | 370 | 2014 |
| the same as power (mW) | 0.26 | 1.41 |
| band 8 at vc = 0.3, 0.5, 0.7·VDD (GHz) | 1.779, 2.017, 2.271 | 1.749, 1.996, 2.263 |
| kvf_per_v (/V) | 0.872 | 0.920 |

## Measured band plan

The osc testbench (benches/osc.py, run by `signoff sim signoff/jinrel.toml osc --corner CORNER` and `signoff sim signoff/crossings.toml osc --corner CROSSING`) runs every band at vc = 0.3, 0.5 and 0.7·VDD with cgm_bias and vi_conv driving relax_osc, clk_buf on q and qb into 20 fF and div345 clocked from q (s0 = 1, s1 = 0). clk_buf and div345 run from their own supply source, so the current of vdd is that of the oscillator side (cgm_bias, vi_conv and relax_osc). Each run starts from zero (uic) with the latch set and both ramps empty, and the frequency is taken from settled rising edges of q. The ramp share is the time from the ramp's start, extrapolated back from its crossings of 20 % and 70 % of the trip point, to the trip point from the DC sweep, as a share of the half period. A rising crossing of the trip point within half a period of the ramp's previous one is not a trip (see the design failures). kvf_per_v is (f(0.7·VDD) − f(0.3·VDD))/(0.4·VDD·f(0.5·VDD)) for the band closest to 2.0 GHz at 0.5·VDD, and osc_supply_ua is the mean current of vdd over the settled cycles of the same run. The decks use gear integration (see the design failures).

### Run settings

Each run is as short as the measurement allows, because the 48 transients are most of the testbench's CPU time and the model bench repeats them.

| Setting | Value | Reason |
|---|---|---|
| integration | gear, reltol = 1e-4 | trap's time step collapses at a latch edge in some ff_cold runs |
| largest step | 1/200 of the expected period, held between 1 and 4 ps | a 7 ps limit stopped band 15 at tt with "timestep too small" in a scratch run of the same deck |
| edges | one rising edge skipped, then two settled periods counted | the settled periods agree within 0.02 %, and an even count cancels the alternation of about 0.03 % between successive periods |
| expected frequency | f(b−1)²/f(b−2) from the two faster bands at the same vc, and f(0)/1.12 for band 1 | the ratio of adjacent bands changes slowly, so the prediction lay at most 3.2 % above the result in the band tables of tt, ss_hot, ff_cold and ss_hot_rc_low |
| run length | 4.4 periods at 0.95 times the expected frequency | the first rising edge of q comes one period after the start |
| band 0 | 1.76 ns (4.4 periods at 2.5 GHz) at a 1 ps step | nothing is known of the first band, whose lowest frequency was 3.05 GHz (ss_hot) in the runs above, and a slower one only doubles the run |
| retry | a run that has not settled is doubled, up to four tries | |

The model bench takes its oscillator table from the same function (osc.settled_run). Its later control voltages predict each band from that band's frequency at the previous vc, scaled by the rise of the band above it.

tests/test_osc.py checks the frequency, ramp share and supply current on synthetic oscillators of 2.0 and 2.5 GHz with known ramp shares of 70 and 55 % and mean currents of 300 and 120 µA, a ramp that crosses the trip point a second time during its reset, a supply current of the wrong sign and a table without its current column, the prediction of the next band, and the least overlap on band tables whose worst pair comes first or last, with a gap, a single band and a flat band.

Band frequencies at tt (GHz), from `signoff sim signoff/jinrel.toml osc --corner tt`, schematic:

| Band | vc = 0.3·VDD | 0.5·VDD | 0.7·VDD |
|---|---|---|---|
| 0 | 4.117 | 4.583 | 5.050 |
| 1 | 3.730 | 4.183 | 4.648 |
| 2 | 3.375 | 3.807 | 4.261 |
| 3 | 3.050 | 3.458 | 3.893 |
| 4 | 2.727 | 3.097 | 3.493 |
| 5 | 2.442 | 2.778 | 3.139 |
| 6 | 2.189 | 2.494 | 2.824 |
| 7 | 1.955 | 2.229 | 2.525 |
| 8 | 1.749 | 1.996 | 2.263 |
| 9 | 1.562 | 1.783 | 2.022 |
| 10 | 1.396 | 1.595 | 1.811 |
| 11 | 1.247 | 1.426 | 1.619 |
| 12 | 1.114 | 1.276 | 1.449 |
| 13 | 0.996 | 1.140 | 1.296 |
| 14 | 0.889 | 1.019 | 1.158 |
| 15 | 0.794 | 0.910 | 1.035 |

Band 8 puts 2.0 GHz at 49 % of its tuning window at tt. Adjacent bands differ by about 11.9 % at the slow end of the bank and 9.6 % at the fast end, where t_d is a larger part of the period.

Results at each corner, schematic, from `signoff sim signoff/jinrel.toml osc --corner CORNER --out build/new_osc_CORNER` on commit 597ea4e, which has the run settings above. The columns marked "before" come from the same command on commit 1d55709, with four counted periods, a run length from 0.9 times the previous band's frequency divided by 1.12, and every rising crossing of the trip point taken as a trip.

| Figure | Limit | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|---|
| f_low_ghz (GHz) | at most 1.5 | 0.7943 | 0.7943 | 0.5841 | 0.5841 | 1.2052 | 1.2052 |
| f_high_ghz (GHz) | at least 2.5 | 5.0500 | 5.0505 | 3.6139 | 3.6137 | 7.4515 | 7.4515 |
| overlap_min_pct (%) | at least 25 | 57.85 | 57.85 | 51.32 | 51.29 | 60.30 | 60.35 |
| ramp_share_pct (%) | at least 50 | 87.46 | 87.47 | 79.79 | 79.82 | 93.07 | 90.08 |
| kvf_per_v (/V) | | 0.9201 | 0.9206 | 0.8451 | 0.8452 | 0.9418 | 0.9417 |
| osc_supply_ua (µA) | | 2013.9 | 2013.7 | 1668.5 | 1668.5 | 2606.9 | 2606.9 |
| CPU time (s) | | 242 | 164 | 270 | 182 | 232 | 168 |

The CPU time is the user and system time of `signoff sim` for the whole testbench (48 transients and one DC sweep, one ngspice run at a time), taken with `/usr/bin/time` while other simulations shared the machine. Over these corners and ss_hot_rc_low (below), the new settings keep every printed frequency within 0.02 %, the overlap within 0.06 points, kvf_per_v within 0.08 % and the supply current within 0.01 %. ramp_share_pct moves by 0.03 points or less except at ff_cold, where the trip fix removes false trips from the band that sets it (the same ff_cold waveforms of commit 1d55709 give 90.06 % under the new rule). The band table at tt above is from commit 1d55709, and the new run differs from it by at most 0.001 GHz in any entry. Over the four corners no entry of the band table moved by more than 0.07 %.

## Crossings

The specification's ranges allow four combinations outside the three sign-off corners. signoff/crossings.toml holds them as its own corners and runs the short testbenches there (osc, div, clk_buf, xor_pd and win_comp) with the band rows at the specification's limits and the blocks' own rows of signoff/logic_cells.toml. The loop (with its phase-step and frequency-step decks), model and logic benches and the planted faults are not in it. The tuning gain rows kvf_min and kvf_max of signoff/osc.toml run there too.

| Crossing | Process | VDD (V) | Temperature (°C) | res_scale, cap_scale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | −40 | 1.2 |
| ff_hot | ff | 0.665 | 125 | 0.8 |
| ss_hot_rc_low | ss | 0.665 | 125 | 0.8 |
| ff_cold_rc_high | ff | 0.735 | −40 | 1.2 |

Oscillator figures, schematic, from `signoff sim signoff/crossings.toml osc --corner CROSSING`:

| Figure | Limit | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| f_low_ghz (GHz) | at most 1.5 | 0.487 | 1.315 | 1.095 | 0.604 |
| f_high_ghz (GHz) | at least 2.5 | 3.38 | 7.16 | 5.68 | 4.28 |
| overlap_min_pct (%) | at least 25 | 60.8 | 50.9 | 52.2 | 58.2 |
| ramp_share_pct (%) | at least 50 | 80.0 | 89.9 | 84.7 | 89.7 |
| kvf_per_v (/V) |  | 1.042 | 0.830 | 0.833 | 0.926 |
| osc_supply_ua (µA) |  | 1426 | 2563 | 2108 | 1945 |
| CPU time (s) | | 305 | 228 | 240 | 362 |

At ss_hot_rc_low, `signoff sim signoff/crossings.toml osc --corner ss_hot_rc_low` gave the figures below before and after the run settings (commits 1d55709 and 597ea4e).

| Figure | Before | After |
|---|---|---|
| f_low_ghz (GHz) | 1.0946 | 1.0946 |
| f_high_ghz (GHz) | 5.6786 | 5.6795 |
| overlap_min_pct (%) | 52.25 | 52.19 |
| ramp_share_pct (%) | 84.66 | 84.68 |
| kvf_per_v (/V) | 0.8333 | 0.8327 |
| CPU time (s) | 200 | 143 |

The other short testbenches were run once at each crossing with `signoff sim signoff/crossings.toml BENCH --corner CROSSING` (schematic). Their testbenches do not include any block of the oscillator, so the runs hold for the scaled design too. Every row held:

| Figure | Rows | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| div345 divides by 3, 4 and 5 at 0.8 and 4.0 GHz | all six | yes | yes | yes | yes |
| clk_buf duty at 2.0 GHz (%) | 49 to 51 | 50.35 | 50.17 | 49.86 | 50.33 |
| clk_buf duty at 2.5 GHz (%) | 49 to 51 | 50.45 | 50.21 | 49.83 | 50.42 |
| xor_pd offset at 90° (deg) | −1 to 1 | 0.24 | 0.33 | −0.17 | 0.38 |
| win_comp upper threshold (share of VDD) | 0.70 to 0.80 | 0.755 | 0.759 | 0.776 | 0.740 |
| win_comp lower threshold (share of VDD) | 0.20 to 0.30 | 0.255 | 0.244 | 0.257 | 0.248 |
| CPU time of div, clk_buf, xor_pd, win_comp (s) |  | 149, 4, 9, 1 | 152, 4, 9, 1 | 152, 4, 9, 1 | 149, 4, 9, 1 |

### Tuning gain rows

The loop gain is K = 2π·Kd·(Kv/f)·fref whatever N (architecture, Loop), so kvf_per_v sets the loop bandwidth once the detector and filter are fixed. The rows kvf_min (at least 0.55 /V) and kvf_max (at most 1.25 /V) of signoff/osc.toml hold it at every corner and crossing. The model bench gave 7.1 to 8.9 MHz of bandwidth at 0.85 to 0.94 /V over the three corners (CI run of commit f505849, model), so at the same Kd and filter the bandwidth limits of 4 and 12 MHz lie near 0.46 and 1.27 /V; the rows keep that range with a little margin. Over corners and crossings the osc bench gave 0.83 to 1.04 /V in the same run (schematic). The mirror in triode at low supply (design failures) gave 0.44 /V, which kvf_min would fail.

## Bank bench

benches/bank.sp, the deck bench `bank` of signoff/osc.toml, holds relax_osc with q forced high in one instance and low in another, so that ra charges in the first and rb in the second, with isrc at VDD/2. For each code it runs an AC analysis with 1 A into the charging ramp at 100 MHz and takes the ramp's capacitance as Im(1/v)/ω. It prints the least and greatest step of capacitance from one code to the next on either ramp, the greatest difference between the two ramps over the codes, and the capacitance at codes 0 and 15. tests/test_bank.py runs the deck's own arithmetic on given capacitances. The whole bench takes a few CPU seconds.

| Figure | Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| bank_step_min_pct | bank_step_min | at least 8 % | 12.53 | 12.54 | 12.48 | 12.57 | 12.44 | 12.47 | 12.55 |
| bank_step_max_pct | bank_step_max | at most 18 % | 15.07 | 15.15 | 14.69 | 15.35 | 14.38 | 14.59 | 15.22 |
| bank_match_pct | bank_match | at most 1 % | 0.0002 | 0.0024 | 0.0000 | 0.0000 | 0.0059 | 0.0034 | 0.0000 |
| bank_c0_ff | | | 315.4 | 376.6 | 258.2 | 371.7 | 263.3 | 260.0 | 375.0 |
| bank_c15_ff | | | 2090 | 2506 | 1676 | 2502 | 1679 | 1678 | 2505 |

The figures are schematic, from `signoff sim signoff/jinrel.toml bank --corner C` and `signoff sim signoff/crossings.toml bank --corner C` on commit 798201e. The steps fall from 15 % at code 1 to 12.5 % at code 15, because the fixed capacitance at the ramp (comparator input, switches and wires) weighs more against the small units. A step under 8 % would leave two bands nearly on top of each other, a step over 18 % would take most of a band's span, and a mismatch of 1 % between the ramps moves the oscillator's duty by about half a point.

## Planted faults

tests/faults/converter_half_resistor.patch halves Rs in vi_conv, which raises the follower's share of the mirror current and with it Kv/f. signoff/osc_fault.toml holds it as the fault fault_converter against kvf_max. On a patched copy of commit f7f88b6 with the rows above, `signoff sim signoff/jinrel.toml osc --corner tt` gave kvf_per_v = 1.5052 /V, so kvf_max fails (schematic). The model bench gave 12.65 to 12.81 MHz of bandwidth on the same patch at tt in the CI run of commit f505849, where the fault still ran against bandwidth_high (model). The osc bench's rerun at three corners takes about 6 CPU minutes, against 17 for the model bench's.

tests/faults/bank_lines_swapped.patch swaps the thermometer lines t1 and t15 of the bank on ra, so codes 1 to 14 switch the largest unit in place of the smallest. signoff/osc_fault.toml holds it as the fault bank_lines_swapped against bank_step_max, whose bench takes seconds at each corner where the osc bench took over two minutes. On a patched copy of commit 798201e, `signoff sim signoff/jinrel.toml bank --corner tt` gave bank_step_max_pct = 73.8 %, bank_step_min_pct = 2.33 % and bank_match_pct = 33.8 %, so all three bank rows fail. The fault was aimed at band_overlap before, and on a patched copy of commit 0a88cfa, which has the run settings above, `signoff sim signoff/jinrel.toml osc --corner tt` gave overlap_min_pct = −5.44 % (schematic, 186 s of CPU), so band_overlap fails. f_low_ghz and f_high_ghz were those of the clean circuit, since bands 0 and 15 do not depend on the swap.

## Design failures met

**Mirror in triode at low supply.** At ss, 0.665 V and 125 °C with R and C at 0.8, the osc testbench gave a least overlap of 17.3 % (limit 25 %) and Kv/f of 0.44 /V (`signoff sim signoff/jinrel.toml osc --corner ss_hot --at vdd=0.665 --at temp=125 --at res_scale=0.8 --at cap_scale=0.8`, 142 s CPU), while the converter alone gave a relative gain of 0.85 /V there. The ramps slowed by 26 % from their start to the trip point. The 16-fin steering PMOS needed 0.41 V or more on isrc to pass the current with its gate at vss, so isrc sat at 0.41 to 0.53 V during the ramp and the mirror output had 0.13 to 0.25 V across it. The mirror was in triode for most of the ramp, more so at high vc, which flattened the tuning curve. The steering pair went to 48 fins (before the scale) with larger drivers, and Rs and Roff rose by 7 % to put 2.0 GHz back in band 8. The figures before the repair come from the previous circuits (`signoff sim signoff/jinrel.toml osc --corner CORNER` and the run above), and those after it from the same commands on the repaired circuits before the noise scale, all schematic:

| Figure | tt | ss_hot | ff_cold | ss_hot_rc_low |
|---|---|---|---|---|
| overlap_min_pct before the repair (%) | 52.7 | 33.9 | 59.2 | 17.3 |
| overlap_min_pct after the repair (%) | 56.6 | 50.2 | 60.5 | 50.2 |
| kvf_per_v before the repair (/V) | 0.752 | 0.549 | 0.833 | 0.438 |
| kvf_per_v after the repair (/V) | 0.872 | 0.783 | 0.904 | 0.774 |
| ramp_share_pct before the repair (%) | 78.4 | 68.8 | 81.9 | 71.7 |
| ramp_share_pct after the repair (%) | 87.9 | 72.8 | 90.8 | 74.5 |

The start-up with a 300 ns supply ramp (the scratch deck of the last failure below) was repeated in bands 0 and 15 at tt, band 15 at ff_cold and band 0 at ss_cold, after the repair and again after the noise scale, and the oscillator started each time.

**Second trip crossing in the ramp share.** A ramp overshoots the trip point before its reset pulls it down, and in many cycles the falling ramp turns up again by a few millivolts near the trip point, about 50 ps after the trip (rb in band 7 at vc = 0.7·VDD at tt peaked at 0.391 V, fell to 0.337 V and rose to 0.341 V against a trip point of 0.337 V). The ramp share took that second rising crossing as a trip and gave it a share near 100 %. Re-measuring the kept waveforms of the runs on commit 1d55709 found it in 17 of the 48 runs at tt, 19 at ff_cold, 2 at ss_hot and 6 at ss_hot_rc_low, and it raised those runs' shares by 1.3 to 13.4 points. ramp_share_pct at ff_cold (band 11, vc = 0.7·VDD) was one of them, 93.07 % against 90.06 % without the false trips, while the bands that set it at the other corners had none. The measurement now ignores a rising crossing within half a period of the ramp's previous one. The circuit is not at fault, since the latch has already flipped when the second crossing comes.

**Time step collapse after the scale.** With trap integration at steps up to 4 ps, several ff_cold runs of the scaled oscillator stopped with "timestep too small" at a latch edge, with ngspice naming xbias.enb. Tighter tolerances or shunts moved the failure to another time, while trap at a 2 or 3 ps step and gear at 4 ps both finished. The testbench now uses gear with reltol = 1e-4, which agrees with trap at a 2 ps step within 0.2 % on the period in band 15 at ff_cold.

**Ramps never emptied.** The first ramp_core had 2-fin reset switches driven straight from the latch. Their on-resistance of about 5 kΩ against 150 fF gave a time constant near 0.75 ns, so the ramps only swung between 0.31 and 0.39 V and the oscillator ran at 4.6 GHz in band 8. The reset switches were widened, and local inverters drive them together with the steering switches.

**Slow drift after the operating point.** Started from an operating point with only the latch forced, the period drifted for more than ten cycles (286 to 379 ps in band 0 at ss_hot), while band 15, with every unit switched in, settled at once. The likely cause is the floating bottom plates of the idle units. The operating point leaves them at a level that the first reset of a charged ramp pushes below vss, and their switches then conduct until leakage restores them. Forcing both ramps empty at the start removed the drift.

**Operating point failed at the extreme corners.** The operating point of the whole testbench did not converge at ff_cold, and at ss_hot once the ramps were forced. Without clk_buf and div345 it converged, so the dynamic nodes of the divider are the likely cause. The testbench starts the transient from zero (uic) with the latch and ramp states set. This also starts cgm_bias through its start-up path in every run, and the testbench drops any edges before the period settles to 0.2 %.

**Follower headroom.** With 48 fins (before the scale), vc − Vgs was 47.6 mV at vc = 0.3·VDD at ff_cold. It was 52 mV with 64 fins.

**Enable switches in series with the resistors.** At 4 fins each (before the scale) the enable switches added about 1.3 kΩ to Rs and Roff, which made the converter gain follow the process corner rather than res_scale. They were widened to about 0.3 kΩ, and Rs and Roff lowered to keep the same currents.

**Bias current.** With Rb = 2.4 kΩ the bias drew 108 µA at tt, far more than the comparator tails needed. Rb = 6 kΩ lowers it to 34 µA.

**Top band sensitive to wire load.** With 2/2 and 3/3-fin comparator stages and 3-fin latch gates (before the scale), doubling every wire load (wire_scale = 2) cut the top band at tt from 4.42 to 3.92 GHz and the ramp share from 77 to 70 %. Wider comparator stages and latch gates cut t_d at ss_hot near 2.5 GHz from 66 to 56 ps but did not lower the sensitivity, and with wire_scale = 2 the top band still lost about 11 %. That run predates the steering repair and the scale and has not been repeated. Wire loads did not scale with the devices, so their share of each node is now smaller.

**Stuck after a slow supply ramp.** The oscillator's DC solution has q and qb both high, both steering switches on, both ramps charged above the trip point and both comparators holding their latch inputs low, and nothing leaves that state. A transient that ramps vdd, en and vc from zero over 300 ns (band 0, tt, a scratch deck of cgm_bias, vi_conv and relax_osc) ended there with q and qb at 0.70 V and no oscillation. The testbenches had not shown it because they start from zero under `uic` with the latch preset. The start-up breaker in ramp_core resets rb whenever q and qb are both high, and its idle copy on ra keeps both ramps' loads equal. In normal operation both outputs are high only for one NAND delay at each flip, when rb is already far above the trip point or about to be reset.
