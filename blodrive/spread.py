# -----------------------------------------------------------------------------
# spread.py : offset ends over mismatch samples, margin in sigma
# -----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

from blodrive.readers import DataError, parse_number, read_lines

OFFSET_HIGH_LIMIT = 0.05
OFFSET_LOW_LIMIT  = -0.4
FIGURE            = re.compile(r"^(offset_max_v|offset_min_v)\s*=\s*(\S+)\s*$")


def sample_ends(path):
    """(offset_max_v, offset_min_v) printed by one sample's offset post step."""
    found = {}
    for line in read_lines(path):
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise DataError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = parse_number(match.group(2), path)
    for name in ("offset_max_v", "offset_min_v"):
        if name not in found:
            raise DataError(f"{path}: {name} is missing")
    return found["offset_max_v"], found["offset_min_v"]


def statistics(values):
    if len(values) < 2:
        raise DataError(f"{len(values)} sample(s), at least two are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def margins(logs):
    """Mean, sigma, worst sample and margin in sigma of both offset ends."""
    ends = [sample_ends(path) for path in logs]
    high = [end[0] for end in ends]
    low = [end[1] for end in ends]
    high_mean, high_sigma = statistics(high)
    low_mean, low_sigma = statistics(low)
    if high_sigma == 0 or low_sigma == 0:
        raise DataError("the samples do not differ, so the run had no mismatch")
    return {
        "samples": len(ends),
        "high": (high_mean, high_sigma, min(high), (high_mean - OFFSET_HIGH_LIMIT) / high_sigma),
        "low": (low_mean, low_sigma, max(low), (OFFSET_LOW_LIMIT - low_mean) / low_sigma),
    }


def sigma_ratio(first, second, level=0.9):
    """Ratio of two sigmas and its confidence interval from the F distribution.

    first and second are lists of samples; the interval holds the true ratio
    with the given probability when both are normal and independent.
    """
    from scipy.stats import f as fisher

    _, first_sigma = statistics(first)
    _, second_sigma = statistics(second)
    if second_sigma == 0:
        raise DataError("the second view's samples do not differ")
    ratio = first_sigma / second_sigma
    first_free, second_free = len(first) - 1, len(second) - 1
    tail = (1 - level) / 2
    low = ratio / math.sqrt(fisher.ppf(1 - tail, first_free, second_free))
    high = ratio / math.sqrt(fisher.ppf(tail, first_free, second_free))
    return ratio, low, high


def corner_logs(folder, corner):
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/post.log"))
    if not logs:
        raise DataError(f"{folder}: no {corner}_sample_N/post.log")
    return logs


def compare(folder, other, corners):
    lines = [f"{'corner':<10}{'samples':>9}  {'end':<6}{'sigma ratio':>12}{'90 % interval':>18}"]
    for corner in corners:
        ends = [[sample_ends(path) for path in corner_logs(view, corner)] for view in (folder, other)]
        for index, end in enumerate(("high", "low")):
            ratio, low, high = sigma_ratio([pair[index] for pair in ends[0]], [pair[index] for pair in ends[1]])
            lines.append(f"{corner:<10}{len(ends[0]):>4}/{len(ends[1]):<4}  {end:<6}{ratio:12.3f}"
                         f"{low:10.3f} to {high:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blodrive.spread")
    parser.add_argument("folder", help="the offset bench's folder of a signoff run, spec/offset")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--against", help="a second view's offset folder: print the sigma ratio")
    args = parser.parse_args(argv)
    try:
        if args.against:
            print("\n".join(compare(args.folder, args.against, args.corners)))
            return 0
        lines = [f"{'corner':<10}{'samples':>8}  {'end':<6}{'mean (V)':>10}{'sigma (V)':>11}"
                 f"{'worst (V)':>11}{'margin (sigma)':>16}"]
        for corner in args.corners:
            result = margins(corner_logs(args.folder, corner))
            for end in ("high", "low"):
                mean, sigma, worst, margin = result[end]
                lines.append(f"{corner:<10}{result['samples']:>8}  {end:<6}{mean:10.4f}{sigma:11.4f}"
                             f"{worst:11.4f}{margin:16.1f}")
    except DataError as error:
        print(f"blodrive.spread: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
