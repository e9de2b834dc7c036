import argparse
import math
import os
import re
import sys

import numpy as np
from scipy import stats

from waves import BenchError

FOLDER = re.compile(r"(?:.*_)?sample_(\d+)$")
FIGURE = re.compile(r"^offset_mv = (\S+)$", re.M)


def offsets(folder):
    """offset_mv of every sample run under one bench folder, by sample number."""
    if not os.path.isdir(folder):
        raise BenchError(f"{folder} is missing")
    found = {}
    for name in sorted(os.listdir(folder)):
        match = FOLDER.match(name)
        if not match:
            continue
        path = os.path.join(folder, name, "post.log")
        try:
            with open(path) as log:
                values = FIGURE.findall(log.read())
        except OSError as error:
            raise BenchError(f"{path} cannot be read: {error}") from error
        if len(values) != 1:
            raise BenchError(f"{path} holds {len(values)} offset_mv lines, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{path} gives offset_mv = {values[0]}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path} gives a value that is not finite")
        if int(match[1]) in found:
            raise BenchError(f"{folder} holds sample {match[1]} twice, under other conditions: give a draw of one point")
        found[int(match[1])] = value
    return found


def spread(values, confidence=0.95):
    """Mean, sigma and the confidence interval of sigma from the chi-square law."""
    count = len(values)
    if count < 3:
        raise BenchError(f"{count} samples are too few for a sigma")
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return float(np.mean(values)), sigma, low, high


def paired(first, second):
    """Sample numbers that both draws hold; every sample of either must be in the other."""
    if set(first) != set(second):
        raise BenchError(f"the draws hold different samples: {sorted(set(first) ^ set(second))[:5]}")
    return sorted(first)


def main():
    parser = argparse.ArgumentParser(description="offset sigma of a signoff sim draw, with its 95 % interval")
    parser.add_argument("folder", help="the offset bench folder of a signoff sim run")
    parser.add_argument("--samples", type=int, required=True, help="samples the draw must hold")
    parser.add_argument("--against", help="a second draw of the same samples (the schematic)")
    arguments = parser.parse_args()
    try:
        found = offsets(arguments.folder)
        if len(found) != arguments.samples:
            raise BenchError(f"{arguments.folder} holds {len(found)} samples with a value, not {arguments.samples}")
        mean, sigma, low, high = spread(list(found.values()))
        print(f"samples = {len(found)}")
        print(f"offset_mean_mv = {mean:.4g}")
        print(f"offset_sigma_mv = {sigma:.4g}")
        print(f"sigma_low_mv = {low:.4g}")
        print(f"sigma_high_mv = {high:.4g}")
        if arguments.against:
            other = offsets(arguments.against)
            numbers = paired(found, other)
            _, other_sigma, other_low, other_high = spread([other[n] for n in numbers])
            difference = np.array([other[n] - found[n] for n in numbers])
            print(f"against_sigma_mv = {other_sigma:.4g}")
            print(f"against_low_mv = {other_low:.4g}")
            print(f"against_high_mv = {other_high:.4g}")
            print(f"sigma_ratio = {other_sigma / sigma:.4g}")
            print(f"correlation = {np.corrcoef([found[n] for n in numbers], [other[n] for n in numbers])[0, 1]:.4g}")
            print(f"difference_rms_mv = {math.sqrt(float(np.mean(difference ** 2))):.4g}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
