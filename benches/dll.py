#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty  # noqa: E402
from dll_measure import edges, lock_index, mean_delays, ripple, worst  # noqa: E402
from measure import MeasureError, load_wrdata, mean_power_mw  # noqa: E402
from spice import SimulationError, simulate, simulate_stepped  # noqa: E402

F_REF = 250e6
PERIOD = 1.0 / F_REF
TARGET = PERIOD / 4
TOLERANCE = 10e-12
RELEASE = 4e-9
CYCLES = 80
CONFIRM = 32
PHASE_DEG = 45
MAX_STEP_PS = 10.0

SEEDS = range(1, 31)
MISMATCH_CYCLES = 1

# chgtol at a hundredth of the default is kept from the trap trials, where the tt lock deck
# ran at 10 ps only with it
OPTIONS = ".options method=gear chgtol=1e-16"


class BenchError(RuntimeError):
    pass


class Setup:
    def __init__(self):
        values = {}
        for key in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER"):
            values[key] = os.environ.get(f"SIGNOFF_{key}")
            if not values[key]:
                raise BenchError(f"SIGNOFF_{key} is not set (run the bench through signoff)")
        try:
            self.vdd = float(values["VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {values['VDD']!r}") from None
        self.corner = values["CORNER"]
        self.work, self.header, self.netlist = (Path(values[key]).resolve() for key in ("DIR", "HEADER", "NETLIST"))
        self.pair = Path("circuits/quad_pd.sp").resolve()
        missing = [str(path) for path in (self.header, self.netlist, self.pair) if not path.is_file()]
        if missing:
            raise BenchError(f"no file {', '.join(missing)}; start from the project root")
        self.work.mkdir(parents=True, exist_ok=True)


def head(setup, title, *includes):
    lines = [title, f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines + [OPTIONS]) + "\n"


def run(folder, name, deck, max_step_ps, data):
    # The kit's models now and then stall gear ("timestep too small") at a moment that moves
    # with any change to the deck, so a stalled run is repeated at half and then a quarter of
    # the step. Any other failure ends the bench.
    folder.mkdir(parents=True, exist_ok=True)

    def text(step):
        if data.exists():
            data.unlink()
        return deck(step)

    try:
        _, tried = simulate_stepped(folder, name, text, (max_step_ps, max_step_ps / 2, max_step_ps / 4),
                                    "dll_run_complete")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    for step, again in zip(tried, tried[1:]):
        print(f"{folder.name}/{name}.sp stalled at a step of {step:g} ps, run again at {again:g} ps")
    if not data.is_file():
        raise BenchError(f"ngspice did not write {data.name} in {folder}")
    return load_wrdata(data)


# lock from reset

def bias_deck(setup):
    return f"""cgm_bias alone at {setup.corner}
.include {setup.header}
.include {setup.netlist}

Vbias vddbias 0 {{vdd}}
Xbias vddbias 0 vddbias vbn vbp cgm_bias
Cw1 vbn 0 {{0.5f*wire_scale}}

.control
op
print v(vbn)
echo dll_run_complete
.endc
.end
"""


def operating_level(setup, name, text, node):
    # one node's voltage from an operating point deck, which must lie inside the supply
    folder = setup.work / name
    folder.mkdir(parents=True, exist_ok=True)
    try:
        report = simulate(folder, name, text)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    found = re.findall(rf"^v\({node}\)\s*=\s*(\S+)", report, re.M)
    if "dll_run_complete" not in report or len(found) != 1:
        raise BenchError(f"the {name} run printed {len(found)} values of {node} (see {folder / (name + '.log')})")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"{node} = {found[0]!r} is not a number") from None
    if not 0 < level < setup.vdd:
        raise BenchError(f"{node} = {level} V lies outside the supply")
    return level


def bias_level(setup):
    return operating_level(setup, "bias", bias_deck(setup), "vbn")


