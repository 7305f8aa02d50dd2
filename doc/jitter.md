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

The oscillator testbench is that of the osc bench: cgm_bias and vi_conv drive relax_osc, and clk_buf on q and qb drives 20 fF. vc is a DC source at the level that gives 2.0 GHz in the chosen band. Both transients start from zero under `uic` with the latch set and both ramps empty, and use trap with a 1.6 ps maximum step (about 312 steps a cycle).

1. Reference run. div345 is clocked from q with s0 high and s1 low. The oscillator settles for 10 cycles and is counted for 8. The run goes on for two reference periods with div2 and xor_pd added behind div345, for the divider and buffer estimate below. It gives the period, the windows of the two comparator decisions and the node voltages of the last whole cycle.
2. Kicked run. The same deck without the divider chain, with a current source on each kicked node that injects triangular pulses of 2 ps base. The first kick comes after 18.5 periods, and every kick's peak is rounded to a whole number of 1.6 ps steps from the start of the run. There are 20 kicks at each of the seven nodes below, and one slot in eight carries no kick. Kicks are placed 1.7 to 2.7 periods apart, so that every kick has its own window of edges, and their signs alternate to keep the accumulated phase small. Each node's phases are taken in the order that brings the next phase soonest after 1.7 periods, which gives a mean spacing of 1.9 periods.

For each kick the shift is measured on the rising or falling edges of q, whichever kind has its first edge at least one period after the kick soonest. It is the time from the last edge of that kind at least 0.1 period before the kick to that first edge, less the whole periods between them. The period keeps creeping by a few femtoseconds a cycle, so a cubic in time fitted to the empty slots is subtracted from every shift. The sensitivity h is the shift divided by the kick's charge, in s/C, and a positive h means that injected charge delays the edges. The phase of a kick is its time after the last rising edge of q, as a fraction of the period.

| Node | Net | Charge (fC) | Phases of the kicks |
|---|---|---|---|
| isrc | isrc | 3.6 | 14 over the cycle, 3 in each comparator window |
| ra | xosc.ra | 3.6 | as isrc |
| first and second gain stage of comparator a | xosc.xcompa.a1, xosc.xcompa.a2 | 0.12, 1.2 | 16 in the window of comparator a, 4 outside it |
| comparator a output | xosc.rn | 1.2 | as a1 |
| latch output | q | 2.4 | 8 in each comparator window, 4 outside them |
| comparator bias | vbn | 0.3 | as q |

The charges of isrc, ra, a1 and vbn are six times those used before the oscillator was scaled, and those of a2, rn and q 24 times, so that the largest shift of every node is 0.5 to 5 ps. The empty slots scatter about their cubic by a numerical floor, which is explained under Numerical floor below. The floor adds its square to every shift, so the run fails unless the scatter of the empty slots is below half the rms shift of every node's kicks, which bounds the overstatement of any node's mean h² at 25 %. The summary line gives the largest ratio and its node.

Comparator b, rb and qb are not kicked. Each is taken to be its partner (comparator a, ra or q) half a period later, so each pair's power is twice that of the kicked member. When both were kicked, on the oscillator before the scale, the rms sensitivities of the two ramps differed by under 1 % at tt and ss_hot. Those of q and qb differed more (1700 and 1750 s/C rms, −430 and −50 s/C mean at tt), and the latch is one of the smallest terms.

The kicked run leaves out div345. Its clock input moved the settled period at tt by 0.045 ps (499.757 against 499.712 ps over the same cycles), about 0.01 %, and it took some 40 % of the run's CPU time (33.6 against 20.6 s for the first 40 ns).

### Numerical floor

The floor comes from the time steps and not from the edge measurement. Before the first kick the run's time points lie on one grid of 2.5 ps steps. The computed period then changes by about 1 fs from cycle to cycle at ff_cold, and at tt it follows a pattern of about ±0.09 ps that repeats every six cycles as the edges move against that grid (kicked run of `signoff sim signoff/jinrel.toml model --corner tt` on commit 9d39db8). Every corner of a kick's pulse is a breakpoint, after which ngspice cuts the step and builds it up again, so each kick moved the grid by an arbitrary fraction of a step. A kicked run with every charge scaled by 10⁻⁶ showed what that alone does. At ff_cold (band 12, vc = 0.4030 V, 2.5 ps step) its empty slots scattered by 0.080 ps rms, as in the normal run, while its kicked slots, which had nothing to measure, scattered by 0.12 to 0.13 ps rms about the same baseline. The empty slots hold no breakpoint, so the check could not see the larger part of this error. With every kick rounded to a whole number of steps the grid stayed the same through the run, and the same scaled-down run gave 0.014 ps for the empty slots and 0.02 to 0.10 ps for the kicked ones. With the real charges some floor was left (0.07 to 0.10 ps), and it fell steeply with the step, so it is numerical as well. Both transients therefore use a 1.6 ps step, and the kicks are rounded to it.

