import os
import re
import shutil
import tempfile
import unittest
from unittest import mock

import numpy as np

from .support import CASES, write_raw

import noise
import noise_check

VDD = 1.8
OFFSET = 20e-6
LEVELS = [OFFSET + level * 1e-3 for level in sorted(noise.LEVELS_MV)]
HIGHS = [0, 1, 2, 9, 20, 26, 27, 28]
DECISIONS = 28


def figure(sigma, error):
    return {"sigma": sigma, "error": error, "decisions": 480, "runs": 1}


def settled_figures(**errors):
    """Figures of every variant whose ratios have small standard errors, with the relative
    errors given by name put in."""
    figures = {name: figure(1.0, 0.001) for name in noise_check.ROUND}
    figures["noise"] = figure(1.0, 0.0)
    for name, error in errors.items():
        figures[name] = figure(1.0, error)
    return figures


def curve(highs=HIGHS, first_draw=0.0, levels=None):
    levels = levels or [level - OFFSET for level in LEVELS]
    return {"levels": levels, "highs": list(highs), "counts": [DECISIONS] * len(levels), "unresolved": 0,
            "draws": [first_draw + 0.01 * index for index in range(DECISIONS * len(levels))]}


def decision_vectors(highs, levels, first_draw):
    inputs, splits = [], []
    for level, high in zip(levels, highs):
        inputs += [level] * DECISIONS
        splits += [0.5] * high + [-0.5] * (DECISIONS - high)
    inputs, splits = np.array(inputs), np.array(splits)
    return {"inputs": inputs, "splits": splits, "outputs": np.sign(splits) * VDD, "clocks": np.full_like(inputs, VDD),
            "draws": first_draw + np.arange(inputs.size) * 0.01}


def made_up_setup():
    with open(os.path.join(CASES, "noise_comparator.spice")) as handle:
        ports, body = noise.subcircuit(handle.read())
    transistors, resistors, _ = noise.elements(body)
    groups, roles, loads, _ = noise.classify(ports, transistors, resistors)
    return {
        "groups": groups, "roles": roles, "loads": loads, "offset": OFFSET,
        "points": {device.name: {"gm": 1e-4} for members in groups.values() for device in members},
        "factors": dict.fromkeys(groups, 1.0), "resistances": {"pre_p": 12e3, "pre_n": 12e3},
        "preroll": noise.PREROLL, "read_after": noise.READ_AFTER,
    }


