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


def cycles(decided, pattern=PATTERN, clock=CLOCK):
    """Inputs that step 200 ps after each high phase, and outputs that rise 300 ps into it as `decided` says."""
    t = timeline(clock[-1][1] + 1e-9)
    inp = np.full_like(t, pattern[0])
    for cycle, level in enumerate(pattern[1:], start=1):
        inp[t >= clock[cycle - 1][1] + 200e-12] = level
    outp = np.zeros_like(t)
    outn = np.zeros_like(t)
    for (rise, fall), sign in zip(clock, decided):
        interval = [(rise + 300e-12, fall + 100e-12)]
        if sign in (1, 2):
            outp = np.maximum(outp, pulses(t, interval, VDD))
        if sign in (-1, 2):
            outn = np.maximum(outn, pulses(t, interval, VDD))
    return {
        "time": t,
        "v(clk)": pulses(t, clock, VDD),
        "v(inp)": inp,
        "v(inn)": np.full_like(t, VCM),
        "v(outp)": outp,
        "v(outn)": outn,
    }


def decide(w):
    return memory.decisions(w["time"], w["v(clk)"], w["v(inp)"], w["v(inn)"], w["v(outp)"], w["v(outn)"], VDD)


RIGHT = [1, -1, -1, 1, 1, -1, -1, 1]


class Decisions(unittest.TestCase):
    def test_all_right(self):
        results = decide(cycles(RIGHT))
        self.assertEqual([expected for expected, _ in results], RIGHT)
        self.assertEqual(memory.wrong_decisions(results), 0)

    def test_wrong_decision_after_full_scale(self):
        decided = list(RIGHT)
        decided[1] = 1
        results = decide(cycles(decided))
        self.assertEqual(results[1], (-1, 1))
        self.assertEqual(memory.wrong_decisions(results), 1)

    def test_undecided_cycle_is_wrong(self):
        decided = list(RIGHT)
        decided[3] = 0
        results = decide(cycles(decided))
        self.assertEqual(results[3], (1, 0))
        self.assertEqual(memory.wrong_decisions(results), 1)

    def test_both_outputs_high_is_wrong(self):
        decided = list(RIGHT)
        decided[7] = 2
        results = decide(cycles(decided))
        self.assertEqual(results[7], (1, 0))
        self.assertEqual(memory.wrong_decisions(results), 1)

    def test_output_rising_once_clk_falls_is_ignored(self):
        w = cycles(RIGHT)
        fall = CLOCK[0][1]
        w["v(outn)"] = np.maximum(w["v(outn)"], pulses(w["time"], [(fall + 20e-12, fall + 300e-12)], VDD))
        self.assertEqual(memory.wrong_decisions(decide(w)), 0)

    def test_output_rising_late_in_the_high_phase_counts(self):
        w = cycles(RIGHT)
        fall = CLOCK[0][1]
        w["v(outn)"] = np.maximum(w["v(outn)"], pulses(w["time"], [(fall - 100e-12, fall + 300e-12)], VDD))
        self.assertEqual(decide(w)[0], (1, 0))

    def test_run_with_fewer_cycles(self):
        with self.assertRaisesRegex(waves.BenchError, "CLK in cycle 8 never crosses"):
            decide(cycles(RIGHT[:7], PATTERN[:7], CLOCK[:7]))

    def test_run_that_stops_in_a_high_phase(self):
        w = cycles(RIGHT)
        stop = w["time"] <= CLOCK[-1][1] - 1e-9
        with self.assertRaisesRegex(waves.BenchError, "cycle 8 never crosses .* downwards"):
            decide({name: trace[stop] for name, trace in w.items()})

    def test_clock_that_stays_below_the_read_level(self):
        w = cycles(RIGHT)
        third = (w["time"] > CLOCK[2][0] - 100e-12) & (w["time"] < CLOCK[2][1] + 100e-12)
        w["v(clk)"][third] *= 0.8
        with self.assertRaisesRegex(waves.BenchError, "cycle 3 does not reach 90% of VDD"):
            decide(w)

    def test_input_at_the_threshold(self):
        pattern = list(PATTERN)
        pattern[5] = VCM
        with self.assertRaisesRegex(waves.BenchError, "threshold in cycle 6"):
            decide(cycles(RIGHT, pattern))


class Compute(RunFolder):
    vdd = VDD

    def test_count(self):
        decided = list(RIGHT)
        decided[1] = 1
        decided[3] = -1
        write_raw(os.path.join(self.folder, "memory.raw"), cycles(decided))
        self.assertEqual(memory.compute(), {"wrong_decisions": 2})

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
