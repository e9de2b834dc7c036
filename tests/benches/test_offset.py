import os
import unittest

import numpy as np

from .support import CASES, RunFolder, main_fails, write_raw

import offset

VDD = 1.8


def search(threshold, redrawn=None, swing=VDD):
    """Inputs and decisions of both searches as the deck makes them, for a comparator that splits at
    `threshold`; `redrawn` moves the threshold before the second search."""
    inputs, splits = [], []

    def run(low, high, steps, at):
        for _ in range(steps):
            middle = (low + high) / 2
            inputs.append(middle)
            splits.append(swing if middle > at else -swing)
            low, high = (low, middle) if middle > at else (middle, high)
        return (low + high) / 2

    low, high, steps = offset.COARSE
    centre = run(low, high, steps, threshold)
    half, fine_steps = offset.FINE
    run(centre - half, centre + half, fine_steps, threshold if redrawn is None else redrawn)
    return np.array(inputs), np.array(splits)


class Search(unittest.TestCase):
    def test_offset_of_each_sign(self):
        for threshold in (4.37e-3, -12.01e-3):
            centre, shift, undecided = offset.searches(*search(threshold), VDD)
            self.assertAlmostEqual(centre, threshold, delta=offset.COARSE[1] / 2 ** offset.COARSE[2])
            self.assertEqual(undecided, 0)
            self.assertLessEqual(shift, 62.5e-6 + 1e-12)

    def test_resolution_is_a_tenth_of_a_millivolt_or_finer(self):
        low, high, steps = offset.COARSE
        self.assertLessEqual((high - low) / 2**steps, 0.1e-3)
        half, fine_steps = offset.FINE
        self.assertLessEqual(2 * half / 2**fine_steps, 0.1e-3)

    def test_offset_just_inside_and_past_the_range(self):
        centre, _, _ = offset.searches(*search(31.9e-3), VDD)
        self.assertGreater(centre, 31.8e-3)
        with self.assertRaisesRegex(offset.BenchError, "never split"):
            offset.searches(*search(32.1e-3), VDD)
        with self.assertRaisesRegex(offset.BenchError, "never split"):
            offset.searches(*search(-32.1e-3), VDD)

    def test_second_search_that_moves(self):
        # a sample whose mismatch is drawn again gives another threshold
        with self.assertRaisesRegex(offset.BenchError, "never split"):
            offset.searches(*search(3e-3, redrawn=3.4e-3), VDD)
        with self.assertRaisesRegex(offset.BenchError, "more than"):
            offset.searches(*search(3e-3, redrawn=3.1e-3), VDD)

    def test_step_made_at_another_input(self):
        inputs, splits = search(1e-3)
        inputs[4] += 1e-6
        with self.assertRaisesRegex(offset.BenchError, "step 5 of the first search"):
            offset.searches(inputs, splits, VDD)

    def test_undecided_steps_are_counted_and_kept(self):
        inputs, splits = search(2e-3, swing=0.3)
        centre, _, undecided = offset.searches(inputs, splits, VDD)
        self.assertEqual(undecided, len(inputs))
        self.assertAlmostEqual(centre, 2e-3, delta=62.5e-6)

    def test_short_or_broken_record(self):
        inputs, splits = search(1e-3)
        with self.assertRaisesRegex(offset.BenchError, "recorded 12 inputs"):
            offset.searches(inputs[:-1], splits[:-1], VDD)
        splits[2] = np.nan
        with self.assertRaisesRegex(offset.BenchError, "no finite"):
            offset.searches(inputs, splits, VDD)


class Figures(RunFolder):
    def write(self, threshold):
        inputs, splits = search(threshold)
        write_raw(os.path.join(self.folder, "offset_search.raw"), {"inputs": inputs, "splits": splits}, plot="Constant values")

    def test_figures_of_a_negative_offset(self):
        self.write(-2.2e-3)
        figures = offset.compute()
        self.assertAlmostEqual(figures["offset_mv"], -2.2, delta=0.0625)
        self.assertAlmostEqual(figures["offset_size_mv"], 2.2, delta=0.0625)

    def test_search_that_never_splits_leaves_no_value(self):
        self.write(40e-3)
        figures = offset.compute()
        self.assertTrue(all(isinstance(value, offset.BenchError) for value in figures.values()))

    def test_missing_raw_file(self):
        main_fails(self, offset.compute, "is missing")

    def test_garbled_raw_file(self):
        with open(os.path.join(CASES, "garbled_raw.txt"), "rb") as source:
            text = source.read()
        with open(os.path.join(self.folder, "offset_search.raw"), "wb") as raw:
            raw.write(text)
        main_fails(self, offset.compute, "offset_search.raw")


if __name__ == "__main__":
    unittest.main()
