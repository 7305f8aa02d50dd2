import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dll  # noqa: E402
from dll import BenchError  # noqa: E402
from measure import crossings  # noqa: E402

PS = 1e-12
NS = 1e-9
T = dll.PERIOD
VDD = 0.7
ROOT = Path(__file__).resolve().parents[1]


def square(t, first_rise, high=None):
    # a clock of the reference period with 10 ps edges, rising at first_rise + k T
    high = T / 2 if high is None else high
    phase = np.mod(t - first_rise, T)
    rising = np.clip(phase / (10 * PS), 0, 1)
    falling = np.clip((phase - high) / (10 * PS), 0, 1)
    wave = VDD * (rising - falling)
    return np.where(t < first_rise, 0.0, wave)


def delayed(t, first_rise, rise_delay, fall_delay):
    # the same clock through a line of even inversions with separate edge delays
    return square(t, first_rise + rise_delay, T / 2 + fall_delay - rise_delay)


# timing run

def test_divided_edges_take_the_last_rising_edges():
    t = np.arange(0, 16 * NS, 1 * PS)
    found = dll.divided_edges(t, square(t, 0.7 * NS), square(t, 1.7 * NS), VDD / 2)
    assert found["div_i"] == pytest.approx(12.705 * NS, abs=1 * PS)
    assert found["div_q"] == pytest.approx(13.705 * NS, abs=1 * PS)


def test_divided_edges_fail_without_the_reference_period():
    t = np.arange(0, 16 * NS, 1 * PS)
    fast = VDD * (np.mod(t, 2 * NS) < 1 * NS)
    with pytest.raises(BenchError, match="not the reference period"):
        dll.divided_edges(t, fast, square(t, 1.7 * NS), VDD / 2)
    with pytest.raises(BenchError, match="rises 0 times"):
        dll.divided_edges(t, np.zeros_like(t), square(t, 1.7 * NS), VDD / 2)


def replayed(source, delay, t):
    # the source that replay_sources writes: the period from td on, repeated, and before td the
    # first value
    times, values = source
    phase = np.mod(t - delay, T)
    return np.where(t < delay, values[0], np.interp(phase, times, values))


def recorded(stop=20 * NS):
    t = np.arange(0, stop, 1 * PS)
    return t, square(t, 0.7 * NS), square(t, 1.7 * NS)


def test_recorded_period_replays_the_edges_in_phase():
    t, div_i, div_q = recorded()
    replay = dll.recorded_period(t, div_i, div_q, VDD / 2)
    # div_q falls at 3.7 ns + k T, and the last whole period before 20 ns opens T/8 after one
    assert replay["start"] == pytest.approx(11.705 * NS + T / 8, abs=0.01 * PS)
    assert replay["delay"] == pytest.approx(0.205 * NS, abs=0.01 * PS)
    later = np.arange(40 * NS, 48 * NS, 1 * PS)
    for name, first in (("div_i", 0.7 * NS), ("div_q", 1.7 * NS)):
        wave = replayed(replay[name], replay["delay"], later)
        assert np.allclose(crossings(later, wave, VDD / 2, "rise"), first + 5 * PS + np.arange(10, 12) * T, atol=0.01 * PS)
        assert np.allclose(crossings(later, wave, VDD / 2, "fall"), first + T / 2 + 5 * PS + np.arange(10, 12) * T,
                           atol=0.01 * PS)
        assert len(replay[name][0]) < 20


def test_recorded_period_needs_settled_clocks():
    t, div_i, div_q = recorded()
    late = t > 10 * NS
    div_i = np.where(late, square(t, 0.7 * NS + 2 * PS), div_i)
    with pytest.raises(BenchError, match="not yet the reference period"):
        dll.recorded_period(t, div_i, div_q, VDD / 2)


def test_recorded_period_needs_a_whole_period():
    t, div_i, div_q = recorded(stop=4 * NS)
    with pytest.raises(BenchError, match="no whole period"):
        dll.recorded_period(t, div_i, div_q, VDD / 2)
    t, div_i, div_q = recorded()
    with pytest.raises(BenchError, match="0 rising edges"):
        dll.recorded_period(t, np.zeros_like(t), div_q, VDD / 2)


def test_replay_sources_repeat_from_the_recorded_phase():
    times = np.array([0.0, 1 * NS, 1.02 * NS, T])
    values = np.array([0.0, 0.0, VDD, 0.0])
    text = dll.replay_sources({"div_i": (times, values), "div_q": (times, values), "delay": 0.625 * NS})
    lines = text.splitlines()
    assert lines[0].startswith("Vdiv_i div_i 0 pwl(0.0000p 0 1000.0000p 0 1020.0000p 0.7 4000.0000p 0)")
    assert lines[1].startswith("Vdiv_q div_q 0 pwl(")
    assert all(line.endswith(" r=0 td=625.0000p") for line in lines)


def test_release_plan_sits_either_side_of_a_div_q_edge():
    releases, ref_start = dll.release_plan({"div_i": 12.7 * NS, "div_q": 13.7 * NS})
    edge = 21.7 * NS
    assert releases["before"] == pytest.approx(edge - dll.RELEASE_GAP)
    assert releases["after"] == pytest.approx(edge + dll.RELEASE_GAP)
    assert ref_start == pytest.approx(0.7 * NS + T / 8)


def test_release_plan_rejects_a_wide_gap():
    with pytest.raises(BenchError, match="not small"):
        dll.release_plan({"div_i": 12.7 * NS, "div_q": 13.7 * NS}, gap=1 * NS)


# figures of one pair

