import math
import os
import re
import shutil
import tempfile
import threading
import time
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


def decision_vectors(highs, decisions, levels=LEVELS, split=0.5, clock=VDD, first_draw=0.0):
    """Vectors of an S-curve run: at each level, `high` decisions with Y above X, the rest below."""
    inputs, splits = [], []
    for level, high in zip(levels, highs):
        inputs += [level] * decisions
        splits += [split] * high + [-split] * (decisions - high)
    inputs, splits = np.array(inputs), np.array(splits)
    return {"inputs": inputs, "splits": splits, "outputs": np.sign(splits) * VDD, "clocks": np.full_like(inputs, clock),
            "draws": first_draw + np.arange(inputs.size) * 0.01}


def netlist_text():
    with open(NETLIST) as handle:
        return handle.read()


def cell(text=None):
    ports, body = noise.subcircuit(netlist_text() if text is None else text)
    transistors, resistors, _ = noise.elements(body)
    return noise.classify(ports, transistors, resistors)


def made_up_setup(resistances=None):
    """A setup of the netlist of the cases with round sizes, in place of a sizing run."""
    groups, roles, loads, _ = cell()
    return {
        "groups": groups, "roles": roles, "loads": loads, "offset": OFFSET,
        "points": {device.name: {"gm": 1e-4} for members in groups.values() for device in members},
        "factors": dict.fromkeys(groups, 1.0), "resistances": resistances or {"pre_p": 12e3, "pre_n": 12e3},
        "preroll": noise.PREROLL, "read_after": noise.READ_AFTER,
    }


def stimulus(folder):
    """Parameters of a part's stimulus file, and its levels and seeds in the deck's order."""
    with open(os.path.join(folder, "noise_stimulus.spice")) as handle:
        parameters = dict(re.findall(r"(?m)^\.csparam (\w+)=(\S+)$", handle.read()))
    count = int(parameters["levels"])
    return parameters, [float(parameters[f"level{index}"]) for index in range(1, count + 1)], [int(parameters[f"seed{index}"]) for index in range(1, count + 1)]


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

    def test_steep_curve_with_a_level_nine_sigma_out(self):
        # the decisions of the clean-clone CI run of fbf1de3 at ss_cold_low and 0.775 V
        levels = [-1e-3, -0.7e-3, -0.4e-3, -0.15e-3, 0.15e-3, 0.4e-3, 0.7e-3, 1e-3]
        fit = noise.probit_fit(levels, [0, 0, 0, 1, 16, 18, 18, 18], [18] * 8)
        self.assertAlmostEqual(fit["sigma"], 0.106e-3, delta=0.002e-3)
        self.assertLess(fit["sigma_error"], fit["sigma"])
        self.assertGreater(fit["sigma_error"], 0.1 * fit["sigma"])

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

    def test_noise_drawn_twice(self):
        w = decision_vectors(HIGHS, 28)
        w["draws"][40:42] = w["draws"][3:5]
        write_raw(self.path(), w)
        with self.assertRaisesRegex(waves.BenchError, "decisions 4 and 41 of the S-curve drew the same noise"):
            noise.read_curve(self.path(), VDD, OFFSET, 28)

    def test_one_value_twice_is_chance(self):
        w = decision_vectors(HIGHS, 28)
        w["draws"][40] = w["draws"][3]
        write_raw(self.path(), w)
        self.assertEqual(noise.read_curve(self.path(), VDD, OFFSET, 28)["highs"], HIGHS)

    def test_run_without_draws(self):
        w = decision_vectors(HIGHS, 28)
        del w["draws"]
        write_raw(self.path(), w)
        with self.assertRaisesRegex(waves.BenchError, "no trace draws"):
            noise.read_curve(self.path(), VDD, OFFSET, 28)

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


