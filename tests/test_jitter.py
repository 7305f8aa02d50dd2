import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import jitter  # noqa: E402
from jitter import (  # noqa: E402
    JitterError,
    control_phase_noise,
    cycle_mean,
    edge_shifts,
    jitter_ps,
    loop_shaping,
    oscillator_phase_noise,
    read_columns,
    read_spectrum,
    reference_phase_noise,
    sensitivity,
)

F0 = 2e9
H0 = 4000.0
WHITE = 1e-22
OFFSETS = np.logspace(5, 9, 801)
TINY_R = 1e-6
TINY_C = 1e-21


def flat(count=20):
    return (np.arange(count) + 0.5) / count


def first_order_loop(fc, n=8):
    return dict(n=n, kd=1.0, kv=fc * n, r1=1e3, r2=TINY_R, c=TINY_C, c3=TINY_C)


# phase noise from the sensitivity

def test_flat_white_source_matches_the_hand_formula():
    phases = flat()
    ssb = oscillator_phase_noise([1e6, 1e7], F0, phases, np.full(20, H0), np.full((20, 2), WHITE), np.full(20, WHITE))
    # Hajimiri and Lee: L = (Gamma_rms / q_max)^2 * S / (2 dw^2), Gamma = 2 pi f0 h q_max
    q_max = 1e-15
    gamma = 2 * math.pi * F0 * H0 * q_max
    expected = gamma**2 / q_max**2 * WHITE / (2 * (2 * math.pi * np.array([1e6, 1e7])) ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(ssb[0]) == pytest.approx(-84.948, abs=1e-3)


def test_flat_white_source_matches_a_random_walk():
    # edge time diffuses as h^2 S / 2 per second for a one-sided density S
    rng = np.random.default_rng(7)
    step = 1e-11
    steps = 4000
    walks = 2000
    current = rng.normal(0.0, math.sqrt(WHITE / (2 * step)), size=(walks, steps))
    drift = np.sum(H0 * current * step, axis=1)
    diffusion = np.var(drift) / (steps * step)
    ssb = oscillator_phase_noise([1e6], F0, flat(), np.full(20, H0), np.full((20, 1), WHITE), np.full(20, WHITE))
    assert ssb[0] == pytest.approx(F0**2 * diffusion / 1e6**2, rel=0.08)


def test_flat_white_source_jitter():
    ssb = oscillator_phase_noise(OFFSETS, F0, flat(), np.full(20, H0), np.full((20, len(OFFSETS)), WHITE), np.full(20, WHITE))
    expected = math.sqrt(H0**2 * WHITE * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi) * 1e12
    assert expected == pytest.approx(6.334, abs=1e-3)
    assert jitter_ps(OFFSETS, ssb, F0) == pytest.approx(expected, rel=1e-3)


def test_noise_present_half_the_cycle_halves_the_white_part():
    phases = flat()
    density = np.where(phases < 0.5, WHITE, 0.0)
    full = oscillator_phase_noise([1e6], F0, phases, np.full(20, H0), np.full((20, 1), WHITE), np.full(20, WHITE))
    half = oscillator_phase_noise([1e6], F0, phases, np.full(20, H0), density[:, None], density)
    assert half[0] == pytest.approx(full[0] / 2, rel=1e-9)


def test_flicker_follows_the_mean_sensitivity():
    phases = flat()
    flicker = 1e-16 / np.array([1e6, 1e7])
    density = np.tile(flicker, (20, 1))
    step = np.where(phases < 0.5, H0, 0.0)
    ssb = oscillator_phase_noise([1e6, 1e7], F0, phases, step, density, np.zeros(20))
    assert ssb == pytest.approx(F0**2 / (2 * np.array([1e6, 1e7]) ** 2) * (H0 / 2) ** 2 * flicker, rel=1e-9)

    # a sensitivity with no mean does not turn flicker into phase noise
    balanced = np.where(phases < 0.5, H0, -H0)
    assert oscillator_phase_noise([1e6], F0, phases, balanced, density[:, :1], np.zeros(20))[0] == pytest.approx(0.0, abs=1e-30)


def test_cycle_mean_on_uneven_phases():
    phases = np.array([0.0, 0.1, 0.5, 0.6])
    assert cycle_mean(phases, np.ones(4)) == pytest.approx(1.0)
    assert cycle_mean(phases, np.array([0.0, 2.0, 2.0, 0.0])) == pytest.approx(0.5 * 0.1 * 2 + 0.4 * 2 + 0.5 * 0.1 * 2)
    with pytest.raises(JitterError):
        cycle_mean(phases[::-1], np.ones(4))
    with pytest.raises(JitterError):
        cycle_mean(phases, np.ones(3))


def test_phase_noise_rejects_bad_shapes_and_values():
    with pytest.raises(JitterError):
        oscillator_phase_noise([1e6], F0, flat(), np.full(19, H0), np.full((20, 1), WHITE), np.full(20, WHITE))
    with pytest.raises(JitterError):
        oscillator_phase_noise([1e6], F0, flat(), np.full(20, H0), np.full((20, 1), -WHITE), np.full(20, WHITE))
    with pytest.raises(JitterError):
        oscillator_phase_noise([1e6], F0, flat(), np.full(20, H0), np.full((20, 1), np.nan), np.full(20, WHITE))


# sensitivity from edge times

def synthetic_run(kick_phases, charges, response, period=500e-12, duty=0.54, lead_cycles=10):
    # edges of an oscillator whose every edge after a kick moves by response(phase) * charge
    kicks = []
    time = lead_cycles * period
    for k, phase in enumerate(kick_phases):
        if k:
            time += (2 + (phase - kick_phases[k - 1] + 0.3) % 1.0 - 0.3) * period
        else:
            time += phase * period
        kicks.append(time)
    count = int(kicks[-1] / period) + 6
    rises = np.arange(count) * period
    falls = rises + duty * period
    for kick, phase, charge in zip(kicks, kick_phases, charges):
        rises = np.where(rises > kick, rises + response(phase) * charge, rises)
        falls = np.where(falls > kick, falls + response(phase) * charge, falls)
    return rises, falls, np.array(kicks)


def known_response(phase):
    return 3000.0 + 1000.0 * math.sin(2 * math.pi * phase)


def test_sensitivity_from_synthetic_edges():
    phases = list(np.linspace(0.01, 0.99, 25))
    charges = [0.6e-15 if k % 2 == 0 else -0.6e-15 for k in range(25)]
    rises, falls, kicks = synthetic_run(phases, charges, known_response)
    measured, shifts = edge_shifts(rises, falls, kicks, 500e-12)
    assert measured == pytest.approx(phases, abs=0.01)
    order, isf = sensitivity(measured, shifts, charges)
    assert isf == pytest.approx([known_response(p) for p in order], rel=0.02)


def test_a_delaying_kick_gives_a_positive_sensitivity():
    rises, falls, kicks = synthetic_run([0.3, 0.7], [1e-15, 1e-15], lambda phase: -2000.0 if phase < 0.5 else 5000.0)
    _, shifts = edge_shifts(rises, falls, kicks, 500e-12)
    assert shifts == pytest.approx([-2e-12, 5e-12], rel=0.02)


def test_kicks_sharing_a_window_fail():
    rises = np.arange(20) * 500e-12
    falls = rises + 270e-12
    with pytest.raises(JitterError, match="shares"):
        edge_shifts(rises, falls, [2.1e-9, 2.6e-9], 500e-12)


def test_too_few_edges_fail():
    with pytest.raises(JitterError):
        edge_shifts([0.0], [0.2e-9], [0.1e-9], 500e-12)
    with pytest.raises(JitterError):
        edge_shifts(np.arange(5) * 500e-12, np.arange(5) * 500e-12 + 2.7e-10, [2.2e-9], 500e-12)


def test_zero_charge_has_no_sensitivity():
    with pytest.raises(JitterError):
        sensitivity([0.1, 0.2], [1e-12, 1e-12], [1e-15, 0.0])


# integration and loop shaping

def test_integration_limits():
    ssb = np.full(len(OFFSETS), 1e-12)
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e6)) / (2 * math.pi * F0) * 1e12
    assert jitter_ps(OFFSETS, ssb, F0) == pytest.approx(expected, rel=1e-3)

    # noise outside 1 to 100 MHz does not count
    outside = np.where((OFFSETS < 0.9e6) | (OFFSETS > 1.1e8), 1e-6, 1e-12)
    assert jitter_ps(OFFSETS, outside, F0) == pytest.approx(expected, rel=1e-3)

    with pytest.raises(JitterError):
        jitter_ps(np.logspace(6.1, 9, 100), np.full(100, 1e-12), F0)
    with pytest.raises(JitterError):
        jitter_ps(np.logspace(5, 7.9, 100), np.full(100, 1e-12), F0)


