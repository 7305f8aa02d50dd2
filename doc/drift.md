# Oscillator drift after calibration

The band and level searches calibrate the loop at the temperature and supply of the moment, and afterwards only vc tracks. On one die the oscillator's frequency at fixed vc must therefore move little enough over temperature and supply for the lock point to stay inside the window comparator's 0.25 to 0.75·VDD with 0.075·VDD to spare, that is between 0.325 and 0.675·VDD. The circuits of commit e36f09b do not meet that bar, and this page gives the measured terms that a repair must cancel. The drift bench and its two rows are described at the end of this page. The repair is not built yet (signoff/pending, drift_tracking and supply_pushing).

A die is a corner with its process and R, C scale kept and its temperature and supply changed: tt (tt, ×1.0), ss (ss, ×1.2, the corner ss_hot) and ff (ff, ×0.8, the corner ff_cold). vc is given as a share of the supply at each end, as in the osc bench.

## Band tables at the ends

`signoff sim signoff/jinrel.toml osc --corner C --at temp=T --at vdd=V` ran at the four ends of each die, one run at a time on commit e36f09b (schematic). The ends ff at −40 °C and 0.735 V and ss at 125 °C and 0.665 V are the corners ff_cold and ss_hot, and they gave the f_high_ghz and kvf_per_v of the sign-off runs exactly.

Band 8 at 0.5·VDD:

| Die | −40 °C, 0.665 V (GHz) | 125 °C, 0.735 V (GHz) | Change | −40 °C, 0.735 V (GHz) | 125 °C, 0.665 V (GHz) | Change |
|---|---|---|---|---|---|---|
| tt | 1.795 | 2.276 | +26.8 % | 1.984 | 2.119 | +6.8 % |
| ss | 1.254 | 1.593 | +27.1 % | 1.391 | 1.479 | +6.3 % |
| ff | 2.695 | 3.389 | +25.7 % | 2.974 | 3.161 | +6.3 % |

Temperature and supply both raise the frequency, so they add from the cold, low end to the hot, high one and partly cancel on the other diagonal. Taken alone, −40 to 125 °C raises band 8 by 17 to 18 % at 0.665 V and 14 to 15 % at 0.735 V, and 0.665 to 0.735 V raises it by 10 to 11 % at −40 °C and 7 to 8 % at 125 °C, on every die. kvf_per_v falls from 1.04 /V at the cold, low end to 0.77 to 0.79 /V at the hot, high end.

## Lock point after the move

For calibration at one end, the band is the one whose 0.5·VDD point is nearest the target and the level is read from the quadratic through the band's three points. The same band is then read at the other end of the diagonal. The figures are arithmetic on the band tables above.

| Diagonal | Move of the lock point | Where it lands |
|---|---|---|
| −40 °C, 0.665 V and 125 °C, 0.735 V | 0.32 to 0.39·VDD on every die, at 1.5, 2.0 and 2.5 GHz, from either end | 0.07 to 0.28·VDD outside 0.325 to 0.675·VDD, and in most cases outside the window itself |
| −40 °C, 0.735 V and 125 °C, 0.665 V | 0.07 to 0.11·VDD | inside, except at tt for 2.0 and 2.5 GHz calibrated at 125 °C and 0.665 V, where calibration lands at 0.60·VDD and the move ends 0.001 to 0.003·VDD outside |

With calibration at 2.0 GHz, temperature alone moves the lock point by 0.21 to 0.28·VDD and supply alone by 0.11 to 0.15·VDD, against about 0.175·VDD of room on each side of mid-window less the calibration's own offset from 0.5·VDD (up to 0.1·VDD). Landing points below 0.3·VDD are extrapolated from the quadratic (a straight line through the two nearest points agrees within 0.02·VDD), and the follower would likely stop conducting before them.

## Sources of the temperature term

Band 8 at tt, vc = 0.35 V and 0.7 V, was run at −40, 25 and 125 °C with the osc bench's deck and run settings, a 0 V source in isrc to record the mirror current, and a DC sweep of vi_conv with cgm_bias for its current at a fixed isrc voltage. These decks were scratch copies made on commit e36f09b and are not kept in the project (schematic). The 25 °C case gave 1.9954 GHz, against 1.996 GHz in the tt band table. The frequency rose by 16.15 % from −40 to 125 °C. The split is arithmetic: the change of the half period is that of t_d plus that of the ramp time, and the ramp time's change is shared among C·swing/I in proportion to the logarithmic change of each factor.

| Term, −40 to 125 °C | Share of the rise at tt | Cause |
|---|---|---|
| converter current | 80.7 % | the current at 0.351 V on isrc rises by 14.2 % |
| of which Rs | 48.3 % | the follower's Vgs falls by 56 mV (0.34 mV/K), and the Rs current rises by 36 % |
| of which Roff | 22.4 % | the mirror's Vsg falls by 23 mV, and (VDD − Vsg)/Roff rises by 5.1 % |
| of which the mirror ratio | 9.9 % | 3.016 to 3.065 |
| comparator trip point | −6.2 % | rises by 3.4 mV, which lengthens the ramp |
| ramp floor | 14.6 % | rises by 8 mV, apparently from a reset left incomplete at 125 °C |
| t_d | 8.1 % | 24.0 to 21.0 ps |
| rest of the ramp | 2.9 % | capacitance and the ramp current against the DC current |

The same split at 0.7 V on the ss and ff dies gives the converter 80 % again. The ramp floor term was read from the waveforms only, and the reset switch was not varied.

## Supply pushing

At tt, 25 °C and band 8 the same scratch decks gave df/dVDD = 1.544 GHz/V with vc held at 0.35 V and df/dvc = 1.902 GHz/V, so the pushing ratio is 0.81 against the 0.25 that the pushing row will hold (schematic, with the ratio arithmetic). Moving one block's supply at a time gave +3.75 GHz/V for vi_conv and −2.22 GHz/V for relax_osc, and cgm_bias changed the frequency by at most 0.1 MHz. The converter's current at a fixed isrc voltage rises by 2.05 /V relative to itself, and 84 % of that is the Roff current, which follows VDD − Vsg. relax_osc works the other way, because the comparator's trip point rises by 0.464 V/V and the ramp swing with it (1.36 /V relative). If only the converter's relative supply gain changed and the frequency followed it linearly, a ratio of at most 0.25 would need that gain between about 0.95 and 1.47 /V, and the ratio would vanish near 1.21 /V (an estimate, not a run). Pushing was measured at tt and 25 °C only.

## What a repair must do

The converter carries four fifths of the temperature term and all of the net supply term, so a repair at the source starts there: an offset current that does not follow VDD (or follows it only as far as the trip point does) and a follower current whose temperature term is cancelled by a falling one. Whatever the converter leaves, a slow tracking path with a second window comparator near 0.4 and 0.6·VDD and fine steps of at most 1 % of frequency must absorb. With the present circuits the lock point's 0.175·VDD of room holds about 11 % of frequency (0.12 V at about 0.9 /V), so such a path would have to cover some 16 % more in either direction on the worst diagonal (arithmetic on the tables above). Kv/f falls by about a quarter from the cold, low end to the hot, high one, which the loop's bandwidth rows must allow at every end.
