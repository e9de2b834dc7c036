import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib

from slope import INPUTS, LABELS, signed_delay
from waves import BenchError, load

CONFIG = "signoff/comparator.toml"
LIMITS = "signoff/comparator.limits.toml"
REPORT = "build/signoff/comparator"
CARDS = "views/comparator_corners.spice"
OSDI = "build/model/comparator.osdi"
PENDING = "signoff/pending"
OUT = "build/model_bench"
LIMIT = 0.10
SIGNS = ("positive", "negative")
NAMES = ["time", "v(clk)", "v(outp)", "v(outn)"]
CARD = re.compile(r"^\.model (comparator_(\w+)) comparator (.+)$")
PLACE = re.compile(r"^\* (\w+) at ([0-9.]+) V: ")


def cards(path):
    """Each corner's model name, common mode and parameters, as the model's cards give them."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing; run make model")
    found, place = {}, {}
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if match := CARD.match(line):
                parameters = dict(item.split("=", 1) for item in match[3].split())
                found[match[2]] = {"model": match[1], "parameters": {k: float(v) for k, v in parameters.items()}}
            elif match := PLACE.match(line):
                place[match[1]] = float(match[2])
            elif line.startswith(".") or (line and not line.startswith("*")):
                raise BenchError(f"{path}: '{line}' is neither a model card nor a comment")
    if not found:
        raise BenchError(f"{path} holds no model card")
    for corner, entry in found.items():
        if corner not in place:
            raise BenchError(f"{path} names no common mode for {corner}")
        entry["vcm"] = place[corner]
    return found


def supply_of(corner):
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise BenchError(f"{LIMITS} has no corner {corner}")


def slowest(report):
    """The corner of the largest signed-off delay at 1 mV."""
    path = os.path.join(report, "spec", "values.csv")
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing; run sign-off first")
    worst = None
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "delay_1mv":
                value = float(row["value"])
                if worst is None or value > worst[0]:
                    worst = (value, row["where"].split()[0])
    if worst is None:
        raise BenchError(f"{path} holds no delay_1mv")
    return worst[1]


def figures(path):
    """The delays of a slope run's post log by sign and input, None where it printed a note."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    values, notes = {}, set()
    with open(path) as handle:
        for line in handle:
            if match := re.match(r"^delay_(positive|negative)_(\w+?)_ps = (\S+)$", line.strip()):
                values[(match[1], match[2])] = float(match[3])
            elif match := re.match(r"^note: delay_(positive|negative)_(\w+?)_ps has no value: (.*)$", line.strip()):
                notes.add((match[1], match[2]))
    out = {}
    for sign in SIGNS:
        for label in LABELS:
            if (sign, label) in values:
                out[(sign, label)] = values[(sign, label)]
            elif (sign, label) in notes:
                out[(sign, label)] = None
            else:
                raise BenchError(f"{path} gives no delay for the {sign} {label} input")
    return out


