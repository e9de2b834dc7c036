import argparse
import csv
import io
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

REPORT = "build/signoff/comparator"
DELAYS = "build/model_bench/delays.csv"
PROBABILITY = "build/datasheet/probability.csv"
OUT = "doc"
LIMIT = 200_000
DPI = 100
DELAY_HEADER = ["corner", "sign", "input", "volts", "cell_ps", "model_ps", "share"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PROBABILITY_HEADER = ["corner", "form", "input", "e1_v", "p"]
SIGNS = ("positive", "negative")
FORMS = ("simplified", "general")
PLOTTED_INPUT = "uniform"
BELOW_FLOOR = "below_floor"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# the noise figure of the bench's log and of values.csv are both printed to six digits
NOISE_AGREEMENT = 1e-5

# P(E > E1) below this is left off the plot, because the slow corners would squeeze the rest
LEAST_PROBABILITY = 1e-30


class PlotError(Exception):
    pass


def number(text, what, kind="positive"):
    """A finite number; `kind` is positive, non-negative or any."""
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what}: '{text}' is not a number") from None
    wrong = not math.isfinite(value) or (kind == "positive" and value <= 0) or (kind == "non-negative" and value < 0)
    if wrong:
        raise PlotError(f"{what}: {text} is not a {'' if kind == 'any' else kind + ' '}finite number")
    return value


def table(path, header, hint):
    """The rows of a CSV file with exactly this header, each with its line number."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing; {hint}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != header:
            raise PlotError(f"{path}: the header is not {','.join(header)}")
        rows = []
        for index, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise PlotError(f"{path}: line {index} has {len(fields)} fields, not {len(header)}")
            rows.append((index, dict(zip(header, fields))))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def not_older(path, report):
    """A file made from the sign-off run must be newer than the run's report."""
    reference = os.path.join(report, "report.json")
    if not os.path.isfile(reference):
        raise PlotError(f"{reference} is missing; run sign-off first")
    if os.path.getmtime(path) < os.path.getmtime(reference):
        raise PlotError(f"{path} is older than {reference}; make it again from this run")


def delays(path, report):
    """Per corner and sign, the inputs with the cell's delay (None for no decision) and the model's."""
    rows = table(path, DELAY_HEADER, "run make model-bench")
    not_older(path, report)
    out = {}
    for line, row in rows:
        where = f"{path} line {line}"
        if not row["corner"] or row["sign"] not in SIGNS:
            raise PlotError(f"{where}: '{row['corner']}' and '{row['sign']}' are not a corner and a sign")
        volts = number(row["volts"], where)
        cell = None if row["cell_ps"] == "" else number(row["cell_ps"], where)
        model = number(row["model_ps"], where)
        out.setdefault(row["corner"], {sign: [] for sign in SIGNS})[row["sign"]].append((volts, cell, model))
    for corner, signs in out.items():
        for sign, points in signs.items():
            inputs = [p[0] for p in points]
            if len(points) < 2 or len(set(inputs)) != len(inputs):
                raise PlotError(f"{path}: {corner} has {len(points)} {sign} inputs, not two or more distinct ones")
            if all(p[1] is None for p in points):
                raise PlotError(f"{path}: the cell decided at no {sign} input at {corner}")
            points.sort()
    return out


def noise_corner(report):
    """The corner of the largest noise figure, the first one on a tie, and that figure."""
    path = os.path.join(report, "spec", "values.csv")
    worst = None
    for line, row in table(path, VALUES_HEADER, "run sign-off first"):
        if row["row"] == "noise":
            value = number(row["value"], f"{path} line {line}")
            if worst is None or value > worst[1]:
                worst = (row["where"].split()[0], value)
    if worst is None:
        raise PlotError(f"{path} holds no noise row")
    return worst


