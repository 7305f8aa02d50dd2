# Relaxation oscillator

The oscillator is a differential relaxation oscillator. A source-follower converter (vi_conv) turns the control voltage vc into a current isrc, and ramp_core steers that current into one of two capacitor banks while it holds the other bank at vss. Each ramp drives its own inverter comparator (inv_comp). When the charging ramp reaches the comparator's trip point, the comparator pulls one input of a NAND2 SR latch (sr_latch) low, the latch flips, and the current moves to the other ramp. A constant-gm bias (cgm_bias) supplies vbn to the comparators. The period is

T = 2·(C·ΔV/I + t_d)

where C is the bank capacitance, ΔV the ramp swing up to the trip point, I the mirror current and t_d the delay of comparator, latch and steering switch. While the ramp term dominates, f is proportional to I, so the fractional gain Kv/f is close to the same in every band.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| cgm_bias | vdd vss en vbn vbp | constant-gm core with a 1:4 NMOS pair and Rb, start-up, power-down clamps |
| vi_conv | vdd vss en vc isrc | SLVT follower with Rs, offset resistor Roff, PMOS mirror 1:3 to isrc |
| ramp_core | vdd vss isrc q qb ra rb | gate drivers, PMOS steering pair, NMOS reset switches |
| cap_bank | vss ramp t1 … t15 | fixed C0 and 15 switched units in geometric progression |
| inv_comp | vdd vss vbn in out | two inverter gain stages and a level shifter with a vbn tail |
| sr_latch | vdd vss sn rn q qb | cross-coupled NAND2 |
| relax_osc | vdd vss isrc t1 … t15 vbn q qb | ramp_core, two cap_bank, two inv_comp, sr_latch |

## Operation

### Converter

The follower Nf sits between the mirror diode Npd and Rs, so its current is (vc − Vgs)/Rs. Roff runs from the diode node to vss and carries the larger, fixed part of the reference current, which sets the centre frequency. The mirror copies the sum three times into isrc. At tt the output is about 209 µA at vc = 0.3·VDD and 276 µA at vc = 0.7·VDD (operating point with isrc held at 0.3 V). Nf has 64 fins so that vc − Vgs stays at 52 mV at vc = 0.3·VDD at ff_cold. The enable switches Nsw1 and Nsw2 sit at the foot of Rs and Roff, and Npoff pulls the mirror gate to vdd when en is low. With en low the output current falls to 29 nA at tt and 0.73 µA at ss_hot.

### Ramps and steering

ra charges while q is high and rb while q is low. A local inverter on each latch output drives both the steering PMOS and the reset NMOS of one side, so each latch output sees one small gate and the steering and reset switches of a side move together. The reset NMOS (24 fins) must empty the largest bank (about 320 fF) well inside the idle half period. The steering PMOS (16 fins) keeps the drop from isrc to the ramp near 0.1 V, which leaves the mirror about 0.17 V of drain headroom at the top of the ramp at tt.

Each cap_bank has C0 = 45.3 fF and units of 7.42 fF·1.12^(k−1) (7.42 to 36.2 fF) under a bottom-plate NMOS switch whose fin count follows the unit size. Band code k sets t1 … tk high, so code 0 is the fastest band. The units grow by 12 % from one to the next.

### Comparator

The ramp drives the first inverter directly, so the comparator trips where that inverter passes through its own trip point, and the second inverter adds gain at its trip point as the first one's output falls. The third stage is the level shifter. It is an inverter whose pull-down passes through a tail device biased from vbn, and it gives the active-low level that the latch inputs need. A DC sweep with cgm_bias driving vbn puts the trip point at 0.326 V (ss_hot), 0.337 V (tt) and 0.350 V (ff_cold).

The architecture biases both gain stages at their trip point. A self-biased inverter with a coupled input was not tried, because the ramp returns to vss every cycle and such a stage would hold its bias at the ramp's average, so the threshold would move with band and frequency. Taking the ramp directly keeps the threshold a fixed fraction of the supply. The comparators draw about 6 µA each at tt, because the inverters conduct only while the ramp crosses the trip point.

### Latch and output

A trip on ra pulls rn low, qb rises one NAND delay later and q falls after two. The duty of q is therefore skewed by one NAND delay. clk_buf takes matched events from q and qb, so the latch does not correct it.

## Sizes