def lock_deck(setup, vbn, max_step_ps):
    vdd = setup.vdd
    stop = RELEASE + CYCLES * PERIOD
    lag = PHASE_DEG / 360 * PERIOD
    return head(setup, f"dll from reset at {setup.corner}", setup.pair) + f"""
Vbench vdd 0 {{vdd}}
Vpair vddpair 0 {{vdd}}

* cgm_bias's level from its own operating point
Vvbn vbn 0 {vbn:.6f}
Vrst rst_n 0 pwl(0 0 {1e9 * RELEASE - 0.01:.3f}n 0 {1e9 * RELEASE + 0.01:.3f}n {vdd})

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vref rs 0 pulse(0 {{vdd}} 200p 20p 20p {0.5e12 * PERIOD - 20:.1f}p {1e12 * PERIOD:.1f}p)
Vdiv ds 0 pulse(0 {{vdd}} {200 + 1e12 * lag:.1f}p 20p 20p {0.5e12 * PERIOD - 20:.1f}p {1e12 * PERIOD:.1f}p)
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn ref vdd 0 bench_inv
Xdiv1 ds dsn vdd 0 bench_inv
Xdiv2 dsn div vdd 0 bench_inv

Xpair vddpair 0 vbn rst_n ref div y vctl quad_pd
* The operating point starts from the reset state. Without this guess the ff_cold deck with
* 4-fin floors found no operating point.
.nodeset v(vctl)={vdd:.4f}
Rlate y vc {{200k*res_scale}}
Cvc vc 0 {{1p*cap_scale}}

Cw1 ref 0 {{0.5f*wire_scale}}
Cw2 div 0 {{0.5f*wire_scale}}
Cw3 y 0 {{0.5f*wire_scale}}
Cw4 vctl 0 {{0.5f*wire_scale}}
Cw5 vbn 0 {{0.5f*wire_scale}}
Cw6 rsn 0 {{0.5f*wire_scale}}
Cw7 dsn 0 {{0.5f*wire_scale}}

.control
save v(ref) v(div) v(xpair.ref_late) v(xpair.div_late) v(vctl) v(xpair.vfloor) i(vpair)
tran {max_step_ps:g}p {1e9 * stop:.3f}n 0 {max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref) v(div) v(xpair.ref_late) v(xpair.div_late) v(vctl) v(xpair.vfloor) i(vpair)
echo dll_run_complete
.endc
.end
"""


def line_delays(columns, source, line, level):
    in_rise, in_fall = edges(columns["time"], columns[source], level)
    out_rise, out_fall = edges(columns["time"], columns[line], level)
    return mean_delays(in_rise, in_fall, out_rise, out_fall, PERIOD)


