import os

import numpy as np

from waves import BenchError, crossing, load, main, run_dir, supply

NAMES = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
CYCLES = 8
READ_LEVEL = 0.9
THRESHOLD = 1e-6


def decisions(t, clk, inp, inn, outp, outn, vdd, cycles=CYCLES):
    """Expected and decided sign of each high phase, +1, -1, or 0 where neither or both outputs are high."""
    results = []
    after = t[0]
    for cycle in range(1, cycles + 1):
        what = f"CLK in cycle {cycle}"
        start = crossing(t, clk, vdd / 2, True, after=after, what=what)
        end = crossing(t, clk, vdd / 2, False, after=start, what=what)

        # read where CLK starts to fall, before the reset devices conduct
        read = crossing(t, clk, READ_LEVEL * vdd, False, after=start, what=what)
        if read > end:
            raise BenchError(f"{what} does not reach {READ_LEVEL:.0%} of VDD")

        difference = float(np.interp(start, t, inp - inn))
        if abs(difference) < THRESHOLD:
            raise BenchError(f"the input is within {THRESHOLD:.0e} V of the threshold in cycle {cycle}")
        positive = np.interp(read, t, outp) > vdd / 2
        negative = np.interp(read, t, outn) > vdd / 2
        results.append((int(np.sign(difference)), int(positive) - int(negative)))
        after = end
    return results


def wrong_decisions(results):
    return sum(1 for expected, decided in results if decided != expected)


def compute():
    vdd = supply()
    w = load(os.path.join(run_dir(), "memory.raw"), NAMES)
    results = decisions(w["time"], w["v(clk)"], w["v(inp)"], w["v(inn)"], w["v(outp)"], w["v(outn)"], vdd)
    return {"wrong_decisions": wrong_decisions(results)}


if __name__ == "__main__":
    main(compute)