def test_oscillator_noise_shaped_by_a_known_high_pass():
    fc = 5e6
    high_pass, low_pass = loop_shaping(OFFSETS, first_order_loop(fc))
    assert high_pass == pytest.approx(OFFSETS**2 / (OFFSETS**2 + fc**2), rel=1e-4)
    assert low_pass == pytest.approx(64 * fc**2 / (OFFSETS**2 + fc**2), rel=1e-4)

    level = 1e-3
    shaped = level / OFFSETS**2 * high_pass
    area = level / fc * (math.atan(1e8 / fc) - math.atan(1e6 / fc))
    expected = math.sqrt(2 * area) / (2 * math.pi * F0) * 1e12
    assert jitter_ps(OFFSETS, shaped, F0) == pytest.approx(expected, rel=2e-3)


def test_reference_and_control_noise():
    assert reference_phase_noise([2e-16], 0.5)[0] == pytest.approx(2e-16 / 0.25 / 2)
    assert control_phase_noise([1e6], [1e-16], 1e9)[0] == pytest.approx(1e18 * 1e-16 / 1e12 / 2)


# ngspice output

def test_read_spectrum(tmp_path):
    path = tmp_path / "n.dat"
    path.write_text(" frequency       onoise_spectrum\n 1e3 2e-12\n 1e4 3e-12\n 1e5 4e-12\n")
    frequency, density = read_spectrum(path)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([4e-24, 9e-24, 16e-24])