Three changes were tried in scratch calls of the estimate's sensitivity step (reference and kicked runs) at ff_cold in band 12, on commit 9d39db8 with each change patched in, at vc = 0.4024, 0.4030 and 0.4036 V, which lie within 0.6 mV of the model bench's lock point. The CPU time is that of the two ngspice runs. The first row is the estimate as it stood.

| Change | Step (ps) | vc (V) | Empty-slot scatter (ps rms) | Largest ratio | CPU (s) |
|---|---|---|---|---|---|
| none | 2.5 | 0.4024, 0.4030, 0.4036 | 0.086, 0.082, 0.099 | 0.35 (a2), 0.23 (a1), 0.33 (a1) | 99 to 100 |
| 1. charges of a1, a2, rn, q and vbn doubled | 2.5 | 0.4030 | 0.072 | 0.11 (a1) | 99 |
| 2. kicks on whole steps | 2.5 | 0.4024, 0.4030 | 0.096, 0.072 | 0.44 (a2), 0.22 (a1) | 100, 99 |
| 2 with the charges of 1 | 2.5 | 0.4024, 0.4030 | 0.118, 0.072 | 0.42 (a2), 0.12 (a2) | 104, 106 |
| 3. kicks on whole steps | 2.0 | 0.4024, 0.4030, 0.4036 | 0.044, 0.042, 0.033 | 0.13 (a1), 0.27 (a2), 0.13 (a2) | 121 to 138 |
| 3. kicks on whole steps | 1.6 | 0.4024, 0.4030, 0.4036 | 0.009, 0.016, 0.032 | 0.05 (a2), 0.05 (a2), 0.10 (a1) | 157 to 171 |
| 3. kicks on whole steps, for comparison | 1.25 | 0.4024 | 0.011 | 0.04 (a2) | 190 |

The kicks of the 1.25 ps call lay within 0.05 ps of whole steps, because the pulse times were then written with seven digits.

The larger charges lowered the ratios but were not linear. Doubled, they moved the rms sensitivities of a1 and vbn by −1 and −4 %, and those of q, rn and a2 by +29, +36 and +37 %, so the larger kicks were not taken up. The rounding alone did not lower the ratio with the real charges, and even with both changes a2 stayed at 0.42. The ratio of a2 is the least steady because its sensitivity is a single narrow peak near its own crossing (phase 0.477), which the kicks, 5.4 ps apart in the window, catch in one or two samples. Its rms sensitivity came out anywhere from 119 to 333 s/C in the runs of this table that kept its charge. At a 2.0 ps step the ratio of a2 still reached 0.27 at vc = 0.4030 V, where its rms sensitivity was 119 s/C. At 1.6 ps the largest ratio was 0.10 or less at all three points. The 1.6 ps calls at 0.4024 and 0.4036 V were made on commit 8734cf4 itself, and the one at 0.4024 V gave the same figures as its patched run. Two earlier calls at 2.0 ps, whose kicks a scratch script had rounded to 2.5 ps by mistake, are left out of the table. The 2.0 ps calls at 0.4030 and 0.4036 V and the calls on commit 8734cf4 ran on a more heavily loaded machine, which added about 10 % to their CPU time (171 against 158 s for the same call at 0.4024 V).

The finer step brings the sensitivities close to those of a 1.25 ps step. At vc = 0.4024 V, with kicks on whole steps, the rms sensitivities at 1.6 ps against 1.25 ps were 495 and 496 s/C (isrc), 373 and 368 (ra), 2553 and 2752 (a1), 522 and 553 (rn), 180 and 182 (q) and 2452 and 2550 (vbn). The 2.5 ps step without rounding had given 484, 366, 3097, 481, 192 and 2636. The sensitivity of a2 moves with the sampling of its peak as described above.

Both runs must use the same step, because the kicks are placed with the reference run's period and the step moves the computed period. The estimate fails when the difference between the two periods would move the last kick by more than 0.1 of a period. With one step for both runs it moved them by 0.024 to 0.034 of a period in the model bench runs of Results.

### Run time

The kicked run takes most of an estimate's CPU time. The following choices brought the estimate to about 100 s a corner at a 2.5 ps step, and the 1.6 ps step raised that to 154 to 165 s (see Results).

| Choice | Effect |
|---|---|
| rb and qb are not kicked, and their noise decks are not run, because each mirrors its partner | 7 kicked nodes instead of 9 |
| each node's phases are taken in the order that keeps the spacing short | mean spacing of 1.9 periods instead of about 2.1 |
| kicks start after 18.5 periods instead of after the end of the reference run | about 10 ns less simulated time |
| div345 is left out of the kicked run | about 40 % less CPU time per ns |

