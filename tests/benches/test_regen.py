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
THRESHOLDS = {"pfet_01v8": 0.45, "pfet_01v8_lvt": 0.35}


def latch(t, tau, initial, sign=1, limit=VDD, drop=0.7, supply=VDD):
    """X and Y of one evaluation: a common-mode fall of `drop` over 300 ps with an exponential
    split that stops at `limit`. A positive `sign` lowers X, so that OUTP wins."""
    after = np.clip(t - START, 0.0, None)
    common = supply - drop * np.clip(after / 300e-12, 0.0, 1.0)
    split = np.minimum(initial * np.exp(after / tau), limit)
    split[t < START] = 0.0
    x = np.clip(common - sign * split / 2, 0.0, supply)
    y = np.clip(common + sign * split / 2, 0.0, supply)
    return x, y


def outputs(x, y, supply=VDD):
    return np.where(x < supply / 2, supply, 0.0), np.where(y < supply / 2, supply, 0.0)


def transient(tau, initial, sign=1, limit=VDD, drop=0.7, supply=VDD):
    t = timeline(3e-9)
    x, y = latch(t, tau, initial, sign, limit, drop, supply)
    outp, outn = outputs(x, y, supply)
    return {"time": t, "v(clk)": pulses(t, CLOCK, supply), "v(xdut.x)": x, "v(xdut.y)": y, "v(outp)": outp, "v(outn)": outn}


def write_operating_points(folder, gain=6.0, thresholds=THRESHOLDS):
    positive = {"v(xdut.pre_p)": [1.3 + gain * 0.5e-3], "v(xdut.pre_n)": [1.3 - gain * 0.5e-3]}
    positive.update({f"vtp_{model}": [value] for model, value in thresholds.items()})
    write_raw(os.path.join(folder, "regen_op_pos.raw"), positive, plot="Operating Point")
    write_raw(
        os.path.join(folder, "regen_op_neg.raw"),
        {"v(xdut.pre_p)": [1.3 - gain * 0.5e-3], "v(xdut.pre_n)": [1.3 + gain * 0.5e-3]},
        plot="Operating Point",
    )


def write_small(folder, tau_positive=40e-12, tau_negative=40e-12, offset=0.0, **shape):
    """The two 10 uV runs; a cell offset adds to both inputs, so that each run grows from
    its own input plus the offset, and decides by the sign of that sum."""
    for name, tau, step in (("regen_small_pos.raw", tau_positive, 10e-6), ("regen_small_neg.raw", tau_negative, -10e-6)):
        effective = step + offset
        write_raw(os.path.join(folder, name), transient(tau, abs(effective), 1 if effective > 0 else -1, **shape))


def write_run(folder, tau_positive, tau_negative, gain=6.0, small_tau=40e-12):
    write_operating_points(folder, gain)
    write_raw(os.path.join(folder, "regen_pos.raw"), transient(tau_positive, 1e-3, 1))
    write_raw(os.path.join(folder, "regen_neg.raw"), transient(tau_negative, 1e-3, -1))
    write_small(folder, small_tau, small_tau)


def write_design(folder, model):
    path = os.path.join(folder, "design.toml")
    with open(path, "w") as design:
        design.write(f'[latch]\npmos_pair = {{ model = "{model}", w = 0.84, l = 0.35, fingers = 4 }}\n')
    return path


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

    def test_decision_just_after_the_phase(self):
        # a split that reaches 200 mV only once CLK has fallen is no decision within the phase
        with self.assertRaisesRegex(waves.BenchError, "only after CLK falls"):
            self.run_evaluation(transient(110e-12, 1e-7))

    def test_clock_that_never_rises(self):
        w = transient(40e-12, 1e-3)
        w["v(clk)"] = np.zeros_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "CLK never crosses"):
            self.run_evaluation(w)


