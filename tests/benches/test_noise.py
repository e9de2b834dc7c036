import math
import os
import shutil
import unittest
from unittest import mock

import numpy as np
from scipy import special

from .support import RunFolder, main_fails, CASES, ROOT, write_raw

import noise
import waves

VDD = 1.8
OFFSET = 20e-6
LEVELS = [OFFSET + level * 1e-3 for level in sorted(noise.LEVELS_MV)]
NETLIST = os.path.join(CASES, "noise_comparator.spice")
HIGHS = [0, 1, 2, 9, 20, 26, 27, 28]


def expected_highs(sigma, centre=0.0, decisions=1000):
    return [int(round(decisions * special.ndtr((level - OFFSET - centre) / sigma))) for level in LEVELS]


def decision_vectors(highs, decisions, levels=LEVELS, split=0.5, clock=VDD):
    """Vectors of an S-curve run: at each level, `high` decisions with Y above X, the rest below."""
    inputs, splits = [], []
    for level, high in zip(levels, highs):
        inputs += [level] * decisions
        splits += [split] * high + [-split] * (decisions - high)
    inputs, splits = np.array(inputs), np.array(splits)
    return {"inputs": inputs, "splits": splits, "outputs": np.sign(splits) * VDD, "clocks": np.full_like(inputs, clock)}


def netlist_text():
    with open(NETLIST) as handle:
        return handle.read()


def cell(text=None):
    ports, body = noise.subcircuit(netlist_text() if text is None else text)
    transistors, resistors, _ = noise.elements(body)
    return noise.classify(ports, transistors, resistors)