def lock_run(setup, vbn, max_step_ps):
    folder = setup.work / "lock"
    columns = run(folder, "lock", lambda step: lock_deck(setup, vbn, step), max_step_ps, folder / "lock.dat")
    level = setup.vdd / 2
    starts, delay = line_delays(columns, "v(ref)", "v(xpair.ref_late)", level)
    replica_starts, replica = line_delays(columns, "v(div)", "v(xpair.div_late)", level)

    # the line held in reset, then the cycles after the release
    held = starts + PERIOD / 2 + delay < RELEASE
    if not np.any(held):
        raise BenchError("no whole cycle of the reference line ends before the release of rst_n")
    reset_delay = float(delay[held][-1])
    after = starts > RELEASE
    starts, delay = starts[after], delay[after]
    if len(starts) < CONFIRM + 1:
        raise BenchError(f"{len(starts)} whole cycles after the release, at least {CONFIRM + 1} needed")
    errors = delay - TARGET
    last = slice(len(errors) - CONFIRM, None)
    found = {
        "reset_delay_ps": 1e12 * reset_delay,
        "delay_err_ps": 1e12 * float(np.max(np.abs(errors[last]))),
        "delay_ps": 1e12 * float(np.mean(delay[last])),
    }
    # printed at once, so that a loop that never locks still fails the row with a number
    print(f"delay_err_ps = {found['delay_err_ps']:.3f}", flush=True)
    window = (starts[last][0], starts[-1] + PERIOD)

    # the replica's cycle k opens a lag after the reference's
    pairs = np.searchsorted(replica_starts, starts[last])
    if np.any(pairs >= len(replica_starts)):
        raise BenchError("the replica has fewer whole cycles than the reference line")
    lag = replica_starts[pairs] - starts[last]
    if np.any((lag <= 0) | (lag >= PERIOD)):
        raise BenchError("the replica's cycles do not follow the reference line's")
    found["replica_err_ps"] = 1e12 * worst(replica[pairs] - delay[last])

    t = columns["time"]
    inside = (t >= window[0]) & (t <= min(window[1], t[-1]))
    found["vctl_v"] = float(np.mean(columns["v(vctl)"][inside]))
    found["vfloor_v"] = float(np.mean(columns["v(xpair.vfloor)"][inside]))
    found["ripple_mv"] = 1e3 * ripple(t, columns["v(vctl)"], window[0], min(window[1], t[-1]))
    found["power_uw"] = 1e3 * mean_power_mw(t, columns["i(vpair)"], setup.vdd, window[0], min(window[1], t[-1]))

    index = lock_index(errors, TOLERANCE)
    if index is None:
        found["lock_ns"] = None
        found["why"] = f"|d - T/4| is {1e12 * abs(errors[-1]):.1f} ps in the last cycle, outside {1e12 * TOLERANCE:g} ps"
    elif len(errors) - 1 - index < CONFIRM:
        found["lock_ns"] = None
        found["why"] = (f"the delay settles within {1e12 * TOLERANCE:g} ps at {1e9 * (starts[index] - RELEASE):.1f} ns, "
                        f"with {len(errors) - 1 - index} confirming cycles after it, {CONFIRM} needed")
    else:
        found["lock_ns"] = 1e9 * (starts[index] - RELEASE)
    return found


# mismatch of the two lines on a held vctl

def read_line(netlist):
    try:
        subcircuits = duty.read_subcircuits(netlist.read_text(), netlist)
    except duty.BenchError as error:
        raise BenchError(str(error)) from None
    if "dll_line" not in subcircuits:
        raise BenchError(f"{netlist} holds no dll_line")
    return subcircuits["dll_line"]


def line_copy(ports, body, name, seed):
    # every device of the line with its own offset, drawn as in the duty bench
    text = [f".subckt {name} {' '.join(ports)}"]
    devices = 0
    for line in body:
        element = line.split()[0].lower()
        if element.startswith(("x", "m")):
            raise BenchError(f"dll_line holds {element}, which the mismatch copy cannot offset")
        if element.startswith("n"):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise BenchError(f"dll_line device already carries delvtrand: {line!r}")
            try:
                fins = duty.device_fins(line)
            except duty.BenchError as error:
                raise BenchError(str(error)) from None
            line = f"{line} delvtrand={duty.offset(seed, f'{name}.{element}', fins):.6e}"
            devices += 1
        text.append(line)
    text.append(f".ends {name}")
    return "\n".join(text), devices


def mismatch_deck(setup, copies, vctl, vfloor, max_step_ps):
    stop = 0.2e-9 + MISMATCH_CYCLES * PERIOD - 0.5 * PERIOD + TARGET + 0.5e-9
    return head(setup, f"dll lines on a held vctl at {setup.corner}", copies) + f"""
Vbench vdd 0 {{vdd}}
Vpair vddpair 0 {{vdd}}
Vctl vctl 0 {vctl:.6f}
Vfloor vfloor 0 {vfloor:.6f}

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
* A gate input with its drain free. A device with drain, source and bulk on one rail leaves
* its inner drain node singular, and some seeds then took 40 times as long.
.subckt gate_load vdd vss a
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=4
.ends
Vref rs 0 pulse(0 {{vdd}} 200p 20p 20p {0.5e12 * PERIOD - 20:.1f}p {1e12 * PERIOD:.1f}p)
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn ref vdd 0 bench_inv

* each output carries two detector inputs, as in the pair
Xline_ref vddpair 0 vctl vfloor ref ref_late line_ref
Xline_div vddpair 0 vctl vfloor ref div_late line_div
Xload1 vdd 0 ref_late gate_load
Xload2 vdd 0 ref_late gate_load
Xload3 vdd 0 div_late gate_load
Xload4 vdd 0 div_late gate_load

Cw1 ref 0 {{0.5f*wire_scale}}
Cw2 ref_late 0 {{0.5f*wire_scale}}
Cw3 div_late 0 {{0.5f*wire_scale}}
Cw4 rsn 0 {{0.5f*wire_scale}}

.control
save v(ref) v(ref_late) v(div_late)
tran {max_step_ps:g}p {1e9 * stop:.3f}n 0 {max_step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata lines.dat v(ref) v(ref_late) v(div_late)
echo dll_run_complete
.endc
.end
"""


