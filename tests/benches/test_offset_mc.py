import math
import os
import shutil
import tempfile
import unittest

import numpy as np

from . import support  # noqa: F401  benches on the path

import offset_mc


class Draw(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def sample(self, name, text):
        os.makedirs(os.path.join(self.folder, name))
        with open(os.path.join(self.folder, name, "post.log"), "w") as log:
            log.write(text)

    def test_samples_by_number(self):
        self.sample("tt_vcm_0.9_sample_2", "offset_mv = -1.5\noffset_size_mv = 1.5\n")
        self.sample("tt_vcm_0.9_sample_10", "offset_mv = 3.25\n")
        self.sample("tt_vcm_0.9", "offset_mv = 0.03\n")
        self.assertEqual(offset_mc.offsets(self.folder), {2: -1.5, 10: 3.25})

    def test_missing_folder_or_log(self):
        with self.assertRaisesRegex(offset_mc.BenchError, "is missing"):
            offset_mc.offsets(os.path.join(self.folder, "none"))
        os.makedirs(os.path.join(self.folder, "tt_sample_1"))
        with self.assertRaisesRegex(offset_mc.BenchError, "cannot be read"):
            offset_mc.offsets(self.folder)

    def test_sample_without_value(self):
        self.sample("tt_sample_1", "note: offset_mv has no value: the first search never split\n")
        with self.assertRaisesRegex(offset_mc.BenchError, "0 offset_mv lines"):
            offset_mc.offsets(self.folder)

    def test_garbled_value(self):
        self.sample("tt_sample_1", "offset_mv = 1.2.3\n")
        with self.assertRaisesRegex(offset_mc.BenchError, "not a number"):
            offset_mc.offsets(self.folder)

    def test_sample_under_two_conditions(self):
        self.sample("tt_sample_1", "offset_mv = 1\n")
        self.sample("tt_vcm_0.775_sample_1", "offset_mv = 2\n")
        with self.assertRaisesRegex(offset_mc.BenchError, "twice"):
            offset_mc.offsets(self.folder)


class Spread(unittest.TestCase):
    def test_sigma_and_interval(self):
        values = list(np.random.default_rng(7).normal(0.0, 4.0, 40))
        mean, sigma, low, high = offset_mc.spread(values)
        self.assertAlmostEqual(sigma, float(np.std(values, ddof=1)))
        # 40 samples: the 95 % interval of sigma is about -18 % to +28 %
        self.assertAlmostEqual(low / sigma, 0.819, delta=0.005)
        self.assertAlmostEqual(high / sigma, 1.284, delta=0.005)

    def test_too_few_samples(self):
        with self.assertRaisesRegex(offset_mc.BenchError, "too few"):
            offset_mc.spread([1.0, 2.0])
        self.assertTrue(math.isfinite(offset_mc.spread([1.0, 2.0, 4.0])[1]))

    def test_pairs_need_the_same_samples(self):
        self.assertEqual(offset_mc.paired({1: 0.0, 2: 1.0}, {2: 3.0, 1: 1.0}), [1, 2])
        with self.assertRaisesRegex(offset_mc.BenchError, "different samples"):
            offset_mc.paired({1: 0.0, 2: 1.0}, {1: 0.0})
        with self.assertRaisesRegex(offset_mc.BenchError, "different samples"):
            offset_mc.paired({1: 0.0}, {1: 0.0, 3: 1.0})


if __name__ == "__main__":
    unittest.main()
