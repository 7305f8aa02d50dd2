#!/usr/bin/env python3
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ripple  # noqa: E402
from corner import BenchError, environment  # noqa: E402
from measure import MeasureError, load_wrdata  # noqa: E402
from spice import SimulationError, simulate_stepped  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF = 250e6
TARGET_PS = 1000.0
TOLERANCE_PS = 1.0
TRIES = 6
TUNE_CYCLES = 4
SETTLE_CYCLES = 12
WINDOW_CYCLES = 8
PHASES = (60, 90, 120)
DELAY_ERRORS_PS = (-20, -10, 10, 20)
MISMATCH_PS = 20
TRACE_CYCLES = 3
TRACE_STEP = 2e-12
STEP, FINE_STEP = "1p", "0.7p"
JOBS = 2

# held vctl for 1 ns and the delay's slope there, from the dll_line sweep (ns/V)
START = {"tt": (0.311, 8.5), "ss_hot": (0.329, 6.6), "ff_cold": (0.296, 17.0)}


DECK = """pair output stage and split filter, reference at 250 MHz
.include {header}
.include {netlist}
.include {root}/circuits/quad_pd.sp
.options method=trap
.param fref=250meg phase={phase} skew={skew_ps}p

* supplies, the drivers kept apart from the pair
Vbench vdd 0 {{vdd}}
Vpair vddpair 0 {{vdd}}

* bias for the line floors, the line control held by a source
Xbias vddpair 0 vddpair vbn vbp cgm_bias
Vctl vctl 0 {vctl:.6f}
Ven pair_en 0 {enable}

* reference, and divided clock lagging it by phase degrees, each through two inverters
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vref rs 0 pulse(0 {{vdd}} 200p 20p 20p {{0.5/fref-20p}} {{1/fref}})
Vdiv ds 0 pulse(0 {{vdd}} {{200p+phase/360/fref}} 20p 20p {{0.5/fref-20p}} {{1/fref}})
Vdivq dq 0 pulse(0 {{vdd}} {{200p+phase/360/fref+skew}} 20p 20p {{0.5/fref-20p}} {{1/fref}})
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn ref vdd 0 bench_inv
Xdiv1 ds dsn vdd 0 bench_inv
Xdiv2 dsn div vdd 0 bench_inv
Xdivq1 dq dqn vdd 0 bench_inv
Xdivq2 dqn divq vdd 0 bench_inv

* The replica's input has a driver of its own, so that a skew can stand for a mismatch of the
* two lines. Each divided-clock net carries one detector input and one line input.
Ndload_p vdd div vdd vdd pmos_lvt l=42n nfin=2
Ndload_n 0 div 0 0 nmos_lvt l=42n nfin=2
Nqload_p1 vdd divq vdd vdd pmos_lvt l=42n nfin=1
Nqload_p2 vdd divq vdd vdd pmos_lvt l=42n nfin=1
Nqload_n1 0 divq 0 0 nmos_lvt l=42n nfin=2
Nqload_n2 0 divq 0 0 nmos_lvt l=42n nfin=2

* detectors, output stage and the filter with R1 split
Xpd vddpair 0 ref div y1 xor_pd
Xquad vddpair 0 vbn vddpair ref divq y2 vctl quad_pd
Xsteer vddpair 0 pair_en y1 y2 out_a out_b pair_steer
Ra out_a vc {{200k*res_scale}}
Rb out_b vc {{200k*res_scale}}
R2 vc vcap {{13k*res_scale}}
C1 vcap 0 {{15p*cap_scale}}
C3 vc 0 {{1p*cap_scale}}
.ic v(vc)={preset:.6f} v(vcap)={preset:.6f}

* port wire load
Cw1 ref 0 {{0.5f*wire_scale}}
Cw2 div 0 {{0.5f*wire_scale}}
Cw3 divq 0 {{0.5f*wire_scale}}
Cw4 y1 0 {{0.5f*wire_scale}}
Cw5 y2 0 {{0.5f*wire_scale}}
Cw6 out_a 0 {{0.5f*wire_scale}}
Cw7 out_b 0 {{0.5f*wire_scale}}
Cw8 vc 0 {{0.5f*wire_scale}}
Cw9 vctl 0 {{0.5f*wire_scale}}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop_ns}n 0 {step} {start}
wrdata {name}.txt {vectors}
echo run_complete
.endc
.end
"""


