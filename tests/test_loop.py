import math
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

REF = loop.REF_PERIOD


def source_edges(lines):
    # rising edges of the written-out reference at half of a 0.7 V supply
    text = " ".join(line.lstrip("+ ") for line in lines[1:])
    words = text.replace(")", " ").split()
    times = [float(word.rstrip("n")) * 1e-9 for word in words[0::2]]
    values = [0.7 if word == "{vdd}" else float(word) for word in words[1::2]]
    rises = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < 0.35 <= v1:
            rises.append(t0 + (t1 - t0) * (0.35 - v0) / (v1 - v0))
    return np.array(rises)


def test_stepped_reference_periods():
    lines = loop.stepped_reference(12.3, 4, 2.0, 10)
    assert re.match(r"^vref ref_source 0 pwl\($", lines[0])
    rises = source_edges(lines)
    assert len(rises) == 10
    assert rises[0] == pytest.approx(12.31e-9, abs=2e-15)
    assert np.diff(rises)[:4] == pytest.approx(np.full(4, REF), abs=2e-15)
    assert np.diff(rises)[4:] == pytest.approx(np.full(5, REF / 1.02), abs=2e-15)

    # a negative step lengthens the period
    rises = source_edges(loop.stepped_reference(12.3, 4, -2.0, 10))
    assert np.diff(rises)[4:] == pytest.approx(np.full(5, REF / 0.98), abs=2e-15)


def locked_edges(step_pct, tau=60e-9, ringing=False, slip_at=None, count=None):
    # reference with the step at edge STEP_LEAD_CYCLES, and a divided clock whose frequency
    # follows a first-order rise, or a damped ringing with 23.4 % overshoot
    count = count or loop.STEP_LEAD_CYCLES + loop.STEP_AFTER_CYCLES + 4
    periods = np.where(np.arange(count) < loop.STEP_LEAD_CYCLES, REF, REF / (1 + 0.01 * step_pct))
    ref = 12e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    t_step = ref[loop.STEP_LEAD_CYCLES]
    f_before = loop.F_TARGET
    f_after = f_before * (1 + 0.01 * step_pct)
    edges = [ref[0] + 0.25 * REF]
    while edges[-1] < ref[-1] - REF:
        t = edges[-1] - t_step
        if t < 0:
            share = 0.0
        elif ringing:
            share = 1 - math.exp(-t / tau) * math.cos(2 * t / tau)
        else:
            share = 1 - math.exp(-t / tau)
        edges.append(edges[-1] + loop.RATIO / (f_before + (f_after - f_before) * share))
    divided = np.array(edges)
    if slip_at is not None:
        divided = np.delete(divided, slip_at)
    return ref, divided


def test_step_figures_known_answer(capsys):
    ref, divided = locked_edges(2.0)
    (settle, overshoot), trace = loop.step_figures_of("schematic", ref, divided, 2.0)
    assert settle == pytest.approx(60e-9 * math.log(20.0), abs=5e-9)
    assert overshoot == 0.0
    assert "0 slipped cycles" in trace

    ref, divided = locked_edges(-2.0, tau=30e-9, ringing=True)
    (_, overshoot_down), _ = loop.step_figures_of("schematic", ref, divided, -2.0)
    ref, divided = locked_edges(2.0, tau=30e-9, ringing=True)
    (_, overshoot_up), _ = loop.step_figures_of("schematic", ref, divided, 2.0)
    peak = 1 - math.exp(-1.339) * math.cos(2 * 1.339)
    assert overshoot_up == pytest.approx(peak - 1, rel=0.03)
    assert overshoot_down == pytest.approx(overshoot_up, rel=0.05)

    # the wrong sign of step for the edges gives no figures
    ref, divided = locked_edges(2.0, count=loop.STEP_LEAD_CYCLES + loop.STEP_AFTER_CYCLES + 12)
    found, _ = loop.step_figures_of("schematic", ref, divided, -2.0)
    assert "never settles" in found


