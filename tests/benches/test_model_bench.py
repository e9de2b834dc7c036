import math
import os
import shutil
import subprocess
import tempfile
import unittest
from unittest import mock

from .support import ROOT

import model_bench
import waves

CARDS = """* comparator: behavioural model cards
.model comparator_ss_hot_low comparator tau_reg=5.08904e-11 a_tot=1.0e1 t_pre=1.0e-10 v_on=2.0e0 i_supply=1.0e-4
* ss_hot_low at 1.025 V: delay at 1 mV 383.6 ps
.model comparator_tt comparator tau_reg=2.96291e-11 a_tot=1.5e1 t_pre=6.5e-11 v_on=3.0e0 i_supply=1.1e-4
* tt at 1.025 V: delay at 1 mV 225.1 ps
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def rows(shares, corner="tt"):
    return [{"corner": corner, "sign": "positive", "input": f"p{index}", "volts": 1e-3, "cell_ps": 100.0, "model_ps": 100.0, "share": share}
            for index, share in enumerate(shares)]


class Cards(unittest.TestCase):
    def test_every_corner_with_its_common_mode(self):
        with tempfile.TemporaryDirectory() as folder:
            found = model_bench.cards(write(folder, "cards.spice", CARDS))
        self.assertEqual(list(found), ["ss_hot_low", "tt"])
        self.assertEqual(found["tt"]["model"], "comparator_tt")
        self.assertEqual(found["tt"]["vcm"], 1.025)
        self.assertEqual(found["ss_hot_low"]["parameters"]["tau_reg"], 5.08904e-11)

    def test_missing_garbled_and_placeless_cards_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(waves.BenchError, "is missing"):
                model_bench.cards(os.path.join(folder, "none.spice"))
            with self.assertRaisesRegex(waves.BenchError, "neither a model card"):
                model_bench.cards(write(folder, "garbled.spice", CARDS + ".param x=1\n"))
            with self.assertRaisesRegex(waves.BenchError, "no common mode for tt"):
                model_bench.cards(write(folder, "place.spice", CARDS.replace("* tt at 1.025 V", "* tt near 1.025 V")))
            with self.assertRaisesRegex(waves.BenchError, "no model card"):
                model_bench.cards(write(folder, "empty.spice", "* nothing\n"))


class Figures(unittest.TestCase):
    def log(self, skip=None, note=None):
        lines = ["tau_window_ps = 29.5"]
        for sign in model_bench.SIGNS:
            for label in model_bench.LABELS:
                if (sign, label) == skip:
                    continue
                if (sign, label) == note:
                    lines.append(f"note: delay_{sign}_{label}_ps has no value: the positive output decides first, 180.0 ps after CLK")
                else:
                    lines.append(f"delay_{sign}_{label}_ps = 200")
        return "\n".join(lines) + "\n"

    def test_a_note_is_a_point_without_a_decision(self):
        with tempfile.TemporaryDirectory() as folder:
            found = model_bench.figures(write(folder, "post.log", self.log(note=("negative", "10u"))))
        self.assertIsNone(found[("negative", "10u")])
        self.assertEqual(found[("positive", "10u")], 200)
        self.assertEqual(len(found), 14)

    def test_a_point_without_figure_or_note_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(waves.BenchError, "no delay for the negative 3m16 input"):
                model_bench.figures(write(folder, "post.log", self.log(skip=("negative", "3m16"))))
            with self.assertRaisesRegex(waves.BenchError, "is missing"):
                model_bench.figures(os.path.join(folder, "none.log"))


class Judging(unittest.TestCase):
    def test_just_past_the_limit_in_either_direction(self):
        found = model_bench.misses(rows([0.0999, -0.0999, 0.1001, -0.1001]), set())
        self.assertEqual([row["share"] for row in found], [0.1001, -0.1001])

    def test_a_listed_corner_and_a_point_without_decision(self):
        self.assertEqual(model_bench.misses(rows([0.2, None]), {"views:model_delay:tt"}), [])
        self.assertEqual(len(model_bench.misses(rows([0.2, None]), {"views:model_delay:ss_hot_low"})), 2)

    def test_compare_takes_the_share_of_the_cell(self):
        cell = {(sign, label): 200.0 for sign in model_bench.SIGNS for label in model_bench.LABELS}
        model = dict(cell)
        model[("positive", "1m")] = 230.0
        cell[("negative", "10u")] = None
        found = {(row["sign"], row["input"]): row["share"] for row in model_bench.compare("tt", cell, model)}
        self.assertAlmostEqual(found[("positive", "1m")], 0.15)
        self.assertIsNone(found[("negative", "10u")])

    def test_the_slowest_corner_in_either_order(self):
        header = "row,where,value,unit,netlist\n"
        for first, second in (("tt vcm=0.9,224", "ss_hot_low vcm=1.025,383.6"), ("ss_hot_low vcm=1.025,383.6", "tt vcm=0.9,224")):
            with tempfile.TemporaryDirectory() as folder:
                os.makedirs(os.path.join(folder, "spec"))
                write(folder, "spec/values.csv", header + f"delay_1mv,{first},ps,layout\ndelay_1mv,{second},ps,layout\ntau_reg,fs vcm=0.9,99,ps,layout\n")
                self.assertEqual(model_bench.slowest(folder), "ss_hot_low")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(waves.BenchError, "run sign-off first"):
                model_bench.slowest(folder)


class Model(unittest.TestCase):
    """The committed model, compiled and run, against its own closed form."""

    def test_the_delay_at_1_mv_by_hand(self):
        if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
            self.fail("openvaf and ngspice are needed")
        with tempfile.TemporaryDirectory() as folder:
            osdi = os.path.join(folder, "comparator.osdi")
            subprocess.run(["openvaf", os.path.join(ROOT, "views", "comparator.va"), "-o", osdi], check=True, capture_output=True)
            entries = model_bench.cards(os.path.join(ROOT, "views", "comparator_corners.spice"))
            corner = next(iter(entries))
            p = entries[corner]["parameters"]
            with mock.patch.object(model_bench, "OSDI", osdi), mock.patch.object(model_bench, "CARDS", os.path.join(ROOT, "views", "comparator_corners.spice")):
                delays = model_bench.model_delays(corner, entries[corner], 1.8, folder)
        for sign in model_bench.SIGNS:
            for label, volts in zip(model_bench.LABELS, model_bench.INPUTS):
                hand = (p["t_pre"] + p["tau_reg"] * math.log(p["v_on"] / (p["a_tot"] * volts))) * 1e12
                self.assertAlmostEqual(delays[(sign, label)], hand, delta=0.01 * hand, msg=f"{sign} {label}")


if __name__ == "__main__":
    unittest.main()
