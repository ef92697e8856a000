import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist_spice"
SCRIPT = ROOT / "flow" / "netlist_spice.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

sys.path.insert(0, str(ROOT / "flow"))
import netlist_spice  # noqa: E402


def run(json_path, kit, output, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(json_path), str(kit), str(output), *extra],
                          capture_output=True, text=True)


def test_known_netlist_comes_out_exactly(tmp_path):
    output = tmp_path / "known.spice"
    result = run(CASES / "known.json", KIT, output, "--ports", "CLK RST_N EN Q")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "known.spice").read_text()


def test_default_port_order_follows_the_json(tmp_path):
    output = tmp_path / "known.spice"
    assert run(CASES / "known.json", KIT, output).returncode == 0
    assert output.read_text().splitlines()[1] == ".subckt toggle Q CLK RST_N EN VDD VSS"


def test_continuation_lines_of_the_kit_are_joined():
    ports = netlist_spice.kit_subcircuits(KIT)
    assert ports["sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"] == \
        ["A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert ports["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]


@pytest.mark.parametrize("case, message", [
    ("unknown_cell", "sky130_fd_sc_hd__nor7_1' is not in the kit"),
    ("unconnected_pin", "pin RESET_B of cell state_reg"),
    ("extra_pin", "has pins C that the kit cell lacks"),
    ("shared_port", "ports Q and Q_COPY share one net"),
    ("undriven_net", "has no driver"),
    ("undriven_output", "output port DONE is not driven"),
    ("unknown_constant", "is tied to 'x'"),
    ("garbled", "can't parse Yosys JSON"),
])
def test_bad_netlist_fails_and_leaves_no_output(tmp_path, case, message):
    output = tmp_path / "out.spice"
    output.write_text("stale\n")
    result = run(CASES / f"{case}.json", KIT, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_inputs_fail(tmp_path):
    output = tmp_path / "out.spice"
    result = run(tmp_path / "absent.json", KIT, output)
    assert result.returncode != 0 and "can't read Yosys JSON" in result.stderr
    result = run(CASES / "known.json", tmp_path / "absent.spice", output)
    assert result.returncode != 0 and "can't read kit netlist" in result.stderr


def test_wrong_port_list_fails(tmp_path):
    result = run(CASES / "known.json", KIT, tmp_path / "out.spice", "--ports", "CLK RST_N EN")
    assert result.returncode != 0 and "does not match the ports" in result.stderr
