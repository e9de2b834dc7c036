import os

import numpy as np

from waves import BenchError, attempt, crossing, high_phases, limit, load, main, run_dir, settling, supply

NAMES = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
NODES = ["v(xdut.x)", "v(xdut.y)", "v(xdut.p)", "v(xdut.q)"]
QUIET = 0.1
CYCLES = 8
THRESHOLD = 1e-6
FULL_SCALE = 0.1


def decisions(t, clk, inp, inn, outp, outn, vdd, cycles=CYCLES):
    """Input and decision delay of each high phase: (INP - INN at the rising edge, delay), where
    the delay is None for a phase that ends undecided or with the wrong output high."""
    results = []
    for cycle, (start, end) in enumerate(high_phases(t, clk, vdd, cycles), start=1):
        difference = float(np.interp(start, t, inp - inn))
        if abs(difference) < THRESHOLD:
            raise BenchError(f"the input is within {THRESHOLD:.0e} V of the threshold in cycle {cycle}")
        good, bad = (outp, outn) if difference > 0 else (outn, outp)
        time = settling(t, good, bad, vdd / 2, start, end, f"the outputs in cycle {cycle}")
        results.append((difference, None if time is None else time - start))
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
    phases = high_phases(t, clk, vdd, cycles)
    worst_gap = 0.0
    for cycle, (_, previous_end) in enumerate(phases[:-1], start=2):
        edge = crossing(t, clk, QUIET * vdd, True, after=previous_end, what=f"CLK in cycle {cycle}")
        worst_gap = max(worst_gap, max(vdd - float(np.interp(edge, t, node)) for node in nodes))
    return worst_gap


def idle_output(t, clk, outp, outn, vdd, cycles=CYCLES):
    """Higher output, as a share of VDD, over the second half of each low phase."""
    phases = high_phases(t, clk, vdd, cycles)
    highest = 0.0
    for cycle, ((_, fall), (rise, _)) in enumerate(zip(phases, phases[1:]), start=1):
        window = (t >= (fall + rise) / 2) & (t <= rise)
        if window.sum() < 2:
            raise BenchError(f"too few samples in the low phase after cycle {cycle}")
        highest = max(highest, float(np.max(np.maximum(outp[window], outn[window]))))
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