The kicked run now covers about 162 ns instead of 234 ns. A 4 ps step saved a third of the CPU time but made the settled period jump by up to 0.6 ps within a few cycles, which is larger than several nodes' shifts.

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
| delay lines | a white timing noise on both edges of each line's output at 250 MHz, at half its size, ·N²·\|H\|² |
| output buffer | a white timing noise on both edges of clk_out, not shaped |

The sensitivities are taken only at 2.0 GHz. At the other N the oscillator's phase noise is scaled by (f_N/2.0 GHz)², which keeps its timing noise per unit time. The integrated jitter is √(2∫L df)/(2π·f_N) from 1 to 100 MHz, on 201 offsets spaced evenly in log f, interpolated in log-log.

The divider and buffer terms come from .noise at the bias point of each node on the edge's path, with every node of the block held at its value at the moment that node crosses VDD/2 in the reference run. The node is treated as swinging with the held current I for VDD/slew seconds, so a white current density S at 1 GHz gives an edge variance of (S/2)·(VDD/slew)/I². The path is clkn, ck, b1, q1, q1n and out of div345 (rising edges), b, p, pn and out of div2 (both edges), and qbn, z, s1, s2, s3 and out of clk_buf (both edges). The model is crude where a node is fought over, as z is in clk_buf, where it overstates the noise.

### Delay lines of the pair

The DLL is turned round. The ruler line takes div_i, and its phase-frequency detector compares the ruler's output with div_q once a reference period, on the rising edge. The reference line, a copy on the same control, delays the reference into the second XOR, whose other input is div_q. The second XOR drives vc through its own 2·R1 and carries half of Kd, so a timing error δt on the reference line's output acts as a phase error of π·f_ref·δt at the detector's input, half of 2π·f_ref·δt. The reference line's own white edge noise reaches the detector unfiltered, on both edges of a 250 MHz clock. The ruler's output reaches no loop detector. Its edge noise enters the DLL, which moves the shared control to cancel it within the DLL's bandwidth, and the control moves the reference line by the same amount. The ruler's term is therefore the phase noise of its rising-edge variance, sampled once a period (twice the density of a clock whose both edges carry it), times 1/(1 + (2π·f·τ)²) with τ the DLL's time constant (dll_tau of the lock deck). Both terms are taken at a quarter of their size and shaped by N²·|H|² like the divided edges. The pump's and control's own noise moves both lines together and is not counted, nor is the retimer's flop noise on div_i and div_q.

One line's edge variance comes from a transistor noise analysis, with the method of the dividers: a transient of one dll_line at the locked vctl and vfloor of the model bench's lock deck (both held by sources), driven by the reference through two bench inverters and loaded by two detector inputs, gives the moment at which each of s1 to s8 and out crosses VDD/2 on the way to the output edge, for the last rising and the last falling input edge of a three-period run. At each moment a .noise deck holds in, s1 to s8 and out at their values, the crossing node at VDD/2, and the node's edge variance is (S/2)·(VDD/slew)/I². The edge variance of the line is the sum over its path, and the term uses the mean of the rising and falling input. This method was chosen over a noisy transient because it reuses the estimate's tested deck writers and operating-point checks, and because a transient with seeded noise sources would need many seeds and a sub-picosecond step to resolve an edge noise of a few picoseconds (the white-current check below took 10 CPU minutes for one node). Its limits are those of the divider term: white noise only, and a node that is taken to swing at its held current.

The feet of the stages are left free. Held, the starvers' noise would go into the feet's holding sources and leave only the switches' noise on s1 to s8, while in the line the switch sits as a cascode on its starver, so the starver's noise reaches the stage's output. Every bias point is solved in a deck of its own, and with more Newton iterations a point (itl1 = 500), because the guess taken from the first point sent the others into gmin stepping, whose notes ngspice writes to stderr inside the printed operating point. The transient uses the dll bench's gear integration at a 2 ps step, repeated at 1 and 0.5 ps if it stalls, because trap and gear at 1.6 ps stalled at the tt line's third input edge.

