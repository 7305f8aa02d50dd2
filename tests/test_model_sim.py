import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_sim  # noqa: E402
from measure import phase_deg  # noqa: E402
from model_sim import ModelError  # noqa: E402

VDD = 0.7
F_REF = 250e6
R1, R2, C, C3 = 100e3, 13e3, 15e-12, 1e-12


def base_params(**changes):
    params = {
        "vdd": VDD, "r1": R1, "r2": R2, "c": C, "c3": C3,
        "pd_high": VDD, "pd_low": 0.0, "hold_r": 1500.0,
        "win_hi": 0.755 * VDD, "win_lo": 0.253 * VDD,
        "vc_point": [0.3 * VDD, 0.5 * VDD, 0.7 * VDD],
        "f_osc": {band: [2.0e9 * 1.12 ** (8 - band) * share for share in (0.9, 1.0, 1.1)] for band in range(16)},
        "hold_level": [(0.3 + 0.4 * tap / 15) * VDD for tap in range(16)],
    }
    params.update(changes)
    return params


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


def written(tmp_path, params, name="model.params"):
    path = tmp_path / name
    model_sim.write_params(path, params)
    return path


# parameter files

def test_params_round_trip(tmp_path):
    params = base_params(div_delay=35e-12, f_osc={3: [1.1e9, 1.3e9, 1.5e9], 12: [0.9e9, 1.0e9, 1.1e9]})
    path = written(tmp_path, params)
    assert model_sim.read_params(path) == params
    del params["div_delay"]
    assert model_sim.read_params(written(tmp_path, params)) == params


def test_write_params_rejects_bad_tables(tmp_path):
    with pytest.raises(ModelError, match="ascending"):
        model_sim.write_params(tmp_path / "p", base_params(vc_point=[0.35, 0.21, 0.49]))
    with pytest.raises(ModelError, match="entries"):
        model_sim.write_params(tmp_path / "p", base_params(f_osc={8: [2e9, 2.1e9]}))
    with pytest.raises(ModelError, match="16 entries"):
        model_sim.write_params(tmp_path / "p", base_params(hold_level=[0.35] * 15))
    with pytest.raises(ModelError, match="missing"):
        params = base_params()
        del params["r2"]
        model_sim.write_params(tmp_path / "p", params)


def test_read_params_rejects_garbled_lines(tmp_path):
    good = written(tmp_path, base_params()).read_text()
    for bad, message in (
        ("r1 0 0 1e5 ohm\n", "NAME A B VALUE"),
        ("r1 0 0 many\n", "not a number"),
        ("r1 x 0 1e5\n", "integers"),
        ("tail 0 0 1\n", "unknown"),
        ("r1 0 0 2e5\n", "twice"),
    ):
        path = tmp_path / "bad.params"
        path.write_text(good + bad)
        with pytest.raises(ModelError, match=message):
            model_sim.read_params(path)
    path.write_text(good.replace("r2 0 0", "# r2 0 0"))
    with pytest.raises(ModelError, match="missing r2"):
        model_sim.read_params(path)
    with pytest.raises(ModelError, match="no such file"):
        model_sim.read_params(tmp_path / "absent.params")


def test_params_take_the_supply_slope(tmp_path):
    params = base_params(kvdd=1.5e9)
    path = written(tmp_path, params)
    assert "kvdd 0 0 1500000000.0" in path.read_text()
    assert model_sim.read_params(path) == params
    good = path.read_text()
    for bad, message in (
        ("kvdd 0 0 2e9\n", "twice"),
        ("kvdd 0 0 1.5e9 Hz/V\n", "NAME A B VALUE"),
        ("kvdd 0 0 fast\n", "not a number"),
        ("kvdd 0 1 1e9\n", "indices 0 0"),
        ("kvd 0 0 1e9\n", "unknown"),
    ):
        path.write_text(good + bad)
        with pytest.raises(ModelError, match=message):
            model_sim.read_params(path)


def test_garbled_supply_slope_fails_in_model(executable, tmp_path):
    good = written(tmp_path, base_params(kvdd=1.5e9)).read_text()
    for bad, message in (("kvdd 0 0 2e9\n", "kvdd given twice"), ("kvdd 0 0 1.5e9 Hz/V\n", "does not parse"),
                         ("kvdd 0 0 fast\n", "does not parse")):
        path = tmp_path / "bad.params"
        path.write_text(good + bad)
        with pytest.raises(ModelError, match=message):
            model_sim.run(executable, path, "coldstart", n=8)


