#!/usr/bin/env python3
"""Statistical scatter of the latch noise bench's sigma for a Gaussian S-curve.

The bench estimates sigma as sqrt(pi) times the sum over its levels of w p(1 - p) n/(n - 1),
with p the fraction of ones of n decisions at a level of width w. Each level's term is a
function of a binomial count, so its variance follows exactly from the binomial moments,
and the levels are independent. The grid and the count of decisions are read from the
bench itself.
"""
import argparse
import math
import re
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "benches" / "latch_noise.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def bench_params(path):
    params = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                params[match.group(1)] = number(match.group(2))
            except ValueError:
                pass
    return params


def grid(levels, step, growth):
    ranks = [index - (levels - 1) / 2 for index in range(levels)]
    values = [step * (rank + rank * abs(rank) / growth) for rank in ranks]
    widths = [values[1] - values[0]]
    widths += [(values[index + 1] - values[index - 1]) / 2 for index in range(1, levels - 1)]
    widths.append(values[-1] - values[-2])
    return values, widths


def term_variance(n, p):
    """Variance of X (n - X)/(n (n - 1)) for X binomial(n, p), from the raw moments of X."""
    m2 = n * p * (1 - p) + (n * p) ** 2
    m3 = n * (n - 1) * (n - 2) * p ** 3 + 3 * n * (n - 1) * p ** 2 + n * p
    m4 = (n * (n - 1) * (n - 2) * (n - 3) * p ** 4 + 6 * n * (n - 1) * (n - 2) * p ** 3
          + 7 * n * (n - 1) * p ** 2 + n * p)
    square = (n * n * m2 - 2 * n * m3 + m4) / (n * n * (n - 1) ** 2)
    return max(square - (p * (1 - p)) ** 2, 0.0)


def scatter(sigma, trip, repeats, values, widths):
    variance = 0.0
    for value, width in zip(values, widths):
        p = 0.5 * (1 + math.erf((value - trip) / (sigma * math.sqrt(2))))
        variance += width ** 2 * term_variance(repeats, p)
    return math.sqrt(math.pi * variance)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sigma-mv", type=float, required=True, help="sigma of the S-curve at SP - SN")
    parser.add_argument("--trip-mv", type=float, default=0.0, help="trip point at SP - SN")
    parser.add_argument("--repeats", type=int, help="decisions a level (default: the bench's)")
    args = parser.parse_args()

    params = bench_params(BENCH)
    try:
        levels = int(params["levels"])
        step = params["level_step"] * 1e3
        growth = params["level_growth"]
        repeats = args.repeats or int(params["repeats"])
    except KeyError as missing:
        print(f"scurve_scatter: {BENCH.name} has no .param {missing}", file=sys.stderr)
        return 1
    if args.sigma_mv <= 0 or repeats < 4 or levels < 3:
        print("scurve_scatter: sigma must be positive, with at least 4 repeats and 3 levels", file=sys.stderr)
        return 1

    values, widths = grid(levels, step, growth)
    spread = scatter(args.sigma_mv, args.trip_mv, repeats, values, widths)
    print(f"decisions = {levels * repeats}")
    print(f"scatter_mv = {spread:.4g}")
    print(f"scatter_relative = {spread / args.sigma_mv:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
