"""Setup and hold of the macro's inputs to the rising edge of CLK, by bisection on benches/pin_timing.sp.

A run of the bench holds one test edge for every search, so each step of the bisection is one ngspice run for
all the searches together. Run by signoff as a command bench, at one corner.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .waves import MeasureError

BENCH = Path("benches/pin_timing.sp")
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WAVES = "pin_timing_waves.txt"
STEPS = 7

INPUTS = ("a", "d", "cen", "wen", "en")
KINDS = ("setup", "hold")
ROWS = 16
WIDTH = 16
# the bench's sources, with the low and high halves of D moving in opposite directions on the same edge
SOURCES = ("en", "cen", "wen", "a", "dlow", "dhigh")

# (failing, passing) offsets in ns, the change before the edge for setup and after it for hold
# 3.84 ns in 7 steps leaves 30 ps
BRACKETS = {"setup": (-1.5, 2.34), "hold": (-2.34, 1.5)}
# a hold test sets the new level up this long before the edge
EARLY = 3.5
# source ramps, and how long before a source's midpoint its pin crossing is looked for
RAMP = 0.2
LEAD = 0.2

# state codes {READY, SLEEP, HDR_WEAK_N, HDR_MAIN_N, DISCHARGE}, from doc/notes/sequencer-design.md
STATES = {"ASLEEP": (0, 1, 1, 1, 1), "WEAK_ON": (0, 1, 0, 1, 0), "MAIN_ON": (0, 1, 0, 0, 0),
          "AWAKE": (1, 0, 0, 0, 0), "DRAINING": (0, 0, 0, 0, 0)}
NEXT = {("ASLEEP", 1): "WEAK_ON", ("ASLEEP", 0): "ASLEEP", ("WEAK_ON", 1): "MAIN_ON", ("WEAK_ON", 0): "ASLEEP",
        ("MAIN_ON", 1): "AWAKE", ("MAIN_ON", 0): "ASLEEP", ("AWAKE", 1): "AWAKE", ("AWAKE", 0): "DRAINING",
        ("DRAINING", 1): "AWAKE", ("DRAINING", 0): "MAIN_ON"}
STATE_NETS = ("ready", "sleep", "hdr_weak_n", "hdr_main_n", "discharge")
# the sequencer's state is read this long before a test edge, and this long before the judging window closes
BEFORE = 0.5
SETTLED = 0.3


# waveforms

class Waves:
    """Named columns of a wrdata file written with wr_vecnames and wr_singlescale."""

    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(wave, dtype=float) for name, wave in columns.items()}
        if self.time.ndim != 1 or len(self.time) < 2 or np.any(np.diff(self.time) <= 0):
            raise MeasureError("the time column is not rising")
        for name, wave in self.columns.items():
            if wave.shape != self.time.shape:
                raise MeasureError(f"{name}: {len(wave)} points against {len(self.time)} times")

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"no waveform {name}")
        return self.columns[name]

    @property
    def vdd(self):
        supply = float(np.median(self["vdd"]))
        if not supply > 0:
            raise MeasureError(f"supply {supply} V")
        return supply

    def window(self, name, start, stop):
        """The samples from start to stop, with the values at both ends interpolated in."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise MeasureError(f"{name}: {start:.4g} s to {stop:.4g} s is not within the run")
        inside = (self.time > start) & (self.time < stop)
        ends = np.interp([start, stop], self.time, self[name])
        return np.concatenate([[ends[0]], self[name][inside], [ends[1]]])

    def at(self, name, when):
        if not self.time[0] <= when <= self.time[-1]:
            raise MeasureError(f"{name}: {when:.4g} s is not within the run")
        return float(np.interp(when, self.time, self[name]))


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word) for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(names)} finite numbers, found {len(values)}")
        rows.append(values)
    table = np.array(rows)
    return Waves(table[:, 0], {name: table[:, k] for k, name in enumerate(names) if k})