def test_garbled_params_fail_in_model(executable, tmp_path):
    good = written(tmp_path, base_params(f_osc={8: [1.8e9, 2.0e9, 2.2e9]})).read_text()
    step = dict(vc=0.35, phase_deg=45.0, stop_ns=40, edges_out=tmp_path / "edges.txt", pair=0)

    missing = tmp_path / "missing.params"
    missing.write_text(good.replace("r2 0 0", "# r2 0 0"))
    with pytest.raises(ModelError, match="r2 missing"):
        model_sim.run(executable, missing, "phase_step", band=8, **step)

    with pytest.raises(ModelError, match="band 3 is selected but absent"):
        model_sim.run(executable, tmp_path / "model.params", "phase_step", band=3, **step)

    descending = tmp_path / "descending.params"
    descending.write_text(good.replace(f"vc_point 0 1 {0.5 * VDD!r}", "vc_point 0 1 0.1"))
    with pytest.raises(ModelError, match="not ascending"):
        model_sim.run(executable, descending, "phase_step", band=8, **step)

    garbled = tmp_path / "garbled.params"
    garbled.write_text(good.replace("c3 0 0 1e-12", "c3 0 0 1e-12 pF"))
    with pytest.raises(ModelError, match="does not parse"):
        model_sim.run(executable, garbled, "phase_step", band=8, **step)


# known answers from the model

def exact_filter(vc0, vcap0, level, t):
    # state-space step response by eigen decomposition, independent of the model's closed form
    a = np.array([[-(1 / R1 + 1 / R2) / C3, 1 / (R2 * C3)], [1 / (R2 * C), -1 / (R2 * C)]])
    b = np.array([level / (R1 * C3), 0.0])
    final = -np.linalg.solve(a, b)
    rates, vectors = np.linalg.eig(a)
    weights = np.linalg.solve(vectors, np.array([vc0, vcap0]) - final)
    return final + vectors @ (weights * np.exp(rates * t))


def test_filter_step_response(executable, tmp_path):
    path = written(tmp_path, base_params())
    for stop_ns in (6.0, 240.0):
        figures = model_sim.run(executable, path, "filter_step", vc=0.2, stop_ns=stop_ns)
        vc, vcap = exact_filter(0.2, 0.2, VDD, stop_ns * 1e-9)
        assert figures["vc_end"] == pytest.approx(vc, rel=1e-3)
        assert figures["vcap_end"] == pytest.approx(vcap, rel=1e-3)
        assert figures["vc_end"] - 0.2 > 0.01


def divided_frequency(path):
    _, divided = model_sim.read_edges(path)
    divided = np.array(divided)
    return (len(divided) - 21) / (divided[-1] - divided[20])


def test_open_loop_frequency_follows_the_table(executable, tmp_path):
    # equal detector levels pin vc at its start, so the loop is open
    table = {5: [2.4e9, 2.7e9, 3.1e9], 9: [1.6e9, 1.8e9, 2.0e9]}
    for band, vc, expected in ((5, 0.42, 2.7e9 + 0.4e9 * 0.07 / 0.14), (9, 0.245, 1.6e9 + 0.2e9 * 0.035 / 0.14)):
        path = written(tmp_path, base_params(f_osc=table, pd_high=vc, pd_low=vc))
        edges = tmp_path / "open.txt"
        model_sim.run(executable, path, "phase_step", band=band, vc=vc, phase_deg=90.0, stop_ns=400, edges_out=edges,
                      pair=0)
        assert 8 * divided_frequency(edges) == pytest.approx(expected, rel=1e-3)


def sampled_phase(path):
    reference, divided = model_sim.read_edges(path)
    times, phase = phase_deg(reference, divided, F_REF)
    return np.array(times), np.array(phase)


