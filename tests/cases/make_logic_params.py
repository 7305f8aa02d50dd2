#!/usr/bin/env python3
"""Write a logic bench parameter set from the oscillator bench's band table."""

import argparse
import csv
import sys
from pathlib import Path

# per corner: supply, passive scales, the window comparator trip points as
# fractions of the supply (Control voltage blocks, Measured figures), and the
# hold resistance, delay-line and retimer figures that the model bench fitted
CORNERS = {
    "tt": dict(vdd=0.700, res_scale=1.0, cap_scale=1.0, win_hi=0.755, win_lo=0.253, hold_r=931.3,
               dll_min_delay=307.929e-12, dll_max_delay=2500.837e-12, dll_tau=29.467e-9,
               dll_ref_delay=1000.147e-12, dll_div_delay=1000.769e-12, retime_delay=66.809e-12),
    "ss_hot": dict(vdd=0.665, res_scale=1.2, cap_scale=1.2, win_hi=0.776, win_lo=0.257, hold_r=1179.6,
                   dll_min_delay=514.846e-12, dll_max_delay=2467.873e-12, dll_tau=44.623e-9,
                   dll_ref_delay=1013.058e-12, dll_div_delay=1014.304e-12, retime_delay=90.116e-12),
    "ff_cold": dict(vdd=0.735, res_scale=0.8, cap_scale=0.8, win_hi=0.740, win_lo=0.248, hold_r=712.9,
                    dll_min_delay=182.887e-12, dll_max_delay=2209.010e-12, dll_tau=19.941e-9,
                    dll_ref_delay=988.771e-12, dll_div_delay=989.168e-12, retime_delay=52.214e-12),
}
DLL_PERIOD = 4e-9
MODEL_RUN = ("signoff sim signoff/jinrel.toml model --corner CORNER on commit 55fec3b "
             "(hold_r_ohm, the dll_ figures and retime_delay_ps it prints, schematic)")
TABLE_LINE = "# oscillator table: "

# loop_filter subcircuit at res_scale = cap_scale = 1, its two resistors of 2 R1 as one R1
R1, R2, C, C3 = 100e3, 13e3, 8e-12, 0.5e-12
VC_SHARES = (0.3, 0.5, 0.7)


LINE_NAMES = ("dll_min_delay", "dll_max_delay", "dll_tau", "dll_ref_delay", "dll_div_delay")


class ParamsError(Exception):
    pass


def read_bands(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    expected = ["band"] + [f"f_ghz_vc{share}" for share in VC_SHARES]
    if not rows or rows[0] != expected:
        raise ParamsError(f"{path}: header is not {','.join(expected)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            band = int(row[0])
            values = [float(value) * 1e9 for value in row[1:]]
        except (ValueError, IndexError) as error:
            raise ParamsError(f"{path}:{number}: cannot parse {row}") from error
        if len(values) != len(VC_SHARES) or not 0 <= band <= 15 or band in table:
            raise ParamsError(f"{path}:{number}: bad row {row}")
        table[band] = values
    if sorted(table) != list(range(16)):
        raise ParamsError(f"{path}: bands {sorted(table)} instead of 0 to 15")
    return table


def read_table(path):
    """Band table and its source line from a parameter set that this script wrote."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    origins = [line[len(TABLE_LINE):] for line in text.splitlines() if line.startswith(TABLE_LINE)]
    if len(origins) != 1:
        raise ParamsError(f"{path}: no single '{TABLE_LINE.strip()}' line")
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "f_osc":
            continue
        try:
            band, index, value = int(words[1]), int(words[2]), float(words[3])
        except (ValueError, IndexError) as error:
            raise ParamsError(f"{path}:{number}: cannot parse {line!r}") from error
        if len(words) != 4 or not 0 <= band <= 15 or index != len(table.get(band, [])):
            raise ParamsError(f"{path}:{number}: bad f_osc line {line!r}")
        table.setdefault(band, []).append(value)
    if sorted(table) != list(range(16)) or any(len(row) != len(VC_SHARES) for row in table.values()):
        raise ParamsError(f"{path}: f_osc does not give {len(VC_SHARES)} points for each of the bands 0 to 15")
    return table, origins[0]


def render(corner, table, origin):
    values = CORNERS[corner]
    vdd = values["vdd"]
    lines = [
        f"# logic bench parameters at {corner}, written by tests/cases/make_logic_params.py",
        f"{TABLE_LINE}{origin}",
        "# typed: the supply, the loop filter of the loop_filter subcircuit (two resistors",
        f"# of 2 R1 read as one R1) scaled by res_scale = {values['res_scale']} and cap_scale = {values['cap_scale']},",
        "# detector levels at the rails, ideal hold taps at (0.3 + 0.4 k/15) VDD, and the",
        "# window comparator trip points measured by the win_comp bench (Control voltage",
        "# blocks, Measured figures)",
        f"# hold_r, the delay line and the retimer: {MODEL_RUN.replace('CORNER', corner)}",
        f"vdd 0 0 {vdd:.6g}",
        f"r1 0 0 {R1 * values['res_scale']:.6g}",
        f"r2 0 0 {R2 * values['res_scale']:.6g}",
        f"c 0 0 {C * values['cap_scale']:.6g}",
        f"c3 0 0 {C3 * values['cap_scale']:.6g}",
        f"pd_high 0 0 {vdd:.6g}",
        "pd_low 0 0 0",
        f"hold_r 0 0 {values['hold_r']:.6g}",
        f"win_hi 0 0 {values['win_hi'] * vdd:.6g}",
        f"win_lo 0 0 {values['win_lo'] * vdd:.6g}",
        "# the pair is the loop's detector, so every case runs with the delay line",
        "dll_enable 0 0 1",
        *(f"{name} 0 0 {values[name]:.7g}" for name in LINE_NAMES),
        f"dll_period 0 0 {DLL_PERIOD:.6g}",
        "# div_i is the loop's divided clock and the DLL is turned round",
        "retime_enable 0 0 1",
        f"retime_delay 0 0 {values['retime_delay']:.7g}",
    ]
    for index, share in enumerate(VC_SHARES):
        lines.append(f"vc_point 0 {index} {share * vdd:.6g}")
    for band in range(16):
        for index, frequency in enumerate(table[band]):
            lines.append(f"f_osc {band} {index} {frequency:.6g}")
    for tap in range(16):
        lines.append(f"hold_level 0 {tap} {(0.3 + 0.4 * tap / 15) * vdd:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("bands", help="bands.csv of the osc bench at that corner, or with --table-from a "
                                      "parameter set that this script wrote")
    parser.add_argument("output")
    parser.add_argument("--table-from", action="store_true",
                        help="take the band table and its source line from the parameter set named as bands")
    parser.add_argument("--source", default="", help="run named in the file, for example a commit")
    parser.add_argument("--command", default="", help="command of the run, when not the plain one")
    args = parser.parse_args(argv)
    command = args.command or f"signoff sim signoff/jinrel.toml osc --corner {args.corner}"
    try:
        if args.table_from:
            if args.source or args.command:
                raise ParamsError("--table-from keeps the set's own source line, so --source and --command do not apply")
            table, origin = read_table(args.bands)
        else:
            table, origin = read_bands(args.bands), f"{command} ({args.source or args.bands})"
        text = render(args.corner, table, origin)
    except ParamsError as error:
        print(f"make_logic_params: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