tests/test_jitter.py checks a flat white source against the hand formula (−84.95 dBc/Hz at 1 MHz for h = 4000 s/C, S = 10⁻²² A²/Hz and f0 = 2 GHz, and 6.334 ps from 1 to 100 MHz), the same source against a seeded random walk of the edge time, which shows the factor of 2 between the one-sided density and the diffusion, noise present for half the cycle, flicker through a one-sided h and through an h of zero mean, the shifts and phases recovered from synthetic edge times with a known sensitivity and with a known sign, the baseline recovered under a drift, the integration limits, the shaping by the |1 − H|² of a first-order loop against its closed-form integral, a resistor divider's .noise and held current through the deck writers, the kick plan's spacing, signs and empty slots, kick times rounded to whole steps and the pulse corners written on them, the drift that a difference between the two runs' periods gives the kicks (in both orders), the edge variance and its integral, the delay-line term against its hand value (two lines of 1 ps rms at half size give 3/4, 1/2 and 1/4 of one line's phase noise well inside, at and well outside the DLL's bandwidth, with the reference line untracked and the ruler tracked), the crossing moments of an ideal nine-node inverting chain with 100 ps a node on both input edges, and missing or garbled ngspice output, bad setups, bad loops, line levels that are missing or outside the supply, a DLL time constant that is not positive, a line output that never moves or comes too late and a path node that never switches, which must fail. The operating-point checks are tested on the false solution that ngspice printed for the unscaled vi_conv at tt (which must fail), a sound one, each kind of bad value, a held node below ground, a missing or garbled listing and a deck whose free node sits at 2 V. The converter's family rule is tested with the flat 3.6 nA/√Hz point at each end of the list and with one point far below the rest, and the blank-scatter rule with unequal nodes in both orders.

## Checks against transients

Two one-off checks at tt (band 8, vc = 0.3789 V) compare the kicked sensitivity of isrc with transients of the same oscillator deck. They were made on the oscillator before it was scaled by six and have not been repeated since. Their scripts were run once outside any bench and are not part of the project.

| Check | Transient | Prediction from the kicks |
|---|---|---|
| DC current of +2 and −2 µA into isrc | the period moves by −1.71 ps per µA, a mean sensitivity of −3430 s/C over the 499.6 ps period | mean of h over the cycle, −3260 s/C |
| seeded white current into isrc (PWL of 10 µA rms samples every 5 ps, S = 1.0·10⁻²¹ A²/Hz one-sided, 395 periods) | rms period jitter 1.760 ps, and 3.569 and 7.342 ps over 4 and 16 periods | √(T·⟨h²⟩·S/2) = 1.784 ps, and 3.567 and 7.134 ps |

The second check covers the whole chain from the kicks to the phase noise formula for one node, including the factor of 2 between the one-sided density and the edge's diffusion. It took about 10 CPU minutes, because the 40 000 PWL corners hold the time step down.

## Interface

`estimate(setup, band, vc, loops, lines)` runs every simulation in the work folder, writes jitter_sources.csv there (a few offsets and the integrated jitter of each source and N) and jitter_spectrum.csv (the phase noise of each source, N and the total at every offset of the grid, for the plots), prints a summary labelled as an estimate, and returns the worst N's integrated jitter in ps rms. It raises JitterError on a bad argument, a failed or unfinished simulation, any output that cannot be read, an operating point or converter density that fails its check, and empty slots that scatter too much.

| Argument | Contents |
|---|---|
| setup | dict with work (folder), header and netlist (signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST), vdd (V) and corner (name) |
| band | band code of 2.0 GHz at the corner |
| vc | control voltage of 2.0 GHz in that band (V) |
| loops | list of dicts with n, kd (V/rad), kv (Hz/V), r1, r2 (Ω), c and c3 (F), one for each N at its own lock point |
| lines | dict with the delay lines' locked vctl and vfloor (V), from the model bench's lock deck |

| CSV column | Contents |
|---|---|
| n | division ratio |
| source | converter and mirror, ramps, comparators, latch, bias, filter, detector, dividers, delay lines, output buffer or total |
| offset_hz | 1, 2, 5, 10, 20, 50 and 100 MHz |
| dbc_hz | phase noise at the output, after the loop |
| integrated_ps | the source's jitter from 1 to 100 MHz, the same on every row of the source |

The printed summary holds no `name = value` pair, so sign-off reads no figure from it. It gives the oscillator frequency, the scatter of the empty slots and its largest ratio to a node's rms shift, the delay line's delay and edge jitter for a rising and a falling input, and each source's jitter at each N.

## Results

### With the DLL turned round

From `signoff sim signoff/jinrel.toml model --corner C --out build/model_C` on commit 55fec3b (model bench reference, Results), with the delay-line term of the turned DLL. The transistor figures of the line (vctl, delay and edge jitter) are those of the table below, because the lines and their lock deck have not changed, and dll_tau is the lock deck's 29.5, 44.6 and 19.9 ns at tt, ss_hot and ff_cold.

