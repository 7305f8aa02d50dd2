import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
import osc  # noqa: E402
from osc import least_overlap_pct, measure, predict  # noqa: E402

VDD = 0.7
TRIP = 0.34
PS = 1e-12


def oscillator_table(period, share, cycles=12, step=PS, current=300e-6, bump=False):
    # q high while ra charges; each ramp starts 20 ps after its latch edge and reaches TRIP after share of a half period.
    # The supply delivers the given mean current, drawn as a triangle pulse at each edge of q on top of a floor.
    half = period / 2
    t = np.arange(0.0, cycles * period, step)
    phase = np.mod(t, period)
    q = np.interp(phase, [0, 10 * PS, half, half + 10 * PS, period], [0, VDD, VDD, 0, 0])
    slope = TRIP / (share * half)

    def ramp(offset):
        local = np.mod(t - offset, period)
        rising = np.clip(local - 20 * PS, 0, None) * slope
        if bump:
            # the reset dips below the trip point and rises through it once more
            reset = np.interp(local - half, [0, 3 * PS, 6 * PS, 12 * PS], [half * slope, TRIP - 0.01, TRIP + 0.01, 0])
        else:
            reset = np.clip(half * slope * (1 - (local - half) / (5 * PS)), 0, None)
        return np.where(local < half, rising, reset)

    pulse = np.interp(np.mod(t, half), [0, 10 * PS, 20 * PS, half], [0, 1, 0, 0])
    supply = -current * (0.5 + 0.5 * pulse / (10 * PS / half))
    return np.column_stack([t, q, ramp(0.0), ramp(half), supply])


def test_frequency_and_ramp_share_of_a_known_oscillator():
    frequency, share, current = measure(oscillator_table(500 * PS, 0.70), VDD, TRIP)
    assert frequency == pytest.approx(2.0e9, rel=1e-4)
    assert share == pytest.approx(0.70, abs=0.01)
    assert current == pytest.approx(300e-6, rel=0.01)


def test_ramp_share_follows_the_ramp_not_the_period():
    frequency, share, current = measure(oscillator_table(400 * PS, 0.55, current=120e-6), VDD, TRIP)
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert share == pytest.approx(0.55, abs=0.01)
    assert current == pytest.approx(120e-6, rel=0.01)


def test_supply_current_of_the_wrong_sign_fails():
    table = oscillator_table(500 * PS, 0.70)
    table[:, 4] = -table[:, 4]
    with pytest.raises(MeasureError):
        measure(table, VDD, TRIP)


def test_table_without_the_supply_column_fails():
    with pytest.raises(MeasureError):
        measure(oscillator_table(500 * PS, 0.70)[:, :4], VDD, TRIP)


def test_second_crossing_during_the_reset_is_no_trip():
    frequency, share, current = measure(oscillator_table(500 * PS, 0.70, bump=True), VDD, TRIP)
    assert frequency == pytest.approx(2.0e9, rel=1e-4)
    assert share == pytest.approx(0.70, abs=0.01)


def test_short_record_gives_no_figure():
    assert measure(oscillator_table(500 * PS, 0.7, cycles=3), VDD, TRIP) is None


def test_least_overlap_takes_the_smaller_span():
    bands = {0: [3.0, 3.3, 3.6], 1: [2.7, 3.0, 3.3], 2: [2.6, 2.8, 3.0]}
    # pair 0-1: 0.3 over 0.6; pair 1-2: 0.3 over the lower band's 0.4
    assert least_overlap_pct(bands) == pytest.approx(50.0)


def test_least_overlap_finds_the_worst_pair_in_either_place():
    # worst_first: pairs at 0.1/0.3 and 0.2/0.3; worst_last: pairs at 0.3/0.6 and 0.1/0.6
    worst_first = {0: [3.0, 3.3, 3.6], 1: [2.8, 2.95, 3.1], 2: [2.5, 2.75, 3.0]}
    worst_last = {0: [3.0, 3.3, 3.6], 1: [2.7, 3.0, 3.3], 2: [2.2, 2.5, 2.8]}
    assert least_overlap_pct(worst_first) == pytest.approx(100 * 0.1 / 0.3)
    assert least_overlap_pct(worst_last) == pytest.approx(100 * 0.1 / 0.6)


def test_gap_between_bands_is_negative():
    assert least_overlap_pct({0: [3.0, 3.3, 3.6], 1: [2.4, 2.6, 2.8]}) == pytest.approx(-100 * 0.2 / 0.4)


@pytest.mark.parametrize("bands", [{0: [3.0, 3.3, 3.6]}, {0: [3.0, 3.3, 3.6], 1: [2.7, 2.7, 2.7]}])
def test_overlap_rejects_a_single_or_flat_band(bands):
    with pytest.raises(ValueError):
        least_overlap_pct(bands)


def test_prediction_follows_the_ratio_of_the_last_two_bands():
    assert predict([4.0, 3.6]) == pytest.approx(3.24)
    assert predict([4.48]) == pytest.approx(4.0)
    assert predict([]) is None


def test_oscillator_deck_holds_the_control_lines_apart_from_the_supply():
    tied = osc.oscillator_deck("h.spice", "n.spice", "p.sp", 0.665, 3, 0.33, 3.0, 2.0)
    held = osc.oscillator_deck("h.spice", "n.spice", "p.sp", 0.665, 3, 0.33, 3.0, 2.0, logic=0.7)
    assert "vt3 t3 0 0.665" in tied and "vt4 t4 0 0" in tied and "ven en 0 {vdd}" in tied
    assert "vt3 t3 0 0.7" in held and "vt4 t4 0 0" in held
    assert "ven en 0 0.7" in held and "vs0 s0 0 0.7" in held
    assert "vdd vdd 0 {vdd}" in held and "vaux aux 0 {vdd}" in held
