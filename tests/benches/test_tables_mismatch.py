import csv
import math
import os
import unittest

from .support import ROOT

import offset_hand

TABLE = os.path.join(ROOT, "tables", "mismatch.csv")
DEVICE = ("nfet_01v8_lvt", "4", "0.3")
# three standard errors of a sigma from 200 draws, 1/sqrt(2N) each
TOLERANCE = 3 / math.sqrt(2 * 200)


def table_row(path, device, w, l):
    with open(path) as handle:
        lines = handle.read().splitlines()
    rows = [row for row in csv.DictReader(lines[1:]) if (row["device"], row["w"], row["l"]) == (device, w, l)]
    if len(rows) != 1:
        raise AssertionError(f"{path} holds {len(rows)} rows for {device} {w} x {l}")
    return rows[0]


class TableAgainstKit(unittest.TestCase):
    def test_threshold_sigma_follows_the_kit_expression(self):
        root = os.environ.get("PDK_ROOT")
        self.assertTrue(root and os.path.isdir(os.path.join(root, offset_hand.KIT)), "PDK_ROOT does not hold the kit")
        row = table_row(TABLE, *DEVICE)
        self.assertEqual(int(row["samples"]), 200)
        kit = offset_hand.Kit.at(root, {"process": "tt", "res": None, "cap": None})
        expected = kit.vth_sigma(f"sky130_fd_pr__{DEVICE[0]}", float(DEVICE[1]), float(DEVICE[2]), 1) * 1e3
        found = float(row["sigma_vt_mv"])
        self.assertLess(abs(found / expected - 1), TOLERANCE, f"table {found} mV, kit {expected:.4g} mV")


if __name__ == "__main__":
    unittest.main()
