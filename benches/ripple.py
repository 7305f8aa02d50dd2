import math

import numpy as np

from measure import MeasureError, _number, _positive, _series, crossings


def component(t, v, frequency, t_start, cycles, f_ref):
    """Amplitude of v's component at frequency over whole reference cycles from t_start."""
    t, v = _series(t, v)
    frequency = _positive("frequency", frequency)
    f_ref = _positive("f_ref", f_ref)
    t_start = _number("t_start", t_start)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole positive number, got {cycles!r}")
    length = cycles / f_ref
    harmonic = frequency * length
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise MeasureError(f"{frequency:g} Hz does not fit a whole number of times into {cycles} reference cycles")
    t_stop = t_start + length
    if t[0] > t_start or t[-1] < t_stop * (1 - 1e-12):
        raise MeasureError(f"the waveform covers {t[0]:.4g} to {t[-1]:.4g} s, not the window "
                           f"{t_start:.4g} to {t_stop:.4g} s")

    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 40 * cycles:
        raise MeasureError(f"{np.count_nonzero(inside)} samples in {cycles} reference cycles, too few")
    step = max(np.percentile(np.diff(t[inside]), 10), length / 2 ** 18)
    count = int(math.ceil(length / step))
    grid = t_start + np.arange(count) * (length / count)
    samples = np.interp(grid, t, v)

    # The filter's slow mode still drifts over the window, and a ramp leaks into every
    # harmonic of the window, so a line is taken off first. It is fitted to the means of whole
    # reference cycles, which a periodic ripple leaves flat.
    since = grid - t_start
    cycle = np.minimum((since * f_ref).astype(int), cycles - 1)
    means = np.bincount(cycle, weights=samples, minlength=cycles) / np.bincount(cycle, minlength=cycles)
    slope, offset = np.polyfit((np.arange(cycles) + 0.5) / f_ref, means, 1)
    samples = samples - (slope * since + offset)
    return 2.0 * abs(np.dot(samples, np.exp(-2j * np.pi * frequency * since))) / count


def depth_db(pair, single):
    """Cancellation depth, the pair's component against one detector's, in dB."""
    pair = _number("pair component", pair)
    single = _positive("single component", single)
    if pair < 0:
        raise MeasureError(f"pair component must not be negative, got {pair:g}")
    if pair == 0:
        raise MeasureError("pair component is exactly zero, so the depth is not finite")
    return 20.0 * math.log10(pair / single)


def line_delay(t, v_in, v_out, level, cycle):
    """Mean of the rise-to-fall and fall-to-rise delays of an inverting line at one cycle."""
    t, v_in = _series(t, v_in, "v_in")
    _, v_out = _series(t, v_out, "v_out")
    level = _number("level", level)
    if int(cycle) != cycle or cycle < 1:
        raise MeasureError(f"cycle must be a whole positive number, got {cycle!r}")
    delays = []
    for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
        starts = crossings(t, v_in, level, edge_in)
        if len(starts) < cycle:
            raise MeasureError(f"the input has {len(starts)} {edge_in} edges, edge {cycle} needed")
        start = starts[cycle - 1]
        ends = crossings(t, v_out, level, edge_out)
        later = ends[ends > start]
        if len(later) == 0:
            raise MeasureError(f"no {edge_out} of the output after the input's {edge_in} {cycle}")
        delays.append(later[0] - start)
    return 0.5 * (delays[0] + delays[1]), delays[0] - delays[1]


def next_level(tried, target, slope):
    """Next held control level for a target delay, by secant over the levels tried.

    tried holds (level, delay) pairs. slope is the delay's expected change with the level,
    used until two levels have been tried.
    """
    target = _number("target", target)
    slope = _number("slope", slope)
    if not tried:
        raise MeasureError("no level tried yet")
    points = sorted(tried, key=lambda item: abs(item[1] - target))
    level, delay = points[0]
    if len(points) > 1 and points[1][0] != level and points[1][1] != delay:
        slope = (points[1][1] - delay) / (points[1][0] - level)
    if slope == 0:
        raise MeasureError("the delay does not move with the level")
    return level + (target - delay) / slope
