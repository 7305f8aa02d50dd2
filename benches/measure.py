import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# input checks

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a numeric array") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return array


def _series(t, v, name="v"):
    t = _vector("t", t)
    v = _vector(name, v)
    if len(t) != len(v):
        raise MeasureError(f"t has {len(t)} points but {name} has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"a waveform needs at least 2 points, got {len(t)}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def _edges(name, edges):
    edges = _vector(name, edges)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return edges


def _window(t_start, t_stop):
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"empty window: t_stop {t_stop:g} s is not after t_start {t_start:g} s")
    return t_start, t_stop


def _covered(t, t_start, t_stop):
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s is not inside the data, which runs from {t[0]:g} to {t[-1]:g} s"
        )


def _whole_periods(name, frequency, length):
    count = length * frequency
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-3:
        raise MeasureError(
            f"the window of {length:g} s holds {count:.4f} periods of {name} ({frequency:g} Hz), not a whole number"
        )
    return whole


# ngspice output

def load_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasureError(
            f"{path}: the first line must name time and at least one vector (set wr_vecnames before wrdata)"
        )
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {names} (set wr_singlescale before wrdata)")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = []
    for number, row in enumerate(rows, start=2):
        words = row.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} fields where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a field is not a number in {row.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: a field is not finite in {row.strip()!r}")
        table.append(values)

    table = np.array(table)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        line = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise MeasureError(f"{path}, line {line}: time does not increase")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# edges and phase

def crossings(t, v, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _series(t, v)
    level = _number("level", level)

    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_deg(ref_edges, div_edges, f_ref):
    ref = _edges("ref_edges", ref_edges)
    div = _edges("div_edges", div_edges)
    f_ref = _positive("f_ref", f_ref)
    if len(div) == 0:
        raise MeasureError("no divided clock edges")
    period = 1.0 / f_ref

    # leave out reference edges outside the divided record, where the phase is undefined
    ref = ref[(ref > div[0] - period) & (ref <= div[-1])]
    if len(ref) == 0:
        raise MeasureError("no reference edge lies within the divided clock's edges")

    delay = div[np.searchsorted(div, ref, side="left")] - ref
    slipped = delay >= period
    if np.any(slipped):
        raise MeasureError(
            f"no divided edge within one reference period after the reference edge at {ref[slipped][0]:g} s"
            " (cycle slip or no lock)"
        )
    return ref, np.unwrap(360.0 * delay * f_ref, period=360.0)


def lock_drift_deg(ref_edges, div_edges, f_ref, t_start, t_stop):
    t_start, t_stop = _window(t_start, t_stop)
    times, phase = phase_deg(ref_edges, div_edges, f_ref)
    ref = _edges("ref_edges", ref_edges)

    wanted = np.count_nonzero((ref >= t_start) & (ref < t_stop))
    inside = (times >= t_start) & (times < t_stop)
    if np.count_nonzero(inside) < wanted:
        raise MeasureError("the divided clock's edges do not cover every reference edge of the window")
    if wanted < 4:
        raise MeasureError(f"{wanted} reference edges in the window, at least 4 needed")
    return float(np.ptp(phase[inside]))


# period jitter

def periods(edges, t_start, t_stop):
    t_start, t_stop = _window(t_start, t_stop)
    edges = _edges("edges", edges)
    inside = edges[(edges >= t_start) & (edges < t_stop)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} edges in the window, a period needs 2")
    return np.diff(inside)


def period_jitter_pp(edges, t_start, t_stop):
    spans = periods(edges, t_start, t_stop)
    if len(spans) < 8:
        raise MeasureError(f"{len(spans)} periods in the window, at least 8 needed")
    return float(spans.max() - spans.min())


# spectrum

def spurs_dbc(t, v, f_carrier, offsets, t_start, t_stop):
    t, v = _series(t, v)
    f_carrier = _positive("f_carrier", f_carrier)
    try:
        offsets = [_positive("offset", offset) for offset in offsets]
    except TypeError:
        raise MeasureError("offsets must be a sequence of frequencies") from None
    if not offsets:
        raise MeasureError("no offsets given")
    for offset in offsets:
        if offset >= f_carrier:
            raise MeasureError(f"offset {offset:g} Hz is not below the carrier {f_carrier:g} Hz")

    t_start, t_stop = _window(t_start, t_stop)
    _covered(t, t_start, t_stop)
    length = t_stop - t_start
    cycles = _whole_periods("the carrier", f_carrier, length)
    for offset in offsets:
        _whole_periods("the offset", offset, length)

    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 20 * cycles:
        raise MeasureError(
            f"{np.count_nonzero(inside)} samples for {cycles} carrier periods, at least 20 a period needed"
        )

    # grid as fine as the finest tenth of the simulator's steps, which sit on the edges,
    # because a coarser grid folds the edges' harmonics back onto the sidebands
    step = np.percentile(np.diff(t[inside]), 10)
    points = 2 ** math.ceil(math.log2(max(1.0, 1.0 / (f_carrier * step))))
    points = min(max(points, 64), 4096)
    count = cycles * points
    grid = t_start + np.arange(count) * (length / count)
    samples = np.interp(grid, t, v)
    swing = samples.max() - samples.min()
    samples -= samples.mean()

    # A loop still settling leaves the carrier a few degrees off whole periods, and through a
    # rectangular window that leaks into the sidebands at -70 dBc. The Hann window's leakage
    # falls 60 dB a decade, and its gain cancels in the ratio.
    weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)

    def amplitude(frequency):
        return 4.0 * abs(np.dot(samples * weights, np.exp(-2j * np.pi * frequency * (grid - t_start)))) / count

    carrier = amplitude(f_carrier)
    if carrier < 0.25 * swing:
        raise MeasureError(
            f"the fundamental at {f_carrier:g} Hz is {carrier:.3g} V for a swing of {swing:.3g} V, so the signal"
            " is not a clock at that frequency"
        )

    result = {}
    for offset in offsets:
        sideband = max(amplitude(f_carrier - offset), amplitude(f_carrier + offset))
        if sideband == 0:
            raise MeasureError(f"no power at all at the {offset:g} Hz sidebands")
        result[offset] = 20.0 * math.log10(sideband / carrier)
    return result


# power and duty

def mean_power_mw(t, i_supply, vdd, t_start, t_stop):
    t, current = _series(t, i_supply, "i_supply")
    vdd = _positive("vdd", vdd)
    t_start, t_stop = _window(t_start, t_stop)
    _covered(t, t_start, t_stop)

    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    power = -np.interp(times, t, current) * vdd
    mean = float(np.sum((power[1:] + power[:-1]) * np.diff(times)) / (2.0 * (t_stop - t_start)))
    if mean <= 0:
        raise MeasureError(
            f"mean supply power is {1e3 * mean:.4g} mW, not positive (the current should be the source's,"
            " negative while it delivers power)"
        )
    return 1e3 * mean


def duty_pct(t, v, level, t_start, t_stop):
    t, v = _series(t, v)
    t_start, t_stop = _window(t_start, t_stop)
    _covered(t, t_start, t_stop)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")

    rises = rises[(rises >= t_start) & (rises < t_stop)]
    if len(rises) < 3:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole periods in the window, at least 2 needed")

    # crossings alternate, so the first fall after each rise belongs to its period
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(100.0 * np.mean(high / np.diff(rises)))


# step response

def step_response(times, values, t_step, t_start, t_stop, band=0.05):
    times = _edges("times", times)
    values = _vector("values", values)
    if len(times) != len(values):
        raise MeasureError(f"times has {len(times)} samples but values has {len(values)}")
    t_step = _number("t_step", t_step)
    t_start, t_stop = _window(t_start, t_stop)
    band = _positive("band", band)
    if t_start <= t_step:
        raise MeasureError(f"the final window starts at {t_start:g} s, not after the step at {t_step:g} s")

    after = times >= t_step
    final = (times >= t_start) & (times < t_stop)
    if np.count_nonzero(final) < 4:
        raise MeasureError(f"{np.count_nonzero(final)} samples in the final window, at least 4 needed")
    if times[-1] < t_start or not np.any(after & (times < t_start)):
        raise MeasureError("no sample between the step and the final window")
    final_value = float(np.mean(values[final]))

    # the step runs from the first sample at or after its start to the final value
    used = after & (times < t_stop)
    t, error = times[used], values[used] - final_value
    step = error[0]
    if step == 0 or abs(step) < 1e-9 * max(1.0, abs(final_value)):
        raise MeasureError("the first sample after the step already sits at the final value, so there is no step")

    limit = band * abs(step)
    outside = np.flatnonzero(np.abs(error) > limit)
    last = outside[-1]
    if t[last] >= t_start or last + 1 >= len(t):
        raise MeasureError(
            f"still {abs(error[last]) / abs(step):.1%} of the step off its final value at {t[last]:g} s,"
            " inside the final window, so it never settles"
        )

    # interpolate where the last excursion re-enters the band
    edge = math.copysign(limit, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    settle = t[last] + fraction * (t[last + 1] - t[last]) - t_step

    overshoot = max(0.0, float(np.max(-np.sign(step) * error)) / abs(step))
    return settle, overshoot


# model edge files

def load_edges(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    found = {"r": [], "d": []}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in found:
            raise MeasureError(f"{path}, line {number}: expected 'r TIME' or 'd TIME', got {line.strip()!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {words[1]!r} is not a time") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {words[1]!r} is not finite")
        found[words[0]].append(value)

    for kind, name in (("r", "reference"), ("d", "divided clock")):
        if len(found[kind]) < 2:
            raise MeasureError(f"{path}: {len(found[kind])} {name} edges, at least 2 needed")
        if np.any(np.diff(found[kind]) <= 0):
            raise MeasureError(f"{path}: the {name} edges do not increase")
    return np.array(found["r"]), np.array(found["d"])


def cycle_slips(ref_edges, div_edges, f_ref):
    ref = _edges("ref_edges", ref_edges)
    div = _edges("div_edges", div_edges)
    f_ref = _positive("f_ref", f_ref)
    if len(div) == 0:
        raise MeasureError("no divided clock edges")
    period = 1.0 / f_ref
    ref = ref[(ref > div[0] - period) & (ref <= div[-1])]
    if len(ref) == 0:
        raise MeasureError("no reference edge lies within the divided clock's edges")
    delay = div[np.searchsorted(div, ref, side="left")] - ref
    return int(np.count_nonzero(delay >= period))


# frequency step

def cycle_frequency(div_edges, ratio):
    edges = _edges("div_edges", div_edges)
    ratio = _positive("ratio", ratio)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} divided clock edges, a period needs 2")
    return edges[1:], ratio / np.diff(edges)


def cycle_phase(ref_edges, div_edges):
    ref = _edges("ref_edges", ref_edges)
    div = _edges("div_edges", div_edges)
    if len(div) < 2:
        raise MeasureError(f"{len(div)} divided clock edges, at least 2 needed")

    # only reference cycles that the divided record covers from end to end
    starts, stops = ref[:-1], ref[1:]
    inside = (starts > div[0] - (stops - starts)) & (stops <= div[-1])
    starts, stops = starts[inside], stops[inside]
    if len(starts) == 0:
        raise MeasureError("no whole reference cycle lies within the divided clock's edges")

    # a cycle with other than one divided edge is a slip, and its phase is left out
    first = np.searchsorted(div, starts, side="left")
    counts = np.searchsorted(div, stops, side="left") - first
    single = counts == 1
    phase = 360.0 * (div[first[single]] - starts[single]) / (stops[single] - starts[single])
    return starts[single], phase, int(np.count_nonzero(~single))


def settling(times, values, t_step, before, after, t_stop, band=0.05, least=16):
    times = _edges("times", times)
    values = _vector("values", values)
    if len(times) != len(values):
        raise MeasureError(f"times has {len(times)} samples but values has {len(values)}")
    t_step, t_stop = _window(t_step, t_stop)
    before = _number("before", before)
    after = _number("after", after)
    band = _positive("band", band)
    if int(least) != least or least < 1:
        raise MeasureError(f"least must be a positive whole number, not {least!r}")
    step = after - before
    if step == 0:
        raise MeasureError("the values before and after the step are equal, so there is no step")
    if times[-1] < t_stop:
        raise MeasureError(f"the samples end at {times[-1]:g} s, before the end of the window at {t_stop:g} s")

    used = (times >= t_step) & (times <= t_stop)
    t, error = times[used], values[used] - after
    if len(t) <= least:
        raise MeasureError(f"{len(t)} samples after the step, more than {least} needed")
    outside = np.flatnonzero(np.abs(error) > band * abs(step))
    if len(outside) == 0:
        raise MeasureError("every sample after the step is already inside the band, so the step is not seen")
    last = outside[-1]
    if len(t) - 1 - last < least:
        raise MeasureError(
            f"{abs(error[last]) / abs(step):.1%} of the step off the final value at {t[last]:g} s, with fewer than"
            f" {least} samples inside the band after it, so it never settles"
        )

    # interpolate where the last excursion re-enters the band
    edge = math.copysign(band * abs(step), error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    settle = t[last] + fraction * (t[last + 1] - t[last]) - t_step

    overshoot = max(0.0, float(np.max(math.copysign(1.0, step) * error)) / abs(step))
    return settle, overshoot
