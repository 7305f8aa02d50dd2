import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import corner  # noqa: E402
import model  # noqa: E402
from corner import (  # noqa: E402
    BenchError,
    check_table,
    cold_starts,
    figure,
    hold_resistance,
    load_sweep,
    settling_time_constant,
    threshold,
)
from model import (  # noqa: E402
    bandwidth_span,
    loop_figures,
    outside_middle,
    supply_slope,
    supply_steps,
    table_slope,
    worst_lock_time,
    worst_step,
)
from spice import SimulationError  # noqa: E402

VDD = 0.7
POINTS = [0.21, 0.35, 0.49]


def test_slope_of_a_straight_band():
    frequencies = [1.8e9 + 1.5e9 * v for v in POINTS]
    for vc in (0.21, 0.30, 0.35, 0.47):
        assert table_slope(POINTS, frequencies, vc) == pytest.approx(1.5e9, rel=1e-9)


def test_slope_of_a_curved_band_follows_vc():
    # f = 1 GHz + 3 GHz/V v - 2 GHz/V^2 v^2, so Kv = 3 - 4 v GHz/V
    points = [0.21, 0.28, 0.35, 0.42, 0.49]
    frequencies = [1e9 + 3e9 * v - 2e9 * v * v for v in points]
    for vc in (0.22, 0.33, 0.35, 0.40, 0.49):
        assert table_slope(points, frequencies, vc) == pytest.approx(3e9 - 4e9 * vc, rel=1e-9)
    assert table_slope(points, frequencies, 0.24) > table_slope(points, frequencies, 0.46)


def test_slope_rejects_a_garbled_row_or_a_far_vc():
    with pytest.raises(BenchError):
        table_slope([0.21, 0.49, 0.35], [1e9, 2e9, 3e9], 0.35)
    with pytest.raises(BenchError):
        table_slope(POINTS, [1e9, float("nan"), 3e9], 0.35)
    with pytest.raises(BenchError):
        table_slope(POINTS, [1e9, 2e9], 0.35)
    with pytest.raises(BenchError):
        table_slope(POINTS, [1e9, 2e9, 3e9], 0.9)


def good_table():
    return {band: [4e9 / 1.12 ** band * (1 + 0.5 * (v - 0.35)) for v in POINTS] for band in range(16)}


def test_table_check_passes_a_good_table():
    assert check_table(POINTS, good_table()) == POINTS


@pytest.mark.parametrize("damage", ["band", "nan", "short", "falling", "zero"])
def test_table_check_rejects_a_garbled_table(damage):
    table = good_table()
    if damage == "band":
        del table[15]
    elif damage == "nan":
        table[3][1] = float("nan")
    elif damage == "short":
        table[7] = table[7][:2]
    elif damage == "falling":
        table[9] = table[9][::-1]
    else:
        table[0][0] = 0.0
    with pytest.raises(BenchError):
        check_table(POINTS, table)


def test_table_check_rejects_control_voltages_out_of_order():
    with pytest.raises(BenchError):
        check_table([0.21, 0.49, 0.35], good_table())
    with pytest.raises(BenchError):
        check_table([0.21, 0.35], {band: row[:2] for band, row in good_table().items()})


def test_worst_lock_time_in_both_orders():
    runs = {(6, None): {"lock_time_us": 2.95}, (8, 270): {"lock_time_us": 3.41}, (10, 0): {"lock_time_us": 3.02}}
    assert worst_lock_time(runs) == (3.41, (8, 270))
    reordered = dict(reversed(list(runs.items())))
    assert worst_lock_time(reordered) == (3.41, (8, 270))


def test_missing_or_garbled_figure_of_a_model_run_fails():
    with pytest.raises(BenchError, match="lock_time_us"):
        worst_lock_time({(6, None): {"lock_time_us": 2.9}, (8, None): {"band": 8}})
    with pytest.raises(BenchError, match="not a number"):
        figure({"vc_lock": "0.3x"}, "vc_lock", "run")
    with pytest.raises(BenchError, match="not finite"):
        figure({"vc_lock": float("nan")}, "vc_lock", "run")
    with pytest.raises(BenchError):
        worst_lock_time({})