class Regenerate(unittest.TestCase):
    def regenerate(self, w):
        return regen.regenerate(w["time"], w["v(clk)"], w["v(xdut.x)"], w["v(xdut.y)"], w["v(outp)"], w["v(outn)"], VDD, "10 uV input")

    def test_time_constant_and_sign_of_either_decision(self):
        for sign in (1, -1):
            result = self.regenerate(transient(40e-12, 10e-6, sign))
            self.assertAlmostEqual(result["tau"], 40e-12, delta=0.4e-12)
            self.assertEqual(result["sign"], sign)

    def test_small_input_that_never_resolves(self):
        # X - Y stalls at 50 mV: neither the window nor a decision is reached
        with self.assertRaisesRegex(waves.BenchError, "not resolved within the phase"):
            self.regenerate(transient(40e-12, 10e-6, limit=0.05))

    def test_split_that_grows_but_outputs_that_never_decide(self):
        w = transient(40e-12, 10e-6)
        w["v(outp)"] = np.zeros_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "not resolved within the phase"):
            self.regenerate(w)

    def test_small_input_resolved_only_after_the_phase(self):
        with self.assertRaisesRegex(waves.BenchError, "not resolved within the phase"):
            self.regenerate(transient(200e-12, 10e-6))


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

    def test_worst_small_input_in_both_orders(self):
        write_run(self.folder, 40e-12, 40e-12)
        write_small(self.folder, 40e-12, 50e-12)
        slow_negative = regen.compute()
        write_small(self.folder, 50e-12, 40e-12)
        slow_positive = regen.compute()
        for figures in (slow_negative, slow_positive):
            self.assertAlmostEqual(figures["tau_reg_ps"], 50.0, delta=0.5)
            self.assertAlmostEqual(figures["tau_fit_ps"], 50.0, delta=0.5)
            self.assertAlmostEqual(figures["tau_1mv_ps"], 40.0, delta=0.4)

    def test_tau_reg_comes_from_the_small_input(self):
        write_run(self.folder, 30e-12, 30e-12, small_tau=45e-12)
        figures = regen.compute()
        self.assertAlmostEqual(figures["tau_reg_ps"], 45.0, delta=0.5)
        self.assertAlmostEqual(figures["tau_1mv_ps"], 30.0, delta=0.3)

    def test_worst_delay_in_both_orders(self):
        write_run(self.folder, 40e-12, 50e-12)
        slow_negative = regen.compute()
        write_run(self.folder, 50e-12, 40e-12)
        slow_positive = regen.compute()
        self.assertAlmostEqual(slow_negative["delay_ps"], slow_positive["delay_ps"], delta=0.01)
        write_run(self.folder, 40e-12, 40e-12)
        self.assertLess(regen.compute()["delay_ps"], slow_positive["delay_ps"] - 10)

    def test_small_input_that_never_resolves_leaves_tau_reg_without_value(self):
        write_run(self.folder, 40e-12, 40e-12)
        write_small(self.folder, limit=0.05)
        figures = regen.compute()
        for name in ("tau_reg_ps", "tau_fit_ps", "a_tot"):
            self.assertIsInstance(figures[name], waves.BenchError, name)
            self.assertIn("positive 10 uV input is not resolved within the phase", str(figures[name]))
        self.assertIsInstance(figures["delay_ps"], float)

        # sign-off sees no tau_reg_ps line, so its row fails, while the delay is still judged
        printed = printed_by(figures)
        self.assertNotIn("tau_reg_ps =", printed)
        self.assertIn("note: tau_reg_ps has no value: the positive 10 uV input is not resolved", printed)
        self.assertIn("delay_ps = ", printed)

    def test_one_mv_input_that_is_never_decided_leaves_the_delay_without_value(self):
        write_run(self.folder, 40e-12, 40e-12)
        w = transient(40e-12, 1e-3, -1)
        w["v(outn)"] = np.zeros_like(w["time"])
        write_raw(os.path.join(self.folder, "regen_neg.raw"), w)
        figures = regen.compute()
        self.assertIsInstance(figures["delay_ps"], waves.BenchError)
        self.assertAlmostEqual(figures["tau_reg_ps"], 40.0, delta=0.4)

    def test_gains(self):
        write_run(self.folder, 40e-12, 40e-12, gain=6.0, small_tau=40e-12)
        figures = regen.compute()
        self.assertAlmostEqual(figures["a1"], 6.0, places=6)

        # the split starts at the input and grows as exp(t / tau) from the CLK edge
        pre = figures["t_pre_ps"] * 1e-12
        self.assertAlmostEqual(figures["a_tot"], np.exp(pre / 40e-12), delta=0.02 * figures["a_tot"])

    def test_total_gain_with_an_offset_within_and_beyond_the_input(self):
        write_run(self.folder, 40e-12, 40e-12)
        for offset in (3e-6, 15e-6, -15e-6):
            write_small(self.folder, offset=offset)
            figures = regen.compute()
            pre = figures["t_pre_ps"] * 1e-12
            self.assertAlmostEqual(figures["a_tot"], np.exp(pre / 40e-12), delta=0.02 * figures["a_tot"], msg=offset)

    def test_threshold_of_the_latch_pmos_model(self):
        write_run(self.folder, 40e-12, 40e-12)
        for model, threshold in THRESHOLDS.items():
            figures = regen.compute(write_design(self.folder, model))
            self.assertAlmostEqual(figures["t_pre_ps"], threshold / 0.7 * 300, delta=1.0, msg=model)

    def test_threshold_of_a_model_the_bench_did_not_probe(self):
        write_run(self.folder, 40e-12, 40e-12)
        write_operating_points(self.folder, thresholds={"pfet_01v8": 0.45})
        with self.assertRaisesRegex(waves.BenchError, "no trace vtp_pfet_01v8_lvt"):
            regen.compute(write_design(self.folder, "pfet_01v8_lvt"))

    def test_balance_above_the_regular_threshold(self):
        # ss, 1.62 V, -40 C with a low-threshold latch: X and Y fall 0.86 V to 0.76 V, which is
        # short of VDD less the regular pmos threshold (0.87 V) but past the low-threshold one
        write_run(self.folder, 40e-12, 40e-12)
        shape = {"drop": 0.86, "supply": 1.62}
        write_small(self.folder, **shape)
        for name in ("regen_pos.raw", "regen_neg.raw"):
            sign = 1 if name == "regen_pos.raw" else -1
            write_raw(os.path.join(self.folder, name), transient(40e-12, 1e-3, sign, **shape))
        write_operating_points(self.folder, thresholds={"pfet_01v8": 0.87, "pfet_01v8_lvt": 0.55})
        with mock_supply(1.62):
            figures = regen.compute(write_design(self.folder, "pfet_01v8_lvt"))
            self.assertAlmostEqual(figures["t_pre_ps"], 0.55 / 0.86 * 300, delta=1.0)
            figures = regen.compute(write_design(self.folder, "pfet_01v8"))
            for name in ("t_pre_ps", "a_tot"):
                self.assertIsInstance(figures[name], waves.BenchError, name)
                self.assertIn("never reaches -0.75", str(figures[name]))

    def test_missing_and_garbled_design_file(self):
        write_run(self.folder, 40e-12, 40e-12)
        with self.assertRaisesRegex(waves.BenchError, "latch pmos model cannot be read"):
            regen.compute(os.path.join(self.folder, "no_such_design.toml"))
        with self.assertRaisesRegex(waves.BenchError, "latch pmos model cannot be read"):
            regen.compute(os.path.join(CASES, "garbled_design.toml"))

    def test_garbled_raw_file(self):
        write_run(self.folder, 40e-12, 40e-12)
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "regen_neg.raw"))
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            regen.compute()

    def test_missing_raw_file(self):
        write_run(self.folder, 40e-12, 40e-12)
        os.remove(os.path.join(self.folder, "regen_small_neg.raw"))
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            regen.compute()

    def test_missing_trace(self):
        write_run(self.folder, 40e-12, 40e-12)
        write_raw(os.path.join(self.folder, "regen_op_neg.raw"), {"v(xdut.pre_p)": [1.3]}, plot="Operating Point")
        with self.assertRaisesRegex(waves.BenchError, "no trace"):
            regen.compute()

    def test_main_exits_without_figures(self):
        main_fails(self, regen.compute, "missing")


def printed_by(figures):
    import contextlib
    import io

    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
        waves.report(figures)
    return out.getvalue()


def mock_supply(volts):
    from unittest import mock

    return mock.patch.dict(os.environ, {"SIGNOFF_VDD": str(volts)})


if __name__ == "__main__":
    unittest.main()