class StoppingRule(unittest.TestCase):
    checks = list(noise_check.CHECKS)

    def test_first_round_runs_every_variant(self):
        self.assertEqual(noise_check.wanted({}, self.checks, 0), set(noise_check.ROUND))
        self.assertEqual(noise_check.wanted({}, ["preamp"], 0), {"preamp_only"})

    def test_error_just_under_the_target_stops(self):
        figures = settled_figures(preamp_only=0.0299)
        self.assertEqual(noise_check.wanted(figures, self.checks, 3), set())

    def test_error_just_over_the_target_runs_on(self):
        figures = settled_figures(preamp_only=0.0301)
        self.assertEqual(noise_check.wanted(figures, self.checks, 3), {"preamp_only"})

    def test_undecided_ratio_runs_on_under_the_target(self):
        figures = settled_figures(preamp_only=0.028)
        figures["preamp_only"]["sigma"] = 1.044
        self.assertEqual(noise_check.wanted(figures, ["preamp"], 4), {"preamp_only"})
        figures["preamp_only"]["sigma"] = 1.040
        self.assertEqual(noise_check.wanted(figures, ["preamp"], 4), set())
        figures["preamp_only"]["sigma"] = 1.17
        self.assertEqual(noise_check.wanted(figures, ["preamp"], 4), set())
        figures["preamp_only"]["sigma"] = 1.044
        self.assertEqual(noise_check.wanted(figures, ["preamp"], 8, most_rounds=8), set())

    def test_both_errors_of_a_ratio_count(self):
        # 0.0212 and 0.0212 give 0.02998, 0.0213 and 0.0213 give 0.03012
        self.assertEqual(noise_check.wanted(settled_figures(fine_step=0.0212, bench=0.0212), ["step"], 2), set())
        self.assertEqual(noise_check.wanted(settled_figures(fine_step=0.0213, bench=0.0213), ["step"], 2), {"fine_step", "bench"})

    def test_shared_bench_runs_on_for_either_check(self):
        self.assertEqual(noise_check.wanted(settled_figures(long_preroll=0.0301), self.checks, 1), {"long_preroll", "bench"})
        self.assertEqual(noise_check.wanted(settled_figures(fine_step=0.0301), self.checks, 1), {"fine_step", "bench"})

    def test_unchosen_check_is_not_run(self):
        self.assertEqual(noise_check.wanted(settled_figures(fine_step=0.05), ["preamp", "preroll"], 1), set())

    def test_cap_ends_the_runs(self):
        figures = settled_figures(fine_step=0.05)
        self.assertEqual(noise_check.wanted(figures, self.checks, 7, most_rounds=8), {"fine_step", "bench"})
        self.assertEqual(noise_check.wanted(figures, self.checks, 8, most_rounds=8), set())

    def test_undecided_at_the_cap_fails_plainly(self):
        text, good = noise_check.outcome(1.06, 0.0301, 8, 8)
        self.assertFalse(good)
        self.assertEqual(text, "undecided: the standard error 0.030 is above 0.03 after 8 of 8 rounds")
        text, good = noise_check.outcome(1.0, 0.0299, 5, 8)
        self.assertTrue(good)
        self.assertEqual(text, "inside the 10% band")

    def test_inside_at_the_cap_with_too_wide_an_error_fails(self):
        text, good = noise_check.outcome(1.0, 0.0301, 8, 8)
        self.assertFalse(good)
        text, good = noise_check.outcome(1.0, 0.04, 8, 8)
        self.assertFalse(good)
        self.assertEqual(text, "inside the 10% band, but the standard error 0.040 is above 0.03 after 8 of 8 rounds")
        text, good = noise_check.outcome(1.3, 0.04, 8, 8)
        self.assertFalse(good)
        self.assertEqual(text, "outside the 10% band, but the standard error 0.040 is above 0.03 after 8 of 8 rounds")

    def test_seeds_are_fixed_and_never_shared(self):
        seeds = [noise_check.seed_of(name, index) for name in noise_check.ROUND for index in range(noise_check.MOST_ROUNDS * 5)]
        self.assertEqual(len(set(seeds)), len(seeds))
        levels = [noise.level_seed(seed, index) for seed in seeds for index in range(noise.MAX_LEVELS)]
        self.assertEqual(len(set(levels)), len(levels))
        self.assertEqual(noise_check.seed_of("fine_step", 0), 1001)
        with self.assertRaises(noise_check.CheckError):
            noise_check.seed_of("bench", noise_check.SEED_SPACING - 1)