def test_step_figures_slip_and_short_record():
    ref, divided = locked_edges(2.0, slip_at=60)
    found, trace = loop.step_figures_of("model", ref, divided, 2.0)
    assert found == "slipped a cycle"
    assert "1 slipped cycles" in trace
    ref, divided = locked_edges(2.0, count=40)
    with pytest.raises(loop.BenchError):
        loop.step_figures_of("model", ref, divided, 2.0)


def test_step_cycles():
    # 231 ns / 0.8 over 3.9216 ns periods is 73.6, so 74 cycles, 16 to confirm and 2 spare;
    # a step down has 4.0816 ns periods and 71 cycles
    assert loop.step_cycles((231e-9, 0.12), 2.0) == 92
    assert loop.step_cycles((231e-9, 0.12), -2.0) == 89
    assert loop.step_cycles((400e-9, 0.12), 2.0) == loop.STEP_AFTER_CYCLES
    assert loop.step_cycles("slipped a cycle", 2.0) == loop.STEP_AFTER_CYCLES


def test_agreement():
    figures = {"freq_settle_ns_schematic": 200.0, "freq_settle_ns_model": 220.0,
               "freq_overshoot_pct_schematic": 10.0, "freq_overshoot_pct_model": 8.0}
    misses = []
    loop.agreement(figures, "freq", misses)
    assert figures["freq_settle_err_pct"] == pytest.approx(10.0)
    assert figures["freq_overshoot_err_pct"] == pytest.approx(20.0)
    assert not misses

    figures.update(freq_overshoot_pct_schematic=0.0, freq_overshoot_pct_model=3.0)
    del figures["freq_overshoot_err_pct"]
    loop.agreement(figures, "freq", misses)
    assert "freq_overshoot_err_pct" not in figures
    assert misses


def test_both_runs_names_the_missing_run():
    figures, misses = loop.both_runs("freq", {"schematic": (250e-9, 0.14), "model": "slipped a cycle"})
    assert figures == {"freq_settle_ns_schematic": pytest.approx(250.0), "freq_overshoot_pct_schematic": pytest.approx(14.0)}
    assert misses == ["the model run slipped a cycle"]
    figures, misses = loop.both_runs("phase", {"schematic": (200e-9, 0.10), "model": (180e-9, 0.12)})
    assert figures["phase_settle_err_pct"] == pytest.approx(10.0)
    assert figures["phase_overshoot_err_pct"] == pytest.approx(20.0)
    assert not misses


def test_trace_phase_error_and_vc(tmp_path):
    # divided edges 1 ns after each reference edge are 90 deg at 250 MHz, 10 deg past a lock phase of 80
    ref = 10e-9 + REF * np.arange(5)
    divided = ref + np.array([1.0, 1.0, 1.2, 1.0, 0.8]) * 1e-9
    t = np.array([0.0, 40e-9])
    vc = np.array([0.3, 0.7])
    path = tmp_path / "trace.csv"
    loop.write_trace(path, ref, divided, t, vc, 80.0)
    rows = [line.split(",") for line in path.read_text().splitlines()]
    assert rows[0] == ["time_ns", "phase_error_deg", "vc_v"]
    assert [float(row[0]) for row in rows[1:]] == pytest.approx([10, 14, 18, 22, 26])
    assert [float(row[1]) for row in rows[1:]] == pytest.approx([10, 10, 28, 10, -8])
    assert [float(row[2]) for row in rows[1:]] == pytest.approx([0.4, 0.44, 0.48, 0.52, 0.56])


def test_model_vc_record(tmp_path):
    path = tmp_path / "model_vc.txt"
    path.write_text("1.0e-08 0.35\n1.4e-08 0.36\n")
    times, values = loop.read_model_vc(path)
    assert list(times) == [1.0e-08, 1.4e-08]
    assert list(values) == [0.35, 0.36]
    for text, message in (("1.0e-08\n", "expected 'TIME VC'"), ("1.0e-08 vc\n", "expected 'TIME VC'"),
                          ("1.0e-08 0.35\n", "too few")):
        path.write_text(text)
        with pytest.raises(loop.BenchError, match=message):
            loop.read_model_vc(path)
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.read_model_vc(tmp_path / "nothere.txt")


def test_trace_failure_keeps_the_run(capsys):
    def failing():
        raise loop.MeasureError("no divided clock edges")
    loop.traced(failing)
    assert "no trace written (no divided clock edges)" in capsys.readouterr().err