def crossings(time, wave, level, rising):
    """Times at which wave passes level upward (rising) or downward, interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(waves, name, level, rising, start, stop=math.inf):
    """The first crossing from start to stop, or None."""
    times = crossings(waves.time, waves[name], level, rising)
    times = times[(times >= start) & (times <= stop)]
    return float(times[0]) if len(times) else None


def must_cross(waves, name, level, rising, start, stop=math.inf):
    found = crossing(waves, name, level, rising, start, stop)
    if found is None:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"{name} does not {direction} through {level:.3g} V from {start:.4g} s to {stop:.4g} s")
    return found


# pass criteria, each judged on one test edge's window from the CLK edge (start) to stop

def address_ok(waves, row, start, stop):
    """A: the row's wordline rises past 50% and no other rises above 10% of VDD."""
    if not 0 <= row < ROWS:
        raise MeasureError(f"row {row}")
    vdd = waves.vdd
    if waves.window(f"wl{row}", start, stop).max() <= 0.5 * vdd:
        return False
    return all(waves.window(f"wl{other}", start, stop).max() < 0.1 * vdd for other in range(ROWS) if other != row)


def held_until_sae(waves, name, start, stop):
    """The net rises above 90% of VDD and stays above half until SAE has risen through half."""
    vdd = waves.vdd
    if waves.window(name, start, stop).max() <= 0.9 * vdd:
        return False
    rise = must_cross(waves, name, vdd / 2, True, start, stop)
    sae = crossing(waves, "sae", vdd / 2, True, rise, stop)
    if sae is None:
        return False
    fall = crossing(waves, name, vdd / 2, False, rise, stop)
    return fall is None or fall >= sae


def enable_ok(waves, access, start, stop):
    """CEN: a whole access (WLEN high until SAE ends it) when one was set up, WLEN below 10% of VDD when none was."""
    if access:
        return held_until_sae(waves, "wlen", start, stop)
    return waves.window("wlen", start, stop).max() < 0.1 * waves.vdd


def write_ok(waves, write, start, stop):
    """WEN: WE high until SAE ends the access in a write, WE below 10% of VDD in a read.

    CEN is held low on these edges, so an edge without an access is a fault of the bench, not a result.
    """
    if not held_until_sae(waves, "wlen", start, stop):
        raise MeasureError(f"no whole access at the edge at {start:.4g} s, so WEN cannot be judged")
    if write:
        return held_until_sae(waves, "we", start, stop)
    return waves.window("we", start, stop).max() < 0.1 * waves.vdd


def data_ok(waves, value, bits, start, stop):
    """D: each latched bit sits at the new level (beyond 90% or 10% of VDD) from WE rising until WE falls."""
    vdd = waves.vdd
    rise = must_cross(waves, "we", vdd / 2, True, start, stop)
    fall = must_cross(waves, "we", vdd / 2, False, rise, stop)
    for bit in bits:
        held = waves.window(f"dl{bit}", rise, fall)
        lost = held.min() <= 0.9 * vdd if value else held.max() >= 0.1 * vdd
        if lost:
            return False
    return True


def state_at(waves, when):
    """The sequencer's state at a time, or None for a code outside the table or a level in between."""
    vdd = waves.vdd
    code = []
    for name in STATE_NETS:
        level = waves.at(name, when)
        if level > 0.9 * vdd:
            code.append(1)
        elif level < 0.1 * vdd:
            code.append(0)
        else:
            return None
    return next((state for state, bits in STATES.items() if bits == tuple(code)), None)


def sequencer_ok(waves, start_state, value, start, stop):
    """EN: at the end of the window the sequencer is in the state the table gives for the EN value set up."""
    return state_at(waves, stop - SETTLED * 1e-9) == NEXT[(start_state, value)]


# the test plan

