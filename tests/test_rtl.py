import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer_bench_passes_on_rtl_and_netlist():
    result = subprocess.run(["make", "rtl-test"], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    # one count of each for the rtl and one for the netlist
    failures = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    assert failures == ["0", "0"], log
    assert unknowns == ["0", "0"], log