def fake_bands(centre_band, centre_tap, step=1.12, span=1.24):
    # band b at tap t: a 24 % span over the window, 12 % apart, 2.0 GHz at centre_tap of centre_band
    def frequency(band, tap):
        return loop.F_TARGET * step ** (centre_band - band) * span ** ((tap - centre_tap) / 15)
    return frequency


def choose_with(monkeypatch, frequency):
    swept = []

    def sweep(setup, bands, index):
        swept.append(list(bands))
        return {(band, tap): frequency(band, tap) for band in bands for tap in loop.SWEEP_TAPS}

    monkeypatch.setattr(loop, "sweep", sweep)
    band, spot, _ = loop.choose_band(None)
    return band, spot, swept


def best_band(frequency):
    middle = (loop.TAPS - 1) / 2
    spots = {}
    for band in range(loop.BANDS):
        low, high = frequency(band, 0), frequency(band, 15)
        if low <= loop.F_TARGET <= high:
            spots[band] = float(np.interp(loop.F_TARGET, [low, high], [0, 15]))
    return min(spots, key=lambda band: abs(spots[band] - middle))


@pytest.mark.parametrize("centre_band, centre_tap", [(8, 7.6), (5, 5.0), (5, 10.2), (12, 9.3), (0, 3.0),
                                                      (15, 12.5)])
def test_choose_band_finds_the_band_nearest_the_middle(monkeypatch, centre_band, centre_tap):
    frequency = fake_bands(centre_band, centre_tap)
    band, spot, swept = choose_with(monkeypatch, frequency)
    assert band == best_band(frequency)
    assert sum(len(bands) for bands in swept) <= 3


def test_choose_band_takes_the_slower_neighbour_when_it_is_nearer(monkeypatch):
    # 2.0 GHz at tap 1.5 of band 6 puts it at tap 9.6 of band 7, which is nearer the middle
    frequency = fake_bands(6, 1.5)
    band, spot, swept = choose_with(monkeypatch, frequency)
    assert band == 7 == best_band(frequency)
    expected = np.interp(loop.F_TARGET, [frequency(7, 0), frequency(7, 15)], [0, 15])
    assert spot == pytest.approx(expected, abs=1e-9)
    assert 9.0 < spot < 9.5


def test_phase_range_known_answer_and_a_slip():
    period = 1 / loop.F_REF
    ref = 10e-9 + period * np.arange(40)
    phases = np.full(39, 90.0)
    phases[7], phases[20] = 31.5, 152.25
    divided = ref[:-1] + phases / 360.0 * period
    assert loop.phase_range(ref, divided) == pytest.approx((31.5, 152.25), abs=1e-9)

    # the same run late by a quarter period reads 90 deg more at both ends
    assert loop.phase_range(ref, divided + period / 4) == pytest.approx((121.5, 242.25), abs=1e-9)

    # an edge left out is a slip, and there is no range
    with pytest.raises(loop.BenchError, match="slipped"):
        loop.phase_range(ref, np.delete(divided, 12))


def supply_edges(lead, low, back, extra=2):
    # reference edges and one divided edge a cycle, at the phases given for each cycle of the
    # lead, the low supply and the supply back, with a spare cycle after them
    phases = np.concatenate((lead, low, back, np.full(extra, back[-1])))
    ref = 12e-9 + REF * np.arange(len(phases) + 1)
    divided = ref[:-1] + phases / 360.0 * REF
    return ref, divided


def held_phases(start, peak, final, cycles=loop.SUPPLY_HOLD_CYCLES):
    # from start to peak over three cycles, then an exponential tail onto final
    k = np.arange(cycles)
    return np.where(k < 3, start + (peak - start) * k / 3, final + (peak - final) * np.exp(-(k - 3) / 12.0))


def supply_run(lead, low, back, **kwargs):
    return loop.supply_figures(*loop.supply_cycles(*supply_edges(lead, low, back, **kwargs)))


