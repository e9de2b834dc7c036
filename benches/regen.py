import math
import os

import numpy as np

from waves import BenchError, crossing, first_reach, load, main, run_dir, settled_time, supply, worst

INPUT = 1e-3
NEAR = 0.02
FAR = 0.2


def evaluate(t, clk, x, y, good, bad, vdd, sign):
    """Figures of one evaluation; `good` is the output that must rise, or None where
    either may (an input within the offset)."""
    start = crossing(t, clk, vdd / 2, True, what="CLK")
    end = crossing(t, clk, vdd / 2, False, after=start, what="CLK")
    split = np.abs(x - y)
    near = first_reach(t, split, NEAR, start, f"X - Y ({sign} input)")
    far = first_reach(t, split, FAR, near, f"X - Y ({sign} input)")
    tau = (far - near) / math.log(FAR / NEAR)

    window = (t >= near) & (t <= far)
    if window.sum() < 3:
        raise BenchError(f"too few samples between {NEAR} V and {FAR} V of X - Y ({sign} input)")
    slope, intercept = np.polyfit(t[window], np.log(split[window]), 1)
    if slope <= 0:
        raise BenchError(f"X - Y does not grow between {NEAR} V and {FAR} V ({sign} input)")
    result = {"start": start, "tau": tau, "fit": 1.0 / slope, "intercept": intercept}
    if good is not None:
        result["delay"] = settled_time(t, good, bad, vdd / 2, start, end, f"the output ({sign} input)") - start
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


def total_gain(results, pre):
    """The fitted exponentials of both signs at T_pre, over the input; their geometric
    mean cancels an offset of the cell to first order."""
    values = [math.exp(r["intercept"] + (r["start"] + pre) / r["fit"]) for r in results]
    return math.sqrt(values[0] * values[1]) / INPUT


def preamp_gain(positive, negative):
    high = positive["v(xdut.pre_p)"][0] - positive["v(xdut.pre_n)"][0]
    low = negative["v(xdut.pre_p)"][0] - negative["v(xdut.pre_n)"][0]
    return (high - low) / (2 * INPUT)


def compute():
    folder = run_dir()
    vdd = supply()
    names = ["time", "v(clk)", "v(xdut.x)", "v(xdut.y)", "v(outp)", "v(outn)"]
    op_positive = load(os.path.join(folder, "regen_op_pos.raw"), ["v(xdut.pre_p)", "v(xdut.pre_n)", "vtp"])
    op_negative = load(os.path.join(folder, "regen_op_neg.raw"), ["v(xdut.pre_p)", "v(xdut.pre_n)"])
    vtp = float(op_positive["vtp"][0])
    results = []
    for sign, name in (("positive", "regen_pos.raw"), ("negative", "regen_neg.raw")):
        w = load(os.path.join(folder, name), names)
        good, bad = (w["v(outp)"], w["v(outn)"]) if sign == "positive" else (w["v(outn)"], w["v(outp)"])
        results.append(evaluate(w["time"], w["v(clk)"], w["v(xdut.x)"], w["v(xdut.y)"], good, bad, vdd, sign))

    w = load(os.path.join(folder, "regen_small.raw"), names)
    small = evaluate(w["time"], w["v(clk)"], w["v(xdut.x)"], w["v(xdut.y)"], None, None, vdd, "10 uV")
    pre = pre_time(w["time"], w["v(xdut.x)"], w["v(xdut.y)"], small["start"], vdd, vtp)
    a_tot = total_gain(results, pre)
    return {
        "tau_reg_ps": worst(r["tau"] for r in results) * 1e12,
        "tau_fit_ps": worst(r["fit"] for r in results) * 1e12,
        "delay_ps": worst(r["delay"] for r in results) * 1e12,
        "t_pre_ps": pre * 1e12,
        "a_tot": a_tot,
        "a1": preamp_gain(op_positive, op_negative),
        "early_output": early_output(
            w["time"], w["v(xdut.x)"], w["v(xdut.y)"], w["v(outp)"], w["v(outn)"], small["start"], vdd
        ),
    }


if __name__ == "__main__":
    main(compute)
