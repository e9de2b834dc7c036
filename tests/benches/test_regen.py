import os
import shutil
import unittest

import numpy as np

from .support import RunFolder, main_fails, CASES, pulses, timeline, write_raw

import regen
import waves

VDD = 1.8
START = 1.025e-9
CLOCK = [(1.0e-9, 2.5e-9)]


def latch(t, tau, initial, sign=1, limit=VDD):
    """X and Y of one evaluation: a common-mode fall with an exponential split that stops at `limit`."""
    after = np.clip(t - START, 0.0, None)
    common = VDD - 0.7 * np.clip(after / 300e-12, 0.0, 1.0)
    split = np.minimum(initial * np.exp(after / tau), limit)
    split[t < START] = 0.0
    x = np.clip(common - sign * split / 2, 0.0, VDD)
    y = np.clip(common + sign * split / 2, 0.0, VDD)
    return x, y


def outputs(x, y):
    return np.where(x < VDD / 2, VDD, 0.0), np.where(y < VDD / 2, VDD, 0.0)


def transient(tau, initial, sign=1, limit=VDD):
    t = timeline(3e-9)
    x, y = latch(t, tau, initial, sign, limit)
    outp, outn = outputs(x, y)
    return {"time": t, "v(clk)": pulses(t, CLOCK, VDD), "v(xdut.x)": x, "v(xdut.y)": y, "v(outp)": outp, "v(outn)": outn}


def write_run(folder, tau_positive, tau_negative, gain=6.0, small_tau=40e-12):
    write_raw(
        os.path.join(folder, "regen_op_pos.raw"),
        {"v(xdut.pre_p)": [1.3 + gain * 0.5e-3], "v(xdut.pre_n)": [1.3 - gain * 0.5e-3], "vtp": [0.45]},
        plot="Operating Point",
    )
    write_raw(
        os.path.join(folder, "regen_op_neg.raw"),
        {"v(xdut.pre_p)": [1.3 - gain * 0.5e-3], "v(xdut.pre_n)": [1.3 + gain * 0.5e-3]},
        plot="Operating Point",
    )
    write_raw(os.path.join(folder, "regen_pos.raw"), transient(tau_positive, 1e-3, 1))
    write_raw(os.path.join(folder, "regen_neg.raw"), transient(tau_negative, 1e-3, -1))
    write_raw(os.path.join(folder, "regen_small.raw"), transient(small_tau, 10e-6, 1))


class Evaluate(unittest.TestCase):
    def run_evaluation(self, waves_of_run, sign="positive"):
        w = waves_of_run
        good, bad = (w["v(outp)"], w["v(outn)"]) if sign == "positive" else (w["v(outn)"], w["v(outp)"])
        return regen.evaluate(w["time"], w["v(clk)"], w["v(xdut.x)"], w["v(xdut.y)"], good, bad, VDD, sign)

    def test_exponential_split_gives_its_time_constant(self):
        result = self.run_evaluation(transient(40e-12, 1e-3))
        self.assertAlmostEqual(result["start"], START, delta=1e-13)
        self.assertAlmostEqual(result["tau"], 40e-12, delta=0.4e-12)
        self.assertAlmostEqual(result["fit"], 40e-12, delta=0.4e-12)

        # X reaches VDD/2 once the split is 2 x (VDD/2 - common)
        t = timeline(3e-9)
        x, _ = latch(t, 40e-12, 1e-3)
        expected = t[np.argmax(x < VDD / 2)] - START
        self.assertAlmostEqual(result["delay"], expected, delta=1e-12)

    def test_split_that_never_reaches_far_level(self):
        with self.assertRaisesRegex(waves.BenchError, "never reaches 0.2"):
            self.run_evaluation(transient(40e-12, 1e-3, limit=0.15))

    def test_split_that_never_starts(self):
        with self.assertRaisesRegex(waves.BenchError, "never reaches 0.02"):
            self.run_evaluation(transient(40e-12, 1e-3, limit=0.01))

    def test_outputs_never_decided(self):
        w = transient(40e-12, 1e-3)
        w["v(outp)"] = np.zeros_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "not decided"):
            self.run_evaluation(w)

    def test_both_outputs_high(self):
        w = transient(40e-12, 1e-3)
        w["v(outn)"] = w["v(outp)"].copy()
        with self.assertRaisesRegex(waves.BenchError, "not decided"):
            self.run_evaluation(w)

    def test_wrong_decision(self):
        with self.assertRaisesRegex(waves.BenchError, "not decided"):
            self.run_evaluation(transient(40e-12, 1e-3, sign=-1), sign="positive")

    def test_clock_that_never_rises(self):
        w = transient(40e-12, 1e-3)
        w["v(clk)"] = np.zeros_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "CLK never crosses"):
            self.run_evaluation(w)


class PreTime(unittest.TestCase):
    def test_both_nodes_one_threshold_down(self):
        t = timeline(3e-9)
        x, y = latch(t, 40e-12, 10e-6)
        pre = regen.pre_time(t, x, y, START, VDD, 0.45)

        # the common mode falls 0.7 V in 300 ps, and the split is still negligible
        self.assertAlmostEqual(pre, 0.45 / 0.7 * 300e-12, delta=1e-12)

    def test_nodes_that_stay_high(self):
        t = timeline(3e-9)
        high = np.full_like(t, VDD)
        with self.assertRaisesRegex(waves.BenchError, "never reaches"):
            regen.pre_time(t, high, high, START, VDD, 0.45)


class Compute(RunFolder):
    vdd = VDD

    def test_worst_sign_in_both_orders(self):
        write_run(self.folder, 40e-12, 50e-12)
        slow_negative = regen.compute()
        write_run(self.folder, 50e-12, 40e-12)
        slow_positive = regen.compute()
        for figures in (slow_negative, slow_positive):
            self.assertAlmostEqual(figures["tau_reg_ps"], 50.0, delta=0.5)
            self.assertAlmostEqual(figures["tau_fit_ps"], 50.0, delta=0.5)
        self.assertAlmostEqual(slow_negative["delay_ps"], slow_positive["delay_ps"], delta=0.01)

        write_run(self.folder, 40e-12, 40e-12)
        self.assertLess(regen.compute()["delay_ps"], slow_positive["delay_ps"] - 10)

    def test_gains(self):
        write_run(self.folder, 40e-12, 40e-12, gain=6.0, small_tau=40e-12)
        figures = regen.compute()
        self.assertAlmostEqual(figures["a1"], 6.0, places=6)

        # the split starts at 10 uV and grows as exp(t / tau) from the CLK edge
        pre = figures["t_pre_ps"] * 1e-12
        self.assertAlmostEqual(figures["a_tot"], np.exp(pre / 40e-12), delta=0.02 * figures["a_tot"])

    def test_garbled_raw_file(self):
        write_run(self.folder, 40e-12, 40e-12)
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "regen_neg.raw"))
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            regen.compute()

    def test_missing_raw_file(self):
        write_run(self.folder, 40e-12, 40e-12)
        os.remove(os.path.join(self.folder, "regen_small.raw"))
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            regen.compute()

    def test_missing_trace(self):
        write_run(self.folder, 40e-12, 40e-12)
        write_raw(os.path.join(self.folder, "regen_op_neg.raw"), {"v(xdut.pre_p)": [1.3]}, plot="Operating Point")
        with self.assertRaisesRegex(waves.BenchError, "no trace"):
            regen.compute()

    def test_main_exits_without_figures(self):
        main_fails(self, regen.compute, "missing")


if __name__ == "__main__":
    unittest.main()
