import os
import shutil
import unittest

import numpy as np

from .support import RunFolder, main_fails, CASES, pulses, timeline, write_raw

import memory
import waves

VDD = 1.8
VCM = 0.9
PERIOD = 5e-9
CLOCK = [(1.1e-9 + cycle * PERIOD, 3.6e-9 + cycle * PERIOD) for cycle in range(8)]
PATTERN = [1.4, VCM - 1e-3, 0.4, VCM + 1e-3] * 2


def cycles(decided, pattern=PATTERN, clock=CLOCK, delays=None):
    """Inputs that step 200 ps after each high phase, and outputs that rise as `decided` says,
    crossing VDD/2 at the given delay after CLK (325 ps unless given)."""
    delays = delays or [325e-12] * len(clock)
    t = timeline(clock[-1][1] + 1e-9)
    inp = np.full_like(t, pattern[0])
    for cycle, level in enumerate(pattern[1:], start=1):
        inp[t >= clock[cycle - 1][1] + 200e-12] = level
    outp = np.zeros_like(t)
    outn = np.zeros_like(t)
    for (rise, fall), sign, delay in zip(clock, decided, delays):
        # the clock crosses VDD/2 half an edge after `rise`, the output half an edge after its start
        interval = [(rise + delay, fall + 100e-12)]
        if sign in (1, 2):
            outp = np.maximum(outp, pulses(t, interval, VDD))
        if sign in (-1, 2):
            outn = np.maximum(outn, pulses(t, interval, VDD))
    w = {
        "time": t,
        "v(clk)": pulses(t, clock, VDD),
        "v(inp)": inp,
        "v(inn)": np.full_like(t, VCM),
        "v(outp)": outp,
        "v(outn)": outn,
    }
    w.update({name: np.full_like(t, VDD) for name in memory.NODES})
    return w


def dip(w, name, depth, center, width=100e-12):
    """A node pulled `depth` below VDD around `center`."""
    w[name] = w[name] - depth * np.exp(-(((w["time"] - center) / width) ** 2))


def decide(w):
    return memory.decisions(w["time"], w["v(clk)"], w["v(inp)"], w["v(inn)"], w["v(outp)"], w["v(outn)"], VDD)


RIGHT = [1, -1, -1, 1, 1, -1, -1, 1]
LIMIT = 450e-12


class Decisions(unittest.TestCase):
    def test_all_right(self):
        results = decide(cycles(RIGHT))
        self.assertEqual([int(np.sign(difference)) for difference, _ in results], RIGHT)
        for _, delay in results:
            self.assertAlmostEqual(delay, 325e-12, delta=2e-12)
        self.assertEqual(memory.wrong_decisions(results, LIMIT), 0)

    def test_wrong_decision_after_full_scale(self):
        decided = list(RIGHT)
        decided[1] = 1
        results = decide(cycles(decided))
        self.assertIsNone(results[1][1])
        self.assertEqual(memory.wrong_decisions(results, LIMIT), 1)

    def test_undecided_cycle_is_wrong(self):
        decided = list(RIGHT)
        decided[3] = 0
        results = decide(cycles(decided))
        self.assertIsNone(results[3][1])
        self.assertEqual(memory.wrong_decisions(results, LIMIT), 1)

    def test_both_outputs_high_is_wrong(self):
        decided = list(RIGHT)
        decided[7] = 2
        results = decide(cycles(decided))
        self.assertIsNone(results[7][1])
        self.assertEqual(memory.wrong_decisions(results, LIMIT), 1)

    def test_decision_just_inside_and_just_past_the_limit(self):
        for delay, wrong in ((LIMIT - 5e-12, 0), (LIMIT + 5e-12, 1)):
            delays = [325e-12] * 8
            delays[1] = delay
            results = decide(cycles(RIGHT, delays=delays))
            self.assertAlmostEqual(results[1][1], delay, delta=2e-12)
            self.assertEqual(memory.wrong_decisions(results, LIMIT), wrong, delay)

    def test_slow_decision_that_settles_before_clk_falls_is_still_wrong(self):
        # the earlier bench read at the falling edge and passed this case
        delays = [325e-12] * 8
        delays[5] = 1.5e-9
        self.assertEqual(memory.wrong_decisions(decide(cycles(RIGHT, delays=delays)), LIMIT), 1)

    def test_output_rising_once_clk_falls_is_ignored(self):
        w = cycles(RIGHT)
        fall = CLOCK[0][1]
        w["v(outn)"] = np.maximum(w["v(outn)"], pulses(w["time"], [(fall + 30e-12, fall + 300e-12)], VDD))
        self.assertEqual(memory.wrong_decisions(decide(w), LIMIT), 0)

    def test_output_rising_late_in_the_high_phase_counts(self):
        w = cycles(RIGHT)
        fall = CLOCK[0][1]
        w["v(outn)"] = np.maximum(w["v(outn)"], pulses(w["time"], [(fall - 100e-12, fall + 300e-12)], VDD))
        self.assertIsNone(decide(w)[0][1])

    def test_run_with_fewer_cycles(self):
        with self.assertRaisesRegex(waves.BenchError, "CLK in cycle 8 never crosses"):
            decide(cycles(RIGHT[:7], PATTERN[:7], CLOCK[:7]))

    def test_run_that_stops_in_a_high_phase(self):
        w = cycles(RIGHT)
        stop = w["time"] <= CLOCK[-1][1] - 1e-9
        with self.assertRaisesRegex(waves.BenchError, "cycle 8 never crosses .* downwards"):
            decide({name: trace[stop] for name, trace in w.items()})

    def test_input_at_the_threshold(self):
        pattern = list(PATTERN)
        pattern[5] = VCM
        with self.assertRaisesRegex(waves.BenchError, "threshold in cycle 6"):
            decide(cycles(RIGHT, pattern))


