# Random jitter estimate

Jinrel's random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so benches/jitter.py combines two kinds of simulation. Kicked transients of the oscillator give its impulse sensitivity function (ISF), and .noise at bias points taken from the oscillating waveforms gives the noise current of each block into the nodes that were kicked. The two are combined by the cyclostationary ISF formula, shaped by the loop's transfer functions and integrated from 1 to 100 MHz. The figure is the integrated random jitter of clk_out in ps rms, and a corner's figure is that of its worst N.

The loop's transfer functions come from benches/loop_response.py, which the model bench also uses for bandwidth and peaking.

## Loop transfer functions

The filter is taken exactly: R1 from the detector to vc, and at vc the ripple capacitor C3 to ground beside R2 in series with C. With s = j2πf,

F(s) = 1 / (1 + R1·(sC/(1 + sR2C) + sC3))

G(s) = Kd·F(s)·2πKv / (s·N)

H(s) = G / (1 + G)

G is the phase loop gain referred to the divided clock. H is the jitter transfer from the reference to the output divided by N. Kd is in V/rad, Kv in Hz/V and f in Hz.

| Function | Returns |
|---|---|
| `filter_response(f, r1, r2, c, c3)` | F at each f, complex |
| `open_loop(f, kd, kv, n, r1, r2, c, c3)` | G at each f, complex |
| `closed_loop(f, kd, kv, n, r1, r2, c, c3)` | H at each f, complex |
| `bandwidth_hz(kd, kv, n, r1, r2, c, c3)` | the frequency where \|H\| first falls below −3 dB |
| `peaking_db(kd, kv, n, r1, r2, c, c3)` | the largest 20·log10 \|H\|, or 0 when \|H\| never exceeds 1 |

Both figures are searched on a logarithmic grid of 200 points a decade from 1 kHz to 1 GHz. The bandwidth is refined by bisection in log f between the last grid point above −3 dB and the first below it, and a loop whose \|H\| stays above −3 dB over the whole grid, or starts below it, raises ValueError. The peak is refined by a golden-section search between the neighbours of the largest grid point. Every function raises ValueError on an input that is not a positive, finite number.

At the architecture's design point (Kd = 0.7/π V/rad, Kv = 0.77/V × 2.0 GHz, N = 8, R1 = 100 kΩ, R2 = 13 kΩ, C = 15 pF, C3 = 1 pF) the bandwidth is 7.03 MHz with 1.05 dB of peaking. With Kv/f held at 0.77/V the loop gain does not depend on N, so N = 6 and 10 give the same figures.

tests/test_loop_response.py checks a first-order loop (C and C3 near zero) against Kd·Kv/N, a loop with a very large C against the filter's high-frequency gain R2/(R1 + R2) times Kd·Kv/N, the design point against a brute-force linear sweep of the same filter written as polynomials, a second-order loop (R2 and C3 near zero) against its closed-form −3 dB point and its peaking of 4.846 dB at ζ = 0.3, zero peaking at ζ = 1, swapped R1 and R2, and bad inputs.

## Oscillator sensitivity

The oscillator testbench is that of the osc bench: cgm_bias and vi_conv drive relax_osc, and clk_buf on q and qb drives 20 fF. vc is a DC source at the level that gives 2.0 GHz in the chosen band. Both transients start from zero under `uic` with the latch set and both ramps empty, and use trap with a 2.5 ps maximum step (200 steps a cycle).

1. Reference run. div345 is clocked from q with s0 high and s1 low. The oscillator settles for 10 cycles and is counted for 8. The run goes on for two reference periods with div2 and xor_pd added behind div345, for the divider and buffer estimate below. It gives the period, the windows of the two comparator decisions and the node voltages of the last whole cycle.
2. Kicked run. The same deck without the divider chain, with a current source on each kicked node that injects triangular pulses of 2 ps base. The first kick comes after 18.5 periods. There are 20 kicks at each of the seven nodes below, and one slot in eight carries no kick. Kicks are placed 1.7 to 2.7 periods apart, so that every kick has its own window of edges, and their signs alternate to keep the accumulated phase small. Each node's phases are taken in the order that brings the next phase soonest after 1.7 periods, which gives a mean spacing of 1.9 periods.