class LoadSources(unittest.TestCase):
    def lines(self, resistances):
        setup = made_up_setup(resistances)
        lines = noise.source_lines(setup["groups"], setup["points"], setup["factors"], resistances, setup["loads"], setup["roles"], 300.0, only={"load"})
        return lines, setup["loads"]

    def test_current_runs_from_vdd_into_its_own_output(self):
        # unequal loads in both orders, so that a source sized from the other side shows
        for resistances in ({"pre_p": 10e3, "pre_n": 20e3}, {"pre_p": 20e3, "pre_n": 10e3}):
            lines, loads = self.lines(resistances)
            self.assertEqual(sorted(loads), ["pre_n", "pre_p"])
            for side, name in loads.items():
                tag = name.lower()
                held = [line for line in lines if line.startswith(f"vnoise_{tag} ")]
                driven = [line for line in lines if line.startswith(f"bnoise_{tag} ")]
                self.assertEqual(len(held), 1)
                self.assertEqual(driven, [f"bnoise_{tag} VDD {side} i=v(noise_{tag})*v(noise_gate)"])
                expected = noise.amplitude(4 * noise.BOLTZMANN * 300.0 / resistances[side])
                self.assertAlmostEqual(float(held[0].split()[-2]), expected, delta=1e-5 * expected)

    def test_only_the_loads(self):
        lines, loads = self.lines({"pre_p": 10e3, "pre_n": 20e3})
        self.assertEqual(len(lines), 1 + 2 * len(loads))
        self.assertEqual(lines[0].split()[0], "vnoise_gate")


class Seeds(RunFolder):
    def header(self, text):
        with open(os.path.join(self.folder, "noise_header.spice"), "w") as handle:
            handle.write(text)

    def test_run_seed_from_the_header(self):
        self.header("* tt\n.param vdd=1.8\n.option seed=1 \n.temp 27\n")
        self.assertEqual(noise.run_seed(self.folder), 1)
        self.header(".option seed=107 reltol=1e-4\n")
        self.assertEqual(noise.run_seed(self.folder), 107)

    def test_header_without_one_seed(self):
        for text, words in ((".temp 27\n", "holds 0 seed options"),
                            (".option seed=1\n.option seed=2\n", "holds 2 seed options"),
                            (".option seed=1\n.options reltol=1e-4 seed=3\n", "holds 2 seed options"),
                            (".option seed=x1\n", "not a whole number"),
                            (".option seed=-4\n", "not a whole number")):
            self.header(text)
            with self.assertRaisesRegex(waves.BenchError, words):
                noise.run_seed(self.folder)

    def test_missing_header(self):
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            noise.run_seed(self.folder)

    def test_level_seeds_never_repeat(self):
        seen = {noise.level_seed(seed, index) for seed in range(1, 1001) for index in range(noise.MAX_LEVELS)}
        self.assertEqual(len(seen), 1000 * noise.MAX_LEVELS)
        self.assertEqual(noise.level_seed(1, 0), noise.MAX_LEVELS)

    def test_level_seed_at_and_past_the_largest(self):
        largest = (noise.LARGEST_SEED - noise.MAX_LEVELS + 1) // noise.MAX_LEVELS
        self.assertEqual(noise.level_seed(largest, noise.MAX_LEVELS - 1), noise.LARGEST_SEED)
        with self.assertRaisesRegex(waves.BenchError, "outside"):
            noise.level_seed(largest + 1, 0)
        for index in (-1, noise.MAX_LEVELS):
            with self.assertRaisesRegex(waves.BenchError, "no level"):
                noise.level_seed(1, index)

    def test_stimulus_pairs_each_level_with_its_seed(self):
        lines = noise.stimulus_lines(OFFSET, levels_mv=(0.4, -0.7, -0.15), seeds=(13, 9, 11))
        parameters = dict(line.split()[1].split("=") for line in lines if line.startswith(".csparam"))
        levels = [float(parameters[f"level{index}"]) for index in range(1, noise.MAX_LEVELS + 1)]
        seeds = [int(parameters[f"seed{index}"]) for index in range(1, noise.MAX_LEVELS + 1)]
        self.assertEqual(parameters["levels"], "3")
        self.assertEqual(seeds, [9, 11, 13] + [13] * (noise.MAX_LEVELS - 3))
        for level, expected in zip(levels, [-0.7, -0.15, 0.4, 0.4]):
            self.assertAlmostEqual(level, OFFSET + expected * 1e-3, delta=1e-12)
        with self.assertRaisesRegex(waves.BenchError, "2 seeds for 3 levels"):
            noise.stimulus_lines(OFFSET, levels_mv=(0.4, -0.7, -0.15), seeds=(13, 9))


