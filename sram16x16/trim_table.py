"""The trim table of the datasheet, from an mc run with mismatch: each code's SAE delay and bitline margin."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .runs import collect, column
from .waves import MeasureError

CODES = 4
MARGIN_MV = 100.0
OFFSET_SIGMAS = 6


def names(code):
    """The figures that mc prints for one code; code 00 keeps the names of the specification's rows."""
    if code == 0:
        return "sae_ns", "bl_diff_mv", "read_errors"
    return f"sae_code{code}_ns", f"bl_diff_code{code}_mv", f"read_errors_code{code}"


@dataclass
class Row:
    code: int
    mean_ns: float
    slowest_ns: float
    sigma_ps: float
    ratio: float
    split_min_mv: float
    read_errors: int


def rows(table, corner):
    """One Row for each code over the runs of a corner; the sigma is the sample sigma (n - 1)."""
    reference = np.array(column(table, "sae_single_ns", corner))
    if len(reference) < 2:
        raise MeasureError(f"{corner}: a sigma needs two samples or more")
    reference_sigma = reference.std(ddof=1)
    result = []
    for code in range(CODES):
        sae_name, split_name, error_name = names(code)
        sae = np.array(column(table, sae_name, corner))
        sigma = sae.std(ddof=1)
        result.append(Row(code, float(sae.mean()), float(sae.max()), float(sigma * 1e3),
                          float(sigma / reference_sigma) if reference_sigma > 0 else math.nan,
                          float(min(column(table, split_name, corner))),
                          int(sum(column(table, error_name, corner)))))
    return result


def recommended(by_corner, offset_sigma_mv):
    """The code with the earliest mean SAE at the first corner among those whose smallest signed split keeps
    MARGIN_MV plus OFFSET_SIGMAS offset sigmas, with no read error, at every corner; None if no code does."""
    if offset_sigma_mv is None or not math.isfinite(offset_sigma_mv) or offset_sigma_mv <= 0:
        raise MeasureError("the sense amplifier's offset sigma must be a positive number of mV")
    need = MARGIN_MV + OFFSET_SIGMAS * offset_sigma_mv
    passing = [code for code in range(CODES)
               if all(rows[code].split_min_mv >= need and rows[code].read_errors == 0 for rows in by_corner.values())]
    first = next(iter(by_corner.values()))
    return min(passing, key=lambda code: first[code].mean_ns) if passing else None


def markdown(corner, corner_rows):
    lines = [f"| {corner} TRIM[1:0] | Read paths per stage | Mean RWL to SAE (ns) | Slowest (ns) | Sigma (ps) | "
             "Sigma ratio to the reference | Smallest signed bitline differential (mV) | Read errors |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in corner_rows:
        lines.append(f"| {row.code:02b} | {2 * (row.code + 1)} | {row.mean_ns:.4f} | {row.slowest_ns:.4f} | "
                     f"{row.sigma_ps:.1f} | {row.ratio:.3f} | {row.split_min_mv:.1f} | {row.read_errors} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of mc run folders, one a sample, named after their corner")
    parser.add_argument("--corner", action="append", required=True, help="corner, the prefix of its run folders")
    parser.add_argument("--offset-sigma-mv", type=float, required=True, help="the sense amplifier's offset sigma")
    args = parser.parse_args(argv)
    figures = ["sae_single_ns"] + [name for code in range(CODES) for name in names(code)]
    try:
        table = collect(args.runs, "run.log", figures)
        by_corner = {corner: rows(table, corner) for corner in args.corner}
        code = recommended(by_corner, args.offset_sigma_mv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, corner_rows in by_corner.items():
        samples = len(column(table, "sae_ns", corner))
        print(f"{corner}: {samples} samples\n\n{markdown(corner, corner_rows)}\n")
        steps = [corner_rows[k].mean_ns - corner_rows[k + 1].mean_ns for k in range(CODES - 1)]
        print(f"{corner}: mean steps " + ", ".join(f"{step * 1e3:.1f} ps" for step in steps) +
              f", 00 to 11 {(1 - corner_rows[-1].mean_ns / corner_rows[0].mean_ns) * 100:.1f}%\n")
    need = MARGIN_MV + OFFSET_SIGMAS * args.offset_sigma_mv
    print(f"recommended = {code:02b}" if code is not None else "recommended = none",
          f"(split at least {need:.1f} mV at {', '.join(args.corner)})")
    return 0 if code is not None else 1


if __name__ == "__main__":
    sys.exit(main())
