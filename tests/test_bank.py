import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice import SimulationError, simulate  # noqa: E402


def figure_lines():
    # the deck's own arithmetic, from its step comment to its last print
    text = (ROOT / "benches" / "bank.sp").read_text()
    found = re.search(r"^\* each code's step.*?\n(.*?)^print bank_step_min_pct[^\n]*\n", text, re.M | re.S)
    assert found, "benches/bank.sp has no figure section"
    return found.group(1) + "print bank_step_min_pct bank_step_max_pct bank_match_pct bank_c0_ff bank_c15_ff\n"


def run_figures(tmp_path, ra, rb):
    lines = ["bank figures on given capacitances", "r1 a 0 1k", "v1 a 0 1", ".control", "op",
             "let cra = vector(16)", "let crb = vector(16)"]
    for code in range(16):
        lines.append(f"let cra[{code}] = {ra[code]:.6e}")
        lines.append(f"let crb[{code}] = {rb[code]:.6e}")
    text = "\n".join(lines) + "\n" + figure_lines() + ".endc\n.end\n"
    report = simulate(tmp_path, "figures", text)
    figures = {}
    for name in ("bank_step_min_pct", "bank_step_max_pct", "bank_match_pct", "bank_c0_ff", "bank_c15_ff"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", report, re.M)
        assert match, f"{name} missing from the report"
        figures[name] = float(match.group(1))
    return figures


def geometric(ratio, first=300e-15):
    return [first * ratio ** code for code in range(16)]


def test_equal_banks_of_12_percent(tmp_path):
    bank = geometric(1.12)
    found = run_figures(tmp_path, bank, bank)
    assert found["bank_step_min_pct"] == pytest.approx(12.0, abs=1e-3)
    assert found["bank_step_max_pct"] == pytest.approx(12.0, abs=1e-3)
    assert found["bank_match_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["bank_c0_ff"] == pytest.approx(300.0, rel=1e-6)
    assert found["bank_c15_ff"] == pytest.approx(300.0 * 1.12 ** 15, rel=1e-6)


def test_worst_step_from_either_ramp(tmp_path):
    # one ramp with a 40 % step at code 1 and a 2 % step at code 15, given in both orders
    odd = geometric(1.12)
    odd[1] = odd[0] * 1.40
    for code in range(2, 15):
        odd[code] = odd[code - 1] * 1.12
    odd[15] = odd[14] * 1.02
    for ra, rb in ((odd, geometric(1.12)), (geometric(1.12), odd)):
        found = run_figures(tmp_path, ra, rb)
        assert found["bank_step_min_pct"] == pytest.approx(2.0, abs=1e-3)
        assert found["bank_step_max_pct"] == pytest.approx(40.0, abs=1e-3)
        assert found["bank_match_pct"] > 20.0


def test_mismatch_is_taken_from_rb_against_ra(tmp_path):
    ra = geometric(1.12)
    rb = [value * 1.005 for value in ra]
    rb[7] = ra[7] * 0.97
    found = run_figures(tmp_path, ra, rb)
    assert found["bank_match_pct"] == pytest.approx(3.0, abs=1e-3)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, "figures", "no bank\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                 + figure_lines() + ".endc\n.end\n")