def deck(setup, name, vctl, phase=90, enable=False, skew_ps=0.0, cycles=TUNE_CYCLES, vectors=None):
    vdd = setup["vdd"]
    return lambda step, start: DECK.format(step=step, start=start, header=setup["header"], netlist=setup["netlist"], root=ROOT, phase=phase,
                       skew_ps=skew_ps, vctl=vctl, enable=vdd if enable else 0, preset=vdd * phase / 180,
                       stop_ns=f"{1e9 * cycles / F_REF:g}", name=name,
                       vectors=" ".join(vectors or ("v(vc)",)))


def run(setup, name, text):
    # ngspice can stop with "timestep too small" at a source edge on a 1 ps step, and at
    # ff_cold the operating point of the whole deck can fail. Such a deck is run once more,
    # on a finer step or from the preset alone (uic, the bias settles within 1 ns), and the
    # count is printed.
    def cure(step, log):
        return (STEP, "uic") if "operating point could not be simulated" in log.lower() else (FINE_STEP, "")

    try:
        _, tried = simulate_stepped(setup["work"], name, lambda step: text(*step), ((STEP, ""), (FINE_STEP, "")),
                                    "run_complete", cure)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    if len(tried) > 1:
        step, start = tried[-1]
        setup["retried"].append(f"{name} ({start or step + 's step'})")
    try:
        return load_wrdata(setup["work"] / f"{name}.txt")
    except MeasureError as error:
        raise BenchError(str(error)) from None


def delays(setup, name, vctl):
    vectors = ("v(ref)", "v(xquad.ref_late)", "v(divq)", "v(xquad.div_late)")
    data = run(setup, name, deck(setup, name, vctl, vectors=vectors))
    half = setup["vdd"] / 2
    cycle = TUNE_CYCLES - 1
    line, skew = ripple.line_delay(data["time"], data["v(ref)"], data["v(xquad.ref_late)"], half, cycle)
    replica, _ = ripple.line_delay(data["time"], data["v(divq)"], data["v(xquad.div_late)"], half, cycle)
    return 1e12 * line, 1e12 * replica, 1e12 * skew


def tune(setup, target_ps, known):
    # known holds the (level, delay) pairs of earlier runs, which give the first guess
    level, slope = START[setup["corner"]]
    slope = -1e3 * slope
    tried = []
    for attempt in range(TRIES):
        if known or tried:
            level = ripple.next_level(known + tried, target_ps, slope)
        name = f"tune_{target_ps:g}ps_{attempt}".replace("-", "m")
        line, replica, skew = delays(setup, name, level)
        tried.append((level, line))
        if abs(line - target_ps) <= TOLERANCE_PS:
            return level, line, replica, skew, tried
    raise BenchError(f"the line delay did not reach {target_ps:g} ps within {TOLERANCE_PS:g} ps in {TRIES} runs "
                     f"(last {tried[-1][1]:.1f} ps at {tried[-1][0] * 1e3:.2f} mV)")


def components(setup, name, vctl, phase, enable, skew_ps=0.0):
    cycles = SETTLE_CYCLES + WINDOW_CYCLES
    data = run(setup, name, deck(setup, name, vctl, phase, enable, skew_ps, cycles))
    start = SETTLE_CYCLES / F_REF
    found = {}
    for frequency in (250e6, 500e6):
        try:
            found[frequency] = ripple.component(data["time"], data["v(vc)"], frequency, start, WINDOW_CYCLES, F_REF)
        except MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
    inside = data["time"] >= start
    found["mean"] = float(np.mean(data["v(vc)"][inside]))
    found["trace"] = (data["time"], data["v(vc)"])
    return found


