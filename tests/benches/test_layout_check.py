import contextlib
import io
import os
import re
import shutil
import tempfile
import unittest
from collections import Counter

import klayout.db as db

from . import layouts
from .support import ROOT

import layout_check

NETLIST = os.path.join(ROOT, "views", "comparator.spice")


def run(path):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = layout_check.main([path])
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", output.getvalue(), re.M))
    return status, figures, output.getvalue() + errors.getvalue()


class Copies(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="layout_check_")
        cls.clean = layouts.build(cls.folder)
        cls.cell = layout_check.Cell(cls.clean)
        cls.broken = layouts.write_all(cls.clean, cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def fails(self, name, rule, message):
        status, figures, text = run(self.broken[name])
        self.assertEqual(status, 1, text)
        self.assertRegex(text, f"FAIL {rule}: {message}")
        return figures

    def test_the_drawn_cell_passes(self):
        status, figures, text = run(self.clean)
        self.assertEqual(status, 0, text)
        self.assertIn("layout check: PASS", text)
        for name in ("p_ring_gaps", "n_ring_gaps", "m1_m2_centroid_dx_nm", "m5_m6_centroid_dy_nm", "n_ring_outside_well_nm2"):
            self.assertEqual(figures[name], 0, name)
        for name in ("m1_m2", "m3_m4", "m5_m6"):
            self.assertEqual((figures[f"{name}_dummies_left"], figures[f"{name}_dummies_right"]), (1, 1), name)

    def test_a_ring_cut_by_one_grid_step(self):
        for name, port in (("p", "VSS"), ("n", "VDD")):
            figures = self.fails(f"{name}_ring_cut", f"{name}_ring", f"the {name.upper()}\\+ ring is open")
            self.assertEqual(figures[f"{name}_ring_gaps"], 1)
            self.assertEqual(figures[f"{name}_ring_gap_nm"], layouts.GRID)
            self.assertEqual(figures[f"{name}_ring_joined_to_{port.lower()}"], 1)

    def test_a_ring_without_its_supply_tie(self):
        for name, port in (("p", "VSS"), ("n", "VDD")):
            figures = self.fails(f"{name}_ring_tie_cut", f"{name}_ring", f"the {name.upper()}\\+ ring is not joined to the {port} pin")
            self.assertEqual(figures[f"{name}_ring_gaps"], 0)

    def test_a_row_without_the_dummy_at_one_end(self):
        figures = self.fails("m5_m6_left_dummy_removed", "m5_m6_dummies", "a dummy .* is missing at the left end")
        self.assertEqual((figures["m5_m6_dummies_left"], figures["m5_m6_dummies_right"]), (0, 1))
        figures = self.fails("m1_m2_right_dummy_removed", "m1_m2_dummies", "a dummy .* is missing at the right end")
        self.assertEqual((figures["m1_m2_dummies_left"], figures["m1_m2_dummies_right"]), (1, 0))

    def test_swapped_fingers_move_the_centroids_by_the_hand_figure(self):
        figures = self.fails("m1_m2_gates_swapped", "m1_m2_centroid", "the gate-area centroids lie")

        # the first INP finger and the second INN finger from the left change inputs, and with
        # four fingers a side each centroid moves a quarter of their distance towards the other
        inp, inn = layouts.fingers(self.cell, "INP"), layouts.fingers(self.cell, "INN")
        distance_nm = (inn[1].box.center().x - inp[0].box.center().x) * self.cell.nm
        hand = distance_nm / len(inp) + distance_nm / len(inn)
        self.assertEqual((len(inp), len(inn)), (4, 4))
        self.assertEqual(distance_nm, 1260)
        self.assertAlmostEqual(figures["m1_m2_centroid_dx_nm"], hand, delta=0.5)
        self.assertAlmostEqual(hand, 630, delta=0.5)
        self.assertEqual(figures["m1_m2_centroid_dy_nm"], 0)

    def test_centroids_at_one_grid_step_and_just_past(self):
        status, figures, text = run(self.broken["m1_gates_shifted_one_step"])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["m1_m2_centroid_dx_nm"], layouts.GRID)
        figures = self.fails("m1_gates_shifted_past_one_step", "m1_m2_centroid", "the gate-area centroids lie .* beyond one grid step")
        self.assertEqual(figures["m1_m2_centroid_dx_nm"], layouts.GRID + 1)

    def test_a_drain_wider_by_one_grid_step_at_either_end(self):
        # each end of the row is a drain strip, of M2 on the left and of M1 on the right
        for end, larger, smaller in (("left", "m2", "m1"), ("right", "m1", "m2")):
            message = f"the drain of {larger.upper()} is larger than that of {smaller.upper()} by 20000 nm2"
            figures = self.fails(f"m1_m2_{end}_drain_widened", "m1_m2_drain_area", message)
            difference = figures[f"m1_m2_drain_area_{larger}_um2"] - figures[f"m1_m2_drain_area_{smaller}_um2"]
            self.assertAlmostEqual(difference, 0.02, delta=1e-9)

    def test_drain_areas_agree_with_the_netlist(self):
        # ad times m of each device in the committed netlist, a second source of the same figure
        _, figures, _ = run(self.clean)
        written = {}
        with open(NETLIST) as handle:
            for line in handle:
                fields = dict(re.findall(r"(\w+)=(\S+)", line))
                if line.startswith("XM"):
                    written[line.split()[0][1:].lower()] = float(fields["ad"]) * float(fields["m"])
        for name, *_ in layout_check.PAIRS:
            for device in name.split("_"):
                self.assertAlmostEqual(figures[f"{name}_drain_area_{device}_um2"], written[device], delta=1e-3, msg=device)


