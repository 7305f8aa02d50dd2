#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import BenchError, EndSetup, Setup, cpu_seconds, environment  # noqa: E402
from measure import MeasureError, load_wrdata, mean_power_mw  # noqa: E402
from retime_measure import (bisect, edge_times, hold_passes, lock_figures, margins,  # noqa: E402
                            period_ok, setup_passes)
from spice import SimulationError, simulate_stepped  # noqa: E402

REF_HZ = 250e6
RATIOS = (6, 8, 10)
SELECT = {6: (0, 0), 8: (1, 0), 10: (0, 1)}
FAST_HZ = 8e9
KIT_CELLS = ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L")
ENDS = {"cold_low": (-40.0, 0.665), "hot_high": (125.0, 0.735)}

# runs
LOCK_STEP_PS = 4.0
LOCK_SKIP = 4
FAST_STEP_PS = 2.0
FAST_WAIT = 1.0
CHECKED_PERIODS = 4

# The window is taken at 2.5 GHz, the shortest precharge phase of the three. A data edge a
# quarter period after the clock edge, or a pulse that ends a quarter period before it, is
# certainly missed, and a quarter period ahead (or a return a quarter period after) is
# certainly taken, so these are the bisection's ends.
WINDOW_HZ = 2.5e9
WINDOW_STEP_PS = 2.0
BISECTION_STEPS = 7
FAR_PS = 100.0
MISSED_PS = -100.0
PUSH_OUT = 0.10

# Every deck starts from zero with its supplies ramped, because the operating point of the
# flops' keepers failed every gmin and source stepping at -40 C.
RAMP_PS = 20.0


