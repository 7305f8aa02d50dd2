# Jinrel

Jinrel is an integer-N clock generator IP for system-on-chip clocking on the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 6, 8 or 10 to give 1.5, 2.0 or 2.5 GHz, at 0.7 V ±5 % from −40 to 125 °C. The loop is type 1. A four-NAND XOR phase detector drives a passive lag-lead filter, a source follower turns the control voltage into a current, and that current charges the capacitor banks of a differential relaxation oscillator whose comparators are CMOS inverters used as amplifiers. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs, and each was first closed in the loop as a behavioural stand-in and then swapped for its transistors.

```
ref ─► xor_pd ─► loop_filter ─vc─► vi_conv ─isrc─► relax_osc ─► clk_buf ─► clk_out (20 fF)
          ▲        ▲      │                             │
          │     vc_hold   └─► win_comp ─► vc_hi, vc_lo  │
          │                                             ▼
          └──────── div2 ◄──── div345 ◄─────────────────┘
                     └─► clk_div
```

## Results

Every figure below is a schematic figure from `signoff run signoff/jinrel.toml`, run by `.ci/run` on a clean clone of commit 8730daa. None comes from the model, which is not built yet.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | at most 1.5 | 0.830 | 0.583 | 1.271 | osc |
| highest frequency of the fastest band (GHz) | at least 2.5 | 4.29 | 2.98 | 6.21 | osc |
| least overlap of adjacent bands (% of a span) | at least 25 | 52.7 | 33.9 | 59.2 | osc |
| ramp share of the half period at 2.5 GHz (%) | at least 50 | 78.4 | 68.8 | 81.9 | osc |
| lock drift over 16 reference cycles (deg) | at most 1.0 | 0.358 | 0.335 | 0.062 | loop |
| reference spur at ±250 MHz (dBc) | at most −35 | −73.1 | −66.9 | −74.6 | loop |
| reference spur at ±500 MHz (dBc) | at most −35 | −54.3 | −62.5 | −48.8 | loop |
| peak-to-peak period jitter, noiseless run (ps) | at most 16 | 0.89 | 0.46 | 1.76 | loop |
| power at 2.0 GHz (mW) | at most 13 | 0.31 | | | loop |

The loop runs at N = 8 and 2.0 GHz from a 45° phase error, with the band and hold tap chosen by the bench's own sweep (band 8, 4 and 12 at tt, ss_hot and ff_cold). Both spur rows also meet their −42 dBc stretch goals. Bandwidth, peaking, random jitter, lock time, duty cycle and the model's agreement with the transistors have no figure yet.

The blocks also have rows of the project's own, in the same run: div345 divides by 3, 4 and 5 at 0.8 and 4.0 GHz at every corner, clk_buf's systematic duty is 49.8 to 50.4 % at 2.0 and 2.5 GHz, the detector's offset at 90° is at most 0.43°, and the window comparator trips at 0.740 to 0.776 and 0.248 to 0.257 of the supply. The planted fault (two thermometer lines swapped in one bank) fails band_overlap.

Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT` and Python 3 with numpy and pytest. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make loop` | simulates the locked loop on transistors at tt and prints its figures |
| `make test` | runs the tests of the measurement code (the command that `.ci/run` calls) |
| `make osc` | runs the oscillator testbench at tt |
| `make signoff` | runs `signoff run signoff/jinrel.toml`, every bench at every corner |

`.ci/run` installs what it needs, runs `make test` and `make signoff`, and prints `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one block a file, with the parents relax_osc and jinrel_core |
| behav/ | behavioural stand-ins with the same ports, for the swap sequence and a split deck |
| benches/ | testbenches, the oscillator and loop bench scripts, and the measurement library |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement library, and planted faults |
| doc/ | block references, the loop reference, design failures and the design review |