class Processes(unittest.TestCase):
    def test_count_from_the_cores(self):
        with mock.patch.dict(os.environ):
            os.environ.pop(noise.PROCESSES_VARIABLE, None)
            with mock.patch.object(noise.os, "sched_getaffinity", return_value={0, 3}):
                self.assertEqual(noise.process_count(8), 2)
            with mock.patch.object(noise.os, "sched_getaffinity", return_value=set(range(16))):
                self.assertEqual(noise.process_count(8), 8)
                self.assertEqual(noise.process_count(5), 5)

    def test_count_from_the_variable(self):
        with mock.patch.object(noise.os, "sched_getaffinity", return_value={0}):
            for text, count in (("1", 1), ("3", 3), (" 8 ", 8), ("9", 8)):
                with mock.patch.dict(os.environ, {noise.PROCESSES_VARIABLE: text}):
                    self.assertEqual(noise.process_count(8), count)

    def test_garbled_variable(self):
        for text in ("0", "-2", "two", "1.5"):
            with mock.patch.dict(os.environ, {noise.PROCESSES_VARIABLE: text}):
                with self.assertRaisesRegex(waves.BenchError, "whole number of one or more"):
                    noise.process_count(8)


class Parts(RunFolder):
    """s_curve with ngspice replaced by a writer of decisions that follow the seed alone."""

    seed = 5
    decisions = 28

    def setUp(self):
        super().setUp()
        with open(os.path.join(self.folder, "noise_header.spice"), "w") as handle:
            handle.write(f".option seed={self.seed}\n")
        self.decks = []

    def fake_run(self, deck, folder, log):
        parameters, levels, seeds = stimulus(folder)
        self.assertEqual(int(parameters["decisions"]), self.decisions)
        self.assertTrue(os.path.isfile(os.path.join(folder, deck)))
        self.decks.append(folder)
        highs = [HIGHS[seed % noise.MAX_LEVELS] for seed in seeds]
        vectors = decision_vectors(highs, self.decisions, levels=levels, first_draw=1000.0 * min(seeds))
        write_raw(os.path.join(folder, deck.replace(".sp", ".raw")), vectors)

    def curve(self, processes):
        with mock.patch.object(noise, "run", side_effect=self.fake_run):
            return noise.s_curve(self.folder, made_up_setup(), VDD, 300.0, decisions=self.decisions, processes=processes)

    def test_same_curve_for_any_count(self):
        for processes in range(1, 9):
            self.decks = []
            curve = self.curve(processes)
            self.assertEqual(curve["highs"], HIGHS)
            self.assertEqual(curve["counts"], [self.decisions] * 8)
            self.assertEqual(len(self.decks), 8)
            self.assertEqual(sorted(os.path.basename(part) for part in self.decks), [f"noise_curve_{index}" for index in range(1, 9)])
            for part in self.decks:
                _, levels, seeds = stimulus(part)
                index = int(os.path.basename(part).split("_")[-1]) - 1
                self.assertEqual(len(levels), 1)
                self.assertAlmostEqual(levels[0], LEVELS[index], delta=1e-12)
                self.assertEqual(seeds, [noise.level_seed(self.seed, index)])

    def test_no_more_runs_side_by_side_than_the_count(self):
        running, most = [0], [0]
        lock = threading.Lock()

        def counting(deck, folder, log):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.02)
            self.fake_run(deck, folder, log)
            with lock:
                running[0] -= 1
        for processes in (1, 3):
            most[0] = 0
            with mock.patch.object(noise, "run", side_effect=counting):
                noise.s_curve(self.folder, made_up_setup(), VDD, 300.0, decisions=self.decisions, processes=processes)
            self.assertEqual(most[0], processes)


    def test_count_out_of_range(self):
        for processes in (0, 9):
            with self.assertRaisesRegex(waves.BenchError, "1 to 8 processes"):
                self.curve(processes)

    def test_failed_part(self):
        def failing(deck, folder, log):
            if folder.endswith("_2"):
                raise waves.BenchError(f"ngspice failed on {deck}")
            self.fake_run(deck, folder, log)
        with mock.patch.object(noise, "run", side_effect=failing):
            with self.assertRaisesRegex(waves.BenchError, "ngspice failed"):
                noise.s_curve(self.folder, made_up_setup(), VDD, 300.0, decisions=self.decisions, processes=3)

    def test_part_without_raw_file(self):
        def silent(deck, folder, log):
            if not folder.endswith("_2"):
                self.fake_run(deck, folder, log)
        with mock.patch.object(noise, "run", side_effect=silent):
            with self.assertRaisesRegex(waves.BenchError, "missing"):
                noise.s_curve(self.folder, made_up_setup(), VDD, 300.0, decisions=self.decisions, processes=2)

    def test_stale_raw_file_is_not_read(self):
        self.curve(2)
        with mock.patch.object(noise, "run"):
            with self.assertRaisesRegex(waves.BenchError, "missing"):
                noise.s_curve(self.folder, made_up_setup(), VDD, 300.0, decisions=self.decisions, processes=2)

    def test_merge_of_parts(self):
        part = lambda highs, unresolved=0, first=0.0: {"highs": highs, "counts": [28] * len(highs), "unresolved": unresolved,
                                                         "draws": [first + 0.01 * index for index in range(28 * len(highs))]}
        curve = noise.merged([([1, 3], part([1, 9], 2)), ([0, 2], part([0, 2], 1, first=5.0))], OFFSET, levels_mv=(-0.4, -0.15, 0.15, 0.4))
        self.assertEqual(curve["highs"], [0, 1, 2, 9])
        self.assertEqual(curve["unresolved"], 3)
        with self.assertRaisesRegex(waves.BenchError, "drew the same noise"):
            noise.merged([([1, 3], part([1, 9])), ([0, 2], part([0, 2]))], OFFSET, levels_mv=(-0.4, -0.15, 0.15, 0.4))
        with self.assertRaisesRegex(waves.BenchError, "run twice"):
            noise.merged([([1, 3], part([1, 9])), ([0, 1], part([0, 2], first=5.0))], OFFSET, levels_mv=(-0.4, -0.15, 0.15, 0.4))
        with self.assertRaisesRegex(waves.BenchError, r"levels \[3\]"):
            noise.merged([([1, 3], part([1, 9])), ([0], part([0], first=5.0))], OFFSET, levels_mv=(-0.4, -0.15, 0.15, 0.4))
        with self.assertRaisesRegex(waves.BenchError, "ran 1 levels, not 2"):
            noise.merged([([1, 3], part([1]))], OFFSET, levels_mv=(-0.4, -0.15, 0.15, 0.4))


