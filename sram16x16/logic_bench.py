"""Logic bench: the macro model's self-checking testbench and its reset test in Icarus, each on the sequencer's RTL
and on its synthesised netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
MODEL = "model/sram16x16.sv"
RTL = "rtl/wake_sequencer.sv"
NETLIST = "build/rtl/wake_sequencer.v"

# run, testbench, sequencer source, counts the run must print
RUNS = (
    ("logic_rtl", "benches/logic_tb.sv", RTL, ("checks", "failures")),
    ("logic_netlist", "benches/logic_tb.sv", NETLIST, ("checks", "failures")),
    ("reset_rtl", "benches/reset_tb.sv", RTL, ("checks", "failures", "reset_unknowns")),
    ("reset_netlist", "benches/reset_tb.sv", NETLIST, ("checks", "failures", "reset_unknowns")),
)
FIGURES = ("checks", "failures", "reset_unknowns")

ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")
# $error and $fatal print these in vvp; $error leaves the exit status at 0
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal|internal error|vvp error)\b", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def parse_counts(text, needed):
    """The counts named in needed, each printed exactly once as 'name = N' with N a whole number."""
    counts = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in needed:
            continue
        name, value = match.group(1), COUNT.match(match.group(2))
        if not value:
            raise BenchError(f"garbled count line: {line.strip()!r}")
        if name in counts:
            raise BenchError(f"{name} is printed twice")
        counts[name] = int(value.group(1))
    missing = [name for name in needed if name not in counts]
    if missing:
        raise BenchError(f"no count line for {', '.join(missing)}")
    if "checks" in counts and counts["checks"] == 0:
        raise BenchError("the testbench made no check")
    return counts


def check_output(text, status):
    """A run that exited non-zero or printed an error or fatal message fails, whatever its counts."""
    if status != 0:
        raise BenchError(f"vvp exited with status {status}")
    found = SIMULATOR_ERROR.search(text)
    if found:
        line = text[found.start():].splitlines()[0].strip()
        raise BenchError(f"vvp reported: {line}")


def totals(runs):
    """Each figure summed over the runs that print it; a figure that no run prints fails."""
    figures = {}
    for name in FIGURES:
        values = [counts[name] for counts in runs.values() if name in counts]
        if not values:
            raise BenchError(f"no run printed {name}")
        figures[name] = sum(values)
    return figures


def sources(sequencer):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    files = [pdk / name for name in KIT_VERILOG] + [ROOT / sequencer, ROOT / MODEL]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    return files


def check_netlist(rtl, netlist):
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing (make rtl builds it)")
    if netlist.stat().st_mtime < rtl.stat().st_mtime:
        raise BenchError(f"{netlist} is older than {rtl} (make rtl rebuilds it)")


def run(folder, name, testbench, sequencer, needed):
    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.iverilog.log"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image)]
    command += [str(path) for path in sources(sequencer)] + [str(ROOT / testbench)]
    with compile_log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed (exit {status}), see {compile_log}")

    log = folder / f"{name}.log"
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    try:
        check_output(text, result.returncode)
        return parse_counts(result.stdout, needed)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.out:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --out")
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")
        check_netlist(ROOT / RTL, ROOT / NETLIST)
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        runs = {}
        for name, testbench, sequencer, needed in RUNS:
            runs[name] = run(folder, name, testbench, sequencer, needed)
        figures = totals(runs)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, counts in runs.items():
        print(f"{name}: " + ", ".join(f"{value} {key}" for key, value in counts.items()))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