| Corner | Worst N | Delay lines (ps rms) | Delay lines at 1 MHz, N = 8 (dBc/Hz) | Total (ps rms) |
|---|---|---|---|---|
| tt | 6 | 0.808 | −110.64 | 2.9469 |
| ss_hot | 10 | 0.601 | −112.08 | 4.0576 |
| ff_cold | 10 | 1.089 | −109.16 | 2.4479 |

Against the run below the term moved by +0.01, −0.03 and +0.07 ps. Inside the DLL's bandwidth (3.6 to 8.0 MHz) the ruler's rising edge, sampled once a period, adds twice what the replica's two edges did, and well above it the term falls to the reference line's alone. The stretch goal of 4 ps is still missed at ss_hot.

### With the pair

These figures are estimates from schematic simulations, from `signoff sim signoff/jinrel.toml model --corner C --out /work/runs_s23/model-pair/model_C` on commit 11d5d95, with the filter of 0.5 pF and 8 pF and the pair in the model (model bench reference, Results). The delay-line term uses the lock deck's vctl and vfloor at each corner.

| Corner | Band | vc (V) | Oscillator (GHz) | Empty-slot scatter (ps rms) | Largest ratio | Line vctl (V) | Line delay (ps) | Line edge jitter, rising and falling input (ps rms) |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 0.3469 | 2.0017 | 0.0096 | 0.02 (a1) | 0.3060 | 1007.0 | 5.65, 5.66 |
| ss_hot | 5 | 0.3386 | 2.0025 | 0.0231 | 0.08 (vbn) | 0.3187 | 1018.5 | 4.79, 4.83 |
| ff_cold | 12 | 0.3833 | 2.0013 | 0.0222 | 0.07 (a2) | 0.2944 | 997.1 | 6.80, 6.77 |

The line delay here is that of the noise deck's transient, from the input's crossing to the output's, with the deck's own load, so it differs from the lock deck's figure by 5 to 8 ps.

Phase noise at the output (dBc/Hz at 1 and 10 MHz) and integrated jitter from 1 to 100 MHz (ps rms) at each corner's worst N, which is 6 at tt and 10 at ss_hot and ff_cold:

| Source | tt 1 MHz | tt 10 MHz | tt ps | ss_hot 1 MHz | ss_hot 10 MHz | ss_hot ps | ff_cold 1 MHz | ff_cold 10 MHz | ff_cold ps |
|---|---|---|---|---|---|---|---|---|---|
| converter and mirror | −110.70 | −111.60 | 2.08 | −101.63 | −104.67 | 2.82 | −111.29 | −109.33 | 1.59 |
| ramps | −124.55 | −124.86 | 0.45 | −114.46 | −116.91 | 0.68 | −126.90 | −124.00 | 0.29 |
| comparators | −114.62 | −114.78 | 1.43 | −103.77 | −106.28 | 2.33 | −115.29 | −112.45 | 1.10 |
| latch | −131.40 | −132.82 | 0.18 | −118.53 | −122.20 | 0.38 | −135.19 | −133.53 | 0.10 |
| bias | −123.69 | −124.13 | 0.49 | −122.17 | −125.12 | 0.27 | −121.55 | −118.81 | 0.53 |
| filter | −115.98 | −117.30 | 1.05 | −107.34 | −111.01 | 1.36 | −116.11 | −115.14 | 0.80 |
| detector | −134.52 | −139.95 | 0.08 | −126.12 | −132.50 | 0.12 | −133.50 | −138.40 | 0.06 |
| dividers | −128.23 | −133.66 | 0.17 | −118.42 | −124.79 | 0.29 | −128.73 | −133.63 | 0.10 |
| delay lines | −114.78 | −120.21 | 0.80 | −111.64 | −118.01 | 0.63 | −108.94 | −113.84 | 1.02 |
| output buffer | −139.25 | −139.25 | 0.16 | −135.57 | −135.57 | 0.15 | −137.63 | −137.63 | 0.12 |
| total | −107.24 | −108.57 | 2.94 | −98.44 | −101.52 | 4.05 | −105.73 | −105.79 | 2.42 |

rj_ps is 2.9424 ps at tt, 4.0521 ps at ss_hot and 2.4193 ps at ff_cold, inside the limit of 5 ps at every corner and over the stretch goal of 4 ps at ss_hot. The other N lie within 0.04 ps of the worst. The delay lines give 0.63 to 1.02 ps, the fourth-largest term at tt, the fifth at ss_hot and the third at ff_cold. Without them the totals would be 2.83, 4.00 and 2.19 ps, so at ss_hot the lines take the estimate over the stretch goal. Each starved stage's slow edge gives about 2.8 ps rms at tt (a noise current of 1.0·10⁻²⁴ A²/Hz at 1 GHz, 5.1 µA and a 390 ps swing), and the four slow edges of a line set nearly all of its 5.7 ps. On the ss die with R and C at 0.8 the estimate refused its kicked run (model bench reference, Design failures met), so no figure was made there.

