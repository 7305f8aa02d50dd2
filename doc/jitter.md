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
| first and second gain stage of comparator a | xosc.xcompa.a1, xosc.xcompa.a2 | 0.12, 0.3 | 16 in the window of comparator a, 4 outside it |
| comparator a output | xosc.rn | 0.3 | as a1 |
| latch output | q | 0.6 | 8 in each comparator window, 4 outside them |
| comparator bias | vbn | 0.3 | as q |

The charges are six times those used before the oscillator was scaled, so the shifts keep their size of 0.5 to 3 ps at the largest. The empty slots scatter about their cubic by 0.03 to 0.1 ps rms. This floor is numerical. The 2.5 ps time grid beats against the 500 ps period, so the period of the unkicked oscillator repeats a pattern of about ±0.1 ps over 10 to 11 cycles. The floor adds its square to every shift, so the run fails unless the scatter of the empty slots is below 0.3 of the rms shift of every node's kicks, which bounds the overstatement of any node's mean h² at 9 %.

Comparator b, rb and qb are not kicked. Each is taken to be its partner (comparator a, ra or q) half a period later, so each pair's power is twice that of the kicked member. Before this was done the two ramps were both kicked and their rms sensitivities differed by under 1 % at tt and ss_hot. q and qb differ somewhat more, because div345 loads q alone.

The kicked run leaves out div345. Its clock input moved the settled period at tt by 0.045 ps (499.757 against 499.712 ps over the same cycles), about 0.01 %, and it took some 40 % of the run's CPU time (33.6 against 20.6 s for the first 40 ns).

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

ngspice starts every .noise analysis from a cold operating point, and with dynamic gmin stepping about one bias point in a hundred of vi_conv converges to a false solution, with nodes kilovolts outside the rails, and no warning. The noise analysis then returns a flat density that the phase-noise sum takes as it is. Every deck is therefore run twice. The first run computes only the operating point at each bias point. The first of these that passes the check below gives a `.nodeset` for every free node, and the second run computes each operating point again from that start, prints it and runs the noise analysis. Both runs are checked at every bias point, and the estimate fails with the deck, the bias point and the node when a check fails. No bias point is dropped or replaced.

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

`estimate(setup, band, vc, loops)` runs every simulation in the work folder, writes jitter_sources.csv there, prints a summary labelled as an estimate, and returns the worst N's integrated jitter in ps rms. It raises JitterError on a bad argument, a failed or unfinished simulation and any output that cannot be read.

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

An estimate takes 3.4 to 3.8 CPU minutes a corner, most of it in the kicked run (about 215 ns of simulated time). The printed summary holds no `name = value` pair, so sign-off reads no figure from it.

## Results

These figures are estimates from schematic simulations. A later run of the same bench at tt on the final code gave 6.147 ps against 6.146 ps below. They were made with a development configuration under build/ that includes signoff/jinrel.toml and adds a command bench calling `estimate`, run as `signoff sim build/jitter.toml jitter --corner CORNER`. That bench finds vc by interpolating three short oscillator runs at 0.3, 0.5 and 0.7·VDD in the band, and passes the architecture's design-point loop at each N (Kd = VDD/π, Kv = 0.77/V × f_N, R1 = 100 kΩ, R2 = 13 kΩ, C = 15 pF and C3 = 1 pF scaled by the corner's res_scale and cap_scale), because the model bench did not yet supply measured loops. An environment variable of that bench, JITTER_KVF, replaces the 0.77/V. With the design point, K and hence \|1 − H\| are the same at every N, so the integrated jitter differs between N only through the output buffer term.

| Corner | Band | vc (V) | Oscillator (GHz) | Empty-slot scatter (ps rms) | CPU of the bench (s) |
|---|---|---|---|---|---|
| tt | 8 | 0.379 | 2.0017 | 0.024 | 220 |
| ss_hot | 4 | 0.286 | 1.9998 | 0.004 | 218 |
| ff_cold | 12 | 0.381 | 2.0003 | 0.062 | 223 |

The CPU time includes about 15 s for the three runs that find vc. Phase noise at the output (dBc/Hz at 1 and 10 MHz) and integrated jitter from 1 to 100 MHz (ps rms), N = 8:

| Source | tt 1 MHz | tt 10 MHz | tt ps | ss_hot 1 MHz | ss_hot 10 MHz | ss_hot ps | ff_cold 1 MHz | ff_cold 10 MHz | ff_cold ps |
|---|---|---|---|---|---|---|---|---|---|
| converter and mirror | −99.6 | −104.2 | 3.83 | −97.8 | −103.3 | 4.36 | −102.9 | −105.6 | 3.23 |
| ramps | −109.9 | −113.7 | 1.26 | −107.0 | −111.9 | 1.62 | −115.5 | −117.3 | 0.82 |
| comparators | −99.8 | −103.5 | 4.06 | −95.9 | −100.8 | 5.74 | −104.2 | −106.0 | 3.04 |
| latch | −115.3 | −119.3 | 0.66 | −109.4 | −114.7 | 1.17 | −121.1 | −122.7 | 0.44 |
| bias | −106.2 | −110.0 | 1.92 | −110.7 | −115.8 | 1.03 | −106.8 | −108.6 | 2.24 |
| filter | −111.4 | −116.8 | 0.93 | −108.1 | −115.8 | 1.19 | −115.5 | −118.5 | 0.72 |
| detector | −132.2 | −139.6 | 0.07 | −128.6 | −137.4 | 0.10 | −135.5 | −141.9 | 0.05 |
| dividers | −125.7 | −133.0 | 0.15 | −120.5 | −129.2 | 0.26 | −130.3 | −136.7 | 0.09 |
| output buffer | −136.6 | −136.6 | 0.17 | −134.8 | −134.8 | 0.20 | −137.2 | −137.2 | 0.15 |
| total | −95.9 | −100.0 | 6.15 | −93.2 | −98.4 | 7.65 | −99.3 | −101.5 | 5.11 |