def test_held_nodes_may_leave_the_rails_as_in_the_transient():
    point = {"xblock.a1y": -0.021, "xblock.a1": -0.015, "vdd": 0.665, "vh_a1y#branch": 1e-6}
    driven = jitter._driven("vdd vdd 0 dc 0.665 ac 1\nvh_a1y xblock.a1y 0 dc -0.021 ac 0\n")
    assert driven == {"vdd", "xblock.a1y"}
    jitter.check_bias(point, 0.665, "held", driven)
    with pytest.raises(JitterError, match="xblock.a1y"):
        jitter.check_bias(point, 0.665, "free")
    with pytest.raises(JitterError, match="xblock.a1 "):
        jitter.check_bias({**point, "xblock.a1": -0.06}, 0.665, "held", driven)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " time v(q)\n 1 2\n 2 3\n 3 4\n",
    " frequency onoise_spectrum\n 1e3 2e-12\n 1e4 nan\n 1e5 4e-12\n",
    " frequency onoise_spectrum\n 1e3 2e-12\n 1e4 x\n 1e5 4e-12\n",
    " frequency onoise_spectrum\n 1e3 2e-12\n 1e4\n 1e5 4e-12\n",
    " frequency onoise_spectrum\n 1e4 2e-12\n 1e3 3e-12\n 1e5 4e-12\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "n.dat"
    path.write_text(text)
    with pytest.raises(JitterError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(JitterError, match="no such file"):
        read_spectrum(tmp_path / "absent.dat")


def test_read_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(q)\n 0 0\n 1e-12 0.1\n 2e-12 0.2\n")
    assert read_columns(path, ["v(q)"])["v(q)"] == pytest.approx([0, 0.1, 0.2])
    with pytest.raises(JitterError):
        read_columns(path, ["v(qb)"])
    path.write_text(" time v(q)\n 0 0\n 1e-12\n 2e-12 0.2\n")
    with pytest.raises(JitterError):
        read_columns(path, ["v(q)"])


@pytest.fixture
def plain_setup(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n.param vdd=0.7\n")
    netlist.write_text("* no cells\n")
    return {"work": str(tmp_path / "work"), "header": str(header), "netlist": str(netlist), "vdd": 0.7, "corner": "tt"}


DIVIDER = "vdd vdd 0 dc 0.7 ac 1\nr1 vdd m 2k\nr2 m 0 2k\n"


def test_noise_deck_gives_a_resistor_divider_noise(plain_setup):
    setup = jitter._check_setup(plain_setup)
    [(frequency, density)] = jitter._noise_deck(setup, "divider", DIVIDER, [("d.dat", "m", {})], "dec 2 1e3 1e5")
    boltzmann = 1.380649e-23
    assert density == pytest.approx(np.full(len(frequency), 4 * boltzmann * 300.15 * 1e3), rel=1e-3)


def test_noise_deck_on_a_missing_node_fails(plain_setup):
    setup = jitter._check_setup(plain_setup)
    with pytest.raises(JitterError):
        jitter._noise_deck(setup, "divider", DIVIDER, [("d.dat", "nowhere", {})], "dec 2 1e3 1e5")


def test_estimate_rejects_bad_setup_loops_and_lines(plain_setup, tmp_path):
    loop = dict(n=8, kd=0.22, kv=1.5e9, r1=1e5, r2=1.3e4, c=1.5e-11, c3=1e-12)
    lines = {"vctl": 0.31, "vfloor": 0.27, "tau": 30e-9}
    with pytest.raises(JitterError, match="lacks"):
        jitter.estimate({k: v for k, v in plain_setup.items() if k != "netlist"}, 8, 0.35, [loop], lines)
    with pytest.raises(JitterError, match="no file"):
        jitter.estimate({**plain_setup, "header": str(tmp_path / "absent.spice")}, 8, 0.35, [loop], lines)
    with pytest.raises(JitterError):
        jitter.estimate(plain_setup, 8, 0.35, [], lines)
    with pytest.raises(JitterError):
        jitter.estimate(plain_setup, 8, 0.35, [{**loop, "kv": -1.0}], lines)
    with pytest.raises(JitterError):
        jitter.estimate(plain_setup, 8, 0.35, [{k: v for k, v in loop.items() if k != "c3"}], lines)
    with pytest.raises(JitterError, match="vctl, vfloor and tau"):
        jitter.estimate(plain_setup, 8, 0.35, [loop], {"vctl": 0.31, "vfloor": 0.27})
    with pytest.raises(JitterError, match="outside the supply"):
        jitter.estimate(plain_setup, 8, 0.35, [loop], {**lines, "vctl": 0.9})
    with pytest.raises(JitterError, match="not positive"):
        jitter.estimate(plain_setup, 8, 0.35, [loop], {**lines, "tau": -1e-9})
    with pytest.raises(JitterError, match="vctl, vfloor and tau"):
        jitter.estimate(plain_setup, 8, 0.35, [loop], None)


def test_baseline_from_blank_slots():
    times = np.linspace(0.0, 200e-9, 120)
    blank = np.arange(120) % 6 == 0
    kicks = np.where(blank, 0.0, np.where(np.arange(120) % 2 == 0, 2e-12, -1.5e-12))
    drift = 0.2e-12 * (times / 200e-9) ** 2 - 0.1e-12 * times / 200e-9
    corrected, residual = jitter.remove_baseline(times, kicks + drift, blank)
    assert corrected == pytest.approx(kicks, abs=1e-16)
    assert residual < 1e-16


def test_noisy_blank_slots_fail():
    times = np.linspace(0.0, 200e-9, 120)
    blank = np.arange(120) % 6 == 0
    noise = np.where(np.arange(120) % 12 == 0, 0.3e-12, -0.3e-12)
    _, residual = jitter.remove_baseline(times, noise, blank)
    assert residual == pytest.approx(0.3e-12, rel=0.2)
    with pytest.raises(JitterError, match="scatter"):
        jitter.check_floor(residual, {"isrc": np.full(20, 2e-12), "q": np.full(20, 0.5e-12)})
    with pytest.raises(JitterError, match="scatter"):
        jitter.check_floor(residual, {"q": np.full(20, 0.5e-12), "isrc": np.full(20, 2e-12)})
    jitter.check_floor(residual, {"q": np.full(20, 0.7e-12), "isrc": np.full(20, 2e-12)})
    with pytest.raises(JitterError, match="blank slots"):
        jitter.remove_baseline(times[:10], noise[:10], blank[:10])


def test_blank_floor_follows_the_kicked_shifts():
    shifts = {"isrc": np.array([1e-12, -1e-12]), "q": np.array([0.4e-12, -0.4e-12])}
    assert jitter.check_floor(0.19e-12, shifts) == (pytest.approx(0.475), "q")
    with pytest.raises(JitterError, match="q kicks"):
        jitter.check_floor(0.21e-12, shifts)
    shifts = {"isrc": np.array([0.4e-12, -0.4e-12]), "q": np.array([1e-12, -1e-12])}
    with pytest.raises(JitterError, match="isrc kicks"):
        jitter.check_floor(0.21e-12, shifts)
    with pytest.raises(JitterError):
        jitter.check_floor(float("nan"), shifts)


# operating points of the noise decks

SOUND_BIAS = """bias_point 0
en = 7.0000000000e-01
isrc = 4.4391200000e-01
n.xconv.nf#di = 1.9751223883e-01
vdd#branch = -1.756099573e-03
vh_isrc#branch = 1.3270122923e-03
xconv.fs = 1.9751210909e-01
xconv.pd = 3.7266840353e-01
bias_done 0
"""

# the false solution that a cold operating point of the unscaled vi_conv reached at tt with
# isrc held at 0.455251 V, printed by ngspice
FALSE_BIAS = """bias_point 0
en = 7.0000000000e-01
isrc = 4.5525100000e-01
n.xconv.nf#di = 3.1958505000e+06
vdd#branch = -5.734560103e+06
vh_isrc#branch = -2.866157445e+06
xconv.fs = 3.1958501106e+06
xconv.pd = -2.893836351e+03
bias_done 0
"""


def test_sound_operating_point_passes():
    [point] = jitter._bias_listing(SOUND_BIAS, 1, "sound")
    assert point["xconv.pd"] == pytest.approx(0.3726684)
    assert point["vh_isrc#branch"] == pytest.approx(1.3270123e-3)
    jitter.check_bias(point, 0.7, "sound")


def test_false_operating_point_fails():
    [point] = jitter._bias_listing(FALSE_BIAS, 1, "false")
    with pytest.raises(JitterError, match="did not converge"):
        jitter.check_bias(point, 0.7, "false")


@pytest.mark.parametrize("name, value", [("xconv.pd", 0.75), ("xconv.fs", -0.05), ("vh_isrc#branch", 0.5),
                                         ("xconv.pd", float("nan"))])
def test_each_kind_of_false_operating_point_fails(name, value):
    [point] = jitter._bias_listing(SOUND_BIAS, 1, "sound")
    point[name] = value
    with pytest.raises(JitterError):
        jitter.check_bias(point, 0.7, "edited")


@pytest.mark.parametrize("text", [
    SOUND_BIAS.replace("bias_done 0\n", ""),
    SOUND_BIAS.replace("3.7266840353e-01", "3.72.66e-01"),
    SOUND_BIAS.replace("bias_point 0", "bias_point x"),
    SOUND_BIAS.replace("bias_point 0", "bias_point 3"),
    "",
])
def test_missing_or_garbled_operating_point_fails(text):
    with pytest.raises(JitterError):
        jitter._bias_listing(text, 1, "garbled")


def test_noise_point_out_of_family_fails():
    family = np.array([[1.1e-22, 2.0e-23], [1.0e-22, 2.1e-23], [1.2e-22, 1.9e-23], [1.05e-22, 2.0e-23]])
    jitter.in_family(family, "sound")
    # the flat 3.6 nA/sqrt(Hz) of the false solution, at each end of the list
    for index in (0, -1):
        spoiled = family.copy()
        spoiled[index] = 1.3e-17
        with pytest.raises(JitterError, match="outside a factor"):
            jitter.in_family(spoiled, "spoiled")
    low = family.copy()
    low[1, 1] = 1e-25
    with pytest.raises(JitterError, match="bias point 1"):
        jitter.in_family(low, "low")


def test_noise_deck_checks_its_operating_points(plain_setup):
    setup = jitter._check_setup(plain_setup)
    with pytest.raises(JitterError, match="did not converge"):
        jitter._noise_deck(setup, "high", "vdd vdd 0 dc 0.7 ac 1\ni1 0 m dc 1m\nr1 m 0 2k\n",
                           [("d.dat", "m", {})], "dec 2 1e3 1e5")


# kick plan and edge noise

def test_kick_plan_spacing_signs_and_blanks():
    period = 500e-12
    plan = jitter.kick_plan(0.0, period, [(0.36, 0.57), (0.86, 1.03)])
    times = np.array([slot[3] for slot in plan])
    gaps = np.diff(times) / period
    assert gaps.min() >= 1.7 - 1e-9 and gaps.max() < 2.7
    for name in jitter.NODES:
        charges = [slot[2] for slot in plan if slot[0] == name]
        assert len(charges) >= 18
        assert all(a == -b for a, b in zip(charges, charges[1:]))
    blanks = [k for k, slot in enumerate(plan) if slot[0] == "blank"]
    assert blanks[0] == 0 and blanks[-1] == len(plan) - 1
    assert max(np.diff(blanks)) <= jitter.BLANK_EVERY


def test_comparator_kicks_favour_their_window():
    phases = np.array(jitter.kick_phases("comp", [(0.36, 0.57), (0.86, 1.03)]))
    assert np.count_nonzero((phases > 0.36) & (phases < 0.57)) == 16
    assert np.all((phases >= 0) & (phases < 1))


def test_white_edge_noise_integrates_to_its_share_of_the_band():
    sigma = 1e-12
    ssb = jitter.edge_phase_noise(OFFSETS, sigma**2, 2e9)
    expected = math.sqrt(sigma**2 * (1e8 - 1e6) / 2e9) * 1e12
    assert jitter_ps(OFFSETS, ssb, 2e9) == pytest.approx(expected, rel=1e-3)


def test_edge_variance_of_a_node_swinging_at_constant_current():
    # 1e-23 A^2/Hz over a 20 ps swing at 20 uA: (1e-23 / 2) * 20e-12 / 4e-10
    assert jitter.edge_variance(1e-23, 20e-6, 0.7 / 20e-12, 0.7) == pytest.approx(2.5e-25)


def test_held_deck_gives_the_current_and_noise_of_a_held_node(plain_setup):
    setup = jitter._check_setup(plain_setup)
    body = "vdd vdd 0 dc 0.7 ac 1\nr1 vdd n 2k\nr2 n 0 2k\n" + jitter._hold("n", 0.0)
    [(current, (frequency, density))] = jitter._held_deck(setup, "held", body, [("h.dat", "n", {"vh_n": 0.2})],
                                                          "dec 2 1e3 1e5")
    boltzmann = 1.380649e-23
    assert current == pytest.approx((0.7 - 0.2) / 2e3 - 0.2 / 2e3, rel=1e-6)
    assert density == pytest.approx(np.full(len(frequency), 4 * boltzmann * 300.15 / 1e3), rel=1e-3)


def test_kicks_on_the_step_grid():
    period = 500.118e-12
    plan = jitter.kick_plan(37.3e-12, period, [(0.36, 0.57), (0.86, 1.03)])
    snapped = jitter.on_step_grid(plan, 2.5e-12)
    steps = np.array([slot[3] for slot in snapped]) / 2.5e-12
    assert steps == pytest.approx(np.round(steps), abs=1e-6)
    moved = np.array([b[3] - a[3] for a, b in zip(plan, snapped)])
    assert np.all(np.abs(moved) <= 1.25e-12 + 1e-18) and np.ptp(moved) > 1e-12
    assert [slot[:3] for slot in snapped] == [slot[:3] for slot in plan]
    assert np.diff(steps).min() >= 1.7 * period / 2.5e-12 - 1


def test_kick_corners_fall_on_the_step_grid():
    plan = jitter.on_step_grid([("blank", 0.5, 0.0, 11.23e-9), ("isrc", 0.2, 3.6e-15, 161.11873e-9),
                                ("ra", 0.7, -3.6e-15, 162.0e-9)], 2.5e-12)
    text = jitter._kick_sources(plan)
    corners = [float(word) for line in text.splitlines() for word in line.split("(")[1].split()[2::2]]
    assert len(corners) == 6
    assert np.array(corners) / 0.5e-12 == pytest.approx(np.round(np.array(corners) / 0.5e-12), abs=1e-6)
    # 161.11873 ns is 64447.49 steps, so the kick peaks at 161.1175 ns
    assert "Ikick_isrc 0 isrc pwl(0 0 1.611165000e-07 0 1.611175000e-07 3.600000e-03 1.611185000e-07 0)" in text


def test_step_grid_needs_a_positive_step():
    with pytest.raises(JitterError):
        jitter.on_step_grid([("isrc", 0.2, 3.6e-15, 1e-9)], 0.0)
    with pytest.raises(JitterError):
        jitter.on_step_grid([("isrc", 0.2, 3.6e-15, 1e-9)], float("nan"))


def test_kick_phase_drift_between_the_runs():
    # 320 periods at 0.1 ps apart move the last kicks by 32 ps, 0.064 of a period
    assert jitter.check_drift(500e-12, 500.1e-12, 160e-9) == pytest.approx(0.064, rel=1e-3)
    assert jitter.check_drift(500.1e-12, 500e-12, 160e-9) == pytest.approx(0.064, rel=1e-3)
    with pytest.raises(JitterError, match="0.160 of a period"):
        jitter.check_drift(500e-12, 500.25e-12, 160e-9)
    with pytest.raises(JitterError, match="0.160 of a period"):
        jitter.check_drift(500.25e-12, 500e-12, 160e-9)
    for bad in ((0.0, 500e-12, 160e-9), (500e-12, float("nan"), 160e-9), (500e-12, 500e-12, -1e-9)):
        with pytest.raises(JitterError):
            jitter.check_drift(*bad)


# delay lines of the pair

def test_line_noise_enters_at_half_the_detector_gain():
    # 1 ps rms each edge at 250 MHz: the reference line at half of Kd on both edges, the ruler
    # on its rising edge alone and only inside the DLL's bandwidth
    sigma, tau = 1e-12, 30e-9
    corner_hz = 1 / (2 * math.pi * tau)
    offsets = np.array([1e-3 * corner_hz, corner_hz, 1e3 * corner_hz])
    one_line = jitter.edge_phase_noise(offsets, sigma**2, 250e6)
    ssb = jitter.line_phase_noise(offsets, sigma**2, sigma**2, tau)
    assert ssb == pytest.approx(one_line * np.array([0.75, 0.5, 0.25]), rel=1e-5)
    assert one_line[0] == pytest.approx(0.5 * (2 * math.pi * 250e6) ** 2 * sigma**2 / 250e6, rel=1e-9)

    # the reference line's noise is not tracked, the ruler's is
    reference = jitter.line_phase_noise(offsets, 4 * sigma**2, 0.0, tau)
    ruler = jitter.line_phase_noise(offsets, 0.0, 4 * sigma**2, tau)
    assert reference == pytest.approx(one_line, rel=1e-9)
    assert ruler[0] == pytest.approx(2 * one_line[0], rel=1e-5) and ruler[2] < 1e-5 * one_line[2]
    for bad in ((float("nan"), 0.0, tau), (-1e-24, 0.0, tau), (0.0, 0.0, 0.0), (0.0, 0.0, float("inf"))):
        with pytest.raises(JitterError):
            jitter.line_phase_noise(offsets, *bad)


def line_waves(delays, stage=100e-12, period=4e-9, vdd=0.7):
    # an ideal inverting chain: each node crosses mid-supply one stage after the one before
    time = np.linspace(0, 3 * period, 30001)
    ramp = 2e-12

    def square(shift, inverted):
        phase = np.mod(time - 0.2e-9 - shift, period)
        high = np.clip(phase / ramp, 0, 1) * np.clip((period / 2 - phase) / ramp + 1, 0, 1)
        return vdd * (1 - high) if inverted else vdd * high

    waves = {"in": square(0.0, False)}
    for k, node in enumerate(jitter.LINE_PATH, start=1):
        waves[node] = square(delays.get(node, k * stage), k % 2 == 1)
    return time, waves


def test_line_edge_instants_follow_the_path():
    time, waves = line_waves({})
    plan = jitter.line_edge_instants(time, waves, 0.7, 2e-9)
    assert set(plan) == {"rise", "fall"}
    for edge, (start, end, instants) in plan.items():
        assert end - start == pytest.approx(9 * 100e-12, abs=5e-12)
        stamps = [instants[node] - start for node in jitter.LINE_PATH]
        assert stamps == pytest.approx([k * 100e-12 for k in range(1, 10)], abs=5e-12)
    assert plan["fall"][0] - plan["rise"][0] == pytest.approx(2e-9, abs=5e-12)


def test_line_edge_instants_fail_without_an_output_edge():
    time, waves = line_waves({})
    waves["out"] = np.zeros_like(time)
    with pytest.raises(JitterError, match="no rise of the line's input"):
        jitter.line_edge_instants(time, waves, 0.7, 2e-9)
    time, waves = line_waves({"out": 2.5e-9})
    with pytest.raises(JitterError, match="within"):
        jitter.line_edge_instants(time, waves, 0.7, 2e-9)


def test_line_node_that_does_not_switch_fails():
    time, waves = line_waves({})
    waves["s3"] = np.full_like(time, 0.7)
    with pytest.raises(JitterError, match="s3 crosses mid-supply 0 times"):
        jitter.line_edge_instants(time, waves, 0.7, 2e-9)
