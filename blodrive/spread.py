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


def corner_logs(folder, corner):
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/post.log"))
    if not logs:
        raise DataError(f"{folder}: no {corner}_sample_N/post.log")
    return logs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blodrive.spread")
    parser.add_argument("folder", help="the offset bench's folder of a signoff run, spec/offset")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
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
