import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402

BANDS = "band,f_ghz_vc0.3,f_ghz_vc0.5,f_ghz_vc0.7\n0,4.1166,4.5826,5.0505\n1,3.7307,4.1829,4.6477\n"
TRACE = "time_ns,phase_error_deg,vc_v\n12.5,45.0,0.3500\n16.5,30.0,0.3620\n20.5,-2.5,0.3580\n"


def written(tmp_path, text, name="data.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def spectrum_text(order=("ramps", "total")):
    lines = ["n,source,offset_hz,dbc_hz"]
    for n in (8, 10):
        for source in order:
            level = -100.0 if source == "total" else -110.0
            lines += [f"{n},{source},1e+06,{level - n}", f"{n},{source},1e+07,{level - n - 20}"]
    return "\n".join(lines) + "\n"


def test_bands_known_answer(tmp_path):
    shares, bands = plots.read_bands(written(tmp_path, BANDS))
    assert shares == [0.3, 0.5, 0.7]
    assert bands[0] == [4.1166, 4.5826, 5.0505]
    assert bands[1][2] == 4.6477


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\n", "no data rows"),
    ("band,f_ghz_vc0.5,f_ghz_vc0.3\n0,1,2\n", "rising shares"),
    ("band,freq_a,freq_b\n0,1,2\n", "not f_ghz_vcSHARE"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\n0,1\n", "2 fields"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\n0,1,x\n", "not a number"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\n0,1,nan\n", "not finite"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\n0,1,2\n0,1,2\n", "given twice"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\none,1,2\n", "not a band number"),
    ("band,f_ghz_vc0.3,f_ghz_vc0.5\n0,0,2\n", "not positive"),
])
def test_bands_garbled(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        plots.read_bands(written(tmp_path, text))


def test_trace_known_answer(tmp_path):
    time, phase, vc = plots.read_trace(written(tmp_path, TRACE))
    assert time == [12.5, 16.5, 20.5]
    assert phase == [45.0, 30.0, -2.5]
    assert vc == [0.35, 0.362, 0.358]


@pytest.mark.parametrize("text, message", [
    ("time_ns,vc_v,phase_error_deg\n1,2,3\n", "header"),
    ("time_ns,phase_error_deg,vc_v\n2,0,0\n1,0,0\n", "do not increase"),
    ("time_ns,phase_error_deg,vc_v\n1,0\n", "2 fields"),
    ("time_ns,phase_error_deg,vc_v\n1,0,volts\n", "not a number"),
])
def test_trace_garbled(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        plots.read_trace(written(tmp_path, text))


@pytest.mark.parametrize("order", [("ramps", "total"), ("total", "ramps")])
def test_spectrum_known_answer(tmp_path, order):
    found = plots.read_spectrum(written(tmp_path, spectrum_text(order)))
    assert sorted(found) == [8, 10]
    assert found[8]["total"] == ([1e6, 1e7], [-108.0, -128.0])
    assert found[10]["ramps"] == ([1e6, 1e7], [-120.0, -140.0])


@pytest.mark.parametrize("text, message", [
    ("n,source,offset_hz,dbc_hz\n8,ramps,1e6,-110\n", "no total"),
    ("n,source,offset_hz,dbc_hz\n8,total,1e7,-110\n8,total,1e6,-100\n", "does not rise"),
    ("n,source,offset_hz,dbc_hz\n8,total,1e6,-110\n8,ramps,1e6,-110\n8,ramps,1e7,-130\n", "different offset"),
    ("n,source,offset_hz,dbc_hz\neight,total,1e6,-110\n", "not a ratio"),
    ("n,source,offset,dbc\n8,total,1e6,-110\n", "header"),
])
def test_spectrum_garbled(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        plots.read_spectrum(written(tmp_path, text))


def test_missing_files_fail(tmp_path):
    for reader in (plots.read_bands, plots.read_trace, plots.read_spectrum):
        with pytest.raises(PlotError, match="cannot read"):
            reader(tmp_path / "nothere.csv")
    with pytest.raises(PlotError, match="no such file"):
        plots.read_commit(tmp_path / "commit")


@pytest.mark.parametrize("text", ["", "main", "c058189 extra", "C058189"])
def test_commit_garbled(tmp_path, text):
    with pytest.raises(PlotError, match="not a commit id"):
        plots.read_commit(written(tmp_path, text, "commit"))


def osc_run(tmp_path, corner, bands=BANDS, commit="c058189"):
    folder = tmp_path / f"osc_{corner}"
    work = folder / "spec" / "osc" / corner
    work.mkdir(parents=True)
    (work / "bands.csv").write_text(bands)
    (folder / "commit").write_text(commit + "\n")
    return folder


def test_run_folder_bench_and_corner(tmp_path):
    run = plots.Run(osc_run(tmp_path, "ss_hot"))
    assert (run.bench, run.corner, run.commit, run.name) == ("osc", "ss_hot", "c058189", "osc_ss_hot")
    (run.folder / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(PlotError, match="2 bench runs"):
        plots.Run(run.folder)
    with pytest.raises(PlotError, match="no such run folder"):
        plots.Run(tmp_path / "nothere")
    empty = tmp_path / "empty"
    empty.mkdir()
    (empty / "commit").write_text("abcdef0\n")
    with pytest.raises(PlotError, match="no bench run"):
        plots.Run(empty)


def test_tuning_plots_and_record(tmp_path):
    folders = [osc_run(tmp_path, corner) for corner in ("tt", "ss_hot", "ff_cold")]
    out = tmp_path / "plots"
    plots.main([str(folder) for folder in folders] + ["--out", str(out)])
    for corner in ("tt", "ss_hot", "ff_cold"):
        image = out / f"tuning_{corner}.png"
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert image.stat().st_size < 150_000
    record = (out / "runs.md").read_text()
    assert "Generated by `python3 benches/plots.py`" in record
    assert "| tuning_ss_hot.png | osc | ss_hot | c058189 | osc_ss_hot | schematic |" in record


def test_tuning_needs_every_corner(tmp_path):
    with pytest.raises(PlotError, match="expected one each"):
        plots.main([str(osc_run(tmp_path, "tt")), "--out", str(tmp_path / "plots")])


def test_garbled_run_input_fails(tmp_path):
    folders = [osc_run(tmp_path, "tt", bands="band,f_ghz_vc0.3,f_ghz_vc0.5\n0,1,x\n")]
    folders += [osc_run(tmp_path, corner) for corner in ("ss_hot", "ff_cold")]
    with pytest.raises(PlotError, match="not a number"):
        plots.main([str(folder) for folder in folders] + ["--out", str(tmp_path / "plots")])


def test_layout_takes_the_bench_copy(tmp_path, monkeypatch):
    folder = tmp_path / "flow_run"
    work = folder / "spec" / "flow" / "tt"
    (work / "orfs" / "results").mkdir(parents=True)
    (work / "orfs" / "results" / "6_final.gds").write_bytes(b"")
    (folder / "commit").write_text("abcdef0\n")
    run = plots.Run(folder)
    assert (run.bench, run.corner) == ("flow", "tt")
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(PlotError, match="6_final.gds: no such file"):
        plots.plot_layout(run, tmp_path)
    (work / "6_final.gds").write_bytes(b"")
    with pytest.raises(PlotError, match="PYTHON_EXE"):
        plots.plot_layout(run, tmp_path)


def test_folder_without_bench_run_fails(tmp_path):
    folder = tmp_path / "loose"
    (folder / "results").mkdir(parents=True)
    (folder / "results" / "6_final.gds").write_bytes(b"")
    (folder / "commit").write_text("abcdef0\n")
    with pytest.raises(PlotError, match="no bench run"):
        plots.Run(folder)


def bench_run(tmp_path, bench, corner, files):
    folder = tmp_path / f"{bench}_{corner}"
    work = folder / "spec" / bench / corner
    for name, text in files.items():
        (work / name).parent.mkdir(parents=True, exist_ok=True)
        (work / name).write_text(text)
    (folder / "commit").write_text("98089e0\n")
    return plots.Run(folder)


def test_lock_and_spectrum_plots(tmp_path):
    loop_run = bench_run(tmp_path, "loop", "tt", {"phase_step/loop_trace_schematic.csv": TRACE,
                                                  "phase_step/loop_trace_model.csv": TRACE})
    model_run = bench_run(tmp_path, "model", "ss_hot", {"jitter/jitter_spectrum.csv": spectrum_text()})
    for path in (plots.plot_lock(loop_run, tmp_path), plots.plot_spectrum(model_run, tmp_path)):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 150_000
    assert [path.name for path in (tmp_path / "lock_tt.png", tmp_path / "phase_noise_ss_hot.png")
            if path.is_file()] == ["lock_tt.png", "phase_noise_ss_hot.png"]


def test_lock_plot_needs_both_traces(tmp_path):
    run = bench_run(tmp_path, "loop", "tt", {"phase_step/loop_trace_schematic.csv": TRACE})
    with pytest.raises(PlotError, match="phase_step/loop_trace_model.csv: no such file"):
        plots.plot_lock(run, tmp_path)


def test_spectrum_plot_needs_n8(tmp_path):
    text = "n,source,offset_hz,dbc_hz\n6,total,1e6,-100\n6,total,1e7,-120\n"
    run = bench_run(tmp_path, "model", "ss_hot", {"jitter/jitter_spectrum.csv": text})
    with pytest.raises(PlotError, match="no curves for N = 8"):
        plots.plot_spectrum(run, tmp_path)