class Verdict(unittest.TestCase):
    spread = 0.02
    nudge = 1e-6

    def test_upper_edge_from_inside(self):
        edge = 1 + noise_check.BAND - noise_check.SIGMAS * self.spread
        self.assertEqual(noise_check.verdict(edge - self.nudge, self.spread), "inside")
        self.assertEqual(noise_check.verdict(edge + self.nudge, self.spread), "undecided")

    def test_upper_edge_from_outside(self):
        edge = 1 + noise_check.BAND + noise_check.SIGMAS * self.spread
        self.assertEqual(noise_check.verdict(edge + self.nudge, self.spread), "outside")
        self.assertEqual(noise_check.verdict(edge - self.nudge, self.spread), "undecided")

    def test_lower_edge_from_inside(self):
        edge = 1 - noise_check.BAND + noise_check.SIGMAS * self.spread
        self.assertEqual(noise_check.verdict(edge + self.nudge, self.spread), "inside")
        self.assertEqual(noise_check.verdict(edge - self.nudge, self.spread), "undecided")

    def test_lower_edge_from_outside(self):
        edge = 1 - noise_check.BAND - noise_check.SIGMAS * self.spread
        self.assertEqual(noise_check.verdict(edge - self.nudge, self.spread), "outside")
        self.assertEqual(noise_check.verdict(edge + self.nudge, self.spread), "undecided")

    def test_ratio_in_both_orders(self):
        larger, smaller = figure(0.6, 0.006), figure(0.5, 0.005)
        value, spread = noise_check.ratio(larger, smaller)
        self.assertAlmostEqual(value, 1.2)
        self.assertAlmostEqual(spread, 1.2 * 0.01 * np.sqrt(2))
        self.assertEqual(noise_check.verdict(value, spread), "outside")
        value, spread = noise_check.ratio(smaller, larger)
        self.assertAlmostEqual(value, 0.5 / 0.6)
        self.assertEqual(noise_check.verdict(value, spread), "outside")

    def test_reference_without_scatter(self):
        value, spread = noise_check.ratio(figure(0.39, 0.0117), figure(0.366, 0.0))
        self.assertAlmostEqual(spread, value * 0.03)

    def test_no_ratio_of_a_zero_figure(self):
        with self.assertRaises(noise_check.CheckError):
            noise_check.ratio(figure(0.4, 0.01), figure(0.0, 0.0))

    def test_interval_across_an_edge_is_undecided(self):
        text, good = noise_check.outcome(1.08, 0.025, 4)
        self.assertFalse(good)
        self.assertIn("crosses an edge", text)
        text, good = noise_check.outcome(1.2, 0.02, 4)
        self.assertFalse(good)
        self.assertEqual(text, "outside the 10% band")


class Pooling(unittest.TestCase):
    def test_runs_add_up(self):
        pooled = noise_check.pooled([curve(), curve([1, 1, 3, 10, 18, 27, 28, 28], first_draw=5.0)])
        self.assertEqual(pooled["highs"], [1, 2, 5, 19, 38, 53, 55, 56])
        self.assertEqual(pooled["counts"], [2 * DECISIONS] * 8)
        self.assertEqual(len(pooled["draws"]), 2 * DECISIONS * 8)

    def test_runs_at_other_levels(self):
        other = curve(first_draw=5.0, levels=[level * 2 for level in curve()["levels"]])
        with self.assertRaisesRegex(noise_check.CheckError, "different levels"):
            noise_check.pooled([curve(), other])

    def test_runs_that_drew_the_same_noise(self):
        with self.assertRaisesRegex(noise_check.CheckError, "drew the same noise"):
            noise_check.pooled([curve(), curve()])

    def test_one_value_of_two_runs_alike_is_chance(self):
        other = curve(first_draw=5.0)
        other["draws"][7] = curve()["draws"][100]
        self.assertEqual(len(noise_check.pooled([curve(), other])["draws"]), 2 * DECISIONS * 8)

    def test_run_without_draws(self):
        garbled = curve(first_draw=5.0)
        del garbled["draws"]
        with self.assertRaisesRegex(noise_check.CheckError, "no draws"):
            noise_check.pooled([curve(), garbled])

    def test_run_short_of_a_level(self):
        garbled = curve(first_draw=5.0)
        garbled["highs"] = garbled["highs"][:-1]
        with self.assertRaisesRegex(noise_check.CheckError, "one count at each level"):
            noise_check.pooled([curve(), garbled])

    def test_no_runs(self):
        with self.assertRaisesRegex(noise_check.CheckError, "no runs"):
            noise_check.pooled([])

    def test_pooled_curve_without_a_crossing(self):
        with self.assertRaisesRegex(noise_check.CheckError, "gives no figure"):
            noise_check.fitted([curve([0] * 8)])