class Fit(unittest.TestCase):
    def test_recovers_sigma_and_centre(self):
        fit = noise.probit_fit([level - OFFSET for level in LEVELS], expected_highs(0.3e-3, 0.05e-3), [1000] * len(LEVELS))
        self.assertAlmostEqual(fit["sigma"], 0.3e-3, delta=0.01e-3)
        self.assertAlmostEqual(fit["centre"], 0.05e-3, delta=0.005e-3)
        self.assertLess(fit["sigma_error"], 0.03e-3)

    def test_error_shrinks_with_the_count(self):
        levels = [level - OFFSET for level in LEVELS]
        few = noise.probit_fit(levels, [h // 40 for h in expected_highs(0.3e-3, decisions=1000)], [25] * len(levels))
        many = noise.probit_fit(levels, expected_highs(0.3e-3, decisions=1000), [1000] * len(levels))
        self.assertAlmostEqual(few["sigma_error"] / many["sigma_error"], math.sqrt(40), delta=1.5)

    def test_four_levels_fit_and_three_do_not(self):
        levels = [-0.4e-3, -0.2e-3, 0.2e-3, 0.4e-3]
        noise.probit_fit(levels, [3, 8, 20, 25], [28] * 4)
        with self.assertRaisesRegex(waves.BenchError, "only 3 levels"):
            noise.probit_fit(levels[:3], [3, 8, 20], [28] * 3)

    def test_curve_below_half_everywhere(self):
        with self.assertRaisesRegex(waves.BenchError, "never crosses 50 %"):
            noise.probit_fit([-0.4e-3, -0.2e-3, 0.2e-3, 0.4e-3], [0, 1, 5, 14], [28] * 4)

    def test_curve_above_half_everywhere(self):
        with self.assertRaisesRegex(waves.BenchError, "never crosses 50 %"):
            noise.probit_fit([-0.4e-3, -0.2e-3, 0.2e-3, 0.4e-3], [15, 20, 27, 28], [28] * 4)

    def test_curve_that_only_touches_half(self):
        with self.assertRaisesRegex(waves.BenchError, "never crosses 50 %"):
            noise.probit_fit([-0.4e-3, -0.2e-3, 0.2e-3, 0.4e-3], [2, 14, 14, 14], [28] * 4)

    def test_step_without_a_partly_decided_level(self):
        with self.assertRaisesRegex(waves.BenchError, "no level is partly decided"):
            noise.probit_fit([-0.4e-3, -0.2e-3, 0.2e-3, 0.4e-3], [0, 0, 28, 28], [28] * 4)

    def test_more_highs_than_decisions(self):
        with self.assertRaisesRegex(waves.BenchError, "more high decisions"):
            noise.probit_fit([-0.4e-3, -0.2e-3, 0.2e-3, 0.4e-3], [0, 10, 20, 29], [28] * 4)


class Decisions(unittest.TestCase):
    def test_counts_by_level(self):
        highs, counts, unresolved = noise.decisions_of(decision_vectors(HIGHS, 28), VDD, LEVELS)
        self.assertEqual(highs, HIGHS)
        self.assertEqual(counts, [28] * len(LEVELS))
        self.assertEqual(unresolved, 0)

    def test_levels_in_either_order(self):
        w = decision_vectors(HIGHS, 28)
        order = np.argsort(-w["inputs"], kind="stable")
        shuffled = {name: vector[order] for name, vector in w.items()}
        self.assertEqual(noise.decisions_of(shuffled, VDD, LEVELS)[0], HIGHS)
        self.assertEqual(noise.decisions_of(w, VDD, LEVELS[::-1])[0], HIGHS[::-1])

    def test_unresolved_just_inside_and_past_the_limit(self):
        inside = noise.RESOLVED * 1.01
        past = noise.RESOLVED * 0.99
        self.assertEqual(noise.decisions_of(decision_vectors(HIGHS, 28, split=inside), VDD, LEVELS)[2], 0)
        self.assertEqual(noise.decisions_of(decision_vectors(HIGHS, 28, split=past), VDD, LEVELS)[2], 28 * len(LEVELS))

    def test_decision_away_from_every_level(self):
        w = decision_vectors(HIGHS, 28)
        w["inputs"][5] += 1e-6
        with self.assertRaisesRegex(waves.BenchError, "no level of the S-curve"):
            noise.decisions_of(w, VDD, LEVELS)

    def test_outputs_against_the_latch(self):
        w = decision_vectors(HIGHS, 28, split=1.7)
        self.assertEqual(noise.decisions_of(w, VDD, LEVELS)[0], HIGHS)
        w["outputs"][3] = -w["outputs"][3]
        with self.assertRaisesRegex(waves.BenchError, "decision 4 has the outputs the other way round"):
            noise.decisions_of(w, VDD, LEVELS)

    def test_clock_low_at_the_read(self):
        w = decision_vectors(HIGHS, 28)
        w["clocks"][7] = 0.89 * VDD
        with self.assertRaisesRegex(waves.BenchError, "CLK is not high"):
            noise.decisions_of(w, VDD, LEVELS)

    def test_unresolved_share_at_and_past_the_limit(self):
        curve = {"levels": [level - OFFSET for level in LEVELS], "highs": HIGHS, "counts": [28] * len(LEVELS)}
        limit = int(noise.UNRESOLVED_SHARE * 28 * len(LEVELS))
        noise.noise_figures(dict(curve, unresolved=limit))
        with self.assertRaisesRegex(waves.BenchError, "unresolved"):
            noise.noise_figures(dict(curve, unresolved=limit + 1))


class Curve(RunFolder):
    vdd = VDD

    def path(self):
        return os.path.join(self.folder, "noise_curve.raw")

    def test_read_curve(self):
        write_raw(self.path(), decision_vectors(HIGHS, 28))
        curve = noise.read_curve(self.path(), VDD, OFFSET, 28)
        self.assertEqual(curve["highs"], HIGHS)
        self.assertAlmostEqual(curve["levels"][0], min(noise.LEVELS_MV) * 1e-3, delta=1e-12)

    def test_short_run(self):
        w = decision_vectors(HIGHS, 28)
        write_raw(self.path(), {name: vector[:-1] for name, vector in w.items()})
        with self.assertRaisesRegex(waves.BenchError, "not 28 at each"):
            noise.read_curve(self.path(), VDD, OFFSET, 28)

    def test_missing_raw_file(self):
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            noise.read_curve(self.path(), VDD, OFFSET, 28)

    def test_garbled_raw_file(self):
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), self.path())
        with self.assertRaisesRegex(waves.BenchError, "cannot be read|has no trace"):
            noise.read_curve(self.path(), VDD, OFFSET, 28)

    def test_main_exits_without_figures(self):
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), self.path())
        main_fails(self, lambda: {"noise_mv_rms": noise.read_curve(self.path(), VDD, OFFSET, 28)}, "raw file")