### Before the pair

These figures are estimates from schematic simulations. Each column comes from `signoff sim signoff/jinrel.toml model --corner C` on commit 8734cf4, which calls `estimate` with the band and vc of the N = 8 lock point and the measured loop of each N. The CPU time of the estimate is the model bench's own count at the end of the estimate less that at the end of the cold starts. It depends on the machine's load, which was heavier during the ss_hot and ff_cold runs (their block measurements took 150 and 141 s against 133 s at tt).

| Corner | Band | vc (V) | Oscillator (GHz) | Empty-slot scatter (ps rms) | Largest ratio to a node's rms shift | CPU of the estimate (s) | CPU of the bench (s) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.3524 | 2.0024 | 0.015 | 0.04 (a1) | 154 | 312 |
| ss_hot | 5 | 0.2867 | 1.9980 | 0.023 | 0.08 (vbn) | 158 | 334 |
| ff_cold | 12 | 0.4030 | 2.0008 | 0.018 | 0.06 (a1) | 165 | 339 |

Phase noise at the output (dBc/Hz at 1 and 10 MHz) and integrated jitter from 1 to 100 MHz (ps rms) at each corner's worst N, which is 6 at tt and 10 at ss_hot and ff_cold:

| Source | tt 1 MHz | tt 10 MHz | tt ps | ss_hot 1 MHz | ss_hot 10 MHz | ss_hot ps | ff_cold 1 MHz | ff_cold 10 MHz | ff_cold ps |
|---|---|---|---|---|---|---|---|---|---|
| converter and mirror | −109.1 | −112.4 | 1.85 | −101.0 | −106.3 | 2.44 | −108.7 | −110.2 | 1.43 |
| ramps | −121.3 | −123.9 | 0.49 | −111.7 | −116.2 | 0.77 | −122.9 | −123.6 | 0.30 |
| comparators | −111.8 | −114.3 | 1.47 | −101.0 | −105.6 | 2.62 | −111.5 | −112.2 | 1.12 |
| latch | −127.5 | −131.2 | 0.21 | −115.7 | −121.4 | 0.43 | −131.5 | −133.1 | 0.10 |
| bias | −120.5 | −123.2 | 0.53 | −119.4 | −124.5 | 0.30 | −118.0 | −118.7 | 0.53 |
| filter | −113.6 | −117.8 | 1.03 | −105.7 | −113.1 | 1.28 | −113.3 | −115.0 | 0.80 |
| detector | −134.4 | −140.5 | 0.08 | −126.2 | −134.6 | 0.11 | −133.3 | −138.5 | 0.06 |
| dividers | −128.2 | −134.2 | 0.16 | −118.5 | −126.9 | 0.27 | −128.5 | −133.7 | 0.10 |
| output buffer | −139.2 | −139.2 | 0.16 | −135.6 | −135.6 | 0.15 | −137.7 | −137.7 | 0.12 |
| total | −106.0 | −109.2 | 2.70 | −97.0 | −102.3 | 3.93 | −105.6 | −106.9 | 2.09 |

The worst N gives 2.70 ps at tt, 3.93 ps at ss_hot and 2.09 ps at ff_cold, within the specification's limit of 5 ps at every corner and within its stretch goal of 4 ps, narrowly at ss_hot. The other N lie within 0.04 ps of the worst. The converter with its mirror and the comparators dominate at every corner, followed by the filter.

The same runs give the loop figures below (model with parameters measured on the schematic).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rj_ps | 2.701 | 3.929 | 2.090 |
| bw_min_mhz | 7.944 | 6.832 | 8.379 |
| bw_max_mhz | 8.035 | 7.079 | 8.889 |
| peaking_db | 0.979 | 0.886 | 1.222 |
| lock_time_us | 3.348 | 3.348 | 3.348 |

The sensitivities at tt, as the rms and mean over the cycle and the largest magnitude, show where the noise enters:

| Node | rms (s/C) | mean (s/C) | largest (s/C) |
|---|---|---|---|
| isrc | 700 | −675 | 893 |
| ra | 544 | −417 | 978 |
| comparator a1 | 1682 | 449 | 9096 |
| comparator a2 | 281 | −60 | 1885 |
| comparator output | 272 | 60 | 1643 |
| q | 219 | −96 | 1056 |
| vbn | 1861 | −1750 | 3830 |

These were computed once from the kicked and reference runs of the tt column with the functions of benches/jitter.py. The mean sensitivity of isrc is close to the ramp share over the mirror current, as the period formula predicts.

### Before the rounding and the finer step