def kit_cells(work):
    # The kit's CDL names its devices M..., which the OSDI models will not take. Its extracted
    # .sp was tried first, and its sub-attofarad parasitics stopped trap on 5 ps steps.
    source = Path(environment("PDK_ROOT")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.cdl"
    try:
        text = source.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit netlist {source}: {error.strerror}") from None
    lines = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{cell} not found in {source}")
        for line in match.group(0).splitlines():
            if re.match(r"^M", line, re.I):
                line = "N" + line[1:]
                line = re.sub(r"\s+w=\S+", "", line, flags=re.I)
            lines.append(line)
    path = work / "kit_cells.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def head(setup, kit, title):
    return "\n".join([title, f".include {setup.header}", f".include {setup.netlist}", f".include {kit}",
                      ".options method=trap", ".options rshunt=1e10"]) + "\n"


def clock_lines(f_hz, start_ps=40.0):
    # q and qb from complementary pulses through two kit inverters each; qb carries a copy of
    # div345's input inverter so that both latch outputs see the same load
    period = 1e12 / f_hz
    high = period / 2 - 20
    return f"""Vq qs 0 pulse(0 {{vdd}} {start_ps:.3f}p 20p 20p {high:.3f}p {period:.3f}p)
Vqb qbs 0 pulse({{vdd}} 0 {start_ps:.3f}p 20p 20p {high:.3f}p {period:.3f}p)
Xq1 qs vdd 0 qn INVx1_ASAP7_75t_L
Xq2 qn vdd 0 q INVx2_ASAP7_75t_L
Xb1 qbs vdd 0 qbn INVx1_ASAP7_75t_L
Xb2 qbn vdd 0 qb INVx2_ASAP7_75t_L
Nqbp qbl qb vdd vdd pmos_lvt l=42n nfin=1
Nqbn qbl qb 0 0 nmos_lvt l=42n nfin=1
Cwq q 0 {{0.5f*wire_scale}}
Cwqb qb 0 {{0.5f*wire_scale}}
Cwqn qn 0 {{0.15f*wire_scale}}
Cwqbn qbn 0 {{0.15f*wire_scale}}
Cwqbl qbl 0 {{0.15f*wire_scale}}
"""


def load_lines():
    # Gate loads as inverters of the same fins: an xor_pd input (2 P, 4 N) and a 2-fin stage on
    # each output, and the controller's pin wire on div_i.
    return """Nxip xi div_i vdd vdd pmos_lvt l=42n nfin=2
Nxin xi div_i 0 0 nmos_lvt l=42n nfin=4
Nlip li div_i vdd vdd pmos_lvt l=42n nfin=2
Nlin li div_i 0 0 nmos_lvt l=42n nfin=2
Nxqp xq div_q vdd vdd pmos_lvt l=42n nfin=2
Nxqn xq div_q 0 0 nmos_lvt l=42n nfin=4
Nlqp lq div_q vdd vdd pmos_lvt l=42n nfin=2
Nlqn lq div_q 0 0 nmos_lvt l=42n nfin=2
Cwdi div_i 0 {0.5f*wire_scale}
Cpin div_i 0 {0.5f*wire_scale}
Cwdq div_q 0 {0.5f*wire_scale}
Cwxi xi 0 {0.15f*wire_scale}
Cwli li 0 {0.15f*wire_scale}
Cwxq xq 0 {0.15f*wire_scale}
Cwlq lq 0 {0.15f*wire_scale}
"""


def select_lines(ratio):
    s0, s1 = SELECT[ratio]
    return f"""Vs0 s0 0 pwl(0 0 {RAMP_PS:g}p {{{s0}*vdd}})
Vs1 s1 0 pwl(0 0 {RAMP_PS:g}p {{{s1}*vdd}})
Cws0 s0 0 {{0.5f*wire_scale}}
Cws1 s1 0 {{0.5f*wire_scale}}
"""


def tran_lines(step_ps, stop, vectors):
    names = " ".join(vectors)
    return f""".control
save {names}
tran {step_ps:g}p {stop * 1e9:.4f}n 0 {step_ps:g}p
set wr_singlescale
set wr_vecnames
wrdata run.dat {names}
echo retime_run_complete
.endc
.end
"""


def divider_deck(setup, kit, ratio, f_hz, stop, step_ps):
    return head(setup, kit, f"dividers and retimer, N = {ratio} at {f_hz / 1e9:g} GHz, {setup.corner}") + f"""
Vbench vdd 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})
Vdiv vdddiv 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})
Vret vddret 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})
{select_lines(ratio)}
{clock_lines(f_hz)}
Xdiv345 vdddiv 0 q s0 s1 d345 div345
Xdiv2 vdddiv 0 d345 div div2
Xret vddret 0 q qb div s0 s1 div_i div_q retimer
{load_lines()}
Cwd345 d345 0 {{0.5f*wire_scale}}
Cwdiv div 0 {{0.5f*wire_scale}}

""" + tran_lines(step_ps, stop, ("v(q)", "v(qb)", "v(div)", "v(div_i)", "v(div_q)", "i(vret)"))


def window_deck(setup, kit, points, stop, step_ps):
    # the retimer alone at N = 8, with div from a bench source through two kit inverters
    wave = " ".join(f"{t * 1e12:.3f}p {{{level}*vdd}}" for t, level in points)
    return head(setup, kit, f"first flop's setup and hold, {setup.corner}") + f"""
Vbench vdd 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})
Vret vddret 0 pwl(0 0 {RAMP_PS:g}p {{vdd}})
{select_lines(8)}
{clock_lines(WINDOW_HZ)}
Vd ds 0 pwl({wave})
Xd1 ds vdd 0 dsn INVx1_ASAP7_75t_L
Xd2 dsn vdd 0 div INVx1_ASAP7_75t_L
Xret vddret 0 q qb div s0 s1 div_i div_q retimer
{load_lines()}
Cwdiv div 0 {{0.5f*wire_scale}}
Cwdsn dsn 0 {{0.15f*wire_scale}}

""" + tran_lines(step_ps, stop, ("v(q)", "v(div)", "v(div_i)"))


def run_deck(folder, name, deck, step_ps):
    # The kit's models now and then stall trap ("timestep too small") at a moment that moves
    # with any change to the deck, so a stalled run is repeated at half and a quarter of the step.
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "run.dat"

    def text(step):
        if data.exists():
            data.unlink()
        return deck(step)

    try:
        _, tried = simulate_stepped(folder, name, text, (step_ps, step_ps / 2, step_ps / 4), "retime_run_complete")
    except SimulationError as error:
        raise BenchError(str(error)) from None
    for step, again in zip(tried, tried[1:]):
        print(f"{folder.name}/{name}.sp stalled at a step of {step:g} ps, run again at {again:g} ps", file=sys.stderr)
    try:
        return load_wrdata(data)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# lock ratios and the fast check

def lock_run(setup, kit, ratio):
    f_hz = ratio * REF_HZ
    start = LOCK_SKIP / f_hz
    stop = start + 1 / REF_HZ + (ratio / 4 + 1) / f_hz
    name = f"n{ratio}"
    columns = run_deck(setup.work / name, name, lambda step: divider_deck(setup, kit, ratio, f_hz, stop, step),
                       LOCK_STEP_PS)
    level = setup.vdd / 2
    edges = {node: edge_times(columns["time"], columns[f"v({node})"], level)
             for node in ("q", "qb", "div", "div_i", "div_q")}
    try:
        figures = lock_figures(edges["q"], edges["qb"], edges["div"], edges["div_i"], edges["div_q"],
                               ratio, f_hz, start)
        figures["power"] = mean_power_mw(columns["time"], columns["i(vret)"], setup.vdd, start,
                                         start + 1 / REF_HZ) * 1e3
    except MeasureError as error:
        raise BenchError(f"{setup.corner}, N = {ratio}: {error}") from None
    return figures


def fast_run(setup, kit, ratio):
    period = 1 / FAST_HZ
    start = FAST_WAIT * ratio * period
    stop = start + (CHECKED_PERIODS + 1.5) * ratio * period
    name = f"fast_n{ratio}"
    columns = run_deck(setup.work / name, name, lambda step: divider_deck(setup, kit, ratio, FAST_HZ, stop, step),
                       FAST_STEP_PS)
    level = setup.vdd / 2
    try:
        return min(period_ok(edge_times(columns["time"], columns[f"v({node})"], level)[edge], ratio * period,
                             CHECKED_PERIODS, start)
                   for node in ("div_i", "div_q") for edge in ("rise", "fall"))
    except MeasureError as error:
        # an output that stops toggling fails the check instead of the run
        print(f"{setup.corner}, N = {ratio} at {FAST_HZ / 1e9:g} GHz: {error}", file=sys.stderr)
        return 0


# first flop's window

class Window:
    # The test edge is the second rising edge of q. Before it, div holds its old level over
    # the first edge, so that the flop starts from a known state.
    EDGE_PS = 440.0
    PULSE_PS = 240.0
    STOP_PS = 620.0

    def __init__(self, setup, kit):
        self.setup, self.kit = setup, kit
        self.count = 0

    def run(self, points):
        self.count += 1
        name = f"window{self.count}"
        columns = run_deck(self.setup.work / "window" / name, name,
                           lambda step: window_deck(self.setup, self.kit, points, self.STOP_PS * 1e-12, step),
                           WINDOW_STEP_PS)
        level = self.setup.vdd / 2
        t = columns["time"]
        q_rise = edge_times(t, columns["v(q)"], level)["rise"]
        q_edge = q_rise[q_rise > 0.5 * (self.EDGE_PS + self.PULSE_PS) * 1e-12]
        if len(q_edge) == 0:
            raise BenchError(f"{name}: no test edge of q")
        return t, columns["v(div)"], columns["v(div_i)"], float(q_edge[0]), level

    def sample(self, value, change_ps, back_ps=None):
        # div moves to value at change_ps (source time) and, for a hold test, back at back_ps;
        # returns the flop's clock-to-output delay (None when it did not take the value),
        # the data edge's offset from the test edge and whether the output kept the value
        old = 1 - value
        points = [(0.0, old), (change_ps * 1e-12, old), ((change_ps + 20) * 1e-12, value)]
        if back_ps is not None:
            points += [(back_ps * 1e-12, value), ((back_ps + 20) * 1e-12, old)]
        t, div, div_i, q_edge, level = self.run(points)
        toward = "rise" if value else "fall"
        away = "fall" if value else "rise"
        data = {edge: times[times > 2 * RAMP_PS * 1e-12] for edge, times in edge_times(t, div, level).items()}
        moved = data[toward]
        if len(moved) != 1:
            raise BenchError(f"the data source gave {len(moved)} {toward}s of div, not one")
        offset = q_edge - moved[0]
        if back_ps is not None:
            back = data[away]
            if len(back) != 1:
                raise BenchError(f"the data source gave {len(back)} {away}s of div, not one")
            offset = back[0] - q_edge
        out = edge_times(t, div_i, level)
        taken = out[toward][out[toward] > q_edge]
        if len(taken) == 0:
            return None, offset, False
        kept = not np.any(out[away] > taken[0]) and ((div_i[-1] > level) == bool(value))
        return float(taken[0] - q_edge), offset, kept

    def times(self):
        setup_times, hold_times = {}, {}
        for value, edge in ((1, "rise"), (0, "fall")):
            far, _, kept = self.sample(value, self.EDGE_PS - FAR_PS)
            if far is None or not kept:
                raise BenchError(f"{self.setup.corner}: the first flop misses a data {edge} {FAR_PS:g} ps ahead")

            leads, lags = {}, {}

            def setup_case(lead):
                tcq, leads[lead], _ = self.sample(value, self.EDGE_PS - lead)
                return setup_passes(tcq, far, PUSH_OUT)

            lead = bisect(setup_case, FAR_PS, MISSED_PS, BISECTION_STEPS)
            if lead not in leads:
                leads[lead] = self.sample(value, self.EDGE_PS - lead)[1]
            setup_times[edge] = leads[lead]

            def hold_case(lag):
                tcq, lags[lag], kept = self.sample(value, self.PULSE_PS, self.EDGE_PS + lag)
                return hold_passes(tcq, far, PUSH_OUT, kept)

            # the data edge that follows the sample is the other one
            other = "fall" if value else "rise"
            lag = bisect(hold_case, FAR_PS, MISSED_PS, BISECTION_STEPS)
            if lag not in lags:
                lags[lag] = self.sample(value, self.PULSE_PS, self.EDGE_PS + lag)[1]
            hold_times[other] = lags[lag]
        return setup_times, hold_times


# one die: the corner's own or an end of its temperature and supply

def die_figures(setup, kit, with_fast):
    window = Window(setup, kit)
    setup_times, hold_times = window.times()
    locks = {ratio: lock_run(setup, kit, ratio) for ratio in RATIOS}
    result = {"setup": setup_times, "hold": hold_times, "locks": locks}
    for ratio, figures in locks.items():
        result[f"margins_n{ratio}"] = margins(figures, setup_times, hold_times)
    if with_fast:
        result["fast"] = {ratio: fast_run(setup, kit, ratio) for ratio in RATIOS}
    return result


def main():
    started = cpu_seconds()
    try:
        base = Setup()
        kit = kit_cells(base.work)
        dies = {"own": base}
        for name, (temp, vdd) in ENDS.items():
            dies[name] = EndSetup(base, name, temp, vdd)
        results = {name: die_figures(setup, kit, name == "own") for name, setup in dies.items()}
    except (BenchError, MeasureError) as error:
        print(f"retime: {error}", file=sys.stderr)
        return 1

    own = results["own"]
    ps = 1e12
    for ratio in RATIOS:
        f_mhz = ratio * REF_HZ / 1e6
        figures = own["locks"][ratio]
        delay = max(float(np.max(figures[edge]["delay"])) for edge in ("rise", "fall"))
        print(f"div_delay_ps_{f_mhz:.0f}mhz = {delay * ps:.2f}")
        setup_margin, hold_margin = own[f"margins_n{ratio}"]
        print(f"setup_margin_ps_{f_mhz:.0f}mhz = {setup_margin * ps:.2f}")
        print(f"hold_margin_ps_{f_mhz:.0f}mhz = {hold_margin * ps:.2f}")
    for edge in ("rise", "fall"):
        print(f"setup_ps_{edge} = {own['setup'][edge] * ps:.2f}")
        print(f"hold_ps_{edge} = {own['hold'][edge] * ps:.2f}")
    for ratio in RATIOS:
        figures = own["locks"][ratio]
        for edge in ("rise", "fall"):
            print(f"lag_div_ps_n{ratio}_{edge} = {float(np.mean(figures[edge]['lag_div'])) * ps:.2f}")
            print(f"lag_q_ps_n{ratio}_{edge} = {float(np.mean(figures[edge]['lag_q'])) * ps:.2f}")
            print(f"eps_ps_n{ratio}_{edge} = {float(np.mean(figures[edge]['eps'])) * ps:.2f}")
    print(f"power_uw_2000mhz = {own['locks'][8]['power']:.3f}")

    least = {}
    for name, result in results.items():
        least[name] = min(min(result[f"margins_n{ratio}"]) for ratio in RATIOS)
        if name != "own":
            print(f"margin_min_ps_{name} = {least[name] * ps:.2f}")
            delay = max(float(np.max(result["locks"][ratio][edge]["delay"]))
                        for ratio in RATIOS for edge in ("rise", "fall"))
            print(f"div_delay_ps_{name} = {delay * ps:.2f}")
    print(f"margin_min_ps = {min(least.values()) * ps:.2f}")

    # a divider delay near a period would put the first flop's window on div's edges
    share = max(float(np.max(result["locks"][ratio][edge]["delay"])) * ratio * REF_HZ
                for result in results.values() for ratio in RATIOS for edge in ("rise", "fall"))
    print(f"div_delay_period_share_max = {share:.4f}")
    for ratio, ok in own["fast"].items():
        print(f"ok_n{ratio}_8000mhz = {ok}")
    print(f"ok_8000mhz = {min(own['fast'].values())}")
    print(f"retime bench: {cpu_seconds() - started:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
