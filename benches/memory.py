import os

import numpy as np

from waves import BenchError, attempt, crossing, limit, load, main, run_dir, supply

NAMES = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
NODES = ["v(xdut.x)", "v(xdut.y)", "v(xdut.p)", "v(xdut.q)"]
QUIET = 0.1
CYCLES = 8
THRESHOLD = 1e-6
FULL_SCALE = 0.1


def settled(t, good, bad, level, start, end):
    """Earliest time from which `good` stays above and `bad` below `level` until `end`, or None
    where the phase ends undecided or decided the other way."""
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        raise BenchError(f"too few samples between {start:.4g} s and {end:.4g} s")
    times = t[inside]
    valid = (good[inside] > level) & (bad[inside] < level)
    if not valid[-1]:
        return None
    invalid = np.nonzero(~valid)[0]
    return times[0] if invalid.size == 0 else times[invalid[-1] + 1]


def decisions(t, clk, inp, inn, outp, outn, vdd, cycles=CYCLES):
    """Input and decision delay of each high phase: (INP - INN at the rising edge, delay), where
    the delay is None for a phase that ends undecided or with the wrong output high."""
    results = []
    after = t[0]
    for cycle in range(1, cycles + 1):
        what = f"CLK in cycle {cycle}"
        start = crossing(t, clk, vdd / 2, True, after=after, what=what)
        end = crossing(t, clk, vdd / 2, False, after=start, what=what)
        difference = float(np.interp(start, t, inp - inn))
        if abs(difference) < THRESHOLD:
            raise BenchError(f"the input is within {THRESHOLD:.0e} V of the threshold in cycle {cycle}")
        good, bad = (outp, outn) if difference > 0 else (outn, outp)
        time = settled(t, good, bad, vdd / 2, start, end)
        results.append((difference, None if time is None else time - start))
        after = end
    return results


def wrong_decisions(results, limit_s):
    """Phases whose decision is wrong, missing, or not yet settled at the delay limit."""
    return sum(1 for _, delay in results if delay is None or delay > limit_s)


def delay_after_full_scale(results):
    """Worst delay of a decision that follows a full-scale input."""
    delays = []
    for cycle, ((previous, _), (_, delay)) in enumerate(zip(results, results[1:]), start=2):
        if abs(previous) < FULL_SCALE:
            continue
        if delay is None:
            raise BenchError(f"cycle {cycle} follows a full-scale input and ends undecided, so its delay has no value")
        delays.append(delay)
    if not delays:
        raise BenchError("no decision follows a full-scale input")
    return max(delays)


def reset_shortfall(t, clk, nodes, vdd, cycles=CYCLES):
    """Largest distance of X, Y, P or Q below VDD where CLK starts to rise, after the first cycle."""
    worst_gap = 0.0
    after = crossing(t, clk, vdd / 2, False, what="CLK in cycle 1")
    for cycle in range(2, cycles + 1):
        start = crossing(t, clk, vdd / 2, True, after=after, what=f"CLK in cycle {cycle}")
        edge = crossing(t, clk, QUIET * vdd, True, after=after, what=f"CLK in cycle {cycle}")
        worst_gap = max(worst_gap, max(vdd - float(np.interp(edge, t, node)) for node in nodes))
        after = crossing(t, clk, vdd / 2, False, after=start, what=f"CLK in cycle {cycle}")
    return worst_gap


def idle_output(t, clk, outp, outn, vdd, cycles=CYCLES):
    """Higher output, as a share of VDD, over the second half of each low phase."""
    highest = 0.0
    after = t[0]
    for cycle in range(1, cycles):
        start = crossing(t, clk, vdd / 2, True, after=after, what=f"CLK in cycle {cycle}")
        fall = crossing(t, clk, vdd / 2, False, after=start, what=f"CLK in cycle {cycle}")
        rise = crossing(t, clk, vdd / 2, True, after=fall, what=f"CLK in cycle {cycle + 1}")
        window = (t >= (fall + rise) / 2) & (t <= rise)
        if window.sum() < 2:
            raise BenchError(f"too few samples in the low phase after cycle {cycle}")
        highest = max(highest, float(np.max(np.maximum(outp[window], outn[window]))))
        after = fall
    return highest / vdd


def compute():
    vdd = supply()
    limit_s = limit("delay_1mv") * 1e-12
    w = load(os.path.join(run_dir(), "memory.raw"), NAMES + NODES)
    results = decisions(w["time"], w["v(clk)"], w["v(inp)"], w["v(inn)"], w["v(outp)"], w["v(outn)"], vdd)
    delay = attempt(delay_after_full_scale, results)
    return {
        "wrong_decisions": wrong_decisions(results, limit_s),
        "full_scale_delay_ps": delay if isinstance(delay, BenchError) else delay * 1e12,
        "reset_mv": reset_shortfall(w["time"], w["v(clk)"], [w[name] for name in NODES], vdd) * 1e3,
        "idle_output": idle_output(w["time"], w["v(clk)"], w["v(outp)"], w["v(outn)"], vdd),
    }


if __name__ == "__main__":
    main(compute)