def columns(case, line_rise, line_fall, ruler_rise, ruler_fall, stop=60 * T, buffer_i=20 * PS, buffer_q=20 * PS):
    t = np.arange(0, stop, 2 * PS)
    ruler_wave, line_wave, control, floor, supply = dll.probes(case)
    div_ib, div_qb = dll.buffered(case)
    return {
        "time": t,
        "v(ref)": square(t, 0.2 * NS + T / 8),
        "v(div_i)": square(t, 0.2 * NS),
        "v(div_q)": square(t, 0.2 * NS + T / 4),
        div_ib: square(t, 0.2 * NS + buffer_i),
        div_qb: square(t, 0.2 * NS + T / 4 + buffer_q),
        line_wave: delayed(t, 0.2 * NS + T / 8, line_rise, line_fall),
        ruler_wave: delayed(t, 0.2 * NS + buffer_i, ruler_rise, ruler_fall),
        control: np.full_like(t, 0.3),
        floor: np.full_like(t, 0.27),
        supply: np.full_like(t, -20e-6),
    }


def test_figures_of_a_locked_pair():
    wave = columns("before", 1006 * PS, 998 * PS, 1004 * PS, 1000 * PS)
    found = dll.release_figures(wave, "before", 4 * NS, VDD)
    assert found["delay_err_ps"] == pytest.approx(2.0, abs=0.1)
    assert found["delay_ps"] == pytest.approx(1002.0, abs=0.1)
    assert found["pfd_offset_ps"] == pytest.approx(2.0, abs=0.1)
    assert found["lines_diff_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["quarter_ps"] == pytest.approx(1000.0, abs=0.1)
    assert found["power_uw"] == pytest.approx(14.0, rel=1e-3)
    assert found["lock_ns"] is not None and found["lock_ns"] < 5


def test_an_early_ruler_gives_a_negative_offset():
    wave = columns("after", 990 * PS, 990 * PS, 985 * PS, 991 * PS)
    found = dll.release_figures(wave, "after", 4 * NS, VDD)
    assert found["pfd_offset_ps"] == pytest.approx(-12.0, abs=0.1)
    assert found["lines_diff_ps"] == pytest.approx(2.0, abs=0.1)
    assert found["delay_err_ps"] == pytest.approx(10.0, abs=0.1)


def test_a_slow_div_q_buffer_counts_against_the_ruler():
    wave = columns("before", 1003 * PS, 1003 * PS, 1003 * PS, 1003 * PS, buffer_i=18 * PS, buffer_q=21 * PS)
    found = dll.release_figures(wave, "before", 4 * NS, VDD)
    assert found["buffers_diff_ps"] == pytest.approx(3.0, abs=0.1)
    assert found["ruler_ps"] == pytest.approx(1003.0, abs=0.1)
    assert found["pfd_offset_ps"] == pytest.approx(0.0, abs=0.1)


def test_a_line_off_the_quarter_has_no_lock():
    wave = columns("before", 1030 * PS, 1030 * PS, 1030 * PS, 1030 * PS)
    found = dll.release_figures(wave, "before", 4 * NS, VDD)
    assert found["lock_ns"] is None and "outside 10 ps" in found["why"]
    assert found["delay_err_ps"] == pytest.approx(30.0, abs=0.1)


def test_figures_need_a_missing_wave():
    wave = columns("before", 1000 * PS, 1000 * PS, 1000 * PS, 1000 * PS)
    del wave["v(xbefore.ruler)"]
    with pytest.raises(KeyError):
        dll.release_figures(wave, "before", 4 * NS, VDD)


def test_figures_need_cycles_after_the_release():
    wave = columns("before", 1000 * PS, 1000 * PS, 1000 * PS, 1000 * PS, stop=20 * T)
    with pytest.raises(BenchError, match="whole cycles after the release"):
        dll.release_figures(wave, "before", 4 * NS, VDD)


# the two releases

def figures(delay_err, offset, lock):
    return {"delay_err_ps": delay_err, "pfd_offset_ps": offset, "lines_diff_ps": 0.5, "ripple_mv": 1.0,
            "buffers_diff_ps": 0.2, "power_uw": 20.0, "reset_delay_ps": 300.0, "delay_ps": 1000.0, "ruler_ps": 1000.0, "quarter_ps": 1000.0,
            "vctl_v": 0.3, "vfloor_v": 0.27, "lock_ns": lock, "why": "still settling"}


@pytest.mark.parametrize("first, second", [("before", "after"), ("after", "before")])
def test_combined_takes_the_worse_release_in_either_order(first, second):
    found = dll.combined({first: figures(2.0, -1.5, 80.0), second: figures(6.0, 3.0, 120.0)})
    assert found["delay_err_ps"] == 6.0
    assert found["pfd_offset_ps"] == 3.0
    assert found["lock_ns"] == 120.0


def test_combined_has_no_lock_when_one_release_fails():
    found = dll.combined({"before": figures(2.0, 1.0, 80.0), "after": figures(30.0, 1.0, None)})
    assert found["lock_ns"] is None and "released after" in found["why"]


# planted fault

def test_pump_fault_swaps_up_and_down(tmp_path):
    copy = tmp_path / "circuits"
    copy.mkdir()
    (copy / "dll_pump.sp").write_text((ROOT / "circuits" / "dll_pump.sp").read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "dll_pump_swapped.patch")],
                   cwd=tmp_path, check=True)
    ports = (copy / "dll_pump.sp").read_text().splitlines()[1].split()[2:]
    assert ports[4:8] == ["dn1", "dn1b", "up1", "up1b"]
    assert ports[8:12] == ["dn2", "dn2b", "up2", "up2b"]
