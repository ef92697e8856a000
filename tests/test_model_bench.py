import numpy as np
import pytest

from sram16x16.model_bench import (agreement, flatten, model_parameters, model_reads, parse_figures, read_q_changes,
                                   transistor_reads)
from sram16x16.rw import Access, Waves
from sram16x16.waves import MeasureError

VDD = 1.8


def accesses():
    return [Access(125, 139, 6, True, 0xFFFF, False), Access(140, 154, 6, False, 0xFFFF, True),
            Access(155, 169, 9, False, 0x0000, True)]


def block_figures(**changes):
    figures = {"clk_to_wl_ns": 0.5, "wl_to_sae_code0_ns": 0.7, "wl_to_sae_code1_ns": 0.65,
               "wl_to_sae_code2_ns": 0.6, "wl_to_sae_code3_ns": 0.55, "bl_slope_v_per_ns": 2.0,
               "sae_to_q_rise_ns": 0.35, "sae_to_q_fall_ns": 0.3, "q_missing": 0, "offset_mv": -1.9}
    return figures | changes


def test_figures_are_read_from_print_lines_and_not_from_measure_lines():
    text = "wordline            =  8.46e-10 targ=  2.1e-08 trig=  2.0e-08\nclk_to_wl_ns = 8.4635390000e-01\nx = -2"
    assert parse_figures(text) == {"clk_to_wl_ns": pytest.approx(0.846354), "x": -2.0}


def test_flatten_types_in_includes_and_drops_the_listed_subcircuits(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "cells.spice").write_text(".subckt keep a b\nr1 a b 1\n.ends\n.subckt drawn a\nc1 a 0 1f\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/cells.spice\nx1 n1 n2 keep\n.end\n")
    lines = flatten(deck, {"drawn"})
    assert lines == [".subckt keep a b", "r1 a b 1", ".ends", "x1 n1 n2 keep"]


def test_flatten_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n")
    with pytest.raises(MeasureError):
        flatten(deck, set())


def test_parameters_take_the_offset_as_a_magnitude_and_refuse_a_missing_figure():
    values = model_parameters(VDD, block_figures())
    assert values["SA_OFFSET"] == pytest.approx(0.0019)
    assert values["T_WL_SAE_3"] == 0.55
    with pytest.raises(MeasureError):
        model_parameters(VDD, block_figures(sae_to_q_rise_ns=float("nan")))
    with pytest.raises(MeasureError):
        model_parameters(VDD, block_figures(q_missing=1))
    with pytest.raises(MeasureError):
        model_parameters(VDD, block_figures(clk_to_wl_ns=-0.5))


def test_model_reads_give_the_last_change_after_each_edge():
    changes = read_q_changes("q 0.0000 0000\nq 141.8000 ffff\nq 157.1000 0000\nrefused 0\n")
    errors, access = model_reads(changes, accesses())
    assert errors == 0
    assert access == pytest.approx([1.8, 2.1])


def test_model_reads_count_unknown_and_wrong_words():
    changes = read_q_changes("q 0.0000 0000\nq 141.8000 xxxx\nq 157.1000 0001\n")
    errors, access = model_reads(changes, accesses())
    assert errors == 16 + 1
    assert access == pytest.approx([1.8, 2.1])


def test_model_run_without_q_lines_fails():
    with pytest.raises(MeasureError):
        read_q_changes("refused 0\n")
    with pytest.raises(MeasureError):
        read_q_changes("q later ffff\n")


def test_agreement_is_the_largest_error_in_either_direction():
    assert agreement([2.2, 2.0], [2.0, 2.0]) == pytest.approx(10.0)
    assert agreement([2.0, 1.8], [2.0, 2.0]) == pytest.approx(10.0)
    assert agreement([2.0, 2.6], [2.0, 2.0]) == pytest.approx(30.0)
    assert agreement([2.6, 2.0], [2.0, 2.0]) == pytest.approx(30.0)
    assert agreement([1.0, 2.0], [2.0, 2.0]) == pytest.approx(50.0)


def test_agreement_of_an_untimed_read_is_none_and_unequal_reads_fail():
    assert agreement([2.0, None], [2.0, 2.0]) is None
    assert agreement([2.0, 2.0], [None, 2.0]) is None
    with pytest.raises(MeasureError):
        agreement([2.0], [2.0, 2.0])


def ramp(time, at, edge=200e-12):
    return VDD * np.clip((time - at) / edge + 0.5, 0, 1)


def test_transistor_reads_time_each_toggling_read_from_the_clock_pin():
    time = np.arange(0, 175e-9, 10e-12)
    clk = sum(ramp(time, at * 1e-9) - ramp(time, (at + 7.5) * 1e-9) for at in (125.1, 140.1, 155.1))
    rise, fall = 140.1e-9 + 2.0e-9, 155.1e-9 + 2.6e-9
    q = [ramp(time, rise + bit * 1e-12) - ramp(time, fall) for bit in range(16)]
    zero = np.zeros_like(time)
    waves = Waves(time, np.full_like(time, VDD), clk, zero, zero, q, [zero] * 16)
    assert transistor_reads(waves, accesses()) == pytest.approx([2.015, 2.6], abs=2e-3)
