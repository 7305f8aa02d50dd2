# Jinrel

Jinrel is an integer-N clock generator IP for system-on-chip clocking on the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 6, 8 or 10 to give 1.5, 2.0 or 2.5 GHz, at 0.7 V ±5 % from −40 to 125 °C. The loop is type 1. A four-NAND XOR phase detector drives a passive lag-lead filter, a source follower turns the control voltage into a current, and that current charges the capacitor banks of a differential relaxation oscillator whose comparators are CMOS inverters used as amplifiers. A SystemVerilog controller starts the loop, searches the oscillator band and the hold level, closes the loop and watches lock and the reference. Every analog block is a hand-written SPICE subcircuit of ASAP7 FinFETs, and each was first closed in the loop as a behavioural stand-in and then swapped for its transistors.

```
ref ─► xor_pd ─► loop_filter ─vc─► vi_conv ─isrc─► relax_osc ─► clk_buf ─► clk_out (20 fF)
          ▲        ▲      │                             │
          │     vc_hold   └─► win_comp ─► vc_hi, vc_lo  │
          │                                             ▼
          └──────── div2 ◄──── div345 ◄─────────────────┘
                     └─► clk_div ─► jinrel_ctrl (band, level, hold, N, status)
```

## Results

RESULTS_RUN

| Row | Limit | tt | ss_hot | ff_cold | Source | Bench |
|---|---|---|---|---|---|---|
RESULTS_TABLE

Bandwidth, peaking and lock time come from the real-number model, whose parameters the model bench measures on the transistor blocks at the same corner. Bandwidth and peaking are taken at the band and control voltage where the model's own cold start locks for each N. The random jitter is an estimate from the oscillator's impulse sensitivity (charge kicks in one transient at each noisy node) and .noise at the cycle's bias points, shaped by the loop, because ngspice has no periodic noise analysis and its devices are silent in transient (doc/jitter.md). The period jitter of the loop row is that of a noiseless run and is never random jitter. The loop runs at N = 8 and 2.0 GHz from a 45° phase error, with vc and vcap preset at the interpolated 2.0 GHz level of the band that the bench's own sweep picks. The agreement rows compare the settling time and overshoot of that phase step on transistors with the model run from the same state.

The four crossings that the specification's ranges allow beyond the three corners are a configuration of their own, signoff/crossings.toml, in the same CI run:

CROSSINGS_TABLE

The logic bench (Verilator, around the model, with parameter sets for tt, ss_hot and ff_cold) LOGIC_LINE

The blocks also have rows of the project's own in the same run: div345 divides by 3, 4 and 5 at 0.8 and 4.0 GHz, clk_buf's systematic duty, the detector's offset at 90° and the window comparator's trip points, at every corner and crossing. Three planted faults run in CI: two thermometer lines swapped in one bank (against band_overlap), the converter's follower resistor at half its value (against bandwidth_high) and the band search stepping the wrong way (against logic_bench).

The kit's BSIM-CMG cards have an empty junction section, so an operating point gives cjst = cjdt = 0 for every device (nmos_lvt, 10 fins, tt, checked with ngspice and the kit's OSDI model). The schematics therefore carry no diffusion capacitance, only the wire loads (0.15 fF on a local net, 0.5 fF between blocks). The wire-load report is to bound the missing junctions with an estimate per fin, and stands in signoff/pending as junction_estimate. The power row covers the analog core only, and the controller's share from the flow stands in signoff/pending as logic_power.

Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`, Verilator 5 and Icarus Verilog 13 for the controller and the model, Yosys with read_slang for reading the controller, and Python 3 with numpy and pytest. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make test` | runs the tests of the measurement code, the model driver and the logic bench driver (the command that `.ci/run` calls) |
| `make loop` | simulates the locked loop on transistors at tt, and the model from the same start |
| `make osc` | runs the oscillator testbench at tt |
| `make model` | measures the blocks at tt, fits the model and runs it |
| `make logic` | runs the controller's self-checking bench around the model, and the reset run |
| `make signoff` | runs `signoff run` on signoff/jinrel.toml and on signoff/crossings.toml, every bench at every corner |
| `python3 benches/model_sim.py PARAMS coldstart n=8` | builds the model and runs one cold start from a parameter file (tests/cases holds three) |

`.ci/run` installs what it needs, runs `make test` and `make signoff`, prints `signoff/pending` and the run's CPU time.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one block a file, with the parents relax_osc and jinrel_core |
| rtl/ | the controller: sequencer, band and level search, lock detector, registers |
| model/ | the real-number model of the analog side and the whole IP around the controller |
| behav/ | behavioural stand-ins with the same ports, for the swap sequence and a split deck |
| benches/ | testbenches, the bench scripts, the model and logic testbenches, the measurement library, the loop transfer functions and the jitter estimate |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, parameter sets in tests/cases, and planted faults |
| doc/ | block references, the controller, the model and model bench, the jitter estimate, the loop reference, design failures and the design review |
