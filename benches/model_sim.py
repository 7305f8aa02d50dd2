import argparse
import ast
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "model_tb"
SCALARS = ("vdd", "r1", "r2", "c", "c3", "pd_high", "pd_low", "hold_r", "win_hi", "win_lo")
OPTIONAL = ("div_delay", "kvdd", "dll_enable", "dll_min_delay", "dll_max_delay", "dll_tau", "dll_ref_delay",
            "dll_div_delay", "dll_period", "retime_enable", "retime_delay")
TAPS = 16
BANDS = 16

FIGURES = {
    "phase_step": ("first_ref_ns", "ref_edges", "div_edges", "sim_seconds", "assert_failures"),
    "freq_step": ("first_ref_ns", "step_edge_ns", "ref_edges", "div_edges", "sim_seconds", "assert_failures"),
    "filter_step": ("vc_end", "vcap_end", "sim_seconds", "assert_failures"),
    "coldstart": ("locked", "out_of_range", "sim_seconds", "lock_point_outside_middle", "assert_failures"),
    "supplystep": ("locked", "lock_time_us", "band", "lock_phase_deg", "step_phase_deg", "slips", "lock_losses",
                   "sim_seconds", "assert_failures"),
}
LOCK_FIGURES = ("lock_time_us", "band", "level", "lock_phase_deg", "vc_lock", "slips")

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
MESSAGE_LINE = re.compile(r"^(assertion \w+ failed|- \S+: Verilog \$finish$)")
TRIAL_LINE = re.compile(r"^trial band (\d+)$")


class ModelError(RuntimeError):
    pass


# parameter file

