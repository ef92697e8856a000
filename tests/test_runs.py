import pytest

from sram16x16.runs import collect, column, log_figures
from sram16x16.waves import MeasureError


def write_run(folder, name, text, log="run.log"):
    (folder / name).mkdir()
    (folder / name / log).write_text(text)


def test_log_figures_keep_the_last_value_and_skip_measure_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sae   =  1.3e-09 targ= 3e-09 trig= 1.7e-09\nsae_ns = 1.30\nsae_ns = 1.35\nbl_diff_mv = -12\n")
    assert log_figures(log) == {"sae_ns": 1.35, "bl_diff_mv": -12.0}


def test_collect_reads_every_run_and_column_keeps_their_order(tmp_path):
    write_run(tmp_path, "ss_cold_trim_0.0_sample_1", "sae_ns = 1.40\nsae_single_ns = 0.90\n")
    write_run(tmp_path, "ss_cold_trim_0.0_sample_2", "sae_ns = 1.20\nsae_single_ns = 1.10\n")
    write_run(tmp_path, "ss_cold_trim_3.0_sample_1", "sae_ns = 1.00\nsae_single_ns = 1.00\n")
    table = collect(tmp_path, "run.log", ("sae_ns", "sae_single_ns"))
    assert column(table, "sae_ns", "ss_cold_trim_0.0") == [1.40, 1.20]
    assert column(table, "sae_single_ns", "ss_cold_trim_0.0") == [0.90, 1.10]
    assert column(table, "sae_ns", "ss_cold_trim_3.0") == [1.00]
    with pytest.raises(MeasureError):
        column(table, "sae_ns", "tt")


def test_a_run_without_a_figure_or_with_nan_fails(tmp_path):
    write_run(tmp_path, "a", "sae_ns = 1.4\n")
    write_run(tmp_path, "b", "sae_ns = nan\n")
    with pytest.raises(MeasureError):
        collect(tmp_path, "run.log", ("sae_ns",))
    with pytest.raises(MeasureError):
        collect(tmp_path / "a", "run.log", ("sae_ns",))
    with pytest.raises(MeasureError):
        collect(tmp_path / "missing", "run.log", ("sae_ns",))
