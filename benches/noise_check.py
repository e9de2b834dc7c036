import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import noise
from waves import BenchError

CONFIG = "signoff/comparator.toml"
LIMITS = "signoff/comparator.limits.toml"
WORK = "build/noise_check"

# a comparison passes only when the whole two-sigma interval of the ratio lies inside the band
BAND = 0.10
SIGMAS = 2.0


class CheckError(Exception):
    pass


def reference_run(corner, out):
    """The bench's own run folder at the corner and the default common mode, made by signoff."""
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "noise", "--corner", corner, "--out", out, "-j", "1"]
    done = subprocess.run(command, capture_output=True, text=True)
    folder = os.path.join(out, "spec", "noise", corner)
    for name in ("header.spice", "cells.spice", "command.log"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise CheckError(f"{' '.join(command)} left no {name}:\n{done.stdout}{done.stderr}")
    figures = {}
    with open(os.path.join(folder, "command.log")) as log:
        for line in log:
            words = line.split("=")
            if len(words) == 2:
                try:
                    figures[words[0].strip()] = float(words[1])
                except ValueError as error:
                    raise CheckError(f"unparsed line in {folder}/command.log: {line.strip()}") from error
    if "noise_mv_rms" not in figures:
        raise CheckError(f"the bench gave no noise figure at {corner}; see {folder}/command.log")
    return folder, figures


def corner_environment(corner, folder):
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise CheckError(f"{LIMITS} has no corner {corner}")
    return {
        "SIGNOFF_VDD": str(corners[corner]["vdd"]),
        "SIGNOFF_TEMP": str(corners[corner]["temp"]),
        "SIGNOFF_CORNER": corner,
        "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
    }


def pooled(curves):
    """One S-curve from several runs at the same levels."""
    levels = curves[0]["levels"]
    if any(curve["levels"] != levels for curve in curves):
        raise CheckError("the runs of one variant were made at different levels")
    return {
        "levels": levels,
        "highs": [sum(values) for values in zip(*(curve["highs"] for curve in curves))],
        "counts": [sum(values) for values in zip(*(curve["counts"] for curve in curves))],
        "unresolved": sum(curve["unresolved"] for curve in curves),
    }


def part(base, work, setup, vdd, temperature, step, decisions, only, seed):
    """One run of a variant, in a copy of the folder that holds the sized sources, with a seed
    of its own, because the noise sources repeat a run that has the same seed."""
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(base, work)
    header = os.path.join(work, "noise_header.spice")
    with open(header) as handle:
        text, found = re.subn(r"(?im)^(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{seed}", handle.read())
    if found != 1:
        raise CheckError(f"{header} holds {found} seed options, not one")
    with open(header, "w") as handle:
        handle.write(text)
    try:
        return noise.s_curve(work, setup, vdd, temperature, step=step, decisions=decisions, only=only)
    except BenchError as error:
        raise CheckError(f"{work}: {error}") from error


def verdict(measured, error, reference, reference_error=0.0):
    """Ratio of two figures, its standard error, and whether the band holds, is broken or
    cannot be told from the scatter."""
    ratio = measured / reference
    spread = ratio * math.hypot(error / measured, reference_error / reference)
    if abs(ratio - 1) + SIGMAS * spread <= BAND:
        return ratio, spread, "pass"
    if abs(ratio - 1) - SIGMAS * spread > BAND:
        return ratio, spread, "FAIL"
    return ratio, spread, "FAIL (undecided: the scatter is too wide for the band; run more decisions)"


def main():
    parser = argparse.ArgumentParser(description="slow second methods of the noise bench at one corner")
    parser.add_argument("corner")
    parser.add_argument("--decisions", type=int, default=18, help="decisions per level of each run")
    parser.add_argument("--runs", type=int, default=8, help="runs pooled into each variant")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side")
    parser.add_argument("--variants", default="bench,fine_step,long_preroll,preamp_only,repeat_1,repeat_2,repeat_3",
                        help="variants to run, with commas; bench is always run")
    arguments = parser.parse_args()
    corner, runs = arguments.corner, arguments.runs
    root = os.path.join(WORK, corner)
    try:
        folder, figures = reference_run(corner, os.path.join(root, "signoff"))
        os.environ.update(corner_environment(corner, folder))
        os.environ.pop("SIGNOFF_VCM", None)
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        base = os.path.join(root, "base")
        shutil.rmtree(base, ignore_errors=True)
        os.makedirs(base)
        setup = noise.sizing(base, vdd, temperature)
        longer = dict(setup, preroll=2 * setup["preroll"])
        preamp = {"pair", "preamp_tail", "mirror"}
        variants = {
            "bench": (setup, noise.STEP, None, runs),
            "fine_step": (setup, noise.STEP / 5, None, runs),
            "long_preroll": (longer, noise.STEP, None, runs),
            "preamp_only": (setup, noise.STEP, preamp, runs),
            "repeat_1": (setup, noise.STEP, None, 1),
            "repeat_2": (setup, noise.STEP, None, 1),
            "repeat_3": (setup, noise.STEP, None, 1),
        }
        chosen_names = {"bench", *arguments.variants.split(",")}
        if not chosen_names <= set(variants):
            raise CheckError(f"no variant named {', '.join(sorted(chosen_names - set(variants)))}")
        variants = {name: value for name, value in variants.items() if name in chosen_names}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {
                name: [pool.submit(part, base, os.path.join(root, f"{name}_{index}"), chosen, vdd, temperature, step, arguments.decisions, only,
                                   100 * number + index + 1)
                       for index in range(count)]
                for number, (name, (chosen, step, only, count)) in enumerate(variants.items(), start=1)
            }
            curves = {name: pooled([future.result() for future in parts]) for name, parts in futures.items()}
        results = {}
        for name, curve in curves.items():
            fit = noise.noise_figures(curve)
            results[name] = {"sigma": fit["sigma"] * 1e3, "error": fit["sigma_error"] * 1e3, "decisions": sum(curve["counts"])}
    except (BenchError, CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"noise check at {corner}; signoff figure {figures['noise_mv_rms']:.4g} +- {figures.get('noise_error_mv', math.nan):.2g} mV rms")
    print(f"preamp .noise figure {setup['preamp'] * 1e3:.4g} mV rms, integration window {setup['window'] * 1e12:.3g} ps, step {noise.STEP * 1e12:.3g} ps")
    for name, result in results.items():
        print(f"  {name:12} {result['sigma']:.4g} +- {result['error']:.2g} mV rms from {result['decisions']} decisions")

    failed = False
    references = {
        "fine_step": ("step five times finer", results["bench"]),
        "long_preroll": ("preroll twice as long", results["bench"]),
        "preamp_only": ("preamp-only S-curve against .noise", {"sigma": setup["preamp"] * 1e3, "error": 0.0}),
    }
    checks = [(what, results[name], reference) for name, (what, reference) in references.items() if name in results]
    for what, measured, reference in checks:
        ratio, spread, result = verdict(measured["sigma"], measured["error"], reference["sigma"], reference["error"])
        print(f"{what}: ratio {ratio:.3f} +- {spread:.3f}: {result}")
        failed |= result != "pass"

    if not all(f"repeat_{index}" in results for index in (1, 2, 3)):
        return 1 if failed else 0
    values = [results[f"repeat_{index}"]["sigma"] for index in (1, 2, 3)]
    mean = sum(values) / 3
    scatter = math.sqrt(sum((v - mean) ** 2 for v in values) / 2)
    quoted = sum(results[f"repeat_{index}"]["error"] for index in (1, 2, 3)) / 3
    print(f"three seeds: {', '.join(f'{v:.4g}' for v in values)} mV rms; spread {scatter:.2g} against a quoted error of {quoted:.2g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