class Cell(unittest.TestCase):
    def test_groups_of_the_extracted_netlist(self):
        groups, roles, loads, _ = cell()
        sizes = {name: len(members) for name, members in groups.items()}
        self.assertEqual(sizes, {"pair": 8, "preamp_tail": 5, "mirror": 1, "latch_input": 12, "latch_tail": 4, "latch_nmos": 8, "latch_pmos": 8})
        self.assertEqual(roles, {name: name for name in noise.ROLES})
        self.assertEqual(sorted(loads), ["pre_n", "pre_p"])

    def test_sides_follow_the_terminals(self):
        groups, roles, _, _ = cell()
        for device in groups["latch_nmos"]:
            self.assertIn((device.gate, device.channel), [("y", {"x", "p"}), ("x", {"y", "q"})])
        for device in groups["latch_input"]:
            self.assertEqual(device.channel - {"ltail"}, {"p"} if device.gate == "pre_p" else {"q"})

    def test_renamed_nets_keep_their_roles(self):
        text = netlist_text().replace(" x ", " node_a ").replace(" y ", " node_b ")
        _, roles, _, _ = cell(text)
        self.assertEqual((roles["x"], roles["y"]), ("node_a", "node_b"))
        ports, body = noise.subcircuit(text)
        flat = noise.flatten(body, ports, roles)
        self.assertNotIn("node_a", flat)
        self.assertIn(" x y p ", flat)

    def test_missing_load(self):
        text = "\n".join(line for line in netlist_text().splitlines() if "res_xhigh" not in line or "pre_p" not in line)
        with self.assertRaisesRegex(waves.BenchError, "loads"):
            cell(text)

    def test_unknown_element(self):
        text = netlist_text().replace(".ends comparator", "L1 x y 1n\n.ends comparator")
        with self.assertRaisesRegex(waves.BenchError, "does not know"):
            cell(text)

    def test_device_the_bench_cannot_place(self):
        text = netlist_text().replace(".ends comparator", "X99 tail VDD x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends comparator")
        with self.assertRaisesRegex(waves.BenchError, "cannot place the devices X99"):
            cell(text)

        # a stray device on a preamp output spoils the latch input pair
        text = netlist_text().replace(".ends comparator", "X99 tail pre_p VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends comparator")
        with self.assertRaisesRegex(waves.BenchError, "latch input pair is not one net"):
            cell(text)

    def test_no_subcircuit(self):
        with self.assertRaisesRegex(waves.BenchError, "no complete subcircuit"):
            noise.subcircuit(netlist_text().replace(".ends comparator", ""))
        with self.assertRaisesRegex(waves.BenchError, "no complete subcircuit"):
            noise.subcircuit("* empty\n")