def write_trace(path, single, pair):
    start = SETTLE_CYCLES / F_REF
    grid = start + np.arange(int(round(TRACE_CYCLES / F_REF / TRACE_STEP)) + 1) * TRACE_STEP
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "vc_single_v", "vc_pair_v"])
        for time, one, two in zip(grid, np.interp(grid, *single), np.interp(grid, *pair)):
            writer.writerow([f"{1e9 * (time - start):.4f}", f"{one:.7f}", f"{two:.7f}"])


def main():
    setup = {"work": Path(environment("SIGNOFF_DIR")), "header": environment("SIGNOFF_HEADER"),
             "netlist": environment("SIGNOFF_NETLIST"), "corner": environment("SIGNOFF_CORNER")}
    try:
        setup["vdd"] = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    if setup["corner"] not in START:
        raise BenchError(f"no starting vctl for corner {setup['corner']}")
    setup["work"].mkdir(parents=True, exist_ok=True)
    setup["retried"] = []
    figures = {}

    # held level for 1 ns, and for each line delay error
    levels = {}
    known = []
    for error in (0,) + DELAY_ERRORS_PS:
        level, line, replica, skew, tried = tune(setup, TARGET_PS + error, known)
        known += tried
        levels[error] = level
        tag = "" if error == 0 else f"_{error:+d}ps".replace("+", "p").replace("-", "m")
        figures[f"vctl{tag}_mv"] = 1e3 * level
        figures[f"line_delay{tag}_ps"] = line
        if error == 0:
            figures["replica_delay_ps"] = replica
            figures["line_skew_ps"] = skew

    # one detector and the pair at each lock phase, the delay errors and the replica's mismatch
    cases = {}
    for phase in PHASES:
        cases[f"single_{phase}"] = (levels[0], phase, False, 0.0)
        cases[f"pair_{phase}"] = (levels[0], phase, True, 0.0)
    for error in DELAY_ERRORS_PS:
        tag = f"{error:+d}ps".replace("+", "p").replace("-", "m")
        cases[f"pair_90_{tag}"] = (levels[error], 90, True, 0.0)
    cases["pair_90_mismatch"] = (levels[0], 90, True, MISMATCH_PS)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = dict(zip(cases, pool.map(lambda name: components(setup, name, *cases[name]), cases)))

    for phase in PHASES:
        single, pair = done[f"single_{phase}"], done[f"pair_{phase}"]
        for mode, found in (("single", single), ("pair", pair)):
            figures[f"{mode}_{phase}_500_uv"] = 1e6 * found[500e6]
            figures[f"{mode}_{phase}_250_uv"] = 1e6 * found[250e6]
            figures[f"{mode}_{phase}_mean_mv"] = 1e3 * found["mean"]
        figures[f"depth_{phase}_500_db"] = ripple.depth_db(pair[500e6], single[500e6])
        figures[f"depth_{phase}_250_db"] = ripple.depth_db(pair[250e6], single[250e6])
    write_trace(setup["work"] / "ripple_trace_90.csv", done["single_90"]["trace"], done["pair_90"]["trace"])

    reference = done["single_90"][500e6]
    for error in DELAY_ERRORS_PS:
        tag = f"{error:+d}ps".replace("+", "p").replace("-", "m")
        figures[f"depth_90_500_{tag}_db"] = ripple.depth_db(done[f"pair_90_{tag}"][500e6], reference)
    figures[f"depth_90_500_mismatch_p{MISMATCH_PS}ps_db"] = ripple.depth_db(done["pair_90_mismatch"][500e6], reference)

    figures["retried_decks"] = len(setup["retried"])
    for name in setup["retried"]:
        print(f"run again: {name}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"pair_ripple: {error}", file=sys.stderr)
        sys.exit(1)
