import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    crossings,
    duty_pct,
    load_wrdata,
    lock_drift_deg,
    mean_power_mw,
    period_jitter_pp,
    periods,
    phase_deg,
    spurs_dbc,
)

VDD = 0.7
PS = 1e-12


def clock(rises, falls, stop, slew=20 * PS, step=PS):
    # trapezoid clock whose ramps cross VDD/2 exactly at the given times
    corners = []
    for edge in sorted([(time, 0.0, VDD) for time in rises] + [(time, VDD, 0.0) for time in falls]):
        corners += [(edge[0] - slew / 2, edge[1]), (edge[0] + slew / 2, edge[2])]
    t = np.arange(0.0, stop, step)
    times, values = zip(*corners)
    return t, np.interp(t, times, values)


def pm_clock(beta_250, beta_500, seed=1, stop=131e-9):
    # 2 GHz clock with 4 ps edges and sinusoidal phase modulation, on uneven steps like a simulator's
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3 * PS, 2.5 * PS, int(stop / (0.3 * PS))))))
    t = np.append(t[t < stop], stop)
    theta = 2 * np.pi * 2e9 * t + beta_250 * np.sin(2 * np.pi * 250e6 * t) + beta_500 * np.sin(2 * np.pi * 500e6 * t)
    return t, VDD / 2 * (1 + np.tanh(30 * np.sin(theta)))


# edges

def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.5])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    with pytest.raises(MeasureError):
        crossings(t, v, 0.25, "rising")


def test_crossings_of_a_sine():
    f = 1e9
    t = np.linspace(0.0, 3e-9, 6001)
    v = np.sin(2 * np.pi * f * t)
    start = np.arange(3) / f
    assert crossings(t, v, 0.5, "rise") == pytest.approx(start + 1 / (12 * f), abs=1e-15)
    assert crossings(t, v, 0.5, "fall") == pytest.approx(start + 5 / (12 * f), abs=1e-15)


# phase and lock drift

def test_phase_constant_and_sign():
    ref = np.arange(40) * 4e-9
    phase_times, phase = phase_deg(ref, ref + 0.8e-9, 250e6)
    assert phase_times == pytest.approx(ref)
    assert phase == pytest.approx(np.full(40, 72.0))

    # a later divided clock lags more
    _, later = phase_deg(ref, ref + 0.8e-9 + 50 * PS, 250e6)
    assert later == pytest.approx(np.full(40, 76.5))
    assert lock_drift_deg(ref, ref + 0.8e-9, 250e6, 40e-9, 120e-9) == pytest.approx(0.0, abs=1e-9)


def test_lock_drift_linear():
    ref = np.arange(60) * 4e-9
    div = ref + 0.8e-9 + np.arange(60) * 10 * PS
    _, phase = phase_deg(ref, div, 250e6)
    assert phase == pytest.approx(72.0 + 0.9 * np.arange(60))

    # 16 reference edges in the window, 15 steps of 0.9 deg
    assert lock_drift_deg(ref, div, 250e6, 100e-9, 164e-9) == pytest.approx(13.5)

    div = ref + 1.6e-9 - np.arange(60) * 10 * PS
    assert lock_drift_deg(ref, div, 250e6, 100e-9, 164e-9) == pytest.approx(13.5)


def test_phase_cycle_slip_and_short_window_raise():
    ref = np.arange(40) * 4e-9
    div = np.delete(ref + 0.8e-9, 20)
    with pytest.raises(MeasureError, match="cycle slip"):
        phase_deg(ref, div, 250e6)
    with pytest.raises(MeasureError, match="at least 4"):
        lock_drift_deg(ref, ref + 0.8e-9, 250e6, 40e-9, 52e-9)


# period jitter

def test_period_jitter():
    rises = 1e-9 + np.arange(64) * 0.5e-9
    t, v = clock(rises, rises + 0.25e-9, 34e-9)
    edges = crossings(t, v, VDD / 2, "rise")
    assert period_jitter_pp(edges, 2e-9, 30e-9) == pytest.approx(0.0, abs=1e-3 * PS)

    stretched = rises + np.where(np.arange(64) >= 30, 3 * PS, 0.0)
    t, v = clock(stretched, stretched + 0.25e-9, 34e-9)
    edges = crossings(t, v, VDD / 2, "rise")
    assert period_jitter_pp(edges, 2e-9, 30e-9) == pytest.approx(3 * PS, abs=1e-3 * PS)
    assert len(periods(edges, 2e-9, 30e-9)) == 55

    # a later period 2 ps short widens the spread to 5 ps
    uneven = stretched + np.where(np.arange(64) >= 40, -2 * PS, 0.0)
    t, v = clock(uneven, uneven + 0.25e-9, 34e-9)
    edges = crossings(t, v, VDD / 2, "rise")
    assert period_jitter_pp(edges, 2e-9, 30e-9) == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_period_jitter_too_few_edges():
    edges = np.arange(20) * 0.5e-9
    with pytest.raises(MeasureError, match="at least 8"):
        period_jitter_pp(edges, 0.0, 3.9e-9)
    with pytest.raises(MeasureError):
        periods(edges, 20e-9, 30e-9)