class Sizing(unittest.TestCase):
    def test_source_amplitude(self):
        self.assertAlmostEqual(noise.amplitude(2e-24, 10e-12), math.sqrt(1e-13), delta=1e-20)

    def test_noise_current_is_gated_off_in_the_operating_point(self):
        held, driven = noise.noise_current("x7", "p", "ltail", 2e-24, 10e-12)
        self.assertTrue(held.startswith("vnoise_x7 noise_x7 0 dc 0 trrandom(2 1e-11 0 "))
        self.assertAlmostEqual(float(held.split()[-2]), math.sqrt(1e-13), delta=1e-12)
        self.assertEqual(driven, "bnoise_x7 p ltail i=v(noise_x7)*v(noise_gate)")

    def test_noise_factor_limits(self):
        gm, temperature = 1e-3, 300.0
        scale = 4 * noise.BOLTZMANN * temperature * gm
        self.assertAlmostEqual(noise.noise_factor("pair", 1.3 * scale, gm, temperature), 1.3)
        noise.noise_factor("pair", 0.201 * scale, gm, temperature)
        noise.noise_factor("pair", 4.99 * scale, gm, temperature)
        for factor in (0.199, 5.01):
            with self.assertRaisesRegex(waves.BenchError, "far from any channel"):
                noise.noise_factor("pair", factor * scale, gm, temperature)
        with self.assertRaisesRegex(waves.BenchError, "far from any channel"):
            noise.noise_factor("pair", scale, 0.0, temperature)

    def test_balance_just_inside_and_past_the_limit(self):
        noise.balanced({"v(x)": np.array([0.8]), "v(y)": np.array([0.8 + 0.99 * noise.BALANCE_SPLIT])})
        with self.assertRaisesRegex(waves.BenchError, "decided latch"):
            noise.balanced({"v(x)": np.array([0.8 + 1.01 * noise.BALANCE_SPLIT]), "v(y)": np.array([0.8])})
        with self.assertRaisesRegex(waves.BenchError, "decided latch"):
            noise.balanced({"v(x)": np.array([0.8]), "v(y)": np.array([0.8 + 1.01 * noise.BALANCE_SPLIT])})

    def test_integration_window(self):
        t = np.linspace(0, 1e-9, 1001)
        clk = np.clip((t - 0.2e-9) / 50e-12, 0, 1) * VDD
        p = VDD - np.clip((t - 0.25e-9) / 100e-12, 0, None) * 0.7
        q = VDD - np.clip((t - 0.25e-9) / 100e-12, 0, None) * 0.3
        start, end = noise.integration_window(t, clk, p, q, VDD)
        self.assertAlmostEqual(t[start], 0.225e-9, delta=2e-12)
        self.assertAlmostEqual(t[end], 0.32e-9, delta=2e-12)
        with self.assertRaisesRegex(waves.BenchError, "never fall"):
            noise.integration_window(t, clk, np.full_like(t, VDD), np.full_like(t, VDD - 0.69), VDD)

    def test_too_many_levels_for_the_deck(self):
        noise.stimulus_lines(0.0, levels_mv=tuple(range(noise.MAX_LEVELS)))
        with self.assertRaisesRegex(waves.BenchError, "levels"):
            noise.stimulus_lines(0.0, levels_mv=tuple(range(noise.MAX_LEVELS + 1)))


class StaticNoise(RunFolder):
    def write_sweep(self, corner=500e6, gain=6.0, density=10e-9, stop=100e9):
        frequency = np.logspace(5, math.log10(stop), 241)
        response = gain / np.sqrt(1 + (frequency / corner) ** 2)
        write_raw(os.path.join(self.folder, "noise_static.raw"),
                  {"frequency": frequency, "onoise_spectrum": density * response, "inoise_spectrum": np.full_like(frequency, density)})

    def test_single_pole(self):
        self.write_sweep()
        value, gain, corner = noise.static_noise(self.folder)
        self.assertAlmostEqual(gain, 6.0, delta=1e-6)
        self.assertAlmostEqual(value, 10e-9 * math.sqrt(math.pi / 2 * 500e6), delta=0.01 * value)
        self.assertAlmostEqual(corner, 500e6, delta=0.05 * 500e6)

    def test_gain_that_never_falls(self):
        self.write_sweep(corner=1e15)
        with self.assertRaisesRegex(waves.BenchError, "never falls 3 dB"):
            noise.static_noise(self.folder)

    def test_missing_sweep(self):
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            noise.static_noise(self.folder)


