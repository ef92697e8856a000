import pytest

from sram16x16.runs import collect
from sram16x16.trim_table import CODES, main, names, recommended, rows
from sram16x16.waves import MeasureError

FIGURES = ["sae_single_ns"] + [name for code in range(CODES) for name in names(code)]


def sample(folder, name, sae, split, single, errors=(0, 0, 0, 0)):
    lines = [f"sae_single_ns = {single}"]
    for code in range(CODES):
        sae_name, split_name, error_name = names(code)
        lines += [f"{sae_name} = {sae[code]}", f"{split_name} = {split[code]}", f"{error_name} = {errors[code]}"]
    (folder / name).mkdir()
    (folder / name / "run.log").write_text("\n".join(lines) + "\n")


def two_samples(folder, corner, first_split=(900, 800, 700, 600), second_split=(1000, 500, 150, 90), errors=(0, 0, 0, 0)):
    sample(folder, f"{corner}_sample_1", (1.40, 1.20, 1.00, 0.90), first_split, 1.0, errors)
    sample(folder, f"{corner}_sample_2", (1.30, 1.10, 0.96, 0.84), second_split, 1.2)


def test_each_code_gives_its_mean_slowest_sigma_ratio_and_smallest_split(tmp_path):
    two_samples(tmp_path, "ss_cold")
    table = rows(collect(tmp_path, "run.log", FIGURES), "ss_cold")
    assert [row.mean_ns for row in table] == pytest.approx([1.35, 1.15, 0.98, 0.87])
    assert [row.slowest_ns for row in table] == pytest.approx([1.40, 1.20, 1.00, 0.90])
    # two samples 0.1 ns apart have a sample sigma of 0.1 / sqrt(2); the reference's is 0.2 / sqrt(2)
    assert table[0].sigma_ps == pytest.approx(70.71, abs=0.01)
    assert table[0].ratio == pytest.approx(0.5)
    assert [row.split_min_mv for row in table] == [900, 500, 150, 90]


def test_the_smallest_split_and_slowest_delay_are_found_in_either_sample(tmp_path):
    sample(tmp_path, "ss_cold_sample_1", (1.30, 1.1, 1.0, 0.9), (1000, 500, 150, 90), 1.2)
    sample(tmp_path, "ss_cold_sample_2", (1.40, 1.2, 1.0, 0.9), (900, 800, 700, 600), 1.0)
    table = rows(collect(tmp_path, "run.log", FIGURES), "ss_cold")
    assert table[0].slowest_ns == pytest.approx(1.40)
    assert [row.split_min_mv for row in table] == [900, 500, 150, 90]


def test_the_recommended_code_is_the_fastest_that_keeps_the_margin_at_every_corner(tmp_path):
    two_samples(tmp_path, "ss_cold")
    two_samples(tmp_path, "ff_hot", second_split=(1000, 500, 400, 300))
    table = collect(tmp_path, "run.log", FIGURES)
    by_corner = {corner: rows(table, corner) for corner in ("ss_cold", "ff_hot")}
    # 100 mV plus six sigmas of 5 mV: code 10 keeps 150 mV at ss_cold, code 11 only 90 mV
    assert recommended(by_corner, 5.0) == 2
    assert recommended(by_corner, 8.0) == 2
    assert recommended(by_corner, 9.0) == 1
    # the order of the corners does not matter for the margin
    assert recommended(dict(reversed(list(by_corner.items()))), 5.0) == 2
    # a larger offset leaves only the codes with 500 mV or more
    assert recommended(by_corner, 60.0) == 1
    assert recommended(by_corner, 200.0) is None


def test_a_read_error_rules_a_code_out(tmp_path):
    two_samples(tmp_path, "ss_cold", second_split=(1000, 900, 800, 700), errors=(0, 0, 1, 0))
    by_corner = {"ss_cold": rows(collect(tmp_path, "run.log", FIGURES), "ss_cold")}
    assert by_corner["ss_cold"][2].read_errors == 1
    assert recommended(by_corner, 10.0) == 3


def test_a_negative_split_is_kept_with_its_sign(tmp_path):
    two_samples(tmp_path, "ss_cold", second_split=(1000, 500, -40, 90))
    table = rows(collect(tmp_path, "run.log", FIGURES), "ss_cold")
    assert table[2].split_min_mv == -40


def test_missing_runs_figures_or_offset_fail(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path / "missing", "run.log", FIGURES)
    (tmp_path / "ss_cold_sample_1").mkdir()
    (tmp_path / "ss_cold_sample_1" / "run.log").write_text("sae_ns = 1.3\n")
    with pytest.raises(MeasureError):
        collect(tmp_path, "run.log", FIGURES)
    assert main([str(tmp_path), "--corner", "ss_cold", "--offset-sigma-mv", "10"]) == 1
    with pytest.raises(MeasureError):
        recommended({}, float("nan"))


def test_one_sample_gives_no_sigma(tmp_path):
    sample(tmp_path, "ss_cold_sample_1", (1.40, 1.20, 1.00, 0.90), (900, 800, 700, 600), 1.0)
    with pytest.raises(MeasureError):
        rows(collect(tmp_path, "run.log", FIGURES), "ss_cold")


def test_main_prints_the_table_and_the_code(tmp_path, capsys):
    two_samples(tmp_path, "ss_cold")
    assert main([str(tmp_path), "--corner", "ss_cold", "--offset-sigma-mv", "5"]) == 0
    out = capsys.readouterr().out
    assert "| 10 | 6 | 0.9800 | 1.0000 |" in out
    assert "recommended = 10" in out