def test_supply_step_known_answer(capsys):
    lead = np.array([79.5, 80.5, 79.0, 81.0])
    low = held_phases(80.0, 117.5, 90.0)
    back = held_phases(90.0, 68.0, 81.0)
    figures = supply_run(lead, low, back)
    assert figures["supply_lock_phase_deg"] == pytest.approx(80.0, abs=1e-9)
    assert figures["supply_step_deg"] == pytest.approx(37.5, abs=1e-9)
    assert figures["supply_low_final_deg"] == pytest.approx(low[-1], abs=1e-9)
    assert figures["supply_back_final_deg"] == pytest.approx(back[-1], abs=1e-9)
    assert "lock phase 80.00 deg" in capsys.readouterr().err

    # a deeper dip than the rise gives the excursion its size, whatever the sign
    low = held_phases(80.0, 35.0, 72.0)
    back = held_phases(72.0, 100.0, 79.0)
    assert supply_run(lead, low, back)["supply_step_deg"] == pytest.approx(45.0, abs=1e-9)
    assert supply_run(lead, 160.0 - low, 160.0 - back)["supply_step_deg"] == pytest.approx(45.0, abs=1e-9)


def test_supply_step_edges_split_at_the_steps():
    lead = np.full(loop.STEP_LEAD_CYCLES, 80.0)
    ref, divided = supply_edges(lead, held_phases(80.0, 110.0, 90.0), held_phases(90.0, 70.0, 80.0))
    starts, phase, slips, down, back = loop.supply_cycles(ref, divided)
    assert down == ref[loop.STEP_LEAD_CYCLES]
    assert back == ref[loop.STEP_LEAD_CYCLES + loop.SUPPLY_HOLD_CYCLES]
    assert len(starts) == loop.STEP_LEAD_CYCLES + 2 * loop.SUPPLY_HOLD_CYCLES
    assert slips == 0


def test_supply_step_slip_fails():
    lead = np.full(4, 80.0)
    ref, divided = supply_edges(lead, held_phases(80.0, 170.0, 90.0), held_phases(90.0, 70.0, 80.0))
    cycles = loop.supply_cycles(ref, np.delete(divided, 40))
    assert cycles[2] == 1
    with pytest.raises(loop.BenchError, match="1 slipped cycles .* no supply_step_deg"):
        loop.supply_figures(*cycles)

    # two divided edges in one cycle are a slip as well
    cycles = loop.supply_cycles(ref, np.sort(np.append(divided, divided[50] + 0.3 * REF)))
    with pytest.raises(loop.BenchError, match="slipped"):
        loop.supply_figures(*cycles)


def test_supply_step_garbled_records_fail():
    lead = np.full(4, 80.0)
    ref, divided = supply_edges(lead, held_phases(80.0, 110.0, 90.0), held_phases(90.0, 70.0, 80.0))

    # a divided clock that stops, a record cut short and edges out of order
    with pytest.raises(loop.BenchError, match="covers 100 of the 154 reference cycles"):
        loop.supply_cycles(ref, divided[:101])
    with pytest.raises(loop.BenchError, match="reference edges, 155 needed"):
        loop.supply_cycles(ref[:120], divided)
    swapped = divided.copy()
    swapped[30], swapped[31] = swapped[31], swapped[30]
    with pytest.raises(loop.MeasureError, match="not strictly increasing"):
        loop.supply_cycles(ref, swapped)
    ref[10] = np.nan
    with pytest.raises(loop.MeasureError, match="NaN"):
        loop.supply_cycles(ref, divided)


def test_stepped_supply_and_its_check():
    line, = loop.stepped_supply(26.0, 326.0)
    words = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    assert times == [0.0, 26.0, 27.0, 326.0, 327.0]
    assert words[1::2] == ["{vdd}", "{vdd}", "{vdd-0.035}", "{vdd-0.035}", "{vdd}"]
    assert line.startswith("vcore vdd_core 0 pwl(")

    t = np.array([0.0, 26.0, 27.0, 326.0, 327.0, 700.0]) * 1e-9
    columns = {"time": t, "v(vdd_core)": np.array([0.665, 0.665, 0.63, 0.63, 0.665, 0.665])}
    loop.check_supply(columns, 0.665, 26e-9, 326e-9)
    columns["v(vdd_core)"] = np.full(6, 0.665)
    with pytest.raises(loop.BenchError, match="core supply is 0.6650 V at 176.0 ns, not 0.6300 V"):
        loop.check_supply(columns, 0.665, 26e-9, 326e-9)


