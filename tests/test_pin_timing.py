import re

import numpy as np
import pytest

from sram16x16 import pin_timing as pt
from sram16x16.waves import MeasureError

VDD = 1.5
STEP = 5e-12
EDGE = 10e-9
END = 14e-9


def ramp(time, at, edge=100e-12):
    return VDD * np.clip((time - at) / edge + 0.5, 0, 1)


def pulse(time, start, stop):
    return ramp(time, start) - ramp(time, stop)


def waves(**columns):
    """An edge at 10 ns with every named net 0 V unless given, as times (rise, fall) or a whole wave."""
    time = np.arange(0, END + STEP / 2, STEP)
    nets = {"vdd": np.full_like(time, VDD), "clk": ramp(time, EDGE)}
    names = ["wlen", "we", "sae", "en", "cen", "wen", *pt.STATE_NETS] + [f"wl{row}" for row in range(16)]
    names += [f"dl{bit}" for bit in range(16)] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
    for name in names:
        nets[name] = np.zeros_like(time)
    for name, value in columns.items():
        if isinstance(value, tuple):
            nets[name] = pulse(time, *value)
        elif callable(value):
            nets[name] = value(time)
        else:
            nets[name] = np.full_like(time, value)
    return pt.Waves(time, nets)


ACCESS = {"wlen": (10.3e-9, 12.0e-9), "sae": (11.5e-9, 12.3e-9)}
START, STOP = EDGE, END


def test_crossings_find_both_directions_at_the_interpolated_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert pt.crossings(time, wave, 0.25, True) == pytest.approx([0.25])
    assert pt.crossings(time, wave, 0.25, False) == pytest.approx([2.75])


def test_address_takes_the_row_and_no_other():
    row15 = waves(wl15=(10.5e-9, 12e-9))
    assert pt.address_ok(row15, 15, START, STOP)
    assert not pt.address_ok(row15, 0, START, STOP)
    glitch = waves(wl15=(10.5e-9, 12e-9), wl0=lambda t: 0.12 * VDD * (t > 10.4e-9))
    assert not pt.address_ok(glitch, 15, START, STOP)
    quiet = waves(wl15=(10.5e-9, 12e-9), wl0=lambda t: 0.08 * VDD * (t > 10.4e-9))
    assert pt.address_ok(quiet, 15, START, STOP)
    low = waves(wl15=lambda t: 0.45 * VDD * (t > 10.5e-9))
    assert not pt.address_ok(low, 15, START, STOP)


def test_address_outside_the_window_does_not_count():
    early = waves(wl15=(10.5e-9, 12e-9), wl0=(2e-9, 3e-9))
    assert pt.address_ok(early, 15, START, STOP)
    with pytest.raises(MeasureError):
        pt.address_ok(early, 16, START, STOP)


def test_enable_needs_a_whole_access_or_none():
    assert pt.enable_ok(waves(**ACCESS), True, START, STOP)
    assert not pt.enable_ok(waves(**ACCESS), False, START, STOP)
    assert pt.enable_ok(waves(), False, START, STOP)
    assert not pt.enable_ok(waves(), True, START, STOP)
    cut = waves(wlen=(10.3e-9, 11.0e-9), sae=(11.5e-9, 12.3e-9))
    assert not pt.enable_ok(cut, True, START, STOP)
    runt = waves(wlen=lambda t: 0.5 * VDD * (t > 10.3e-9), sae=(11.5e-9, 12.3e-9))
    assert not pt.enable_ok(runt, True, START, STOP)
    assert not pt.enable_ok(runt, False, START, STOP)


def test_write_needs_we_until_sae_and_a_read_none():
    write = waves(**ACCESS, we=(10.4e-9, 12.1e-9))
    assert pt.write_ok(write, True, START, STOP)
    assert not pt.write_ok(write, False, START, STOP)
    read = waves(**ACCESS)
    assert pt.write_ok(read, False, START, STOP)
    assert not pt.write_ok(read, True, START, STOP)
    short = waves(**ACCESS, we=(10.4e-9, 11.2e-9))
    assert not pt.write_ok(short, True, START, STOP)
    with pytest.raises(MeasureError):
        pt.write_ok(waves(we=(10.4e-9, 12.1e-9)), True, START, STOP)


