import os

import numpy as np

import coupling
from waves import BenchError, crossing, load, main, run_dir, supply, worst

NAMES = ["time", "v(clk)", "v(track)", "v(inp)", "v(inn)"]
RUNS = (("positive", "kickback_pos.raw"), ("negative", "kickback_neg.raw"))
SWITCH = 0.5


def openings(t, track):
    """Each opening of the hold switches, as its time and the first sample at which they are open."""
    above = track > SWITCH
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    return [(crossing(t, track, SWITCH, False, after=t[i], what="the switch control"), i + 1) for i in falls]


def hold_peak(t, clk, track, difference, opened, first, vdd, what):
    """Largest change of the held difference over the high phase that follows one opening."""
    start = crossing(t, clk, vdd / 2, True, after=opened, what=f"CLK ({what})")
    end = crossing(t, clk, vdd / 2, False, after=start, what=f"CLK ({what})")
    held = t[first:] <= end
    if np.any(track[first:][held] > SWITCH):
        raise BenchError(f"the hold switches close before the high phase ends ({what})")
    window = (t >= start) & (t <= end)
    if window.sum() < 3:
        raise BenchError(f"too few samples in the high phase ({what})")
    reference = np.interp(opened, t, difference)
    return float(np.max(np.abs(difference[window] - reference)))


def kickback(traces, vdd, what, signal=None):
    """Worst peak over every hold of one run, of INP - INN unless `signal` is given."""
    t = traces["time"]
    times = openings(t, traces["v(track)"])
    if not times:
        raise BenchError(f"the hold switches never open ({what})")
    held = traces["v(inp)"] - traces["v(inn)"] if signal is None else signal
    return worst(
        hold_peak(t, traces["v(clk)"], traces["v(track)"], held, opened, first, vdd, f"{what} input, hold at {opened:.4g} s")
        for opened, first in times
    )


def compute():
    folder = run_dir()
    vdd = supply()
    runs = [(sign, load(os.path.join(folder, name), NAMES)) for sign, name in RUNS]
    single = [kickback(traces, vdd, sign, traces[node]) for sign, traces in runs for node in ("v(inp)", "v(inn)")]
    differential = {sign: kickback(traces, vdd, sign) for sign, traces in runs}
    figures = {"kickback_mv": worst(single) * 1e3}
    figures["differential_at_1mv_mv"] = worst(differential.values()) * 1e3
    figures.update({f"differential_at_1mv_{sign}_mv": value * 1e3 for sign, value in differential.items()})

    # a schematic run has no wiring, and its coupling would read as zero
    try:
        figures.update(coupling.figures(os.path.join(folder, "cells.spice")))
    except coupling.NoWiring as reason:
        print(f"coupling to the inputs is not printed because {reason}")
    return figures


if __name__ == "__main__":
    main(compute)
