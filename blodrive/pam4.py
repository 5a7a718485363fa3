# -----------------------------------------------------------------------------
# pam4.py : PAM-4 test patterns and PWL source
# -----------------------------------------------------------------------------
import argparse
import sys


def de_bruijn(k=4, n=3):
    """Lexicographically least de Bruijn sequence B(k, n)."""
    sequence = []
    a = [0] * (k * n)

    def extend(t, p):
        if t > n:
            if n % p == 0:
                sequence.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        extend(t + 1, p)
        for j in range(a[t - p] + 1, k):
            a[t] = j
            extend(t + 1, t)

    extend(1, 1)
    return sequence


# PRBS13 of IEEE 802.3 clause 120.5.11.2.1, 1 + x + x^2 + x^12 + x^13. The
# register starts from all ones, the seed that this project names.
PRBS13_TAPS = (1, 2, 12, 13)
PRBS13_SEED = 0x1FFF
GRAY        = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def prbs13(count, seed=PRBS13_SEED):
    """Bits of the PRBS13 recurrence, the seed's bits first."""
    if not 0 < seed < 1 << 13:
        raise ValueError("a PRBS13 seed needs 13 bits, not all zero")
    bits = [(seed >> (12 - index)) & 1 for index in range(13)]
    while len(bits) < count:
        bit = 0
        for tap in PRBS13_TAPS:
            bit ^= bits[-tap]
        bits.append(bit)
    return bits[:count]


def prbs13q(seed=PRBS13_SEED):
    """8191 Gray-coded PAM-4 symbols from two periods of PRBS13, first bit the MSB."""
    bits = prbs13(2 * 8191, seed)
    return [GRAY[(bits[index], bits[index + 1])] for index in range(0, len(bits), 2)]


def pattern(settle, repeat, prbs=0):
    """Settling symbols (the tail of the cycle) then the counted symbols: the
    de Bruijn cycle repeated, or the first prbs symbols of PRBS13Q."""
    cycle = prbs13q() if prbs else de_bruijn()
    if settle > len(cycle):
        raise ValueError(f"at most {len(cycle)} settling symbols")
    if prbs > len(cycle):
        raise ValueError(f"at most {len(cycle)} PRBS13Q symbols")
    head = cycle[len(cycle) - settle:] if settle else []
    return head, cycle[:prbs] if prbs else cycle * repeat


def pwl_points(symbols, period, low, high, edge, delay):
    """Corner points of a PAM-4 waveform, edges starting at each symbol boundary."""
    levels = [low + (high - low) * level / 3 for level in range(4)]
    points = [(0.0, levels[symbols[0]])]
    for index in range(1, len(symbols)):
        if symbols[index] == symbols[index - 1]:
            continue
        boundary = delay + index * period
        points.append((boundary, levels[symbols[index - 1]]))
        points.append((boundary + edge, levels[symbols[index]]))
    points.append((delay + len(symbols) * period, levels[symbols[-1]]))
    return points


def format_pwl(name, node_p, node_n, points, per_line=4):
    lines = [f"{name} {node_p} {node_n} PWL("]
    for first in range(0, len(points), per_line):
        chunk = points[first:first + per_line]
        lines.append("+ " + "  ".join(f"{t:.6e} {v:.6e}" for t, v in chunk))
    lines[-1] += " )"
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blodrive.pam4")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("pwl", "info"):
        sub = commands.add_parser(command)
        if command == "pwl":
            sub.add_argument("name")
            sub.add_argument("node_p")
            sub.add_argument("node_n")
            sub.add_argument("--low", type=float, required=True, help="level of symbol 0 in V")
            sub.add_argument("--high", type=float, required=True, help="level of symbol 3 in V")
            sub.add_argument("--edge", type=float, required=True, help="linear edge in s")
            sub.add_argument("--idle", action="store_true", help="hold the middle level until the first symbol")
            sub.add_argument("--tran", type=int, default=-1, help="add a .tran card this many symbols past the record")
        sub.add_argument("--period", type=float, required=True, help="symbol period in s")
        sub.add_argument("--prbs", type=int, default=0, help="count this many PRBS13Q symbols, not de Bruijn cycles")
        sub.add_argument("--settle", type=int, default=0, help="settling symbols before the count")
        sub.add_argument("--repeat", type=int, default=1, help="counted cycles of 64 symbols")
        sub.add_argument("--delay", type=float, default=0.0, help="time of the first symbol in s")
    args = parser.parse_args(argv)
    if args.period <= 0 or args.repeat < 1 or args.settle < 0 or args.prbs < 0:
        parser.error("period and repeat must be positive, settle and prbs not negative")

    head, counted = pattern(args.settle, args.repeat, args.prbs)
    if args.command == "info":
        start = args.delay + len(head) * args.period
        print(f"period = {args.period:.9e}")
        print(f"start = {start:.9e}")
        print("symbols = " + " ".join(str(symbol) for symbol in counted))
        return 0

    if not 0 < args.edge < args.period:
        parser.error("edge must lie between 0 and one period")
    points = pwl_points(head + counted, args.period, args.low, args.high, args.edge, args.delay)

    # The idle level starts the operating point and the HBT temperatures at
    # the record's mean.
    if args.idle:
        if not args.delay > args.edge:
            parser.error("--idle needs a delay longer than the edge")
        middle = (args.low + args.high) / 2
        points[:1] = [(0.0, middle), (args.delay, middle), (args.delay + args.edge, points[0][1])]
    print(format_pwl(args.name, args.node_p, args.node_n, points))
    if args.tran >= 0:
        stop = args.delay + (len(head) + len(counted) + args.tran) * args.period
        print(f".tran 0.5p {stop:.6e} 0 1p")
    return 0


if __name__ == "__main__":
    sys.exit(main())