class Inputs(unittest.TestCase):
    def test_a_missing_gds(self):
        status, _, text = run(os.path.join(tempfile.gettempdir(), "nowhere", "comparator.gds"))
        self.assertEqual(status, 2)
        self.assertIn("is missing", text)

    def test_a_truncated_gds(self):
        with tempfile.TemporaryDirectory() as folder:
            clean = layouts.build(folder)
            cut = os.path.join(folder, "cut.gds")
            with open(clean, "rb") as source, open(cut, "wb") as target:
                data = source.read()
                target.write(data[: len(data) // 2])
            status, _, text = run(cut)
        self.assertEqual(status, 2)
        self.assertIn("cannot be read", text)

    def test_a_gds_without_labels(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bare.gds")
            layout = db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell("comparator")
            top.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 1000, 1000))
            layout.write(path)
            status, _, text = run(path)
        self.assertEqual(status, 2)
        self.assertIn("no net carries the label", text)


def device(gate, channel, left, width=150, bottom=0, top=1000):
    return layout_check.Device("NMOS", gate, channel, db.Polygon(db.Box(left, bottom, left + width, top)))


class Picks(unittest.TestCase):
    VSS, A = 1, 2

    def test_nearest_device_decides_in_either_order(self):
        row = [device(self.A, (self.A, self.A), 1000)]
        dummy = device(self.VSS, (self.VSS, self.VSS), 700)
        other = device(self.A, (self.VSS, self.VSS), 400)
        for others in ([dummy, other], [other, dummy]):
            self.assertEqual(layout_check.dummies_at_end(row, others, self.VSS, -1), 1)
        near_other = device(self.A, (self.VSS, self.VSS), 700)
        far_dummy = device(self.VSS, (self.VSS, self.VSS), 400)
        for others in ([near_other, far_dummy], [far_dummy, near_other]):
            self.assertEqual(layout_check.dummies_at_end(row, others, self.VSS, -1), 0)

    def test_a_dummy_of_another_width_or_band_is_not_the_row_end(self):
        row = [device(self.A, (self.A, self.A), 1000)]
        self.assertEqual(layout_check.dummies_at_end(row, [device(self.VSS, (self.VSS, self.VSS), 700, width=300)], self.VSS, -1), 0)
        self.assertEqual(layout_check.dummies_at_end(row, [device(self.VSS, (self.VSS, self.VSS), 700, bottom=5)], self.VSS, -1), 0)
        self.assertEqual(layout_check.dummies_at_end(row, [device(self.VSS, (self.VSS, self.VSS), 1300)], self.VSS, 1), 1)

    def test_the_net_most_devices_agree_on(self):
        self.assertEqual(layout_check.single(Counter([3, 3, 4]), "n"), 3)
        self.assertEqual(layout_check.single(Counter([4, 3, 3]), "n"), 3)
        with self.assertRaisesRegex(layout_check.CheckError, "cannot find the net n"):
            layout_check.single(Counter([3, 4]), "n")
        with self.assertRaisesRegex(layout_check.CheckError, "cannot find the net n"):
            layout_check.single(Counter(), "n")

    def test_the_hole_that_holds_most_devices(self):
        outer = db.Polygon(db.Box(0, 0, 10000, 10000))
        outer.insert_hole(db.Box(1000, 1000, 9000, 9000))
        small = db.Polygon(db.Box(20000, 0, 24000, 4000))
        small.insert_hole(db.Box(21000, 1000, 23000, 3000))
        devices = [device(0, (0, 0), 2000, bottom=4000, top=5000), device(0, (0, 0), 5000, bottom=4000, top=5000), device(0, (0, 0), 21500, bottom=1500, top=2500)]
        for pieces in ([outer, small], [small, outer]):
            self.assertEqual(max(layout_check.devices_held(pieces, devices)), 2)

    def test_gaps_along_a_ring(self):
        tap = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(300, 300, 9700, 9700))
        self.assertEqual(layout_check.gaps_along(db.Box(0, 0, 10000, 10000), 300, tap), [])
        cut = tap - db.Region(db.Box(-10, 5000, 310, 5005)) - db.Region(db.Box(5000, 9690, 5100, 10010))
        gaps = layout_check.gaps_along(db.Box(0, 0, 10000, 10000), 300, cut)
        self.assertEqual(sorted(max(g.width(), g.height()) for g in gaps), [5, 100])


if __name__ == "__main__":
    unittest.main()