def averaged_loop(times, start_deg, kv_per_v=0.77):
    # phase error, vc and vcap of the cycle-averaged linear loop about the 90 deg lock point
    gain = 2 * np.pi * F_REF * kv_per_v
    matrix = np.array([
        [0.0, -gain, 0.0],
        [VDD / (np.pi * R1 * C3), -(1 / R1 + 1 / R2) / C3, 1 / (R2 * C3)],
        [0.0, 1 / (R2 * C), -1 / (R2 * C)],
    ])
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([np.radians(start_deg - 90.0), 0.0, 0.0]))
    states = (vectors @ (weights[:, None] * np.exp(np.outer(rates, times)))).real
    return 90.0 + np.degrees(states[0])


@pytest.mark.parametrize("start_deg", [135.0, 45.0])
def test_phase_step_settles_at_the_lock_phase(executable, tmp_path, start_deg):
    # linear oscillator through 2.0 GHz at vc = 0.35 V, so the loop locks at 90 deg
    line = [2.0e9 * (1 + 0.77 * (vc - 0.35)) for vc in (0.0, VDD)]
    path = written(tmp_path, base_params(vc_point=[0.0, VDD], f_osc={8: line}))
    edges = tmp_path / "step.txt"
    model_sim.run(executable, path, "phase_step", band=8, vc=0.35, phase_deg=start_deg, stop_ns=1200,
                  edges_out=edges, pair=0)
    times, phase = sampled_phase(edges)
    assert phase[0] == pytest.approx(start_deg, abs=2.0)
    assert abs(phase[3] - 90.0) < abs(phase[0] - 90.0) - 5.0
    assert np.max(np.abs(phase - averaged_loop(times - times[0], start_deg))) < 3.0
    assert np.mean(phase[-16:]) == pytest.approx(180 * 0.35 / VDD, abs=1.0)


def test_frequency_step_moves_the_lock_phase(executable, tmp_path):
    # a 2 % faster reference needs 2.04 GHz, so vc rises by 0.02/0.77 V and the phase follows
    line = [2.0e9 * (1 + 0.77 * (vc - 0.35)) for vc in (0.0, VDD)]
    path = written(tmp_path, base_params(vc_point=[0.0, VDD], f_osc={8: line}))
    edges = tmp_path / "freq.txt"
    figures = model_sim.run(executable, path, "freq_step", band=8, vc=0.35, step_pct=2.0, step_ns=200,
                            stop_ns=1500, edges_out=edges, pair=0)
    reference, divided = (np.array(times) for times in model_sim.read_edges(edges))
    step = figures["step_edge_ns"] * 1e-9
    assert np.diff(reference[reference >= step])[:-1] == pytest.approx(4e-9 / 1.02, rel=1e-6)
    before = phase_deg(reference[reference < step], divided[divided < step], F_REF)[1]
    assert before == pytest.approx(90.0, abs=0.5)
    late = reference[-17:-1]
    delay = divided[np.searchsorted(divided, late)] - late
    assert np.mean(delay) * 1.02 * F_REF * 360 == pytest.approx(180 * (0.35 + 0.02 / 0.77) / VDD, abs=1.0)


def test_coldstart_locks_at_every_n(executable, tmp_path):
    path = written(tmp_path, base_params())
    for n in (6, 8, 10):
        figures = model_sim.run(executable, path, "coldstart", n=n)
        assert figures["locked"] == 1
        assert 0 < figures["lock_time_us"] < 4.0
        assert figures["lock_phase_deg"] == pytest.approx(180 * figures["vc_lock"] / VDD, abs=1.0)
        assert figures["end_phase_deg"] == pytest.approx(180 * figures["vc_end"] / VDD, abs=0.2)
        assert figures["slips"] == 0


def test_coldstart_places_the_closing_phase(executable, tmp_path):
    path = written(tmp_path, base_params())
    edges = tmp_path / "cold.txt"
    figures = model_sim.run(executable, path, "coldstart", n=8, close_phase_deg=150.0, edges_out=edges)
    reference, divided = (np.array(times) for times in model_sim.read_edges(edges))
    close = figures["close_ns"] * 1e-9
    # the reference edge that clocked hold low is the one the placement refers to
    times, phase = phase_deg(reference[reference > close - 1 / F_REF], divided[divided > close], F_REF)
    assert phase[0] == pytest.approx(150.0, abs=3.0)
    assert figures["locked"] == 1


