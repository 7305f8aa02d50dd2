import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError  # noqa: E402
from retime_measure import (bisect, edge_times, half_period_error, hold_passes, lock_figures,  # noqa: E402
                            margins, period_ok, setup_passes)

PS = 1e-12
VDD = 0.7


def clock_edges(period, count, skew=0.0):
    q = {"rise": np.arange(count) * period + 100 * PS, "fall": np.arange(count) * period + 100 * PS + period / 2}
    qb = {"rise": q["fall"] + skew, "fall": q["rise"][1:]}
    return q, qb


def retimed(q, ratio, period, delay, lag, eps, first=3, cycles=3):
    # div toggles every ratio/2 periods, delay after its q edge; div_i follows the next q edge
    # by lag, and div_q follows div_i by ratio/4 periods and eps
    launch = q["rise"][first::ratio // 2][:2 * cycles]
    div = {"rise": launch[0::2] + delay["rise"], "fall": launch[1::2] + delay["fall"]}
    div_i, div_q = {}, {}
    for edge, step in (("rise", 0), ("fall", 1)):
        sampled = launch[step::2] + period
        div_i[edge] = sampled + lag[edge]
        div_q[edge] = div_i[edge] + ratio / 4 * period + eps[edge]
    return div, div_i, div_q


# lock figures

def test_known_delays_lags_and_quarter_error():
    period = 500 * PS
    q, qb = clock_edges(period, 60)
    delay = {"rise": 131 * PS, "fall": 140 * PS}
    lag = {"rise": 64 * PS, "fall": 72 * PS}
    eps = {"rise": -5 * PS, "fall": 2 * PS}
    div, div_i, div_q = retimed(q, 8, period, delay, lag, eps)
    figures = lock_figures(q, qb, div, div_i, div_q, 8, 1 / period, 0.0)
    for edge in ("rise", "fall"):
        assert np.allclose(figures[edge]["delay"], delay[edge], atol=0.01 * PS)
        assert np.allclose(figures[edge]["to_next"], period - delay[edge], atol=0.01 * PS)
        assert np.allclose(figures[edge]["lag_q"], lag[edge], atol=0.01 * PS)
        assert np.allclose(figures[edge]["lag_div"], period - delay[edge] + lag[edge], atol=0.01 * PS)
        assert np.allclose(figures[edge]["eps"], eps[edge], atol=0.01 * PS)


@pytest.mark.parametrize("ratio", [6, 10])
def test_half_period_error_is_taken_out_at_odd_quarters(ratio):
    period = 400 * PS
    q, qb = clock_edges(period, 80, skew=3 * PS)
    assert half_period_error(q["rise"], qb["rise"], period) == pytest.approx(3 * PS, abs=0.01 * PS)
    zero = {"rise": 0.0, "fall": 0.0}
    delay = {"rise": 120 * PS, "fall": 120 * PS}
    lag = {"rise": 60 * PS, "fall": 60 * PS}
    # the last flop samples on qb, so its output carries the clock's own 3 ps
    div, div_i, div_q = retimed(q, ratio, period, delay, lag, {"rise": 3 * PS, "fall": 3 * PS})
    figures = lock_figures(q, qb, div, div_i, div_q, ratio, 1 / period, 0.0)
    assert figures["half"] == pytest.approx(3 * PS, abs=0.01 * PS)
    assert np.allclose(figures["rise"]["eps"], 0.0, atol=0.01 * PS)
    div, div_i, div_q = retimed(q, 8, period, delay, lag, zero)
    assert lock_figures(q, qb, div, div_i, div_q, 8, 1 / period, 0.0)["half"] == 0.0


def plain_case(period=500 * PS):
    q, qb = clock_edges(period, 60)
    same = {"rise": 100 * PS, "fall": 100 * PS}
    lag = {"rise": 60 * PS, "fall": 60 * PS}
    return (q, qb) + retimed(q, 8, period, same, lag, {"rise": 0.0, "fall": 0.0})


def test_a_quarter_of_the_wrong_ratio_fails():
    # div_q at two periods read as N = 6 (1.5 periods) or N = 10 (2.5 periods)
    period = 500 * PS
    case = plain_case(period)
    for ratio in (6, 10):
        with pytest.raises(MeasureError, match="periods off"):
            lock_figures(*case, ratio, 1 / period, 0.0)


def test_a_frequency_off_by_two_fails():
    period = 500 * PS
    with pytest.raises(MeasureError):
        lock_figures(*plain_case(period), 8, 2 / period, 0.0)


def test_missing_or_garbled_edges_fail():
    period = 500 * PS
    q, qb, div, div_i, div_q = plain_case(period)
    with pytest.raises(MeasureError):
        lock_figures(q, qb, {"rise": np.array([]), "fall": div["fall"]}, div_i, div_q, 8, 1 / period, 0.0)
    with pytest.raises(MeasureError):
        lock_figures(q, qb, div, {"rise": div_i["rise"][::-1], "fall": div_i["fall"]}, div_q, 8, 1 / period, 0.0)
    with pytest.raises(MeasureError):
        lock_figures(q, qb, div, div_i, div_q, 7, 1 / period, 0.0)
    with pytest.raises(MeasureError, match="rise and fall"):
        lock_figures(q, qb, {"rise": div["rise"]}, div_i, div_q, 8, 1 / period, 0.0)
    with pytest.raises(MeasureError, match="rise and fall"):
        lock_figures(q, qb, div, None, div_q, 8, 1 / period, 0.0)
    with pytest.raises(MeasureError):
        lock_figures(q, qb, div, div_i, div_q, 8, "fast", 0.0)


def test_div_i_that_misses_its_q_edge_fails():
    period = 500 * PS
    q, qb = clock_edges(period, 60)
    same = {"rise": 100 * PS, "fall": 100 * PS}
    late = {"rise": 560 * PS, "fall": 560 * PS}
    div, div_i, div_q = retimed(q, 8, period, same, late, {"rise": 0.0, "fall": 0.0})
    with pytest.raises(MeasureError, match="within a period"):
        lock_figures(q, qb, div, div_i, div_q, 8, 1 / period, 0.0)


# margins

def least_case(setup_rise, setup_fall, hold_rise, hold_fall):
    figures = {
        "rise": {"to_next": np.array([370 * PS, 369 * PS]), "delay": np.array([131 * PS, 130 * PS])},
        "fall": {"to_next": np.array([360 * PS]), "delay": np.array([140 * PS])},
    }
    return margins(figures, {"rise": setup_rise, "fall": setup_fall}, {"rise": hold_rise, "fall": hold_fall})


def test_margins_take_the_least_edge_in_both_orders():
    setup, hold = least_case(-20 * PS, 10 * PS, 30 * PS, 5 * PS)
    assert setup == pytest.approx(350 * PS)
    assert hold == pytest.approx(100 * PS)
    setup, hold = least_case(30 * PS, -20 * PS, 5 * PS, 45 * PS)
    assert setup == pytest.approx(339 * PS)
    assert hold == pytest.approx(95 * PS)


def test_margins_need_both_edges_and_numbers():
    with pytest.raises(MeasureError):
        margins({"rise": {"to_next": np.array([1e-10]), "delay": np.array([1e-10])}},
                {"rise": 0.0, "fall": 0.0}, {"rise": 0.0, "fall": 0.0})
    with pytest.raises(MeasureError):
        least_case("x", 0.0, 0.0, 0.0)


# period check

def test_period_check_counts_a_wrong_period():
    period = 125 * PS * 8
    edges = 1e-9 + np.arange(6) * period
    assert period_ok(edges, period, 4, 0.0) == 1
    bad = edges.copy()
    bad[3:] += 125 * PS
    assert period_ok(bad, period, 4, 0.0) == 0
    assert period_ok(edges, 2 * period, 4, 0.0) == 0
    with pytest.raises(MeasureError):
        period_ok(edges, period, 4, edges[3])
    with pytest.raises(MeasureError):
        period_ok(edges[::-1], period, 4, 0.0)


# window search

def test_bisection_finds_a_known_boundary_in_a_fixed_count():
    calls = []

    def passes(offset):
        calls.append(offset)
        return offset >= 12.3

    found = bisect(passes, 200.0, -100.0, 8)
    assert len(calls) == 8
    assert 12.3 <= found <= 12.3 + 300.0 / 2 ** 8
    # either order of the ends
    calls.clear()
    found = bisect(lambda offset: offset <= -7.0, -100.0, 200.0, 8)
    assert -7.0 - 300.0 / 2 ** 8 <= found <= -7.0


def test_bisection_that_never_passes_returns_the_passing_end():
    assert bisect(lambda offset: False, 200.0, -100.0, 8) == 200.0


def test_bisection_rejects_bad_ends_and_counts():
    with pytest.raises(MeasureError):
        bisect(lambda offset: True, 1.0, 1.0, 8)
    with pytest.raises(MeasureError):
        bisect(lambda offset: True, 1.0, 0.0, 0)
    with pytest.raises(MeasureError):
        bisect(lambda offset: True, "a", 0.0, 4)


def test_push_out_criterion():
    far = 64 * PS
    assert setup_passes(1.09 * far, far, 0.10)
    assert not setup_passes(1.11 * far, far, 0.10)
    assert not setup_passes(None, far, 0.10)
    assert not setup_passes(-1 * PS, far, 0.10)
    assert hold_passes(far, far, 0.10, True)
    assert not hold_passes(far, far, 0.10, False)
    with pytest.raises(MeasureError):
        setup_passes(far, 0.0, 0.10)
    with pytest.raises(MeasureError):
        setup_passes("late", far, 0.10)


def test_edge_times_of_a_waveform():
    t = np.arange(0, 1000) * PS
    v = np.where((t > 200 * PS) & (t < 700 * PS), VDD, 0.0)
    edges = edge_times(t, v, VDD / 2)
    assert len(edges["rise"]) == 1 and len(edges["fall"]) == 1
    assert edges["rise"][0] == pytest.approx(200.5 * PS, abs=1 * PS)
    assert edges["fall"][0] == pytest.approx(699.5 * PS, abs=1 * PS)
    with pytest.raises(MeasureError):
        edge_times(t[:-1], v, VDD / 2)


# kit cells

def test_kit_cells_take_the_named_cells_with_osdi_names(tmp_path, monkeypatch):
    import retime
    from corner import BenchError

    netlist = tmp_path / "asap7" / "netlist"
    netlist.mkdir(parents=True)
    cells = "".join(f".SUBCKT {cell} A VDD VSS Y\nMM0 Y A VSS VSS nmos_lvt w=81.0n l=20n nfin=3\n"
                    f"MM1 Y A VDD VDD pmos_lvt w=81.0n l=20n nfin=3\n.ENDS\n\n" for cell in retime.KIT_CELLS)
    (netlist / "asap7sc7p5t_28_L.cdl").write_text(".SUBCKT OTHERx1 A Y\nMM0 Y A 0 0 nmos_lvt w=1n l=20n nfin=1\n.ENDS\n"
                                                   + cells)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = retime.kit_cells(tmp_path).read_text()
    assert "OTHERx1" not in text
    assert text.count(".SUBCKT") == len(retime.KIT_CELLS)
    assert "NM0 Y A VSS VSS nmos_lvt l=20n nfin=3" in text
    assert "w=" not in text and "\nMM" not in text

    (netlist / "asap7sc7p5t_28_L.cdl").write_text(cells.replace(retime.KIT_CELLS[1], "INVx2_nokit"))
    with pytest.raises(BenchError, match=retime.KIT_CELLS[1]):
        retime.kit_cells(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="cannot read"):
        retime.kit_cells(tmp_path)
