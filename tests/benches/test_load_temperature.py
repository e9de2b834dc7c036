import contextlib
import io
import os
import unittest

from .support import CASES

import load_temperature

CELLS = os.path.join(CASES, "load_temperature_cells.spice")
LOADS = ["X3 VDD pre_n VSS sky130_fd_pr__res_xhigh_po_1p41 l=10", "X5 VDD pre_p VSS sky130_fd_pr__res_xhigh_po_1p41 l=10"]


def case(name):
    return os.path.join(CASES, name)


def netlist():
    with open(CELLS) as handle:
        return handle.read()


class Loads(unittest.TestCase):
    def test_only_the_two_loads_change(self):
        before = netlist().splitlines()
        after = load_temperature.scale_loads(netlist(), 7.9621).splitlines()
        self.assertEqual(len(before), len(after))
        changed = [(old, new) for old, new in zip(before, after) if old != new]
        self.assertEqual([old for old, _ in changed], LOADS)
        self.assertEqual([new for _, new in changed], [line.replace("l=10", "l=7.9621") for line in LOADS])
        self.assertEqual(load_temperature.drawn_length(netlist()), "10")

    def test_one_load_fails(self):
        text = netlist().replace(LOADS[1] + "\n", "")
        with self.assertRaisesRegex(load_temperature.CheckError, "holds 1 preamp loads, not 2"):
            load_temperature.scale_loads(text, 7.9621)

    def test_three_loads_fail(self):
        text = netlist().replace(LOADS[1], LOADS[1] + "\n" + LOADS[1].replace("X5", "X7"))
        with self.assertRaisesRegex(load_temperature.CheckError, "holds 3 preamp loads, not 2"):
            load_temperature.scale_loads(text, 7.9621)

    def test_loads_of_two_lengths_fail(self):
        text = netlist().replace(LOADS[1], LOADS[1].replace("l=10", "l=9"))
        with self.assertRaisesRegex(load_temperature.CheckError, "drawn at 10 and 9 um"):
            load_temperature.drawn_length(text)


class Gain(unittest.TestCase):
    def test_just_below_the_floor(self):
        least, value, below = load_temperature.gain_verdict({("ff_hot_high", 0.775): 3.999})
        self.assertEqual((least, value), (("ff_hot_high", 0.775), 3.999))
        self.assertEqual(below, [(("ff_hot_high", 0.775), 3.999)])

    def test_just_above_the_floor(self):
        least, value, below = load_temperature.gain_verdict({("ff_hot_high", 0.775): 4.001})
        self.assertEqual(value, 4.001)
        self.assertEqual(below, [])

    def test_least_of_two_corners_in_both_orders(self):
        gains = [(("ss_hot_low", 0.775), 4.36), (("ff_hot_high", 0.775), 3.51)]
        for order in (gains, gains[::-1]):
            least, value, below = load_temperature.gain_verdict(dict(order))
            self.assertEqual((least, value), (("ff_hot_high", 0.775), 3.51))
            self.assertEqual(below, [(("ff_hot_high", 0.775), 3.51)])

    def test_both_corners_below_are_named(self):
        least, value, below = load_temperature.gain_verdict({("ff_hot_high", 0.775): 3.51, ("ff_hot_high", 0.9): 3.8})
        self.assertEqual(value, 3.51)
        self.assertEqual([point for point, _ in below], [("ff_hot_high", 0.775), ("ff_hot_high", 0.9)])

    def test_no_gain_or_not_a_number_fails(self):
        with self.assertRaisesRegex(load_temperature.CheckError, "no A1"):
            load_temperature.gain_verdict({})
        with self.assertRaisesRegex(load_temperature.CheckError, "not a number"):
            load_temperature.gain_verdict({("ff_hot_high", 0.775): float("nan")})


