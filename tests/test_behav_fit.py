import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "behav"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
from measure import crossings  # noqa: E402
from spice import simulate  # noqa: E402

CHARGES = np.geomspace(100e-15, 700e-15, 16)
DELAY = 25e-12
CURRENTS = np.array([1.15e-3, 1.35e-3, 1.55e-3])


def band_table(charges=CHARGES, delay=DELAY, currents=CURRENTS):
    return 0.5 / (charges[:, None] / currents[None, :] + delay)


def converter_sweep(centre=1.35e-3, slope=0.7, bend=0.13):
    vc = np.arange(0, 0.7001, 0.005)
    return vc, fit.converter_current(vc / 0.7, centre, slope, bend)


# oscillator fit

def test_known_charges_and_delay_are_recovered():
    charges, delay = fit.fit_oscillator(band_table(), CURRENTS)
    assert delay == pytest.approx(DELAY, rel=1e-6)
    assert charges == pytest.approx(CHARGES, rel=1e-6)
    assert np.max(np.abs(fit.band_errors_pct(band_table(), CURRENTS, charges, delay))) < 1e-6


def test_a_longer_delay_is_found_longer():
    _, delay = fit.fit_oscillator(band_table(delay=50e-12), CURRENTS)
    assert delay == pytest.approx(50e-12, rel=1e-6)


def test_error_is_positive_where_the_fit_runs_fast():
    table = band_table()
    table[4, 2] *= 0.99
    errors = fit.band_errors_pct(table, CURRENTS, CHARGES, DELAY)
    assert errors[4, 2] == pytest.approx(100 / 0.99 - 100, rel=1e-9)
    assert errors[4, 0] == pytest.approx(0, abs=1e-9)


def test_worst_error_in_either_order():
    errors = np.zeros((16, 3))
    errors[2, 0], errors[9, 2] = 0.4, -0.7
    assert fit.worst_error(errors) == (9, 2, -0.7)
    errors[2, 0], errors[9, 2] = 0.7, -0.4
    assert fit.worst_error(errors) == (2, 0, 0.7)


def test_bad_tables_fail():
    with pytest.raises(fit.BenchError):
        fit.fit_oscillator(band_table()[:15], CURRENTS)
    with pytest.raises(fit.BenchError):
        fit.fit_oscillator(band_table(), -CURRENTS)
    with pytest.raises(fit.BenchError):
        fit.worst_error(np.zeros((0, 3)))


# converter fit

def test_known_quadratic_is_recovered():
    vc, current = converter_sweep()
    centre, slope, bend, error = fit.fit_converter(vc, current, 0.7)
    assert (centre, slope, bend) == pytest.approx((1.35e-3, 0.7, 0.13), rel=1e-6)
    assert error < 1e-9


def test_falling_current_gives_a_negative_slope():
    vc, current = converter_sweep(slope=-0.5, bend=0.0)
    assert fit.fit_converter(vc, current, 0.7)[1] == pytest.approx(-0.5, rel=1e-6)


def test_droop_has_its_known_value_and_sign():
    vc, centre = converter_sweep()
    spread = fit.ISRC_SPREAD
    sweeps = {"low": centre * (1 + 0.4 * spread), "centre": centre, "high": centre * (1 - 0.4 * spread)}
    assert fit.output_droop(vc, sweeps, 0.7) == pytest.approx(0.4, rel=1e-9)
    sweeps["low"], sweeps["high"] = sweeps["high"], sweeps["low"]
    assert fit.output_droop(vc, sweeps, 0.7) == pytest.approx(-0.4, rel=1e-9)


def test_sweep_outside_the_window_fails():
    with pytest.raises(fit.BenchError):
        fit.fit_converter([0.0, 0.01, 0.02], [1e-3, 1e-3, 1e-3], 0.7)


# run folder and simulation

def test_folder_without_a_band_table_fails(tmp_path):
    with pytest.raises(fit.BenchError, match="bands.csv"):
        fit.osc_run(tmp_path)


def test_run_at_another_corner_fails(tmp_path):
    bench = tmp_path / "spec" / "osc" / "tt"
    bench.mkdir(parents=True)
    for name in ("bands.csv", "cells.spice"):
        (bench / name).write_text("")
    (bench / "header.spice").write_text("* ss_hot\n")
    with pytest.raises(fit.BenchError, match="header"):
        fit.osc_run(tmp_path)


def test_garbled_band_table_writes_nothing(tmp_path):
    bench = tmp_path / "spec" / "osc" / "tt"
    bench.mkdir(parents=True)
    (bench / "bands.csv").write_text("band,f_ghz_vc0.3,f_ghz_vc0.5,f_ghz_vc0.7\n0,4.1,x,5.0\n")
    (bench / "header.spice").write_text("* tt\n")
    (bench / "cells.spice").write_text("")
    output = tmp_path / "out"
    output.mkdir()
    assert fit.main([str(tmp_path), "--output", str(output)]) == 1
    assert list(output.iterdir()) == []


def test_converter_sweep_on_a_missing_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/nokit/models.pm\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(fit.BenchError):
        fit.sweep_converter(tmp_path, header, netlist)


def test_rendered_stand_ins_run_at_their_fitted_frequency(tmp_path):
    band, share = 3, 0.5
    current = fit.converter_current(share, 1.35e-3, 0.7, 0.13)
    expected = 0.5 / (CHARGES[band] / current + DELAY)
    (tmp_path / "vi_conv.sp").write_text(fit.render_converter(1.35e-3, 0.7, 0.13, 0.4, "a test"))
    (tmp_path / "relax_osc.sp").write_text(fit.render_oscillator(CHARGES, DELAY, "a test"))
    lines = " ".join(f"t{k}" for k in range(1, 16))
    codes = "\n".join(f"vt{k} t{k} 0 {0.7 if k <= band else 0}" for k in range(1, 16))
    deck = f"""stand-in pair
.param vdd=0.7 cap_scale=1
.include vi_conv.sp
.include relax_osc.sp
vdd vdd 0 0.7
ven en 0 0.7
vvc vc 0 {share * 0.7}
{codes}
Xconv vdd 0 en vc isrc vi_conv
Xosc vdd 0 isrc {lines} 0 q qb relax_osc
.control
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 2p uic
wrdata pair.dat v(q)
.endc
.end
"""
    simulate(tmp_path, "pair", deck)
    t, q = np.loadtxt(tmp_path / "pair.dat", skiprows=1).T
    edges = crossings(t, q, 0.35, "rise")
    edges = edges[edges > 1e-9]
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    assert frequency == pytest.approx(expected, rel=2e-3)
