import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/comparator.toml"
CORNERS = ["ss_hot_low", "ss_cold_low", "ff_hot_high"]
BENCHES = ["regen", "memory"]
WORK = "build/load_temperature"
LIMITS = "signoff/comparator.limits.toml"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
LOAD = re.compile(r"^(X\S+ VDD \S+ VSS sky130_fd_pr__res_xhigh_po_\w+ (?:.* )?l=)(\S+)(.*)$")


class CheckError(Exception):
    pass


def figures(path):
    """The `name = number` lines of a post-processing log."""
    found = {}
    try:
        with open(path) as log:
            for line in log:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    except (OSError, ValueError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    return found


def simulate(bench, corner):
    out = os.path.join(WORK, "drawn", bench, corner)
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1"]
    # a missed row makes signoff sim exit non-zero, so each run's own log is judged instead
    done = subprocess.run(command, capture_output=True, text=True)
    folder = os.path.join(out, "spec", bench)
    runs = sorted(os.path.join(folder, name) for name in os.listdir(folder)) if os.path.isdir(folder) else []
    for run in runs:
        if not figures(os.path.join(run, "post.log")):
            raise CheckError(f"{run} printed no figure:\n{done.stdout}{done.stderr}")
    if not runs:
        raise CheckError(f"{' '.join(command)} left no run:\n{done.stdout}{done.stderr}")
    return runs


def scale_loads(netlist, length):
    """The extracted netlist with every res_xhigh_po load drawn at `length`."""
    lines, count = [], 0
    for line in netlist.splitlines():
        match = LOAD.match(line)
        if match:
            line = f"{match.group(1)}{length:.4f}{match.group(3)}"
            count += 1
        lines.append(line)
    if count != 2:
        raise CheckError(f"the extracted netlist holds {count} preamp loads, not 2")
    return "\n".join(lines) + "\n"


def corner_settings(corner):
    try:
        with open(LIMITS, "rb") as handle:
            corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
        return float(corners[corner]["vdd"]), float(corners[corner]["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CheckError(f"the corner {corner} cannot be read from {LIMITS}: {error!r}") from error


def rerun(source, bench, corner, length):
    folder = os.path.join(WORK, "scaled", bench, os.path.basename(source))
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("*.raw", "*.log"))
    cells = os.path.join(folder, "cells.spice")
    with open(cells) as handle:
        text = scale_loads(handle.read(), length)
    with open(cells, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        if subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise CheckError(f"ngspice failed in {folder}")
    vdd, temp = corner_settings(corner)
    environment = dict(os.environ, SIGNOFF_DIR=os.path.abspath(folder), SIGNOFF_VDD=str(vdd),
                       SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=corner)
    with open(os.path.join(folder, "post.log"), "w") as log:
        done = subprocess.run([sys.executable, f"benches/{bench}.py"], env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise CheckError(f"the post of {bench} failed in {folder}; see post.log there")
    return figures(os.path.join(folder, "post.log"))


def corner_rows(corner):
    load_runs = simulate("load", corner)
    length = figures(os.path.join(load_runs[0], "post.log")).get("scaled_length_um")
    if length is None:
        raise CheckError(f"the load bench printed no scaled_length_um at {corner}")
    rows = []
    for bench in BENCHES:
        for run in simulate(bench, corner):
            drawn = figures(os.path.join(run, "post.log"))
            scaled = rerun(run, bench, corner, length)
            for name in sorted(set(drawn) | set(scaled), key=lambda n: (n not in drawn, n)):
                rows.append((os.path.basename(run), name, drawn.get(name), scaled.get(name)))
    return length, rows


def shown(value):
    return "no value" if value is None else f"{value:.5g}"


def main():
    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            results = list(pool.map(corner_rows, CORNERS))
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, (length, rows) in zip(CORNERS, results):
        print(f"{corner}: loads drawn at {length:.4f} um")
        print(f"  {'run':24} {'figure':22} {'drawn load':>12} {'scaled load':>12}")
        for run, name, drawn, scaled in rows:
            print(f"  {run:24} {name:22} {shown(drawn):>12} {shown(scaled):>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
