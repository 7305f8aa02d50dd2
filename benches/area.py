#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from duty import BenchError, read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = "jinrel_core"

# ASAP7 PDK Design Rule Manual, PDK release 1p7: FIN.S.1 (table 3.3.1) and GATE.S.1 (table 3.4.1)
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
GATE_LENGTH_NM = 21

# lateral coupling at minimum spacing (pF/um) and pitch (um) of M3, M4 and M5, from the OpenROAD
# flow's ASAP7 extraction rules (platforms/asap7/rcx_patterns.rules, first row of "Metal N OVER N-1
# UNDER N+1")
MOM_LAYERS = (("M3", 8.12895e-05, 0.036), ("M4", 9.29375e-05, 0.048), ("M5", 9.53253e-05, 0.048))
CAP_DENSITY_FF_UM2 = sum(1e3 * coupling / pitch for _, coupling, pitch in MOM_LAYERS)

# M1 at minimum width, 7.04175e-2 kOhm/um from set_layer_rc in platforms/asap7/setRC.tcl, 36 nm pitch
RES_OHM_UM = 70.4175
RES_PITCH_UM = 0.036

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)


class AreaError(RuntimeError):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{where}: {text!r} is not a value")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def element_value(text, where):
    # values are written as {VALUE*cap_scale} or {VALUE*res_scale}, or as a bare VALUE
    inner = text.strip()
    if inner.startswith("{") and inner.endswith("}"):
        inner = inner[1:-1]
        factor = re.fullmatch(r"(.+?)\*(cap_scale|res_scale)", inner)
        if not factor:
            raise AreaError(f"{where}: cannot read the value {text!r}")
        inner = factor.group(1)
    return number(inner, where)


def parse(paths):
    # every subcircuit, as a list of ("device", fins, gates), ("c", farads), ("r", ohms) and ("x", name)
    cells = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise AreaError(f"cannot read {path}: {error.strerror}") from None
        try:
            found = read_subcircuits(text, path)
        except BenchError as error:
            raise AreaError(str(error)) from None
        for name, (_, lines) in found.items():
            if name in cells:
                raise AreaError(f"{path}: {name} defined twice")
            cells[name] = [element(line.split(), f"{path}, {name}") for line in lines
                           if not line.startswith(".")]
    return cells


def element(words, where):
    kind = words[0][0].lower()
    if kind == "n":
        found = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "nfin" not in found or "l" not in found:
            raise AreaError(f"{where}: device {words[0]} lacks nfin or l")
        fins = int(number(found["nfin"], where))
        length_nm = number(found["l"], where) * 1e9
        gates = round(length_nm / GATE_LENGTH_NM)
        if fins < 1 or gates < 1 or abs(gates * GATE_LENGTH_NM - length_nm) > 0.5:
            raise AreaError(f"{where}: device {words[0]} has nfin {fins} and l {length_nm:g} nm")
        return ("device", fins, gates)
    if kind in "cr":
        if len(words) < 4:
            raise AreaError(f"{where}: {words[0]} has no value")
        # wire loads stand for routing, not for a drawn element
        if "wire_scale" in words[3]:
            return ("wire", 0.0)
        return (kind, element_value(words[3], where))
    if kind == "x":
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise AreaError(f"{where}: instance {words[0]} names no subcircuit")
        return ("x", names[-1].lower())
    raise AreaError(f"{where}: unknown element {words[0]}")


def device_area_um2(fins, gates):
    # each fin takes one fin pitch, and the device its gates and one shared contact in gate pitches
    return fins * FIN_PITCH_UM * (gates + 1) * GATE_PITCH_UM


def totals(cells, name, trail=()):
    if name not in cells:
        raise AreaError(f"subcircuit {name} is not defined ({' > '.join(trail + (name,))})")
    if name in trail:
        raise AreaError(f"subcircuit {name} contains itself")
    found = {"devices": 0, "fins": 0, "device_um2": 0.0, "farads": 0.0, "ohms": 0.0}
    for item in cells[name]:
        if item[0] == "device":
            found["devices"] += 1
            found["fins"] += item[1]
            found["device_um2"] += device_area_um2(item[1], item[2])
        elif item[0] == "c":
            found["farads"] += item[1]
        elif item[0] == "r":
            found["ohms"] += item[1]
        elif item[0] == "x":
            inner = totals(cells, item[1], trail + (name,))
            for key in found:
                found[key] += inner[key]
    found["cap_um2"] = found["farads"] * 1e15 / CAP_DENSITY_FF_UM2
    found["res_um2"] = found["ohms"] / RES_OHM_UM * RES_PITCH_UM
    found["total_um2"] = found["device_um2"] + found["cap_um2"] + found["res_um2"]
    return found


def blocks(cells, top=TOP):
    if top not in cells:
        raise AreaError(f"subcircuit {top} is not defined")
    rows = []
    for item in cells[top]:
        if item[0] == "x":
            rows.append((item[1], totals(cells, item[1])))
        elif item[0] in ("device", "c", "r"):
            raise AreaError(f"{top} holds a drawn element of its own, which the table would leave out")
    if not rows:
        raise AreaError(f"{top} has no blocks")
    return rows


def table(rows):
    lines = [
        "| Block | Devices | Fins | Device area (µm²) | Capacitance (pF) | Capacitor area (µm²) "
        "| Resistance (kΩ) | Resistor area (µm²) | Total (µm²) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    summed = {key: 0.0 for key in rows[0][1]}
    for name, found in rows:
        lines.append(row(name, found))
        for key in summed:
            summed[key] += found[key]
    lines.append(row("**analog core**", summed))
    return lines


def row(name, found):
    return (f"| {name} | {found['devices']:.0f} | {found['fins']:.0f} | {found['device_um2']:.2f} "
            f"| {found['farads'] * 1e12:.3f} | {found['cap_um2']:.1f} | {found['ohms'] * 1e-3:.2f} "
            f"| {found['res_um2']:.2f} | {found['total_um2']:.1f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area estimate of the analog blocks from their devices.")
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "area.md")
    arguments = parser.parse_args(argv)
    paths = sorted(arguments.circuits.glob("*.sp"))
    if not paths:
        raise AreaError(f"no .sp files in {arguments.circuits}")
    lines = [
        "# Analog area estimate",
        "",
        "Generated by `python3 benches/area.py` from circuits/*.sp. Edit the generator, not this file.",
        "",
        "The figures are an estimate before layout. Each device counts its fins at the fin pitch "
        f"({1e3 * FIN_PITCH_UM:.0f} nm) by its gates plus one shared contact at the gate pitch "
        f"({1e3 * GATE_PITCH_UM:.0f} nm), with one gate for each {GATE_LENGTH_NM} nm of drawn length. "
        f"Capacitors count at {CAP_DENSITY_FF_UM2:.2f} fF/µm² (lateral fingers in M3, M4 and M5 at their "
        f"minimum pitch) and resistors at {RES_OHM_UM / RES_PITCH_UM * 1e-3:.3f} kΩ/µm² (M1 at its minimum "
        "width and pitch). Wire loads are left out. The sources are given in doc/datasheet.md.",
        "",
    ]
    lines += table(blocks(parse(paths)))
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