| Device | Model | l | Fins or value | Reason |
|---|---|---|---|---|
| vi_conv Nf | nmos_slvt | 42n | 64 | headroom at ff_cold |
| vi_conv Rs, Roff | R | | 8.2 kΩ, 6.0 kΩ (×res_scale) | Kv/f and centre current |
| vi_conv Nsw1, Nsw2 | nmos_lvt | 21n | 16 | about 0.3 kΩ, small next to Rs and Roff |
| vi_conv Npd, Npo | pmos_slvt | 42n | 20, 60 | low Vsg, ratio 3 |
| ramp_core drivers | pmos_lvt, nmos_lvt | 21n | 6, 4 | drive 40 fins of switch gate |
| ramp_core steering | pmos_slvt | 21n | 16 | small drop at full current |
| ramp_core reset | nmos_lvt | 21n | 24 | empties the largest bank in time |
| ramp_core start-up breaker | nmos_lvt | 21n | 24 and 24 in series, idle copy on ra | pulls rb below the trip point against isrc |
| cap_bank C0 | C | | 45.3 fF (×cap_scale) | top band frequency |
| cap_bank unit k | C | | 7.42 fF·1.12^(k−1) | 12 % steps |
| cap_bank switch k | nmos_lvt | 21n | 2 to 9 | on-resistance follows the unit |
| inv_comp stage 1, 2 | pmos_lvt, nmos_lvt | 21n | 4/4, 4/4 | trip near mid-supply, speed |
| inv_comp level shifter | pmos_lvt, nmos_lvt, nmos_slvt tail | 21n, 42n tail | 2, 4, 16 | fast falling edge |
| sr_latch NAND2 | pmos_lvt, nmos_lvt | 21n | 4, 4 | drives the ramp_core inverters and the loads |
| cgm_bias Nn1, Nn2 | nmos_slvt | 42n | 4, 16 | gm ratio 4, low Vgs |
| cgm_bias Np1, Np2 | pmos_slvt | 42n | 8 | low Vsg |
| cgm_bias Rb | R | | 6 kΩ (×res_scale) | bias current |

The comparator, latch and switches use the minimum length for speed. The converter, mirror and bias use 42 nm to lower flicker noise.

## Measured band plan

The osc testbench (benches/osc.py, run by `signoff sim signoff/jinrel.toml osc --corner CORNER`) runs every band at vc = 0.3, 0.5 and 0.7·VDD with cgm_bias and vi_conv driving relax_osc, clk_buf on q and qb into 20 fF and div345 clocked from q (s0 = 1, s1 = 0). Each run starts from zero (uic) with the latch set and both ramps empty, and the frequency is taken from settled rising edges of q. The ramp share is the time from the ramp's start, extrapolated back from its crossings of 20 % and 70 % of the trip point, to the trip point from the DC sweep, as a share of the half period. Edges come from the crossing finder of benches/measure.py. tests/test_osc.py checks the frequency and ramp share on synthetic oscillators of 2.0 and 2.5 GHz with known ramp shares of 70 and 55 %, and the least overlap on band tables whose worst pair comes first or last, with a gap, a single band and a flat band. Band frequencies at tt (GHz):

| Band | vc = 0.3·VDD | 0.5·VDD | 0.7·VDD |
|---|---|---|---|
| 0 | 3.844 | 4.189 | 4.506 |
| 1 | 3.543 | 3.886 | 4.209 |
| 2 | 3.255 | 3.591 | 3.914 |
| 3 | 2.981 | 3.306 | 3.623 |
| 4 | 2.699 | 3.002 | 3.298 |
| 5 | 2.443 | 2.724 | 3.000 |
| 6 | 2.209 | 2.469 | 2.727 |
| 7 | 1.989 | 2.227 | 2.463 |
| 8 | 1.791 | 2.008 | 2.225 |
| 9 | 1.609 | 1.806 | 2.003 |
| 10 | 1.446 | 1.625 | 1.804 |
| 11 | 1.298 | 1.460 | 1.622 |
| 12 | 1.165 | 1.312 | 1.459 |
| 13 | 1.044 | 1.177 | 1.310 |
| 14 | 0.936 | 1.056 | 1.176 |
| 15 | 0.839 | 0.947 | 1.055 |

Band 8 puts 2.0 GHz at 48 % of its tuning window at tt. Results at each corner:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| f_low_ghz | at most 1.5 | 0.839 | 0.588 | 1.288 |
| f_high_ghz | at least 2.5 | 4.51 | 3.12 | 6.59 |
| overlap_min_pct | at least 25 | 52.9 | 34.2 | 59.2 |
| ramp_share_pct | at least 50 | 80.7 | 72.5 | 83.9 |
| kvf_per_v (information) | | 0.771 | 0.583 | 0.852 |
| CPU time of the testbench | | 203 s | 197 s | 213 s |

The band table and the figures above were measured before the start-up breaker was added to ramp_core (see the design failures below). With the breaker, `signoff sim signoff/jinrel.toml osc --corner CORNER` gives:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 0.830 | 0.583 | 1.271 |
| f_high_ghz | 4.29 | 2.98 | 6.21 |
| overlap_min_pct | 52.7 | 33.9 | 59.2 |
| ramp_share_pct | 78.4 | 68.8 | 81.9 |
| kvf_per_v (information) | 0.752 | 0.549 | 0.833 |