def test_supply_step_is_its_own_bench():
    with pytest.raises(loop.BenchError, match="--supply-step does not run"):
        loop.main(["--away", "--supply-step"])
    with pytest.raises(SystemExit):
        loop.main(["--step"])


# both decks from one characterisation

SETUP = loop.Setup


def fake_setup(folder):
    setup = object.__new__(SETUP)
    setup.work = folder
    setup.taps = {tap: 0.21 + 0.0187 * tap for tap in range(loop.TAPS)}
    setup.worst_rounding = False
    setup.pair_on = True
    setup.dll_vctl = None
    setup.dll_line = None
    setup.dll_nodes = ["dll_vctl", "xquad.xpump.vpump"]
    setup.behav = []
    setup.vdd = 0.7
    return setup


LINE = {"dll_min_delay": 300e-12, "dll_max_delay": 2.5e-9, "dll_tau": 30e-9, "dll_ref_delay": 1.0e-9,
        "dll_div_delay": 1.01e-9, "dll_period": 4e-9, "settle_s": 90e-9, "vctl": 0.30612, "vfloor": 0.2}
POINT = (8, 0.35177, 10e-9 + 2.0 * REF * np.arange(1, 8), (0.35, 2.0e9), 90.45)


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    # the simulations give steady-state edges with a first-order frequency step
    made = {}

    def step_edges(step_pct):
        made.setdefault("step_pct", step_pct)
        return locked_edges(step_pct, tau=30e-9)

    monkeypatch.setattr(loop, "Setup", lambda: fake_setup(tmp_path))
    monkeypatch.setattr(loop, "lock_point", lambda setup: POINT)
    monkeypatch.setattr(loop, "dll_level", lambda setup: dict(LINE))
    monkeypatch.setattr(loop, "profile", lambda setup, band, level, direction, held: [(0.3, 1.9e9), (0.4, 2.1e9)])
    monkeypatch.setattr(loop, "model_freq_step", lambda setup, band, level, step_pct, *rest: step_edges(step_pct))
    monkeypatch.setattr(loop, "step_run", lambda setup, band, tap, level, start, step_pct, after:
                        (*step_edges(step_pct), 0.0))

    def phase_step(deck, point):
        made["phase_folder"] = deck.setup.work
        deck.put("lock_drift_deg", "0.2860")
        deck.put("phase_low_deg", "46.1000")
        deck.put("phase_high_deg", "135.2000")

    monkeypatch.setattr(loop, "phase_step", phase_step)
    return made


