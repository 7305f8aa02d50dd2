import math

import numpy as np

from measure import MeasureError, _edges, _number, _series, _vector, crossings


def _following(name, starts, ends, limit):
    # first end after each start, within limit
    index = np.searchsorted(ends, starts, side="right")
    if np.any(index >= len(ends)):
        raise MeasureError(f"{name}: an input edge at {starts[index >= len(ends)][0]:.4g} s has no output edge after it")
    delays = ends[index] - starts
    if np.any(delays > limit):
        raise MeasureError(f"{name}: a delay of {delays.max():.4g} s is longer than {limit:.4g} s")
    return delays


# per-cycle delay of a line

def cycle_delays(in_rise, in_fall, out_rise, out_fall, period, inverting=False):
    # A rising input edge gives the next output edge of the same sense (the next opposite one
    # through an inverting line), and so does the falling input edge of the same cycle. A
    # delay must stay under a period for the pairing.
    in_rise, in_fall, out_rise, out_fall = (_edges(name, edges) for name, edges in (
        ("in_rise", in_rise), ("in_fall", in_fall), ("out_rise", out_rise), ("out_fall", out_fall)))
    if inverting:
        out_rise, out_fall = out_fall, out_rise
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"the period must be a positive number, got {period!r}")
    if len(in_rise) == 0:
        raise MeasureError("no rising input edge")

    # each cycle opens with a rise and holds the fall before the next rise
    after = np.searchsorted(in_fall, in_rise, side="right")
    whole = after < len(in_fall)
    in_rise, falls = in_rise[whole], in_fall[after[whole]]
    if len(in_rise) > 1 and np.any(falls[:-1] >= in_rise[1:]):
        raise MeasureError("the input's rising and falling edges do not alternate")

    # the last cycles may end before their output edges
    done = (np.searchsorted(out_rise, in_rise, side="right") < len(out_rise)) & \
           (np.searchsorted(out_fall, falls, side="right") < len(out_fall))
    if not np.all(done[:np.count_nonzero(done)]):
        raise MeasureError("an output edge is missing before the end of the run")
    in_rise, falls = in_rise[done], falls[done]
    if len(in_rise) == 0:
        raise MeasureError("no whole cycle with both output edges")
    rise_delay = _following("rising input", in_rise, out_rise, period)
    fall_delay = _following("falling input", falls, out_fall, period)
    return in_rise, rise_delay, fall_delay


def mean_delays(in_rise, in_fall, out_rise, out_fall, period, inverting=False):
    starts, rise_delay, fall_delay = cycle_delays(in_rise, in_fall, out_rise, out_fall, period, inverting)
    return starts, 0.5 * (rise_delay + fall_delay)


# offset of two clocks of one period

def edge_offsets(reference, edges, period):
    # each edge minus the nearest reference edge, which must lie within a quarter period
    reference, edges = _edges("reference", reference), _edges("edges", edges)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"the period must be a positive number, got {period!r}")
    if len(reference) == 0 or len(edges) == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(reference, edges), 1, len(reference) - 1) if len(reference) > 1 else \
        np.zeros(len(edges), dtype=int)
    before, after = reference[np.maximum(index - 1, 0)], reference[index]
    nearest = np.where(np.abs(edges - before) <= np.abs(edges - after), before, after)
    offsets = edges - nearest
    if np.any(np.abs(offsets) > period / 4):
        raise MeasureError(f"an edge lies {np.abs(offsets).max():.4g} s from the nearest reference edge, "
                           f"over a quarter of the {period:.4g} s period")
    return offsets


# lock

def lock_index(errors, tolerance):
    # first cycle from which every later error stays within tolerance, or None
    errors = _vector("errors", errors)
    if len(errors) == 0:
        raise MeasureError("the lock point needs at least one cycle's error")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"the lock tolerance must be positive, got {tolerance!r}")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1]) + 1


def worst(values):
    # largest magnitude, sign kept
    values = _vector("values", values)
    if len(values) == 0:
        raise MeasureError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


# mismatch

def spread(values):
    # mean, sigma and the larger magnitude of mean +- 3 sigma
    samples = _vector("samples", values)
    if len(samples) < 2:
        raise MeasureError(f"a spread needs at least 2 samples, got {len(samples)}")
    mean, sigma = float(samples.mean()), float(samples.std(ddof=1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


# control node

def ripple(t, v, t_start, t_stop):
    t, v = _series(t, v, "vctl")
    if not t_start < t_stop or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_stop:.4g} s is not inside the run")
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 samples in the ripple window")
    return float(v[inside].max() - v[inside].min())


def edges(t, v, level):
    return crossings(t, v, level, "rise"), crossings(t, v, level, "fall")


# one recorded period, for a periodic source

def period_window(t, v, start, period):
    # the samples from start to start + period, with both ends interpolated and the end set
    # to the start's value so that the repeat has no step
    t, v = _series(t, v)
    start, period = _number("start", start), _number("period", period)
    if period <= 0:
        raise MeasureError(f"the period must be positive, got {period:g}")
    stop = start + period
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the period from {start:.4g} s does not lie inside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    first = float(np.interp(start, t, v))
    times = np.concatenate(([0.0], t[inside] - start, [period]))
    values = np.concatenate(([first], v[inside], [first]))
    return times, values


def thin(t, v, tolerance):
    # The fewest samples, kept in order, whose straight segments stay within tolerance of every
    # sample dropped between them. Both ends are kept.
    t, v = _series(t, v)
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasureError(f"the tolerance must be positive, got {tolerance:g}")
    kept = [0]
    anchor = 0
    while anchor < len(t) - 1:
        reach = anchor + 1
        while reach + 1 < len(t):
            span = slice(anchor + 1, reach + 1)
            line = v[anchor] + (v[reach + 1] - v[anchor]) * (t[span] - t[anchor]) / (t[reach + 1] - t[anchor])
            if np.any(np.abs(line - v[span]) > tolerance):
                break
            reach += 1
        kept.append(reach)
        anchor = reach
    kept = np.array(kept)
    return t[kept], v[kept]