@dataclass
class Search:
    """One input, one kind (setup or hold), one level set up against the edge."""
    input: str
    kind: str
    new: int
    start: str = "AWAKE"

    @property
    def old(self):
        return 1 - self.new

    @property
    def source(self):
        if self.input == "d":
            return "dlow" if self.new else "dhigh"
        return self.input

    @property
    def bits(self):
        """The D bits that this search moves: the low half rises, the high half falls."""
        return range(WIDTH // 2) if self.new else range(WIDTH // 2, WIDTH)

    @property
    def pins(self):
        if self.input == "a":
            return [f"a{bit}" for bit in range(4)]
        if self.input == "d":
            return [f"d{bit}" for bit in self.bits]
        return [self.input]

    @property
    def name(self):
        level = (ROWS - 1) * self.new if self.input == "a" else self.new
        return f"{self.kind}_{self.input}_{level}" + ("_asleep" if self.start == "ASLEEP" else "")

    def changes(self):
        """The input's (v0, [(time after the edge in ns, as SPICE text or number), new level], ...)."""
        if self.kind == "setup":
            return self.old, [(f"-{self.name}", self.new)]
        return self.old, [(-EARLY, self.new), (self.name, self.old)]

    def judge(self, waves, start, stop):
        if self.input == "a":
            return address_ok(waves, (ROWS - 1) * self.new, start, stop)
        if self.input == "d":
            return data_ok(waves, self.new, self.bits, start, stop)
        if self.input == "cen":
            return enable_ok(waves, self.new == 0, start, stop)
        if self.input == "wen":
            return write_ok(waves, self.new == 0, start, stop)
        if self.input == "en":
            return sequencer_ok(waves, self.start, self.new, start, stop)
        raise MeasureError(f"unknown input {self.input}")

    def figure(self, waves, offset, edge, nominal):
        """Setup or hold at the pins in ns, for the latest or earliest bit: the CLK edge less the change, or the
        change less the edge. nominal is the edge's midpoint at the CLK source, in ns."""
        vdd = waves.vdd
        if self.kind == "setup":
            source, rising = nominal - offset, self.new > self.old
        else:
            source, rising = nominal + offset, self.old > self.new
        times = [must_cross(waves, pin, vdd / 2, rising, (source - LEAD) * 1e-9) for pin in self.pins]
        if self.kind == "setup":
            return (edge - min(times)) * 1e9
        return (max(times) - edge) * 1e9


@dataclass
class Edge:
    """A rising CLK edge of the bench, times in ns at the sources: its midpoint, how long CLK stays high, how
    long after it the judging window lasts, when the inputs take the levels they hold before it, the searches
    it carries, the levels of the inputs it does not search, the sequencer state it must start from, and levels
    that inputs take when the window closes."""
    edge: float
    high: float
    window: float
    settle: float
    searches: list = field(default_factory=list)
    held: dict = field(default_factory=dict)
    start: str = None
    after: dict = field(default_factory=dict)

    def levels(self, name):
        """(level before the edge, [(time after the edge, new level), ...]) for one input."""
        changes = []
        before = self.held.get(name)
        for search in self.searches:
            if search.source == name:
                before, changes = search.changes()
        if before is None:
            raise MeasureError(f"the edge at {self.edge} ns neither searches nor holds {name}")
        if name in self.after:
            changes = changes + [(self.window, self.after[name])]
        return before, changes


# edges and gaps, ns
ASLEEP_FIRST = 6.0
ASLEEP_HIGH = 3.5
ASLEEP_WINDOW = 2.2
ASLEEP_RESET = (2.5, 3.0)
LOW = 4.0
ACCESS_HIGH = 4.5
WAKE = ((7.5, 1.5), (3.0, 1.5), (8.0, 1.5))
WAKE_EN = 2.0
RECOVERY_LOW = 1.5
RECOVERY_HIGH = 1.5
# inputs take the levels for the next edge this long before CLK falls, while the latches are still closed
AHEAD = 0.5


def plan():
    """The bench's edges in time order, and the RST_N low pulses as (fall, rise) midpoints in ns.

    The sequencer is reset before each test from ASLEEP, with EN at 0, then woken by three edges with EN at 1.
    HDR_MAIN_N takes about 4 ns to fall into the main header's gates at ss_cold, so the third wake edge comes
    8 ns after the second. Each test of EN from AWAKE leaves AWAKE or DRAINING, and an edge with CEN and EN
    high brings it back before the next test.
    """
    edges, resets = [], [(0.0, 1.0)]
    quiet = {"a": 0, "dlow": 0, "dhigh": 0, "cen": 1, "wen": 1}
    edge = ASLEEP_FIRST
    settle = edge - LOW - AHEAD
    for kind in KINDS:
        for new in (1, 0):
            search = Search("en", kind, new, "ASLEEP")
            edges.append(Edge(edge, ASLEEP_HIGH, ASLEEP_WINDOW, settle, [search], quiet, "ASLEEP", {"en": 0}))
            resets.append((edge + ASLEEP_RESET[0], edge + ASLEEP_RESET[1]))
            settle = edge + ASLEEP_HIGH
            edge = settle + LOW + AHEAD
    time = settle

    for number, (low, high) in enumerate(WAKE):
        edge = time + low
        settle = edge - WAKE_EN if number == 0 else time - AHEAD
        edges.append(Edge(edge, high, high, settle, [], {**quiet, "en": 1}))
        time = edge + high

    # CEN alone, WEN with A since every WEN edge has an access, and D in both directions at once in a write
    access = [([Search("cen", kind, new)], {"a": 0, "dlow": 0, "dhigh": 0, "wen": 1, "en": 1})
              for kind in KINDS for new in (0, 1)]
    wen = {"dlow": 0, "dhigh": 0, "cen": 0}
    access += [([Search("wen", "setup", new), Search("a", "setup", new)], {**wen, "en": 1}) for new in (0, 1)]
    access += [([Search("wen", "hold", new), Search("a", "hold", new), Search("en", "hold", new)], wen)
               for new in (0, 1)]
    access += [([Search("d", kind, 1), Search("d", kind, 0), Search("en", "setup", new)],
                {"a": 0, "cen": 0, "wen": 0}) for kind, new in zip(KINDS, (0, 1))]

    for number, (found, held) in enumerate(access):
        edge = time + LOW
        edges.append(Edge(edge, ACCESS_HIGH, ACCESS_HIGH, time - AHEAD, found, held, "AWAKE"))
        time = edge + ACCESS_HIGH
        if any(search.input == "en" for search in found) and number < len(access) - 1:
            recovery = time + RECOVERY_LOW
            edges.append(Edge(recovery, RECOVERY_HIGH, RECOVERY_HIGH, time - AHEAD, [], {**quiet, "en": 1}))
            time = recovery + RECOVERY_HIGH
    return edges, resets


def searches():
    return [search for edge in plan()[0] for search in edge.searches]


# typing the bench's stimulus

def level_text(level):
    return "{vdd}" if level else "0"


def time_text(edge, offset, shift):
    """A PWL time: the edge plus an offset (ns, or a search's parameter in ns) plus a shift (ns)."""
    if isinstance(offset, str):
        return f"{{({edge:g} {'-' if offset.startswith('-') else '+'} {offset.lstrip('-')} {shift:+g}) * 1n}}"
    return f"{edge + offset + shift:g}n"


def ramp_words(at_edge, offset, old, new):
    return [f"{time_text(at_edge, offset, -RAMP / 2)} {level_text(old)}",
            f"{time_text(at_edge, offset, RAMP / 2)} {level_text(new)}"]


def source_words(name, edges):
    level = edges[0].levels(name)[0]
    words = [f"0 {level_text(level)}"]
    for edge in edges:
        before, changes = edge.levels(name)
        if before != level:
            words += ramp_words(edge.settle, 0, level, before)
            level = before
        for offset, new in changes:
            if new != level:
                words += ramp_words(edge.edge, offset, level, new)
                level = new
    return words


def pwl_line(name, words):
    lines, line = [], f"v{name} {name}_source 0 pwl("
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def stimulus():
    """The .param and source lines of benches/pin_timing.sp."""
    edges, resets = plan()
    lines = [f".param {search.name} = 1" for search in searches()]
    clock = ["0 0"]
    for edge in edges:
        clock += ramp_words(edge.edge, 0, 0, 1) + ramp_words(edge.edge, edge.high, 1, 0)
    lines.append(pwl_line("clk", clock))
    reset = []
    for fall, rise in resets:
        reset += ramp_words(fall, 0, 1, 0) if fall else ["0 0"]
        reset += ramp_words(rise, 0, 0, 1)
    lines.append(pwl_line("rst_n", reset))
    for name in SOURCES:
        lines.append(pwl_line(name, source_words(name, edges)))
    lines.append(f".tran 10p {edges[-1].edge + edges[-1].high:g}n 0 200p")
    return lines


HEAD = "* stimulus typed out by sram16x16/pin_timing.py --stimulus\n"
STIMULUS = re.compile(r"(?m)^" + re.escape(HEAD) + r"(?:.+\n)*")


def retype(deck):
    """The deck with its stimulus block, the lines from the head to the next empty line, typed from the plan."""
    if len(STIMULUS.findall(deck)) != 1:
        raise MeasureError("the bench needs exactly one stimulus block")
    return STIMULUS.sub(lambda _: HEAD + "\n".join(stimulus()) + "\n", deck)


# decks and runs

def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def expand(path, drop):
    """A file's lines with its .include files written in, less the subcircuits that drop names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            skipping = keyword != ".ends"
        elif keyword == ".include" and len(words) > 1:
            lines += expand(path.parent / words[1].strip("'\""), drop)
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
        else:
            lines.append(line)
    if skipping:
        raise MeasureError(f"{path}: a .subckt without .ends")
    return lines


PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


def bench_body(bench, drop, values):
    """The bench less its title line and the cells that the netlist defines, with the run's .param values (ns)."""
    if not Path(bench).is_file():
        raise MeasureError(f"{bench}: no such file")
    text = Path(bench).read_text()
    if retype(text) != text:
        raise MeasureError(f"{bench}: the stimulus differs from the plan; retype it with --stimulus")
    lines = expand(bench, drop)[1:]
    found = set()
    for k, line in enumerate(lines):
        match = PARAM.match(line.strip())
        if match and match[1] in values:
            if match[1] in found:
                raise MeasureError(f"{bench}: .param {match[1]} twice")
            found.add(match[1])
            lines[k] = f".param {match[1]} = {values[match[1]]:.6g}"
    missing = sorted(set(values) - found)
    if missing:
        raise MeasureError(f"{bench}: no .param {', '.join(missing)}")
    return lines


ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                    r"could not find|unknown subckt", re.I | re.M)


