import contextlib
import io
import os
import shutil
import unittest

import numpy as np

from .support import RunFolder, main_fails, CASES, pulses, timeline, write_raw

import kickback
import waves

VDD = 1.8
VCM = 0.9
HOLDS = [(0.9e-9, 3.71e-9), (5.9e-9, 8.71e-9)]
TRACKS = [(-1e-9, 0.9e-9), (3.71e-9, 5.9e-9), (8.71e-9, 10e-9)]
CLOCK = [(1.1e-9, 3.6e-9), (6.1e-9, 8.6e-9)]


def bump(t, rise):
    """Unit Gaussian kick 300 ps after a rising CLK edge."""
    return np.exp(-(((t - rise - 300e-12) / 100e-12) ** 2))


def held_inputs(kicks, input_volts=1e-3):
    """A held input disturbed by one Gaussian kick per high phase."""
    t = timeline(9e-9)
    difference = np.full_like(t, input_volts)
    for (rise, _), kick in zip(CLOCK, kicks):
        difference += kick * bump(t, rise)
    return {
        "time": t,
        "v(clk)": pulses(t, CLOCK, VDD),
        "v(track)": pulses(t, TRACKS, 1.0, edge=10e-12),
        "v(inp)": VCM + difference / 2,
        "v(inn)": VCM - difference / 2,
    }


def peak(w):
    return kickback.kickback(w, VDD, "test")


class Holds(unittest.TestCase):
    def test_switch_opens_at_each_hold(self):
        w = held_inputs([0.0, 0.0])
        opened = kickback.openings(w["time"], w["v(track)"])
        self.assertEqual(len(opened), 2)
        for (time, _), (start, _) in zip(opened, HOLDS):
            self.assertAlmostEqual(time, start + 5e-12, delta=1e-13)

    def test_peak_of_one_kick(self):
        self.assertAlmostEqual(peak(held_inputs([1.5e-3, 0.0])), 1.5e-3, delta=1e-6)

    def test_worst_hold_in_both_orders(self):
        self.assertAlmostEqual(peak(held_inputs([-1.5e-3, 0.8e-3])), 1.5e-3, delta=1e-6)
        self.assertAlmostEqual(peak(held_inputs([0.8e-3, -1.5e-3])), 1.5e-3, delta=1e-6)

    def test_deviation_is_from_the_value_at_opening(self):
        w = held_inputs([0.0, 0.0])

        # a source step while the switch is closed is tracked, not kickback
        w["v(inp)"] = w["v(inp)"] + 3e-3 * (w["time"] > 4.5e-9)
        self.assertAlmostEqual(peak(w), 0.0, delta=1e-9)

    def test_clock_that_never_rises(self):
        w = held_inputs([0.0, 0.0])
        w["v(clk)"] = np.zeros_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "CLK .* never crosses"):
            peak(w)

    def test_high_phase_cut_off_by_the_run(self):
        w = held_inputs([0.0, 0.0])
        w["v(clk)"] = pulses(w["time"], [CLOCK[0], (CLOCK[1][0], 10e-9)], VDD)
        with self.assertRaisesRegex(waves.BenchError, "never crosses .* downwards"):
            peak(w)

    def test_switch_that_closes_during_the_high_phase(self):
        w = held_inputs([0.0, 0.0])
        w["v(track)"] = pulses(w["time"], [(-1e-9, 0.9e-9), (2.0e-9, 5.9e-9), (8.71e-9, 10e-9)], 1.0, edge=10e-12)
        with self.assertRaisesRegex(waves.BenchError, "close before the high phase ends"):
            peak(w)

    def test_switch_that_never_opens(self):
        w = held_inputs([0.0, 0.0])
        w["v(track)"] = np.ones_like(w["time"])
        with self.assertRaisesRegex(waves.BenchError, "never open"):
            peak(w)