def test_data_held_through_the_write_pulse():
    low, high = range(8), range(8, 16)
    bits = {f"dl{bit}": VDD for bit in low}
    write = {"we": (10.4e-9, 12.1e-9)}
    assert pt.data_ok(waves(**write, **bits), 1, low, START, STOP)
    assert pt.data_ok(waves(**write, **bits), 0, high, START, STOP)
    assert not pt.data_ok(waves(**write, **bits), 0, low, START, STOP)
    assert not pt.data_ok(waves(**write, **bits), 1, high, START, STOP)
    late = dict(bits, dl5=lambda t: ramp(t, 10.6e-9))
    assert not pt.data_ok(waves(**write, **late), 1, low, START, STOP)
    settled = dict(bits, dl5=lambda t: ramp(t, 10.2e-9))
    assert pt.data_ok(waves(**write, **settled), 1, low, START, STOP)
    lost = dict(bits, dl3=lambda t: VDD - ramp(t, 11.9e-9))
    assert not pt.data_ok(waves(**write, **lost), 1, low, START, STOP)
    with pytest.raises(MeasureError):
        pt.data_ok(waves(**bits), 1, low, START, STOP)


def state(name, change=None):
    """The sequencer's outputs at state name, moving to change at 10.5 ns."""
    nets = {}
    for net, bit, after in zip(pt.STATE_NETS, pt.STATES[name], pt.STATES[change or name]):
        nets[net] = lambda t, bit=bit, after=after: VDD * bit + (after - bit) * ramp(t, 10.5e-9)
    return nets


def test_sequencer_state_against_the_table():
    assert pt.sequencer_ok(waves(**state("AWAKE", "DRAINING")), "AWAKE", 0, START, STOP)
    assert not pt.sequencer_ok(waves(**state("AWAKE", "DRAINING")), "AWAKE", 1, START, STOP)
    assert pt.sequencer_ok(waves(**state("AWAKE")), "AWAKE", 1, START, STOP)
    assert pt.sequencer_ok(waves(**state("ASLEEP", "WEAK_ON")), "ASLEEP", 1, START, STOP)
    assert not pt.sequencer_ok(waves(**state("ASLEEP")), "ASLEEP", 1, START, STOP)
    assert pt.state_at(waves(**state("AWAKE")), 9e-9) == "AWAKE"
    odd = dict(state("AWAKE"), sleep=VDD)
    assert pt.state_at(waves(**odd), 9e-9) is None
    between = dict(state("AWAKE"), ready=0.5 * VDD)
    assert pt.state_at(waves(**between), 9e-9) is None


def test_setup_and_hold_figures_at_the_pins():
    # bits of A cross at 9.6, 9.55, 9.6 and 9.6 ns, the CLK edge at 10 ns
    bits = {f"a{bit}": (lambda t, at=at: ramp(t, at)) for bit, at in enumerate((9.6e-9, 9.55e-9, 9.6e-9, 9.6e-9))}
    setup = pt.Search("a", "setup", 1)
    assert setup.figure(waves(**bits), 0.4, EDGE, 10.0) == pytest.approx(0.45, abs=1e-3)
    # d0 to d7 rise at 7 ns and fall back at 9.1 ns (d7 at 9.0 ns), and the high half stays low
    falls = {f"d{bit}": (lambda t, at=9.0e-9 if bit == 7 else 9.1e-9: ramp(t, 7e-9) - ramp(t, at)) for bit in range(8)}
    hold = pt.Search("d", "hold", 1)
    assert hold.figure(waves(**falls), -0.9, EDGE, 10.0) == pytest.approx(-0.9, abs=1e-3)
    with pytest.raises(MeasureError):
        hold.figure(waves(**falls), 0.5, EDGE, 10.0)
    with pytest.raises(MeasureError):
        pt.Search("d", "hold", 0).figure(waves(**falls), -0.9, EDGE, 10.0)


def bisect_synthetic(thresholds, steps=pt.STEPS):
    """Searches that pass at or above their threshold offset, the figure being the offset itself."""
    calls = []

    def evaluate(offsets):
        calls.append(list(offsets))
        return [(offset >= threshold, offset if offset >= threshold else None)
                for offset, threshold in zip(offsets, thresholds)]

    found = pt.bisect(evaluate, [pt.BRACKETS["setup"]] * len(thresholds), steps)
    return found, calls


def test_bisection_lands_within_a_step_above_the_edge():
    found, calls = bisect_synthetic([0.412, -0.733])
    assert len(calls) == pt.STEPS
    width = (pt.BRACKETS["setup"][1] - pt.BRACKETS["setup"][0]) / 2 ** pt.STEPS
    assert width == pytest.approx(0.03)
    assert 0.412 <= found[0] < 0.412 + width
    assert -0.733 <= found[1] < -0.733 + width