def s_curve(report, corner, signed_off):
    """Levels, positive decisions and decisions a level of the noise bench, and its fit."""
    path = os.path.join(report, "spec", "noise", corner, "command.log")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing; the sign-off run holds no noise bench at {corner}")
    figures, notes = {}, {}
    with open(path) as handle:
        for index, text in enumerate(handle, start=1):
            text = text.strip()
            if not text:
                continue
            if match := re.match(r"^note: (\w+) has no value: (.*)$", text):
                notes[match[1]] = match[2]
            elif match := FIGURE.match(text):
                figures[match[1]] = match[2]
            else:
                raise PlotError(f"{path} line {index} is neither 'name = number' nor a note: '{text}'")

    def get(name, kind="positive"):
        if name in notes:
            raise PlotError(f"{path}: the noise bench gave no {name}: {notes[name]}")
        if name not in figures:
            raise PlotError(f"{path} gives no {name}")
        return number(figures[name], f"{path}: {name}", kind)

    sigma = get("noise_mv_rms")
    if abs(sigma - signed_off) > NOISE_AGREEMENT * signed_off + 1e-9:
        raise PlotError(f"{path} gives {sigma} mV rms where values.csv gives {signed_off}; the two are of different runs")
    centre = get("noise_centre_mv", "any")
    count = 0
    while f"level_{count + 1}_mv" in figures:
        count += 1
    if count < 2:
        raise PlotError(f"{path} gives {count} levels, not two or more")
    decisions = get("decisions")
    if decisions != int(decisions) or int(decisions) % count:
        raise PlotError(f"{path}: {decisions} decisions do not share evenly over {count} levels")
    each = int(decisions) // count
    levels, highs = [], []
    for index in range(1, count + 1):
        level = get(f"level_{index}_mv", "any")
        high = get(f"level_{index}_high", "non-negative")
        if high != int(high) or high > each:
            raise PlotError(f"{path}: level {index} is not a level with at most {each} positive decisions")
        levels.append(level)
        highs.append(int(high))
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise PlotError(f"{path}: the levels do not rise")
    return {"levels": levels, "highs": highs, "each": each, "sigma": sigma, "centre": centre}


def probability(path, report):
    """Per form and corner, E1 and P(E > E1) of the plotted input, and the first E1 above the floor."""
    rows = table(path, PROBABILITY_HEADER, "run tonelesslatch datasheet")
    not_older(path, report)
    out = {form: {} for form in FORMS}
    for line, row in rows:
        where = f"{path} line {line}"
        if row["form"] not in FORMS or not row["corner"] or not row["input"]:
            raise PlotError(f"{where}: '{row['form']}' is not a form of {', '.join(FORMS)}")
        e1 = number(row["e1_v"], where)
        p = None if row["p"] == BELOW_FLOOR else number(row["p"], where, "non-negative")
        if row["input"] == PLOTTED_INPUT:
            out[row["form"]].setdefault(row["corner"], []).append((e1, p))
    for form, corners in out.items():
        if not corners:
            raise PlotError(f"{path} holds no {form} P(E > E1) of the {PLOTTED_INPUT} input")
        for corner, points in corners.items():
            if not any(p is not None and p > 0 for _, p in points):
                raise PlotError(f"{path}: {form} at {corner} has no P(E > E1) above the floor")
    return out


