import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from loop_response import (  # noqa: E402
    attenuation_db,
    bandwidth_hz,
    closed_loop,
    filter_response,
    open_loop,
    peaking_db,
    phase_error,
    tail_s,
)

KD = 0.7 / math.pi
KV = 0.77 * 2e9
DESIGN = dict(kd=KD, kv=KV, n=8, r1=100e3, r2=13e3, c=15e-12, c3=1e-12)
TINY_R = 1e-6
TINY_C = 1e-21


def brute_force_bandwidth(kd, kv, n, r1, r2, c, c3):
    # same filter as polynomials in s, swept linearly from 10 kHz in 1 kHz steps
    f = np.arange(10e3, 200e6, 1e3)
    s = 2j * np.pi * f
    numerator = 1 + s * r2 * c
    denominator = 1 + s * (r2 * c + r1 * (c + c3)) + s**2 * r1 * r2 * c * c3
    gain = 2 * np.pi * kd * kv / n
    magnitude = np.abs(gain * numerator / (s * denominator + gain * numerator))
    first = np.flatnonzero(magnitude < 1 / math.sqrt(2))[0]
    return float(np.interp(1 / math.sqrt(2), magnitude[[first, first - 1]], f[[first, first - 1]]))


def second_order(zeta, natural_hz):
    # R1 C sets the only pole, R2 and C3 vanish: H = wn^2 / (s^2 + 2 zeta wn s + wn^2)
    wn = 2 * math.pi * natural_hz
    tau = 1 / (2 * zeta * wn)
    gain = wn**2 * tau
    n = 8
    return dict(kd=1.0, kv=gain * n / (2 * math.pi), n=n, r1=tau / 1e-12, r2=TINY_R, c=1e-12, c3=TINY_C)


# filter

def test_filter_limits():
    f = np.array([1.0, 1e12])
    response = filter_response(f, 100e3, 13e3, 15e-12, TINY_C)
    assert abs(response[0]) == pytest.approx(1.0, rel=1e-6)
    assert response[1] == pytest.approx(13 / 113, rel=1e-3)


def test_filter_matches_divider_at_one_point():
    f = 3e6
    s = 2j * math.pi * f
    shunt = 1 / (s * 1e-12 + 1 / (13e3 + 1 / (s * 15e-12)))
    assert filter_response(f, 100e3, 13e3, 15e-12, 1e-12) == pytest.approx(shunt / (100e3 + shunt), rel=1e-9)


def test_open_loop_is_an_integrator_at_low_frequency():
    f = 10.0
    expected = KD * 2 * math.pi * KV / (2j * math.pi * f * 8)
    assert open_loop(f, **DESIGN) == pytest.approx(expected, rel=1e-3)


# bandwidth

def test_first_order_loop_bandwidth():
    loop = dict(kd=0.2, kv=1e9, n=8, r1=100e3, r2=TINY_R, c=TINY_C, c3=TINY_C)
    assert bandwidth_hz(**loop) == pytest.approx(0.2 * 1e9 / 8, rel=1e-4)


def test_first_order_loop_on_the_high_frequency_gain():
    # C so large that F is R2/(R1+R2) = 0.25 over the whole band
    loop = dict(kd=0.2, kv=1e9, n=5, r1=30e3, r2=10e3, c=1e-3, c3=TINY_C)
    assert bandwidth_hz(**loop) == pytest.approx(0.25 * 0.2 * 1e9 / 5, rel=1e-3)


def test_design_point_bandwidth():
    expected = brute_force_bandwidth(**DESIGN)
    assert 4e6 < expected < 12e6
    assert bandwidth_hz(**DESIGN) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_scales_with_n():
    assert bandwidth_hz(**{**DESIGN, "n": 6}) > bandwidth_hz(**DESIGN) > bandwidth_hz(**{**DESIGN, "n": 10})


def test_swapped_resistors_change_the_answer():
    swapped = {**DESIGN, "r1": DESIGN["r2"], "r2": DESIGN["r1"]}
    assert bandwidth_hz(**swapped) == pytest.approx(brute_force_bandwidth(**swapped), rel=1e-3)
    assert bandwidth_hz(**swapped) > 2 * bandwidth_hz(**DESIGN)


def test_second_order_bandwidth():
    zeta = 0.5
    ratio = math.sqrt(1 - 2 * zeta**2 + math.sqrt((1 - 2 * zeta**2) ** 2 + 1))
    assert bandwidth_hz(**second_order(zeta, 5e6)) == pytest.approx(ratio * 5e6, rel=1e-4)


def test_no_bandwidth_in_the_grid_fails():
    with pytest.raises(ValueError, match="above -3 dB"):
        bandwidth_hz(kd=1.0, kv=1e12, n=1, r1=1.0, r2=TINY_R, c=TINY_C, c3=TINY_C)


