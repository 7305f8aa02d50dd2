import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from flow import (FlowError, parse_drc_report, parse_power, parse_print, parse_route_log,  # noqa: E402
                  parse_timing, worst_slack)

ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_drc.rpt").read_text()
TIMING = (CASES / "flow_timing.log").read_text()
POWER = (CASES / "flow_power.log").read_text()


def test_route_count_is_the_last_iteration():
    assert parse_route_log(ROUTE) == 12


@pytest.mark.parametrize("bad", [
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    "",
])
def test_unfinished_route_fails(bad):
    with pytest.raises(FlowError):
        parse_route_log(bad)


def test_drc_report_lists_two():
    assert parse_drc_report(DRC) == 2
    assert parse_drc_report("") == 0


def test_drc_report_with_a_stray_line_fails():
    with pytest.raises(FlowError):
        parse_drc_report("some text\n" + DRC)


def test_timing_in_ps_is_read_in_ns():
    slack = parse_timing(TIMING, "slow")
    assert slack == {"setup": pytest.approx(0.0335367), "hold": pytest.approx(0.0645235)}
    assert worst_slack(slack) == pytest.approx(0.0335367)


def test_timing_in_ns_is_not_scaled():
    slack = parse_timing(TIMING.replace(" time 1ps", " time 1ns"), "slow")
    assert slack["setup"] == pytest.approx(33.5367)


def test_worst_is_hold_when_hold_is_lower():
    text = TIMING.replace("worst slack min 64.5235", "worst slack min -12.5")
    assert worst_slack(parse_timing(text, "fast")) == pytest.approx(-0.0125)


def test_worst_is_setup_when_setup_is_negative():
    text = TIMING.replace("worst slack max 33.5367", "worst slack max -410.2")
    assert worst_slack(parse_timing(text, "slow")) == pytest.approx(-0.4102)


@pytest.mark.parametrize("bad", [
    TIMING.replace("worst slack min 64.5235\n", ""),
    TIMING.replace("worst slack max 33.5367\n", ""),
    TIMING.replace("worst slack max 33.5367", "worst slack max INF"),
    TIMING.replace("worst slack max 33.5367", "worst slack max 3a.5"),
    TIMING.replace("worst slack max 33.5367", "worst slack max"),
    TIMING.replace("worst slack min 64.5235", "worst slack min 64.5235\nworst slack min 1.0"),
    TIMING.replace(" time 1ps", " time 1us"),
    TIMING.replace(" time 1ps\n", ""),
    TIMING.replace("check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end"),
    TIMING.replace("check_setup begin\n", ""),
    TIMING.replace("report complete\n", ""),
    "",
])
def test_garbled_or_short_timing_fails(bad):
    with pytest.raises(FlowError):
        parse_timing(bad, "slow")


def test_power_and_layout_are_read():
    typical = parse_power(POWER)
    assert typical["power_mw"] == pytest.approx(0.27144)
    assert typical["cell_count"] == 3234
    assert typical["cell_area_um2"] == pytest.approx(368.845)
    assert typical["core_area_um2"] == pytest.approx(1142.707)


@pytest.mark.parametrize("bad", [
    POWER.replace("2.7144e-04 100.0%", "5.4288e-04 100.0%"),
    POWER.replace("3.2207e-07 2.7144e-04", "-3.2207e-07 2.7080e-04"),
    POWER.replace("Power (Watts)", "Power (mW)"),
    POWER.replace("layout cells 3234", "layout cells many"),
    POWER.replace("core_area_um2 1142.707", "core_area_um2 100.0"),
    POWER.replace("report complete\n", ""),
    POWER.replace("Total  ", "Totals "),
    "",
])
def test_garbled_or_short_power_fails(bad):
    with pytest.raises(FlowError):
        parse_power(bad)


def test_print_target_gives_files():
    text = "make: Entering directory\nTC_NLDM_LIB_FILES: /a/tt.lib /a/seq.lib\n"
    assert parse_print(text, "TC_NLDM_LIB_FILES") == ["/a/tt.lib", "/a/seq.lib"]
    with pytest.raises(FlowError):
        parse_print("TC_NLDM_LIB_FILES:\n", "TC_NLDM_LIB_FILES")
    with pytest.raises(FlowError):
        parse_print("", "TC_NLDM_LIB_FILES")