class Offset(unittest.TestCase):
    def test_sigma_against_a_hand_value(self):
        # mean 0.5 mV, squared deviations 0.25 + 6.25 + 6.25 + 0.25 = 13, over 3
        sigma = load_temperature.offset_sigma({1: 1.0, 2: -2.0, 3: 3.0, 4: 0.0}, 4)
        self.assertAlmostEqual(sigma, 2.0816660, places=6)

    def test_sample_order_does_not_matter(self):
        self.assertEqual(load_temperature.offset_sigma({4: 0.0, 3: 3.0, 2: -2.0, 1: 1.0}, 4),
                         load_temperature.offset_sigma({1: 1.0, 2: -2.0, 3: 3.0, 4: 0.0}, 4))

    def test_missing_sample_fails(self):
        with self.assertRaisesRegex(load_temperature.CheckError, "not 1 to 4"):
            load_temperature.offset_sigma({1: 1.0, 2: -2.0, 4: 0.0}, 4)

    def test_equal_samples_fail(self):
        with self.assertRaisesRegex(load_temperature.CheckError, "mismatch did not act"):
            load_temperature.offset_sigma({1: 0.5, 2: 0.5, 3: 0.5}, 3)


class Logs(unittest.TestCase):
    def test_post_log(self):
        found = load_temperature.figures(case("load_temperature_regen_post.txt"))
        self.assertEqual(len(found), 8)
        self.assertEqual(load_temperature.required(found, "a1", "regen"), 4.35233)

    def test_missing_figure_fails(self):
        found = load_temperature.figures(case("load_temperature_regen_note.txt"))
        with self.assertRaisesRegex(load_temperature.CheckError, r"gives no tau_reg_ps: X - Y \(positive 10 uV input\) reaches"):
            load_temperature.required(found, "tau_reg_ps", "regen")
        self.assertEqual(load_temperature.required(found, "a1", "regen"), 4.35233)
        with self.assertRaisesRegex(load_temperature.CheckError, "printed no a_tot"):
            load_temperature.required(found, "a_tot", "regen")

    def test_garbled_post_log_fails(self):
        with self.assertRaisesRegex(load_temperature.CheckError, "'a1 = 4.3x5' gives no finite number"):
            load_temperature.figures(case("load_temperature_regen_garbled.txt"))

    def test_truncated_post_log_fails(self):
        with self.assertRaisesRegex(load_temperature.CheckError, "unparsed line 'a1 ='"):
            load_temperature.figures(case("load_temperature_regen_truncated.txt"))

    def test_absent_post_log_fails(self):
        with self.assertRaisesRegex(load_temperature.CheckError, "cannot be read"):
            load_temperature.figures(case("load_temperature_none.txt"))