# peaking

def test_well_damped_loop_has_no_peaking():
    loop = dict(kd=0.2, kv=1e9, n=8, r1=100e3, r2=TINY_R, c=TINY_C, c3=TINY_C)
    assert peaking_db(**loop) == 0.0
    assert peaking_db(**second_order(1.0, 5e6)) == 0.0


def test_underdamped_second_order_peaking():
    zeta = 0.3
    expected = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2))
    assert expected == pytest.approx(4.846, abs=1e-3)
    assert peaking_db(**second_order(zeta, 5e6)) == pytest.approx(expected, abs=1e-4)


def test_design_point_peaking_is_modest():
    f = np.logspace(5, 9, 40001)
    expected = 20 * math.log10(np.abs(closed_loop(f, **DESIGN)).max())
    assert 0 < expected < 3
    assert peaking_db(**DESIGN) == pytest.approx(expected, abs=1e-3)


# inputs

@pytest.mark.parametrize("name", sorted(DESIGN))
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "x", None])
def test_bad_loop_values_raise(name, value):
    with pytest.raises(ValueError):
        bandwidth_hz(**{**DESIGN, name: value})
    with pytest.raises(ValueError):
        peaking_db(**{**DESIGN, name: value})
    with pytest.raises(ValueError):
        closed_loop(1e6, **{**DESIGN, name: value})


@pytest.mark.parametrize("f", [0.0, -1e6, [1e6, float("nan")], [], "x"])
def test_bad_frequencies_raise(f):
    with pytest.raises(ValueError):
        filter_response(f, 100e3, 13e3, 15e-12, 1e-12)
    with pytest.raises(ValueError):
        open_loop(f, **DESIGN)


def stepped_loop(step, kd, kv, n, r1, r2, c, c3, stop, dt=1e-12):
    # the loop's own equations, stepped forward in time: detector, R1 into C3, R2 to C, integrator
    count = int(round(stop / dt))
    vc = vcap = divided = 0.0
    error = np.empty(count + 1)
    error[0] = step
    for index in range(count):
        drive = kd * (step - divided)
        into = (drive - vc) / r1 - (vc - vcap) / r2
        vcap += dt * (vc - vcap) / (r2 * c)
        divided += dt * 2 * np.pi * kv * vc / n
        vc += dt * into / c3
        error[index + 1] = step - divided
    return np.arange(count + 1) * dt, error


def test_phase_error_follows_the_loop_equations():
    t, stepped = stepped_loop(1.0, **DESIGN, stop=400e-9)
    exact = phase_error(t, 1.0, **DESIGN)
    assert exact[0] == pytest.approx(1.0, abs=1e-9)
    assert np.max(np.abs(exact - stepped)) < 2e-3
    assert abs(exact[-1]) < 0.1


def test_tail_against_the_stepped_error():
    span = 64e-9
    t, stepped = stepped_loop(45.0, **DESIGN, stop=1.2e-6, dt=0.25e-9)
    width = int(round(span / 0.25e-9))
    moving = [index for index in range(len(t) - width)
              if np.ptp(stepped[index:index + width + 1]) >= 0.1]
    assert tail_s(45.0, 0.1, span, **DESIGN) == pytest.approx(t[moving[-1] + 1], abs=3e-9)


def test_tail_grows_with_a_larger_capacitor_and_a_larger_step():
    short = tail_s(45.0, 0.1, 64e-9, **DESIGN)
    assert tail_s(45.0, 0.1, 64e-9, **dict(DESIGN, c=30e-12)) > short
    assert tail_s(90.0, 0.1, 64e-9, **DESIGN) > short
    with pytest.raises(ValueError):
        tail_s(0.0, 0.1, 64e-9, **DESIGN)


def test_tail_fails_when_the_loop_has_not_settled():
    with pytest.raises(ValueError, match="still moves"):
        tail_s(45.0, 0.1, 64e-9, **DESIGN, stop=100e-9)


def test_attenuation_at_500_mhz():
    # C3 beside R2 + C against R1, at 500 MHz
    w = 2 * math.pi * 500e6
    branch = 1 / (1 / (13e3 + 1 / (1j * w * 15e-12)) + 1j * w * 1e-12)
    expected = 20 * math.log10(abs(branch / (100e3 + branch)))
    assert attenuation_db(500e6, 100e3, 13e3, 15e-12, 1e-12) == pytest.approx(expected, abs=1e-9)
    assert attenuation_db(500e6, 100e3, 13e3, 15e-12, 0.5e-12) == pytest.approx(expected + 6.02, abs=0.01)