def test_lock_point_outside_the_middle_is_counted_apart(executable, tmp_path):
    # every band alike and 2.0 GHz at 0.27 V, so the search ends in band 15 and locks near 69 deg
    line = [2.0e9 * (1 + 0.857 * (vc - 0.27)) for vc in (0.21, 0.35, 0.49)]
    path = written(tmp_path, base_params(f_osc={band: line for band in range(16)}))
    figures = model_sim.run(executable, path, "coldstart", n=8)
    assert figures["band"] == 15
    assert figures["lock_point_outside_middle"] == 1
    assert figures["lock_phase_deg"] == pytest.approx(180 * 0.27 / VDD, abs=3.0)


def test_coldstart_prints_the_bands_it_tries(executable, tmp_path):
    # 2.5 GHz lies between bands 6 and 7 of this table, so the halving search tries 8, 4, 6 and 7
    path = written(tmp_path, base_params())
    figures = model_sim.run(executable, path, "coldstart", n=10)
    assert figures["band"] == 6
    assert figures["trial_bands"][:4] == [8, 4, 6, 7]
    assert set(figures["trial_bands"]) == {4, 6, 7, 8}


# supply step

SUPPLY_KV = 2.0e9 * 0.77
SUPPLY_STEP = dict(vdd_step_v=-0.035, settle_cycles=1150, hold_cycles=400)


def supply_params(**changes):
    # every band alike and 2.0 GHz at 0.35 V, so N = 8 locks at 90 deg whatever band the search ends in
    line = [2.0e9 + SUPPLY_KV * (vc - 0.35) for vc in (0.21, 0.35, 0.49)]
    return base_params(f_osc={band: line for band in range(16)}, **changes)


def stepped_phase(kvdd, step_v=-0.035):
    # settled phase offset with the supply stepped: vc makes up the oscillator's shift and the
    # detector's levels (0 to vdd) scale with the supply
    vc = 0.35 - kvdd * step_v / SUPPLY_KV
    return 180 * vc / (VDD + step_v) - 90.0


def test_zero_supply_slope_changes_nothing(executable, tmp_path):
    plain = model_sim.run(executable, written(tmp_path, supply_params()), "coldstart", n=8, stop_us=8)
    zero = model_sim.run(executable, written(tmp_path, supply_params(kvdd=0.0), "zero.params"), "coldstart", n=8,
                         stop_us=8)
    assert zero == plain
    still = model_sim.run(executable, tmp_path / "zero.params", "supplystep", n=8,
                          **dict(SUPPLY_STEP, vdd_step_v=0.0))
    assert still["lock_time_us"] == plain["lock_time_us"] and still["band"] == plain["band"]
    assert still["supply_step_deg"] < 0.05
    assert still["lock_phase_deg"] == pytest.approx(plain["end_phase_deg"], abs=0.05)


def test_supply_step_follows_the_supply_slope(executable, tmp_path):
    runs = {}
    for kvdd in (0.0, 0.5e9, 1.0e9):
        path = written(tmp_path, supply_params(kvdd=kvdd), f"k{kvdd:g}.params")
        runs[kvdd] = model_sim.run(executable, path, "supplystep", n=8, **SUPPLY_STEP)
        assert runs[kvdd]["slips"] == 0 and runs[kvdd]["lock_losses"] == 0
        assert runs[kvdd]["lock_phase_deg"] == pytest.approx(90.0, abs=0.5)
        assert runs[kvdd]["step_phase_deg"] == pytest.approx(stepped_phase(kvdd), abs=0.3)
        assert runs[kvdd]["supply_step_deg"] >= abs(runs[kvdd]["step_phase_deg"])

    # a lower supply slows the oscillator, so clk_div falls further behind
    assert 0 < runs[0.0]["step_phase_deg"] < runs[0.5e9]["step_phase_deg"] < runs[1.0e9]["step_phase_deg"]
    assert runs[1.0e9]["supply_step_deg"] / runs[0.5e9]["supply_step_deg"] == pytest.approx(2.0, rel=0.25)

    # a negative slope pulls the phase the other way
    path = written(tmp_path, supply_params(kvdd=-1.0e9), "negative.params")
    negative = model_sim.run(executable, path, "supplystep", n=8, **SUPPLY_STEP)
    assert negative["step_phase_deg"] == pytest.approx(stepped_phase(-1.0e9), abs=0.3)
    assert negative["step_phase_deg"] < 0


