import os
import shutil
import unittest
from unittest import mock

from .support import RunFolder, main_fails, CASES, write_raw

import load
import waves

# tt: 2000 Ohm/sq, heads at 1.0, no poly bias
TT = {"v(probe_rs)": 2000.0, "v(probe_head)": 1.0, "v(probe_polycd)": 0.0}
LENGTH = 7.85
SENSE = 1e-6


def hand(temp):
    """The kit's res_xhigh_po of 1.41 x 7.85 um at tt, written out term by term."""
    rise = temp - 25.0
    body = 2000.0 * (7.85 - 0.0592) / (1.41 - 0.056)
    head = 188.2 / (1.41 - 0.056 + 1.41)
    return body * (1 + (-1.47e-3 - 5e-7 * 2000.0) * rise + 2.7e-6 * rise**2) + 2 * head * (1 - 4.3e-4 * rise - 1.3e-5 * rise**2)


def write_run(folder, single, double, length=LENGTH, corner=TT):
    traces = {"v(top)": [single * SENSE], "v(top_double)": [double * SENSE], "v(probe_length)": [length], "v(probe_sense)": [SENSE]}
    traces.update({name: [value] for name, value in corner.items()})
    write_raw(os.path.join(folder, "load.raw"), {"v(vdd)": [1.8]} | traces, plot="Operating Point")


class Formula(unittest.TestCase):
    def test_against_the_hand_calculation(self):
        # at 25 C: 2000 x 7.7908 / 1.354 + 2 x 188.2 / 2.764 = 11507.8 + 136.2 Ohm
        self.assertAlmostEqual(load.kit_resistance(LENGTH, 1.41, 2000.0, 1.0, 0.0, 25.0), 11644.0, delta=1.0)
        for temp in (-40.0, 27.0, 125.0):
            self.assertAlmostEqual(load.kit_resistance(LENGTH, 1.41, 2000.0, 1.0, 0.0, temp), hand(temp), delta=0.01)

    def test_dropped_or_doubled_dependence_leaves_the_band(self):
        nominal = hand(25.0)
        for temp in (-40.0, 125.0):
            formula = load.kit_resistance(LENGTH, 1.41, 2000.0, 1.0, 0.0, temp)
            doubled = nominal + 2 * (formula - nominal)
            for wrong in (nominal, doubled):
                ratio = wrong / formula
                self.assertTrue(ratio < 0.98 or ratio > 1.02, (temp, ratio))

    def test_high_sheet_resistance_steepens_the_body(self):
        low = load.kit_resistance(LENGTH, 1.41, 1700.0, 0.875, 0.0, 125.0) / load.kit_resistance(LENGTH, 1.41, 1700.0, 0.875, 0.0, 25.0)
        high = load.kit_resistance(LENGTH, 1.41, 2300.0, 1.125, 0.0, 125.0) / load.kit_resistance(LENGTH, 1.41, 2300.0, 1.125, 0.0, 25.0)
        self.assertLess(high, low)


class Compute(RunFolder):
    def setUp(self):
        super().setUp()
        self.temperature = mock.patch.dict(os.environ, {"SIGNOFF_TEMP": "125"})
        self.temperature.start()
        self.design = os.path.join(self.folder, "design.toml")
        with open(self.design, "w") as design:
            design.write(f'[preamp]\nload = {{ model = "res_xhigh_po_1p41", l = {LENGTH} }}\n')

    def tearDown(self):
        self.temperature.stop()
        super().tearDown()

    def test_resistance_without_temperature_dependence(self):
        single = hand(25.0)
        write_run(self.folder, single, 2 * single - 136.2)
        figures = load.compute(self.design)
        self.assertAlmostEqual(figures["formula_kohm"], hand(125.0) / 1e3, delta=1e-5)
        self.assertAlmostEqual(figures["resistance_ratio"], single / hand(125.0), delta=1e-6)
        self.assertGreater(figures["resistance_ratio"], 1.02)

    def test_scaled_length_gives_the_formula(self):
        per_um, heads = 1478.0, 136.2
        write_run(self.folder, heads + per_um * LENGTH, heads + per_um * 2 * LENGTH)
        scaled = load.compute(self.design)["scaled_length_um"]
        self.assertAlmostEqual(heads + per_um * scaled, hand(125.0), delta=0.01)

    def test_bench_and_design_of_different_lengths(self):
        write_run(self.folder, 11644.0, 23150.0, length=7.9)
        with self.assertRaisesRegex(waves.BenchError, "the design a res_xhigh_po_1p41 of 7.85 um"):
            load.compute(self.design)

    def test_missing_temperature(self):
        write_run(self.folder, 11644.0, 23150.0)
        with mock.patch.dict(os.environ, {}, clear=False):
            del os.environ["SIGNOFF_TEMP"]
            with self.assertRaisesRegex(waves.BenchError, "SIGNOFF_TEMP"):
                load.compute(self.design)

    def test_garbled_design_file(self):
        write_run(self.folder, 11644.0, 23150.0)
        with self.assertRaisesRegex(waves.BenchError, "preamp load cannot be read"):
            load.compute(os.path.join(CASES, "garbled_design.toml"))

    def test_garbled_raw_file(self):
        # the garbled file is a cut transient, so it lacks the operating point's traces
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "load.raw"))
        with self.assertRaisesRegex(waves.BenchError, "no trace v\\(top\\)"):
            load.compute(self.design)

    def test_main_exits_without_figures(self):
        main_fails(self, lambda: load.compute(self.design), "missing")


if __name__ == "__main__":
    unittest.main()