def test_bisection_checks_an_end_only_when_every_step_went_one_way():
    found, calls = bisect_synthetic([2.33, -1.49])
    assert len(calls) == pt.STEPS + 1
    assert calls[-1][0] == pt.BRACKETS["setup"][1] and calls[-1][1] == pt.BRACKETS["setup"][0]
    assert found[0] == pytest.approx(2.34)
    assert -1.49 <= found[1] < -1.46


def test_bisection_fails_a_search_that_never_brackets():
    found, calls = bisect_synthetic([5.0, -5.0, 0.0])
    assert found[0] is None and found[1] is None
    assert found[2] is not None
    with pytest.raises(MeasureError):
        pt.bisect(lambda offsets: [], [])


def test_worst_direction_in_either_order():
    setup_a_15, setup_a_0 = pt.Search("a", "setup", 1), pt.Search("a", "setup", 0)
    assert pt.worst([(setup_a_15, 0.3), (setup_a_0, 0.5)]) == {("a", "setup"): 0.5}
    assert pt.worst([(setup_a_15, 0.5), (setup_a_0, 0.3)]) == {("a", "setup"): 0.5}
    assert pt.worst([(setup_a_15, -0.2), (setup_a_0, -0.4)]) == {("a", "setup"): -0.2}
    assert pt.worst([(setup_a_15, 0.5), (setup_a_0, None)]) == {("a", "setup"): None}


def test_plan_keeps_every_change_in_order_across_the_brackets():
    edges, resets = pt.plan()
    assert len({search.name for search in pt.searches()}) == 24
    for end in (0, 1):
        values = {search.name: pt.BRACKETS[search.kind][end] for search in pt.searches()}
        for name in pt.SOURCES:
            times = [time_of(word.rsplit(" ", 1)[0], values) for word in pt.source_words(name, edges)]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), name
    assert all(later.edge > earlier.edge + earlier.high for earlier, later in zip(edges, edges[1:]))


def time_of(word, values):
    if word == "0":
        return 0.0
    if word.endswith("n"):
        return float(word[:-1])
    edge, sign, name, shift = re.fullmatch(r"\{\((\S+) ([-+]) (\w+) (\S+)\) \* 1n\}", word).groups()
    return float(edge) + (1 if sign == "+" else -1) * values[name] + float(shift)


def test_committed_bench_has_the_plan():
    text = pt.BENCH.read_text()
    assert pt.retype(text) == text
    with pytest.raises(MeasureError):
        pt.retype(text.replace("* stimulus typed out", "* stimulus"))


def test_bench_body_needs_every_parameter(tmp_path):
    values = {search.name: 0.5 for search in pt.searches()}
    lines = pt.bench_body(pt.BENCH, set(), values)
    assert ".param setup_a_15 = 0.5" in lines
    assert not lines[0].startswith("sram16x16 pin timing")
    garbled = tmp_path / "pin_timing.sp"
    garbled.write_text(pt.BENCH.read_text().replace(".param hold_d_0 = 1\n", ""))
    with pytest.raises(MeasureError):
        pt.bench_body(garbled, set(), values)


def test_expand_drops_the_netlist_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt keep a\nr1 a 0 1\n.ends\n.subckt drop a\nr1 a 0 2\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include cells.spice\nx1 1 keep\n")
    assert pt.expand(tmp_path / "deck.sp", {"drop"}) == ["title", ".subckt keep a", "r1 a 0 1", ".ends", "x1 1 keep"]
    (tmp_path / "open.sp").write_text("title\n.subckt drop a\nr1 a 0 2\n")
    with pytest.raises(MeasureError):
        pt.expand(tmp_path / "open.sp", {"drop"})
    with pytest.raises(MeasureError):
        pt.expand(tmp_path / "missing.sp", set())


def test_waves_file_must_be_whole(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(vdd) v(clk)\n0 1.5 0\n1e-9 1.5 1.5\n")
    assert pt.read_waves(good)["clk"][1] == 1.5
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd) v(clk)\n0 1.5 0\n1e-9 1.5 nan\n")
    with pytest.raises(MeasureError):
        pt.read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(vdd) v(clk)\n0 1.5 0\n1e-9 1.5\n")
    with pytest.raises(MeasureError):
        pt.read_waves(short)
    with pytest.raises(MeasureError):
        pt.read_waves(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        pt.read_waves(good)["wlen"]


def test_a_run_that_cannot_start_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        pt.Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "kit.spice")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert pt.main([]) == 1