# spurs

def test_spurs_both_orders():
    t, v = pm_clock(0.01, 0.02)
    spurs = spurs_dbc(t, v, 2e9, [250e6, 500e6], 3e-9, 131e-9)
    assert spurs[250e6] == pytest.approx(20 * math.log10(0.01 / 2), abs=0.5)
    assert spurs[500e6] == pytest.approx(20 * math.log10(0.02 / 2), abs=0.5)

    t, v = pm_clock(0.02, 0.01)
    spurs = spurs_dbc(t, v, 2e9, [250e6, 500e6], 3e-9, 131e-9)
    assert spurs[250e6] == pytest.approx(20 * math.log10(0.02 / 2), abs=0.5)
    assert spurs[500e6] == pytest.approx(20 * math.log10(0.01 / 2), abs=0.5)


def test_spurs_pick_the_larger_sideband():
    t, v = pm_clock(0.0, 0.0)
    fundamental = 2 / np.pi * VDD
    for upper, lower in ((0.01, 0.003), (0.003, 0.01)):
        tones = fundamental * (upper * np.sin(2 * np.pi * 2.25e9 * t) + lower * np.sin(2 * np.pi * 1.75e9 * t))
        spurs = spurs_dbc(t, v + tones, 2e9, [250e6], 3e-9, 131e-9)
        assert spurs[250e6] == pytest.approx(-40.0, abs=0.5)


def test_spurs_window_not_whole_periods():
    t, v = pm_clock(0.01, 0.02, stop=40e-9)
    with pytest.raises(MeasureError, match="whole number"):
        spurs_dbc(t, v, 2e9, [250e6, 500e6], 3e-9, 34.25e-9)
    with pytest.raises(MeasureError, match="whole number"):
        spurs_dbc(t, v, 2e9, [300e6], 3e-9, 35e-9)
    with pytest.raises(MeasureError, match="not a clock"):
        spurs_dbc(t, v, 1.5e9, [250e6], 3e-9, 35e-9)


# power and duty

def test_mean_power():
    t = np.linspace(0.0, 1e-6, 11)
    current = -2e-3 * t / 1e-6
    # the mean current over the window is 0.74 mA
    assert mean_power_mw(t, current, VDD, 0.13e-6, 0.61e-6) == pytest.approx(0.518)
    with pytest.raises(MeasureError, match="not positive"):
        mean_power_mw(t, -current, VDD, 0.13e-6, 0.61e-6)


def test_duty():
    rises = 1e-9 + np.arange(20) * 0.5e-9
    t, v = clock(rises, rises + 0.2e-9, 12e-9)
    assert duty_pct(t, v, VDD / 2, 2e-9, 10.1e-9) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(MeasureError, match="at least 2"):
        duty_pct(t, v, VDD / 2, 2e-9, 3e-9)


# ngspice files

HEADER = " time            v(clk)          i(vdd)          \n"


def test_load_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(
        HEADER
        + " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        + " 1.00000000e-14  7.00000000e-04 -6.99300699e-07 \n"
        + " 2.00000000e-14  1.40000000e-03 -1.39790280e-06 \n"
    )
    data = load_wrdata(path)
    assert list(data) == ["time", "v(clk)", "i(vdd)"]
    assert data["time"] == pytest.approx([0.0, 1e-14, 2e-14])
    assert data["i(vdd)"][2] == pytest.approx(-1.39790280e-06)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" 0 1 2\n 1 2 3\n 2 3 4\n", "first line"),
        (" time v(clk) time i(vdd)\n 0 1 0 2\n 1 2 1 3\n", "repeated"),
        (HEADER + " 0 0.1 0.2\n 1e-12 0.1x 0.2\n", "not a number"),
        (HEADER + " 0 0.1 0.2\n 1e-12 0.1\n", "2 fields"),
        (HEADER + " 0 0.1 0.2\n 1e-12 nan 0.2\n", "not finite"),
        (HEADER + " 0 0.1 0.2\n 1e-12 0.1 0.2\n 1e-12 0.1 0.2\n", "line 4: time does not increase"),
        (HEADER + " 0 0.1 0.2\n", "at least 2"),
    ],
)
def test_load_wrdata_rejects(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        load_wrdata(path)


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load_wrdata(tmp_path / "absent.txt")