def test_supply_step_that_drops_the_lock_is_not_measured(executable, tmp_path):
    path = written(tmp_path, supply_params(kvdd=3.0e9))
    figures = model_sim.run(executable, path, "supplystep", n=8, **SUPPLY_STEP)
    assert figures["slips"] > 0
    assert "supply_step_deg" not in figures


def test_supply_step_needs_whole_holds(executable, tmp_path):
    path = written(tmp_path, supply_params())
    with pytest.raises(ModelError, match="less than 300 ns"):
        model_sim.run(executable, path, "supplystep", n=8, **dict(SUPPLY_STEP, hold_cycles=50))
    with pytest.raises(ModelError, match="required"):
        model_sim.run(executable, path, "supplystep", n=8, settle_cycles=1150, hold_cycles=400)


def test_supplystep_output_withholds_the_figure_after_a_slip():
    text = ("locked = 1\nlock_time_us = 3.3\nband = 8\nlock_phase_deg = 90\nstep_phase_deg = 11\n"
            "slips = 0\nlock_losses = 0\nsupply_step_deg = 30\nsim_seconds = 6e-06\nassert_failures = 0\n"
            "model_run_complete\n")
    assert model_sim.parse_output(text, "supplystep")["supply_step_deg"] == 30
    with pytest.raises(ModelError, match="is given with 1 slips"):
        model_sim.parse_output(text.replace("slips = 0", "slips = 1"), "supplystep")
    with pytest.raises(ModelError, match="is missing"):
        model_sim.parse_output(text.replace("supply_step_deg = 30\n", ""), "supplystep")
    slipped = text.replace("slips = 0", "slips = 1").replace("supply_step_deg = 30\n", "")
    assert model_sim.parse_output(slipped, "supplystep")["slips"] == 1


def test_divider_range_assertion(executable, tmp_path):
    # band 8 at level 8 runs at 8.8 GHz, above the divider's tested range
    line = [8.0e9, 8.8e9, 9.6e9]
    path = written(tmp_path, base_params(f_osc={band: line for band in range(16)}))
    with pytest.raises(ModelError, match="divider_input_range"):
        model_sim.run(executable, path, "coldstart", n=8, stop_us=2, expect_nolock=1)


# driver errors

def test_output_parsing():
    good = "first_ref_ns = 12.5\nref_edges = 10\ndiv_edges = 11\nsim_seconds = 6e-07\nassert_failures = 0\n"
    done = "model_run_complete\n- benches/model_tb.sv:1: Verilog $finish\n"
    figures = model_sim.parse_output(good + done, "phase_step")
    assert figures["ref_edges"] == 10 and figures["first_ref_ns"] == 12.5
    with pytest.raises(ModelError, match="model_run_complete"):
        model_sim.parse_output(good, "phase_step")
    with pytest.raises(ModelError, match="lacks div_edges"):
        model_sim.parse_output(good.replace("div_edges = 11\n", "") + done, "phase_step")
    with pytest.raises(ModelError, match="does not parse"):
        model_sim.parse_output("ref edges: 10\n" + good + done, "phase_step")
    with pytest.raises(ModelError, match="not a number"):
        model_sim.parse_output(good.replace("12.5", "12,5") + done, "phase_step")
    failed = "assertion cycle_slip failed at 3000.000 ns: 2 clk_div rising edges\n"
    with pytest.raises(ModelError, match="cycle_slip"):
        model_sim.parse_output(failed + good.replace("assert_failures = 0", "assert_failures = 1") + done,
                               "phase_step")


def test_coldstart_output_needs_lock_figures():
    text = ("locked = 1\nlock_time_us = 3.3\nband = 8\nlevel = 7\nlock_phase_deg = 88\nslips = 0\n"
            "out_of_range = 0\nsim_seconds = 6e-06\nlock_point_outside_middle = 0\nassert_failures = 0\n"
            "model_run_complete\n")
    with pytest.raises(ModelError, match="vc_lock"):
        model_sim.parse_output(text, "coldstart")
    with pytest.raises(ModelError, match="slips"):
        model_sim.parse_output(text.replace("slips = 0", "slips = 2\nvc_lock = 0.35"), "coldstart")


