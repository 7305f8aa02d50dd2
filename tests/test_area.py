import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import area  # noqa: E402
from area import AreaError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEAF_DEVICE_UM2 = 4 * 0.027 * 2 * 0.054 + 2 * 0.027 * 3 * 0.054


def test_densities_from_their_sources():
    assert area.CAP_DENSITY_FF_UM2 == pytest.approx(2.2580 + 1.9362 + 1.9859, abs=1e-3)
    assert area.RES_OHM_UM / area.RES_PITCH_UM == pytest.approx(1956.0, abs=1.0)


def test_known_hierarchy():
    rows = dict(area.blocks(area.parse([CASES / "area_small.sp"])))
    assert list(rows) == ["mid", "leaf"]
    mid, leaf = rows["mid"], rows["leaf"]
    assert (leaf["devices"], leaf["fins"]) == (2, 6)
    assert (mid["devices"], mid["fins"]) == (4, 12)
    assert leaf["device_um2"] == pytest.approx(LEAF_DEVICE_UM2)
    assert mid["device_um2"] == pytest.approx(2 * LEAF_DEVICE_UM2)
    assert mid["farads"] == pytest.approx(20e-15)
    assert mid["ohms"] == pytest.approx(4e3)
    assert leaf["cap_um2"] == pytest.approx(10 / area.CAP_DENSITY_FF_UM2)
    assert leaf["res_um2"] == pytest.approx(2000 / 70.4175 * 0.036)
    assert leaf["total_um2"] == pytest.approx(leaf["device_um2"] + leaf["cap_um2"] + leaf["res_um2"])


def test_table_total_row():
    lines = area.table(area.blocks(area.parse([CASES / "area_small.sp"])))
    assert lines[-1].startswith("| **analog core** | 6 | 18 |")


def write(tmp_path, text):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    return [path]


@pytest.mark.parametrize("text, message", [
    (".subckt jinrel_core a\nN1 a a 0 0 nmos_lvt l=21n\n.ends\n", "lacks nfin"),
    (".subckt jinrel_core a\nN1 a a 0 0 nmos_lvt l=30n nfin=2\n.ends\n", "l 30 nm"),
    (".subckt jinrel_core a\nX1 a nothere\n.ends\n", "not defined"),
    (".subckt jinrel_core a\nX1 a leaf\n.ends\n.subckt leaf a\nC1 a 0 {ten*cap_scale}\n.ends\n", "not a value"),
    (".subckt jinrel_core a\nX1 a leaf\n", "no .ends"),
    (".subckt jinrel_core a\nQ1 a a a bjt\n.ends\n", "unknown element"),
    (".subckt jinrel_core a\nN1 a a 0 0 nmos_lvt l=21n nfin=2\n.ends\n", "drawn element of its own"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(AreaError, match=message):
        area.blocks(area.parse(write(tmp_path, text)))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(AreaError, match="cannot read"):
        area.parse([tmp_path / "nothere.sp"])
    with pytest.raises(AreaError, match="no .sp files"):
        area.main(["--circuits", str(tmp_path), "--out", str(tmp_path / "area.md")])