class Report(unittest.TestCase):
    """The printed summary of a whole stand-in run, from made-up figures."""

    setup = {
        "spec": {
            "noise": {"max": 0.6},
            "noise_thresholds": {"max": 0.6},
            "supply_current": {"max": 150},
            "offset_sigma_least_gain": {"corners": ["ff_hot_high"], "at": {"vcm": [0.775]}, "samples": 3, "statistic": "sigma", "max": 5},
        },
    }

    def figures(self):
        modes = load_temperature.COMMON_MODES
        loads = {corner: ("10", 8.0, 1.25) for corner in load_temperature.CORNERS}
        drawn, scaled = {}, {}
        for corner in load_temperature.CORNERS:
            for vcm in modes:
                drawn[("regen", corner, vcm)] = {"tau_reg_ps": 30.0, "a1": 4.5}
                scaled[("regen", corner, vcm)] = {"tau_reg_ps": 29.0, "a1": 4.2}
                drawn[("memory", corner, vcm)] = {"wrong_decisions": 0.0, "full_scale_delay_ps": 220.0}
                scaled[("memory", corner, vcm)] = {"wrong_decisions": 0.0, "full_scale_delay_ps": 218.0}
        for corner in load_temperature.NOISE_CORNERS:
            for vcm in modes:
                drawn[("noise", corner, vcm)] = {"noise_mv_rms": 0.43, "noise_error_mv": 0.03}
                scaled[("noise", corner, vcm)] = {"noise_mv_rms": 0.56, "noise_error_mv": 0.04}
        for corner in load_temperature.CORNERS:
            drawn[("power", corner, None)] = {"current_ua": 148.2}
            scaled[("power", corner, None)] = {"current_ua": 149.9}
        scaled[("power", "ff_hot_high", None)]["current_ua"] = 150.1
        scaled[("regen", "ff_hot_high", 0.775)]["a1"] = 3.51
        offsets = {number: {"offset_mv": value} for number, value in ((1, 1.0), (2, -2.0), (3, 3.0))}
        scaled_offsets = {number: {"offset_mv": value} for number, value in ((1, 1.5), (2, -2.5), (3, 3.5))}
        return loads, drawn, scaled, offsets, scaled_offsets

    def printed(self, *figures):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            missing = load_temperature.report(self.setup, *figures)
        return output.getvalue(), missing

    def test_summary(self):
        text, missing = self.printed(*self.figures())
        self.assertEqual(missing, [])
        self.assertIn("Least A1 with the formula's loads: 3.51 at ff_hot_high and 0.775 V", text)
        self.assertIn("A1 is below the floor of 4 with the formula's loads at ff_hot_high at 0.775 V (3.51)\n", text)
        # sigma over 3 samples, n - 1: 2.517 mV for 1, -2 and 3 mV, 3.055 mV for 1.5, -2.5 and 3.5 mV
        self.assertIn("ff_hot_high     0.775 offset_sigma_least_gain       5    2.517    3.055  within", text)
        self.assertIn("ss_hot_low        0.9 noise                 0.6    0.43 +-0.03     0.56 +-0.04   within", text)
        # just past the limit, and just inside it
        self.assertIn("  ff_hot_high       150    148.2    150.1  over\n", text)
        self.assertIn("  ss_cold_low       150    148.2    149.9  within\n", text)

    def test_note_of_the_cell_is_printed_and_fails_nothing(self):
        loads, drawn, scaled, offsets, scaled_offsets = self.figures()
        drawn[("memory", "ss_hot_low", 0.9)]["full_scale_delay_ps"] = load_temperature.Missing("cycle 2 ends undecided")
        text, missing = self.printed(loads, drawn, scaled, offsets, scaled_offsets)
        self.assertEqual(missing, [])
        self.assertIn("note: memory full_scale_delay_ps at ss_hot_low and 0.9 V, drawn loads: cycle 2 ends undecided", text)

    def test_figure_of_one_run_only_is_missing(self):
        loads, drawn, scaled, offsets, scaled_offsets = self.figures()
        del scaled[("memory", "ss_cold_low", 1.025)]["full_scale_delay_ps"]
        _, missing = self.printed(loads, drawn, scaled, offsets, scaled_offsets)
        self.assertEqual(missing, ["memory full_scale_delay_ps at ss_cold_low and 1.025 V"])

    def test_noise_without_value_fails(self):
        loads, drawn, scaled, offsets, scaled_offsets = self.figures()
        scaled[("noise", "ff_hot_high", 0.775)]["noise_mv_rms"] = load_temperature.Missing("the S-curve never crosses 50 %")
        with self.assertRaisesRegex(load_temperature.CheckError, "formula loads, gives no noise_mv_rms: the S-curve"):
            self.printed(loads, drawn, scaled, offsets, scaled_offsets)

    def test_current_without_value_fails(self):
        loads, drawn, scaled, offsets, scaled_offsets = self.figures()
        del scaled[("power", "ss_hot_low", None)]["current_ua"]
        with self.assertRaisesRegex(load_temperature.CheckError, "the power bench at ss_hot_low, formula loads, printed no current_ua"):
            self.printed(loads, drawn, scaled, offsets, scaled_offsets)

    def test_offset_sample_without_value_fails(self):
        loads, drawn, scaled, offsets, scaled_offsets = self.figures()
        scaled_offsets[2] = {"offset_size_mv": 2.5}
        with self.assertRaisesRegex(load_temperature.CheckError, "sample 2, formula loads, printed no offset_mv"):
            self.printed(loads, drawn, scaled, offsets, scaled_offsets)


if __name__ == "__main__":
    unittest.main()
