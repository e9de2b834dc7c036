import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

STEP = 1e-12
EDGE = 50e-12


def timeline(stop, step=STEP):
    return np.arange(0.0, stop + step / 2, step)


def pulses(t, intervals, high, low=0.0, edge=EDGE):
    """Trapezoids at `high` over each (rise, fall) interval, `low` elsewhere, with linear edges."""
    level = np.zeros_like(t)
    for rise, fall in intervals:
        up = np.clip((t - rise) / edge, 0.0, 1.0)
        down = np.clip((t - fall) / edge, 0.0, 1.0)
        level = np.maximum(level, up - down)
    return low + (high - low) * level


def write_raw(path, traces, plot="Transient Analysis"):
    """An ngspice binary raw file of real traces; a transient plot starts with time.

    The Command line carries the dialect that spicelib detects."""
    names = list(traces)
    points = len(traces[names[0]])
    lines = [
        "Title: synthetic",
        "Date: none",
        "Command: ngspice-45",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([np.asarray(traces[name], dtype="<f8") for name in names])
    with open(path, "wb") as raw:
        raw.write(("\n".join(lines) + "\n").encode("ascii"))
        raw.write(data.astype("<f8").tobytes())
