import numpy as np
import pytest

from sram16x16.snm import from_butterfly, lobe_diagonals, snm
from sram16x16.waves import MeasureError

VDD = 1.8


def step(x, threshold):
    """An ideal inverter switching at threshold, as a steep line so that interpolation sees it."""
    return np.clip((threshold - x) * 1000 + VDD / 2, 0, VDD)


def curves(first, second):
    x = np.linspace(0, VDD, 3601)
    return (x, step(x, first)), (step(x, second), x)


def test_ideal_inverters_give_half_the_supply():
    assert snm(*curves(VDD / 2, VDD / 2)) == pytest.approx(VDD / 2, abs=0.005)


def test_skewed_inverters_give_the_smaller_lobe_in_either_order():
    # thresholds 0.6 and 0.9 V: squares of 0.6 and 0.9 V side, so 0.6 V whichever curve comes first
    assert snm(*curves(0.6, 0.9)) == pytest.approx(0.6, abs=0.005)
    assert snm(*curves(0.9, 0.6)) == pytest.approx(0.6, abs=0.005)
    upper, lower = lobe_diagonals(*curves(0.6, 0.9))
    assert sorted([upper, lower]) == pytest.approx([0.6 * np.sqrt(2), 0.9 * np.sqrt(2)], abs=0.01)


def test_unity_gain_cell_has_no_margin():
    x = np.linspace(0, VDD, 361)
    assert snm((x, VDD - x), (VDD - x, x)) == pytest.approx(0.0, abs=1e-9)


def write_butterfly(path, rows):
    path.write_text("".join(f"{x} {a} {x} {b} {x} {v}\n" for x, a, b, v in rows))


def test_file_sweep_beyond_vdd_is_cut(tmp_path):
    x = np.linspace(0, 2.0, 401)
    q = step(x, VDD / 2)
    write_butterfly(tmp_path / "b.txt", zip(x, q, q, np.full_like(x, VDD)))
    assert from_butterfly(tmp_path / "b.txt") == pytest.approx(VDD / 2, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        from_butterfly(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "b.txt").write_text("0 1.8 0 1.8 0 1.8\n0.1 nan 0.1 1.8 0.1 1.8\n")
    with pytest.raises(MeasureError):
        from_butterfly(tmp_path / "b.txt")
    (tmp_path / "c.txt").write_text("0 1.8 0 1.8\n0.1 1.8 0.1 1.8\n")
    with pytest.raises(MeasureError):
        from_butterfly(tmp_path / "c.txt")