class LoadSource(RunFolder):
    def test_variance_of_known_waves(self):
        t = np.linspace(0, 100e-9, 20001)
        traces = {"time": t}
        for index in range(1, 9):
            traces[f"v(a{index})"] = 0.3 + 0.01 * index * np.sin(2 * math.pi * t / 1e-9) + 0.5 * (t < 5e-9)
        path = os.path.join(self.folder, "noise_ktc.raw")
        write_raw(path, traces)
        expected = np.mean([(0.01 * index) ** 2 / 2 for index in range(1, 9)])
        self.assertAlmostEqual(noise.ktc_variance(path, 5e-9), expected, delta=0.01 * expected)

    def test_missing_resistor(self):
        t = np.linspace(0, 100e-9, 2001)
        path = os.path.join(self.folder, "noise_ktc.raw")
        write_raw(path, {"time": t, **{f"v(a{index})": np.sin(t * 1e9) for index in range(1, 8)}})
        with self.assertRaisesRegex(waves.BenchError, "no trace v\\(a8\\)"):
            noise.ktc_variance(path, 5e-9)


class Environment(RunFolder):
    def test_common_mode_default_and_set(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_VCM", None)
            self.assertEqual(noise.common_mode(), 0.9)
        with mock.patch.dict(os.environ, {"SIGNOFF_VCM": "0.775"}):
            self.assertEqual(noise.common_mode(), 0.775)
        with mock.patch.dict(os.environ, {"SIGNOFF_VCM": "low"}):
            with self.assertRaisesRegex(waves.BenchError, "not a number"):
                noise.common_mode()

    def test_missing_netlist(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": os.path.join(self.folder, "none.spice")}):
            with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
                noise.read_text("SIGNOFF_NETLIST")



class Count(unittest.TestCase):
    def test_count_grows_as_the_margin_shrinks(self):
        counts = [noise.decision_count(preamp, 0.6) for preamp in (0.2, 0.3, 0.366, 0.42)]
        self.assertEqual(counts[0], noise.DECISIONS)
        self.assertEqual(counts, sorted(counts))
        self.assertGreater(counts[2], 2 * noise.DECISIONS)

    def test_expected_figure_just_inside_and_past_the_limit(self):
        limit = 0.6
        edge = limit / noise.LATCH_SHARE
        self.assertEqual(noise.decision_count(edge * 0.999, limit), noise.MOST_DECISIONS)
        self.assertEqual(noise.decision_count(edge * 1.001, limit), noise.MOST_DECISIONS)
        self.assertLess(noise.decision_count(edge * 0.7, limit), noise.MOST_DECISIONS)

    def test_error_stays_a_fraction_of_the_margin(self):
        preamp, limit = 0.3, 0.6
        per_level = noise.decision_count(preamp, limit)
        self.assertLess(noise.DECISIONS, per_level)
        self.assertLess(per_level, noise.MOST_DECISIONS)
        total = per_level * len(noise.LEVELS_MV)
        expected = noise.LATCH_SHARE * preamp
        error = noise.ERROR_SCALE / math.sqrt(total) * expected
        self.assertLessEqual(noise.MARGIN_ERRORS * error, limit - expected)

    def test_locked_limit_is_read_in_millivolts(self):
        # the row's limit is 0.6 mV; a figure in volts against it would ask for the fewest decisions
        self.assertEqual(waves.limit("noise", path=os.path.join(ROOT, "signoff", "comparator.limits.toml")), 0.6)
        self.assertGreater(noise.decision_count(0.366, 0.6), noise.DECISIONS)

    def test_missing_figure_or_limit(self):
        for preamp, limit in ((0.0, 0.6), (0.3, 0.0), (math.nan, 0.6)):
            with self.assertRaisesRegex(waves.BenchError, "no decision count"):
                noise.decision_count(preamp, limit)


if __name__ == "__main__":
    unittest.main()
