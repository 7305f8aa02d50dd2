import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    crossings,
    cycle_frequency,
    cycle_phase,
    cycle_slips,
    duty_pct,
    load_wrdata,
    load_edges,
    lock_drift_deg,
    mean_power_mw,
    period_jitter_pp,
    periods,
    phase_deg,
    settling,
    spurs_dbc,
    step_response,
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


def test_spurs_of_a_drifting_carrier():
    # 4 degrees of drift over the window, with sidebands 70 dB down, read within 1 dB
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3 * PS, 2.5 * PS, int(131e-9 / (0.3 * PS))))))
    t = np.append(t[t < 131e-9], 131e-9)
    beta = 2 * 10 ** (-70 / 20)
    theta = 2 * np.pi * (2e9 - 9e4) * t + beta * np.sin(2 * np.pi * 250e6 * t) + beta * np.sin(2 * np.pi * 500e6 * t)
    v = VDD / 2 * (1 + np.tanh(30 * np.sin(theta)))
    spurs = spurs_dbc(t, v, 2e9, [250e6, 500e6], 3e-9, 131e-9)
    assert spurs[250e6] == pytest.approx(-70.0, abs=1.0)
    assert spurs[500e6] == pytest.approx(-70.0, abs=1.0)

    # the same drift with no sidebands stays far below them
    clean = VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * (2e9 - 9e4) * t)))
    assert spurs_dbc(t, clean, 2e9, [250e6], 3e-9, 131e-9)[250e6] < -85.0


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


# step response

REF = 4e-9


def sampled(shape, count=140, start=12e-9):
    # one sample a reference period from the step on, with a flat stretch before it
    times = start + REF * np.arange(-5, count)
    after = np.maximum(times - start, 0.0)
    return times, np.where(times < start, 90.0, shape(after))


def test_step_first_order_decay():
    tau = 40e-9
    times, phase = sampled(lambda t: 90.0 + 45.0 * np.exp(-t / tau))
    settle, overshoot = step_response(times, phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    assert settle == pytest.approx(tau * math.log(20.0), rel=0.02)
    assert overshoot == pytest.approx(0.0, abs=1e-3)

    # fully settled before the final window, so no excursion past it at all
    times, phase = sampled(lambda t: 90.0 + 45.0 * np.exp(-t / 8e-9))
    settle, overshoot = step_response(times, phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    assert settle == pytest.approx(8e-9 * math.log(20.0), rel=0.15)
    assert overshoot == 0.0


def test_step_damped_sinusoid():
    # underdamped second order from 45 deg off, zeta 0.4 and a 10 MHz natural frequency
    zeta, wn = 0.4, 2 * np.pi * 10e6
    wd = wn * math.sqrt(1 - zeta ** 2)

    def shape(t):
        decay = np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))
        return 72.0 + 45.0 * decay

    times, phase = sampled(shape, count=160)
    settle, overshoot = step_response(times, phase, 12e-9, 12e-9 + 140 * REF, 12e-9 + 156 * REF)
    assert overshoot == pytest.approx(math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2)), rel=0.03)

    # the envelope's last exit from the band, found on a fine grid of the same curve
    fine = np.arange(0.0, 600e-9, 0.01e-9)
    error = np.abs(shape(fine) - 72.0)
    exact = fine[np.flatnonzero(error > 0.05 * 45.0)[-1]]
    assert settle == pytest.approx(exact, abs=1.5e-9)


