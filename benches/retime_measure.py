import math

import numpy as np

from measure import MeasureError, _edges, _number, _positive, _series, crossings

EDGES = ("rise", "fall")


def edge_times(t, v, level):
    t, v = _series(t, v)
    return {edge: crossings(t, v, level, edge) for edge in EDGES}


def _after(name, edges, times, strict=True):
    # first edge after each time
    index = np.searchsorted(edges, times, side="right" if strict else "left")
    if np.any(index >= len(edges)):
        raise MeasureError(f"{name}: no edge after {times[index >= len(edges)][0]:.6g} s")
    return edges[index]


def _before(name, edges, times):
    # last edge at or before each time
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0):
        raise MeasureError(f"{name}: no edge before {times[index < 0][0]:.6g} s")
    return edges[index]


def half_period_error(q_rise, qb_rise, period):
    # mean of (qb rise - the q rise before it) - period/2
    q_rise = _edges("q rises", q_rise)
    qb_rise = _edges("qb rises", qb_rise)
    period = _positive("period", period)
    qb_rise = qb_rise[qb_rise > q_rise[0]] if len(q_rise) else qb_rise
    if len(q_rise) < 2 or len(qb_rise) < 1:
        raise MeasureError("too few clock edges for the half period")
    gaps = qb_rise - _before("q", q_rise, qb_rise)
    if np.any(np.abs(gaps - period / 2) > period / 4):
        raise MeasureError("qb does not rise about half a period after q")
    return float(np.mean(gaps) - period / 2)


def lock_figures(q, qb, div, div_i, div_q, ratio, f_osc, t_start):
    # Every argument but ratio, f_osc and t_start is a dict of rise and fall times. For each
    # edge of div after t_start: the divider's delay from the q rise before it, the time to
    # the q rise that samples it, div_i's lag behind div and that q rise, and the quarter
    # error of div_q against div_i, less the clock's own half-period error.
    f_osc = _positive("f_osc", f_osc)
    t_start = _number("t_start", t_start)
    if ratio not in (6, 8, 10):
        raise MeasureError(f"ratio must be 6, 8 or 10, not {ratio!r}")
    for name, edges in (("q", q), ("qb", qb), ("div", div), ("div_i", div_i), ("div_q", div_q)):
        if not isinstance(edges, dict) or any(edge not in edges for edge in EDGES):
            raise MeasureError(f"{name} needs its rise and fall times")
    period = 1.0 / f_osc
    q_rise = _edges("q rises", q["rise"])
    qb_rise = _edges("qb rises", qb["rise"])
    half = half_period_error(q_rise, qb_rise, period) if ratio % 4 else 0.0
    quarter = ratio / 4 * period

    figures = {}
    for edge in EDGES:
        starts = _edges(f"div {edge}s", div[edge])
        ends_i = _edges(f"div_i {edge}s", div_i[edge])
        ends_q = _edges(f"div_q {edge}s", div_q[edge])

        # the run may end before the last edges have passed both outputs
        starts = starts[starts >= t_start]
        if len(ends_q):
            starts = starts[starts < ends_q[-1] - quarter]
        if len(starts) == 0:
            raise MeasureError(f"no {edge} of div after {t_start:.6g} s that reaches both outputs")
        prev_q = _before("q", q_rise, starts)
        next_q = _after("q", q_rise, starts)
        out_i = _after(f"div_i {edge}s", ends_i, starts)
        out_q = _after(f"div_q {edge}s", ends_q, out_i)
        lag = out_i - next_q
        if np.any((lag <= 0) | (lag >= period)):
            raise MeasureError(f"div_i's {edge} does not follow the q rise after div's within a period")
        eps = out_q - out_i - quarter - half
        if np.any(np.abs(eps) >= period / 4):
            raise MeasureError(f"div_q's {edge} lies {float(np.max(np.abs(eps))) / period:.3f} periods off"
                               f" {ratio / 4:g} periods after div_i's")
        figures[edge] = {
            "delay": starts - prev_q,
            "to_next": next_q - starts,
            "lag_div": out_i - starts,
            "lag_q": lag,
            "eps": eps,
        }
    figures["half"] = half
    return figures


def margins(figures, setup, hold):
    # least setup and hold margins of the first flop over div's edges; setup and hold are
    # dicts of the flop's times for a rising and a falling data edge
    least_setup = math.inf
    least_hold = math.inf
    for edge in EDGES:
        if edge not in figures:
            raise MeasureError(f"no {edge} figures")
        t_setup = _number(f"setup time ({edge})", setup[edge])
        t_hold = _number(f"hold time ({edge})", hold[edge])
        least_setup = min(least_setup, float(np.min(figures[edge]["to_next"])) - t_setup)
        least_hold = min(least_hold, float(np.min(figures[edge]["delay"])) - t_hold)
    return least_setup, least_hold


def period_ok(edges, expected, count, t_start, tolerance=0.01):
    # 1 when count consecutive periods after t_start each lie within tolerance of expected,
    # in units of expected / ratio, as the divider rows judge them
    edges = _edges("edges", edges)
    expected = _positive("expected", expected)
    edges = edges[edges >= t_start]
    if len(edges) < count + 1:
        raise MeasureError(f"{len(edges)} edges after {t_start:.6g} s, {count + 1} needed")
    periods = np.diff(edges[:count + 1])
    return int(bool(np.all(np.abs(periods - expected) < tolerance * expected)))


def setup_passes(tcq, tcq_far, push_out):
    # a sample passes while the clock-to-output delay stays within push_out of the far one
    tcq_far = _positive("far clock-to-output delay", tcq_far)
    if tcq is None:
        return False
    tcq = _number("clock-to-output delay", tcq)
    return 0 < tcq <= (1 + push_out) * tcq_far


def hold_passes(tcq, tcq_far, push_out, kept):
    return bool(kept) and setup_passes(tcq, tcq_far, push_out)


def bisect(passes, passing, failing, steps):
    # boundary between a passing and a failing offset after a fixed count of halvings; the
    # last passing offset is returned, so the answer errs toward the longer setup or hold
    if steps < 1:
        raise MeasureError("at least one bisection step is needed")
    passing = _number("passing end", passing)
    failing = _number("failing end", failing)
    if passing == failing:
        raise MeasureError("the two ends of a bisection are equal")
    for _ in range(steps):
        middle = 0.5 * (passing + failing)
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing
