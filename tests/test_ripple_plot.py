import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ripple_plot  # noqa: E402
from plots import PlotError, Run  # noqa: E402

TRACE = "time_ns,vc_single_v,vc_pair_v\n0.0,0.3510,0.35001\n0.5,0.3490,0.34999\n1.0,0.3510,0.35001\n"


def run_folder(tmp_path, bench="pair_ripple", text=TRACE):
    work = tmp_path / "run" / "spec" / bench / "tt"
    work.mkdir(parents=True)
    (tmp_path / "run" / "commit").write_text("135eb03\n")
    (work / "ripple_trace_90.csv").write_text(text)
    return tmp_path / "run"


def test_trace_known_answer(tmp_path):
    time, single, pair = ripple_plot.read_ripple(run_folder(tmp_path) / "spec/pair_ripple/tt/ripple_trace_90.csv")
    assert time == [0.0, 0.5, 1.0]
    assert single == [0.351, 0.349, 0.351]
    assert pair == [0.35001, 0.34999, 0.35001]


def test_plot_is_written(tmp_path):
    path = ripple_plot.plot_ripple(Run(run_folder(tmp_path)), tmp_path)
    assert path.name == "ripple_tt.png" and path.stat().st_size > 1000


@pytest.mark.parametrize("text, message", [
    ("time_ns,vc_v\n0,1\n1,2\n", "header"),
    ("time_ns,vc_single_v,vc_pair_v\n0,1,x\n", "not a number"),
    ("time_ns,vc_single_v,vc_pair_v\n1,1,1\n0,1,1\n", "do not increase"),
])
def test_garbled_trace_fails(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        ripple_plot.plot_ripple(Run(run_folder(tmp_path, text=text)), tmp_path)


def test_other_bench_or_missing_trace_fails(tmp_path):
    with pytest.raises(PlotError, match="not pair_ripple"):
        ripple_plot.plot_ripple(Run(run_folder(tmp_path / "a", bench="loop")), tmp_path)
    folder = run_folder(tmp_path / "b")
    (folder / "spec/pair_ripple/tt/ripple_trace_90.csv").unlink()
    with pytest.raises(PlotError, match="no such file"):
        ripple_plot.plot_ripple(Run(folder), tmp_path)