class Compute(RunFolder):
    vdd = VDD

    def write_run(self, positive_kick, negative_kick, netlist="both_orders"):
        write_raw(os.path.join(self.folder, "kickback_pos.raw"), held_inputs([positive_kick, 0.0], 1e-3))
        write_raw(os.path.join(self.folder, "kickback_neg.raw"), held_inputs([0.0, negative_kick], -1e-3))
        shutil.copy(os.path.join(CASES, f"coupling_{netlist}.spice"), os.path.join(self.folder, "cells.spice"))

    def printed(self):
        stdout = io.StringIO()
        with contextlib.redirect_stdout(stdout):
            waves.main(kickback.compute)
        return stdout.getvalue().splitlines()

    def write_inputs(self, name, sign, inp_kick, inn_kick):
        w = held_inputs([0.0, 0.0], sign)
        first = bump(w["time"], CLOCK[0][0])
        w["v(inp)"] = w["v(inp)"] + inp_kick * first
        w["v(inn)"] = w["v(inn)"] + inn_kick * first
        write_raw(os.path.join(self.folder, name), w)

    def test_worst_input_in_both_orders(self):
        self.write_run(0.0, 0.0)
        for inp_kick, inn_kick in ((5e-3, -2e-3), (-2e-3, 5e-3)):
            self.write_inputs("kickback_pos.raw", 1e-3, inp_kick, inn_kick)
            self.write_inputs("kickback_neg.raw", -1e-3, 0.0, 0.0)
            self.assertAlmostEqual(kickback.compute()["kickback_mv"], 5.0, delta=1e-3)
        for positive, negative in ((1e-3, 4e-3), (4e-3, 1e-3)):
            self.write_inputs("kickback_pos.raw", 1e-3, positive, 0.0)
            self.write_inputs("kickback_neg.raw", -1e-3, 0.0, negative)
            self.assertAlmostEqual(kickback.compute()["kickback_mv"], 4.0, delta=1e-3)

    def test_worst_differential_sign_in_both_orders(self):
        self.write_run(1.2e-3, -0.4e-3)
        self.assertAlmostEqual(kickback.compute()["differential_at_1mv_mv"], 1.2, delta=1e-3)
        self.write_run(0.4e-3, -1.2e-3)
        self.assertAlmostEqual(kickback.compute()["differential_at_1mv_mv"], 1.2, delta=1e-3)

    def test_each_differential_sign_in_both_orders(self):
        self.write_run(1.2e-3, -0.4e-3)
        figures = kickback.compute()
        self.assertAlmostEqual(figures["differential_at_1mv_positive_mv"], 1.2, delta=1e-3)
        self.assertAlmostEqual(figures["differential_at_1mv_negative_mv"], 0.4, delta=1e-3)
        self.write_run(0.4e-3, -1.2e-3)
        figures = kickback.compute()
        self.assertAlmostEqual(figures["differential_at_1mv_positive_mv"], 0.4, delta=1e-3)
        self.assertAlmostEqual(figures["differential_at_1mv_negative_mv"], 1.2, delta=1e-3)

    def test_coupling_of_an_extracted_netlist(self):
        self.write_run(1.2e-3, -0.4e-3)
        figures = kickback.compute()
        self.assertAlmostEqual(figures["coupling_pre_p_inn_af"], 400.0, delta=1e-9)
        self.assertAlmostEqual(figures["coupling_pre_p_inp_af"], 40.0, delta=1e-9)
        self.assertEqual(figures["coupling_outp_inp_af"], 0.0)
        self.assertEqual(len([name for name in figures if name.startswith("coupling_")]), 12)
        lines = self.printed()
        self.assertIn("coupling_pre_n_inp_af = 270", lines)
        self.assertFalse([line for line in lines if "=" not in line])

    def test_schematic_netlist_prints_kickback_alone(self):
        self.write_run(1.2e-3, -0.4e-3, "no_capacitor")
        lines = self.printed()
        names = [line.split(" = ")[0] for line in lines if " = " in line]
        self.assertEqual(names, ["kickback_mv", "differential_at_1mv_mv", "differential_at_1mv_positive_mv", "differential_at_1mv_negative_mv"])
        plain = [line for line in lines if " = " not in line]
        self.assertEqual(len(plain), 1)
        self.assertIn("coupling to the inputs is not printed", plain[0])
        self.assertIn("no wiring capacitance", plain[0])

    def test_missing_netlist(self):
        self.write_run(1.2e-3, -0.4e-3)
        os.remove(os.path.join(self.folder, "cells.spice"))
        main_fails(self, kickback.compute, "cells.spice is missing")

    def test_garbled_netlist(self):
        self.write_run(1.2e-3, -0.4e-3, "garbled_value")
        main_fails(self, kickback.compute, "is not a number")

    def test_netlist_without_the_comparator(self):
        self.write_run(1.2e-3, -0.4e-3, "no_comparator")
        main_fails(self, kickback.compute, "no subcircuit comparator")

    def test_single_input_kick(self):
        self.write_run(1.2e-3, -0.4e-3)
        self.assertAlmostEqual(kickback.compute()["kickback_mv"], 0.6, delta=1e-3)

        # a common-mode kick moves each input and leaves the difference alone
        self.write_inputs("kickback_pos.raw", 1e-3, 3e-3, 3e-3)
        self.write_inputs("kickback_neg.raw", -1e-3, 3e-3, 3e-3)
        figures = kickback.compute()
        self.assertAlmostEqual(figures["kickback_mv"], 3.0, delta=1e-3)
        self.assertAlmostEqual(figures["differential_at_1mv_mv"], 0.0, delta=1e-6)

    def test_garbled_raw_file(self):
        self.write_run(1.2e-3, -0.4e-3)
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "kickback_neg.raw"))
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            kickback.compute()

    def test_missing_raw_file(self):
        self.write_run(1.2e-3, -0.4e-3)
        os.remove(os.path.join(self.folder, "kickback_pos.raw"))
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            kickback.compute()

    def test_missing_trace(self):
        w = held_inputs([0.0, 0.0])
        del w["v(track)"]
        write_raw(os.path.join(self.folder, "kickback_pos.raw"), w)
        with self.assertRaisesRegex(waves.BenchError, "no trace v\\(track\\)"):
            kickback.compute()

    def test_main_exits_without_figures(self):
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "kickback_pos.raw"))
        main_fails(self, kickback.compute, "cannot be read")


if __name__ == "__main__":
    unittest.main()
