import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ripple  # noqa: E402
from measure import MeasureError  # noqa: E402

F_REF = 250e6
T = 1 / F_REF


def square(t, delay, high, duty_share, period):
    return np.where(((t - delay) % period) < duty_share * period, high, 0.0)


def xor_wave(t, phase_deg, shift=0.0, div_extra=0.0):
    ref = ((t - shift) % T) < T / 2
    div = ((t - shift - div_extra - phase_deg / 360 * T) % T) < T / 2
    return (ref ^ div).astype(float)


def test_component_of_a_known_mix():
    t = np.linspace(0, 12 * T, 120001)
    v = 0.3 + 2e-3 * np.cos(2 * np.pi * 500e6 * t + 0.4) + 5e-4 * np.sin(2 * np.pi * 250e6 * t)
    assert ripple.component(t, v, 500e6, 2 * T, 8, F_REF) == pytest.approx(2e-3, rel=1e-3)
    assert ripple.component(t, v, 250e6, 2 * T, 8, F_REF) == pytest.approx(5e-4, rel=1e-3)


def test_component_ignores_a_drift():
    t = np.linspace(0, 12 * T, 120001)
    v = 0.3 + 1e6 * t + 1e-4 * np.cos(2 * np.pi * 500e6 * t)
    assert ripple.component(t, v, 500e6, 2 * T, 8, F_REF) == pytest.approx(1e-4, rel=0.02)


def test_square_wave_fundamental():
    t = np.linspace(0, 10 * T, 400001)
    v = square(t, 0.1e-9, 0.7, 0.5, 2e-9)
    assert ripple.component(t, v, 500e6, T, 8, F_REF) == pytest.approx(2 / math.pi * 0.7, rel=2e-3)


@pytest.mark.parametrize("error_ps", [10, 20, -20])
def test_depth_of_a_pair_with_a_delay_error(error_ps):
    # a second detector whose inputs are late by T/4 plus an error cancels to |1 - e^(-jwe)|/2
    t = np.linspace(0, 12 * T, 1200001)
    single = xor_wave(t, 90)
    pair = 0.5 * (single + xor_wave(t, 90, shift=T / 4 + error_ps * 1e-12))
    depth = ripple.depth_db(ripple.component(t, pair, 500e6, 2 * T, 8, F_REF),
                            ripple.component(t, single, 500e6, 2 * T, 8, F_REF))
    expected = 20 * math.log10(abs(1 - np.exp(-2j * math.pi * 500e6 * error_ps * 1e-12)) / 2)
    assert depth == pytest.approx(expected, abs=0.3)


def test_depth_is_negative_when_the_pair_is_smaller():
    assert ripple.depth_db(1e-5, 1e-3) == pytest.approx(-40)
    assert ripple.depth_db(1e-3, 1e-5) == pytest.approx(40)


def test_depth_rejects_garbled_values():
    for pair, single in ((0.0, 1e-3), (-1e-5, 1e-3), (1e-5, 0.0), (float("nan"), 1e-3), ("x", 1e-3)):
        with pytest.raises(MeasureError):
            ripple.depth_db(pair, single)


def test_component_rejects_a_short_or_misfit_window():
    t = np.linspace(0, 4 * T, 4001)
    v = np.cos(2 * np.pi * 500e6 * t)
    with pytest.raises(MeasureError, match="covers"):
        ripple.component(t, v, 500e6, T, 8, F_REF)
    with pytest.raises(MeasureError, match="whole number"):
        ripple.component(t, v, 300e6, 0, 2, F_REF)
    with pytest.raises(MeasureError, match="whole positive"):
        ripple.component(t, v, 500e6, 0, 1.5, F_REF)
    with pytest.raises(MeasureError):
        ripple.component(t, np.append(v[:-1], np.nan), 500e6, 0, 2, F_REF)


def test_line_delay_of_an_inverting_line():
    # rise to fall 1010 ps, fall to rise 990 ps
    t = np.linspace(0, 5 * T, 50001)
    v_in = square(t, 0.2e-9, 0.7, 0.5, T)
    v_out = 0.7 - square(t, 0.2e-9 + 1.01e-9, 0.7, (T / 2 - 0.02e-9) / T, T)
    mean, skew = ripple.line_delay(t, v_in, v_out, 0.35, 3)
    assert mean == pytest.approx(1.0e-9, abs=1e-12)
    assert skew == pytest.approx(20e-12, abs=1e-12)


