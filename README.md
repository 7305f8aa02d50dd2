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

The figures below are schematic figures from `signoff sim signoff/jinrel.toml BENCH --corner CORNER` on the present circuits, except the loop rows, which come from the same bench on the circuits before the start-up breaker was added to the oscillator (doc/loop.md). No figure here comes from the model, which is not built yet.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lowest frequency of the slowest band (GHz) | at most 1.5 | 0.830 | 0.583 | 1.271 | osc |
| highest frequency of the fastest band (GHz) | at least 2.5 | 4.29 | 2.98 | 6.21 | osc |
| least overlap of adjacent bands (% of a span) | at least 25 | 52.7 | 33.9 | 59.2 | osc |
| ramp share of the half period at 2.5 GHz (%) | at least 50 | 78.4 | 68.8 | 81.9 | osc |
| lock drift over 16 reference cycles (deg) | at most 1.0 | 0.010 | 0.94 | 0.034 | loop |
| reference spur at ±250 MHz (dBc) | at most −35 | −75.4 | −62.3 | −70.8 | loop |
| reference spur at ±500 MHz (dBc) | at most −35 | −53.6 | −59.4 | −48.1 | loop |
| peak-to-peak period jitter, noiseless run (ps) | at most 16 | 0.78 | 0.36 | 1.75 | loop |
| power at 2.0 GHz (mW) | at most 13 | 0.30 | | | loop |

The loop runs at N = 8 and 2.0 GHz from a 45° phase error. The ff_cold loop figures come from the same script run outside signoff with the corner's settings. Bandwidth, peaking, random jitter, lock time, duty cycle and the model's agreement with the transistors have no figure yet.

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
