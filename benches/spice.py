import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


# ngspice can exit 0 after an abort, so its log is searched as well
FAILURES = (
    (r"too small", re.I),
    (r"aborted", re.I),
    (r"^\s*error", re.I | re.M),
    (r"Error", 0),
    (r"failed", re.I),
    (r"no such vector", re.I),
    (r"not available or has zero length", re.I),
    (r"could not find", re.I),
)


# Gmin stepping that gives way to a completed source stepping still ends at an operating
# point. ngspice may print singular matrix warnings, each with a blank line, on the way.
RESCUED_GMIN = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\n(?=(?:Note: .*\n|Warning: True gmin stepping failed\n"
                          r"|Warning: singular matrix: .*\n|\n)*Note: Source stepping completed$)", re.M)

TOO_SMALL = re.compile(r"timestep too small", re.I)


def judged(report):
    return RESCUED_GMIN.sub("", report)


def simulate(folder, name, text):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name} (see {log})")
    for pattern, flags in FAILURES:
        if re.search(pattern, judged(report), flags):
            raise SimulationError(f"ngspice reported '{pattern}' on {deck.name} (see {log})")
    return report


def simulate_stepped(folder, name, deck, steps, marker, next_step=None):
    # deck(step) gives the text of one try. A try that stops on "Timestep too small" is run
    # again at the next of steps, or at next_step(step, log) where the cure depends on the
    # log. Returns the report and every step tried, the last being the one that completed.
    folder = Path(folder)
    steps = list(steps)
    if not steps:
        raise SimulationError(f"no step to run {name}.sp at")
    tried = [steps[0]]
    while True:
        try:
            report = simulate(folder, name, deck(tried[-1]))
        except SimulationError:
            log = (folder / f"{name}.log").read_text(errors="replace")
            if len(tried) >= len(steps) or not TOO_SMALL.search(log):
                raise
            tried.append(next_step(tried[-1], log) if next_step else steps[len(tried)])
            continue
        if marker not in report:
            raise SimulationError(f"ngspice stopped before the end of {name}.sp (no {marker!r} in {folder / name}.log)")
        return report, tried
