import numpy as np
import pytest

from sram16x16.rw import Access, Waves, describe, main, measure, read_schedule
from sram16x16.waves import MeasureError

VDD = 1.8
STEP = 10e-12
PERIOD = 50e-9
FIRST = 10e-9


def ramp(time, at, edge=200e-12):
    return VDD * np.clip((time - at) / edge + 0.5, 0, 1)


def pulse(time, start, stop):
    return ramp(time, start) - ramp(time, stop)


def run(words, q_delays, wl_delay=1e-9, sae_delay=2e-9, rows=None):
    """CLK edges every 50 ns; access k raises WL rows[k] and SAE, and Q goes to words[k] q_delays[k][bit] after edge k."""
    rows = rows or list(range(len(words)))
    time = np.arange(0, PERIOD * len(words) + 20e-9, STEP)
    edges = FIRST + PERIOD * np.arange(len(words))
    clk = sum(pulse(time, at, at + PERIOD / 2) for at in edges)
    sae = sum(pulse(time, at + sae_delay, at + sae_delay + 1e-9) for at in edges)
    wl = [np.zeros_like(time) for _ in range(16)]
    for at, row in zip(edges, rows):
        wl[row] += pulse(time, at + wl_delay, at + sae_delay + 0.5e-9)
    q = []
    for bit in range(16):
        wave, level = np.zeros_like(time), 0
        for k, word in enumerate(words):
            new = word >> bit & 1
            if new != level:
                wave += ramp(time, edges[k] + q_delays[k][bit]) * (1 if new else -1)
                level = new
        q.append(wave)
    return Waves(time, np.full_like(time, VDD), clk, np.zeros_like(time), sae, q, wl)


def reads(words, first_timed=True, rows=None):
    rows = rows or list(range(len(words)))
    return [Access(10 + 50 * k, 10 + 50 * k + 40, row, False, word, first_timed or k > 0)
            for k, (word, row) in enumerate(zip(words, rows))]


def delays(count, value=3e-9):
    return [[value] * 16 for _ in range(count)]


def test_toggling_reads_give_the_slowest_bit_and_the_parts():
    words = [0xAAAA, 0x5555, 0xAAAA]
    late = delays(3)
    late[1][7] = 4.5e-9
    result = measure(run(words, late), reads(words, first_timed=False))
    assert result.bit_errors == 0
    assert result.access == pytest.approx(4.5e-9, abs=20e-12)
    assert result.clk_to_wl == pytest.approx(1e-9, abs=20e-12)
    assert result.wl_to_sae == pytest.approx(1e-9, abs=20e-12)
    assert result.sae_to_q == pytest.approx(2.5e-9, abs=20e-12)


def test_slowest_read_wins_in_either_order():
    words = [0xFFFF, 0x0000, 0xFFFF]
    for slow in (0, 2):
        late = delays(3, 2e-9)
        late[slow] = [6e-9] * 16
        assert measure(run(words, late), reads(words)).access == pytest.approx(6e-9, abs=20e-12)


def mixed(slots):
    """Accesses of (write, row, word) slots a cycle apart, None for an idle cycle; Q holds its word over writes."""
    accesses, levels, level = [], [], 0
    for k, slot in enumerate(slots):
        if slot:
            write, row, word = slot
            if not write:
                level = word
            accesses.append(Access(10 + 50 * k, 10 + 50 * k + 40, row, write, word, not write and k > 0))
        levels.append(level)
    return accesses, levels


def test_a_read_right_after_a_write_counts_in_either_order():
    accesses, levels = mixed([(False, 0, 0xAAAA), (True, 1, 0x5555), (False, 1, 0x5555), (False, 2, 0xAAAA)])
    for slow, row, written in ((2, 1, 1), (3, 2, None)):
        late = delays(4)
        late[slow] = [5e-9] * 16
        result = measure(run(levels, late, rows=[0, 1, 1, 2]), accesses)
        assert result.access == pytest.approx(5e-9, abs=20e-12)
        assert result.slowest.read.row == row
        assert (result.slowest.written.row if result.slowest.written else None) == written
        assert describe(result.slowest).endswith("a write of row 1" if written else "not right after a write")


