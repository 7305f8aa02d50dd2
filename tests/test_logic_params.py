import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_logic_params  # noqa: E402
from model_sim import read_params  # noqa: E402

HEADER = "band,f_ghz_vc0.3,f_ghz_vc0.5,f_ghz_vc0.7\n"


def bands_file(tmp_path, rows=None):
    rows = rows if rows is not None else [f"{b},{1.0 + b * 0.1:.4f},{1.2 + b * 0.1:.4f},{1.5 + b * 0.1:.4f}"
                                          for b in range(16)]
    path = tmp_path / "bands.csv"
    path.write_text(HEADER + "\n".join(rows) + "\n")
    return path


def test_written_set_reads_back_in_the_model_format(tmp_path):
    output = tmp_path / "ss_hot.params"
    assert make_logic_params.main(["ss_hot", str(bands_file(tmp_path)), str(output)]) == 0
    params = read_params(output)
    assert params["vdd"] == pytest.approx(0.665)
    assert params["r1"] == pytest.approx(120e3)
    assert params["c"] == pytest.approx(9.6e-12)
    assert params["c3"] == pytest.approx(0.6e-12)
    assert params["hold_r"] == pytest.approx(1179.6)
    assert params["vc_point"] == pytest.approx([0.1995, 0.3325, 0.4655])
    assert params["f_osc"][3] == pytest.approx([1.3e9, 1.5e9, 1.8e9])
    assert params["hold_level"][15] == pytest.approx(0.7 * 0.665)
    assert params["win_hi"] == pytest.approx(0.776 * 0.665)
    assert output.read_text().startswith("# logic bench parameters at ss_hot")


@pytest.mark.parametrize("rows", [
    [f"{b},1,2,3" for b in range(15)],
    [f"{b},1,2,3" for b in range(15)] + ["15,1,2"],
    [f"{b},1,2,3" for b in range(15)] + ["15,1,x,3"],
    [f"{b},1,2,3" for b in range(15)] + ["14,1,2,3"],
])
def test_bad_band_table_fails_and_writes_nothing(tmp_path, rows):
    output = tmp_path / "out.params"
    assert make_logic_params.main(["tt", str(bands_file(tmp_path, rows)), str(output)]) != 0
    assert not output.exists()


def test_missing_band_table_fails(tmp_path):
    assert make_logic_params.main(["tt", str(tmp_path / "none.csv"), str(tmp_path / "out.params")]) != 0


def test_table_taken_from_a_written_set(tmp_path):
    first = tmp_path / "first.params"
    assert make_logic_params.main(["tt", str(bands_file(tmp_path)), str(first), "--source", "commit 1234567"]) == 0
    second = tmp_path / "second.params"
    assert make_logic_params.main(["tt", str(first), str(second), "--table-from"]) == 0
    assert second.read_text() == first.read_text()
    params = read_params(second)
    assert params["dll_min_delay"] == pytest.approx(307.929e-12)
    assert params["dll_max_delay"] == pytest.approx(2500.837e-12)
    assert params["dll_tau"] == pytest.approx(29.467e-9)
    assert params["dll_ref_delay"] == pytest.approx(1000.147e-12)
    assert params["dll_div_delay"] == pytest.approx(1000.769e-12)
    assert params["dll_period"] == pytest.approx(4e-9)
    assert params["dll_enable"] == 1
    assert params["retime_enable"] == 1
    assert params["retime_delay"] == pytest.approx(66.809e-12)
    assert "(commit 1234567)" in second.read_text()


def test_table_from_a_garbled_set_fails(tmp_path):
    first = tmp_path / "first.params"
    assert make_logic_params.main(["ss_hot", str(bands_file(tmp_path)), str(first)]) == 0
    text = first.read_text()
    for name, bad in (("short", text.replace("f_osc 15 2", "# f_osc 15 2")),
                      ("garbled", text.replace("f_osc 3 1 1.5e+09", "f_osc 3 1 fast")),
                      ("unnamed", text.replace("# oscillator table: ", "# "))):
        assert bad != text
        path = tmp_path / f"{name}.params"
        path.write_text(bad)
        output = tmp_path / f"{name}_out.params"
        assert make_logic_params.main(["ss_hot", str(path), str(output), "--table-from"]) != 0
        assert not output.exists()
    assert make_logic_params.main(["ss_hot", str(first), str(tmp_path / "x.params"), "--table-from",
                                   "--source", "commit 1"]) != 0
