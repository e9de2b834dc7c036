import math
import os

import numpy as np

from waves import BenchError, attempt, load, main, run_dir, supply

COARSE = (-32e-3, 32e-3, 10)
FINE = (0.25e-3, 3)
SAME_INPUT = 1e-9


def bisection(inputs, splits, low, high, what):
    """Bracket of the input that splits the decisions, replayed from the recorded steps of one search."""
    start = (low, high)
    for step, (given, split) in enumerate(zip(inputs, splits), 1):
        middle = (low + high) / 2
        if not (math.isfinite(given) and math.isfinite(split)):
            raise BenchError(f"step {step} of the {what} search has no finite input or decision")
        if abs(given - middle) > SAME_INPUT:
            raise BenchError(f"step {step} of the {what} search was made at {given * 1e3:.5g} mV, not at {middle * 1e3:.5g} mV")
        if split > 0:
            high = middle
        else:
            low = middle
    if low == start[0] or high == start[1]:
        raise BenchError(f"the {what} search never split the decisions between {start[0] * 1e3:.5g} and {start[1] * 1e3:.5g} mV")
    return low, high


def searches(inputs, splits, vdd):
    """Offset of the first search, its shift in the second search and the count of steps not yet at the rails."""
    low, high, steps = COARSE
    half, fine_steps = FINE
    if len(inputs) != steps + fine_steps or len(splits) != steps + fine_steps:
        raise BenchError(f"the search recorded {len(inputs)} inputs and {len(splits)} decisions, not {steps + fine_steps}")
    first = bisection(inputs[:steps], splits[:steps], low, high, "first")
    centre = sum(first) / 2
    second = bisection(inputs[steps:], splits[steps:], centre - half, centre + half, "second")
    resolution = (high - low) / 2**steps
    shift = abs(sum(second) / 2 - centre)
    if shift > resolution + SAME_INPUT:
        raise BenchError(
            f"the second search of the same sample split at {sum(second) / 2 * 1e3:.5g} mV against {centre * 1e3:.5g} mV, "
            f"more than the {resolution * 1e3:.4g} mV step apart")
    # a step near the metastable point may still be regenerating at the read time, and its sign is
    # its decision, because a residual input that small moves the bracket by less than the step
    undecided = int(np.sum(np.abs(splits) < vdd / 2))
    return centre, shift, undecided


def compute():
    vdd = supply()
    traces = load(os.path.join(run_dir(), "offset_search.raw"), ["inputs", "splits"])
    found = attempt(searches, traces["inputs"], traces["splits"], vdd)
    if isinstance(found, BenchError):
        return dict.fromkeys(("offset_mv", "offset_size_mv", "repeat_shift_mv", "undecided_steps"), found)
    centre, shift, undecided = found
    return {"offset_mv": centre * 1e3, "offset_size_mv": abs(centre) * 1e3, "repeat_shift_mv": shift * 1e3, "undecided_steps": undecided}


if __name__ == "__main__":
    main(compute)
