#!/usr/bin/env python3
"""Time every bench of both configurations, and every planted fault, one CPU figure a run."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()


class TableError(RuntimeError):
    pass


def read_config(path, seen=None):
    # the configuration's tables with those of its includes, in order
    seen = seen if seen is not None else set()
    path = Path(path)
    merged = {"bench": [], "corner": [], "fault": [], "spec": []}
    if path in seen:
        return merged
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for name in includes:
        part = read_config(ROOT / name, seen)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def jobs_of(config):
    # one job a bench and corner, and one a fault and corner of its bench
    data = read_config(ROOT / config)
    corners = [corner["name"] for corner in data["corner"]]
    if not corners:
        raise TableError(f"{config} has no corners")
    benches = {bench["name"]: bench for bench in data["bench"]}
    jobs = []
    for bench in data["bench"]:
        for corner in ([None] if "no_corners" in bench else corners):
            jobs.append({"config": config, "bench": bench["name"], "corner": corner, "fault": "", "patch": ""})
    for fault in data["fault"]:
        row = fault.get("fails", "")
        bench = figure_bench(data["spec"], row)
        if bench not in benches:
            raise TableError(f"fault {fault.get('name')}: its row {row} has no bench in {config}")
        for corner in ([None] if "no_corners" in benches[bench] else corners):
            jobs.append({"config": config, "bench": bench, "corner": corner, "fault": fault["name"],
                         "patch": fault["patch"]})
    return jobs


def figure_bench(specs, row):
    if not row.startswith("spec:"):
        raise TableError(f"a fault fails {row!r}, not a spec row")
    name = row.split(":", 1)[1]
    for spec in specs:
        if spec.get("name") == name:
            return spec["figure"].split(".", 1)[0]
    raise TableError(f"no spec row {name}")


def patched_copy(patch, folder):
    # tracked files only, so that the copy holds no build output
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listing.stdout.decode().split("\0"):
        if name:
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode:
        raise TableError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    return folder


def run_job(job, out):
    name = "_".join(part for part in (job["fault"], job["config"].split("/")[-1].removesuffix(".toml"),
                                       job["bench"], job["corner"] or "once") if part)
    folder = out / name
    where = ROOT
    if job["patch"]:
        where = patched_copy(job["patch"], out / "copies" / name)
    command = ["signoff", "sim", job["config"], job["bench"], "--out", str(folder)]
    if job["corner"]:
        command += ["--corner", job["corner"]]
    log = out / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=where, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    return dict(job, name=name, user_s=usage.ru_utime, sys_s=usage.ru_stime, wall_s=wall, exit=code)


def write_table(rows, path):
    fields = ["config", "bench", "corner", "fault", "user_s", "sys_s", "cpu_min", "wall_s", "exit"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow(dict(row, corner=row["corner"] or "", cpu_min=f"{(row['user_s'] + row['sys_s']) / 60:.2f}",
                                 user_s=f"{row['user_s']:.1f}", sys_s=f"{row['sys_s']:.1f}",
                                 wall_s=f"{row['wall_s']:.1f}"))


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    needed = {"config", "bench", "corner", "fault", "cpu_min", "exit"}
    if not rows or not needed <= set(rows[0]):
        raise TableError(f"{path} is not a table of this script")
    for number, row in enumerate(rows, start=2):
        try:
            row["cpu_min"] = float(row["cpu_min"])
        except (TypeError, ValueError):
            raise TableError(f"{path}, line {number}: cpu_min {row['cpu_min']!r} is not a number") from None
    return rows


def render(rows):
    # one line a bench or fault, one column a corner, CPU minutes
    corners = []
    for row in rows:
        corner = row["corner"] or "once"
        if corner not in corners:
            corners.append(corner)
    lines = {}
    for row in rows:
        config = row["config"].split("/")[-1].removesuffix(".toml")
        key = (config, row["fault"] or row["bench"], row["bench"] if row["fault"] else "")
        lines.setdefault(key, {})[row["corner"] or "once"] = row["cpu_min"]
    out = ["| Configuration | Bench or fault | Bench rerun | " + " | ".join(corners) + " | Sum |",
           "|---|---|---|" + "---|" * (len(corners) + 1)]
    for (config, name, rerun), cells in lines.items():
        values = [f"{cells[corner]:.2f}" if corner in cells else "" for corner in corners]
        out.append(f"| {config} | {name} | {rerun} | " + " | ".join(values) + f" | {sum(cells.values()):.2f} |")
    total = sum(row["cpu_min"] for row in rows)
    out.append(f"| all | | | " + " | " * (len(corners) - 1) + f" | {total:.2f} |")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="folder for the runs and cpu.csv, or with --render the table to render")
    parser.add_argument("--render", action="store_true", help="print a cpu.csv as a Markdown table")
    parser.add_argument("--config", action="append", help="configuration (default: every one that CI runs)")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--only", default="", help="comma-separated bench names")
    args = parser.parse_args(argv)
    if args.render:
        try:
            print(render(read_table(args.out)))
        except TableError as error:
            print(f"cpu_table: {error}", file=sys.stderr)
            return 1
        return 0
    configs = args.config or ["signoff/jinrel.toml", "signoff/crossings.toml"]
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        jobs = [job for config in configs for job in jobs_of(config)]
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    if args.only:
        wanted = {name.strip() for name in args.only.split(",")}
        jobs = [job for job in jobs if job["bench"] in wanted]
        if not jobs:
            print(f"cpu_table: no bench named {args.only}", file=sys.stderr)
            return 1

    # longest first, so that the pool ends together
    order = {"loop": 0, "model": 1, "flow": 2, "duty": 3, "osc": 4}
    jobs.sort(key=lambda job: (order.get(job["bench"], 9), job["fault"] == ""))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda job: run_job(job, out), jobs))
    write_table(rows, out / "cpu.csv")
    total = sum(row["user_s"] + row["sys_s"] for row in rows) / 60
    failed = [row["name"] for row in rows if row["exit"]]
    print(f"{len(rows)} runs, {total:.1f} CPU minutes; table in {out / 'cpu.csv'}")
    if failed:
        print("runs that exited non-zero: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
