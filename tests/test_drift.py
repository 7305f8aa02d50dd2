import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import drift  # noqa: E402
from corner import end_header  # noqa: E402
from drift import BenchError, landing, least, pushing, search_bands, value_at, window_margin, worse  # noqa: E402

VDD = 0.7
POINTS = [0.21, 0.35, 0.49]


def test_landing_on_a_straight_band():
    # f = 1.4 GHz + 2 GHz/V v
    frequencies = [1.4e9 + 2e9 * v for v in POINTS]
    for vc in (0.21, 0.26, 0.35, 0.44, 0.49):
        assert landing(POINTS, frequencies, 1.4e9 + 2e9 * vc) == pytest.approx(vc, abs=1e-9)


def test_landing_on_a_bent_band_with_added_points():
    # f = 2 GHz * (1 + 0.9 (v - 0.35) - 0.4 (v - 0.35)^2) on seven points, read between them
    points = [0.07, 0.14, 0.21, 0.35, 0.49, 0.56, 0.63]

    def frequency(v):
        return 2e9 * (1 + 0.9 * (v - 0.35) - 0.4 * (v - 0.35) ** 2)

    for vc in (0.09, 0.18, 0.30, 0.42, 0.60):
        assert landing(points, [frequency(v) for v in points], frequency(vc)) == pytest.approx(vc, abs=5e-4)


def test_landing_outside_the_row_fails():
    frequencies = [1.8e9, 2.0e9, 2.2e9]
    for target in (1.7e9, 2.3e9):
        with pytest.raises(BenchError, match="outside"):
            landing(POINTS, frequencies, target)


def test_landing_rejects_a_garbled_row():
    for points, frequencies in (
        ([0.21, 0.49, 0.35], [1.8e9, 2.0e9, 2.2e9]),
        (POINTS, [1.8e9, math.nan, 2.2e9]),
        (POINTS, [1.8e9, 2.0e9]),
        (POINTS, [2.2e9, 2.0e9, 1.8e9]),
        ([0.35], [2.0e9]),
    ):
        with pytest.raises(BenchError):
            landing(points, frequencies, 2.1e9)


def test_margin_from_a_known_table_and_thresholds():
    # the band moves to 1.95 GHz at 0.5 VDD, so 2.0 GHz needs vc 0.025 V higher at 2 GHz/V
    frequencies = [1.95e9 + 2e9 * (v - 0.35) for v in POINTS]
    vc = landing(POINTS, frequencies, 2.0e9)
    assert vc == pytest.approx(0.375, abs=1e-9)
    assert window_margin(vc, 0.175, 0.525, VDD) == pytest.approx(0.15 / VDD, abs=1e-9)
    assert window_margin(0.56, 0.175, 0.525, VDD) == pytest.approx(-0.05, abs=1e-9)
    assert window_margin(0.15, 0.175, 0.525, VDD) == pytest.approx(-0.025 / VDD, abs=1e-9)


def test_margin_rejects_garbled_thresholds():
    for args in ((0.35, 0.525, 0.175, VDD), (0.35, 0.175, 0.525, 0.0), (math.nan, 0.175, 0.525, VDD)):
        with pytest.raises(BenchError):
            window_margin(*args)


def test_least_margin_in_both_orders():
    cases = {("cold_low", "hot_high", 6): 0.04, ("hot_high", "cold_low", 8): -0.12, ("cold_high", "hot_low", 10): 0.02}
    for order in (list(cases.items()), list(reversed(cases.items()))):
        assert least(dict(order)) == (-0.12, ("hot_high", "cold_low", 8))
    with pytest.raises(BenchError):
        least({})
    with pytest.raises(BenchError):
        least({"a": 0.1, "b": math.nan})


