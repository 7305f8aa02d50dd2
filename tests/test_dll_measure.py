import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from dll_measure import (cycle_delays, edge_offsets, edges, lock_index, mean_delays, period_window, ripple, spread,  # noqa: E402
                         thin, worst)
from measure import MeasureError, crossings  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
VDD = 0.7


def clock(starts_high, step=1 * PS, stop=None, edge=20 * PS):
    # piecewise-linear clock from (rise, fall) pairs
    times = [0.0]
    levels = [0.0]
    for rise, fall in starts_high:
        times += [rise, rise + edge, fall, fall + edge]
        levels += [0.0, VDD, VDD, 0.0]
    stop = stop if stop is not None else times[-1] + PERIOD
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, times, levels)


def line(cycles, rise_delay, fall_delay, inverting=True):
    # reference edges and the output of a line with the given delays
    reference = [(0.2 * NS + k * PERIOD, 2.2 * NS + k * PERIOD) for k in range(cycles)]
    t, v_in = clock(reference)
    high, low = (VDD, 0.0) if inverting else (0.0, VDD)
    out_times, out_levels = [0.0], [high]
    for rise, fall in reference:
        out_times += [rise + rise_delay, rise + rise_delay + 20 * PS, fall + fall_delay, fall + fall_delay + 20 * PS]
        out_levels += [high, low, low, high]
    v_out = np.interp(t, out_times, out_levels)
    return t, v_in, v_out


def delays_of(t, v_in, v_out):
    in_rise, in_fall = edges(t, v_in, VDD / 2)
    out_rise, out_fall = edges(t, v_out, VDD / 2)
    return in_rise, in_fall, out_rise, out_fall


# delays

def test_known_delays_and_their_mean():
    t, v_in, v_out = line(5, 950 * PS, 1030 * PS)
    starts, rise, fall = cycle_delays(*delays_of(t, v_in, v_out), PERIOD, inverting=True)
    assert len(starts) == 5
    assert np.allclose(rise, 950 * PS, atol=0.1 * PS)
    assert np.allclose(fall, 1030 * PS, atol=0.1 * PS)
    _, mean = mean_delays(*delays_of(t, v_in, v_out), PERIOD, inverting=True)
    assert np.allclose(mean, 990 * PS, atol=0.1 * PS)


def test_swapped_edges_are_kept_apart():
    t, v_in, v_out = line(3, 1030 * PS, 950 * PS)
    _, rise, fall = cycle_delays(*delays_of(t, v_in, v_out), PERIOD, inverting=True)
    assert np.allclose(rise, 1030 * PS, atol=0.1 * PS)
    assert np.allclose(fall, 950 * PS, atol=0.1 * PS)


def test_cycle_cut_by_the_end_is_left_out():
    t, v_in, v_out = line(4, 1000 * PS, 1000 * PS)
    keep = t < 3 * PERIOD + 0.2 * NS + 500 * PS
    starts, _, _ = cycle_delays(*delays_of(t[keep], v_in[keep], v_out[keep]), PERIOD, inverting=True)
    assert len(starts) == 3


def test_delay_over_a_period_fails():
    with pytest.raises(MeasureError, match="longer than"):
        cycle_delays([0.0], [2 * NS], [7 * NS], [5 * NS], PERIOD, inverting=True)


def test_missing_output_edges_fail():
    t, v_in, _ = line(3, 1000 * PS, 1000 * PS)
    in_rise, in_fall = edges(t, v_in, VDD / 2)
    with pytest.raises(MeasureError, match="no whole cycle"):
        cycle_delays(in_rise, in_fall, [], [], PERIOD, inverting=True)


def test_garbled_edges_fail():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        cycle_delays([1 * NS, 0.5 * NS], [2 * NS], [3 * NS], [2.5 * NS], PERIOD, inverting=True)
    with pytest.raises(MeasureError, match="NaN"):
        cycle_delays([np.nan], [2 * NS], [3 * NS], [2.5 * NS], PERIOD, inverting=True)


