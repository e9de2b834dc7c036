import unittest

import numpy as np

from . import support  # noqa: F401, puts benches/ on the path

import waves


class Crossing(unittest.TestCase):
    t = np.arange(6) * 1e-12

    def test_touch_of_the_level_is_no_crossing(self):
        v = np.array([0.0, 0.5, 0.0, 0.2, 1.0, 1.0])
        self.assertAlmostEqual(waves.crossing(self.t, v, 0.5, True), 3.375e-12, delta=1e-18)

    def test_falling_touch_is_no_crossing(self):
        v = np.array([1.0, 0.5, 1.0, 0.8, 0.0, 0.0])
        self.assertAlmostEqual(waves.crossing(self.t, v, 0.5, False), 3.375e-12, delta=1e-18)

    def test_crossing_through_a_sample_at_the_level(self):
        v = np.array([0.0, 0.5, 0.5, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(waves.crossing(self.t, v, 0.5, True), 1e-12, delta=1e-18)

    def test_touch_alone_never_crosses(self):
        v = np.array([0.0, 0.5, 0.0, 0.5, 0.0, 0.0])
        with self.assertRaisesRegex(waves.BenchError, "never crosses"):
            waves.crossing(self.t, v, 0.5, True)

    def test_crossing_before_after_is_skipped(self):
        v = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
        self.assertAlmostEqual(waves.crossing(self.t, v, 0.5, True, after=2e-12), 3.5e-12, delta=1e-18)


class FirstReach(unittest.TestCase):
    t = np.arange(6) * 1e-12

    def test_reach_in_the_first_step_is_interpolated(self):
        v = np.array([0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
        self.assertAlmostEqual(waves.first_reach(self.t, v, 0.25, 0.0, "OUT"), 0.25e-12, delta=1e-18)

    def test_reach_at_the_after_sample_returns_after(self):
        v = np.array([0.0, 0.0, 0.6, 1.0, 1.0, 1.0])
        self.assertEqual(waves.first_reach(self.t, v, 0.5, self.t[2], "OUT"), self.t[2])


if __name__ == "__main__":
    unittest.main()