The same command on commit 9d39db8, with a 2.5 ps step and kicks at unrounded times, gave the figures below.

| Corner | rj_ps, 9d39db8 | rj_ps, 8734cf4 | Scatter (ps rms), 9d39db8 | Largest ratio, 9d39db8 | CPU of the estimate (s), 9d39db8 | CPU of the bench (s), 9d39db8 |
|---|---|---|---|---|---|---|
| tt | 2.827 | 2.701 | 0.082 | 0.18 (a1) | 107 | 267 |
| ss_hot | 3.868 | 3.929 | 0.030 | 0.11 (vbn) | 101 | 262 |
| ff_cold | 2.319 | 2.090 | 0.088 | 0.27 (a1) | 102 | 263 |

The finer step costs 47 to 63 s of CPU an estimate, and the loop figures did not change. Only the comparator and latch terms moved by more than 0.05 ps. At ff_cold the comparators fell from 1.44 to 1.12 ps and the latch from 0.28 to 0.10 ps, at tt the comparators fell from 1.68 to 1.47 ps, and at ss_hot the comparators rose from 2.53 to 2.62 ps and the latch from 0.38 to 0.43 ps. At ff_cold the rms sensitivity of a1 fell from 1502 to 1220 s/C, because away from its peak a1's kicks had given ±700 to ±1900 s/C, which at 0.12 fC is the size of the former floor, and now give ±30 to ±330 s/C. The largest values of q lie at its own rising edge, where the kicks sample a steep slope, so its rms sensitivity (274 against 109 s/C) follows the exact phases of those kicks as much as the step.

### Comparison with the estimate before these changes

The same bench at tt on commit 5c39153, before the changes above, gave 5.25 ps in 227 s of CPU for the estimate (`signoff sim signoff/jinrel.toml model --corner tt --out build/base_tt`, rj_ps = 5.2543). Its comparator, latch and bias terms were 4.63, 0.60 and 0.69 ps, against 1.58, 0.24 and 0.52 ps on commit 572dcb4, while the converter (1.93 against 1.88 ps), the ramps (0.56 against 0.59 ps) and the loop's own sources agreed within 6 %. Those kicks were six times too small for the scaled oscillator, so the numerical floor made up much of their measured mean h² (see the failures below).

The kicks on a2, rn and q were doubled between two runs of the same command at tt (commits d89b1ad and 572dcb4), and the comparator term moved from 1.595 to 1.585 ps and the latch term from 0.214 to 0.235 ps. A scratch script that called `estimate` at ss_hot, with those charges at a quarter of their final values and the band, vc and loops of the ss_hot column, gave 2.63 ps for the comparators and 0.43 ps for the latch, against 2.66 and 0.42 ps. The kicks were therefore taken to stay linear to within about 10 % on the latch and 2 % on the comparators. At ff_cold, doubling them raised the rms sensitivities of q, rn and a2 by 29 to 37 % (see Numerical floor), so there the present charges lie at the upper end of the linear range.

## What is left out

- The reference clock's own noise, which is outside the IP.
- Kicks on comparator b, rb and qb, which are taken as copies of comparator a, ra and q half a period later.
- The load of div345 on q during the kicked run.
- Nodes that were not kicked (the ramp drivers' gates, the latch and level-shifter stack nodes, the bank units' bottom plates). Their devices count only through the held nodes that they drive.
- Supply and substrate noise, and the noise of vc_hold, win_comp and the enable switches in the off state.
- Flicker noise of the dividers, buffer and delay lines, whose terms use the white level alone.
- The pump and vctl of the delay-locked loop, whose noise moves both lines together.
- The lock points of N = 6 and 10, which the model bench supplies as loops, while the sensitivities stay those of 2.0 GHz.
- Mismatch, which moves the comparators' bias points.
- The correlation between nodes of one block, which are treated as independent sources.
- The shape of each density above f0. The folded white noise is taken at S(f0) for every harmonic, which understates sources that rise with frequency, such as the bank switches seen from a ramp, and overstates those that fall.

## Failures met

**Delay lines over the stretch goal at ss_hot.** With the pair the estimate at ss_hot rose from about 4.00 ps without the delay-line term to 4.05 ps, over the stretch goal of 4 ps (runs of Results, With the pair). The lines' starved stages switch their slow edge at about 5 µA over some 390 ps, and white channel noise over so long a swing gives 4.8 to 6.8 ps rms of edge jitter a line. The fix belongs to the lines (more current in fewer or faster stages at the same delay, which costs power), and none is made here. The limit of 5 ps is met at every corner.

