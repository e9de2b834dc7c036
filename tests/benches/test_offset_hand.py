import math
import os
import shutil
import tempfile
import unittest

from .support import CASES, main_fails

import offset_hand
import waves

PARAMETERS = os.path.join(CASES, "offset_hand_kit_parameters.spice")
MODELS = os.path.join(CASES, "offset_hand_kit_models.spice")
CELL = os.path.join(CASES, "offset_hand_cell.spice")
OP = os.path.join(CASES, "offset_hand_op_tt.txt")
SWITCHES = {"mc_mm_switch": "1", "mc_pr_switch": "0", "corner_factor": "1", "process_mc_factor": "1",
            "mismatch_factor": "1"}
PDK = os.environ.get("PDK_ROOT", "")
REAL_KIT = os.path.isdir(os.path.join(PDK, offset_hand.KIT))
SIGMA = {
    "pair": [2.5e-3, 2.5e-3],
    "load": [0.012, 0.012],
    "latch_pair": [5.8e-3, 5.8e-3],
    "latch_nmos": [6.3e-3, 6.3e-3],
    "latch_pmos": [9.0e-3, 9.0e-3],
}


def stand_in_kit(files=(PARAMETERS, MODELS), switches=SWITCHES):
    parameters, subcircuits = offset_hand.read_kit_files(list(files))
    return offset_hand.Kit(parameters, subcircuits, switches)


def fixture_op():
    return offset_hand.read_op(OP)