def test_an_idle_cycle_between_write_and_read_is_not_a_read_after_a_write():
    accesses, levels = mixed([(False, 0, 0xAAAA), (True, 1, 0x5555), None, (False, 1, 0x5555)])
    late = delays(4)
    late[3] = [5e-9] * 16
    result = measure(run(levels, late, rows=[0, 1, 1, 1]), accesses)
    assert result.access == pytest.approx(5e-9, abs=20e-12)
    assert result.slowest.written is None
    assert describe(result.slowest).endswith("not right after a write")


def test_access_is_taken_from_the_rising_clock_edge():
    # from the falling edge it would read 25 ns less
    result = measure(run([0xFFFF], delays(1, 30e-9)), reads([0xFFFF]))
    assert result.access == pytest.approx(30e-9, abs=20e-12)


def test_wrong_bits_are_counted():
    words = [0xAAAA, 0x5555]
    waves = run(words, delays(2))
    assert measure(waves, reads([0xAAAA, 0x5554], first_timed=False)).bit_errors == 1
    assert measure(waves, reads([0x5555, 0xAAAA], first_timed=False)).bit_errors == 32


def test_a_bit_that_never_moves_leaves_access_undefined():
    words = [0xAAAA, 0x5555]
    waves = run(words, delays(2))
    waves.q[3] = np.zeros_like(waves.time)
    result = measure(waves, reads(words, first_timed=False))
    assert result.access is None
    assert result.bit_errors >= 1


def test_unaddressed_wordline_is_the_highest_other_row_in_either_order():
    words = [0xAAAA, 0x5555, 0xAAAA]
    for glitch_row, at_access in ((9, 0), (4, 2)):
        waves = run(words, delays(3))
        start = FIRST + PERIOD * at_access
        waves.wl[glitch_row] += 0.3 * pulse(waves.time, start + 1e-9, start + 2e-9) / VDD
        waves.wl[5] += 0.1 * pulse(waves.time, start + 1e-9, start + 2e-9) / VDD
        result = measure(waves, reads(words))
        assert result.unaddressed_wl == pytest.approx(0.3, abs=1e-3)


def test_the_addressed_row_is_not_counted():
    words = [0xAAAA, 0x5555]
    assert measure(run(words, delays(2)), reads(words)).unaddressed_wl == pytest.approx(0.0, abs=1e-6)


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert main([str(tmp_path / "absent.txt"), str(tmp_path / "absent.csv")]) == 1
    header = "edge_ns,sample_ns,row,write,word,timed\n"
    (tmp_path / "s.csv").write_text(header + "10,5,0,0,AAAA,1\n")
    with pytest.raises(MeasureError):
        read_schedule(tmp_path / "s.csv")
    (tmp_path / "t.csv").write_text(header + "10,40,0,0,zz,1\n")
    with pytest.raises(MeasureError):
        read_schedule(tmp_path / "t.csv")
    (tmp_path / "v.csv").write_text(header + "10,40,0,1,AAAA,0\n")
    with pytest.raises(MeasureError):
        read_schedule(tmp_path / "v.csv")
    (tmp_path / "w.txt").write_text("0 1 0 1\n1 1 1 1\n")
    (tmp_path / "u.csv").write_text(header + "10,40,0,0,AAAA,1\n")
    assert main([str(tmp_path / "w.txt"), str(tmp_path / "u.csv")]) == 1


def test_wake_time_runs_from_en_to_the_first_read():
    from sram16x16.wake import wake_time

    words = [0xAAAA, 0x5555]
    waves = run(words, delays(2, 4e-9))
    waves.en = ramp(waves.time, 12e-9)
    accesses = reads(words, first_timed=False)[1:]
    # EN at 12 ns, second read's edge at 60 ns, Q 4 ns later
    assert wake_time(waves, accesses) == pytest.approx(52e-9, abs=20e-12)


def test_wake_time_needs_en_and_a_toggling_read():
    from sram16x16.wake import wake_time

    words = [0xAAAA, 0x5555]
    waves = run(words, delays(2))
    with pytest.raises(MeasureError):
        wake_time(waves, reads(words)[1:])
    waves.en = ramp(waves.time, 12e-9)
    with pytest.raises(MeasureError):
        wake_time(waves, reads(words, first_timed=False))
