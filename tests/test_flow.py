import pytest

from sram16x16 import flow
from sram16x16.flow import antenna_nets, klayout_drc_count, limit_checks, route_drc_count, worst_slacks
from sram16x16.waves import MeasureError

ROUTE_DRC = """\
  violation type: Short
    srcs: net:EN net:_03_
    bbox = ( 12.1, 20.4 ) - ( 12.3, 20.6 ) on Layer met1
  violation type: Cut Short
    srcs: net:net4 obstruction: 
    bbox = ( 30, 8.16 ) - ( 30.15, 8.31 ) on Layer via
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>wake_sequencer</top-cell>
 <items>
{}
 </items>
</report-database>
"""

ITEM = "  <item><category>'m1.2'</category><cell>wake_sequencer</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def endpoints(setup, hold):
    lines = ["[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef"]
    lines += [f"endpoint max {value} READY\\\\sky130_fd_sc_hd__dfrtp_1/D setup" for value in setup]
    lines.append(f"endpoints max {len(setup)}")
    lines += [f"endpoint min {value} HDR_MAIN_N output hold" for value in hold]
    lines.append(f"endpoints min {len(hold)}")
    return "\n".join(lines) + "\n"


def test_route_drc_counts_markers():
    assert route_drc_count(ROUTE_DRC) == 2
    assert route_drc_count("") == 0


def test_route_drc_garbled_fails():
    with pytest.raises(MeasureError):
        route_drc_count(ROUTE_DRC + "Segmentation fault\n")


def test_antenna_nets_from_metrics():
    assert antenna_nets('{"detailedroute__antenna__violating__nets": 3, "detailedroute__route__drc_errors": 0}') == 3
    assert antenna_nets('{"detailedroute__antenna__violating__nets": 0}') == 0


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0}', '{"detailedroute__antenna',
                                  '{"detailedroute__antenna__violating__nets": -1}',
                                  '{"detailedroute__antenna__violating__nets": "2"}', "[]"])
def test_antenna_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        antenna_nets(text)


def test_klayout_drc_counts_items():
    assert klayout_drc_count(LYRDB.format("\n".join([ITEM] * 3))) == 3
    assert klayout_drc_count(LYRDB.format("")) == 0


@pytest.mark.parametrize("text", ["", LYRDB.format("")[:120], "<report-database><cells/></report-database>",
                                  "<html><items/></html>"])
def test_klayout_drc_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        klayout_drc_count(text)


def test_worst_slacks_known_answer():
    assert worst_slacks(endpoints([7.280963, 2.339347, 5.345657], [1.203102, 0.255226, 2.632738])) == (2.339347, 0.255226)


def test_worst_slacks_in_either_order_and_sign():
    assert worst_slacks(endpoints([2.5, 1.25], [0.75, 0.5])) == (1.25, 0.5)
    assert worst_slacks(endpoints([1.25, 2.5], [0.5, 0.75])) == (1.25, 0.5)
    assert worst_slacks(endpoints([0.2, -0.3], [-0.05, 0.1])) == (-0.3, -0.05)


@pytest.mark.parametrize("text", [
    "",
    endpoints([2.5], []),
    endpoints([2.5, 1.25], [0.5]).replace("endpoints max 2", "endpoints max 3"),
    endpoints([2.5], [0.5]).replace("endpoints min 1\n", ""),
    endpoints([2.5], [0.5]).replace("endpoint min 0.5", "endpoint min 0.5e"),
    endpoints([2.5], ["INF"]),
    endpoints([2.5], [0.5]).replace("endpoint max", "endpoint setup"),
])
def test_worst_slacks_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        worst_slacks(text)


def limits(slew, capacitance):
    return f"endpoints min 3\nlimit slew {slew[0]} {slew[1]}\nlimit capacitance {capacitance[0]} {capacitance[1]}\n"


def test_limit_checks_known_answer():
    checks = limit_checks(limits((0, 0.04774991795420647), (2, -0.015)))
    assert checks == {"slew": (0, 0.04774991795420647), "capacitance": (2, -0.015)}


def test_limit_checks_keep_each_check_apart():
    assert limit_checks(limits((1, -0.02), (0, 0.3))) == {"slew": (1, -0.02), "capacitance": (0, 0.3)}


@pytest.mark.parametrize("text", [
    "",
    limits((0, 0.5), (0, 0.3)).replace("limit capacitance", "limit cap"),
    limits((0, 0.5), (0, 0.3)).replace("limit slew 0 0.5\n", ""),
    limits((0, 0.5), (0, 0.3)) + "limit slew 0 0.5\n",
    limits((0, "1e+30"), (0, 0.3)),
    limits((0, 0.5), (0, "-1e+30")),
    limits((0, "INF"), (0, 0.3)),
    limits((0, 0.5), ("x", 0.3)),
    limits((1, 0.5), (0, 0.3)),
    limits((0, -0.5), (0, 0.3)),
])
def test_limit_checks_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        limit_checks(text)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) != 0


def test_missing_routed_block_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.time_corner("slow", tmp_path / "slow.lib", tmp_path, tmp_path)