def printed(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return [name for name, _ in pairs], dict(pairs)


def test_both_decks_print_their_figures_once(stubbed, capsys, tmp_path):
    loop.main([])
    names, values = printed(capsys.readouterr().out)
    assert len(names) == len(set(names))
    assert names[:2] == ["band", "level_v"]
    assert values["band"] == "8" and values["level_v"] == "0.35177"
    assert {"lock_drift_deg", "phase_low_deg", "phase_high_deg"} <= set(names)
    assert {"lock_phase_deg", "step_pct", "step_after_cycles", "step_phase_low_deg", "step_phase_high_deg",
            "freq_settle_ns_schematic", "freq_settle_ns_model", "freq_overshoot_pct_schematic",
            "freq_overshoot_pct_model", "freq_settle_err_pct", "freq_overshoot_err_pct"} <= set(names)
    assert float(values["freq_settle_err_pct"]) == 0.0

    # a lock phase above 90 deg steps the reference down, and the decks keep folders of their own
    assert values["step_pct"] == "-2"
    assert stubbed["phase_folder"] == tmp_path / "phase_step"
    assert (tmp_path / "freq_step").is_dir()


def test_the_dll_level_reaches_the_closed_loop_decks(stubbed, monkeypatch, capsys):
    seen = {}
    monkeypatch.setattr(loop, "phase_step", lambda deck, point: seen.update(vctl=deck.setup.dll_vctl,
                                                                             pair=deck.setup.pair_on))
    loop.main([])
    _, values = printed(capsys.readouterr().out)
    assert values["dll_vctl_v"] == "0.30612"
    assert seen == {"vctl": 0.30612, "pair": True}


def test_the_dll_benchs_own_lines_are_no_figures(stubbed, monkeypatch, capsys):
    def level(setup):
        print("delay_err_ps = 0.179")
        return dict(LINE)

    monkeypatch.setattr(loop, "dll_level", level)
    loop.main([])
    captured = capsys.readouterr()
    assert "delay_err_ps" not in printed(captured.out)[0]
    assert "dll lock run: delay_err_ps 0.179" in captured.err and " = " not in captured.err


def test_single_runs_the_phase_step_alone_with_the_pair_off(stubbed, monkeypatch, capsys):
    seen = {}
    monkeypatch.setattr(loop, "phase_step", lambda deck, point: seen.update(pair=deck.setup.pair_on))
    monkeypatch.setattr(loop, "freq_step", lambda deck, point, away: seen.update(freq=True))
    loop.main(["--single"])
    assert seen == {"pair": False}
    with pytest.raises(loop.BenchError, match="--single runs the phase step alone"):
        loop.main(["--single", "--away"])


def test_away_steps_from_90_deg(stubbed, capsys):
    loop.main(["--away"])
    assert printed(capsys.readouterr().out)[1]["step_pct"] == "2"


def test_a_failing_deck_fails_the_bench_after_the_other_reports(stubbed, monkeypatch, capsys):
    def broken(deck, point):
        deck.put("lock_drift_deg", "0.2860")
        raise loop.SimulationError("ngspice reported 'too small' on loop.sp")

    monkeypatch.setattr(loop, "phase_step", broken)
    with pytest.raises(loop.BenchError, match=r"^phase step deck: ngspice reported 'too small' on loop\.sp$"):
        loop.main([])
    names, _ = printed(capsys.readouterr().out)
    assert "lock_drift_deg" in names and "freq_settle_err_pct" in names


def test_a_slip_in_the_frequency_step_fails_the_bench(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(loop, "step_run", lambda setup, band, tap, level, start, step_pct, after:
                        (*locked_edges(step_pct, tau=30e-9, slip_at=60), 0.0))
    with pytest.raises(loop.BenchError) as caught:
        loop.main([])
    assert "frequency step deck: no phase range" in str(caught.value)
    assert "frequency step deck: after the step the schematic run slipped a cycle" in str(caught.value)
    names, _ = printed(capsys.readouterr().out)
    assert "freq_settle_ns_model" in names and "freq_settle_err_pct" not in names
    assert "step_phase_low_deg" not in names and "lock_drift_deg" in names


def test_an_unexpected_error_is_a_failure_of_its_deck(stubbed, monkeypatch, capsys):
    monkeypatch.setattr(loop, "profile", lambda *args: 1 / 0)
    with pytest.raises(loop.BenchError, match="frequency step deck: ZeroDivisionError"):
        loop.main([])
    assert "Traceback" in capsys.readouterr().err


@pytest.mark.parametrize("cores, workers", [({0}, 1), ({0, 1}, 2), (set(range(8)), 2)])
def test_worker_count_follows_the_affinity(monkeypatch, cores, workers):
    monkeypatch.setattr(loop.os, "sched_getaffinity", lambda pid: cores)
    assert loop.worker_count() == workers


@pytest.mark.parametrize("cores", [{0}, {0, 1}])
def test_decks_overlap_only_with_two_workers(monkeypatch, tmp_path, cores):
    monkeypatch.setattr(loop.os, "sched_getaffinity", lambda pid: cores)
    spans = {}

    def deck(name):
        def action(deck):
            start = time.monotonic()
            time.sleep(0.2)
            spans[name] = (start, time.monotonic())
        return action

    monkeypatch.setattr(loop, "phase_step", lambda found, point: deck("phase")(found))
    monkeypatch.setattr(loop, "freq_step", lambda found, point, away: deck("freq")(found))
    decks = loop.both_decks(fake_setup(tmp_path), POINT, False)
    assert not any(deck.failures for deck in decks)
    starts, ends = zip(*spans.values())
    assert (max(starts) < min(ends)) == (len(cores) == 2)


def test_identical_profiles_run_once(monkeypatch, tmp_path):
    runs = []

    def run_profile(setup, band, level, direction, held):
        runs.append((setup, direction))
        time.sleep(0.05)
        return [(level, 2.0e9 + direction)]

    monkeypatch.setattr(loop, "run_profile", run_profile)
    loop.SHARED_RUNS.clear()
    held = (0.35, 2.0e9)
    with loop.ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(loop.profile, "phase", 8, 0.34667, 1, held)
        second = pool.submit(loop.profile, "freq", 8, 0.34667, 1, held)
        assert first.result() == second.result() == [(0.34667, 2.0e9 + 1)]
    assert len(runs) == 1

    # another direction is another deck
    assert loop.profile("freq", 8, 0.34667, -1, held) == [(0.34667, 2.0e9 - 1)]
    assert len(runs) == 2


def test_shared_profile_error_reaches_both_decks(monkeypatch):
    calls = []

    def run_profile(*args):
        calls.append(args)
        time.sleep(0.05)
        raise loop.BenchError("band profile: frequency does not rise with the control voltage")

    monkeypatch.setattr(loop, "run_profile", run_profile)
    loop.SHARED_RUNS.clear()
    with loop.ThreadPoolExecutor(max_workers=2) as pool:
        found = [pool.submit(loop.profile, name, 8, 0.3, 1, (0.3, 2e9)) for name in ("phase", "freq")]
        for done in found:
            with pytest.raises(loop.BenchError, match="does not rise"):
                done.result()
    assert len(calls) == 1


# the pair in the deck

def test_prelude_edges_in_quadrature_up_to_the_release():
    # release edge at 13 ns leading clk_div by 140 deg: the edges before it lead by 90 deg
    points = loop.prelude(13.0, 140.0)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == "0" and w == "{vdd}"]
    assert rises[-1] == pytest.approx(13.0 + 50.0 / 360 * 4.0 - 4.0)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, 4.0))
    assert rises[0] >= loop.PRELUDE_START_NS and rises[0] - 4.0 + 2.0 < loop.PRELUDE_START_NS
    assert points[-1] == (pytest.approx(rises[-1] + 2.02), "0")
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))

    # a pulse already high at the start begins at vdd, and the release keeps its time
    points = loop.prelude(12.1, 90.0)
    assert points[:3] == [(0.0, "{vdd}"), (pytest.approx(2.1), "{vdd}"), (pytest.approx(2.12), "0")]
    lines = loop.stepped_reference(13.0, 0, 0.0, 3, 60.0)
    rises = source_edges(lines)
    assert rises[-3] == pytest.approx(13.01e-9, abs=2e-15)
    assert rises[-4] == pytest.approx((13.0 - 30.0 / 360 * 4.0 - 4.0 + 0.01) * 1e-9, abs=2e-15)


