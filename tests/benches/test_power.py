import os
import shutil
import unittest

import numpy as np

from .support import RunFolder, main_fails, CASES, pulses, timeline, write_raw

import power
import waves

VDD = 1.8
PERIOD = 5e-9
CLOCK = [(1.0e-9 + cycle * PERIOD, 3.5e-9 + cycle * PERIOD) for cycle in range(8)]


def packets(t, times, charge, width=20e-12):
    """Triangular current pulses of `charge` each, starting at each of `times`."""
    current = np.zeros_like(t)
    for start in times:
        phase = (t - start) / width
        current += np.clip(1 - np.abs(phase - 1), 0.0, None) * charge / width
    return current


def bench(static=70e-6, supply_charge=50e-15, pin_charge=60e-15, leak=0.0):
    """A cell that draws `static` and one packet of `supply_charge` at each rising CLK edge, and
    takes `pin_charge` into CLK on each rising edge and gives it back on each falling one. From
    1 ns after each rising edge to the falling one it leaks `leak` more."""
    t = timeline(CLOCK[-1][1] + 1e-9, step=2e-12)
    rises = [rise for rise, _ in CLOCK]
    falls = [fall for _, fall in CLOCK]
    held = pulses(t, [(rise + 1e-9, fall) for rise, fall in CLOCK], leak, edge=2e-12)
    return {
        "time": t,
        "v(clk)": pulses(t, CLOCK, VDD),
        "i(vdd)": -(static + held + packets(t, rises, supply_charge)),
        "i(vclock_pin)": packets(t, rises, pin_charge) - packets(t, falls, pin_charge),
    }


def write_run(folder, w, static=70e-6):
    write_raw(os.path.join(folder, "power_op.raw"), {"v(vdd)": [VDD], "i(vdd)": [-static]}, plot="Operating Point")
    write_raw(os.path.join(folder, "power.raw"), w)


class Currents(unittest.TestCase):
    def currents(self, w):
        start, end = power.whole_cycles(w["time"], w["v(clk)"], VDD)
        return power.currents(w["time"], w["i(vdd)"], w["i(vclock_pin)"], start, end)

    def hold(self, w, static):
        start, end = power.whole_cycles(w["time"], w["v(clk)"], VDD)
        return power.hold(w["time"], w["v(clk)"], w["i(vdd)"], static, VDD, start, end)

    def test_hand_count(self):
        # 70 uA + 50 fC x 200 MHz from VDD, and 60 fC x 200 MHz into CLK
        cell, clock = self.currents(bench())
        self.assertAlmostEqual(cell, 80e-6, delta=0.05e-6)
        self.assertAlmostEqual(clock, 12e-6, delta=0.05e-6)

    def test_charge_returned_by_clk_is_not_counted_twice(self):
        w = bench()
        w["i(vclock_pin)"] = np.clip(w["i(vclock_pin)"], 0.0, None)
        self.assertAlmostEqual(self.currents(w)[1], 12e-6, delta=0.05e-6)

    def test_averages_over_whole_cycles_only(self):
        # a spike outside the five averaged periods moves nothing
        w = bench()
        w["i(vdd)"] = w["i(vdd)"] - packets(w["time"], [38e-9], 1e-12)
        self.assertAlmostEqual(self.currents(w)[0], 80e-6, delta=0.05e-6)

    def test_hold_leakage_of_the_decided_latch(self):
        w = bench(leak=4e-6)
        self.assertAlmostEqual(self.hold(w, 70e-6), 4e-6, delta=0.01e-6)
        self.assertAlmostEqual(self.hold(w, 74e-6), 0.0, delta=0.01e-6)

    def test_high_phase_too_short_to_hold(self):
        w = bench()
        w["v(clk)"] = pulses(w["time"], [(rise, rise + 1.6e-9) for rise, _ in CLOCK], VDD)
        with self.assertRaisesRegex(waves.BenchError, "too short to hold a decision"):
            self.hold(w, 70e-6)

    def test_run_too_short_for_five_cycles(self):
        w = bench()
        short = w["time"] < 35e-9
        with self.assertRaisesRegex(waves.BenchError, "CLK in cycle 5 never crosses"):
            self.currents({name: trace[short] for name, trace in w.items()})


class Compute(RunFolder):
    vdd = VDD

    def test_figures(self):
        write_run(self.folder, bench(leak=3e-6))
        figures = power.compute()
        # 1.5 ns of each 2.5 ns phase leaks 3 uA more: 0.9 uA over the period
        self.assertAlmostEqual(figures["current_ua"], 92.9, delta=0.1)
        self.assertAlmostEqual(figures["cell_ua"], 80.9, delta=0.1)
        self.assertAlmostEqual(figures["clock_ua"], 12.0, delta=0.1)
        self.assertAlmostEqual(figures["static_ua"], 70.0, delta=0.01)
        self.assertAlmostEqual(figures["hold_ua"], 3.0, delta=0.01)

    def test_missing_operating_point(self):
        write_raw(os.path.join(self.folder, "power.raw"), bench())
        with self.assertRaisesRegex(waves.BenchError, "power_op.raw is missing"):
            power.compute()

    def test_garbled_raw_file(self):
        write_run(self.folder, bench())
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "power.raw"))
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            power.compute()

    def test_missing_trace(self):
        w = bench()
        del w["i(vclock_pin)"]
        write_run(self.folder, w)
        with self.assertRaisesRegex(waves.BenchError, "no trace i\\(vclock_pin\\)"):
            power.compute()

    def test_main_exits_without_figures(self):
        main_fails(self, power.compute, "missing")


if __name__ == "__main__":
    unittest.main()
