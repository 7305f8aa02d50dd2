import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
import loop_length  # noqa: E402

T = loop.REF_PERIOD
RELEASE_NS = 12.0
VDD = 0.7


def edges(tau, lock_deg=90.0, count=130):
    # reference edges from the release, and a divided clock whose lag rings down from 45 deg
    # to the lock phase with an overshoot of 6.7 % at any tau
    ref = RELEASE_NS * 1e-9 + 0.02e-9 + T * np.arange(count)
    x = (ref - ref[0]) / tau
    lag = lock_deg + 45.0 * np.exp(-x) * np.cos(x)
    return ref, ref + lag / 360.0 * T


def square(t, rises, width):
    # logic level high for width after each rise
    index = np.searchsorted(rises, t, side="right") - 1
    high = (index >= 0) & (t - rises[np.maximum(index, 0)] < width)
    return np.where(high, VDD, 0.0)


def record(tau, spur_index=0.02):
    ref, divided = edges(tau)
    t = np.arange(0.0, ref[-1] - 0.5 * T, 0.5e-12)
    carrier = 2 * math.pi * loop.F_TARGET * t + spur_index * np.sin(2 * math.pi * loop.F_REF * t)
    return {
        "time": t,
        "v(ref_core)": square(t, ref, T / 2),
        "v(clk_div_core)": square(t, divided, T / 2),
        "v(clk_out_core)": VDD / 2 * (1 + np.sin(carrier)),
        "i(vcore)": np.full(len(t), -1e-3),
    }


def test_release_from_the_deck_stop():
    stop = RELEASE_NS + (loop.WINDOW_START_CYCLES + loop.WINDOW_CYCLES) * 4.0 + 1.0
    assert loop_length.release_ns(f"title\n.tran 2.5p {stop:.4f}n 0 2.5p uic\n") == pytest.approx(RELEASE_NS)
    longer = stop + 8 * 4.0
    assert loop_length.release_ns(f"title\n.tran 2.5p {longer:.4f}n 0 2.5p uic\n",
                                  loop.SETTLE_CYCLES + 8) == pytest.approx(RELEASE_NS)
    with pytest.raises(loop_length.LengthError, match="no .tran"):
        loop_length.release_ns("title\n.op\n")


def test_figures_of_a_known_step():
    columns = record(30e-9)
    model = edges(36e-9)
    found = loop_length.figures(columns, RELEASE_NS, model, 110, VDD)
    assert found["phase_settle_ns_schematic"] == pytest.approx(30 * 2.9, abs=8.0)
    assert found["phase_settle_err_pct"] == pytest.approx(20.0, abs=6.0)
    assert found["phase_overshoot_err_pct"] == pytest.approx(0.0, abs=2.0)
    assert found["lock_drift_deg"] <= 0.05  # one 0.5 ps sample of the record
    assert found["spur_250_dbc"] == pytest.approx(20 * math.log10(0.01), abs=0.5)
    assert found["power_mw"] == pytest.approx(0.7, rel=1e-6)

    # an earlier window still sees the settled step, a much earlier one the ringing, and a
    # later one runs past the record
    short = loop_length.figures(columns, RELEASE_NS, model, 90, VDD)
    assert short["deck_ns"] == pytest.approx(found["deck_ns"] - 20 * 4.0)
    assert loop_length.within(found, short) == []
    early = loop_length.figures(columns, RELEASE_NS, model, 50, VDD)
    assert loop_length.within(found, early) == ["lock_drift_deg", "phase_settle_err_pct", "phase_overshoot_err_pct"]
    with pytest.raises(loop_length.LengthError, match="past the record"):
        loop_length.figures(columns, RELEASE_NS, model, 130, VDD)


def test_within_names_the_moved_figures_in_both_orders():
    full = {name: 1.0 for name in loop_length.TOLERANCES}
    short = dict(full, lock_drift_deg=1.06, spur_500_dbc=-1.0)
    assert loop_length.within(full, short) == ["lock_drift_deg", "spur_500_dbc"]
    assert loop_length.within(short, full) == ["lock_drift_deg", "spur_500_dbc"]
    assert loop_length.within(full, dict(full, power_mw=1.004)) == []
    assert loop_length.within(full, dict(full, power_mw=1.006)) == ["power_mw"]


def test_a_slipping_run_has_no_figures():
    columns = record(30e-9)
    ref, divided = edges(36e-9)
    with pytest.raises(loop_length.LengthError, match="slipped"):
        loop_length.figures(columns, RELEASE_NS, (ref, np.delete(divided, 40)), 90, VDD)


def test_missing_record_fails(tmp_path):
    (tmp_path / "phase_step").mkdir()
    with pytest.raises(loop_length.LengthError, match="cannot read"):
        loop_length.main([str(tmp_path), "--vdd", "0.7", "--settle", "90"])


def test_start_check_against_the_held_run():
    columns = record(30e-9)
    t = columns["time"]
    early = np.arange(0.7e-9, RELEASE_NS * 1e-9, T)
    rises = np.concatenate((early, edges(30e-9)[1]))
    columns["v(clk_div_core)"] = square(t, rises, T / 2)
    held = {"time": t, "v(clk_div_core)": square(t, np.concatenate((early + 3e-12, rises[len(early):])), T / 2)}
    moved, phase = loop_length.start_check(columns, held, RELEASE_NS, VDD)
    assert moved == pytest.approx(3.0, abs=0.6)
    assert phase == pytest.approx(135.0, abs=0.1)
    with pytest.raises(loop_length.LengthError, match="divided edges before the release"):
        loop_length.start_check(columns, held, 0.5, VDD)