def test_pushing_ratio_and_its_sign():
    # df/dVDD = 0.5 GHz/V, df/dvc = 2 GHz/V
    vdd_step, vc_step = 0.007, 0.005
    by_vdd, by_vc, ratio = pushing(2e9 - 0.5e9 * vdd_step, 2e9 + 0.5e9 * vdd_step, vdd_step,
                                   2e9 - 2e9 * vc_step, 2e9 + 2e9 * vc_step, vc_step)
    assert by_vdd == pytest.approx(0.5e9, rel=1e-9)
    assert by_vc == pytest.approx(2e9, rel=1e-9)
    assert ratio == pytest.approx(0.25, rel=1e-9)
    _, _, falling = pushing(2e9 + 0.5e9 * vdd_step, 2e9 - 0.5e9 * vdd_step, vdd_step,
                            2e9 - 2e9 * vc_step, 2e9 + 2e9 * vc_step, vc_step)
    assert falling == pytest.approx(-0.25, rel=1e-9)


def test_worse_pushing_keeps_its_sign_in_both_orders():
    for cases, expected in (({"tied": 0.0364, "held": 0.2113}, (0.2113, "held")),
                            ({"tied": -0.0891, "held": 0.0412}, (-0.0891, "tied")),
                            ({"tied": 0.1026, "held": -0.2600}, (-0.2600, "held")),
                            ({"tied": -0.1200, "held": -0.0300}, (-0.1200, "tied"))):
        for order in (list(cases.items()), list(reversed(cases.items()))):
            assert worse(dict(order)) == expected


def test_worse_pushing_rejects_a_missing_or_garbled_case():
    with pytest.raises(BenchError):
        worse({})
    for value in (math.nan, math.inf):
        with pytest.raises(BenchError):
            worse({"tied": 0.05, "held": value})


def test_supply_pushing_holds_the_lines_in_the_held_case(monkeypatch, tmp_path):
    # tied 0.1 GHz/V, held 0.5 GHz/V, vc 2 GHz/V around 2.0 GHz at 0.35 V
    calls = []

    class Supply:
        def __init__(self, base, name, temp, vdd):
            self.vdd, self.header, self.netlist, self.parent = vdd, "h", "n", "p"

        def folder(self, name):
            return tmp_path

    def frequency_at(setup, trip, band, vc, expected_ghz, name, logic=None):
        calls.append((name, round(setup.vdd, 6), logic))
        slope = 0.5e9 if logic is not None else 0.1e9
        return 2e9 + slope * (setup.vdd - 0.7) + 2e9 * (vc - 0.35)

    monkeypatch.setattr(drift, "EndSetup", Supply)
    monkeypatch.setattr(drift, "frequency_at", frequency_at)
    monkeypatch.setattr(drift.osc, "trip_point", lambda *args: 0.35)
    base = type("Base", (), {"vdd": 0.7})()
    table = type("Table", (), {"f": {8: {0.5: 2e9}}, "setup": base, "trip": 0.35})()
    cases = drift.supply_pushing(base, 25.0, table, 8, 0.35)
    assert cases["tied"] == pytest.approx((0.1e9, 2e9, 0.05), rel=1e-6)
    assert cases["held"] == pytest.approx((0.5e9, 2e9, 0.25), rel=1e-6)
    assert sorted(logic for name, _, logic in calls if "held" in name) == [0.7, 0.7]
    assert all(logic is None for name, _, logic in calls if "held" not in name)


def test_pushing_rejects_garbled_runs():
    for args in ((2e9, 2.01e9, 0.007, 2.01e9, 2e9, 0.005), (2e9, 2.01e9, 0.007, 2e9, 2e9, 0.005),
                 (2e9, math.nan, 0.007, 2e9, 2.02e9, 0.005), (2e9, 2.01e9, 0.0, 2e9, 2.02e9, 0.005)):
        with pytest.raises(BenchError):
            pushing(*args)


