"""Bit errors, access time and its parts, from the waveforms of a whole-macro bench."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waves import MeasureError, read_wrdata

WIDTH = 16
ROWS = 16
# v(vdd) v(clk) v(en) v(sae) v(q0..q15) v(wl0..wl15), in this order
COLUMNS = 4 + WIDTH + ROWS


@dataclass
class Access:
    edge_ns: float       # nominal CLK edge that takes the access
    sample_ns: float     # when Q is compared with the expected word (reads)
    row: int
    write: bool
    word: int            # written word, or expected Q
    timed: bool          # a read that toggles every bit, so it times the access


@dataclass
class Waves:
    time: np.ndarray
    vdd: np.ndarray
    clk: np.ndarray
    en: np.ndarray
    sae: np.ndarray
    q: list
    wl: list

    @property
    def half(self):
        return float(np.median(self.vdd)) / 2


def read_waves(path):
    time, columns = read_wrdata(path, COLUMNS)
    return Waves(time, *columns[:4], columns[4:4 + WIDTH], columns[4 + WIDTH:])


def read_schedule(path):
    """The accesses of a sequence: CSV with edge_ns, sample_ns, row, write, word (hex) and timed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    accesses = []
    with path.open(newline="") as stream:
        for number, row in enumerate(csv.DictReader(stream), 2):
            try:
                access = Access(float(row["edge_ns"]), float(row["sample_ns"]), int(row["row"]), row["write"] == "1",
                                int(row["word"], 16), row["timed"] == "1")
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: expected edge_ns, sample_ns, row, write, word and timed") from None
            if not access.edge_ns < access.sample_ns or not 0 <= access.word < 1 << WIDTH or not 0 <= access.row < ROWS:
                raise MeasureError(f"{path}:{number}: sample before its edge, a word wider than {WIDTH} bits or no such row")
            accesses.append(access)
    if not any(not access.write for access in accesses):
        raise MeasureError(f"{path}: no reads")
    return accesses


def crossings(time, wave, level, rising=None):
    """Times where wave crosses level, linearly interpolated; rising True or False picks one direction."""
    above = wave > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        found = found[above[found + 1] == rising]
    share = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + share * (time[found + 1] - time[found])


def first_after(time, wave, level, start, until, rising=True):
    found = crossings(time, wave, level, rising)
    found = found[(found > start) & (found <= until)]
    return float(found[0]) if len(found) else None


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.3f} ns lies outside the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return float(np.interp(when, time, wave))


def clock_edge(waves, near_ns):
    """The rising CLK crossing of half VDD closest to the nominal edge, within 5 ns."""
    edges = crossings(waves.time, waves.clk, waves.half, rising=True)
    if not len(edges):
        raise MeasureError("CLK never rises")
    edge = edges[np.argmin(abs(edges - near_ns * 1e-9))]
    if abs(edge - near_ns * 1e-9) > 5e-9:
        raise MeasureError(f"no CLK edge within 5 ns of {near_ns} ns")
    return float(edge)


def word_at(waves, when):
    return sum(1 << k for k, wave in enumerate(waves.q) if value_at(waves.time, wave, when) > waves.half)


def q_settled(waves, edge, until):
    """Latest 50% crossing of any Q bit between the edge and until; None if a bit never crosses."""
    latest = None
    for wave in waves.q:
        found = crossings(waves.time, wave, waves.half)
        found = found[(found > edge) & (found <= until)]
        if not len(found):
            return None
        latest = max(latest or 0.0, float(found[-1]))
    return latest


@dataclass
class Timing:
    read: Access
    written: Access      # the write in the cycle before, if there was one
    access: float
    clk_to_wl: float
    wl_to_sae: float
    sae_to_q: float


@dataclass
class Result:
    bit_errors: int = 0
    access: float = None        # s, worst over timed reads; None if a timed read left a bit unmoved
    clk_to_wl: float = None
    wl_to_sae: float = None
    sae_to_q: float = None
    unaddressed_wl: float = None  # V, highest wordline not addressed in its cycle
    slowest: Timing = None      # the timed read that gives access


def worst(values):
    return None if not values or None in values else max(values)


def adjacent(waves, before, edge):
    """True if no rising CLK edge lies between the access before and the edge."""
    start = clock_edge(waves, before.edge_ns)
    edges = crossings(waves.time, waves.clk, waves.half, rising=True)
    return not np.any((edges > start + 1e-12) & (edges < edge - 1e-12))


def time_read(waves, read, written, edge, sample):
    settled = q_settled(waves, edge, sample)
    wordline = first_after(waves.time, waves.wl[read.row], waves.half, edge, sample)
    sense = first_after(waves.time, waves.sae, waves.half, wordline or edge, sample)
    return Timing(read, written, settled and settled - edge, wordline and wordline - edge,
                  wordline and sense and sense - wordline, sense and settled and settled - sense)


def measure(waves, accesses):
    if len(waves.q) != WIDTH or len(waves.wl) != ROWS:
        raise MeasureError(f"expected {WIDTH} Q bits and {ROWS} wordlines")
    result, timings = Result(), []
    for before, access in zip([None] + accesses[:-1], accesses):
        if access.write:
            continue
        edge, sample = clock_edge(waves, access.edge_ns), access.sample_ns * 1e-9
        result.bit_errors += bin(word_at(waves, sample) ^ access.word).count("1")
        if access.timed:
            written = before if before and before.write and adjacent(waves, before, edge) else None
            timings.append(time_read(waves, access, written, edge, sample))
    for name in ("access", "clk_to_wl", "wl_to_sae", "sae_to_q"):
        setattr(result, name, worst([getattr(timing, name) for timing in timings]))
    if result.access is not None:
        result.slowest = max(timings, key=lambda timing: timing.access)
    result.unaddressed_wl = unaddressed(waves, accesses)
    return result


def describe(timing):
    after = f"in the cycle after a write of row {timing.written.row}" if timing.written else "not right after a write"
    return f"slowest read: row {timing.read.row} at {timing.read.edge_ns:g} ns, {after}"


def unaddressed(waves, accesses):
    """Highest wordline other than the addressed one, over the cycle of each access (reads and writes)."""
    if not accesses:
        return None
    rows = {clock_edge(waves, access.edge_ns): access.row for access in accesses}
    edges = sorted(rows)
    step = np.median(np.diff(edges)) if len(edges) > 1 else 50e-9
    highest = 0.0
    for start in edges:
        window = (waves.time >= start) & (waves.time < start + step)
        if window.any():
            highest = max([highest] + [float(wave[window].max()) for row, wave in enumerate(waves.wl) if row != rows[start]])
    return highest


def show(name, seconds, scale=1e9):
    return f"{name} = {seconds * scale:.4f}" if seconds is not None else f"{name} = nan"


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit errors and access time from a whole-macro run")
    parser.add_argument("waves", help="wrdata file of v(vdd) v(clk) v(en) v(sae) v(q0..q15) v(wl0..wl15)")
    parser.add_argument("schedule", help="CSV of the accesses")
    args = parser.parse_args(argv)
    try:
        result = measure(read_waves(args.waves), read_schedule(args.schedule))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {result.bit_errors}")
    for name in ("access", "clk_to_wl", "wl_to_sae", "sae_to_q"):
        print(show(f"{name}_ns", getattr(result, name)))
    print(show("unaddressed_wl_max_v", result.unaddressed_wl, 1))
    if result.slowest:
        print(describe(result.slowest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
