import contextlib
import io
import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

import klayout.db as db

from .support import ROOT

sys.path.insert(0, os.path.join(ROOT, "doc"))

import picture

SCRIPT = os.path.join(ROOT, "doc", "picture.py")


def write_gds(path, shapes=True, tops=1):
    """A small cell with a device and a wire under one instance, or without shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("device")
    if shapes:
        device.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
        device.shapes(layout.layer(66, 20)).insert(db.Box(900, -200, 1100, 1200))
    for index in range(tops):
        top = layout.create_cell(f"sample{index}")
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(500, 500))))
        if shapes:
            top.shapes(layout.layer(68, 20)).insert(db.Box(0, 3000, 4000, 3300))
    layout.write(path)


def png_width(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    return int.from_bytes(header[16:20], "big")


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.gds = os.path.join(self.folder, "sample.gds")
        self.png = os.path.join(self.folder, "sample.png")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_script(self, *extra):
        return subprocess.run([sys.executable, SCRIPT, self.gds, self.png, *extra],
                              capture_output=True, text=True, timeout=120)

    def fails(self, words):
        result = self.run_script()
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(words, result.stderr)
        self.assertFalse(os.path.exists(self.png))

    def test_small_cell_gives_a_small_png(self):
        write_gds(self.gds)
        result = self.run_script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(os.path.getsize(self.png), picture.LIMIT)
        self.assertEqual(png_width(self.png), 1600)

    def test_width_is_taken(self):
        write_gds(self.gds)
        result = self.run_script("--width", "400")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(png_width(self.png), 400)

    def test_missing_file_fails(self):
        self.fails("cannot be read")

    def test_garbled_file_fails(self):
        with open(self.gds, "wb") as handle:
            handle.write(random.Random(7).randbytes(24))
        self.fails("cannot be read")

    def test_no_top_cell_fails(self):
        db.Layout().write(self.gds)
        self.fails("holds no top cell")

    def test_two_top_cells_fail(self):
        write_gds(self.gds, tops=2)
        self.fails("holds 2 top cells")

    def test_empty_top_cell_fails(self):
        write_gds(self.gds, shapes=False)
        self.fails("is empty")

    def test_cell_without_drawn_layers_fails(self):
        layout = db.Layout()
        layout.create_cell("marker").shapes(layout.layer(66, 13)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(self.gds)
        self.fails("no shapes on the layers drawn")


class Limit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.gds = os.path.join(self.folder, "sample.gds")
        self.png = os.path.join(self.folder, "sample.png")
        write_gds(self.gds)
        with contextlib.redirect_stdout(io.StringIO()):
            picture.draw(self.gds, self.png, 800)
        self.size = os.path.getsize(self.png)
        os.remove(self.png)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_one_byte_under_the_limit_passes(self):
        with mock.patch.object(picture, "LIMIT", self.size + 1), contextlib.redirect_stdout(io.StringIO()):
            picture.draw(self.gds, self.png, 800)
        self.assertEqual(os.path.getsize(self.png), self.size)

    def test_at_the_limit_fails_and_writes_nothing(self):
        with mock.patch.object(picture, "LIMIT", self.size):
            with self.assertRaisesRegex(picture.PictureError, f"takes {self.size} bytes"):
                picture.draw(self.gds, self.png, 800)
        self.assertFalse(os.path.exists(self.png))
