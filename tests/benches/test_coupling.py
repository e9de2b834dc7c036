import contextlib
import io
import os
import shutil
import tempfile
import unittest
from unittest import mock

from .support import CASES

import coupling
import waves

BOTH_ORDERS = {
    ("OUTP", "INP"): 0.0,
    ("OUTP", "INN"): 7.0,
    ("OUTN", "INP"): 2500.0,
    ("OUTN", "INN"): 0.0,
    ("pre_p", "INP"): 40.0,
    ("pre_p", "INN"): 400.0,
    ("pre_n", "INP"): 270.0,
    ("pre_n", "INN"): 15.0,
    ("x", "INP"): 2000.0,
    ("x", "INN"): 1500.0,
    ("y", "INP"): 3000.0,
    ("y", "INN"): 4.5,
}


def case(name):
    return os.path.join(CASES, f"coupling_{name}.spice")


class Coupling(unittest.TestCase):
    def test_pairs_in_both_orders_summed(self):
        found = coupling.coupling(case("both_orders"))
        self.assertEqual(set(found), set(BOTH_ORDERS))
        for pair, value in BOTH_ORDERS.items():
            self.assertAlmostEqual(found[pair], value, delta=1e-9, msg=pair)

    def test_absent_pair_is_zero(self):
        found = coupling.coupling(case("both_orders"))
        self.assertEqual(found[("OUTP", "INP")], 0.0)
        self.assertEqual(found[("OUTN", "INN")], 0.0)

    def test_figure_names(self):
        figures = coupling.figures(case("both_orders"))
        self.assertEqual(len(figures), 12)
        self.assertAlmostEqual(figures["coupling_pre_p_inn_af"], 400.0, delta=1e-9)
        self.assertAlmostEqual(figures["coupling_pre_n_inp_af"], 270.0, delta=1e-9)
        self.assertAlmostEqual(figures["coupling_outn_inp_af"], 2500.0, delta=1e-9)

    def test_suffixes(self):
        for text, farads in (("3e-16", 3e-16), ("250a", 250e-18), ("15A", 15e-18), ("0.1f", 1e-16), ("2p", 2e-12),
                             ("1.5e-6n", 1.5e-15), ("2e-9u", 2e-15), ("3e-12m", 3e-15), (".5f", 5e-16)):
            self.assertAlmostEqual(coupling.farads(text.lower(), "test"), farads, delta=farads * 1e-12, msg=text)

    def test_missing_file(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            coupling.coupling(os.path.join(folder, "cells.spice"))

    def test_netlist_without_capacitors(self):
        with self.assertRaisesRegex(waves.BenchError, "no wiring capacitance"):
            coupling.coupling(case("no_capacitor"))
        with self.assertRaises(coupling.NoWiring):
            coupling.coupling(case("no_capacitor"))

    def test_garbled_value(self):
        with self.assertRaisesRegex(waves.BenchError, "3.07x37e-16 is not a number"):
            coupling.coupling(case("garbled_value"))

    def test_capacitor_with_parameters(self):
        with self.assertRaisesRegex(waves.BenchError, "is not 'name node node value'"):
            coupling.coupling(case("capacitor_parameter"))

    def test_no_comparator_subcircuit(self):
        with self.assertRaisesRegex(waves.BenchError, "no subcircuit comparator"):
            coupling.coupling(case("no_comparator"))

    def test_renamed_net(self):
        with self.assertRaisesRegex(waves.BenchError, "no net pre_p, pre_n"):
            coupling.coupling(case("renamed_net"))

    def test_errors_are_not_no_wiring(self):
        for name in ("garbled_value", "capacitor_parameter", "no_comparator", "renamed_net"):
            with self.assertRaises(waves.BenchError) as caught:
                coupling.coupling(case(name))
            self.assertNotIsInstance(caught.exception, coupling.NoWiring, name)


class CommandLine(unittest.TestCase):
    def run_main(self, *arguments):
        stdout, stderr = io.StringIO(), io.StringIO()
        code = 0
        with mock.patch("sys.argv", ["coupling.py", *arguments]):
            with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                try:
                    waves.main(coupling.arguments)
                except SystemExit as stop:
                    code = stop.code
        return code, stdout.getvalue(), stderr.getvalue()

    def test_prints_every_pair(self):
        code, printed, _ = self.run_main(case("both_orders"))
        self.assertEqual(code, 0)
        lines = printed.splitlines()
        self.assertEqual(len(lines), 12)
        self.assertIn("coupling_pre_p_inn_af = 400", lines)
        self.assertIn("coupling_outp_inp_af = 0", lines)

    def test_bad_input_exits_with_the_error(self):
        for name, words in (("garbled_value", "not a number"), ("no_capacitor", "no wiring capacitance")):
            code, printed, errors = self.run_main(case(name))
            self.assertEqual(code, 1)
            self.assertEqual(printed, "")
            self.assertIn(words, errors)

    def test_no_netlist_given(self):
        code, printed, errors = self.run_main()
        self.assertEqual(code, 1)
        self.assertEqual(printed, "")
        self.assertIn("usage", errors)


if __name__ == "__main__":
    unittest.main()
