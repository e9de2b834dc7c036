import os

import numpy as np

from waves import BenchError, crossing, load, main, run_dir, supply

NAMES = ["time", "v(clk)", "i(vdd)", "i(vclock_pin)"]
SKIP = 10e-9
CYCLES = 5
SETTLED = 1.5e-9
BEFORE_FALL = 0.2e-9


def whole_cycles(t, clk, vdd, skip=SKIP, cycles=CYCLES):
    """Start and end of `cycles` clock periods, rising edge to rising edge, from the first edge after `skip`."""
    edges = [crossing(t, clk, vdd / 2, True, after=skip, what="CLK")]
    for cycle in range(cycles):
        low = crossing(t, clk, vdd / 2, False, after=edges[-1], what=f"CLK in cycle {cycle + 1}")
        edges.append(crossing(t, clk, vdd / 2, True, after=low, what=f"CLK in cycle {cycle + 1}"))
    return edges[0], edges[-1]


def average(t, value, start, end):
    """Mean of a trace over [start, end], by the trapezoid rule on the simulator's own points."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(end, t, value)]))
    if times.size < 4:
        raise BenchError("too few samples over the averaged cycles")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


def currents(t, supply_current, pin_current, start, end):
    """The cell's VDD current (reference included) and the charge into CLK, each as an average
    current over whole cycles. Only the charge that flows into the pin counts, because the
    charge that returns on the falling edge goes to the chain's ground."""
    cell = average(t, -supply_current, start, end)
    clock = average(t, np.clip(pin_current, 0.0, None), start, end)
    return cell, clock


def hold(t, clk, supply_current, static, vdd, start, end):
    """Leakage of the decided latch: the cell's current late in each high phase from `start`
    to `end`, once the decision has settled, less the static current of the reset state."""
    held = []
    rise = start
    while rise < end:
        fall = crossing(t, clk, vdd / 2, False, after=rise, what="CLK")
        if fall - BEFORE_FALL <= rise + SETTLED:
            raise BenchError(f"the high phase from {rise:.4g} s is too short to hold a decision")
        held.append(average(t, -supply_current, rise + SETTLED, fall - BEFORE_FALL))
        rise = crossing(t, clk, vdd / 2, True, after=fall, what="CLK")
    return max(held) - static


def compute():
    vdd = supply()
    folder = run_dir()
    static = -float(load(os.path.join(folder, "power_op.raw"), ["i(vdd)"])["i(vdd)"][0])
    w = load(os.path.join(folder, "power.raw"), NAMES)
    start, end = whole_cycles(w["time"], w["v(clk)"], vdd)
    cell, clock = currents(w["time"], w["i(vdd)"], w["i(vclock_pin)"], start, end)
    return {
        "current_ua": (cell + clock) * 1e6,
        "cell_ua": cell * 1e6,
        "clock_ua": clock * 1e6,
        "static_ua": static * 1e6,
        "hold_ua": hold(w["time"], w["v(clk)"], w["i(vdd)"], static, vdd, start, end) * 1e6,
    }


if __name__ == "__main__":
    main(compute)
