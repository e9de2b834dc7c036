import math
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from .support import CASES, pulses, timeline, write_raw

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

    def test_delay_of_either_output(self):
        w = run(300e-12)
        delay = slope.decision_delay(w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], VDD)
        self.assertAlmostEqual(delay, 300e-12, delta=2e-12)
        delay = slope.decision_delay(w["time"], w["v(clk)"], w["v(outn)"], w["v(outp)"], VDD)
        self.assertAlmostEqual(delay, 300e-12, delta=2e-12)

    def test_undecided_run_fails(self):
        w = run(300e-12)
        quiet = np.zeros_like(w["time"])
        with self.assertRaises(waves.BenchError):
            slope.decision_delay(w["time"], w["v(clk)"], quiet, quiet, VDD)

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