def test_released_drops_the_quadrature_edges():
    ref = np.array([1.0, 5.0, 9.0, 12.0, 16.0]) * 1e-9
    assert loop.released(ref, 12.0).tolist() == pytest.approx([12e-9, 16e-9])
    assert loop.released(ref + 0.02e-9, 12.0)[0] == pytest.approx(12.02e-9)


PUMP = """.subckt dll_pump vdd vss vbn rst_n y vctl vfloor
Nrst vpump rst_n vdd vdd pmos_lvt l=42n nfin=4
Cctl vpump vss {0.5p*cap_scale}
Rf vpump vctl {25k*res_scale}
Cf vctl vss {0.25p*cap_scale}
Cw1 bp vss {0.15f*wire_scale}
.ends
"""


def test_dll_nodes_from_the_netlists(tmp_path):
    root = Path(__file__).resolve().parents[1]
    cells = tmp_path / "cells.spice"
    cells.write_text(PUMP)
    assert loop.dll_nodes(root, cells) == ["dll_vctl", "xquad.xpump.vpump"]

    cells.write_text(PUMP.replace("Cf vctl vss", "Rx vctl vss"))
    with pytest.raises(loop.BenchError, match="no capacitor on the lines' control node"):
        loop.dll_nodes(root, cells)
    cells.write_text(PUMP.replace("dll_pump", "other_pump"))
    with pytest.raises(loop.BenchError, match="no subcircuit dll_pump"):
        loop.dll_nodes(root, cells)
    cells.write_text(PUMP.replace(".ends\n", ""))
    with pytest.raises(loop.BenchError, match="cannot read the DLL's netlists"):
        loop.dll_nodes(root, cells)