Adjacent bands differ by about 11.5 % at the slow end of the bank and 7.5 % at the fast end, where t_d is a larger part of the period. The band span shrinks at ss_hot (16.8 % for band 15 against 22.8 % at tt), because the follower has less room at 0.665 V and t_d is a larger part of the period, so the least overlap falls to 34 %. At ss_hot in band 2 (2.55 GHz at vc = 0.5·VDD) the comparator takes 31 ps from the trip point to rn, the latch 13 ps to qb, and the ramp driver 12 ps more until the other ramp starts, so t_d is 56 ps.

At tt in band 8 with vc = 0.5·VDD the supply currents are 300 µA for vi_conv with its mirror output, 34 µA for cgm_bias, 12 µA for both comparators and 17 µA for the latch and ramp drivers, about 0.25 mW in all (clk_buf and div345 excluded).

## Design failures met

**Ramps never emptied.** The first ramp_core had 2-fin reset switches driven straight from the latch. Their on-resistance of about 5 kΩ against 150 fF gave a time constant near 0.75 ns, so the ramps only swung between 0.31 and 0.39 V and the oscillator ran at 4.6 GHz in band 8. The reset switches now have 24 fins, and local inverters drive them together with the steering switches.

**Slow drift after the operating point.** Started from an operating point with only the latch forced, the period drifted for more than ten cycles (286 to 379 ps in band 0 at ss_hot), while band 15, with every unit switched in, settled at once. The likely cause is the floating bottom plates of the idle units. The operating point leaves them at a level that the first reset of a charged ramp pushes below vss, and their switches then conduct until leakage restores them. Forcing both ramps empty at the start removed the drift.

**Operating point failed at the extreme corners.** The operating point of the whole testbench did not converge at ff_cold, and at ss_hot once the ramps were forced. Without clk_buf and div345 it converged, so the dynamic nodes of the divider are the likely cause. The testbench now starts the transient from zero (uic) with the latch and ramp states set. This also starts cgm_bias through its start-up path in every run. In the runs inspected the period settled within the first cycle, and the testbench drops any edges before the period settles to 0.2 %.

**Follower headroom.** With 48 fins, vc − Vgs was 47.6 mV at vc = 0.3·VDD at ff_cold. It is 52 mV with 64 fins.

**Enable switches in series with the resistors.** At 4 fins each enable switch added about 1.3 kΩ to Rs and Roff, which made the converter gain follow the process corner rather than res_scale. They have 16 fins (about 0.3 kΩ), and Rs and Roff were lowered to keep the same currents.

**Bias current.** With Rb = 2.4 kΩ the bias drew 108 µA at tt, far more than the comparator tails need. Rb = 6 kΩ lowers it to 34 µA. The top band at tt moved from 4.50 to 4.40 GHz in the same rerun, which also enlarged the follower.

**Top band sensitive to wire load.** With 2/2 and 3/3-fin comparator stages and 3-fin latch gates, doubling every wire load (wire_scale = 2) cut the top band at tt from 4.42 to 3.92 GHz and the ramp share from 77 to 70 %. Both comparator stages now have 4/4 fins and the NAND2 gates 4 fins, which cut t_d at ss_hot near 2.5 GHz from 66 to 56 ps, and the banks were scaled up by 3 % to put 2.0 GHz back in the middle of band 8. This raised the margins but did not lower the sensitivity. With wire_scale = 2 at tt the testbench now gives f_low 0.818 GHz, f_high 4.03 GHz, overlap 52.9 %, ramp share 73.8 % and Kv/f 0.718 /V, so the top band still loses about 11 %. The extra load on the ramp (an estimated 3 fF on 60 fF) and a longer t_d share that loss.

**Stuck after a slow supply ramp.** The oscillator's DC solution has q and qb both high, both steering switches on, both ramps charged above the trip point and both comparators holding their latch inputs low, and nothing leaves that state. A transient that ramps vdd, en and vc from zero over 300 ns (band 0, tt, a scratch deck of cgm_bias, vi_conv and relax_osc) ended there with q and qb at 0.70 V and no oscillation. The benches had not shown it because they start from zero under `uic` with the latch preset. ramp_core now has a two-transistor stack on rb gated by q and qb, which resets rb whenever both are high, and an idle copy of the stack on ra so that both ramps carry the same load. In normal operation both outputs are high only for one NAND delay at each flip, when rb is already far above the trip point or about to be reset. The same 300 ns supply ramp now starts the oscillator at once in band 0 and in band 15.
