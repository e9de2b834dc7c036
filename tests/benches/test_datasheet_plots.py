import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

from .support import ROOT

sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_plots

PNG = b"\x89PNG\r\n\x1a\n"
NAMES = ("datasheet_delay.png", "datasheet_noise.png", "datasheet_probability.png")

VALUES = """row,where,value,unit,netlist
tau_reg,tt vcm=0.9,29.5,ps,layout
noise,tt,0.165564,mV rms,layout
noise,ff_hot_high,0.354067,mV rms,layout
offset_sigma,"tt, sigma of 40 samples",4.25,mV,layout
"""

LOG = """noise_mv_rms = 0.354067
noise_error_mv = 0.0362192
noise_centre_mv = -0.0164218
decisions = 288
unresolved = 0
level_1_mv = -1
level_1_high = 0
level_2_mv = -0.7
level_2_high = 2
level_3_mv = -0.4
level_3_high = 7
level_4_mv = -0.15
level_4_high = 8
level_5_mv = 0.15
level_5_high = 22
level_6_mv = 0.4
level_6_high = 35
level_7_mv = 0.7
level_7_high = 35
level_8_mv = 1
level_8_high = 36
cpu_s = 251.1
"""


def delay_rows():
    lines = [",".join(datasheet_plots.DELAY_HEADER)]
    for corner, scale in (("tt", 1.0), ("ss_hot_low", 1.7)):
        for sign in datasheet_plots.SIGNS:
            for label, volts, cell, model in (("10u", 1e-5, 300.0, 360.0), ("1m", 1e-3, 223.0, 225.0), ("10m", 1e-2, 173.0, 157.0)):
                measured = "" if (corner, sign, label) == ("tt", "negative", "10u") else f"{cell * scale}"
                share = "" if not measured else f"{(model - cell) / cell}"
                lines.append(f"{corner},{sign},{label},{volts},{measured},{model * scale},{share}")
    return "\n".join(lines) + "\n"


def probability_rows():
    lines = [",".join(datasheet_plots.PROBABILITY_HEADER)]
    for corner, slope in (("ss_hot_low", 4.5), ("tt", 7.7)):
        for form in datasheet_plots.FORMS:
            for name in ("uniform", "sinusoid"):
                for e1 in (1e-6, 1e-5, 1e-4, 1e-3, 1e-2):
                    p = "below_floor" if e1 == 1e-6 else f"{(e1 / 4e-6) ** -slope:e}"
                    lines.append(f"{corner},{form},{name},{e1:e},{p}")
    return "\n".join(lines) + "\n"