def test_step_other_sign():
    tau = 25e-9
    times, phase = sampled(lambda t: 100.0 - 45.0 * np.exp(-t / tau) - 5.0 * np.exp(-t / (2 * tau)) * np.sin(t / tau))
    falling = step_response(times, 200.0 - phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    rising = step_response(times, phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    assert rising == pytest.approx(falling)
    assert rising[0] == pytest.approx(tau * math.log(20.0), rel=0.1)

    # a rise past the final value is an overshoot, a dip before it is not
    times, phase = sampled(lambda t: 80.0 - 45.0 * np.exp(-t / tau) + 9.0 * (t > 60e-9) * np.exp(-(t - 60e-9) / tau))
    _, overshoot = step_response(times, phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    assert overshoot == pytest.approx((9.0 - 45.0 * math.exp(-60e-9 / tau)) / 45.0, rel=0.05)
    _, overshoot = step_response(times, 160.0 - phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    assert overshoot == pytest.approx((9.0 - 45.0 * math.exp(-60e-9 / tau)) / 45.0, rel=0.05)


def test_step_never_settles():
    # a sustained ringing, and a late disturbance
    times, phase = sampled(lambda t: 90.0 + 45.0 * np.cos(2 * np.pi * 7e6 * t))
    with pytest.raises(MeasureError, match="never settles"):
        step_response(times, phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    times, phase = sampled(lambda t: 90.0 + 45.0 * np.exp(-t / 20e-9) + 5.0 * (np.abs(t - 100 * REF) < REF / 2))
    with pytest.raises(MeasureError, match="never settles"):
        step_response(times, phase, 12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)


def test_step_garbled_input():
    times, phase = sampled(lambda t: 90.0 + 45.0 * np.exp(-t / 40e-9))
    window = (12e-9, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    with pytest.raises(MeasureError):
        step_response(times[:-1], phase, *window)
    with pytest.raises(MeasureError):
        step_response(times[::-1], phase, *window)
    broken = phase.copy()
    broken[20] = np.nan
    with pytest.raises(MeasureError):
        step_response(times, broken, *window)
    with pytest.raises(MeasureError):
        step_response(times, phase, 12e-9, 12e-9 + 110 * REF, 12e-9 + 94 * REF)
    with pytest.raises(MeasureError):
        step_response(times, phase, 12e-9 + 100 * REF, 12e-9 + 94 * REF, 12e-9 + 110 * REF)
    with pytest.raises(MeasureError):
        step_response(times, np.full(len(times), 90.0), *window)
    with pytest.raises(MeasureError):
        step_response(times, phase, 12e-9, 12e-9 + 300 * REF, 12e-9 + 310 * REF)
    with pytest.raises(MeasureError):
        step_response(times, phase, "soon", 12e-9 + 94 * REF, 12e-9 + 110 * REF)


def test_step_from_edges():
    # a divided clock whose lag decays from 117 to 72 deg, measured through phase_deg
    tau = 40e-9
    ref = 12e-9 + REF * np.arange(150)
    lag = 72.0 + 45.0 * np.exp(-(ref - ref[0]) / tau)
    div = ref + lag / 360.0 * REF
    times, phase = phase_deg(ref, div, 1 / REF)
    settle, overshoot = step_response(times, phase, ref[0], ref[0] + 94 * REF, ref[0] + 110 * REF)
    assert settle == pytest.approx(tau * math.log(20.0), rel=0.02)
    assert overshoot == pytest.approx(0.0, abs=1e-3)


def test_cycle_slips_counted():
    ref = 12e-9 + REF * np.arange(40)
    div = ref + 0.3 * REF
    assert cycle_slips(ref, div, 1 / REF) == 0
    assert cycle_slips(ref, np.delete(div, [10, 25]), 1 / REF) == 2
    assert cycle_slips(ref, np.delete(div, [10, 11, 12]), 1 / REF) == 3
    with pytest.raises(MeasureError):
        cycle_slips(ref, [], 1 / REF)
    with pytest.raises(MeasureError):
        cycle_slips(ref, div[::-1], 1 / REF)


# frequency step

def stepped_clock(lag, count=160, start=12e-9, step_at=4, step_pct=2.0, ratio=8):
    # reference whose period shortens by step_pct from cycle step_at on, and a divided
    # clock lagging each reference edge by lag(k) degrees of its own cycle
    periods = np.where(np.arange(count) < step_at, REF, REF / (1 + 0.01 * step_pct))
    ref = start + np.concatenate(([0.0], np.cumsum(periods)))
    div = ref[:-1] + np.array([lag(k) for k in range(count)]) / 360.0 * periods
    return ref, div


def test_cycle_frequency_known():
    edges = 3e-9 + 4e-9 * np.arange(6)
    times, frequency = cycle_frequency(edges, 8)
    assert times == pytest.approx(edges[1:])
    assert frequency == pytest.approx(np.full(5, 2e9))
    _, frequency = cycle_frequency([0.0, 4e-9, 7.92e-9], 8)
    assert frequency == pytest.approx([2e9, 8 / 3.92e-9])
    with pytest.raises(MeasureError):
        cycle_frequency([1e-9], 8)
    with pytest.raises(MeasureError):
        cycle_frequency([0.0, 4e-9, 3e-9], 8)
    with pytest.raises(MeasureError):
        cycle_frequency(edges, 0)
    with pytest.raises(MeasureError):
        cycle_frequency(["late", 4e-9], 8)


def test_cycle_phase_and_slips():
    ref, div = stepped_clock(lambda k: 80.0 + 0.5 * k, count=40)
    starts, phase, slips = cycle_phase(ref, div)
    assert slips == 0
    assert len(starts) == 39
    assert phase == pytest.approx(80.0 + 0.5 * np.arange(39))

    # a lag that runs past a whole cycle leaves one reference cycle empty
    ref, div = stepped_clock(lambda k: 300.0 + 10.0 * k, count=20)
    div = div[div < ref[-1]]
    div = div[np.concatenate(([True], np.diff(div) > 0.5 * REF))]
    _, _, slips = cycle_phase(ref, div)
    assert slips >= 1
    _, _, slips = cycle_phase(ref[:30], np.sort(np.concatenate((ref[:29] + 0.2 * REF, [ref[10] + 0.7 * REF]))))
    assert slips == 1
    with pytest.raises(MeasureError):
        cycle_phase(ref, [])
    with pytest.raises(MeasureError):
        cycle_phase(ref[::-1], div)
    with pytest.raises(MeasureError):
        cycle_phase(ref + 1e-6, div)


def test_settling_known_answer():
    # up by 40 MHz in a ramp to a 15 % overshoot at 20 ns, back to the final value at 30 ns
    times = np.arange(0.0, 200e-9, 1e-9)
    values = np.interp(times, [0.0, 5e-9, 20e-9, 30e-9], [2.0e9, 2.0e9, 2.046e9, 2.04e9])
    settle, overshoot = settling(times, values, 5e-9, 2.0e9, 2.04e9, 150e-9)
    assert settle == pytest.approx(20e-9 + 10e-9 * 4 / 6 - 5e-9, abs=1e-12)
    assert overshoot == pytest.approx(0.15)

    # the same step downwards gives the same figures
    down = settling(times, 4.0e9 - values, 5e-9, 2.0e9, 1.96e9, 150e-9)
    assert down == pytest.approx((settle, overshoot))

    # a 10 % band re-enters earlier, at 20 + 10 * 2/6 ns
    assert settling(times, values, 5e-9, 2.0e9, 2.04e9, 150e-9, band=0.1)[0] == pytest.approx(18.333e-9, abs=1e-12)

    # a dip below the final value on a rising step is not an overshoot
    values = np.interp(times, [0.0, 5e-9, 20e-9, 30e-9, 40e-9], [2.0e9, 2.0e9, 2.039e9, 2.030e9, 2.04e9])
    settle, overshoot = settling(times, values, 5e-9, 2.0e9, 2.04e9, 150e-9)
    assert overshoot == 0.0
    assert settle == pytest.approx(30e-9 + 10e-9 * 0.8 - 5e-9, abs=1e-12)


def test_settling_from_edges():
    # a first-order frequency step seen through the divided clock
    tau = 60e-9
    f_before, f_after = 2.0e9, 2.04e9
    edges = [12e-9]
    while edges[-1] < 700e-9:
        t = edges[-1]
        f = f_before if t < 40e-9 else f_after - (f_after - f_before) * math.exp(-(t - 40e-9) / tau)
        edges.append(t + 8 / f)
    times, frequency = cycle_frequency(edges, 8)
    settle, overshoot = settling(times, frequency, 40e-9, f_before, f_after, 650e-9)
    assert settle == pytest.approx(tau * math.log(20.0), abs=6e-9)
    assert overshoot == 0.0


def test_settling_never_settles():
    times = np.arange(0.0, 200e-9, 1e-9)
    ringing = 2.04e9 - 0.04e9 * np.cos(2 * np.pi * 20e6 * times)
    with pytest.raises(MeasureError, match="never settles"):
        settling(times, ringing, 5e-9, 2.0e9, 2.04e9, 150e-9)

    # inside the band only for the last 10 samples
    late = np.where(times < 140e-9, 2.0e9, 2.04e9)
    with pytest.raises(MeasureError, match="never settles"):
        settling(times, late, 5e-9, 2.0e9, 2.04e9, 150e-9)


def test_settling_garbled_input():
    times = np.arange(0.0, 200e-9, 1e-9)
    values = np.interp(times, [0.0, 5e-9, 20e-9, 30e-9], [2.0e9, 2.0e9, 2.046e9, 2.04e9])
    window = (5e-9, 2.0e9, 2.04e9, 150e-9)
    with pytest.raises(MeasureError):
        settling(times[:-1], values, *window)
    with pytest.raises(MeasureError):
        settling(times[::-1], values, *window)
    broken = values.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        settling(times, broken, *window)
    with pytest.raises(MeasureError):
        settling(times, values, 5e-9, 2.0e9, 2.0e9, 150e-9)
    with pytest.raises(MeasureError):
        settling(times, values, 5e-9, 2.0e9, 2.04e9, 250e-9)
    with pytest.raises(MeasureError):
        settling(times, values, 150e-9, 2.0e9, 2.04e9, 5e-9)
    with pytest.raises(MeasureError):
        settling(times, np.full(len(times), 2.04e9), *window)
    with pytest.raises(MeasureError):
        settling(times, values, 5e-9, "2 GHz", 2.04e9, 150e-9)


# model edge files

def test_load_edges(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("d 1.000000000000000e-09\nr 1.200000000000000e-08\nd 5.0e-09\nr 1.6e-08\n\nd 9.0e-09\n")
    ref, div = load_edges(path)
    assert ref == pytest.approx([12e-9, 16e-9])
    assert div == pytest.approx([1e-9, 5e-9, 9e-9])


@pytest.mark.parametrize("text", [
    "",
    "r 1e-9\nr 2e-9\nd 1e-9\n",
    "r 1e-9\nr 2e-9\nd 1e-9\nd x\n",
    "r 1e-9\nr 2e-9\nd 1e-9\nq 2e-9\n",
    "r 1e-9\nr 2e-9\nd 1e-9 2e-9\nd 3e-9\n",
    "r 2e-9\nr 1e-9\nd 1e-9\nd 2e-9\n",
    "r 1e-9\nr nan\nd 1e-9\nd 2e-9\n",
])
def test_load_edges_rejects(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_edges(path)
    with pytest.raises(MeasureError):
        load_edges(tmp_path / "absent.txt")