For each kick the shift is measured on the rising or falling edges of q, whichever kind has its first edge at least one period after the kick soonest. It is the time from the last edge of that kind at least 0.1 period before the kick to that first edge, less the whole periods between them. The period keeps creeping by a few femtoseconds a cycle, so a cubic in time fitted to the empty slots is subtracted from every shift. The sensitivity h is the shift divided by the kick's charge, in s/C, and a positive h means that injected charge delays the edges. The phase of a kick is its time after the last rising edge of q, as a fraction of the period.

| Node | Net | Charge (fC) | Phases of the kicks |
|---|---|---|---|
| isrc | isrc | 3.6 | 14 over the cycle, 3 in each comparator window |
| ra | xosc.ra | 3.6 | as isrc |
| first and second gain stage of comparator a | xosc.xcompa.a1, xosc.xcompa.a2 | 0.12, 1.2 | 16 in the window of comparator a, 4 outside it |
| comparator a output | xosc.rn | 1.2 | as a1 |
| latch output | q | 2.4 | 8 in each comparator window, 4 outside them |
| comparator bias | vbn | 0.3 | as q |

The charges of isrc, ra, a1 and vbn are six times those used before the oscillator was scaled, and those of a2, rn and q 24 times, so that the largest shift of every node is 0.5 to 5 ps. The empty slots scatter about their cubic by 0.02 to 0.1 ps rms. This floor is numerical. With the step held at 2.5 ps, the computed period of the unkicked oscillator follows a pattern of about ±0.07 ps that repeats every 10 to 11 cycles, the same with linear, quadratic or cubic crossings, so it comes from the solution and not from the edge measurement. The floor adds its square to every shift, so the run fails unless the scatter of the empty slots is below half the rms shift of every node's kicks, which bounds the overstatement of any node's mean h² at 25 %. The summary line gives the largest ratio and its node. The ratio moves a good deal with small changes of the runs. In scratch calls of the estimate's sensitivity step at ff_cold in band 12, vc = 0.4024 V gave 0.35 (comp_a2), the same with a reference run of 12 ns instead of 17.75 ns gave 0.49 (comp_a2), and vc = 0.4030 V with the shorter run gave 0.28 (comp_a1), while the model bench at ff_cold on commit 3a03c7c (vc = 0.4030 V, reference run of 17.75 ns) gave 0.37 (comp_a2). The reference run was therefore left at its length. With reltol = 1e-4 in both transients the ratio was 0.28 and the scatter 0.089 ps against 0.105 ps, at about 19 % more CPU time, but the rms sensitivity of comp_a2 doubled and those of comp_a1 and vbn fell by 15 to 17 %, so the estimate itself would move, and that setting was not taken up.

Comparator b, rb and qb are not kicked. Each is taken to be its partner (comparator a, ra or q) half a period later, so each pair's power is twice that of the kicked member. When both were kicked, on the oscillator before the scale, the rms sensitivities of the two ramps differed by under 1 % at tt and ss_hot. Those of q and qb differed more (1700 and 1750 s/C rms, −430 and −50 s/C mean at tt), and the latch is one of the smallest terms.

The kicked run leaves out div345. Its clock input moved the settled period at tt by 0.045 ps (499.757 against 499.712 ps over the same cycles), about 0.01 %, and it took some 40 % of the run's CPU time (33.6 against 20.6 s for the first 40 ns).

### Run time

The kicked run takes most of an estimate's CPU time, and the following choices bring it to about 90 s a corner on a lightly loaded machine.

