import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import results  # noqa: E402


def write_values(folder, records):
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in records]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def whole_build(tmp_path, change=None):
    """values for every row of both configurations, each inside its limits unless changed"""
    for name, config in results.CONFIGS:
        corners, rows = results.load_config(results.ROOT / config)
        records = []
        for row in rows:
            low, high = row.get("min"), row.get("max")
            value = (low + high) / 2 if low is not None and high is not None else (low + 1 if low is not None else high - 1)
            for corner in row.get("corners", corners):
                records.append((row["name"], corner, (change or {}).get((name, row["name"], corner), value)))
        write_values(tmp_path / name / "spec", records)
    return tmp_path


def test_values_known_answer(tmp_path):
    write_values(tmp_path / "spec", [("spur_250", "tt", -72.5), ("spur_250", "ss_hot", -70.25)])
    values = results.read_values(tmp_path / "spec" / "values.csv")
    assert values == {("spur_250", "tt"): -72.5, ("spur_250", "ss_hot"): -70.25}


def test_values_garbled_and_missing_fail(tmp_path):
    write_values(tmp_path / "spec", [("spur_250", "tt", "nan")])
    with pytest.raises(results.ResultsError, match="not finite"):
        results.read_values(tmp_path / "spec" / "values.csv")
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\nspur_250,tt,low\n")
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(tmp_path / "spec" / "values.csv")
    (tmp_path / "spec" / "values.csv").write_text("name,corner\n")
    with pytest.raises(results.ResultsError, match="columns"):
        results.read_values(tmp_path / "spec" / "values.csv")
    with pytest.raises(results.ResultsError, match="no such file"):
        results.read_values(tmp_path / "none.csv")


def test_cell_marks_either_side():
    row = {"name": "duty_low", "min": 45, "max": 55}
    values = {("duty_low", "tt"): 44.9, ("duty_low", "ss_hot"): 55.1, ("duty_low", "ff_cold"): 50.0}
    assert results.cell(row, "tt", values, set()) == "44.9 (unmet)"
    assert results.cell(row, "ss_hot", values, set()) == "55.1 (unmet)"
    assert results.cell(row, "ff_cold", values, set()) == "50"


def test_cell_corners_and_pending():
    row = {"name": "flow_routing", "max": 0, "corners": ["tt"]}
    assert results.cell(row, "ss_hot", {}, set()) == ""
    assert results.cell(row, "tt", {}, {"flow_routing"}) == "open"
    assert results.cell(row, "tt", {}, set()) == "no figure"


def test_source_labels():
    assert results.source("model.rj_ps") == "estimate"
    assert results.source("model.bw_min_mhz") == "model"
    assert results.source("loop.phase_settle_err_pct") == "model against schematic"
    assert results.source("loop.spur_250_dbc") == "schematic"
    assert results.source("loop.freq_settle_err_pct") == "model against schematic"
    assert results.source("loop.step_phase_low_deg") == "schematic"
    assert results.source("flow.slack_slow_ns") == "routed layout"


def test_render_every_row(tmp_path):
    build = whole_build(tmp_path, {("jinrel", "spur_250", "ss_hot"): -30.0})
    text = results.render("run X", build)
    assert "run X" in text
    _, spec_rows = results.load_config(results.ROOT / results.SPEC_LIMITS)
    spur = [line for line in text.splitlines() if line.startswith("| Reference spur at +-250 MHz, 2.0")]
    assert len(spur) == 1 and "| -30 (unmet) |" in spur[0]
    for row in spec_rows:
        assert results.about(row) in text

    # the frequency step's phase rows come from the transistor run alone
    stepped = [line for line in text.splitlines() if "transistor frequency-step run" in line]
    assert len(stepped) == 2 and all(line.endswith("| schematic |") for line in stepped)


def test_render_missing_run_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="whole run"):
        results.render("run X", tmp_path)


def test_splice_needs_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"# title\n\n{results.BEGIN}, do not edit -->\nold\n{results.END}\nafter\n")
    text = results.splice(document, "new table")
    assert "old" not in text and "new table" in text and text.endswith(f"{results.END}\nafter\n")
    document.write_text("# title\n")
    with pytest.raises(results.ResultsError, match="no '"):
        results.splice(document, "new table")


def test_main_keeps_files_on_error(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"{results.BEGIN} -->\nold\n{results.END}\n")
    assert results.main(["--run", "run X", "--build", str(tmp_path / "none"), str(document)]) == 1
    assert "old" in document.read_text()