The worst N gives 6.15 ps at tt, 7.66 ps at ss_hot and 5.11 ps at ff_cold, so every corner misses both the specification's limit of 5 ps and its stretch goal of 4 ps. The comparators and the converter with its mirror dominate at every corner, and the bias is the third source at tt and ff_cold. The comparators grow most at ss_hot, where the largest sensitivity of a1 is about 35 % above that at tt.

The sensitivities at tt, as the rms and mean over the cycle, show where the noise enters:

| Node | rms (s/C) | mean (s/C) | largest (s/C) |
|---|---|---|---|
| isrc | 3570 | −3260 | 4860 |
| ra | 3070 | −2230 | 5650 |
| rb | 3050 | −2210 | 5600 |
| comparator a1 | 10600 | 2370 | 56900 |
| comparator a2 | 1630 | −550 | 12800 |
| comparator output | 2700 | 540 | 15800 |
| q | 1700 | −430 | 6940 |
| qb | 1750 | −50 | 5960 |
| vbn | 6510 | −4630 | 20500 |

The mean sensitivity of isrc is close to the ramp share over the mirror current (0.78/230 µA ≈ 3400 s/C), as the period formula predicts.

The design point overstates the gain at ss_hot. The three runs that find vc there give Kv/f = 0.60/V around 2.0 GHz in band 4, against 0.77/V, which lowers the N = 8 bandwidth from 6.66 to 5.21 MHz with the corner's passives. Run with that slope (`JITTER_KVF=0.60 signoff sim build/jitter.toml jitter --corner ss_hot`, 222 s of CPU), the estimate rises from 7.66 to 8.27 ps. The model bench passes the measured loop of each N, so its figure should be taken over these.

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

**Random jitter above the specification's limit.** The first estimate, at the design-point loop, gave 6.2 ps at tt, 7.6 ps at ss_hot and 5.2 ps at ff_cold, against the limit of 5 ps and the stretch goal of 4 ps. The comparators and the mirror each give about 4 ps at tt. Both follow from the oscillator's low power (0.31 mW for the core). The inverter comparators draw a few microamps through minimum-length devices, and their first stage is sensitive for about 30 ps around each trip, and the mirror's noise at 230 µA moves the ramp current directly. The planned fix is the architecture's scaling of the oscillator by one factor, which lowers every oscillator source and keeps the frequencies.

**Kicks that shared a window.** With slots of exactly two periods, a kick just before an edge and the next kick just after the following one fell into each other's windows. The kicks are now 1.7 to 2.7 periods apart and each window ends at the first edge one period after its kick.

**Period creep.** At ss_hot and ff_cold the period of the unkicked oscillator still moves by up to 0.1 ps over the first 20 cycles, together with a slow drift of the mean of isrc of about 0.02 mV, so the circuit has not quite settled from its start. A fixed period taken before the kicks then biased every later shift by up to 0.15 ps. The empty slots now give a baseline in time that is subtracted.

**False operating points in the converter's noise runs.** The model bench at tt on the unscaled oscillator gave rj_ps = 405 ps, because one of the 20 vi_conv bias points (isrc held at 0.455251 V) returned a flat 3.6 nA/√Hz, about 160 times the others, and made the converter term 394 ps. The cold operating point of that .noise run had converged through dynamic gmin stepping to a false solution, with xconv.pd at −2894 V, xconv.fs at 3.2 MV and −2.9 MA through the holding source, and ngspice printed no warning. Scratch sweeps of the held isrc in 0.5 mV steps, each point a cold operating point, found 3 false points in 321 on the unscaled vi_conv at tt, 5 in 500 at ss_hot and 1 to 2 in 500 on the scaled vi_conv at ss_hot. The converter term of 79 to 86 ps at ss_hot is taken to be the same fault, because that run's .noise output was not kept. With a `.nodeset` from a sound point none of the sweeps gave a false point. Every deck now starts each bias point from such a nodeset and checks each operating point, and the converter's densities must agree within a factor of 4 (see Operating points).

**Blank slots too noisy after the scale.** The kicks kept their charges when the oscillator was scaled by six, so every shift fell by about six while the numerical floor of about 0.1 ps stayed. At ff_cold the blank slots then scattered by 0.120 ps and the run stopped at the fixed limit of 0.12 ps. At tt the run passed with 0.077 ps, but the a1 kicks of 0.02 fC shifted the edges by only about 0.07 ps rms, so the floor roughly doubled the measured mean h² of a1 and inflated the comparator term. The charges are now six times their first values, twelve times for a2, rn and q, and the limit is a fraction of each node's own rms shift.

**Held divider node below ground.** The first version of the operating-point check also tested the held nodes, and at ss_hot it rejected the div345 deck because a1y was held at −21 mV, which is its value in the transient at that edge. Held nodes are inputs of the deck, so the check now skips them and widens the range of the free nodes to include their values.