def test_line_of_even_inversions():
    t, v_in, v_out = line(4, 980 * PS, 1040 * PS, inverting=False)
    starts, rise, fall = cycle_delays(*delays_of(t, v_in, v_out), PERIOD)
    assert len(starts) == 4
    assert np.allclose(rise, 980 * PS, atol=0.1 * PS)
    assert np.allclose(fall, 1040 * PS, atol=0.1 * PS)
    _, mean = mean_delays(*delays_of(t, v_in, v_out), PERIOD)
    assert np.allclose(mean, 1010 * PS, atol=0.1 * PS)


def test_inverting_output_read_as_even_gives_other_delays():
    # read with the wrong sense the rising input finds the output's next rise, half a period on
    t, v_in, v_out = line(4, 1000 * PS, 1000 * PS)
    _, rise, _ = cycle_delays(*delays_of(t, v_in, v_out), PERIOD)
    assert np.allclose(rise, 3000 * PS, atol=0.1 * PS)


# offset of two clocks

def test_edge_offsets_keep_their_sign():
    reference = np.arange(5) * PERIOD + 1 * NS
    assert np.allclose(edge_offsets(reference, reference[1:4] + 3 * PS, PERIOD), 3 * PS)
    assert np.allclose(edge_offsets(reference, reference[1:4] - 7 * PS, PERIOD), -7 * PS)


def test_edge_offsets_take_the_nearest_edge():
    reference = np.arange(5) * PERIOD + 1 * NS
    assert np.allclose(edge_offsets(reference, [reference[2] - 0.9 * NS, reference[2] + 0.9 * NS], PERIOD),
                       [-0.9 * NS, 0.9 * NS])


def test_edge_offsets_fail_far_off_or_garbled():
    reference = np.arange(5) * PERIOD + 1 * NS
    with pytest.raises(MeasureError, match="quarter"):
        edge_offsets(reference, [reference[1] + 1.5 * NS], PERIOD)
    with pytest.raises(MeasureError, match="no edges"):
        edge_offsets(reference, [], PERIOD)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        edge_offsets(reference[::-1], [1 * NS], PERIOD)


# lock point

def test_lock_index_of_a_settling_error():
    errors = np.array([300, 120, 40, 12, -9, 8, 11, -6, 3, 2, -1]) * PS
    assert lock_index(errors, 10 * PS) == 7


def test_lock_index_when_always_inside():
    assert lock_index(np.array([1, -2, 3]) * PS, 10 * PS) == 0


def test_no_lock_when_the_last_cycle_is_outside():
    assert lock_index(np.array([5, 3, 40]) * PS, 10 * PS) is None


def test_lock_index_rejects_garbled_input():
    with pytest.raises(MeasureError):
        lock_index([], 10 * PS)
    with pytest.raises(MeasureError):
        lock_index([1 * PS, np.nan], 10 * PS)
    with pytest.raises(MeasureError):
        lock_index([1 * PS], 0.0)


def test_worst_keeps_the_sign_in_either_order():
    assert worst([3.0, -7.0, 5.0]) == -7.0
    assert worst([-3.0, 7.0, -5.0]) == 7.0
    with pytest.raises(MeasureError):
        worst([])


# mismatch

def test_spread_of_known_samples():
    values = [1.0, 3.0, 5.0, 7.0]
    mean, sigma, bound = spread(values)
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(np.std(values, ddof=1))
    assert bound == pytest.approx(4.0 + 3 * sigma)


def test_spread_picks_the_larger_side_in_either_sign():
    mean, sigma, bound = spread([-1.0, -3.0, -5.0, -7.0])
    assert bound == pytest.approx(4.0 + 3 * sigma)
    assert spread([2.0, -2.0])[2] == pytest.approx(3 * np.std([2.0, -2.0], ddof=1))


