import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import noise
from waves import BenchError

CONFIG = "signoff/comparator.toml"
LIMITS = "signoff/comparator.limits.toml"
WORK = "build/noise_check"
# the common mode of the least preamp gain, where the noise figure is largest
COMMON_MODE = 0.775

# a check is inside its band only when the whole two-sigma interval of its ratio is
BAND = 0.10
SIGMAS = 2.0

# runs are added round by round until the standard error of every ratio is at most
# TARGET_ERROR and its verdict is decided, or until MOST_ROUNDS rounds have run. A round holds ROUND runs of each variant
# that an unsettled check still needs. The bench gets more runs than the others because two
# checks share it and its decisions cost a fifth of those at the fine step, and the fine step
# gets three because a round waits for its runs, the longest.
TARGET_ERROR = 0.03
MOST_ROUNDS = 8
DECISIONS = 60
ROUND = {"fine_step": 3, "long_preroll": 2, "preamp_only": 4, "bench": 5}

# run k of the n-th variant of ROUND has the seed SEED_SPACING n + k + 1, so that no two runs
# share the draws of a level and a rerun repeats every run
SEED_SPACING = 1000

PREAMP = ("pair", "preamp_tail", "mirror")
CHECKS = {
    "step": ("fine_step", "bench", "step five times finer against the bench's step"),
    "preroll": ("long_preroll", "bench", "twice the preroll against the bench's"),
    "preamp": ("preamp_only", "noise", "preamp sources alone against the preamp's .noise figure"),
}

# the S-curve decks include these from the folder above their own
SHARED_FILES = ("noise_header.spice", "noise_cell.spice")


class CheckError(Exception):
    pass


def figures_of(path):
    """Figures that a bench printed as `name = number`; note lines carry no sign."""
    figures = {}
    try:
        with open(path) as log:
            lines = log.readlines()
    except OSError as error:
        raise CheckError(f"{path} cannot be read: {error}") from error
    for line in lines:
        words = line.split("=")
        if len(words) == 2:
            try:
                figures[words[0].strip()] = float(words[1])
            except ValueError as error:
                raise CheckError(f"unparsed line in {path}: {line.strip()}") from error
    if "noise_mv_rms" not in figures:
        raise CheckError(f"the bench gave no noise figure; see {path}")
    return figures


def tool_environment(processes):
    """This Python's folder first on the path, so that signoff's bench finds the venv, and the
    bench's S-curve split over no more processes than the check may use."""
    path = os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", "")
    return dict(os.environ, PATH=path, NOISE_PROCESSES=str(processes))