def _float(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def write_params(path, params):
    if not isinstance(params, dict):
        raise ModelError("params must be a dict")
    known = set(SCALARS) | set(OPTIONAL) | {"vc_point", "f_osc", "hold_level"}
    unknown = sorted(set(params) - known)
    if unknown:
        raise ModelError(f"unknown parameter names: {', '.join(unknown)}")
    missing = [name for name in SCALARS + ("vc_point", "f_osc", "hold_level") if name not in params]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")

    lines = []
    for name in SCALARS:
        lines.append(f"{name} 0 0 {_float(name, params[name])!r}")
    for name in OPTIONAL:
        if params.get(name) is not None:
            lines.append(f"{name} 0 0 {_float(name, params[name])!r}")

    points = [_float("vc_point", value) for value in params["vc_point"]]
    if len(points) < 2:
        raise ModelError("vc_point needs at least two entries")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ModelError("vc_point must be strictly ascending")
    lines += [f"vc_point 0 {index} {value!r}" for index, value in enumerate(points)]

    table = params["f_osc"]
    if not isinstance(table, dict) or not table:
        raise ModelError("f_osc must be a non-empty dict from band to a list over vc_point")
    for band in sorted(table):
        if not isinstance(band, int) or not 0 <= band < BANDS:
            raise ModelError(f"f_osc band {band!r} is not an integer from 0 to 15")
        row = [_float(f"f_osc of band {band}", value) for value in table[band]]
        if len(row) != len(points):
            raise ModelError(f"f_osc of band {band} has {len(row)} entries for {len(points)} vc_point entries")
        if any(value <= 0 for value in row):
            raise ModelError(f"f_osc of band {band} holds a frequency that is not positive")
        lines += [f"f_osc {band} {index} {value!r}" for index, value in enumerate(row)]

    taps = [_float("hold_level", value) for value in params["hold_level"]]
    if len(taps) != TAPS:
        raise ModelError(f"hold_level needs {TAPS} entries, got {len(taps)}")
    lines += [f"hold_level 0 {tap} {value!r}" for tap, value in enumerate(taps)]

    path = Path(path)
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise ModelError(f"{path}: cannot write ({error.strerror})") from None


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None

    params = {}
    points = {}
    table = {}
    taps = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}, line {number}"
        if len(words) != 4:
            raise ModelError(f"{where}: expected NAME A B VALUE, got {line.strip()!r}")
        name, first, second, value = words
        try:
            first, second = int(first), int(second)
        except ValueError:
            raise ModelError(f"{where}: indices are not integers in {line.strip()!r}") from None
        value = _float(f"{where}: {name}", value)

        if name in SCALARS or name in OPTIONAL:
            if (first, second) != (0, 0):
                raise ModelError(f"{where}: {name} takes indices 0 0")
            target, key = params, name
        elif name == "vc_point" and first == 0:
            target, key = points, second
        elif name == "f_osc" and 0 <= first < BANDS:
            target, key = table.setdefault(first, {}), second
        elif name == "hold_level" and first == 0 and 0 <= second < TAPS:
            target, key = taps, second
        else:
            raise ModelError(f"{where}: unknown entry {name} {first} {second}")
        if key in target:
            raise ModelError(f"{where}: {name} {first} {second} given twice")
        target[key] = value

    missing = [name for name in SCALARS if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if sorted(points) != list(range(len(points))) or len(points) < 2:
        raise ModelError(f"{path}: vc_point must run 0 to P-1 with P at least 2")
    params["vc_point"] = [points[index] for index in range(len(points))]
    if any(later <= earlier for earlier, later in zip(params["vc_point"], params["vc_point"][1:])):
        raise ModelError(f"{path}: vc_point is not ascending")
    if not table:
        raise ModelError(f"{path}: no f_osc entries")
    params["f_osc"] = {}
    for band, row in sorted(table.items()):
        if sorted(row) != list(range(len(points))):
            raise ModelError(f"{path}: f_osc of band {band} does not cover vc_point 0 to {len(points) - 1}")
        params["f_osc"][band] = [row[index] for index in range(len(points))]
    if sorted(taps) != list(range(TAPS)):
        raise ModelError(f"{path}: hold_level must give all {TAPS} taps")
    params["hold_level"] = [taps[tap] for tap in range(TAPS)]
    return params


# loop filter from the cell netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def _evaluate(expression, names, where):
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]

    def number(match):
        scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    text = NUMBER.sub(number, text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelError(f"{where}: cannot read the value {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ModelError(f"{where}: unknown parameter {node.id!r} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise ModelError(f"{where}: division by zero in {expression!r}")
            return left / right
        raise ModelError(f"{where}: unsupported expression {expression!r}")

    return walk(tree)


def _scale(name, given):
    if given is not None:
        return _float(name, given)
    variable = f"SIGNOFF_{name.upper()}"
    if not os.environ.get(variable):
        raise ModelError(f"{variable} is not set, so the corner's {name} is unknown")
    return _float(variable, os.environ[variable])


def filter_from_netlist(netlist_path, res_scale=None, cap_scale=None):
    names = {"res_scale": _scale("res_scale", res_scale), "cap_scale": _scale("cap_scale", cap_scale)}
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None

    # join continuation lines, drop comments
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))

    body = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "loop_filter":
            if body is not None:
                raise ModelError(f"{path}, line {number}: loop_filter is defined twice")
            ports = [word.lower() for word in words[2:]]
            if ports != ["vss", "in_a", "in_b", "vc", "vcap"]:
                raise ModelError(f"{path}, line {number}: loop_filter ports are {ports}, not vss in_a in_b vc vcap")
            body = []
        elif keyword == ".ends" and body is not None and not isinstance(body, tuple):
            body = tuple(body)
        elif isinstance(body, list):
            body.append((number, words))
    if body is None:
        raise ModelError(f"{path}: no loop_filter subcircuit")
    if isinstance(body, list):
        raise ModelError(f"{path}: loop_filter has no .ends")

    roles = {
        ("r", frozenset(("in_a", "vc"))): "r1a",
        ("r", frozenset(("in_b", "vc"))): "r1b",
        ("r", frozenset(("vc", "vcap"))): "r2",
        ("c", frozenset(("vcap", "vss"))): "c",
        ("c", frozenset(("vc", "vss"))): "c3",
    }
    found = {}
    for number, words in body:
        kind = words[0][0].lower()
        where = f"{path}, line {number}"
        if kind not in "rc" or len(words) < 4:
            raise ModelError(f"{where}: loop_filter holds an element other than R and C: {' '.join(words)}")
        role = roles.get((kind, frozenset(word.lower() for word in words[1:3])))
        if role is None:
            raise ModelError(f"{where}: unexpected {words[0]} between {words[1]} and {words[2]}")
        if role in found:
            raise ModelError(f"{where}: a second element for {role}")
        value = _evaluate(" ".join(words[3:]), names, where)
        if not value > 0:
            raise ModelError(f"{where}: {role} is not positive ({value:g})")
        found[role] = value
    missing = [role for role in ("r1a", "r1b", "r2", "c", "c3") if role not in found]
    if missing:
        raise ModelError(f"{path}: loop_filter lacks {', '.join(missing)}")

    # both detectors' resistors in parallel, as one XOR driving both sees them
    r1a, r1b = found.pop("r1a"), found.pop("r1b")
    found["r1"] = r1a * r1b / (r1a + r1b)
    return found


# edge files

def read_edges(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    edges = {"r": [], "d": []}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 2 or words[0] not in edges:
            raise ModelError(f"{path}, line {number}: expected 'r TIME' or 'd TIME', got {line.strip()!r}")
        edges[words[0]].append(_float(f"{path}, line {number}", words[1]))
    for kind, name in (("r", "reference"), ("d", "clk_div")):
        times = edges[kind]
        if not times:
            raise ModelError(f"{path}: no {name} edges")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ModelError(f"{path}: {name} edge times do not increase")
    return edges["r"], edges["d"]


# build and run

def build(work_dir):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on the PATH")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    sources.append(ROOT / "benches" / "model_tb.sv")
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source}: no such file")
    command = [
        verilator, "--binary", "--timing", "--assert", "--no-sched-zero-delay",
        "--timescale", "1ns/1fs", "--top-module", TOP,
        "-j", "1", "--build-jobs", "1", "-Mdir", str(work_dir / "obj_dir"),
        *[str(source) for source in sources],
    ]
    result = subprocess.run(command, cwd=work_dir, capture_output=True, text=True)
    log = work_dir / "model_build.log"
    log.write_text(result.stdout + result.stderr)
    executable = work_dir / "obj_dir" / f"V{TOP}"
    if result.returncode != 0 or not executable.is_file():
        errors = [line for line in (result.stderr + result.stdout).splitlines() if "%Error" in line]
        detail = "; ".join(errors[:5]) if errors else f"exit code {result.returncode}"
        raise ModelError(f"verilator failed to build the model ({detail}); see {log}")
    return str(executable)