def test_line_delay_fails_without_enough_edges():
    t = np.linspace(0, 2 * T, 2001)
    v_in = square(t, 0.2e-9, 0.7, 0.5, T)
    with pytest.raises(MeasureError, match="edge 3"):
        ripple.line_delay(t, v_in, 0.7 - v_in, 0.35, 3)
    with pytest.raises(MeasureError, match="no fall"):
        ripple.line_delay(t, v_in, np.zeros_like(t), 0.35, 1)


def test_next_level_by_secant_in_both_orders():
    # delay 1000 ps at 0.311 V and 980 ps at 0.313 V, so 990 ps lies at 0.312 V
    for tried in ([(0.311, 1000.0), (0.313, 980.0)], [(0.313, 980.0), (0.311, 1000.0)]):
        assert ripple.next_level(tried, 990.0, -8500.0) == pytest.approx(0.312)
    assert ripple.next_level([(0.311, 972.0)], 1000.0, -8500.0) == pytest.approx(0.311 - 28 / 8500)
    with pytest.raises(MeasureError):
        ripple.next_level([], 1000.0, -8500.0)
    with pytest.raises(MeasureError):
        ripple.next_level([(0.311, 972.0)], 1000.0, 0.0)


def bench_setup(tmp_path):
    return {"work": tmp_path, "vdd": 0.7, "retried": []}


def test_bench_runs_a_deck_again_only_after_a_timestep_stop(tmp_path, monkeypatch):
    import pair_ripple
    import spice
    from spice import SimulationError

    steps = []

    def simulate(folder, name, text):
        steps.append(text)
        if len(steps) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.2e-09\n")
            raise SimulationError("ngspice reported 'too small'")
        (folder / f"{name}.txt").write_text("time v(vc)\n0 0.35\n1e-9 0.35\n")
        return "run_complete\n"

    monkeypatch.setattr(spice, "simulate", simulate)
    setup = bench_setup(tmp_path)
    data = pair_ripple.run(setup, "deck", lambda step, start: (step, start))
    assert steps == [("1p", ""), ("0.7p", "")] and setup["retried"] == ["deck (0.7ps step)"]
    assert list(data["v(vc)"]) == [0.35, 0.35]


def test_bench_starts_from_the_preset_when_the_operating_point_fails(tmp_path, monkeypatch):
    import pair_ripple
    import spice
    from spice import SimulationError

    steps = []

    def simulate(folder, name, text):
        steps.append(text)
        if len(steps) == 1:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n"
                                                "doAnalyses: TRAN:  Timestep too small; initial timepoint\n")
            raise SimulationError("ngspice reported 'too small'")
        (folder / f"{name}.txt").write_text("time v(vc)\n0 0.35\n1e-9 0.35\n")
        return "run_complete\n"

    monkeypatch.setattr(spice, "simulate", simulate)
    setup = bench_setup(tmp_path)
    pair_ripple.run(setup, "deck", lambda step, start: (step, start))
    assert steps == [("1p", ""), ("1p", "uic")] and setup["retried"] == ["deck (uic)"]


def test_bench_fails_on_any_other_stop_or_a_short_run(tmp_path, monkeypatch):
    import pair_ripple
    import spice
    from spice import SimulationError

    def failing(folder, name, text):
        (folder / f"{name}.log").write_text("Error: no such vector v(vc)\n")
        raise SimulationError("ngspice reported 'Error'")

    monkeypatch.setattr(spice, "simulate", failing)
    with pytest.raises(pair_ripple.BenchError, match="Error"):
        pair_ripple.run(bench_setup(tmp_path), "deck", lambda step, start: (step, start))

    monkeypatch.setattr(spice, "simulate", lambda folder, name, text: "stopped early\n")
    with pytest.raises(pair_ripple.BenchError, match="before the end"):
        pair_ripple.run(bench_setup(tmp_path), "deck", lambda step, start: (step, start))