def test_coldstart_output_collects_the_trial_bands():
    text = ("locked = 1\nlock_time_us = 3.3\nband = 6\nlevel = 7\nlock_phase_deg = 88\n"
            "vc_lock = 0.35\nslips = 0\nout_of_range = 0\nsim_seconds = 6e-06\n"
            "lock_point_outside_middle = 0\nassert_failures = 0\nmodel_run_complete\n")
    trials = "trial band 8\ntrial band 4\ntrial band 6\ntrial band 7\n"
    assert model_sim.parse_output(trials + text, "coldstart")["trial_bands"] == [8, 4, 6, 7]
    assert "trial_bands" not in model_sim.parse_output(text, "coldstart")
    with pytest.raises(ModelError, match="not a band"):
        model_sim.parse_output("trial band 16\n" + text, "coldstart")
    with pytest.raises(ModelError, match="does not parse"):
        model_sim.parse_output("trial band -1\n" + text, "coldstart")


def test_read_edges_rejects_garbled(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("r 1.0e-9\nd 1.5e-9\nr 5.0e-9\n")
    assert model_sim.read_edges(path) == ([1.0e-9, 5.0e-9], [1.5e-9])
    for text in ("r 1.0e-9\nx 2e-9\nd 3e-9\n", "r 1.0e-9\nd\n", "r 2e-9\nr 1e-9\nd 3e-9\n", "r 1e-9\n"):
        path.write_text(text)
        with pytest.raises(ModelError):
            model_sim.read_edges(path)


def test_run_and_build_failures(executable, tmp_path, monkeypatch):
    path = written(tmp_path, base_params())
    with pytest.raises(ModelError, match="no model executable"):
        model_sim.run(tmp_path / "Vnothing", path, "coldstart", n=8)
    with pytest.raises(ModelError, match="required"):
        model_sim.run(executable, path, "phase_step", band=8, vc=0.35, stop_ns=40)
    with pytest.raises(ModelError, match="not a number"):
        model_sim.run(executable, path, "phase_step", band=8, vc="0.35V", phase_deg=45, stop_ns=40,
                      edges_out=tmp_path / "edges.txt")
    with pytest.raises(ModelError, match="no lock"):
        model_sim.run(executable, path, "coldstart", n=8, stop_us=1)
    assert model_sim.run(executable, path, "coldstart", n=8, stop_us=1, expect_nolock=1)["locked"] == 0

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="verilator is not on the PATH"):
        model_sim.build(tmp_path / "nobuild")


def test_build_reports_a_compile_error(tmp_path, monkeypatch):
    root = tmp_path / "root"
    for folder in ("rtl", "model", "benches"):
        (root / folder).mkdir(parents=True)
    (root / "model" / "broken.sv").write_text("module broken; initial x = ; endmodule\n")
    (root / "benches" / "model_tb.sv").write_text("module model_tb; broken b (); endmodule\n")
    monkeypatch.setattr(model_sim, "ROOT", root)
    with pytest.raises(ModelError, match="failed to build"):
        model_sim.build(tmp_path / "build")


# loop filter from the netlist

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends other

