#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import duty  # noqa: E402
import ripple  # noqa: E402
from dll import (MISMATCH_CYCLES, PERIOD, SEEDS, TARGET, BenchError, Setup, fail, lines_run, mismatch_seed,  # noqa: E402
                 operating_level, read_line, step_option)
from dll_measure import spread  # noqa: E402
from measure import MeasureError  # noqa: E402

# held vctl search on the lines without offsets
TOLERANCE_PS = 1.0
TRIES = 8
FIRST_LEVEL = 0.30
# dd/dvctl near 1 ns lies between 6.6 and 17 ns/V at the corners (ps/V)
FIRST_SLOPE = -10e3


def floor_deck(setup):
    return f"""dll pump bias alone at {setup.corner}
.include {setup.header}
.include {setup.netlist}

Vbench vdd 0 {{vdd}}
Xbias vdd 0 vdd vbn vbp cgm_bias
Vrst rst_n 0 {{vdd}}
* the detector idle, every source steered to vidle
Vup up 0 0
Vupb upb 0 {{vdd}}
Xpump vdd 0 vbn rst_n up upb up upb up upb up upb vctl vfloor dll_pump
Cw1 vbn 0 {{0.5f*wire_scale}}
Cw2 vfloor 0 {{0.5f*wire_scale}}

.control
op
print v(vfloor)
echo dll_run_complete
.endc
.end
"""


def floor_level(setup):
    # vfloor is the pump's bias diode, which the pump's switching does not move
    return operating_level(setup, "floor", floor_deck(setup), "vfloor")


def nominal_run(setup, ports, body, vctl, vfloor, max_step_ps, attempt):
    # the reference line's delay and the reference line minus the ruler, both without offsets
    folder = setup.work / "mismatch" / f"nominal{attempt}"
    delay, ruler, _ = lines_run(setup, folder, ports, body, None, vctl, vfloor, max_step_ps)
    return 1e12 * delay, 1e12 * (delay - ruler)


def held_level(setup, ports, body, vfloor, max_step_ps):
    # The vctl at which the lines without offsets delay T/4, the point a balanced pump locks
    # to. A secant search from a fixed guess, kept inside the supply.
    target = 1e12 * TARGET
    tried = []
    level = FIRST_LEVEL
    for attempt in range(TRIES):
        if tried:
            try:
                level = ripple.next_level(tried, target, FIRST_SLOPE)
            except MeasureError as error:
                raise BenchError(str(error)) from None
            level = min(max(level, 0.05 * setup.vdd), setup.vdd)
            again = [delay for tried_level, delay in tried if abs(tried_level - level) < 1e-6]
            if again:
                raise BenchError(f"the search for {target:g} ps came back to vctl = {1e3 * level:.2f} mV, "
                                 f"where the line delays {again[0]:.1f} ps")
        delay, difference = nominal_run(setup, ports, body, level, vfloor, max_step_ps, attempt)
        print(f"vctl {1e3 * level:.2f} mV: line delay {delay:.2f} ps")
        tried.append((level, delay))
        if abs(delay - target) <= TOLERANCE_PS:
            return level, delay, difference
    raise BenchError(f"the line delay did not reach {target:g} ps within {TOLERANCE_PS:g} ps in {TRIES} runs "
                     f"(last {tried[-1][1]:.1f} ps at {1e3 * tried[-1][0]:.2f} mV)")


def main():
    max_step_ps = step_option("dll_mismatch")

    try:
        setup = Setup()
        print(f"dll_mismatch bench at {setup.corner}: lines held for T/4 = {1e12 * TARGET:g} ps, {len(SEEDS)} seeds, "
              f"{MISMATCH_CYCLES} cycle of {1e9 * PERIOD:g} ns, maximum step {max_step_ps:g} ps")
        vfloor = floor_level(setup)
        ports, body = read_line(setup.netlist)
        vctl, delay, nominal = held_level(setup, ports, body, vfloor, max_step_ps)
        print(f"vctl_v = {vctl:.4f}")
        print(f"vfloor_v = {vfloor:.4f}")
        print(f"line_delay_ps = {delay:.3f}")
        print(f"no offsets: reference line minus ruler {nominal:+.3f} ps")
        differences = []
        for seed in SEEDS:
            difference, devices = mismatch_seed(setup, ports, body, seed, vctl, vfloor, max_step_ps)
            print(f"seed {seed:2d}: reference line minus ruler {1e12 * difference:+.3f} ps")
            differences.append(1e12 * difference)
        mean, sigma, bound = spread(differences)
    except (BenchError, MeasureError) as error:
        fail(str(error), "dll_mismatch")
    print(f"{devices} devices with delvtrand, sigma {1e3 * duty.SIGMA_ONE_FIN:g} mV/sqrt(nfin), {len(differences)} seeds: "
          f"mean {mean:+.3f} ps, sigma {sigma:.3f} ps")
    print(f"mismatch_ps = {bound:.3f}")


if __name__ == "__main__":
    main()
