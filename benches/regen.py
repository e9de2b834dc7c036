import math
import os
import tomllib

import numpy as np

from waves import BenchError, attempt, crossing, first_reach, load, main, run_dir, settled_time, supply, worst

INPUT = 1e-3
SMALL = 10e-6
NEAR = 0.02
FAR = 0.2
DESIGN = "designs/comparator.toml"
NAMES = ["time", "v(clk)", "v(xdut.x)", "v(xdut.y)", "v(outp)", "v(outn)"]


def phase(t, clk, vdd):
    start = crossing(t, clk, vdd / 2, True, what="CLK")
    end = crossing(t, clk, vdd / 2, False, after=start, what="CLK")
    return start, end


def growth(t, split, start, end, what):
    """Exponential growth of |X - Y| between NEAR and FAR, within the high phase."""
    near = first_reach(t, split, NEAR, start, f"X - Y ({what})")
    far = first_reach(t, split, FAR, near, f"X - Y ({what})")
    if far > end:
        raise BenchError(f"X - Y ({what}) reaches {FAR} V only after CLK falls")
    window = (t >= near) & (t <= far)
    if window.sum() < 3:
        raise BenchError(f"too few samples between {NEAR} V and {FAR} V of X - Y ({what})")
    slope, intercept = np.polyfit(t[window], np.log(split[window]), 1)
    if slope <= 0:
        raise BenchError(f"X - Y does not grow between {NEAR} V and {FAR} V ({what})")
    return {"near": near, "far": far, "tau": (far - near) / math.log(FAR / NEAR), "fit": 1.0 / slope, "intercept": intercept}


def evaluate(t, clk, x, y, good, bad, vdd, sign):
    """Window, fit and delay of one 1 mV evaluation; `good` is the output that must rise."""
    start, end = phase(t, clk, vdd)
    result = growth(t, np.abs(x - y), start, end, f"{sign} input")
    result["start"] = start
    result["delay"] = settled_time(t, good, bad, vdd / 2, start, end, f"the output ({sign} input)") - start
    return result


def regenerate(t, clk, x, y, outp, outn, vdd, what):
    """Growth of one small-input evaluation, which must end in a decision within the high phase.

    `sign` is that of Y - X once the latch has decided: +1 when OUTP wins."""
    start, end = phase(t, clk, vdd)
    try:
        result = growth(t, np.abs(x - y), start, end, what)
    except BenchError as error:
        raise BenchError(f"the {what} is not resolved within the phase: {error}") from error
    sign = 1 if np.interp(result["far"], t, y - x) > 0 else -1
    good, bad = (outp, outn) if sign > 0 else (outn, outp)
    try:
        settled_time(t, good, bad, vdd / 2, start, end, f"the output ({what})")
    except BenchError as error:
        raise BenchError(f"the {what} is not resolved within the phase: {error}") from error
    result.update(start=start, sign=sign)
    return result


def early_output(t, x, y, outp, outn, start, vdd):
    """Higher output, as a share of VDD, until X and Y part by NEAR."""
    near = first_reach(t, np.abs(x - y), NEAR, start, "X - Y (10 uV input)")
    window = (t >= start) & (t <= near)
    return float(np.max(np.maximum(outp[window], outn[window]))) / vdd


def pre_time(t, x, y, start, vdd, vtp):
    """CLK at VDD/2 to X and Y both one PMOS threshold below VDD."""
    higher = np.maximum(x, y)
    return first_reach(t, -higher, -(vdd - vtp), start, "X and Y falling by one threshold") - start


def latch_pmos_model(path=DESIGN):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)["latch"]["pmos_pair"]["model"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"the latch pmos model cannot be read from {path}: {error!r}") from error


def total_gain(small, pre):
    """The fitted exponentials of both small inputs at T_pre, signed by the decision, over the
    input step between them; the difference cancels an offset of the cell."""
    values = [r["sign"] * math.exp(r["intercept"] + (r["start"] + pre) / r["fit"]) for r in small]
    gain = (values[0] - values[1]) / (2 * SMALL)
    if not gain > 0:
        raise BenchError(f"the +{SMALL:g} V input does not part X and Y further towards OUTP than the -{SMALL:g} V input")
    return gain


def preamp_gain(positive, negative):
    high = positive["v(xdut.pre_p)"][0] - positive["v(xdut.pre_n)"][0]
    low = negative["v(xdut.pre_p)"][0] - negative["v(xdut.pre_n)"][0]
    return (high - low) / (2 * INPUT)


def failed(*values):
    """The first value that is a failed measurement, or None."""
    return next((value for value in values if isinstance(value, BenchError)), None)


def compute(design=DESIGN):
    """Figures of the run. One that the waveforms do not give, such as tau_reg where a small
    input is not resolved within the phase, is returned as the BenchError that says why."""
    folder = run_dir()
    vdd = supply()
    threshold = f"vtp_{latch_pmos_model(design)}"
    op_positive = load(os.path.join(folder, "regen_op_pos.raw"), ["v(xdut.pre_p)", "v(xdut.pre_n)", threshold])
    op_negative = load(os.path.join(folder, "regen_op_neg.raw"), ["v(xdut.pre_p)", "v(xdut.pre_n)"])
    vtp = float(op_positive[threshold][0])

    runs, starts = {}, {}
    for name in ("regen_pos.raw", "regen_neg.raw", "regen_small_pos.raw", "regen_small_neg.raw"):
        runs[name] = load(os.path.join(folder, name), NAMES)
        starts[name] = phase(runs[name]["time"], runs[name]["v(clk)"], vdd)[0]

    results = []
    for sign, name in (("positive", "regen_pos.raw"), ("negative", "regen_neg.raw")):
        w = runs[name]
        good, bad = (w["v(outp)"], w["v(outn)"]) if sign == "positive" else (w["v(outn)"], w["v(outp)"])
        results.append(attempt(evaluate, w["time"], w["v(clk)"], w["v(xdut.x)"], w["v(xdut.y)"], good, bad, vdd, sign))

    small, pre = [], []
    for sign, name in (("positive", "regen_small_pos.raw"), ("negative", "regen_small_neg.raw")):
        w = runs[name]
        t, x, y = w["time"], w["v(xdut.x)"], w["v(xdut.y)"]
        small.append(attempt(regenerate, t, w["v(clk)"], x, y, w["v(outp)"], w["v(outn)"], vdd, f"{sign} 10 uV input"))
        pre.append(attempt(pre_time, t, x, y, starts[name], vdd, vtp))

    w = runs["regen_small_pos.raw"]
    figures = {
        "tau_reg_ps": failed(*small) or worst(r["tau"] for r in small) * 1e12,
        "tau_fit_ps": failed(*small) or worst(r["fit"] for r in small) * 1e12,
        "tau_1mv_ps": failed(*results) or worst(r["tau"] for r in results) * 1e12,
        "delay_ps": failed(*results) or worst(r["delay"] for r in results) * 1e12,
        "t_pre_ps": failed(*pre) or worst(pre) * 1e12,
    }
    figures["a_tot"] = failed(*small, *pre) or attempt(total_gain, small, worst(pre))
    figures["a1"] = preamp_gain(op_positive, op_negative)
    figures["early_output"] = attempt(early_output, w["time"], w["v(xdut.x)"], w["v(xdut.y)"], w["v(outp)"], w["v(outn)"], starts["regen_small_pos.raw"], vdd)
    return figures


if __name__ == "__main__":
    main(compute)