.subckt loop_filter vss in_a in_b vc vcap
R1a in_a vc {200k*res_scale}
R1b vc in_b {200k*res_scale}
R2 vc vcap
+ {13k*res_scale} $ zero
C1 vcap vss {15p*cap_scale}
C3 vc vss {1p*cap_scale}
.ends loop_filter
"""


def test_filter_from_netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_RES_SCALE", "1.2")
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "0.8")
    values = model_sim.filter_from_netlist(path)
    assert values == pytest.approx({"r1": 120e3, "r2": 15.6e3, "c": 12e-12, "c3": 0.8e-12})
    assert model_sim.filter_from_netlist(path, res_scale=0.8, cap_scale=1.2)["c"] == pytest.approx(18e-12)


def test_filter_from_netlist_failures(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    monkeypatch.delenv("SIGNOFF_RES_SCALE", raising=False)
    path.write_text(NETLIST)
    with pytest.raises(ModelError, match="SIGNOFF_RES_SCALE"):
        model_sim.filter_from_netlist(path, cap_scale=1.0)
    for text, message in (
        (NETLIST.replace("loop_filter", "lp_filter"), "no loop_filter"),
        (NETLIST.replace("C3 vc vss {1p*cap_scale}\n", ""), "lacks c3"),
        (NETLIST.replace("R1b vc in_b {200k*res_scale}\n", ""), "lacks r1b"),
        (NETLIST.replace("{1p*cap_scale}", "{1p*cap_scal}"), "unknown parameter"),
        (NETLIST.replace("C1 vcap vss", "C1 vc vss"), "second element"),
    ):
        path.write_text(text)
        with pytest.raises(ModelError, match=message):
            model_sim.filter_from_netlist(path, res_scale=1.0, cap_scale=1.0)
    with pytest.raises(ModelError, match="no such file"):
        model_sim.filter_from_netlist(tmp_path / "absent.spice", res_scale=1.0, cap_scale=1.0)


# delay line of the pair

def line_params(**changes):
    line = {"dll_enable": 1, "dll_min_delay": 300e-12, "dll_max_delay": 2.5e-9, "dll_tau": 30e-9,
            "dll_ref_delay": 1.0e-9, "dll_div_delay": 1.0e-9, "dll_period": 4e-9}
    line.update(changes)
    return base_params(**line)


def test_replica_delay_moves_the_lock_phase_by_half_its_share(executable, tmp_path):
    # XOR2 carries half of Kd, so a replica 100 ps (9 degrees) slow moves the lock by 4.5 degrees
    phases = {}
    for name, div_delay in (("equal", 1.0e-9), ("slow", 1.1e-9), ("fast", 0.9e-9)):
        path = written(tmp_path, line_params(dll_div_delay=div_delay), f"{name}.params")
        figures = model_sim.run(executable, path, "coldstart", n=8)
        assert figures["locked"] == 1 and figures["slips"] == 0
        phases[name] = figures["end_phase_deg"]
    assert phases["slow"] - phases["equal"] == pytest.approx(-4.5, abs=0.5)
    assert phases["fast"] - phases["equal"] == pytest.approx(4.5, abs=0.5)


def test_line_figures_are_needed_with_the_pair(executable, tmp_path):
    good = written(tmp_path, line_params()).read_text()
    step = dict(vc=0.35, phase_deg=45.0, stop_ns=40, edges_out=tmp_path / "edges.txt")
    missing = tmp_path / "missing.params"
    missing.write_text(good.replace("dll_div_delay 0 0", "# dll_div_delay 0 0"))
    with pytest.raises(ModelError, match="dll_div_delay missing"):
        model_sim.run(executable, missing, "phase_step", band=8, **step)
    long = written(tmp_path, line_params(dll_ref_delay=2.5e-9), "long.params")
    with pytest.raises(ModelError, match="half of dll_period"):
        model_sim.run(executable, long, "phase_step", band=8, **step)


def linear_line(**changes):
    # an oscillator through 2.0 GHz at vc = 0.35 V, so the loop locks at 90 deg
    line = [2.0e9 * (1 + 0.77 * (vc - 0.35)) for vc in (0.0, VDD)]
    return line_params(vc_point=[0.0, VDD], f_osc={8: line}, **changes)


def test_steps_run_with_the_pair_engaged(executable, tmp_path):
    # a replica 100 ps slow moves the lock 4.5 deg early with the pair, and not with XOR1 alone
    settled = {}
    for name, div_delay, pair in (("equal", 1.0e-9, 1), ("slow", 1.1e-9, 1), ("single", 1.1e-9, 0)):
        path = written(tmp_path, linear_line(dll_div_delay=div_delay), f"{name}.params")
        edges = tmp_path / f"{name}.txt"
        figures = model_sim.run(executable, path, "phase_step", band=8, vc=0.35, phase_deg=135.0, stop_ns=1500,
                                edges_out=edges, pair=pair)
        assert figures["assert_failures"] == 0
        _, phase = sampled_phase(edges)
        assert phase[0] == pytest.approx(135.0, abs=1.0)
        settled[name] = np.mean(phase[-16:])
    assert settled["equal"] == pytest.approx(90.0, abs=1.0)
    assert settled["slow"] - settled["equal"] == pytest.approx(-4.5, abs=0.5)
    assert settled["single"] == pytest.approx(settled["equal"], abs=0.2)


def test_frequency_step_with_the_pair_retunes_the_line(executable, tmp_path):
    # the line follows the shorter period, so the pair's lock phase is that of XOR1 alone
    path = written(tmp_path, linear_line())
    ends = {}
    for pair in (1, 0):
        edges = tmp_path / f"freq{pair}.txt"
        model_sim.run(executable, path, "freq_step", band=8, vc=0.35, step_pct=2.0, step_ns=200, stop_ns=1500,
                      edges_out=edges, pair=pair)
        reference, divided = (np.array(times) for times in model_sim.read_edges(edges))
        late = reference[-17:-1]
        ends[pair] = np.mean(divided[np.searchsorted(divided, late)] - late) * 1.02 * F_REF * 360
    assert ends[1] == pytest.approx(180 * (0.35 + 0.02 / 0.77) / VDD, abs=1.0)
    assert ends[1] == pytest.approx(ends[0], abs=0.3)


def test_the_pair_needs_the_line_in_the_parameter_file(executable, tmp_path):
    path = written(tmp_path, base_params())
    with pytest.raises(ModelError, match="dll_enable 0"):
        model_sim.run(executable, path, "phase_step", band=8, vc=0.35, phase_deg=45.0, stop_ns=40,
                      edges_out=tmp_path / "edges.txt")


# retimer and the DLL turned round

def retimed(**changes):
    return line_params(**{"retime_enable": 1, "retime_delay": 40e-12, **changes})


def test_retimer_parameters_are_checked(executable, tmp_path):
    good = written(tmp_path, retimed()).read_text()
    for old, new, message in (("retime_delay 0 0 4e-11", "retime_delay 0 0 -4e-11", "must not be negative"),
                              ("retime_delay 0 0 4e-11", "# none", "retime_delay missing"),
                              ("retime_enable 0 0 1", "retime_enable 0 0 2", "retime_enable must be 0 or 1"),
                              ("retime_enable 0 0 1", "retime_enable 0 0 0", "retime_delay given with retime_enable 0")):
        assert old in good
        path = tmp_path / "bad.params"
        path.write_text(good.replace(old, new))
        with pytest.raises(ModelError, match=message):
            model_sim.run(executable, path, "coldstart", n=8)


def test_the_ruler_locks_to_a_quarter_period_at_every_n(executable, tmp_path):
    path = written(tmp_path, retimed())
    for n in (6, 8, 10):
        figures = model_sim.run(executable, path, "coldstart", n=n)
        assert figures["locked"] == 1 and figures["slips"] == 0
        assert figures["ruler_delay_ps"] == pytest.approx(1000.0, abs=2.0)
        assert figures["line_delay_ps"] == pytest.approx(1000.0, abs=2.0)


def test_a_slow_reference_line_moves_the_lock_phase_late(executable, tmp_path):
    # the reference line 100 ps (9 deg) longer than the ruler moves the lock by half of it, 4.5 deg later
    phases = {}
    for name, ref_delay in (("equal", 1.0e-9), ("slow", 1.1e-9)):
        path = written(tmp_path, retimed(dll_ref_delay=ref_delay), f"{name}.params")
        figures = model_sim.run(executable, path, "coldstart", n=8)
        assert figures["ruler_delay_ps"] == pytest.approx(1000.0, abs=2.0)
        phases[name] = figures["end_phase_deg"]
        if name == "slow":
            assert figures["line_delay_ps"] == pytest.approx(1100.0, abs=2.0)
    assert phases["slow"] - phases["equal"] == pytest.approx(4.5, abs=0.5)


def test_retimed_steps_place_the_reference_against_div_i(executable, tmp_path):
    line = [2.0e9 * (1 + 0.77 * (vc - 0.35)) for vc in (0.0, VDD)]
    for name, delay in (("short", 10e-12), ("long", 90e-12)):
        path = written(tmp_path, retimed(vc_point=[0.0, VDD], f_osc={8: line}, retime_delay=delay), f"{name}.params")
        edges = tmp_path / f"{name}.txt"
        model_sim.run(executable, path, "phase_step", band=8, vc=0.35, phase_deg=135.0, stop_ns=1500, edges_out=edges)
        _, phase = sampled_phase(edges)
        assert phase[0] == pytest.approx(135.0, abs=1.0)
        assert np.mean(phase[-16:]) == pytest.approx(90.0, abs=1.0)
