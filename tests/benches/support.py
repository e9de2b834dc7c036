import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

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


def main_fails(case, compute, words):
    """The script's main exits with 1, prints no figure and names the cause."""
    import waves

    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        with case.assertRaises(SystemExit) as caught:
            waves.main(compute)
    case.assertEqual(caught.exception.code, 1)
    case.assertEqual(stdout.getvalue(), "")
    case.assertIn(words, stderr.getvalue())


class RunFolder(unittest.TestCase):
    """A test that runs a script's compute() in its own run folder at VDD."""

    vdd = 1.8

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.environment = mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": str(self.vdd)})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        shutil.rmtree(self.folder)
