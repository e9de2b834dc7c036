import math
import os
import sys
import tomllib

import numpy as np

LIMITS = "signoff/comparator.limits.toml"


class BenchError(Exception):
    pass


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_VDD is missing or not a number") from error


def load(path, names):
    """Traces of a raw file by name; time comes back under 'time'."""
    from spicelib import RawRead

    if not os.path.isfile(path):
        raise BenchError(f"raw file {path} is missing")
    try:
        raw = RawRead(path, verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        traces = {}
        for name in names:
            key = found.get(name.lower())
            if key is None:
                raise BenchError(f"raw file {path} has no trace {name}")
            traces[name] = np.real(np.asarray(raw.get_trace(key).get_wave(), dtype=complex))
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"raw file {path} cannot be read: {error}") from error
    for name, wave in traces.items():
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise BenchError(f"trace {name} of {path} is empty or not finite")
    return traces


def crossing(t, v, level, rising, after=0.0, what="signal"):
    """First time after `after` at which v passes `level` in the given direction.

    A trace that only touches the level and turns back does not cross it."""
    side = np.sign(v - level) if rising else np.sign(level - v)
    before = None
    for i in range(max(int(np.searchsorted(t, after)) - 1, 0), len(t)):
        if side[i] < 0:
            before = i
        elif side[i] > 0 and before is not None:
            j = before + 1
            a, b = v[before] - level, v[j] - level
            return t[before] + (t[j] - t[before]) * a / (a - b)
    raise BenchError(f"{what} never crosses {level:.4g} V {'upwards' if rising else 'downwards'} after {after:.4g} s")


def first_reach(t, v, level, after, what):
    """First time after `after` at which v reaches `level` or more."""
    mask = (t >= after) & (v >= level)
    if not mask.any():
        raise BenchError(f"{what} never reaches {level:.4g} after {after:.4g} s")
    i = int(np.argmax(mask))
    if i == 0 or t[i - 1] < after:
        return t[i]
    a, b = v[i - 1] - level, v[i] - level
    return t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)


def settling(t, good, bad, level, start, end, what):
    """Earliest time from which `good` stays above and `bad` below `level` until `end`, or None
    where the phase ends undecided or decided the other way."""
    inside = (t >= start) & (t <= end)
    if not inside.any():
        raise BenchError(f"no samples of {what} between {start:.4g} s and {end:.4g} s")
    times = t[inside]
    valid = (good[inside] > level) & (bad[inside] < level)
    if not valid[-1]:
        return None
    last_invalid = np.nonzero(~valid)[0]
    if last_invalid.size == 0:
        return times[0]
    return times[last_invalid[-1] + 1]


def settled_time(t, good, bad, level, start, end, what):
    """As `settling`, but a phase that ends undecided is an error."""
    time = settling(t, good, bad, level, start, end, what)
    if time is None:
        raise BenchError(f"{what} is not decided by the end of the phase")
    return time


def high_phases(t, clk, vdd, count):
    """Rising and falling CLK crossings of VDD/2 of the first `count` high phases."""
    phases = []
    after = t[0]
    for cycle in range(1, count + 1):
        what = f"CLK in cycle {cycle}"
        rise = crossing(t, clk, vdd / 2, True, after=after, what=what)
        after = crossing(t, clk, vdd / 2, False, after=rise, what=what)
        phases.append((rise, after))
    return phases


def limit(row, bound="max", path=LIMITS):
    """A bound of a row of the locked specification."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the limits file {path} cannot be read: {error}") from error
    for entry in rows:
        if entry.get("name") == row:
            value = entry.get(bound)
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                return float(value)
            raise BenchError(f"the row {row} of {path} has no {bound}")
    raise BenchError(f"the limits file {path} has no row {row}")


def worst(values, pick=max):
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise BenchError(f"no worst of {values}")
    return pick(values)


def attempt(function, *args, **keywords):
    """The value of a measurement of the cell, or the BenchError that says why it has none."""
    try:
        return function(*args, **keywords)
    except BenchError as error:
        return error


def report(figures):
    """Each figure as `name = number`. A figure that the cell's waveforms do not give is printed
    as a note with its reason, so that sign-off finds no value and fails its row."""
    for name, value in figures.items():
        if isinstance(value, BenchError):
            print(f"note: {name} has no value: {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(compute):
    try:
        report(compute())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