LOCKED = {"lock_time_us": 3.3, "band": 8, "level": 8, "lock_phase_deg": 90.0, "vc_lock": 0.35,
          "end_phase_deg": 91.0, "slips": 0}


def fake_runs(bands):
    runs = {}
    for ratio, band in bands.items():
        for phase in (None,) + corner.CLOSE_PHASES_DEG:
            runs[(ratio, phase)] = dict(LOCKED, band=band)
    return runs


def test_cold_starts_fail_on_a_missing_figure(monkeypatch):
    def run(executable, params, case, **plusargs):
        assert case == "coldstart"
        found = dict(LOCKED)
        if plusargs["n"] == 10 and plusargs.get("close_phase_deg") == 270:
            del found["vc_lock"]
        return found

    monkeypatch.setattr(corner.model_sim, "run", run)
    with pytest.raises(BenchError, match="N = 10, closing 270 deg: the model printed no vc_lock"):
        cold_starts("model_tb", "params.txt")


def test_cold_starts_sample_the_whole_turn(monkeypatch):
    seen = []

    def run(executable, params, case, **plusargs):
        seen.append((plusargs["n"], plusargs.get("close_phase_deg")))
        return dict(LOCKED)

    monkeypatch.setattr(corner.model_sim, "run", run)
    runs = cold_starts("model_tb", "params.txt")
    assert len(runs) == len(seen) == 3 * (len(corner.CLOSE_PHASES_DEG) + 1)
    for ratio in (6, 8, 10):
        phases = [phase for n, phase in seen if n == ratio]
        assert None in phases and 270 in phases
        assert max(p for p in phases if p is not None) - min(p for p in phases if p is not None) >= 300


def test_kv_is_taken_in_the_band_where_each_ratio_locks():
    # band 11 is twice as steep as band 8, so N = 6 must see twice the Kv of N = 8
    table = good_table()
    table[8] = [1.8e9 + 1.0e9 * v for v in POINTS]
    table[11] = [1.3e9 + 2.0e9 * v for v in POINTS]
    table[6] = [2.2e9 + 1.5e9 * v for v in POINTS]
    blocks = {"pd_high": 0.69, "pd_low": 0.01, "vc_point": POINTS, "f_osc": table}
    loop_filter = {"r1": 100e3, "r2": 13e3, "c": 15e-12, "c3": 1e-12}
    loops = loop_figures(blocks, loop_filter, fake_runs({6: 11, 8: 8, 10: 6}))
    assert loops[6]["kv"] == pytest.approx(2.0e9, rel=1e-9)
    assert loops[8]["kv"] == pytest.approx(1.0e9, rel=1e-9)
    assert loops[10]["kv"] == pytest.approx(1.5e9, rel=1e-9)
    assert loops[8]["kd"] == pytest.approx(0.68 / math.pi, rel=1e-9)
    assert loops[6]["bandwidth"] > loops[8]["bandwidth"]
    assert loops[10]["band"] == 6


def test_bandwidth_span_in_both_orders():
    assert bandwidth_span({6: 5.1e6, 8: 7.3e6, 10: 9.8e6}) == (5.1e6, 6, 9.8e6, 10)
    assert bandwidth_span({6: 9.8e6, 8: 7.3e6, 10: 5.1e6}) == (5.1e6, 10, 9.8e6, 6)
    with pytest.raises(BenchError):
        bandwidth_span({6: 5e6, 8: float("nan")})
    with pytest.raises(BenchError):
        bandwidth_span({})