class FullScaleDelay(unittest.TestCase):
    def test_worst_delay_after_full_scale_in_both_orders(self):
        for slow in (1, 7):
            delays = [325e-12] * 8
            delays[slow] = 420e-12
            delays[8 - slow] = 380e-12
            results = decide(cycles(RIGHT, delays=delays))
            self.assertAlmostEqual(memory.delay_after_full_scale(results), 420e-12, delta=2e-12)

    def test_delay_of_a_full_scale_decision_is_not_counted(self):
        delays = [325e-12] * 8
        delays[2] = 600e-12
        results = decide(cycles(RIGHT, delays=delays))
        self.assertAlmostEqual(memory.delay_after_full_scale(results), 325e-12, delta=2e-12)

    def test_undecided_phase_after_full_scale_has_no_delay(self):
        decided = list(RIGHT)
        decided[3] = 0
        with self.assertRaisesRegex(waves.BenchError, "cycle 4 follows a full-scale input and ends undecided"):
            memory.delay_after_full_scale(decide(cycles(decided)))


class Reset(unittest.TestCase):
    def shortfall(self, w):
        return memory.reset_shortfall(w["time"], w["v(clk)"], [w[name] for name in memory.NODES], VDD)

    def test_full_reset(self):
        self.assertAlmostEqual(self.shortfall(cycles(RIGHT)), 0.0, delta=1e-9)

    def test_worst_node_and_cycle_in_both_orders(self):
        for first, second in ((15e-3, 8e-3), (8e-3, 15e-3)):
            w = cycles(RIGHT)
            dip(w, "v(xdut.p)", first, CLOCK[2][0])
            dip(w, "v(xdut.y)", second, CLOCK[5][0])
            self.assertAlmostEqual(self.shortfall(w), 15e-3, delta=0.3e-3)

    def test_shortfall_at_the_first_edge_is_not_counted(self):
        # the run starts from an operating point, not from a reset
        w = cycles(RIGHT)
        dip(w, "v(xdut.q)", 50e-3, CLOCK[0][0])
        self.assertAlmostEqual(self.shortfall(w), 0.0, delta=1e-6)


class IdleOutput(unittest.TestCase):
    def idle(self, w):
        return memory.idle_output(w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], VDD)

    def test_quiet_low_phases(self):
        self.assertAlmostEqual(self.idle(cycles(RIGHT)), 0.0, delta=1e-9)

    def test_output_that_rises_late_in_a_low_phase(self):
        w = cycles(RIGHT)
        rise = CLOCK[4][0]
        w["v(outn)"] = np.maximum(w["v(outn)"], pulses(w["time"], [(rise - 700e-12, rise - 400e-12)], 0.3 * VDD))
        self.assertAlmostEqual(self.idle(w), 0.3, delta=0.01)

    def test_output_falling_early_in_a_low_phase_is_not_counted(self):
        # the decided output is still falling in the first half of the low phase
        self.assertAlmostEqual(self.idle(cycles(RIGHT)), 0.0, delta=1e-9)


class Limit(RunFolder):
    def write(self, text):
        path = os.path.join(self.folder, "limits.toml")
        with open(path, "w") as limits:
            limits.write(text)
        return path

    def test_locked_delay_limit(self):
        self.assertEqual(waves.limit("delay_1mv"), 450.0)

    def test_missing_garbled_and_incomplete_limits(self):
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            waves.limit("delay_1mv", path=os.path.join(self.folder, "none.toml"))
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            waves.limit("delay_1mv", path=self.write("[[spec]\nname = "))
        with self.assertRaisesRegex(waves.BenchError, "has no row delay_1mv"):
            waves.limit("delay_1mv", path=self.write('[[spec]]\nname = "tau_reg"\nmax = 60\n'))
        with self.assertRaisesRegex(waves.BenchError, "has no max"):
            waves.limit("delay_1mv", path=self.write('[[spec]]\nname = "delay_1mv"\nmin = 60\n'))


class Compute(RunFolder):
    vdd = VDD

    def test_count_and_delay(self):
        decided = list(RIGHT)
        decided[1] = 1
        delays = [325e-12] * 8
        delays[3] = 500e-12
        write_raw(os.path.join(self.folder, "memory.raw"), cycles(decided, delays=delays))
        figures = memory.compute()
        self.assertEqual(figures["wrong_decisions"], 2)
        self.assertIsInstance(figures["full_scale_delay_ps"], waves.BenchError)
        self.assertIn("cycle 2 follows a full-scale input and ends undecided", str(figures["full_scale_delay_ps"]))
        decided[1] = -1
        write_raw(os.path.join(self.folder, "memory.raw"), cycles(decided, delays=delays))
        figures = memory.compute()
        self.assertEqual(figures["wrong_decisions"], 1)
        self.assertAlmostEqual(figures["full_scale_delay_ps"], 500.0, delta=2.0)

    def test_garbled_raw_file(self):
        shutil.copy(os.path.join(CASES, "garbled_raw.txt"), os.path.join(self.folder, "memory.raw"))
        with self.assertRaisesRegex(waves.BenchError, "cannot be read"):
            memory.compute()

    def test_missing_raw_file(self):
        with self.assertRaisesRegex(waves.BenchError, "missing"):
            memory.compute()

    def test_missing_trace(self):
        w = cycles(RIGHT)
        del w["v(outn)"]
        write_raw(os.path.join(self.folder, "memory.raw"), w)
        with self.assertRaisesRegex(waves.BenchError, "no trace v\\(outn\\)"):
            memory.compute()

    def test_main_exits_without_figures(self):
        main_fails(self, memory.compute, "missing")


if __name__ == "__main__":
    unittest.main()
