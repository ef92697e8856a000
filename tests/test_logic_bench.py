import os

import pytest

from sram16x16 import logic_bench
from sram16x16.logic_bench import BenchError, check_netlist, check_output, main, parse_counts, totals

LOG = """\
 6124.5 ns en low for two edges: Q = 1234, expected 1235
checks = 889
failures = 3
logic_tb.sv:420: $finish called at 6590500 (1ps)
"""


def test_counts_are_read_from_their_own_lines():
    assert parse_counts(LOG, ("checks", "failures")) == {"checks": 889, "failures": 3}
    assert parse_counts("reset_unknowns=21\nchecks = 20\nfailures = 0\n", ("checks", "failures", "reset_unknowns")) == \
        {"checks": 20, "failures": 0, "reset_unknowns": 21}


def test_a_missing_count_fails():
    with pytest.raises(BenchError, match="reset_unknowns"):
        parse_counts(LOG, ("checks", "failures", "reset_unknowns"))
    with pytest.raises(BenchError):
        parse_counts("", ("failures",))


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -1", "failures = nan", "failures =", "failures = 1.5",
                                  "failures = x"])
def test_a_garbled_count_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        parse_counts(f"checks = 10\n{line}\n", ("checks", "failures"))


def test_a_count_printed_twice_or_a_bench_without_checks_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_counts("checks = 5\nfailures = 0\nfailures = 0\n", ("checks", "failures"))
    with pytest.raises(BenchError, match="no check"):
        parse_counts("checks = 0\nfailures = 0\n", ("checks", "failures"))


def test_errors_and_fatals_of_the_simulator_fail():
    check_output(LOG, 0)
    with pytest.raises(BenchError, match="status 1"):
        check_output(LOG, 1)
    with pytest.raises(BenchError, match="boom"):
        check_output("ERROR: model.sv:52: boom\n       Time: 0  Scope: logic_tb\n" + LOG, 0)
    with pytest.raises(BenchError, match="FATAL"):
        check_output(LOG + "FATAL: logic_tb.sv:250: logic_tb: no end after 5998 edges\n", 0)


def test_figures_are_summed_over_the_runs_in_either_order():
    logic = {"checks": 889, "failures": 3}
    reset = {"checks": 20, "failures": 5, "reset_unknowns": 16}
    clean = {"checks": 20, "failures": 0, "reset_unknowns": 0}
    expected = {"checks": 929, "failures": 8, "reset_unknowns": 16}
    assert totals({"logic": logic, "reset": reset, "again": clean}) == expected
    assert totals({"again": clean, "reset": reset, "logic": logic}) == expected


def test_a_figure_that_no_run_prints_fails():
    with pytest.raises(BenchError, match="reset_unknowns"):
        totals({"logic": {"checks": 889, "failures": 0}})


def test_a_missing_or_stale_netlist_fails(tmp_path):
    rtl, netlist = tmp_path / "wake_sequencer.sv", tmp_path / "wake_sequencer.v"
    rtl.write_text("module wake_sequencer; endmodule\n")
    with pytest.raises(BenchError, match="missing"):
        check_netlist(rtl, netlist)
    netlist.write_text("module wake_sequencer; endmodule\n")
    os.utime(rtl, (2000, 2000))
    os.utime(netlist, (1000, 1000))
    with pytest.raises(BenchError, match="older"):
        check_netlist(rtl, netlist)
    os.utime(netlist, (3000, 3000))
    check_netlist(rtl, netlist)


def test_without_a_run_folder_the_bench_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1


def test_a_missing_testbench_fails(tmp_path, monkeypatch):
    runs = tuple((name, "benches/none_tb.sv", sequencer, needed) for name, _, sequencer, needed in logic_bench.RUNS)
    monkeypatch.setattr(logic_bench, "RUNS", runs)
    assert main(["--out", str(tmp_path)]) == 1


def test_the_bench_passes_on_the_project(tmp_path, capsys):
    assert main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines
    assert len(list(tmp_path.glob("*.log"))) == 2 * len(logic_bench.RUNS)
