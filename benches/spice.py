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


# gmin stepping that gives way to a completed source stepping still ends at an operating point
RESCUED_GMIN = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\n(?=(?:Note: .*\n|Warning: True gmin stepping failed\n)*"
                          r"Note: Source stepping completed$)", re.M)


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