**Random jitter above the specification's limit.** The first estimate, at the design-point loop, gave 6.2 ps at tt, 7.6 ps at ss_hot and 5.2 ps at ff_cold, against the limit of 5 ps and the stretch goal of 4 ps. The comparators and the mirror each give about 4 ps at tt. Both follow from the oscillator's low power (0.31 mW for the core). The inverter comparators draw a few microamps through minimum-length devices, and their first stage is sensitive for about 30 ps around each trip, and the mirror's noise at 230 µA moves the ramp current directly. The fix was the architecture's scaling of the oscillator by one factor (six), which lowers every oscillator source and keeps the frequencies. After the scale and the repairs below, the estimate is within the limit at every corner (see Results).

**Kicks that shared a window.** With slots of exactly two periods, a kick just before an edge and the next kick just after the following one fell into each other's windows. The kicks are now 1.7 to 2.7 periods apart and each window ends at the first edge one period after its kick.

**Period creep.** At ss_hot and ff_cold the period of the unkicked oscillator still moves by up to 0.1 ps over the first 20 cycles, together with a slow drift of the mean of isrc of about 0.02 mV, so the circuit has not quite settled from its start. A fixed period taken before the kicks then biased every later shift by up to 0.15 ps. The empty slots now give a baseline in time that is subtracted.

**False operating points in the converter's noise runs.** The model bench at tt on the unscaled oscillator gave rj_ps = 405 ps, because one of the 20 vi_conv bias points (isrc held at 0.455251 V) returned a flat 3.6 nA/√Hz, about 160 times the others, and made the converter term 394 ps. The cold operating point of that .noise run had converged through dynamic gmin stepping to a false solution, with xconv.pd at −2894 V, xconv.fs at 3.2 MV and −2.9 MA through the holding source, and ngspice printed no warning. Scratch sweeps of the held isrc in 0.5 mV steps, each point a cold operating point, found 3 false points in 321 on the unscaled vi_conv at tt, 5 in 500 at ss_hot and 1 to 2 in 500 on the scaled vi_conv at ss_hot. The converter term of 79 to 86 ps at ss_hot is taken to be the same fault, because that run's .noise output was not kept. With a `.nodeset` from a sound point none of the sweeps gave a false point. Every deck now starts each bias point from such a nodeset and checks each operating point, and the converter's densities must agree within a factor of 4 (see Operating points).

**Blank slots too noisy after the scale.** The kicks kept their charges when the oscillator was scaled by six, so every shift fell by about six while the numerical floor of about 0.1 ps stayed. At ff_cold the blank slots then scattered by 0.120 ps and the run stopped at the fixed limit of 0.12 ps. At tt the run passed with 0.077 ps, but the a1 kicks of 0.02 fC shifted the edges by only about 0.07 ps rms and those of a2 and rn by 0.02 to 0.03 ps, so the floor made up much of their measured mean h², and the comparator term came out at 4.63 ps against 1.58 ps once the charges were raised (commit 572dcb4). The limit is now a fraction of each node's own rms shift. With the charges of a2, rn and q at twelve times their first values, the ff_cold run still stopped at that limit, because the q kicks moved the edges by 0.19 ps rms against a scatter of 0.10 ps, so those three were doubled again.

**Held divider node below ground.** The first version of the operating-point check also tested the held nodes, and at ss_hot it rejected the div345 deck because a1y was held at −21 mV, which is its value in the transient at that edge. Held nodes are inputs of the deck, so the check now skips them and widens the range of the free nodes to include their values.

**Thin margin of the floor check at ff_cold.** The empty slots passed the clean circuit at ff_cold with ratios of 0.23 to 0.35 in scratch calls within 0.6 mV of the lock point, and earlier calls had reached 0.49. Most of the floor came from the breakpoints of the kick pulses, which moved the time grid at every kick and shifted the kicked edges by about 0.12 ps rms, more than the 0.08 ps that the empty slots showed. The kicks are now rounded to whole steps and both transients use a 1.6 ps step (see Numerical floor).

**Kicks sliding out of the comparator windows.** The first version of the finer step kept 2.5 ps in the reference run and used 1.6 ps in the kicked run alone. The kicked run's period then came out 0.285 ps shorter at tt (499.395 against 499.680 ps) and 0.248 ps shorter at ss_hot, so the kicks, placed with the reference period, slid by 0.17 and 0.15 of a period over the run. At tt the window kicks of a1 fell at phases 0.45 to 0.65 instead of 0.40 to 0.59, and the comparator term moved from 1.68 to 1.95 ps, the ramps from 0.46 to 0.80 ps and the latch from 0.21 to 0.07 ps (`signoff sim signoff/jinrel.toml model --corner tt` on commit 8cfb6e0 against 9d39db8). Both runs now use the same step, and the estimate fails when the two periods differ enough to move the last kick by more than 0.1 of a period.