class Parts(unittest.TestCase):
    """One run of a variant with ngspice replaced by a writer of a curve."""

    seed = 2003

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.base = os.path.join(self.folder, "base")
        os.makedirs(self.base)
        with open(os.path.join(self.base, "noise_header.spice"), "w") as handle:
            handle.write(".include models.spice\n.option seed=1 \n.temp 125\n")
        with open(os.path.join(self.base, "noise_cell.spice"), "w") as handle:
            handle.write("* cell\n")
        self.decks = []
        self.environment = mock.patch.dict(os.environ, {"SIGNOFF_VCM": "0.9"})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        shutil.rmtree(self.folder)

    def stimulus(self, folder):
        with open(os.path.join(folder, "noise_stimulus.spice")) as handle:
            parameters = dict(re.findall(r"(?m)^\.csparam (\w+)=(\S+)$", handle.read()))
        count = int(parameters["levels"])
        return [float(parameters[f"level{index}"]) for index in range(1, count + 1)], [int(parameters[f"seed{index}"]) for index in range(1, count + 1)]

    def good_run(self, deck, folder, log):
        self.decks.append(folder)
        levels, seeds = self.stimulus(folder)
        index = int(folder.rsplit("_", 1)[1]) - 1
        write_raw(os.path.join(folder, deck.replace(".sp", ".raw")), decision_vectors(HIGHS[index:index + len(levels)], levels, 1000.0 * min(seeds)))

    def part(self, run, header=None):
        if header is not None:
            with open(os.path.join(self.base, "noise_header.spice"), "w") as handle:
                handle.write(header)
        work = os.path.join(self.folder, "fine_step_1")
        with mock.patch.object(noise, "run", side_effect=run):
            return noise_check.part(self.base, work, made_up_setup(), VDD, 398.15, noise.STEP / 5, DECISIONS, None, self.seed), work

    def test_one_level_a_process_one_at_a_time_and_a_seed_of_its_own(self):
        result, work = self.part(self.good_run)
        self.assertEqual(result["highs"], HIGHS)
        self.assertEqual(self.decks, [os.path.join(work, f"noise_curve_{index}") for index in range(1, 9)])
        with open(os.path.join(work, "noise_header.spice")) as handle:
            self.assertIn(f".option seed={self.seed} \n", handle.read())
        seeds = [self.stimulus(deck)[1] for deck in self.decks]
        self.assertEqual(seeds, [[noise.level_seed(self.seed, index)] for index in range(noise.MAX_LEVELS)])

    def test_missing_curve(self):
        with self.assertRaisesRegex(noise_check.CheckError, "missing"):
            self.part(lambda deck, folder, log: None)

    def test_garbled_curve(self):
        def garbled(deck, folder, log):
            shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(folder, deck.replace(".sp", ".raw")))
        with self.assertRaisesRegex(noise_check.CheckError, "cannot be read|has no trace"):
            self.part(garbled)

    def test_curve_short_of_decisions(self):
        def short(deck, folder, log):
            levels, seeds = self.stimulus(folder)
            vectors = decision_vectors(HIGHS, levels, 1000.0 * min(seeds))
            write_raw(os.path.join(folder, deck.replace(".sp", ".raw")), {name: vector[:-1] for name, vector in vectors.items()})
        with self.assertRaisesRegex(noise_check.CheckError, "not 28 at each"):
            self.part(short)

    def test_header_without_one_seed(self):
        with self.assertRaisesRegex(noise_check.CheckError, "0 seed options"):
            self.part(self.good_run, header=".temp 125\n")
        with self.assertRaisesRegex(noise_check.CheckError, "2 seed options"):
            self.part(self.good_run, header=".option seed=1\n.option seed=2\n")

    def test_missing_cell(self):
        os.remove(os.path.join(self.base, "noise_cell.spice"))
        with self.assertRaises(OSError):
            self.part(self.good_run)


class BenchFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "command.log")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_figures(self):
        self.write("note: offset_mv has no value: none\nnoise_mv_rms = 0.511\nnoise_error_mv = 0.038\n")
        self.assertEqual(noise_check.figures_of(self.path), {"noise_mv_rms": 0.511, "noise_error_mv": 0.038})

    def test_garbled_figure(self):
        self.write("noise_mv_rms = 0.5x1\n")
        with self.assertRaisesRegex(noise_check.CheckError, "unparsed line"):
            noise_check.figures_of(self.path)

    def test_no_noise_figure(self):
        self.write("ktc_ratio = 0.975\n")
        with self.assertRaisesRegex(noise_check.CheckError, "no noise figure"):
            noise_check.figures_of(self.path)

    def test_missing_log(self):
        with self.assertRaisesRegex(noise_check.CheckError, "cannot be read"):
            noise_check.figures_of(self.path)


if __name__ == "__main__":
    unittest.main()