def test_core_instance_drives_the_pair(tmp_path):
    setup = fake_setup(tmp_path)
    lines, preset, _ = loop.core_instance(setup, "p0", 8, 7, 0.35, "0", "0")
    assert "rdll_rst_n_p0 dll_rst_n_p0 0 1k" in lines and "rpair_en_p0 pair_en_p0 0 1k" in lines
    assert "v(xp0.dll_vctl)=0.700000 v(xp0.xquad.xpump.vpump)=0.700000" in preset
    assert lines[-1].split()[-3:] == ["dll_rst_n_p0", "pair_en_p0", "jinrel_core"]

    with pytest.raises(loop.BenchError, match="needs the DLL's locked control voltage"):
        loop.core_instance(setup, "core", 8, 7, 0.35, "ref_core", "0", closed=True)
    setup.dll_vctl = 0.30612
    lines, preset, _ = loop.core_instance(setup, "core", 8, 7, 0.35, "ref_core", "0", closed=True)
    assert "rdll_rst_n_core dll_rst_n_core logic_high 1k" in lines
    assert "rpair_en_core pair_en_core logic_high 1k" in lines
    assert "v(xcore.dll_vctl)=0.306120 v(xcore.xquad.xpump.vpump)=0.306120" in preset
    setup.pair_on = False
    lines, _, _ = loop.core_instance(setup, "core", 8, 7, 0.35, "ref_core", "0", closed=True)
    assert "rdll_rst_n_core dll_rst_n_core logic_high 1k" in lines and "rpair_en_core pair_en_core 0 1k" in lines


def test_dll_drift_against_the_preset(tmp_path, capsys):
    setup = fake_setup(tmp_path)
    setup.dll_vctl = 0.3
    t = np.linspace(0, 100e-9, 101)
    vctl = 0.3 + 0.002 * (t > 20e-9)
    found = loop.dll_drift(setup, t, vctl, 10e-9, 50e-9, 90e-9)
    assert found["dll_vctl_release_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["dll_vctl_window_mv"] == pytest.approx(2.0)
    assert "0.30200 V over the window" in capsys.readouterr().err


def test_the_models_steps_carry_the_lines_of_the_dll_run(tmp_path):
    setup = fake_setup(tmp_path)
    setup.netlist = tmp_path / "cells.spice"
    written = {}
    fake = SimpleNamespace(filter_from_netlist=lambda path: {"r1": 50e3, "r2": 6.5e3, "c": 8e-12, "c3": 0.5e-12},
                           write_params=lambda path, params: written.update(params), build=lambda work: "model")
    loop.SHARED_RUNS.clear()
    with pytest.raises(loop.BenchError, match="DLL's figures"):
        loop.model_setup(fake, setup, 8, [(0.3, 1.9e9), (0.4, 2.1e9)])
    setup.dll_line = dict(LINE)
    loop.model_setup(fake, setup, 8, [(0.3, 1.9e9), (0.4, 2.1e9)])
    assert written["dll_enable"] == 1
    assert written["dll_ref_delay"] == 1.0e-9 and written["dll_div_delay"] == 1.01e-9
    assert written["dll_tau"] == 30e-9 and "vctl" not in written
    loop.SHARED_RUNS.clear()


def test_a_dll_run_without_a_line_figure_stops_the_bench(tmp_path):
    setup = fake_setup(tmp_path)
    line = dict(LINE)
    del line["dll_tau"]
    with pytest.raises(loop.BenchError, match="no dll_tau"):
        loop.keep_line(setup, line)
    loop.keep_line(setup, dict(LINE))
    assert setup.dll_vctl == 0.30612 and setup.dll_line["dll_div_delay"] == 1.01e-9