def lines_run(setup, folder, ports, body, seed, vctl, vfloor, max_step_ps):
    # first-cycle delays of the reference line and the replica, and the count of offset devices
    folder.mkdir(parents=True, exist_ok=True)
    reference, count_ref = line_copy(ports, body, "line_ref", seed)
    replica, count_div = line_copy(ports, body, "line_div", seed)
    copies = folder / "copies.sp"
    copies.write_text(reference + "\n\n" + replica + "\n")
    columns = run(folder, "lines", lambda step: mismatch_deck(setup, copies, vctl, vfloor, step), max_step_ps,
                  folder / "lines.dat")
    level = setup.vdd / 2
    _, delay = line_delays(columns, "v(ref)", "v(ref_late)", level)
    _, replica_delay = line_delays(columns, "v(ref)", "v(div_late)", level)
    if len(delay) < MISMATCH_CYCLES or len(replica_delay) < MISMATCH_CYCLES:
        raise BenchError(f"{folder.name}: fewer than {MISMATCH_CYCLES} whole cycles in the run")
    # The operating point is the state before the first edge, so the first cycle is read. It
    # agreed with the second within 0.35 ps on every seed at tt, ss_hot and ff_cold.
    return delay[MISMATCH_CYCLES - 1], replica_delay[MISMATCH_CYCLES - 1], count_ref + count_div


def mismatch_seed(setup, ports, body, seed, vctl, vfloor, max_step_ps):
    folder = setup.work / "mismatch" / ("nominal" if seed is None else f"seed{seed:02d}")
    delay, replica_delay, devices = lines_run(setup, folder, ports, body, seed, vctl, vfloor, max_step_ps)
    return replica_delay - delay, devices


def fail(message, bench="dll"):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def step_option(bench):
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS,
                        help="the decks' maximum step, for the step comparison only")
    step = parser.parse_args().max_step_ps
    if not (math.isfinite(step) and step > 0):
        fail(f"the maximum step must be positive, got {step}", bench)
    return step


def main():
    max_step_ps = step_option("dll")

    try:
        setup = Setup()
        print(f"dll bench at {setup.corner}: rst_n released at {1e9 * RELEASE:g} ns, {CYCLES} reference cycles, "
              f"clk_div {PHASE_DEG} degrees after the reference, maximum step {max_step_ps:g} ps")
        vbn = bias_level(setup)
        print(f"vbn {vbn:.4f} V from cgm_bias")
        found = lock_run(setup, vbn, max_step_ps)
    except (BenchError, MeasureError) as error:
        fail(str(error))

    for name in ("reset_delay_ps", "delay_ps", "replica_err_ps", "vctl_v", "ripple_mv", "power_uw"):
        unit = name.rsplit("_", 1)[1]
        print(f"{name} = {found[name]:.{4 if unit == 'v' else 3}f}")
    print(f"vfloor {found['vfloor_v']:.4f} V")
    # Without a lock the run still completed and its figures stand, so the bench goes on and
    # prints no lock time, which signoff fails as not measured.
    if found["lock_ns"] is None:
        print(f"no lock: {found['why']}")
    else:
        print(f"lock_ns = {found['lock_ns']:.2f}")


if __name__ == "__main__":
    main()
