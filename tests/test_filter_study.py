import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import filter_study  # noqa: E402
import loop_response  # noqa: E402

MODEL = """kv_n6_mhz_per_v = 1392.5
kv_n8_mhz_per_v = 1889.1
kv_n10_mhz_per_v = 2334.4
kd_v_per_rad = 0.21297
"""
PARAMS = (Path(__file__).resolve().parent / "cases" / "model_params_tt.txt").read_text()


def folders(tmp_path, depths, model=MODEL, params=PARAMS):
    model_dir, loop_dir, ripple_dir = (tmp_path / name for name in ("model", "loop", "ripple"))
    for folder in (model_dir, loop_dir, ripple_dir):
        folder.mkdir(parents=True)
    (model_dir / "command.log").write_text(model)
    (model_dir / "model_params.txt").write_text(params)
    (loop_dir / "command.log").write_text("spur_500_dbc = -51.7010\nspur_250_dbc = -74.2680\n")
    lines = [f"depth_{phase}_500_db = {value}" for phase, value in zip((60, 90, 120), depths)]
    lines += [f"depth_{phase}_250_db = {value}" for phase, value in zip((60, 90, 120), (-5.4, -6.1, -4.6))]
    lines += ["depth_90_500_m10ps_db = -30.0", "depth_90_500_p10ps_db = -28.0"]
    (ripple_dir / "command.log").write_text("\n".join(lines) + "\n")
    return ["--model", f"tt={model_dir}", "--loop", f"tt={loop_dir}", "--ripple", f"tt={ripple_dir}"]


def spur_column(text, c3, c, column=7):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [f"{c3:g}", f"{c:g}"]:
            return cells[column]
    raise AssertionError(f"no row for {c3} pF, {c} pF")


@pytest.mark.parametrize("depths", [(-40.0, -35.0, -45.0), (-45.0, -40.0, -35.0)])
def test_spur_takes_the_worst_depth_in_both_orders(tmp_path, capsys, depths):
    filter_study.main(folders(tmp_path, depths))
    text = capsys.readouterr().out
    assert spur_column(text, 1, 15) == "-86.7 (-79.7)"
    assert spur_column(text, 1, 15, 8) == f"{-74.268 - 4.6:.1f}"
    lost = (loop_response.attenuation_db(500e6, 100e3, 13e3, 8e-12, 0.5e-12)
            - loop_response.attenuation_db(500e6, 100e3, 13e3, 15e-12, 1e-12))
    assert spur_column(text, 0.5, 8) == f"{-51.701 + lost - 35.0:.1f} ({-51.701 + lost - 28.0:.1f})"


def test_base_filter_gives_the_model_bench_figures(tmp_path, capsys):
    # the model bench printed peaking_n8_db = 0.960 and bw_n8_mhz = 8.251 at tt on 19a807c
    loops, parts = filter_study.die(Path(folders(tmp_path, (-40, -40, -40))[1].split("=", 1)[1]))
    kd, kv = loops[8]
    assert loop_response.peaking_db(kd, kv, 8, **parts) == pytest.approx(0.960, abs=0.001)
    assert loop_response.bandwidth_hz(kd, kv, 8, **parts) / 1e6 == pytest.approx(8.251, abs=0.001)


def test_candidate_capacitors_follow_the_die_scale():
    parts = {"r1": 80e3, "r2": 10.4e3, "c": 12e-12, "c3": 0.8e-12}
    assert filter_study.scaled(parts, 0.5e-12, 8e-12) == pytest.approx(
        {"r1": 80e3, "r2": 10.4e3, "c": 6.4e-12, "c3": 0.4e-12})


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(filter_study.StudyError, match="kv_n10_mhz_per_v"):
        filter_study.main(folders(tmp_path / "a", (-40, -40, -40), model=MODEL.replace("kv_n10", "kv_n12")))
    with pytest.raises(filter_study.StudyError, match="not a number"):
        filter_study.main(folders(tmp_path / "b", ("x", -40, -40)))
    with pytest.raises(filter_study.StudyError, match="missing c3"):
        filter_study.main(folders(tmp_path / "c", (-40, -40, -40), params=PARAMS.replace("c3 0 0 1e-12\n", "")))
    with pytest.raises(filter_study.StudyError, match="cannot read"):
        filter_study.main(["--model", f"tt={tmp_path}/none", "--loop", f"tt={tmp_path}", "--ripple", f"tt={tmp_path}"])