class Runner:
    """Writes a deck for each run into the run folder, runs ngspice on one thread and reads the waveforms."""

    def __init__(self, folder, header, netlist, kit, bench=BENCH):
        self.folder = Path(folder)
        self.header, self.netlist, self.kit, self.bench = Path(header), Path(netlist), Path(kit), Path(bench)
        for path in (self.header, self.netlist, self.kit, self.bench):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.drop = subcircuits(self.netlist)
        self.count = 0

    def run(self, values):
        self.count += 1
        folder = self.folder / f"run{self.count}"
        folder.mkdir(parents=True, exist_ok=True)
        body = bench_body(self.bench, self.drop, values)
        deck = [f"* pin timing run {self.count}, written by sram16x16/pin_timing.py from {self.bench}",
                f".include {self.header.resolve()}", f".include {self.kit.resolve()}",
                f".include {self.netlist.resolve()}", *body]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        done = subprocess.run(["ngspice", "-b", "-D", "num_threads=1", "run.sp"], cwd=folder, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        (folder / "run.log").write_text(done.stdout)
        errors = [match[0].strip() for match in ERRORS.finditer(done.stdout)]
        if done.returncode or errors:
            raise MeasureError(f"{folder}/run.log: exit code {done.returncode}; {'; '.join(errors[:3])}")
        waves = read_waves(folder / WAVES)
        (folder / WAVES).unlink()
        return waves


# the search

def bisect(evaluate, brackets, steps=STEPS):
    """Bisect several searches together, one evaluation of all of them a step.

    evaluate(offsets) returns (passed, figure) for each search, the figure None where it failed. brackets holds
    each search's (failing, passing) offsets. An end of a bracket is evaluated only for a search whose steps
    all went one way, in one more evaluation. Returns each search's figure at the passing end of its final
    interval, or None where the ends do not fail and pass as they should.
    """
    if steps < 1 or not brackets:
        raise MeasureError("a search needs at least one step and one bracket")
    low = [failing for failing, passing in brackets]
    high = [passing for failing, passing in brackets]
    best = [None] * len(brackets)
    passed_once, failed_once = [False] * len(brackets), [False] * len(brackets)
    for step in range(steps):
        middle = [(low[k] + high[k]) / 2 for k in range(len(brackets))]
        for k, (passed, figure) in enumerate(evaluate(middle)):
            if passed:
                high[k], best[k], passed_once[k] = middle[k], figure, True
            else:
                low[k], failed_once[k] = middle[k], True
    if all(passed_once) and all(failed_once):
        return best
    ends = [brackets[k][0] if not failed_once[k] else brackets[k][1] if not passed_once[k] else high[k]
            for k in range(len(brackets))]
    for k, (passed, figure) in enumerate(evaluate(ends)):
        if not failed_once[k] and passed or not passed_once[k] and not passed:
            best[k] = None
        elif not passed_once[k]:
            best[k] = figure
    return best


def judge_run(waves, edges):
    """(passed, figure) for each search of the plan, in plan order, from one run's waveforms."""
    results = []
    for edge in edges:
        if not edge.searches:
            continue
        clock = must_cross(waves, "clk", waves.vdd / 2, True, (edge.edge - RAMP) * 1e-9)
        stop = (edge.edge + edge.window) * 1e-9
        found = state_at(waves, clock - BEFORE * 1e-9)
        if found != edge.start:
            raise MeasureError(f"the sequencer is in {found} before the edge at {edge.edge} ns, not {edge.start}")
        for search in edge.searches:
            results.append((edge, search, search.judge(waves, clock, stop), clock))
    return results


def search_all(runner, log=sys.stderr):
    """Every search's figure (None where its bracket failed), in plan order."""
    edges = plan()[0]
    order = [search for edge in edges for search in edge.searches]

    def evaluate(offsets):
        values = {search.name: offset for search, offset in zip(order, offsets)}
        waves = runner.run(values)
        results = []
        for (edge, search, passed, clock), offset in zip(judge_run(waves, edges), offsets):
            results.append((passed, search.figure(waves, offset, clock, edge.edge) if passed else None))
        print(f"run {runner.count}: " + " ".join(f"{search.name}={offset:.3f}:{'pass' if passed else 'fail'}"
                                                 for search, offset, (passed, figure) in zip(order, offsets, results)),
              file=log, flush=True)
        return results

    found = bisect(evaluate, [BRACKETS[search.kind] for search in order])
    for search, figure in zip(order, found):
        if figure is None:
            print(f"{search.name}: the bracket {BRACKETS[search.kind]} ns does not hold the edge", file=log)
        else:
            print(f"{search.name}: {figure:.3f} ns", file=log)
    return list(zip(order, found))


def worst(figures):
    """{(input, kind): the largest figure over its searches, or None when any of them has none}."""
    table = {}
    for search, figure in figures:
        table.setdefault((search.input, search.kind), []).append(figure)
    return {key: None if any(value is None for value in values) else max(values) for key, values in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stimulus", metavar="DECK", help="retype the stimulus block of DECK and exit")
    arguments = parser.parse_args(argv)
    if arguments.stimulus:
        path = Path(arguments.stimulus)
        path.write_text(retype(path.read_text()))
        return 0
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        kit = Path(os.environ["PDK_ROOT"]) / KIT
    except KeyError as missing:
        print(f"pin_timing: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        runner = Runner(folder, header, netlist, kit)
        table = worst(search_all(runner))
    except MeasureError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        return 1
    for name in INPUTS:
        for kind in KINDS:
            if table.get((name, kind)) is not None:
                print(f"{kind}_{name}_ns = {table[(name, kind)]:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs = {runner.count}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 1 if None in table.values() or len(table) != len(INPUTS) * len(KINDS) else 0


if __name__ == "__main__":
    sys.exit(main())