def test_end_header_sets_supply_and_temperature():
    header = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.70\n.param res_scale=1.0\n"
    text = end_header(header, -40.0, 0.665)
    assert ".param vdd=0.665\n" in text and ".param vdd=0.70" not in text
    assert text.rstrip().splitlines()[-1] == ".temp -40"
    assert ".param res_scale=1.0" in text
    for garbled in (header.replace(".param vdd=0.70\n", ""), header + ".param vdd=0.8\n"):
        with pytest.raises(BenchError, match="vdd"):
            end_header(garbled, 125.0, 0.735)
    with pytest.raises(BenchError):
        end_header(header, math.nan, 0.735)


def test_search_bands_need_the_lock_band():
    assert search_bands({"band": 6, "trial_bands": [8, 4, 6, 7, 6]}, "N = 10") == [4, 6, 7, 8]
    with pytest.raises(BenchError, match="no trial bands"):
        search_bands({"band": 6}, "N = 10")
    with pytest.raises(BenchError, match="not among"):
        search_bands({"band": 5, "trial_bands": [8, 4, 6]}, "N = 10")


def test_ends_pair_on_the_diagonals():
    for first, second in drift.DIAGONALS:
        (temp_a, vdd_a), (temp_b, vdd_b) = drift.ENDS[first], drift.ENDS[second]
        assert temp_a != temp_b and vdd_a != vdd_b
    assert sorted(name for pair in drift.DIAGONALS for name in pair) == sorted(drift.ENDS)


class FakeSetup:
    name = "hot_high"
    vdd = VDD


def straight_table(base_hz, slope_hz_per_v):
    # f = base + slope * vc on demand, counting the runs
    table = drift.Table.__new__(drift.Table)
    table.setup = FakeSetup()
    table.f = {}
    table.runs = []

    def measure(band, share):
        table.runs.append(share)
        return table.f.setdefault(band, {}).setdefault(share, base_hz + slope_hz_per_v * share * VDD)

    table.measure = measure
    return table


def test_landing_below_the_window_adds_points_down_to_it():
    # 2.0 GHz at 0.14 V, that is 0.2 VDD, in a band that runs at 1.86 GHz + 1 GHz/V vc
    table = straight_table(1.86e9, 1e9)
    vc, reached = table.land(7, 2.0e9)
    assert reached and vc == pytest.approx(0.14, abs=1e-9)
    assert sorted(table.runs) == [0.2, 0.3, 0.5, 0.7]


def test_landing_beyond_the_rail_is_put_at_the_rail():
    for base, target, rail in ((2.1e9, 2.0e9, 0.0), (1.0e9, 2.0e9, VDD)):
        table = straight_table(base, 1e9)
        vc, reached = table.land(7, target)
        assert not reached and vc == pytest.approx(rail, abs=1e-12)
    assert window_margin(0.0, 0.175, 0.525, VDD) == pytest.approx(-0.25, abs=1e-9)


def test_value_at_on_a_known_quadratic():
    points = [0.2, 0.35, 0.5]
    row = [1e9 + 2e9 * v + 3e9 * v * v for v in points]
    assert value_at(points, row, 0.3325) == pytest.approx(1e9 + 2e9 * 0.3325 + 3e9 * 0.3325 ** 2, rel=1e-12)
    assert value_at(points, [2 * f for f in row], 0.3325) == pytest.approx(2 * value_at(points, row, 0.3325))
    assert value_at(points, row, 0.2) == pytest.approx(row[0])


def test_value_at_rejects_a_point_outside_or_a_garbled_row():
    points = [0.2, 0.35, 0.5]
    row = [1.8e9, 2.0e9, 2.2e9]
    with pytest.raises(BenchError, match="outside"):
        value_at(points, row, 0.19)
    with pytest.raises(BenchError, match="garbled"):
        value_at(points, [1.8e9, float("nan"), 2.2e9], 0.3)
    with pytest.raises(BenchError, match="ascend"):
        value_at([0.35, 0.2, 0.5], row, 0.3)
    with pytest.raises(BenchError, match="three points"):
        value_at(points[:2], row[:2], 0.3)