def test_supply_slope_in_both_orders():
    # f = 2 GHz + 1.5 GHz/V (vdd - 0.7 V), sampled at 0.7 V -1 % and +1 %
    low, high = (0.693, 2.0e9 - 1.5e9 * 0.007), (0.707, 2.0e9 + 1.5e9 * 0.007)
    assert supply_slope([low, high]) == pytest.approx(1.5e9, rel=1e-9)
    assert supply_slope([high, low]) == pytest.approx(1.5e9, rel=1e-9)
    falling = [(0.693, 2.0e9 + 0.4e9 * 0.007), (0.707, 2.0e9 - 0.4e9 * 0.007)]
    assert supply_slope(falling) == pytest.approx(-0.4e9, rel=1e-9)
    assert supply_slope(falling[::-1]) == pytest.approx(-0.4e9, rel=1e-9)


def test_supply_slope_rejects_a_missing_or_garbled_run():
    with pytest.raises(BenchError, match="two runs, got 1"):
        supply_slope([(0.693, 1.99e9)])
    with pytest.raises(BenchError, match="not a number"):
        supply_slope([(0.693, 1.99e9), (0.707, None)])
    with pytest.raises(BenchError, match="not a number"):
        supply_slope([(0.693, "1.99 GHz"), (0.707, 2.01e9)])
    with pytest.raises(BenchError, match="not finite"):
        supply_slope([(0.693, 1.99e9), (0.707, float("nan"))])
    with pytest.raises(BenchError, match="share vdd"):
        supply_slope([(0.7, 1.99e9), (0.7, 2.01e9)])


def test_supply_sensitivity_holds_each_lock_point(monkeypatch, tmp_path):
    # each N at its own band and vc, at VDD - 35 mV and VDD, with the lines tied or held
    slopes = {6: 1.2e9, 8: 1.5e9, 10: -0.3e9}
    held_extra = 0.4e9
    calls = []

    class Supply:
        def __init__(self, base, name, temp, vdd):
            self.vdd, self.header, self.netlist, self.parent = vdd, "h", "n", "p"

        def folder(self, name):
            return tmp_path

    def frequency_at(setup, trip, band, vc, expected_ghz, name, logic=None):
        ratio = int(name[1:])
        calls.append((ratio, band, vc, round(setup.vdd, 6), logic))
        slope = slopes[ratio] + (held_extra if logic is not None else 0.0)
        return ratio * 250e6 + slope * (setup.vdd - 0.7)

    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(corner, "EndSetup", Supply)
    monkeypatch.setattr(corner, "frequency_at", frequency_at)
    monkeypatch.setattr(model.osc, "trip_point", lambda *args: 0.35)
    base = type("Base", (), {"vdd": 0.7})()
    locks = {6: (11, 0.41), 8: (8, 0.352), 10: (6, 0.412)}
    found = model.supply_sensitivity(base, locks)
    for ratio, slope in slopes.items():
        assert found["tied"][ratio] == pytest.approx(slope, rel=1e-6)
        assert found["held"][ratio] == pytest.approx(slope + held_extra, rel=1e-6)
    for ratio, (band, vc) in locks.items():
        runs = sorted((vdd, logic is not None) for n, b, v, vdd, logic in calls if (n, b, v) == (ratio, band, vc))
        assert runs == [(0.665, False), (0.665, True), (0.7, False)]
    assert all(logic in (None, 0.7) for *_, logic in calls)


def test_worst_step_in_both_orders():
    assert worst_step({6: 12.5, 8: 31.0, 10: 18.2}) == (31.0, 8)
    assert worst_step({10: 18.2, 8: 31.0, 6: 12.5}) == (31.0, 8)
    with pytest.raises(BenchError):
        worst_step({6: 12.5, 8: float("nan")})
    with pytest.raises(BenchError):
        worst_step({})


def test_supply_steps_keep_a_slip_apart(monkeypatch):
    def run(executable, params, case, **plusargs):
        assert case == "supplystep" and plusargs["vdd_step_v"] == pytest.approx(-0.035)
        assert plusargs["hold_cycles"] * 4e-9 >= 300e-9
        if plusargs["n"] == 10:
            return {"slips": 2, "lock_losses": 0}
        return {"slips": 0, "lock_losses": 0, "supply_step_deg": 10.0 + plusargs["n"]}

    monkeypatch.setattr(model.model_sim, "run", run)
    steps, slipped = supply_steps("model_tb", {6: "p6.txt", 8: "p8.txt", 10: "p10.txt"})
    assert steps == {6: 16.0, 8: 18.0}
    assert slipped == {10: (2, 0)}


