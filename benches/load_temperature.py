import argparse
import math
import os
import re
import shutil
import signal
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

CONFIG = "signoff/comparator.toml"
WORK = "build/load_temperature"
# the corners away from 27 C, where the loads miss the formula
CORNERS = ["ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high"]
COMMON_MODES = [0.775, 0.9, 1.025]
NOISE_CORNERS = ["ff_hot_high", "ss_hot_low", "ss_cold_low", "ff_cold_high"]
OFFSET_ROW = "offset_sigma_least_gain"
WORKERS = 4

# the noise row has no common mode of its own, and the bench then runs at 0.9 V
NOISE_ROWS = {0.775: "noise_thresholds", 0.9: "noise", 1.025: "noise_thresholds"}

# preamp gain floor of the architecture, MIN_GAIN of the sizing loop
GAIN_FLOOR = 4.0

# longest runs are started first
ORDER = ["noise", "regen", "memory", "offset", "power"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
NOTE = re.compile(r"^note: (\w+) has no value: (.*)$")
LOAD = re.compile(r"^(X\S+ VDD \S+ VSS sky130_fd_pr__res_xhigh_po_\w+ (?:.* )?l=)(\S+)(.*)$")
SAMPLE = re.compile(r"_sample_(\d+)$")
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")


class CheckError(Exception):
    pass


class Missing:
    """A figure that a run printed as a note, and why it has no value."""

    def __init__(self, reason):
        self.reason = reason


def figures(path):
    """The figures of a bench log, by name. A note stands as Missing; any other line is an error."""
    try:
        with open(path, errors="replace") as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    found = {}
    for line in lines:
        text = line.strip()
        if not text:
            continue
        figure, note = FIGURE.match(text), NOTE.match(text)
        if figure:
            name = figure[1]
            try:
                value = float(figure[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CheckError(f"{path}: '{text}' gives no finite number")
        elif note:
            name, value = note[1], Missing(note[2])
        else:
            raise CheckError(f"{path}: unparsed line '{text}'")
        if name in found:
            raise CheckError(f"{path} gives {name} twice")
        found[name] = value
    if not found:
        raise CheckError(f"{path} holds no figure")
    return found


def required(found, name, where):
    value = found.get(name)
    if value is None:
        raise CheckError(f"{where} printed no {name}")
    if isinstance(value, Missing):
        raise CheckError(f"{where} gives no {name}: {value.reason}")
    return value


def load_lines(netlist):
    """Indices and matches of the res_xhigh_po loads of a netlist; there must be exactly two."""
    found = [(index, match) for index, line in enumerate(netlist.splitlines()) if (match := LOAD.match(line))]
    if len(found) != 2:
        raise CheckError(f"the extracted netlist holds {len(found)} preamp loads, not 2")
    return found


def scale_loads(netlist, length):
    """The netlist with both preamp loads drawn at `length` um."""
    lines = netlist.splitlines()
    for index, match in load_lines(netlist):
        lines[index] = f"{match[1]}{length:.4f}{match[3]}"
    return "\n".join(lines) + "\n"


def drawn_length(netlist):
    lengths = {match[2] for _, match in load_lines(netlist)}
    if len(lengths) != 1:
        raise CheckError(f"the two preamp loads are drawn at {' and '.join(sorted(lengths))} um")
    return lengths.pop()


def offset_sigma(offsets, samples):
    """Sigma of offset_mv over the samples of one draw, with n - 1 as the row takes it."""
    if sorted(offsets) != list(range(1, samples + 1)):
        raise CheckError(f"the draw holds samples {sorted(offsets)}, not 1 to {samples}")
    values = [offsets[number] for number in sorted(offsets)]
    if len(set(values)) == 1:
        raise CheckError(f"all {samples} samples give {values[0]} mV, so mismatch did not act")
    return statistics.stdev(values)


def gain_verdict(gains, floor=GAIN_FLOOR):
    """The least A1 of {(corner, vcm): a1} with its point, and every point below the floor in the order given."""
    if not gains:
        raise CheckError("no A1 to judge")
    for point, value in gains.items():
        if not math.isfinite(value):
            raise CheckError(f"A1 at {point[0]} and {point[1]:g} V is not a number")
    least = min(gains, key=gains.get)
    below = [(point, value) for point, value in gains.items() if value < floor]
    return least, gains[least], below


def read_setup(path=CONFIG):
    """Benches, rows and corners of the configuration and of the locked file that it includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        with open(config["include"], "rb") as handle:
            locked = tomllib.load(handle)
        benches = {entry["name"]: entry for entry in config["bench"]}
        rows = {entry["name"]: entry for entry in config.get("spec", []) + locked.get("spec", [])}
        corners = {entry["name"]: entry for entry in locked["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{path} cannot be read: {error!r}") from error
    for name in ("load", "regen", "memory", "noise", "offset", "power"):
        if name not in benches:
            raise CheckError(f"{path} has no bench {name}")
    for name in CORNERS:
        if name not in corners:
            raise CheckError(f"{path} has no corner {name}")
    return {"bench": benches, "spec": rows, "corner": corners}


def row_limit(setup, name):
    value = setup["spec"].get(name, {}).get("max")
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise CheckError(f"the row {name} has no max")
    return float(value)


def offset_point(setup):
    """Corner, common mode and sample count of the locked offset row at the least gain."""
    row = setup["spec"].get(OFFSET_ROW, {})
    corners, modes, samples = row.get("corners", []), row.get("at", {}).get("vcm", []), row.get("samples", 0)
    if len(corners) != 1 or len(modes) != 1 or not samples or row.get("statistic") != "sigma":
        raise CheckError(f"the row {OFFSET_ROW} is not one corner and common mode with a sigma over samples")
    if corners[0] not in CORNERS:
        raise CheckError(f"the row {OFFSET_ROW} is at {corners[0]}, where the loads are not scaled")
    return corners[0], float(modes[0]), int(samples)


def tool_environment():
    """The environment of every simulation, with this Python's folder first on the path."""
    path = os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", "")
    # a noise run may split its S-curve over ngspice processes; here it keeps to one, because
    # the workers already fill the cores
    return dict(os.environ, PATH=path, NOISE_PROCESSES="1")


def execute(command, log, cwd, environment, minutes):
    """A command with both streams in `log`; a failure or a time-out ends the stand-in."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, process_group=0)
        try:
            code = process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
    if code is None:
        raise CheckError(f"{' '.join(command)} had not finished after {minutes:g} minutes; see {log}")
    if code:
        raise CheckError(f"{' '.join(command)} exited with {code}; see {log}")


def draw(setup, bench, corner, vcm=None, samples=0, jobs=1):
    """Run folders of `signoff sim` on the drawn loads, with the figures of each."""
    name = "_".join([bench, corner] + ([f"vcm_{vcm:g}"] if vcm is not None else []))
    out = os.path.join(WORK, "drawn", name)
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", str(jobs)]
    if vcm is not None:
        command += ["--at", f"vcm={vcm:g}"]
    if samples:
        command += ["--samples", str(samples)]
    log = os.path.join(WORK, "drawn", f"{name}.log")
    # a missed row makes signoff sim exit non-zero, so each run's own log is judged instead
    with open(log, "w") as stream:
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=tool_environment())
    folder = os.path.join(out, "spec", bench)
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    if samples:
        names = [entry for entry in names if SAMPLE.search(entry)]
    if not names or not samples and len(names) != 1:
        raise CheckError(f"{' '.join(command)} left {len(names)} runs in {folder}; see {log}")
    output = "command.log" if "command" in setup["bench"][bench] else "post.log"
    runs = {}
    for entry in names:
        run = os.path.join(folder, entry)
        try:
            runs[run] = figures(os.path.join(run, output))
        except CheckError as error:
            with open(log, errors="replace") as handle:
                said = handle.readline().strip()
            raise CheckError(f"{error}; signoff sim said: {said}") from error
    return runs, os.path.join(out, "spice")


def environment(setup, corner, vcm, seed, folder, spice_folder):
    """What signoff gives a bench's scripts and ngspice, for a copied run folder."""
    entry = setup["corner"][corner]
    told = {
        "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"], "res": entry.get("res", "typ"),
        "cap": entry.get("cap", "typ"), "hbt": "typ", "corner": corner, "seed": seed or "", "dir": os.path.abspath(folder),
        "netlist": os.path.abspath(os.path.join(folder, "cells.spice")), "header": os.path.abspath(os.path.join(folder, "header.spice")),
    }
    if vcm is not None:
        told["vcm"] = vcm
    result = tool_environment() | {"SPICE_USERINIT_DIR": os.path.abspath(spice_folder), "PDK": "sky130A",
                                   "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    result.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()})
    return result


def rerun(setup, bench, corner, vcm, source, spice_folder, length):
    """The figures of a copy of a run folder with both loads drawn at `length`."""
    entry = setup["bench"][bench]
    command = "command" in entry
    folder = os.path.join(WORK, "scaled", bench, os.path.basename(source))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for name in ("header.spice" if command else "run.sp", "cells.spice"):
        try:
            shutil.copy(os.path.join(source, name), folder)
        except OSError as error:
            raise CheckError(f"{source} cannot be copied: {error}") from error
    cells = os.path.join(folder, "cells.spice")
    with open(cells) as handle:
        text = scale_loads(handle.read(), length)
    with open(cells, "w") as handle:
        handle.write(text)
    if not os.path.isfile(os.path.join(spice_folder, ".spiceinit")):
        raise CheckError(f"{spice_folder} holds no .spiceinit of signoff")
    seed = sample_number(source) if SAMPLE.search(source) else None
    settings = environment(setup, corner, vcm, seed, folder, spice_folder)
    minutes = float(entry.get("minutes", 30))
    if command:
        log = os.path.join(folder, "command.log")
        execute(["bash", "-e", "-o", "pipefail", "-c", entry["command"]], log, ".", settings, minutes)
        return figures(log)
    log = os.path.join(folder, "run.log")
    execute(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], log, folder, settings, minutes)
    with open(log, errors="replace") as handle:
        failed = SPICE_ERROR.search(handle.read())
    if failed:
        raise CheckError(f"ngspice failed in {folder} ({failed[0].strip()}); see {log}")
    log = os.path.join(folder, "post.log")
    execute(["bash", "-e", "-o", "pipefail", "-c", entry["post"]], log, ".", settings, minutes)
    return figures(log)


def formula_length(setup, corner):
    runs, _ = draw(setup, "load", corner)
    (run, found), = runs.items()
    with open(os.path.join(run, "cells.spice")) as handle:
        drawn = drawn_length(handle.read())
    where = f"the load bench at {corner}"
    return drawn, required(found, "scaled_length_um", where), required(found, "resistance_ratio", where)


def simulate(setup, workers):
    """Drawn and scaled figures of every point, at most `workers` simulations at a time."""
    offset_corner, offset_mode, samples = offset_point(setup)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        loads = dict(zip(CORNERS, pool.map(lambda corner: formula_length(setup, corner), CORNERS)))
    # the draw runs its samples side by side itself, so it has the workers to itself
    offset_runs, offset_spice = draw(setup, "offset", offset_corner, offset_mode, samples, workers)

    points = [(bench, corner, vcm) for bench in ("regen", "memory") for corner in CORNERS for vcm in COMMON_MODES]
    points += [("noise", corner, vcm) for corner in NOISE_CORNERS for vcm in COMMON_MODES]
    # the supply current row has no common mode, and its bench runs at 0.9 V
    points += [("power", corner, None) for corner in CORNERS]
    waiting = [("draw", point, None) for point in points]
    waiting += [("rerun", ("offset", offset_corner, offset_mode), (run, offset_spice)) for run in offset_runs]
    drawn, scaled, scaled_offsets, running = {}, {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            while waiting or running:
                waiting.sort(key=lambda task: ORDER.index(task[1][0]))
                while waiting and len(running) < workers:
                    kind, point, source = waiting.pop(0)
                    if kind == "draw":
                        future = pool.submit(draw, setup, *point)
                    else:
                        future = pool.submit(rerun, setup, *point, *source, loads[point[1]][1])
                    running[future] = (kind, point, source)
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    kind, point, source = running.pop(future)
                    if kind == "draw":
                        runs, spice_folder = future.result()
                        (run, found), = runs.items()
                        drawn[point] = found
                        waiting.append(("rerun", point, (run, spice_folder)))
                    elif point[0] == "offset":
                        scaled_offsets[sample_number(source[0])] = future.result()
                    else:
                        scaled[point] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    offsets = {sample_number(run): found for run, found in offset_runs.items()}
    return loads, drawn, scaled, offsets, scaled_offsets


def sample_number(run):
    return int(SAMPLE.search(run)[1])


def shown(value):
    if value is None:
        return "none"
    if isinstance(value, Missing):
        return "no value"
    return f"{value:.5g}"


def report(setup, loads, drawn, scaled, offsets, scaled_offsets):
    """Prints every figure; returns the figures that only one of the two runs of a point printed.
    A figure that the cell does not give is printed with the bench's reason, and fails nothing."""
    print("Preamp loads at the kit's formula (tc1, tc2)")
    print(f"  {'corner':14} {'drawn um':>9} {'formula um':>11} {'R / formula':>12}")
    for corner in CORNERS:
        length, scaled_length, ratio = loads[corner]
        print(f"  {corner:14} {length:>9} {scaled_length:>11.4f} {ratio:>12.4g}")

    gains = {}
    print()
    print(f"Preamp gain A1 (floor {GAIN_FLOOR:g})")
    print(f"  {'corner':14} {'vcm':>6} {'drawn':>8} {'formula':>8}")
    for corner in CORNERS:
        for vcm in COMMON_MODES:
            where = f"the regen bench at {corner} and {vcm:g} V"
            first = required(drawn[("regen", corner, vcm)], "a1", f"{where}, drawn loads,")
            gains[(corner, vcm)] = required(scaled[("regen", corner, vcm)], "a1", f"{where}, formula loads,")
            print(f"  {corner:14} {vcm:>6g} {first:>8.4g} {gains[(corner, vcm)]:>8.4g}")
    least, value, below = gain_verdict(gains)
    print(f"Least A1 with the formula's loads: {value:.4g} at {least[0]} and {least[1]:g} V")
    if below:
        points = ", ".join(f"{corner} at {vcm:g} V ({gain:.4g})" for (corner, vcm), gain in below)
        print(f"A1 is below the floor of {GAIN_FLOOR:g} with the formula's loads at {points}")
    else:
        print(f"A1 keeps the floor of {GAIN_FLOOR:g} with the formula's loads at every corner and common mode run")

    print()
    print("Noise, input-referred (mV rms, with the S-curve's standard error)")
    print(f"  {'corner':14} {'vcm':>6} {'row':18} {'limit':>6} {'drawn':>14} {'formula':>14}  formula against limit")
    for corner in NOISE_CORNERS:
        for vcm in COMMON_MODES:
            row = NOISE_ROWS[vcm]
            limit = row_limit(setup, row)
            cells = []
            for found, loads_used in ((drawn[("noise", corner, vcm)], "drawn"), (scaled[("noise", corner, vcm)], "formula")):
                where = f"the noise bench at {corner} and {vcm:g} V, {loads_used} loads,"
                cells.append((required(found, "noise_mv_rms", where), required(found, "noise_error_mv", where)))
            verdict = "within" if cells[1][0] <= limit else "over"
            values = " ".join(f"{value:>7.4g} +-{error:<5.2g}" for value, error in cells)
            print(f"  {corner:14} {vcm:>6g} {row:18} {limit:>6g} {values}  {verdict}")

    limit = row_limit(setup, "supply_current")
    print()
    print("Supply current (uA)")
    print(f"  {'corner':14} {'limit':>6} {'drawn':>8} {'formula':>8}  formula against limit")
    for corner in CORNERS:
        values = [required(found[("power", corner, None)], "current_ua", f"the power bench at {corner}, {loads_used} loads,")
                  for found, loads_used in ((drawn, "drawn"), (scaled, "formula"))]
        print(f"  {corner:14} {limit:>6g} {values[0]:>8.4g} {values[1]:>8.4g}  {'within' if values[1] <= limit else 'over'}")

    corner, vcm, samples = offset_point(setup)
    limit = row_limit(setup, OFFSET_ROW)
    sigmas = []
    for draws, loads_used in ((offsets, "drawn"), (scaled_offsets, "formula")):
        values = {number: required(found, "offset_mv", f"the offset bench at {corner}, sample {number}, {loads_used} loads,")
                  for number, found in draws.items()}
        sigmas.append(offset_sigma(values, samples))
    print()
    print(f"Offset sigma at the least preamp gain (mV over {samples} mismatch samples)")
    print(f"  {'corner':14} {'vcm':>6} {'row':24} {'limit':>6} {'drawn':>8} {'formula':>8}  formula against limit")
    print(f"  {corner:14} {vcm:>6g} {OFFSET_ROW:24} {limit:>6g} {sigmas[0]:>8.4g} {sigmas[1]:>8.4g}  {'within' if sigmas[1] <= limit else 'over'}")

    missing, notes = [], []
    print()
    print("Regen and memory benches, drawn loads against the formula's")
    for corner in CORNERS:
        print(f"  {corner}")
        print(f"    {'bench':7} {'vcm':>6} {'figure':20} {'drawn':>10} {'formula':>10}")
        for bench in ("regen", "memory"):
            for vcm in COMMON_MODES:
                first, second = drawn[(bench, corner, vcm)], scaled[(bench, corner, vcm)]
                for name in list(first) + [name for name in second if name not in first]:
                    values = first.get(name), second.get(name)
                    print(f"    {bench:7} {vcm:>6g} {name:20} {shown(values[0]):>10} {shown(values[1]):>10}")
                    if None in values:
                        missing.append(f"{bench} {name} at {corner} and {vcm:g} V")
                    for value, loads_used in zip(values, ("drawn", "formula")):
                        if isinstance(value, Missing):
                            notes.append(f"{bench} {name} at {corner} and {vcm:g} V, {loads_used} loads: {value.reason}")
    for note in notes:
        print(f"note: {note}")
    return missing


def main():
    parser = argparse.ArgumentParser(description="regen, memory, noise, offset and power benches on loads drawn to the kit's temperature formula")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations side by side, each with one ngspice thread")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers takes 1 or more")
    started = time.monotonic()
    try:
        setup = read_setup()
        os.makedirs(os.path.join(WORK, "drawn"), exist_ok=True)
        missing = report(setup, *simulate(setup, arguments.workers))
    except (CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Wall time {time.monotonic() - started:.0f} s with {arguments.workers} workers")
    if missing:
        print(f"error: one of the two runs printed no {'; '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