def cell_delays(corner, vcm, folder):
    """The extracted cell's delays from the slope bench, run by signoff sim at the corner."""
    out = os.path.join(folder, f"cell_{corner}")
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "slope", "--corner", corner, "--at", f"vcm={vcm}", "--out", out]

    # the slope rows may be missed, so the run's own post log is read instead of the exit status
    with open(os.path.join(folder, f"cell_{corner}.log"), "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    return figures(os.path.join(out, "spec", "slope", f"{corner}_vcm_{vcm}", "post.log"))


def model_deck(name, vdd, vcm):
    runs = []
    for sign in SIGNS:
        for index, value in enumerate(INPUTS, start=1):
            signed = value if sign == "positive" else -value
            runs.append(f"alterparam vid={signed:g}\nreset\ntran 1p 4n\nwrite model_{sign}_{index}.raw v(clk) v(outp) v(outn)\n")
    return f"""model bench: the behavioural comparator at {name}
.param vid=1m
vdd vdd 0 {vdd}
vss vss 0 0
vclock clk 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vinp inp 0 {{{vcm} + vid / 2}}
vinn inn 0 {{{vcm} - vid / 2}}
ireference vdd ibias 10u
ndut vdd vss clk inp inn ibias outp outn {name}
cloadp outp 0 20f
cloadn outn 0 20f
.include {os.path.abspath(CARDS)}

.control
pre_osdi {os.path.abspath(OSDI)}
set num_threads=1
{"".join(runs)}.endc

.end
"""


def model_delays(corner, entry, vdd, folder):
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing; run make model")
    out = os.path.join(folder, f"model_{corner}")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    with open(os.path.join(out, "run.sp"), "w") as handle:
        handle.write(model_deck(entry["model"], vdd, entry["vcm"]))
    with open(os.path.join(out, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, check=False).returncode
    with open(os.path.join(out, "run.log")) as log:
        text = log.read()
    if status != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError(f"ngspice failed on the model at {corner}; see {out}/run.log")
    delays = {}
    for sign in SIGNS:
        for index, label in enumerate(LABELS, start=1):
            w = load(os.path.join(out, f"model_{sign}_{index}.raw"), NAMES)
            delays[(sign, label)] = signed_delay(w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], vdd, sign == "positive") * 1e12
    return delays


def compare(corner, cell, model):
    """Each point's figures and the model's disagreement with the cell, as a share of the cell's."""
    rows = []
    for sign in SIGNS:
        for label, value in zip(LABELS, INPUTS):
            measured = cell[(sign, label)]
            share = None if measured is None else (model[(sign, label)] - measured) / measured
            rows.append({"corner": corner, "sign": sign, "input": label, "volts": value, "cell_ps": measured, "model_ps": model[(sign, label)], "share": share})
    return rows


def misses(rows, listed):
    """Points beyond the limit, or without a cell figure, at a corner that signoff/pending does not list."""
    out = []
    for row in rows:
        beyond = row["share"] is None or abs(row["share"]) > LIMIT
        if beyond and f"views:model_delay:{row['corner']}" not in listed:
            out.append(row)
    return out


def listed_rows(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        return {line.split()[0] for line in handle if line.strip()}


def text(row):
    cell = "no decision" if row["cell_ps"] is None else f"{row['cell_ps']:.1f} ps"
    share = "" if row["share"] is None else f"{row['share'] * 100:+.1f} %"
    return f"{row['corner']:<12} {row['sign']:<9} {row['input']:>5}  cell {cell:>11}  model {row['model_ps']:7.1f} ps  {share}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay of the behavioural model against the extracted cell")
    parser.add_argument("--corners", nargs="*", help="default: tt and the corner of the largest signed-off delay")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        entries = cards(CARDS)
        corners = args.corners or ["tt", slowest(REPORT)]
        os.makedirs(args.out, exist_ok=True)
        for corner in corners:
            if corner not in entries:
                raise BenchError(f"{CARDS} has no card for {corner}")
        models = {corner: model_delays(corner, entries[corner], supply_of(corner), args.out) for corner in corners}

        # one slope run a corner, side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
            cells = dict(zip(corners, pool.map(lambda corner: cell_delays(corner, entries[corner]["vcm"], args.out), corners)))
        rows = [row for corner in corners for row in compare(corner, cells[corner], models[corner])]
        listed = listed_rows(PENDING)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(args.out, "delays.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(text(row))
    measured = [row for row in rows if row["share"] is not None]
    if measured:
        worst = max(measured, key=lambda row: abs(row["share"]))
        print(f"worst disagreement: {worst['share'] * 100:+.1f} % at {worst['corner']}, {worst['sign']} {worst['input']} (limit {LIMIT * 100:.0f} %)")
    lost = misses(rows, listed)
    for row in lost:
        print(f"beyond {LIMIT * 100:.0f} % and not in {PENDING}: {text(row)}")
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())