def _plusarg(name, value):
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
        raise ModelError(f"bad plusarg name {name!r}")
    if isinstance(value, bool):
        value = int(value)
    if isinstance(value, float):
        value = repr(value)
    value = str(value)
    if not value or any(character.isspace() for character in value):
        raise ModelError(f"plusarg {name} has an empty value or one with spaces: {value!r}")
    return f"+{name}={value}"


def parse_output(text, case):
    figures = {}
    complete = False
    failures = []
    trial_bands = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line == "model_run_complete":
            complete = True
            continue
        if complete and not line.startswith("- "):
            raise ModelError(f"model output line {number} comes after model_run_complete: {line!r}")
        if MESSAGE_LINE.match(line):
            if line.startswith("assertion"):
                failures.append(line)
            continue
        trial = TRIAL_LINE.match(line)
        if trial:
            band = int(trial.group(1))
            if band >= BANDS:
                raise ModelError(f"model output line {number}: trial band {band} is not a band")
            trial_bands.append(band)
            continue
        match = FIGURE_LINE.match(line)
        if match is None:
            raise ModelError(f"model output line {number} does not parse: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ModelError(f"model output gives {name} twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"model output line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ModelError(f"model output line {number}: {name} is not finite: {value!r}")
        figures[name] = int(number_value) if re.fullmatch(r"-?\d+", value) else number_value
    if not complete:
        raise ModelError("model_run_complete is missing from the model output")

    required = list(FIGURES.get(case, ("sim_seconds", "assert_failures")))
    if case == "coldstart" and figures.get("locked") == 1:
        required += LOCK_FIGURES
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"model output lacks {', '.join(missing)}")
    if figures["assert_failures"] != 0:
        detail = "; ".join(failures[:5])
        raise ModelError(f"{figures['assert_failures']} assertion failures in the model run: {detail}")
    if case == "coldstart" and figures.get("slips", 0) != 0:
        raise ModelError(f"{figures['slips']} cycle slips after the lock flag")
    if case == "supplystep":
        intact = figures["slips"] == 0 and figures["lock_losses"] == 0
        if intact != ("supply_step_deg" in figures):
            raise ModelError(f"supply_step_deg {'is missing' if intact else 'is given'} with {figures['slips']}"
                             f" slips and {figures['lock_losses']} lock losses")
    if trial_bands:
        figures["trial_bands"] = trial_bands
    return figures


def run(executable, params_path, case, **plusargs):
    executable = Path(executable)
    if not executable.is_file():
        raise ModelError(f"{executable}: no model executable (run build first)")
    if not Path(params_path).is_file():
        raise ModelError(f"{params_path}: no such parameter file")
    command = [str(executable), _plusarg("params", Path(params_path).resolve()), _plusarg("case", case),
               "+verilator+quiet", "+verilator+seed+1"]
    command += [_plusarg(name, value) for name, value in sorted(plusargs.items())]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        messages = [line.strip() for line in (result.stderr + result.stdout).splitlines()
                    if "%Error" in line or "%Fatal" in line or "assertion" in line]
        detail = "; ".join(messages[:5]) if messages else f"exit code {result.returncode}"
        raise ModelError(f"model run of {case} failed: {detail}")
    return parse_output(result.stdout, case)


# command line: one case, with the CPU time of the runs

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the real-number model and run one harness case.")
    parser.add_argument("params", help="parameter file")
    parser.add_argument("case", help="harness case, for example coldstart")
    parser.add_argument("plusargs", nargs="*", help="NAME=VALUE, passed as +NAME=VALUE")
    parser.add_argument("--work", default=str(ROOT / "build" / "model"), help="build folder")
    parser.add_argument("--repeat", type=int, default=1, help="runs to average the CPU time over")
    arguments = parser.parse_args(argv)

    try:
        plusargs = {}
        for item in arguments.plusargs:
            name, equals, value = item.partition("=")
            if not equals:
                raise ModelError(f"expected NAME=VALUE, got {item!r}")
            plusargs[name] = value
        if arguments.repeat < 1:
            raise ModelError("--repeat must be at least 1")
        executable = build(arguments.work)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        for _ in range(arguments.repeat):
            figures = run(executable, arguments.params, arguments.case, **plusargs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except ModelError as error:
        print(f"model_sim: {error}", file=sys.stderr)
        return 1

    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / arguments.repeat
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu:.4g}")
    if cpu > 0:
        print(f"sim_us_per_cpu_second = {figures['sim_seconds'] * 1e6 / cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