class KitTerms(unittest.TestCase):
    def test_threshold_sigma_over_the_whole_area(self):
        sigma = stand_in_kit().vth_sigma("test_nfet", 2.0, 0.5, 3)
        self.assertAlmostEqual(sigma, 4e-3 * (0.01 * 8 / 0.5 + 0.99) / math.sqrt(2.0 * 0.5 * 3), delta=1e-12)

    def test_spread_of_the_draw_is_its_second_argument_over_its_third(self):
        sigma = stand_in_kit().vth_sigma("test_pfet", 1.0, 0.35, 4)
        self.assertAlmostEqual(sigma, 8e-3 / math.sqrt(1.4), delta=1e-12)

    def test_resistor_heads_share_one_draw(self):
        nominal, relative = stand_in_kit().resistor_sigma("test_res", 10.0, 1)
        head, body = 50 / 2, 1000 * 10 / 2
        self.assertAlmostEqual(nominal, 2 * head + body, delta=1e-9)
        expected = math.hypot(2 * head * 0.06 / math.sqrt(2), body * 0.05 / math.sqrt(20)) / nominal
        self.assertAlmostEqual(relative, expected, delta=1e-12)

    def test_missing_parameter(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        parameters = os.path.join(folder, "parameters.spice")
        with open(PARAMETERS) as source, open(parameters, "w") as handle:
            handle.writelines(line for line in source if "sw_mm_vth0_test_nfet" not in line)
        kit = stand_in_kit(files=(parameters, MODELS))
        self.assertAlmostEqual(kit.vth_sigma("test_pfet", 1.0, 1.0, 1), 8e-3, delta=1e-12)
        with self.assertRaisesRegex(waves.BenchError, "define no parameter sw_mm_vth0_test_nfet"):
            kit.vth_sigma("test_nfet", 2.0, 0.5, 3)

    def test_garbled_parameter(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for text, words in (("4.000e-03q", "cannot read the expression of sw_mm_vth0_test_nfet"),
                            ("", "sw_mm_vth0_test_nfet of the kit cannot be evaluated")):
            parameters = os.path.join(folder, "parameters.spice")
            with open(PARAMETERS) as source, open(parameters, "w") as handle:
                for line in source:
                    handle.write(f".param sw_mm_vth0_test_nfet = {text}\n" if "sw_mm_vth0_test_nfet" in line else line)
            with self.assertRaisesRegex(waves.BenchError, words):
                stand_in_kit(files=(parameters, MODELS)).vth_sigma("test_nfet", 2.0, 0.5, 3)

    def test_missing_switch(self):
        switches = {name: value for name, value in SWITCHES.items() if name != "mismatch_factor"}
        with self.assertRaisesRegex(waves.BenchError, "sets no mismatch_factor"):
            stand_in_kit(switches=switches)

    def test_missing_subcircuit(self):
        with self.assertRaisesRegex(waves.BenchError, "no subcircuit test_nfet_01v8"):
            stand_in_kit().vth_sigma("test_nfet_01v8", 2.0, 0.5, 3)

    def test_second_mismatch_term(self):
        with self.assertRaisesRegex(waves.BenchError, "varies delvto, mulu0"):
            stand_in_kit().vth_sigma("test_nfet_mobility", 2.0, 0.5, 3)

    def test_gaussian_term_outside_delvto(self):
        with self.assertRaisesRegex(waves.BenchError, "gaussian terms outside delvto"):
            stand_in_kit().vth_sigma("test_nfet_spare", 2.0, 0.5, 3)

    def test_unknown_function(self):
        with self.assertRaisesRegex(waves.BenchError, "calls cbrt"):
            stand_in_kit().vth_sigma("test_nfet_unknown", 2.0, 0.5, 3)

    def test_resistors_not_in_series(self):
        with self.assertRaisesRegex(waves.BenchError, "not one series chain"):
            stand_in_kit().resistor_sigma("test_res_parallel", 10.0, 1)

    def test_unreadable_kit_file(self):
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            stand_in_kit(files=(PARAMETERS, os.path.join(CASES, "offset_hand_kit_absent.spice")))

    def test_parameter_given_twice(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        changed = os.path.join(folder, "changed.spice")
        with open(changed, "w") as handle:
            handle.write(".param sw_mm_test_res = 6.000e-02\n")
        with self.assertRaisesRegex(waves.BenchError, "give sw_mm_test_res twice"):
            stand_in_kit(files=(PARAMETERS, MODELS, changed))


@unittest.skipUnless(REAL_KIT, "the kit is not installed")
class InstalledKit(unittest.TestCase):
    corner = {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": None, "cap": None}

    @classmethod
    def setUpClass(cls):
        cls.kit = offset_hand.Kit.at(PDK, cls.corner)

    def test_low_threshold_pair(self):
        sigma = self.kit.vth_sigma("sky130_fd_pr__nfet_01v8_lvt", 4.0, 0.3, 4)
        self.assertAlmostEqual(sigma, 5.456e-3 / math.sqrt(4 * 4.0 * 0.3), delta=1e-9)

    def test_nfet_term_carries_the_geometry_factors(self):
        w, l = 1.5, 0.15
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        sigma = self.kit.vth_sigma("sky130_fd_pr__nfet_01v8", w, l, 6)
        self.assertAlmostEqual(sigma, 3.356e-3 * factor / math.sqrt(6 * w * l), delta=1e-9)

    def test_load_resistor(self):
        nominal, relative = self.kit.resistor_sigma("sky130_fd_pr__res_xhigh_po_1p41", 10.0, 1)
        weff, leff = 1.41 - 0.056, 10.0 - 0.0592
        head, body = 188.2 / (weff + 1.41), 2000.0 * leff / weff
        self.assertAlmostEqual(nominal, 2 * head + body, delta=1e-6)
        expected = math.hypot(2 * head * 0.063 / math.sqrt(1.41), body * 0.0464 / math.sqrt(14.1)) / nominal
        self.assertAlmostEqual(relative, expected, delta=1e-9)


class Shares(unittest.TestCase):
    def test_fixture_operating_point(self):
        shares = offset_hand.offset(fixture_op(), SIGMA)
        gm_id = 0.000452988 / 2.21718e-05
        load = (1.8 - 1.47171) / 2.21718e-05
        gain = 0.000452988 / (1 / load + 6.44414e-06)
        integration = 0.00398888 / 0.000878645 * 0.695507
        discharge = 0.00242906 / 0.000792067 * 0.283362
        self.assertAlmostEqual(shares["pair"], 2.5e-3 * math.sqrt(2), delta=1e-12)
        self.assertAlmostEqual(shares["load"], 0.012 * math.sqrt(2) / gm_id, delta=1e-12)
        self.assertAlmostEqual(shares["gain"], gain, delta=1e-9)
        self.assertAlmostEqual(shares["gain_step"], 6.11045, delta=1e-9)
        self.assertAlmostEqual(shares["latch_pair"], 5.8e-3 * math.sqrt(2) / gain, delta=1e-12)
        self.assertAlmostEqual(shares["latch_nmos"], 6.3e-3 * math.sqrt(2) / integration / gain, delta=1e-12)
        self.assertAlmostEqual(shares["latch_pmos"], 9.0e-3 * math.sqrt(2) / integration / discharge / gain,
                               delta=1e-12)
        latch = math.sqrt(shares["latch_pair"] ** 2 + shares["latch_nmos"] ** 2 + shares["latch_pmos"] ** 2)
        self.assertAlmostEqual(shares["latch"], latch, delta=1e-12)
        total = math.sqrt(shares["pair"] ** 2 + shares["load"] ** 2 + latch ** 2)
        self.assertAlmostEqual(shares["total"], total, delta=1e-12)

    def test_unequal_devices_in_both_orders(self):
        for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
            sigma = dict(SIGMA, pair=[first, second], load=[second * 4, first * 4])
            shares = offset_hand.offset(fixture_op(), sigma)
            self.assertAlmostEqual(shares["pair"], math.sqrt(10) * 1e-3, delta=1e-12)
            self.assertAlmostEqual(shares["load"], math.sqrt(10) * 4e-3 * 2.21718e-05 / 0.000452988, delta=1e-12)

    def test_latch_pair_just_in_and_just_out_of_saturation(self):
        op = fixture_op()
        for stage in ("", "_turn"):
            changed = dict(op, **{f"vds5{stage}": op[f"vdsat5{stage}"] * 1.001})
            offset_hand.offset(changed, SIGMA)
            changed[f"vds5{stage}"] = op[f"vdsat5{stage}"] * 0.999
            with self.assertRaisesRegex(waves.BenchError, "M5 is out of saturation"):
                offset_hand.offset(changed, SIGMA)

    def test_preamp_balance_just_past_the_limit(self):
        op = fixture_op()
        offset_hand.offset(dict(op, pre_p=op["pre_n"] + 0.99 * offset_hand.BALANCE), SIGMA)
        with self.assertRaisesRegex(waves.BenchError, "preamp outputs differ"):
            offset_hand.offset(dict(op, pre_p=op["pre_n"] + 1.01 * offset_hand.BALANCE), SIGMA)
        with self.assertRaisesRegex(waves.BenchError, "preamp outputs differ"):
            offset_hand.offset(dict(op, pre_n=op["pre_p"] + 1.01 * offset_hand.BALANCE), SIGMA)

    def test_turn_on_level_just_past_the_limit(self):
        op = fixture_op()
        settled = op["supply"] - op["vth8"]
        offset_hand.offset(dict(op, turn_level=settled - 0.99 * offset_hand.TURN_ON), SIGMA)
        with self.assertRaisesRegex(waves.BenchError, "off the turn-on level"):
            offset_hand.offset(dict(op, turn_level=settled + 1.01 * offset_hand.TURN_ON), SIGMA)

    def test_preamp_out_of_saturation(self):
        op = fixture_op()
        with self.assertRaisesRegex(waves.BenchError, "M1 is out of saturation"):
            offset_hand.offset(dict(op, vds1=op["vdsat1"] * 0.999), SIGMA)

    def test_current_that_is_not_positive(self):
        with self.assertRaisesRegex(waves.BenchError, "id8 is 0"):
            offset_hand.offset(dict(fixture_op(), id8=0.0), SIGMA)


class OperatingPointFile(unittest.TestCase):
    def test_reads_every_name(self):
        op = fixture_op()
        self.assertEqual(set(op), set(offset_hand.OP_NAMES))
        self.assertAlmostEqual(op["id1"], 2.21718e-05, delta=1e-12)

    def test_garbled_value(self):
        with self.assertRaisesRegex(waves.BenchError, "line 14 .* is not `name = number`: gm5"):
            offset_hand.read_op(os.path.join(CASES, "offset_hand_op_garbled.txt"))

    def test_missing_name(self):
        with self.assertRaisesRegex(waves.BenchError, "has no vth10"):
            offset_hand.read_op(os.path.join(CASES, "offset_hand_op_short.txt"))

    def test_missing_file(self):
        with self.assertRaisesRegex(waves.BenchError, "is missing"):
            offset_hand.read_op(os.path.join(CASES, "offset_hand_op_absent.txt"))


class Cell(unittest.TestCase):
    def test_devices_and_fingers(self):
        devices = offset_hand.read_cell(CELL)
        self.assertEqual(devices["XM1"]["model"], "sky130_fd_pr__nfet_01v8_lvt")
        self.assertEqual((devices["XM1"]["w"], devices["XM1"]["l"], devices["XM1"]["m"]), (4.0, 0.3, 4.0))
        self.assertEqual(devices["XR2"]["l"], 10.0)
        self.assertNotIn("m", devices["XR2"])

    def test_variants_redraw_only_their_devices(self):
        with open(CELL) as handle:
            text = handle.read()
        devices = offset_hand.read_cell(CELL)
        changes = offset_hand.variants(devices)
        self.assertEqual(list(changes), ["drawn", "w6", "w8", "load_long"])
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        for name, expected in (("w8", {"XM1": ("w", 8.0), "XM2": ("w", 8.0)}),
                               ("load_long", {"XR1": ("l", 12.0), "XR2": ("l", 12.0)})):
            path = os.path.join(folder, f"{name}.spice")
            with open(path, "w") as handle:
                handle.write(offset_hand.redrawn(text, changes[name]))
            redrawn = offset_hand.read_cell(path)
            for device, values in devices.items():
                key, value = expected.get(device, (None, None))
                self.assertEqual(redrawn[device], dict(values, **({key: value} if key else {})))

    def test_redrawing_a_missing_device(self):
        with open(CELL) as handle:
            text = handle.read()
        with self.assertRaisesRegex(waves.BenchError, "0 lines for XM99"):
            offset_hand.redrawn(text, {"XM99": {"w": 6.0}})
        with self.assertRaisesRegex(waves.BenchError, "XR1 has no single w="):
            offset_hand.redrawn(text, {"XR1": {"w": 6.0}})

    def test_cell_without_a_load(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "cell.spice")
        with open(CELL) as source, open(path, "w") as handle:
            handle.writelines(line for line in source if not line.startswith("XR2"))
        with self.assertRaisesRegex(waves.BenchError, "no XR2"):
            offset_hand.read_cell(path)


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        stand_ins = {"sky130_fd_pr__res_xhigh_po_1p41": "test_res"}
        self.cells = {}
        for name, changes in offset_hand.variants(offset_hand.read_cell(CELL)).items():
            with open(CELL) as handle:
                text = offset_hand.redrawn(handle.read(), changes)
            path = os.path.join(self.folder, f"{name}.spice")
            with open(path, "w") as handle:
                handle.write(text)
            devices = offset_hand.read_cell(path)
            for device in devices.values():
                device["model"] = stand_ins.get(device["model"], "test_nfet")
            self.cells[name] = devices
            os.makedirs(os.path.join(self.folder, name))
            shutil.copy(OP, os.path.join(self.folder, name, offset_hand.OP_FILE))

    def test_each_variant_from_its_folder(self):
        figures = offset_hand.post(self.folder, stand_in_kit(), self.cells)
        pair = math.sqrt(2) * 4e-3 * (0.01 * 8 / 0.3 + 0.99) / math.sqrt(4 * 0.3)
        self.assertAlmostEqual(figures["pair_mv"], pair / math.sqrt(4.0) * 1e3, delta=1e-9)
        self.assertAlmostEqual(figures["pair_w8_mv"], pair / math.sqrt(8.0) * 1e3, delta=1e-9)
        self.assertLess(figures["load_load_long_mv"], figures["load_mv"])
        for name in ("offset_hand_mv", "offset_hand_w6_mv", "offset_hand_w8_mv", "offset_hand_load_long_mv"):
            self.assertIn(name, figures)

    def test_fingers_and_mult_disagree(self):
        self.cells["drawn"]["XM6"]["mult"] = 1.0
        with self.assertRaisesRegex(waves.BenchError, "XM6 of the cell gives m=6 and mult=1"):
            offset_hand.post(self.folder, stand_in_kit(), self.cells)
        self.cells["drawn"]["XM6"]["mult"] = 6.0
        offset_hand.post(self.folder, stand_in_kit(), self.cells)

    def test_missing_variant_run(self):
        os.remove(os.path.join(self.folder, "w6", offset_hand.OP_FILE))
        with self.assertRaisesRegex(waves.BenchError, "w6.*is missing"):
            offset_hand.post(self.folder, stand_in_kit(), self.cells)

    def test_main_exits_without_figures(self):
        shutil.copy(os.path.join(CASES, "offset_hand_op_garbled.txt"),
                    os.path.join(self.folder, "drawn", offset_hand.OP_FILE))
        main_fails(self, lambda: offset_hand.post(self.folder, stand_in_kit(), self.cells), "is not `name = number`")


class Corners(unittest.TestCase):
    def test_corner_from_the_limits(self):
        corner = offset_hand.corner_settings("ff_cold_high")
        self.assertEqual((corner["process"], corner["vdd"], corner["temp"], corner["res"]), ("ff", 1.98, -40.0, "low"))

    def test_unknown_corner(self):
        with self.assertRaisesRegex(waves.BenchError, "corner nn cannot be read"):
            offset_hand.corner_settings("nn")


if __name__ == "__main__":
    unittest.main()