class OneAndTwoProcesses(unittest.TestCase):
    """The bench's sizing and S-curve at tt on the netlist of the cases, the S-curve run by one
    ngspice process and by two. Two decisions a level keep it short; the fit still has a level
    partly decided."""

    decisions = 2

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
        with open(os.path.join(CASES, "noise_header_tt.spice")) as handle:
            header = handle.read().replace("{kit}", kit)
        with open(os.path.join(cls.folder, "header.spice"), "w") as handle:
            handle.write(header)
        # the start-up lines that sign-off gives ngspice
        with open(os.path.join(cls.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
        environment = {
            "SIGNOFF_DIR": cls.folder, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": os.path.join(cls.folder, "header.spice"),
            "SIGNOFF_NETLIST": NETLIST, "SPICE_USERINIT_DIR": cls.folder,
        }
        with mock.patch.dict(os.environ, environment):
            os.environ.pop("SIGNOFF_VCM", None)
            os.environ.pop(noise.PROCESSES_VARIABLE, None)
            setup = noise.sizing(cls.folder, 1.8, 300.15)
            cls.curves = {count: noise.s_curve(cls.folder, setup, 1.8, 300.15, decisions=cls.decisions, name=f"processes_{count}", processes=count)
                          for count in (1, 2)}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def decisions_by_level(self, count):
        splits = {}
        for part in range(1, len(noise.LEVELS_MV) + 1):
            w = waves.load(os.path.join(self.folder, f"processes_{count}_{part}", f"processes_{count}.raw"), ["inputs", "splits"])
            for level, split in zip(w["inputs"], w["splits"]):
                splits.setdefault(float(level), []).append(float(split))
        return splits

    def test_same_figures(self):
        one, two = (noise.curve_figures(self.curves[count]) for count in (1, 2))
        self.assertIsInstance(one["noise_mv_rms"], float)
        self.assertEqual(one, two)

    def test_same_decisions(self):
        one, two = self.decisions_by_level(1), self.decisions_by_level(2)
        self.assertEqual(len(one), len(noise.LEVELS_MV))
        self.assertEqual(one, two)
        for count in (1, 2):
            self.assertTrue(os.path.isdir(os.path.join(self.folder, f"processes_{count}_8")))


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