class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.report = os.path.join(self.folder, "signoff")
        os.makedirs(os.path.join(self.report, "spec", "noise", "ff_hot_high"))
        self.write(os.path.join(self.report, "report.json"), '{"verdict": "OPEN"}\n')
        self.write(os.path.join(self.report, "spec", "values.csv"), VALUES)
        self.log = self.write(os.path.join(self.report, "spec", "noise", "ff_hot_high", "command.log"), LOG)
        self.delays = self.write(os.path.join(self.folder, "delays.csv"), delay_rows())
        self.probability = self.write(os.path.join(self.folder, "probability.csv"), probability_rows())
        self.out = os.path.join(self.folder, "doc")

        # the run's report first, the files made from it after
        for path, stamp in ((os.path.join(self.report, "report.json"), 1_000_000), (self.delays, 1_000_100), (self.probability, 1_000_100)):
            os.utime(path, (stamp, stamp))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, path, text):
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_main(self):
        stdout, stderr = io.StringIO(), io.StringIO()
        argv = ["--report", self.report, "--delays", self.delays, "--probability", self.probability, "--out", self.out]
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = datasheet_plots.main(argv)
        return status, stdout.getvalue(), stderr.getvalue()

    def fails(self, words):
        status, _, stderr = self.run_main()
        self.assertEqual(status, 1, stderr)
        self.assertIn(words, stderr)
        for name in NAMES:
            self.assertFalse(os.path.exists(os.path.join(self.out, name)), name)

    def test_a_small_case_draws_every_plot_under_the_limit_and_repeats(self):
        status, stdout, stderr = self.run_main()
        self.assertEqual(status, 0, stderr)
        first = {}
        for name in NAMES:
            with open(os.path.join(self.out, name), "rb") as handle:
                data = handle.read()
            self.assertTrue(data.startswith(PNG))
            self.assertLess(len(data), datasheet_plots.LIMIT)
            self.assertNotIn(b"tIME", data)
            self.assertNotIn(b"tEXt", data)
            first[name] = data
            self.assertIn(name, stdout)
        self.assertEqual(self.run_main()[0], 0)
        for name in NAMES:
            with open(os.path.join(self.out, name), "rb") as handle:
                self.assertEqual(handle.read(), first[name], name)

    def test_a_missing_input_fails(self):
        for path, words in ((self.delays, "make model-bench"), (self.probability, "tonelesslatch datasheet"), (self.log, "no noise bench at ff_hot_high"),
                            (os.path.join(self.report, "spec", "values.csv"), "values.csv is missing")):
            with self.subTest(path=path):
                saved = path + ".saved"
                os.rename(path, saved)
                try:
                    self.fails(words)
                finally:
                    os.rename(saved, path)
        os.remove(os.path.join(self.report, "report.json"))
        self.fails("report.json is missing")

    def test_a_garbled_input_fails(self):
        cases = (
            (self.delays, delay_rows().replace("corner,sign", "corner,signs"), "the header"),
            (self.delays, delay_rows().replace(",360.0,", ",fast,", 1), "'fast' is not a number"),
            (self.delays, delay_rows() + "tt,positive,1m\n", "has 3 fields"),
            (self.probability, probability_rows().replace("below_floor", "below", 1), "'below' is not a number"),
            (self.probability, probability_rows().replace("ss_hot_low,simplified", "ss_hot_low,simple", 1), "not a form"),
            (self.log, LOG.replace("level_3_high = 7", "level_3_high = many"), "'many' is not a number"),
            (self.log, LOG.replace("level_3_high = 7", "level_3_high = 40"), "level 3"),
            (self.log, LOG.replace("decisions = 288", "decisions = 287"), "do not share evenly"),
            (self.log, LOG.replace("noise_mv_rms = 0.354067", "note: noise_mv_rms has no value: the S-curve never crosses 50 %"), "never crosses"),
            (self.log, LOG.replace("noise_mv_rms = 0.354067", "noise_mv_rms = 0.36"), "different runs"),
            (self.log, LOG + "Traceback (most recent call last):\n", "neither 'name = number'"),
            (self.log, LOG.replace("level_2_mv = -0.7", "level_2_mv = -1.2"), "do not rise"),
        )
        for path, text, words in cases:
            with self.subTest(words=words):
                with open(path) as handle:
                    good = handle.read()
                stamp = os.path.getmtime(path)
                self.write(path, text)
                os.utime(path, (stamp, stamp))
                try:
                    self.fails(words)
                finally:
                    self.write(path, good)
                    os.utime(path, (stamp, stamp))

    def test_a_delay_table_older_than_the_report_fails(self):
        os.utime(self.delays, (999_000, 999_000))
        self.fails("older than")

    def test_the_noise_corner_is_the_largest_in_either_order(self):
        values = os.path.join(self.report, "spec", "values.csv")
        for text in (VALUES, VALUES.replace("noise,tt,0.165564", "noise,sf,0.165564")):
            lines = text.splitlines()
            for order in (lines, [lines[0]] + lines[1:][::-1]):
                self.write(values, "\n".join(order) + "\n")
                self.assertEqual(datasheet_plots.noise_corner(self.report), ("ff_hot_high", 0.354067))
        self.write(values, VALUES.replace("noise,", "kickback,"))
        with self.assertRaisesRegex(datasheet_plots.PlotError, "no noise row"):
            datasheet_plots.noise_corner(self.report)

    def test_an_undecided_input_is_no_delay(self):
        found = datasheet_plots.delays(self.delays, self.report)
        self.assertEqual(found["tt"]["negative"][0], (1e-5, None, 360.0))
        drawn = {}
        with mock.patch.object(datasheet_plots, "save", lambda figure, path: drawn.setdefault("figure", figure) and 0):
            datasheet_plots.draw_delays(found, os.path.join(self.folder, "delay.png"))
        marks = [line for axis in drawn["figure"].axes for line in axis.lines if line.get_label() == "cell, no decision of the sign"]
        self.assertEqual(len(marks), 1)
        self.assertEqual(list(marks[0].get_xdata()), [1e-5])
        cells = [line for axis in drawn["figure"].axes for line in axis.lines if line.get_label().startswith("cell, ") and line not in marks]
        self.assertTrue(all(0 not in list(line.get_ydata()) for line in cells))
        self.assertEqual(sum(len(line.get_xdata()) for line in cells), 11)


if __name__ == "__main__":
    unittest.main()
