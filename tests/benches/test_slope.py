import math
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from .support import CASES, pulses, timeline, write_raw
from .test_regen import transient

import slope
import waves

VDD = 1.8


def run(delay):
    """A transient whose OUTP rises `delay` after CLK crosses VDD/2."""
    t = timeline(3e-9)
    clk = pulses(t, [(1.0e-9, 2.5e-9)], VDD)
    start = waves.crossing(t, clk, VDD / 2, True)
    outp = pulses(t, [(start + delay - 25e-12, 2.6e-9)], VDD)
    return {"time": t, "v(clk)": clk, "v(outp)": outp, "v(outn)": np.zeros_like(t)}


class SlopeTest(unittest.TestCase):
    def test_slope_of_a_known_time_constant(self):
        inputs = [10e-6, 100e-6, 1e-3, 10e-3]
        delays = [200e-12 + 40e-12 * math.log(1 / v) for v in inputs]
        self.assertAlmostEqual(slope.slope_of(inputs, delays), 40e-12, delta=1e-15)

    def test_too_few_inputs_fail(self):
        with self.assertRaises(waves.BenchError):
            slope.slope_of([1e-3, 1e-2], [300e-12, 250e-12])
        with self.assertRaises(waves.BenchError):
            slope.slope_of([1e-5, 1e-4, 1e-3], [300e-12, 250e-12])

    def test_delay_falling_with_smaller_input_fails(self):
        with self.assertRaises(waves.BenchError):
            slope.slope_of([1e-5, 1e-4, 1e-3], [200e-12, 250e-12, 300e-12])

    def test_missing_and_garbled_raw_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8"}):
                with self.assertRaises(waves.BenchError):
                    slope.compute()
                with open(os.path.join(CASES, "garbled_raw.txt"), "rb") as garbled:
                    content = garbled.read()
                for index in range(1, len(slope.INPUTS) + 1):
                    write_raw(os.path.join(folder, f"slope_{index}.raw"), run(300e-12 + index * 1e-12) | {
                        "v(xdut.x)": np.zeros(3001), "v(xdut.y)": np.zeros(3001)})
                with open(os.path.join(folder, "slope_3.raw"), "wb") as broken:
                    broken.write(content)
                with self.assertRaises(waves.BenchError):
                    slope.compute()


class SignedDelayTest(unittest.TestCase):
    def test_the_correct_output_of_each_sign(self):
        w = run(300e-12)
        delay = slope.signed_delay(w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], VDD, True)
        self.assertAlmostEqual(delay, 300e-12, delta=2e-12)
        delay = slope.signed_delay(w["time"], w["v(clk)"], w["v(outn)"], w["v(outp)"], VDD, False)
        self.assertAlmostEqual(delay, 300e-12, delta=2e-12)

    def test_the_other_output_deciding_fails(self):
        w = run(300e-12)
        with self.assertRaisesRegex(waves.BenchError, "the positive output decides, 300"):
            slope.signed_delay(w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], VDD, False)

    def test_the_other_output_first_then_the_correct_one_fails(self):
        w = run(300e-12)
        late = run(400e-12)["v(outp)"]
        with self.assertRaisesRegex(waves.BenchError, "the negative output decides, 300"):
            slope.signed_delay(w["time"], w["v(clk)"], late, w["v(outp)"], VDD, True)
        delay = slope.signed_delay(w["time"], w["v(clk)"], w["v(outp)"], late, VDD, True)
        self.assertAlmostEqual(delay, 300e-12, delta=2e-12)

    def test_neither_output_fails(self):
        w = run(300e-12)
        quiet = np.zeros_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "neither output rises"):
            slope.signed_delay(w["time"], w["v(clk)"], quiet, quiet, VDD, True)


class ComputeTest(unittest.TestCase):
    def write_runs(self, folder, wrong=None):
        """Latch runs whose split starts at 20 times the input and grows with 40 ps; `wrong`
        names a (sign, index) whose other output decides."""
        for sign, pattern in slope.SIGNS:
            for index, value in enumerate(slope.INPUTS, start=1):
                direction = 1 if sign == "positive" else -1
                if (sign, index) == wrong:
                    direction = -direction
                write_raw(os.path.join(folder, pattern.format(index)), transient(40e-12, 20 * value, direction))

    def compute(self, wrong=None):
        with tempfile.TemporaryDirectory() as folder:
            self.write_runs(folder, wrong)
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8"}):
                return slope.compute()

    def test_both_signs_and_the_slope(self):
        figures = self.compute()
        self.assertAlmostEqual(figures["tau_window_ps"], 40, delta=2)
        order = sorted(zip(slope.INPUTS, slope.LABELS))
        for value, label in order:
            self.assertAlmostEqual(figures[f"delay_positive_{label}_ps"], figures[f"delay_negative_{label}_ps"], delta=0.01)
        delays = [figures[f"delay_positive_{label}_ps"] for _, label in order]
        self.assertEqual(delays, sorted(delays, reverse=True))
        self.assertGreater(figures["tau_slope_ps"], 0)

    def test_a_negative_input_deciding_positive_is_a_note(self):
        figures = self.compute(("negative", 2))
        self.assertIsInstance(figures["delay_negative_10u_ps"], waves.BenchError)
        self.assertIn("the positive output decides", str(figures["delay_negative_10u_ps"]))
        self.assertIn("slope_ratio", figures)

    def test_a_positive_input_deciding_negative_fails_the_slope(self):
        with self.assertRaisesRegex(waves.BenchError, "the positive 1m input has no delay: the negative output decides"):
            self.compute(("positive", 1))
