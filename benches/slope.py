import os

import numpy as np

from regen import regenerate
from waves import BenchError, attempt, crossing, load, main, run_dir, supply

INPUTS = [1e-3, 10e-6, 31.6e-6, 100e-6, 316e-6, 3.16e-3, 10e-3]
LABELS = ["1m", "10u", "31u6", "100u", "316u", "3m16", "10m"]
SMALL = 10e-6
NAMES = ["time", "v(clk)", "v(xdut.x)", "v(xdut.y)", "v(outp)", "v(outn)"]
SIGNS = (("positive", "slope_{}.raw"), ("negative", "slope_neg_{}.raw"))


def signed_delay(t, clk, outp, outn, vdd, positive):
    """CLK at VDD/2 to the correct output at VDD/2; the other output reaching it first fails."""
    right, wrong = (outp, outn) if positive else (outn, outp)
    start = crossing(t, clk, vdd / 2, True, what="CLK")

    def rise(output):
        try:
            return crossing(t, output, vdd / 2, True, after=start, what="output")
        except BenchError:
            return None

    decided, other = rise(right), rise(wrong)
    if decided is None and other is None:
        raise BenchError("neither output rises after CLK")
    if decided is None or (other is not None and other <= decided):
        raise BenchError(f"the {'negative' if positive else 'positive'} output decides, {(other - start) * 1e12:.1f} ps after CLK")
    return decided - start


def slope_of(inputs, delays):
    """tau as the slope of the delay against ln(1 / input)."""
    if len(inputs) < 3 or len(inputs) != len(delays):
        raise BenchError("the delay slope needs three or more inputs, each with a delay")
    slope, _ = np.polyfit(np.log(1.0 / np.asarray(inputs)), np.asarray(delays), 1)
    if slope <= 0:
        raise BenchError("the delay does not grow as the input falls")
    return slope


def compute():
    folder = run_dir()
    vdd = supply()
    delays = {}
    for sign, pattern in SIGNS:
        for index, (value, label) in enumerate(zip(INPUTS, LABELS), start=1):
            w = load(os.path.join(folder, pattern.format(index)), NAMES)
            delays[(sign, label)] = attempt(signed_delay, w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], vdd, sign == "positive")
            if sign == "positive" and value == SMALL:
                small = regenerate(w["time"], w["v(clk)"], w["v(xdut.x)"], w["v(xdut.y)"], w["v(outp)"], w["v(outn)"], vdd, "10 uV input")
                window, fit = small["tau"], small["fit"]

    # the slope takes the positive inputs, each of which must decide
    positive = [delays[("positive", label)] for label in LABELS]
    for label, delay in zip(LABELS, positive):
        if isinstance(delay, BenchError):
            raise BenchError(f"the positive {label} input has no delay: {delay}")
    tau = slope_of(INPUTS, positive)
    figures = {
        "tau_window_ps": window * 1e12,
        "tau_fit_ps": fit * 1e12,
        "tau_slope_ps": tau * 1e12,
        "fit_ratio": fit / window,
        "slope_ratio": tau / window,
    }

    # each sign's delay at every input, for the behavioural model's bench
    for (sign, label), delay in delays.items():
        figures[f"delay_{sign}_{label}_ps"] = delay if isinstance(delay, BenchError) else delay * 1e12
    return figures


if __name__ == "__main__":
    main(compute)