def test_settling_time_constant_of_two_modes():
    # a 1 ns mode and a 20 ns mode; the fit must take the slow one
    t = np.arange(0, 400e-9, 0.1e-9)
    v = 0.35 * (1 - 0.3 * np.exp(-t / 1e-9) - 0.7 * np.exp(-t / 20e-9))
    assert settling_time_constant(t, v) == pytest.approx(20e-9, rel=0.01)
    assert settling_time_constant(t, 0.5 - v) == pytest.approx(20e-9, rel=0.01)


def test_settling_time_constant_rejects_a_flat_or_ringing_wave():
    t = np.arange(0, 400e-9, 0.1e-9)
    with pytest.raises(BenchError):
        settling_time_constant(t, np.full_like(t, 0.3))
    ringing = 0.35 * (1 - np.exp(-t / 20e-9) * np.cos(2 * np.pi * t / 60e-9))
    with pytest.raises(BenchError):
        settling_time_constant(t, ringing)


def test_hold_resistance_without_the_filter_zero():
    # with R2 open and no C3 the time constant is hold_r times C
    assert hold_resistance(15e-9, 1e12, 15e-12, 1e-18) == pytest.approx(1000.0, rel=1e-3)


def test_hold_resistance_with_r2():
    # C3 small: vc follows, and vcap charges through hold_r and through R2 in series with hold_r
    g, g2, c = 1e-3, 1 / 13e3, 15e-12
    tau = c / (g + g * g2 / (g + g2))
    assert hold_resistance(tau, 13e3, c, 1e-16) == pytest.approx(1000.0, rel=2e-3)
    assert hold_resistance(tau, 13e3, c, 1e-16) > tau / c * 1.05


def test_hold_resistance_rejects_bad_input():
    with pytest.raises(BenchError):
        hold_resistance(-1e-9, 13e3, 15e-12, 1e-12)
    with pytest.raises(BenchError):
        hold_resistance(float("nan"), 13e3, 15e-12, 1e-12)


def test_threshold_of_a_single_step():
    v = np.linspace(0, VDD, 1401)
    rising = np.where(v > 0.52, VDD, 0.0)
    falling = np.where(v > 0.18, 0.0, VDD)
    assert threshold(v, rising, VDD / 2, "rise") == pytest.approx(0.52, abs=1e-3)
    assert threshold(v, falling, VDD / 2, "fall") == pytest.approx(0.18, abs=1e-3)
    with pytest.raises(BenchError):
        threshold(v, falling, VDD / 2, "rise")
    bouncing = np.where((v > 0.3) & (v < 0.4) | (v > 0.5), VDD, 0.0)
    with pytest.raises(BenchError):
        threshold(v, bouncing, VDD / 2, "rise")


def test_outside_middle_counts_both_sides():
    assert outside_middle([90.0, 71.9, 108.0, 72.0, 108.1, 200.0]) == 3
    assert outside_middle([]) == 0


def test_load_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    rows = "\n".join(f" {v:.8e}  {0.0 if v < 0.5 else 0.7:.8e}  {0.7:.8e} " for v in np.linspace(0, 0.7, 20))
    path.write_text(" v-sweep         v(hi)           v(lo)          \n" + rows + "\n")
    columns = load_sweep(path, ["v(hi)", "v(lo)"])
    assert len(columns["v-sweep"]) == 20
    assert columns["v(hi)"][-1] == pytest.approx(0.7)


@pytest.mark.parametrize("text", [
    "",
    " time v(hi) v(lo)\n 0 0 0\n",
    " v-sweep v(hi) v(lo)\n" + "0 0 x\n" * 12,
    " v-sweep v(hi) v(lo)\n" + "".join(f"{k} 0\n" for k in range(12)),
    " v-sweep v(hi) v(lo)\n" + "".join(f"{k} 0 nan\n" for k in range(12)),
    " v-sweep v(hi) v(lo)\n" + "".join(f"{12 - k} 0 0\n" for k in range(12)),
])
def test_load_sweep_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        load_sweep(path, ["v(hi)", "v(lo)"])