def save(figure, path):
    """The PNG without a software tag or time, so that equal inputs give equal files."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) >= LIMIT:
        raise PlotError(f"{path} would take {len(data)} bytes, {LIMIT} or more")
    with open(path, "wb") as handle:
        handle.write(data)
    return len(data)


def draw_delays(found, path):
    figure, axes = plt.subplots(1, len(found), figsize=(4.2 * len(found), 3.8), squeeze=False, sharey=True)
    for axis, (corner, signs) in zip(axes[0], found.items()):
        lost = []
        for sign, marker, style in (("positive", "o", "-"), ("negative", "v", "--")):
            points = signs[sign]
            decided = [(v, c) for v, c, _ in points if c is not None]
            axis.plot([v for v, _ in decided], [c for _, c in decided], marker=marker, linestyle="none", label=f"cell, {sign}")
            axis.plot([v for v, _, _ in points], [m for _, _, m in points], linestyle=style, color="black", linewidth=1, label=f"model, {sign}")
            lost += [(v, sign) for v, c, _ in points if c is None]
        if lost:
            # no decision of the input's sign within the phase: drawn along the top edge, never as a delay
            axis.plot([v for v, _ in lost], [0.96] * len(lost), marker="x", color="tab:red", linestyle="none",
                      transform=axis.get_xaxis_transform(), clip_on=False, label="cell, no decision of the sign")
        axis.set_xscale("log")
        axis.set_xlabel("input magnitude (V)")
        axis.set_title(corner)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("delay from CLK (ps)")

    # one legend for both panels, since only a corner with an undecided input draws that marker
    labels = {}
    for axis in axes[0]:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            labels.setdefault(label, handle)
    figure.legend(labels.values(), labels.keys(), loc="lower center", ncol=len(labels), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    return save(figure, path)


def draw_noise(curve, corner, path):
    levels = np.array(curve["levels"])
    shares = np.array(curve["highs"]) / curve["each"]
    errors = np.sqrt(np.maximum(shares * (1 - shares), 0.25 / curve["each"]) / curve["each"])
    span = levels.max() - levels.min()
    axis_points = np.linspace(levels.min() - 0.1 * span, levels.max() + 0.1 * span, 200)
    fitted = [0.5 * (1 + math.erf((x - curve["centre"]) / (curve["sigma"] * math.sqrt(2)))) for x in axis_points]
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    axis.errorbar(levels, shares, yerr=errors, marker="o", linestyle="none", capsize=3, label=f"decisions, {curve['each']} a level")
    axis.plot(axis_points, fitted, color="black", linewidth=1,
              label=f"probit, sigma {curve['sigma']:.3f} mV, centre {curve['centre']:+.3f} mV")
    axis.set_xlabel("input about the offset (mV)")
    axis.set_ylabel("share of positive decisions")
    axis.set_ylim(-0.05, 1.05)
    axis.set_title(f"noise bench at {corner}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    return save(figure, path)


def draw_probability(found, path):
    figure, axes = plt.subplots(1, len(FORMS), figsize=(9, 4.2), sharey=True)
    for axis, form in zip(axes, FORMS):
        for corner, points in found[form].items():
            shown = [(e1, p) for e1, p in points if p is not None and p >= LEAST_PROBABILITY]
            if shown:
                axis.plot([e for e, _ in shown], [p for _, p in shown], linewidth=1.2, label=corner)
                first = next((e1, p) for e1, p in points if p is not None)
                if first[1] >= LEAST_PROBABILITY:
                    axis.plot(*first, marker="|", color="black", markersize=8)
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_ylim(LEAST_PROBABILITY, 1)
        axis.set_xlabel("E1 (V)")
        axis.set_title(f"{form} form, {PLOTTED_INPUT} input")
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("P(E > E1)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the datasheet from the last sign-off run")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--delays", default=DELAYS)
    parser.add_argument("--probability", default=PROBABILITY)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        found_delays = delays(args.delays, args.report)
        corner, worst = noise_corner(args.report)
        curve = s_curve(args.report, corner, worst)
        found_probability = probability(args.probability, args.report)
        written = [
            (os.path.join(args.out, "datasheet_delay.png"), lambda path: draw_delays(found_delays, path)),
            (os.path.join(args.out, "datasheet_noise.png"), lambda path: draw_noise(curve, corner, path)),
            (os.path.join(args.out, "datasheet_probability.png"), lambda path: draw_probability(found_probability, path)),
        ]
        os.makedirs(args.out, exist_ok=True)
        for path, draw in written:
            print(f"wrote {path} ({draw(path)} bytes)")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