def reference_run(corner, vcm, out, processes):
    """The bench's own run folder at the corner and common mode, made by signoff."""
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "noise", "--corner", corner, "--at", f"vcm={vcm:g}", "--out", out, "-j", "1"]
    done = subprocess.run(command, capture_output=True, text=True, env=tool_environment(processes))
    folder = os.path.join(out, "spec", "noise", f"{corner}_vcm_{vcm:g}")
    for name in ("header.spice", "cells.spice", "command.log"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise CheckError(f"{' '.join(command)} left no {name} in {folder}:\n{done.stdout}{done.stderr}")
    spice = os.path.join(out, "spice")
    if not os.path.isfile(os.path.join(spice, ".spiceinit")):
        raise CheckError(f"{' '.join(command)} left no .spiceinit in {spice}")
    return folder, spice, figures_of(os.path.join(folder, "command.log"))


def corner_environment(corner, vcm, folder, spice):
    """What signoff gives the bench and its ngspice runs, for runs of our own on its folder."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise CheckError(f"{LIMITS} has no corner {corner}")
    return {
        "SIGNOFF_VDD": str(corners[corner]["vdd"]),
        "SIGNOFF_TEMP": str(corners[corner]["temp"]),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_VCM": f"{vcm:g}",
        "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
        "SPICE_USERINIT_DIR": os.path.abspath(spice),
        "OPENBLAS_NUM_THREADS": "1",
        "OMP_NUM_THREADS": "1",
    }


def seed_of(variant, index):
    place = list(ROUND).index(variant) + 1
    if not 0 <= index < SEED_SPACING - 1:
        raise CheckError(f"run {index + 1} of {variant} has no seed of its own")
    return SEED_SPACING * place + index + 1


def part(base, work, setup, vdd, temperature, step, decisions, only, seed):
    """One run of a variant in a folder of its own, on the header and cell of the sized run but
    with a seed of its own. Its levels run one ngspice process at a time, because the check's
    own workers already fill the cores it may use."""
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    for name in SHARED_FILES:
        shutil.copy(os.path.join(base, name), work)
    header = os.path.join(work, "noise_header.spice")
    with open(header) as handle:
        text, found = re.subn(r"(?im)^(\.options?\s(?:.*\s)?seed\s*=\s*)\d+", rf"\g<1>{seed}", handle.read())
    if found != 1:
        raise CheckError(f"{header} holds {found} seed options, not one")
    with open(header, "w") as handle:
        handle.write(text)
    try:
        return noise.s_curve(work, setup, vdd, temperature, step=step, decisions=decisions, only=only, processes=1)
    except BenchError as error:
        raise CheckError(f"{work}: {error}") from error


def pooled(curves):
    """One S-curve from several runs at the same levels."""
    if not curves:
        raise CheckError("no runs to pool")
    keys = ("levels", "highs", "counts", "unresolved", "draws")
    for curve in curves:
        missing = [key for key in keys if key not in curve]
        if missing:
            raise CheckError(f"a run's S-curve has no {', '.join(missing)}")
    levels = curves[0]["levels"]
    if any(curve["levels"] != levels for curve in curves):
        raise CheckError("the runs of one variant were made at different levels")
    if any(len(curve["highs"]) != len(levels) or len(curve["counts"]) != len(levels) for curve in curves):
        raise CheckError("a run's S-curve does not hold one count at each level")
    draws = drawn_once(curves)
    return {
        "levels": levels,
        "highs": [sum(values) for values in zip(*(curve["highs"] for curve in curves))],
        "counts": [sum(values) for values in zip(*(curve["counts"] for curve in curves))],
        "unresolved": sum(curve["unresolved"] for curve in curves),
        "draws": draws,
    }


def drawn_once(curves):
    """The draws of all runs, none of which may come twice; one would where two runs share a seed."""
    draws = [draw for curve in curves for draw in curve["draws"]]
    try:
        noise.fresh(draws)
    except BenchError as error:
        raise CheckError(f"two runs drew the same noise: {error}") from error
    return draws


def fitted(curves):
    """sigma and its standard error in mV, decisions and runs of one variant's pooled runs."""
    curve = pooled(curves)
    try:
        fit = noise.noise_figures(curve)
    except BenchError as error:
        raise CheckError(f"the pooled S-curve gives no figure: {error}") from error
    return {"sigma": fit["sigma"] * 1e3, "error": fit["sigma_error"] * 1e3, "decisions": sum(curve["counts"]), "runs": len(curves)}


def ratio(measured, reference):
    """Ratio of two figures and its standard error, the errors taken as independent."""
    if not (measured["sigma"] > 0 and reference["sigma"] > 0):
        raise CheckError(f"no ratio of {measured['sigma']} and {reference['sigma']} mV")
    value = measured["sigma"] / reference["sigma"]
    return value, value * math.hypot(measured["error"] / measured["sigma"], reference["error"] / reference["sigma"])


def verdict(value, spread):
    if abs(value - 1) + SIGMAS * spread <= BAND:
        return "inside"
    if abs(value - 1) - SIGMAS * spread > BAND:
        return "outside"
    return "undecided"


def wanted(figures, checks, rounds, most_rounds=MOST_ROUNDS):
    """Variants that the next round adds runs to: both of every check whose ratio still has a
    standard error above the target or is still undecided against its band, none once the cap
    is reached."""
    if rounds >= most_rounds:
        return set()
    names = set()
    for check in checks:
        measured, reference, _ = CHECKS[check]
        if rounds == 0 or unsettled(*ratio(figures[measured], figures[reference])):
            names |= {measured, reference} & set(ROUND)
    return names


def unsettled(value, spread):
    return spread > TARGET_ERROR or verdict(value, spread) == "undecided"


def outcome(value, spread, rounds, most_rounds=MOST_ROUNDS):
    """The printed verdict of a check and whether it passes: only inside its band, with the
    standard error at most the target."""
    found = verdict(value, spread)
    band = f"{BAND:.0%} band"
    short = f"the standard error {spread:.3f} is above {TARGET_ERROR:g} after {rounds} of {most_rounds} rounds"
    if found == "undecided":
        reason = short if spread > TARGET_ERROR else f"the two-sigma interval crosses an edge of the {band}"
        return f"undecided: {reason}", False
    if spread > TARGET_ERROR:
        return f"{found} the {band}, but {short}", False
    return f"{found} the {band}", found == "inside"


def scatter(curves):
    """Each run's own figure: how many fit, their mean and spread, and their mean quoted error."""
    sigmas, errors = [], []
    for curve in curves:
        try:
            fit = noise.noise_figures(curve)
        except BenchError:
            continue
        sigmas.append(fit["sigma"] * 1e3)
        errors.append(fit["sigma_error"] * 1e3)
    if len(sigmas) < 2:
        return len(sigmas), math.nan, math.nan, math.nan
    mean = sum(sigmas) / len(sigmas)
    spread = math.sqrt(sum((s - mean) ** 2 for s in sigmas) / (len(sigmas) - 1))
    return len(sigmas), mean, spread, sum(errors) / len(errors)


def main():
    parser = argparse.ArgumentParser(description="slow second methods of the noise bench at one corner")
    parser.add_argument("corner")
    parser.add_argument("--vcm", type=float, default=COMMON_MODE, help="input common mode in V")
    parser.add_argument("--checks", default=",".join(CHECKS), help="checks to run, with commas")
    parser.add_argument("--decisions", type=int, default=DECISIONS, help="decisions per level of each run")
    parser.add_argument("--rounds", type=int, default=MOST_ROUNDS, help="most rounds of runs")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side")
    arguments = parser.parse_args()
    corner = arguments.corner
    checks = [name for name in arguments.checks.split(",") if name]
    root = os.path.join(WORK, f"{corner}_vcm_{arguments.vcm:g}")
    started = time.monotonic()
    try:
        if not checks or not set(checks) <= set(CHECKS):
            raise CheckError(f"the checks are {', '.join(CHECKS)}, not {arguments.checks}")
        if arguments.jobs < 1 or arguments.decisions < 1 or arguments.rounds < 1:
            raise CheckError("--jobs, --decisions and --rounds must be one or more")
        folder, spice, figures = reference_run(corner, arguments.vcm, os.path.join(root, "signoff"), min(arguments.jobs, len(noise.LEVELS_MV)))
        os.environ.update(corner_environment(corner, arguments.vcm, folder, spice))
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        base = os.path.join(root, "base")
        shutil.rmtree(base, ignore_errors=True)
        os.makedirs(base)
        setup = noise.sizing(base, vdd, temperature)
        variants = {
            "fine_step": (setup, noise.STEP / 5, None),
            "long_preroll": (dict(setup, preroll=2 * setup["preroll"]), noise.STEP, None),
            "preamp_only": (setup, noise.STEP, set(PREAMP)),
            "bench": (setup, noise.STEP, None),
        }
        print(f"noise check at {corner} and {arguments.vcm:g} V; signoff figure {figures['noise_mv_rms']:.4g} +- {figures.get('noise_error_mv', math.nan):.2g} mV rms",
              flush=True)
        print(f"preamp .noise figure {setup['preamp'] * 1e3:.4g} mV rms, integration window {setup['window'] * 1e12:.3g} ps, "
              f"preroll {setup['preroll'] * 1e12:.4g} ps, step {noise.STEP * 1e12:.3g} ps, {arguments.decisions} decisions a level in each run", flush=True)

        curves = {name: [] for name in variants}
        results = {"noise": {"sigma": setup["preamp"] * 1e3, "error": 0.0, "decisions": 0, "runs": 0}}
        rounds = 0
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            while needed := wanted(results, checks, rounds, arguments.rounds):
                # longest runs first, so that the short ones fill the other workers
                jobs = [(name, len(curves[name]) + index) for name in ROUND if name in needed for index in range(ROUND[name])]
                futures = []
                for name, index in jobs:
                    chosen, step, only = variants[name]
                    futures.append(pool.submit(part, base, os.path.join(root, f"{name}_{index + 1}"), chosen, vdd, temperature, step,
                                               arguments.decisions, only, seed_of(name, index)))
                for (name, _), future in zip(jobs, futures):
                    curves[name].append(future.result())
                rounds += 1
                drawn_once([curve for runs in curves.values() for curve in runs])
                for name in needed:
                    results[name] = fitted(curves[name])
                progress = []
                for check in checks:
                    measured, reference, _ = CHECKS[check]
                    if measured in results and reference in results:
                        value, spread = ratio(results[measured], results[reference])
                        progress.append(f"{check} {value:.3f} +- {spread:.3f}")
                print(f"round {rounds}: {', '.join(progress)} ({time.monotonic() - started:.0f} s)", flush=True)
    except (BenchError, CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = []
    for check in checks:
        measured, reference, what = CHECKS[check]
        value, spread = ratio(results[measured], results[reference])
        text, good = outcome(value, spread, rounds, arguments.rounds)
        if not good:
            failed.append(check)
        print(f"{check} check: {what}")
        for name in (measured, reference):
            result = results[name]
            if name == "noise":
                print(f"  {'.noise':13} {result['sigma']:.4g} mV rms")
            else:
                print(f"  {name:13} {result['sigma']:.4g} +- {result['error']:.2g} mV rms from {result['decisions']} decisions "
                      f"({result['runs']} runs, {variants[name][1] * 1e12:.3g} ps step)")
        print(f"  ratio {value:.3f} +- {spread:.3f}, two-sigma interval {value - SIGMAS * spread:.3f} to {value + SIGMAS * spread:.3f}: {text}")
    for name, runs in curves.items():
        if runs:
            count, mean, spread, quoted = scatter(runs)
            print(f"{name} runs alone: {count} of {len(runs)} fit, mean {mean:.4g} mV rms, scatter {spread:.2g} mV against a quoted error of {quoted:.2g} mV")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{rounds} rounds, {time.monotonic() - started:.0f} s of wall time, {children.ru_utime + children.ru_stime:.0f} s of CPU in ngspice and signoff")
    if failed:
        print(f"not every check is inside its band: {', '.join(failed)}")
        return 1
    print("every check is inside its band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