def test_load_sweep_missing_file(tmp_path):
    with pytest.raises(BenchError):
        load_sweep(tmp_path / "none.dat", ["v(hi)", "v(lo)"])


def test_middle_half_matches_the_window():
    assert math.isclose(180 * 0.4, 72.0) and math.isclose(180 * 0.6, 108.0)


class HoldSetup:
    vdd = VDD

    def __init__(self, folder):
        self.root = folder

    def includes(self):
        return [".include header.spice", ".include cells.spice"]

    def folder(self, name):
        path = self.root / name
        path.mkdir(parents=True, exist_ok=True)
        return path


def hold_simulator(decks, report=None):
    # each deck holds one vc_hold copy, whose level is the ideal tap plus 2 mV
    def simulate(folder, name, text):
        taps = [int(tap) for tap in re.findall(r"^xhold_k(\d+) ", text, re.M)]
        assert len(taps) == 1 and text.count("vc_hold\n") == 1
        decks.append(taps[0])
        level = VDD * (0.3 + 0.4 * taps[0] / 15) + 2e-3
        text = f"v(vc_k{taps[0]}) = {level:.10e}\nv(vcap_k{taps[0]}) = {level:.10e}\nmodel_bench_done\n"
        return text if report is None else report(taps[0], text)
    return simulate