def test_spread_rejects_too_few_or_bad_samples():
    with pytest.raises(MeasureError):
        spread([1.0])
    with pytest.raises(MeasureError):
        spread([1.0, np.inf])


# ripple

def test_ripple_of_a_triangle():
    t = np.arange(0, 20 * NS, 5 * PS)
    v = 0.3 + 0.002 * np.abs(((t / (2 * NS)) % 1) - 0.5)
    assert ripple(t, v, 4 * NS, 20 * NS - 5 * PS) == pytest.approx(1e-3, rel=1e-3)
    assert ripple(t, 2 * v, 4 * NS, 20 * NS - 5 * PS) == pytest.approx(1.2 + 2e-3 - 1.2, rel=1e-3)


def test_ripple_window_outside_the_run_fails():
    t = np.arange(0, 10 * NS, 5 * PS)
    with pytest.raises(MeasureError, match="not inside"):
        ripple(t, np.zeros_like(t), 5 * NS, 12 * NS)
    with pytest.raises(MeasureError):
        ripple(t, np.zeros(3), 1 * NS, 2 * NS)


# replayed period

def test_period_window_starts_at_zero_and_closes_on_its_start():
    t = np.arange(0, 12 * NS, 3 * PS)
    v = np.interp(t, [0, 5 * NS, 5.02 * NS, 7 * NS, 7.02 * NS], [0, 0, VDD, VDD, 0])
    times, values = period_window(t, v, 4.5 * NS, PERIOD)
    assert times[0] == 0 and times[-1] == pytest.approx(PERIOD)
    assert values[0] == values[-1] == pytest.approx(0.0)
    assert crossings(times, values, VDD / 2, "rise")[0] == pytest.approx(0.51 * NS, abs=0.01 * PS)
    assert crossings(times, values, VDD / 2, "fall")[0] == pytest.approx(2.51 * NS, abs=0.01 * PS)


def test_period_window_must_lie_inside_the_data():
    t = np.arange(0, 6 * NS, 3 * PS)
    with pytest.raises(MeasureError, match="inside the data"):
        period_window(t, np.zeros_like(t), 4 * NS, PERIOD)
    with pytest.raises(MeasureError, match="period must be positive"):
        period_window(t, np.zeros_like(t), 1 * NS, -PERIOD)


def test_thin_keeps_exactly_the_corners_of_a_trapezoid():
    t = np.arange(0, 4 * NS, 1 * PS)
    v = np.interp(t, [0, 1 * NS, 1.02 * NS, 3 * NS, 3.01 * NS], [0, 0, VDD, VDD, 0])
    times, values = thin(t, v, 0.5e-3)
    assert np.allclose(times, [0, 1 * NS, 1.02 * NS, 3 * NS, 3.01 * NS, t[-1]], atol=0.01 * PS)
    assert np.allclose(values, [0, 0, VDD, VDD, 0, 0], atol=1e-9)


def test_thin_stays_within_its_tolerance_on_a_curve():
    t = np.linspace(0, PERIOD, 4001)
    v = 0.5 * VDD * (1 + np.sin(2 * np.pi * t / PERIOD))
    times, values = thin(t, v, 1e-3)
    assert 10 < len(times) < 200
    assert np.max(np.abs(np.interp(t, times, values) - v)) <= 1e-3 + 1e-12
    assert np.max(np.abs(np.interp(t, times, values) - v)) > 0.5e-3


def test_thin_refuses_garbled_input():
    t = np.arange(0, 1 * NS, 1 * PS)
    with pytest.raises(MeasureError, match="strictly increasing"):
        thin(t[::-1], np.zeros_like(t), 1e-3)
    with pytest.raises(MeasureError, match="NaN"):
        thin(t, np.full_like(t, np.nan), 1e-3)
    with pytest.raises(MeasureError, match="tolerance must be positive"):
        thin(t, np.zeros_like(t), 0)