| Choice | Effect |
|---|---|
| rb and qb are not kicked, and their noise decks are not run, because each mirrors its partner | 7 kicked nodes instead of 9 |
| each node's phases are taken in the order that keeps the spacing short | mean spacing of 1.9 periods instead of about 2.1 |
| kicks start after 18.5 periods instead of after the end of the reference run | about 10 ns less simulated time |
| div345 is left out of the kicked run | about 40 % less CPU time per ns |

The kicked run now covers about 162 ns instead of 234 ns. The step stays at 2.5 ps. A 4 ps step saved a third of the CPU time but made the settled period jump by up to 0.6 ps within a few cycles, which is larger than several nodes' shifts.

## Noise sources

Each block is simulated alone with .noise, with every node of interest held by a DC voltage source at the value that the node had at the sample's phase in the reference run. The noise current through a holding source, read through a unit current-controlled voltage source, is the noise current that the block injects into that node, which is what a kick stands for. The default solver is used because KLU breaks .noise. Every analysis sweeps 100 kHz to 100 GHz at 10 points a decade. An output that is all zeros fails the run, because ngspice reports zeros for a node that does not exist.

| Source | Block simulated | Held nodes | Noise into | Bias points |
|---|---|---|---|---|
| converter and mirror | vi_conv at the lock point's vc | isrc | isrc | the phases of the isrc kicks |
| ramps | ramp_core and both cap_bank, fed by a noiseless DC current equal to the mirror's | ra, rb, q, qb | ra | the phases of the ra kicks |
| comparators | inv_comp a with its input on ra | ra, vbn, a1, a2, rn | a1, a2, rn | the phases of each node's kicks |
| latch | sr_latch | sn, rn, q, qb | q | the phases of the q kicks |
| bias | cgm_bias | vbn | vbn | its mean level (the bias is static) |
| filter | loop_filter with its input grounded | | v(vc) | one |
| detector | xor_pd, output unloaded | | v(y) | output low and output high, averaged |

The ramp deck is fed from an ideal current source so that the steering transistors' own noise is not counted as current into the ramp. With a high-impedance source it circulates inside the cascode, as it does in the oscillator.

### Operating points

ngspice starts every .noise analysis from a cold operating point, and with dynamic gmin stepping about one bias point in a hundred of vi_conv converges to a false solution, with nodes kilovolts outside the rails, and no warning. The noise analysis then returns a flat density that the phase-noise sum takes as it is. Every deck is therefore run twice. The first run computes only the operating point at each bias point. The first of these that passes the check below gives a `.nodeset` for every free node, and the second run computes each operating point again from that start, prints it and runs the noise analysis. Every operating point of the second run is checked, and the estimate fails with the deck, the bias point and the node when a check fails. In the first run a point that fails is only passed over as a start, and the estimate fails when none passes. No bias point is dropped or replaced.

| Check | Rule |
|---|---|
| free node voltage | within 20 mV of the range from 0 V to VDD, widened to include any held node's value |
| source current | at most 0.1 A in magnitude |
| every printed value | a finite number, and one listing for each bias point |
| converter noise | at 1 MHz and at 1 GHz, every bias point within a factor of 4 of the median of the 20 |

