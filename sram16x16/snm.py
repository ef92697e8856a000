"""Static noise margin from a butterfly, by the largest square in each lobe."""

import argparse
import sys

import numpy as np

from .waves import MeasureError, read_wrdata


def lobe_diagonals(forward, backward):
    """Largest diagonals of the two lobes between two transfer curves.

    forward is (x, y) with y = f(x); backward is (x, y) with x = g(y). In axes turned by 45 degrees the diagonal
    of a square with sides along x and y is vertical, so it is the greatest gap between the turned curves.
    """
    def turned(x, y):
        u, v = (x - y) / np.sqrt(2), (x + y) / np.sqrt(2)
        order = np.argsort(u)
        return u[order], v[order]

    u1, v1 = turned(*map(np.asarray, forward))
    u2, v2 = turned(*map(np.asarray, backward))
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if high <= low:
        raise MeasureError("the two curves share no span")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    return max(gap.max(), 0.0), max(-gap.min(), 0.0)


def snm(forward, backward):
    """The smaller lobe's square side, in the curves' unit. A cell with one lobe has none."""
    return min(lobe_diagonals(forward, backward)) / np.sqrt(2)


def from_butterfly(path):
    """SNM from the snm bench's file: sweep, Q of half a (QB forced), QB of half b (Q forced), VDD."""
    sweep, (q_a, qb_b, vdd) = read_wrdata(path, 3)
    inside = sweep <= vdd[0] + 1e-9
    if inside.sum() < 10:
        raise MeasureError(f"{path}: the sweep holds too few points below VDD")
    forcing = sweep[inside]
    return snm((forcing, q_a[inside]), (qb_b[inside], forcing))


def main(argv=None):
    parser = argparse.ArgumentParser(description="read SNM from the snm bench's butterfly")
    parser.add_argument("butterfly")
    args = parser.parse_args(argv)
    try:
        value = from_butterfly(args.butterfly)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