def test_hold_levels_one_deck_a_tap(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(corner, "simulate", hold_simulator(decks))
    levels = corner.hold_levels(HoldSetup(tmp_path))
    assert decks == list(range(16))
    for tap, level in enumerate(levels):
        assert level == pytest.approx(VDD * (0.3 + 0.4 * tap / 15) + 2e-3, abs=1e-9)


@pytest.mark.parametrize("damage", [
    lambda tap, text: text if tap != 5 else "model_bench_done\n",
    lambda tap, text: text if tap != 11 else text.replace(f"v(vcap_k{tap})", "v(vcap_other)"),
    lambda tap, text: text if tap != 0 else text.replace("model_bench_done\n", ""),
    lambda tap, text: text if tap != 15 else re.sub(r"= \S+", "= nan", text),
])
def test_hold_levels_fail_when_a_tap_has_no_operating_point(monkeypatch, tmp_path, damage):
    monkeypatch.setattr(corner, "simulate", hold_simulator([], damage))
    with pytest.raises(BenchError):
        corner.hold_levels(HoldSetup(tmp_path))


def test_hold_levels_stop_on_a_failed_deck(monkeypatch, tmp_path):
    def simulate(folder, name, text):
        raise SimulationError(f"ngspice exited with 1 on {name}.sp")

    monkeypatch.setattr(corner, "simulate", simulate)
    with pytest.raises(SimulationError):
        corner.hold_levels(HoldSetup(tmp_path))


# delay line figures

PERIOD = 4e-9
RELEASE = 4e-9


def line_run(tau=30e-9, reset=300e-12, locked=1000e-12, offset=5e-12, cycles=80):
    starts = 0.2e-9 + PERIOD * np.arange(cycles + 1)
    delay = np.where(starts < RELEASE, reset, locked + (reset - locked) * np.exp(-(starts - RELEASE) / tau))
    replica_starts = starts + PERIOD / 8
    return starts, delay, replica_starts, delay + offset


@pytest.mark.parametrize("tau", [15e-9, 30e-9, 60e-9])
def test_line_time_constant_of_an_exponential_approach(tau):
    found = corner.lock_figures(*line_run(tau=tau, cycles=160), RELEASE, PERIOD, 32)
    assert found["dll_tau"] == pytest.approx(tau, rel=0.02)
    assert found["dll_min_delay"] == pytest.approx(300e-12)
    assert found["dll_ref_delay"] == pytest.approx(1000e-12, abs=0.1e-12)
    assert found["dll_div_delay"] == pytest.approx(1005e-12, abs=0.1e-12)
    assert found["settle_s"] == pytest.approx(tau * math.log(700 / 10), rel=0.02)


def test_line_approaching_from_above_and_a_fast_replica():
    found = corner.lock_figures(*line_run(reset=1500e-12, offset=-7e-12), RELEASE, PERIOD, 32)
    assert found["dll_tau"] == pytest.approx(30e-9, rel=0.02)
    assert found["dll_div_delay"] - found["dll_ref_delay"] == pytest.approx(-7e-12, abs=0.01e-12)


def test_line_that_does_not_settle_fails():
    with pytest.raises(BenchError, match="does not stay within"):
        corner.lock_figures(*line_run(tau=200e-9), RELEASE, PERIOD, 32)
    starts, delay, replica_starts, replica = line_run()
    delay[-1] += 50e-12
    with pytest.raises(BenchError, match="does not stay within"):
        corner.lock_figures(starts, delay, replica_starts, replica, RELEASE, PERIOD, 32)


def test_garbled_line_runs_fail():
    starts, delay, replica_starts, replica = line_run()
    with pytest.raises(BenchError, match="before the release"):
        corner.lock_figures(starts, delay, replica_starts, replica, 0.0, PERIOD, 32)
    with pytest.raises(BenchError, match="at least 33"):
        corner.lock_figures(starts[:20], delay[:20], replica_starts[:20], replica[:20], RELEASE, PERIOD, 32)
    with pytest.raises(BenchError, match="one delay for each"):
        corner.lock_figures(starts, delay[:-1], replica_starts, replica, RELEASE, PERIOD, 32)
    delay[5] = math.nan
    with pytest.raises(BenchError, match="not a number"):
        corner.lock_figures(starts, delay, replica_starts, replica, RELEASE, PERIOD, 32)
    with pytest.raises(BenchError, match="fewer whole cycles"):
        corner.lock_figures(*line_run()[:2], replica_starts[:10], replica[:10], RELEASE, PERIOD, 32)


def edge_pair(rise_delay, fall_delay, gap=20e-9, inverting=True):
    t = np.linspace(0, 41e-9, 41001)
    v_in = np.where((t > 1e-9) & (t < 1e-9 + gap), VDD, 0.0)
    high = (t > 1e-9 + rise_delay) & (t < 1e-9 + gap + fall_delay)
    v_out = np.where(high, 0.0, VDD) if inverting else np.where(high, VDD, 0.0)
    return t, v_in, v_out


def test_longest_delay_from_one_edge_of_each_kind():
    t, v_in, v_out = edge_pair(2e-9, 3e-9)
    assert corner.single_edge_delay(t, v_in, v_out, VDD / 2, 20e-9) == pytest.approx(2.5e-9, abs=2e-12)
    t, v_in, v_out = edge_pair(3e-9, 2e-9)
    assert corner.single_edge_delay(t, v_in, v_out, VDD / 2, 20e-9) == pytest.approx(2.5e-9, abs=2e-12)


def test_longest_delay_failures():
    t, v_in, v_out = edge_pair(2e-9, 3e-9, inverting=False)
    with pytest.raises(BenchError, match="over the"):
        corner.single_edge_delay(t, v_in, v_out, VDD / 2, 20e-9)
    t, v_in, _ = edge_pair(2e-9, 3e-9)
    with pytest.raises(BenchError, match="no output edge"):
        corner.single_edge_delay(t, v_in, np.full_like(t, VDD), VDD / 2, 20e-9)
    with pytest.raises(BenchError, match="crosses 0 times"):
        corner.single_edge_delay(t, np.zeros_like(t), v_in, VDD / 2, 20e-9)


def test_model_params_carry_the_line(tmp_path):
    class Plain:
        vdd = VDD
    blocks = {"pd_high": VDD, "pd_low": 0.0, "win_hi": 0.53, "win_lo": 0.18, "vc_point": POINTS,
              "f_osc": {8: [1.9e9, 2.0e9, 2.1e9]}, "hold_level": [0.35] * 16,
              "dll": {name: 1e-9 for name in corner.DLL_PARAMS}, "retimer": {"retime_delay": 42e-12}}
    params = corner.model_params(Plain(), blocks, {"r1": 1e5, "r2": 1.3e4, "c": 8e-12, "c3": 0.5e-12}, 933.0)
    assert params["dll_enable"] == 1
    assert all(params[name] == 1e-9 for name in corner.DLL_PARAMS)
    assert params["retime_enable"] == 1 and params["retime_delay"] == 42e-12


# dividers and retimer

def retimer_waves(n, f_hz, divider_ps, first_ps, quarter_ps, quarter_clock="q"):
    # ideal edges: div after q's rise, div_i one q rise later, div_q N/4 periods after div_i
    period = 1 / f_hz
    t = np.arange(0, (corner.RETIME_SETTLE_PERIODS + corner.RETIME_PERIODS + 1) * n * period, 0.5e-12)
    q_rise = 100e-12 + period * np.arange(len(t) * 0.5e-12 / period + 2)

    def square(rises, falls):
        v = np.zeros_like(t)
        for rise, fall in zip(rises, falls):
            v[(t >= rise) & (t < fall)] = VDD
        return v

    q = square(q_rise, q_rise + period / 2)
    qb = VDD - q
    starts = q_rise[::n // 2][: len(q_rise[::n // 2]) // 2 * 2]
    div_rise, div_fall = starts[0::2], starts[1::2]
    shift = lambda edges, cycles, extra: edges + cycles * period + extra
    div = square(shift(div_rise, 0, divider_ps * 1e-12), shift(div_fall, 0, divider_ps * 1e-12))
    div_i = square(shift(div_rise, 1, first_ps * 1e-12), shift(div_fall, 1, first_ps * 1e-12))
    late = 1 + n / 4
    div_q = square(shift(div_rise, late, quarter_ps * 1e-12), shift(div_fall, late, quarter_ps * 1e-12))
    return {"time": t, "v(q)": q, "v(qb)": qb, "v(div)": div, "v(div_i)": div_i, "v(div_q)": div_q}


def test_retimer_delay_lag_and_quarter():
    found = corner.retimer_edges(retimer_waves(8, 2e9, 120, 40, 45), VDD, 8, 2e9)
    assert found["retime_delay"] == pytest.approx(40e-12, abs=1e-12)
    assert found["quarter_delay"] == pytest.approx(45e-12, abs=1e-12)
    assert found["lag_deg"] == pytest.approx((500 - 120 + 40) / 4000 * 360, abs=0.05)
    assert found["quarter_error"] == pytest.approx(5e-12, abs=1e-12)

    # at N = 6 div_q comes from the flop on qb, 1.5 periods after div_i
    found = corner.retimer_edges(retimer_waves(6, 1.5e9, 150, 40, 35), VDD, 6, 1.5e9)
    assert found["quarter_delay"] == pytest.approx(35e-12, abs=1e-12)
    assert found["quarter_error"] == pytest.approx(-5e-12, abs=1e-12)
    assert found["lag_deg"] == pytest.approx((666.667 - 150 + 40) / 4000 * 360, abs=0.05)


def test_retimer_edges_that_cannot_be_read_fail():
    waves = retimer_waves(8, 2e9, 120, 40, 45)
    with pytest.raises(BenchError, match="edges of div_q"):
        corner.retimer_edges({**waves, "v(div_q)": np.zeros_like(waves["time"])}, VDD, 8, 2e9)
    # div_i a whole period late is not a flop's delay
    with pytest.raises(BenchError, match="not a delay within one period"):
        corner.retimer_edges(retimer_waves(8, 2e9, 120, 540, 545), VDD, 8, 2e9)
    # nor is a div_q a period late
    with pytest.raises(BenchError, match="quarter is broken"):
        corner.retimer_edges(retimer_waves(8, 2e9, 120, 40, 545), VDD, 8, 2e9)