Held nodes may lie outside the rails because they take their values from the transient, where a dynamic node of div345 undershoots vss by about 20 mV at ss_hot. Nodes inside the devices (names with #) are not checked. The converter's 20 bias points differ only in the mirror's drain voltage, and its density stays within ±10 % of its median at ss_hot, so a point outside a factor of 4 cannot be a real bias. The other blocks switch through their bias points, and their densities may differ by orders of magnitude over the cycle.

## Phase noise

For a node with sensitivity h(φ) and noise density S(f, φ) (one-sided, A²/Hz) at phase φ, the free-running phase noise is

L(f) = f0² / (2f²) · ( ⟨h·√S(f)⟩² + ⟨h²·S(f0)⟩ − ⟨h·√S(f0)⟩² )

where ⟨ ⟩ is the trapezoidal mean over one period at the sampled phases and f0 is the oscillator frequency. The first term is the noise near DC, flicker included, that the mean of the effective sensitivity turns into phase noise. The other two are the white noise folded down from the harmonics of f0, taken at the level S(f0) and with the DC part removed. For a flat h and white S this reduces to the usual f0²·h²·S/(2f²), which for a normalised ISF Γ = 2π·f0·h·q_max is Γ_rms²·S/(2·q_max²·Δω²).

Each source is then shaped by the loop at each N:

| Source | Phase noise at the output |
|---|---|
| oscillator nodes | L(f)·(f_N/f0)²·\|1 − H\|² |
| filter | Kv²·S_vc/(2f²)·\|1 − H\|², from the noise voltage on vc |
| detector | S_y/(2Kd²)·N²·\|H\|² |
| dividers | a white timing noise on both edges of the divided clock, ·N²·\|H\|² |
| output buffer | a white timing noise on both edges of clk_out, not shaped |

The sensitivities are taken only at 2.0 GHz. At the other N the oscillator's phase noise is scaled by (f_N/2.0 GHz)², which keeps its timing noise per unit time. The integrated jitter is √(2∫L df)/(2π·f_N) from 1 to 100 MHz, on 201 offsets spaced evenly in log f, interpolated in log-log.

The divider and buffer terms come from .noise at the bias point of each node on the edge's path, with every node of the block held at its value at the moment that node crosses VDD/2 in the reference run. The node is treated as swinging with the held current I for VDD/slew seconds, so a white current density S at 1 GHz gives an edge variance of (S/2)·(VDD/slew)/I². The path is clkn, ck, b1, q1, q1n and out of div345 (rising edges), b, p, pn and out of div2 (both edges), and qbn, z, s1, s2, s3 and out of clk_buf (both edges). The model is crude where a node is fought over, as z is in clk_buf, where it overstates the noise.

tests/test_jitter.py checks a flat white source against the hand formula (−84.95 dBc/Hz at 1 MHz for h = 4000 s/C, S = 10⁻²² A²/Hz and f0 = 2 GHz, and 6.334 ps from 1 to 100 MHz), the same source against a seeded random walk of the edge time, which shows the factor of 2 between the one-sided density and the diffusion, noise present for half the cycle, flicker through a one-sided h and through an h of zero mean, the shifts and phases recovered from synthetic edge times with a known sensitivity and with a known sign, the baseline recovered under a drift, the integration limits, the shaping by the |1 − H|² of a first-order loop against its closed-form integral, a resistor divider's .noise and held current through the deck writers, the kick plan's spacing, signs and empty slots, the edge variance and its integral, and missing or garbled ngspice output, bad setups and bad loops, which must fail. The operating-point checks are tested on the false solution that ngspice printed for the unscaled vi_conv at tt (which must fail), a sound one, each kind of bad value, a held node below ground, a missing or garbled listing and a deck whose free node sits at 2 V. The converter's family rule is tested with the flat 3.6 nA/√Hz point at each end of the list and with one point far below the rest, and the blank-scatter rule with unequal nodes in both orders.

## Checks against transients

Two one-off checks at tt (band 8, vc = 0.3789 V) compare the kicked sensitivity of isrc with transients of the same oscillator deck. They were made on the oscillator before it was scaled by six and have not been repeated since. Their scripts were run once outside any bench and are not part of the project.

| Check | Transient | Prediction from the kicks |
|---|---|---|
| DC current of +2 and −2 µA into isrc | the period moves by −1.71 ps per µA, a mean sensitivity of −3430 s/C over the 499.6 ps period | mean of h over the cycle, −3260 s/C |
| seeded white current into isrc (PWL of 10 µA rms samples every 5 ps, S = 1.0·10⁻²¹ A²/Hz one-sided, 395 periods) | rms period jitter 1.760 ps, and 3.569 and 7.342 ps over 4 and 16 periods | √(T·⟨h²⟩·S/2) = 1.784 ps, and 3.567 and 7.134 ps |

The second check covers the whole chain from the kicks to the phase noise formula for one node, including the factor of 2 between the one-sided density and the edge's diffusion. It took about 10 CPU minutes, because the 40 000 PWL corners hold the time step down.

## Interface

`estimate(setup, band, vc, loops)` runs every simulation in the work folder, writes jitter_sources.csv there (a few offsets and the integrated jitter of each source and N) and jitter_spectrum.csv (the phase noise of each source, N and the total at every offset of the grid, for the plots), prints a summary labelled as an estimate, and returns the worst N's integrated jitter in ps rms. It raises JitterError on a bad argument, a failed or unfinished simulation, any output that cannot be read, an operating point or converter density that fails its check, and empty slots that scatter too much.

| Argument | Contents |
|---|---|
| setup | dict with work (folder), header and netlist (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST), vdd (V) and corner (name) |
| band | band code of 2.0 GHz at the corner |
| vc | control voltage of 2.0 GHz in that band (V) |
| loops | list of dicts with n, kd (V/rad), kv (Hz/V), r1, r2 (Ω), c and c3 (F), one for each N at its own lock point |

| CSV column | Contents |
|---|---|
| n | division ratio |
| source | converter and mirror, ramps, comparators, latch, bias, filter, detector, dividers, output buffer or total |
| offset_hz | 1, 2, 5, 10, 20, 50 and 100 MHz |
| dbc_hz | phase noise at the output, after the loop |
| integrated_ps | the source's jitter from 1 to 100 MHz, the same on every row of the source |

The printed summary holds no `name = value` pair, so sign-off reads no figure from it. It gives the oscillator frequency, the scatter of the empty slots and its largest ratio to a node's rms shift, and each source's jitter at each N.

## Results

These figures are estimates from schematic simulations. Each column comes from `signoff sim signoff/jinrel.toml model --corner C --out build/model_C` on commit 572dcb4, which calls `estimate` with the band and vc of the N = 8 lock point and the measured loop of each N. The same command on commit ba96225 (`--out build/final_C`), whose changes do not alter a result when every operating point is sound, gave the same rj_ps and loop figures at all three corners. The CPU time of the estimate is the model bench's own count at the end of the estimate less that at its start. It depends on the machine's load, and the table gives the first run and then the second, during which the block measurements of the same bench also took 22 to 48 % longer.

| Corner | Band | vc (V) | Oscillator (GHz) | Empty-slot scatter (ps rms) | Largest ratio to a node's rms shift | CPU of the estimate (s) | CPU of the bench (s) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.352 | 2.0011 | 0.079 | 0.18 (a1) | 111, 134 | 368, 485 |
| ss_hot | 5 | 0.287 | 1.9974 | 0.024 | 0.09 (vbn) | 111, 131 | 348, 482 |
| ff_cold | 12 | 0.402 | 1.9986 | 0.102 | 0.33 (q) | 114, 121 | 361, 417 |

Phase noise at the output (dBc/Hz at 1 and 10 MHz) and integrated jitter from 1 to 100 MHz (ps rms) at N = 10, the worst N at every corner:

| Source | tt 1 MHz | tt 10 MHz | tt ps | ss_hot 1 MHz | ss_hot 10 MHz | ss_hot ps | ff_cold 1 MHz | ff_cold 10 MHz | ff_cold ps |
|---|---|---|---|---|---|---|---|---|---|
| converter and mirror | −104.6 | −107.9 | 1.88 | −101.0 | −106.3 | 2.44 | −108.5 | −110.0 | 1.46 |
| ramps | −115.3 | −117.9 | 0.59 | −111.7 | −116.2 | 0.77 | −125.8 | −127.4 | 0.20 |
| comparators | −106.8 | −109.2 | 1.58 | −100.9 | −105.5 | 2.66 | −108.4 | −108.8 | 1.67 |
| latch | −122.4 | −126.0 | 0.24 | −115.9 | −121.7 | 0.42 | −135.8 | −136.6 | 0.07 |
| bias | −116.2 | −119.0 | 0.52 | −119.6 | −124.7 | 0.29 | −120.3 | −121.0 | 0.41 |
| filter | −109.2 | −113.3 | 1.03 | −105.7 | −113.1 | 1.28 | −113.3 | −115.1 | 0.80 |
| detector | −130.0 | −136.1 | 0.08 | −126.2 | −134.6 | 0.11 | −133.3 | −138.5 | 0.06 |
| dividers | −123.8 | −129.8 | 0.16 | −118.5 | −127.0 | 0.26 | −128.5 | −133.6 | 0.10 |
| output buffer | −137.2 | −137.2 | 0.12 | −135.5 | −135.5 | 0.15 | −138.2 | −138.2 | 0.11 |
| total | −101.3 | −104.4 | 2.80 | −97.0 | −102.2 | 3.95 | −104.6 | −105.6 | 2.41 |

The worst N gives 2.80 ps at tt, 3.95 ps at ss_hot and 2.41 ps at ff_cold, within the specification's limit of 5 ps at every corner and within its stretch goal of 4 ps, narrowly at ss_hot. N = 6 and 8 lie within 0.03 ps of N = 10. The converter with its mirror and the comparators dominate at every corner, followed by the filter.

The same runs give the loop figures below (model with parameters measured on the schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rj_ps | 2.796 | 3.952 | 2.409 |
| bw_min_mhz | 7.937 | 6.836 | 8.359 |
| bw_max_mhz | 8.032 | 7.073 | 8.908 |
| peaking_db | 0.979 | 0.885 | 1.223 |
| lock_time_us | 3.348 | 3.348 | 3.348 |

The sensitivities at tt, as the rms and mean over the cycle and the largest value, show where the noise enters:

| Node | rms (s/C) | mean (s/C) | largest (s/C) |
|---|---|---|---|
| isrc | 709 | −683 | 909 |
| ra | 550 | −425 | 1006 |
| comparator a1 | 1802 | 451 | 9410 |
| comparator a2 | 187 | −11 | 1530 |
| comparator output | 308 | 71 | 2034 |
| q | 242 | −94 | 1004 |
| vbn | 1817 | −1714 | 3595 |

These were computed once from the kicked and reference runs of the tt column with the functions of benches/jitter.py. The mean sensitivity of isrc is close to the ramp share over the mirror current, as the period formula predicts.

### Comparison with the estimate before these changes

The same bench at tt on commit 5c39153, before the changes above, gave 5.25 ps in 227 s of CPU for the estimate (`signoff sim signoff/jinrel.toml model --corner tt --out build/base_tt`, rj_ps = 5.2543). Its comparator, latch and bias terms were 4.63, 0.60 and 0.69 ps, against 1.58, 0.24 and 0.52 ps now, while the converter (1.93 against 1.88 ps), the ramps (0.56 against 0.59 ps) and the loop's own sources agree within 6 %. Those kicks were six times too small for the scaled oscillator, so the numerical floor made up much of their measured mean h² (see the failures below).

The kicks on a2, rn and q were doubled between two runs of the same command at tt (commits d89b1ad and 572dcb4), and the comparator term moved from 1.595 to 1.585 ps and the latch term from 0.214 to 0.235 ps. A scratch script that called `estimate` at ss_hot, with those charges at a quarter of their final values and the band, vc and loops of the ss_hot column, gave 2.63 ps for the comparators and 0.43 ps for the latch, against 2.66 and 0.42 ps. The kicks are therefore small enough to stay linear to within about 10 % on the latch and 2 % on the comparators.

## What is left out

- The reference clock's own noise, which is outside the IP.
- Kicks on comparator b, rb and qb, which are taken as copies of comparator a, ra and q half a period later.
- The load of div345 on q during the kicked run.
- Nodes that were not kicked (the ramp drivers' gates, the latch and level-shifter stack nodes, the bank units' bottom plates). Their devices count only through the held nodes that they drive.
- Supply and substrate noise, and the noise of vc_hold, win_comp and the enable switches in the off state.
- Flicker noise of the dividers and buffer, whose terms use the white level alone.
- The lock points of N = 6 and 10, which the model bench supplies as loops, while the sensitivities stay those of 2.0 GHz.
- Mismatch, which moves the comparators' bias points.
- The correlation between nodes of one block, which are treated as independent sources.
- The shape of each density above f0. The folded white noise is taken at S(f0) for every harmonic, which understates sources that rise with frequency, such as the bank switches seen from a ramp, and overstates those that fall.

## Failures met

**Random jitter above the specification's limit.** The first estimate, at the design-point loop, gave 6.2 ps at tt, 7.6 ps at ss_hot and 5.2 ps at ff_cold, against the limit of 5 ps and the stretch goal of 4 ps. The comparators and the mirror each give about 4 ps at tt. Both follow from the oscillator's low power (0.31 mW for the core). The inverter comparators draw a few microamps through minimum-length devices, and their first stage is sensitive for about 30 ps around each trip, and the mirror's noise at 230 µA moves the ramp current directly. The fix was the architecture's scaling of the oscillator by one factor (six), which lowers every oscillator source and keeps the frequencies. After the scale and the repairs below, the estimate is within the limit at every corner (see Results).

**Kicks that shared a window.** With slots of exactly two periods, a kick just before an edge and the next kick just after the following one fell into each other's windows. The kicks are now 1.7 to 2.7 periods apart and each window ends at the first edge one period after its kick.

**Period creep.** At ss_hot and ff_cold the period of the unkicked oscillator still moves by up to 0.1 ps over the first 20 cycles, together with a slow drift of the mean of isrc of about 0.02 mV, so the circuit has not quite settled from its start. A fixed period taken before the kicks then biased every later shift by up to 0.15 ps. The empty slots now give a baseline in time that is subtracted.

**False operating points in the converter's noise runs.** The model bench at tt on the unscaled oscillator gave rj_ps = 405 ps, because one of the 20 vi_conv bias points (isrc held at 0.455251 V) returned a flat 3.6 nA/√Hz, about 160 times the others, and made the converter term 394 ps. The cold operating point of that .noise run had converged through dynamic gmin stepping to a false solution, with xconv.pd at −2894 V, xconv.fs at 3.2 MV and −2.9 MA through the holding source, and ngspice printed no warning. Scratch sweeps of the held isrc in 0.5 mV steps, each point a cold operating point, found 3 false points in 321 on the unscaled vi_conv at tt, 5 in 500 at ss_hot and 1 to 2 in 500 on the scaled vi_conv at ss_hot. The converter term of 79 to 86 ps at ss_hot is taken to be the same fault, because that run's .noise output was not kept. With a `.nodeset` from a sound point none of the sweeps gave a false point. Every deck now starts each bias point from such a nodeset and checks each operating point, and the converter's densities must agree within a factor of 4 (see Operating points).

**Blank slots too noisy after the scale.** The kicks kept their charges when the oscillator was scaled by six, so every shift fell by about six while the numerical floor of about 0.1 ps stayed. At ff_cold the blank slots then scattered by 0.120 ps and the run stopped at the fixed limit of 0.12 ps. At tt the run passed with 0.077 ps, but the a1 kicks of 0.02 fC shifted the edges by only about 0.07 ps rms and those of a2 and rn by 0.02 to 0.03 ps, so the floor made up much of their measured mean h², and the comparator term came out at 4.63 ps against 1.58 ps now. The limit is now a fraction of each node's own rms shift. With the charges of a2, rn and q at twelve times their first values, the ff_cold run still stopped at that limit, because the q kicks moved the edges by 0.19 ps rms against a scatter of 0.10 ps, so those three were doubled again.

**Held divider node below ground.** The first version of the operating-point check also tested the held nodes, and at ss_hot it rejected the div345 deck because a1y was held at −21 mV, which is its value in the transient at that edge. Held nodes are inputs of the deck, so the check now skips them and widens the range of the free nodes to include their values.
