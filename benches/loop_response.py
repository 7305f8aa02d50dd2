import math

import numpy as np

F_START = 1e3
F_STOP = 1e9
POINTS_PER_DECADE = 200


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _frequencies(f):
    try:
        array = np.asarray(f, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("f is not numeric") from None
    if array.size == 0:
        raise ValueError("f is empty")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("every frequency must be positive and finite")
    return array


def _loop(kd, kv, n, r1, r2, c, c3):
    names = ("kd", "kv", "n", "r1", "r2", "c", "c3")
    return [_positive(name, value) for name, value in zip(names, (kd, kv, n, r1, r2, c, c3))]


def _filter(s, r1, r2, c, c3):
    # vc/in = 1 / (1 + R1 * Y), Y the admittance of C3 beside R2 + 1/sC
    admittance = s * c / (1 + s * r2 * c) + s * c3
    return 1 / (1 + r1 * admittance)


def _closed(f, kd, kv, n, r1, r2, c, c3):
    s = 2j * np.pi * f
    gain = kd * _filter(s, r1, r2, c, c3) * 2 * np.pi * kv / (s * n)
    return gain / (1 + gain)


def filter_response(f, r1, r2, c, c3):
    f = _frequencies(f)
    r1, r2, c, c3 = (_positive(name, value) for name, value in zip(("r1", "r2", "c", "c3"), (r1, r2, c, c3)))
    return _filter(2j * np.pi * f, r1, r2, c, c3)


def open_loop(f, kd, kv, n, r1, r2, c, c3):
    f = _frequencies(f)
    kd, kv, n, r1, r2, c, c3 = _loop(kd, kv, n, r1, r2, c, c3)
    s = 2j * np.pi * f
    return kd * _filter(s, r1, r2, c, c3) * 2 * np.pi * kv / (s * n)


def closed_loop(f, kd, kv, n, r1, r2, c, c3):
    f = _frequencies(f)
    return _closed(f, *_loop(kd, kv, n, r1, r2, c, c3))


def _grid():
    decades = math.log10(F_STOP / F_START)
    return np.logspace(math.log10(F_START), math.log10(F_STOP), int(round(decades * POINTS_PER_DECADE)) + 1)


def bandwidth_hz(kd, kv, n, r1, r2, c, c3):
    values = _loop(kd, kv, n, r1, r2, c, c3)
    grid = _grid()
    level = 0.5
    power = np.abs(_closed(grid, *values)) ** 2
    below = np.flatnonzero(power < level)
    if len(below) == 0:
        raise ValueError(f"|H| stays above -3 dB from {F_START:g} to {F_STOP:g} Hz")
    if below[0] == 0:
        raise ValueError(f"|H| is already below -3 dB at {F_START:g} Hz")

    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(_closed(math.exp(middle), *values)) ** 2 < level:
            high = middle
        else:
            low = middle
    return math.exp(0.5 * (low + high))


def peaking_db(kd, kv, n, r1, r2, c, c3):
    values = _loop(kd, kv, n, r1, r2, c, c3)
    grid = _grid()
    magnitude = np.abs(_closed(grid, *values))
    top = int(np.argmax(magnitude))
    if magnitude[top] <= 1:
        return 0.0

    # golden-section search on log f between the neighbours of the grid maximum
    low = math.log(grid[max(top - 1, 0)])
    high = math.log(grid[min(top + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if abs(_closed(math.exp(left), *values)) > abs(_closed(math.exp(right), *values)):
            high = right
        else:
            low = left
    best = max(magnitude[top], abs(_closed(math.exp(0.5 * (low + high)), *values)))
    return 20 * math.log10(best)


def attenuation_db(f, r1, r2, c, c3):
    return 20 * math.log10(abs(filter_response([f], r1, r2, c, c3)[0]))


def phase_error(t, step, kd, kv, n, r1, r2, c, c3):
    """Phase error after a phase step at t = 0, from the residues of the exact closed loop."""
    kd, kv, n, r1, r2, c, c3 = _loop(kd, kv, n, r1, r2, c, c3)
    t = np.asarray(t, dtype=float)
    gain = 2 * np.pi * kd * kv / n
    # E(s) = step * (1 + a1 s + a2 s^2) / (a2 s^3 + a1 s^2 + (1 + gain R2 C) s + gain)
    a1 = r2 * c + r1 * (c + c3)
    a2 = r1 * r2 * c * c3
    numerator = np.array([a2, a1, 1.0])
    denominator = np.array([a2, a1, 1 + gain * r2 * c, gain])
    poles = np.roots(denominator)
    if np.any(poles.real >= 0):
        raise ValueError("the closed loop is not stable")
    if len(set(np.round(poles, 6))) != len(poles):
        raise ValueError("the closed loop has a repeated pole")
    derivative = np.polyder(denominator)
    residues = step * np.polyval(numerator, poles) / np.polyval(derivative, poles)
    return np.real((np.exp(np.outer(t, poles)) * residues).sum(axis=1))


def tail_s(step, quiet, span, kd, kv, n, r1, r2, c, c3, stop=5e-6, resolution=0.25e-9):
    """Time after a phase step from which the error moves less than quiet over every span."""
    step, quiet, span = (_positive(name, value) for name, value in zip(("step", "quiet", "span"), (step, quiet, span)))
    t = np.arange(0, stop + span + resolution, resolution)
    error = phase_error(t, step, kd, kv, n, r1, r2, c, c3)
    width = int(round(span / resolution))
    windows = np.lib.stride_tricks.sliding_window_view(error, width + 1)
    moving = np.flatnonzero(windows.max(axis=1) - windows.min(axis=1) >= quiet)
    if len(moving) == 0:
        return 0.0
    last = moving[-1]
    if last >= len(windows) - 1:
        raise ValueError(f"the phase still moves {quiet:g} over a span at {stop:g} s")
    return float(t[last + 1])
