"""The wake sequencer through the stock OpenROAD flow, with its violations, slacks and limits at two corners."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/orfs/config.mk"
SDC = ROOT / "flow/orfs/constraint.sdc"
SLACK_SCRIPT = ROOT / "flow/orfs/slack.tcl"
CORNERS = ("slow", "fast")


def route_drc_count(text):
    """Markers in detailed routing's DRC report, which a clean route leaves empty."""
    count = 0
    for line in text.splitlines():
        entry = line.strip()
        if entry.startswith("violation type:"):
            count += 1
        elif entry and not entry.startswith(("srcs:", "bbox =")):
            raise MeasureError(f"unexpected line in the routing DRC report: {line!r}")
    return count


def antenna_nets(text):
    """Nets that break the antenna rule at the last check of the route step, from its metrics."""
    try:
        value = json.loads(text)["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"no antenna count in the route metrics ({error})") from None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"antenna count {value!r} is not a count")
    return value


def klayout_drc_count(text):
    """Items in KLayout's DRC report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"the KLayout DRC report does not parse ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


def worst_slacks(text):
    """Worst setup and hold slack in ns, from slack.tcl's list of endpoints."""
    slacks = {"max": [], "min": []}
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("endpoint", "endpoints"):
            continue
        if len(fields) < 3 or fields[1] not in slacks:
            raise MeasureError(f"unreadable line from slack.tcl: {line!r}")
        try:
            if fields[0] == "endpoints":
                counts[fields[1]] = int(fields[2])
            else:
                slacks[fields[1]].append(float(fields[2]))
        except ValueError:
            raise MeasureError(f"unreadable number from slack.tcl: {line!r}") from None
    for delay, values in slacks.items():
        if delay not in counts or counts[delay] != len(values):
            raise MeasureError(f"slack.tcl's {delay} endpoint list is incomplete")
        if not values:
            raise MeasureError(f"no constrained {delay} path")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"an infinite {delay} slack")
    return min(slacks["max"]), min(slacks["min"])


def limit_checks(text):
    """Violation count and worst slack (ns, pF) of the slew and capacitance limits, from slack.tcl's limit lines."""
    checks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "limit":
            continue
        if len(fields) != 4 or fields[1] not in ("slew", "capacitance") or fields[1] in checks:
            raise MeasureError(f"unreadable limit line from slack.tcl: {line!r}")
        try:
            count, slack = int(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"unreadable number from slack.tcl: {line!r}") from None
        # OpenSTA gives a slack near 1e30 where no pin has a limit
        if count < 0 or not math.isfinite(slack) or abs(slack) > 1e3:
            raise MeasureError(f"the {fields[1]} limit was not checked: {line!r}")
        if (count > 0) != (slack < 0):
            raise MeasureError(f"the {fields[1]} count and slack disagree: {line!r}")
        checks[fields[1]] = (count, slack)
    for name in ("slew", "capacitance"):
        if name not in checks:
            raise MeasureError(f"slack.tcl printed no {name} limit")
    return checks


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror})") from None


def flow_home():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set")
    return os.environ["FLOW_HOME"]


def make_command(home, work):
    return ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(command, names):
    """Values of the flow's make variables, as its Makefile resolves them."""
    try:
        result = subprocess.run(command + ["-s"] + [f"print-{name}" for name in names],
                                capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise MeasureError(f"cannot run make ({error.strerror})") from None
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise MeasureError(f"the flow's Makefile gives no {' '.join(missing) or 'variables'}: {result.stderr.strip()}")
    return values


def run_logged(command, log, env=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    except OSError as error:
        raise MeasureError(f"cannot run {command[0]} ({error.strerror})") from None
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def time_corner(corner, liberty, results, out):
    """Worst setup and hold slack of the routed block with one corner's Liberty loaded."""
    files = {"SLACK_ODB": results / "6_final.odb", "SLACK_SPEF": results / "6_final.spef",
             "SLACK_LIBERTY": Path(liberty), "SLACK_SDC": SDC}
    for path in files.values():
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    log = out / f"slack_{corner}.log"
    env = dict(os.environ, **{name: str(path) for name, path in files.items()})
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], log, env)
    text = read(log)
    return worst_slacks(text), limit_checks(text)


def run(out):
    home = flow_home()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = make_command(home, work)

    run_logged(command + ["all", "drc"], out / "flow.log")
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(command, names)
    results, reports, logs = (Path(variables[name]) for name in names[:3])

    figures = {"violations": route_drc_count(read(reports / "5_route_drc.rpt"))
               + antenna_nets(read(logs / "5_2_route.json"))
               + klayout_drc_count(read(reports / "6_drc.lyrdb"))}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise MeasureError(f"the {corner} corner should have one Liberty file, not {len(liberty)}")
        (setup, hold), limits = time_corner(corner, liberty[0], results, out)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        figures[f"slew_slack_{corner}_ns"] = limits["slew"][1]
        figures[f"capacitance_slack_{corner}_pf"] = limits["capacitance"][1]
        figures["limit_violations"] = figures.get("limit_violations", 0) + limits["slew"][0] + limits["capacitance"][0]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the wake sequencer through the stock OpenROAD flow")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = Path(folder).resolve()
    try:
        figures = run(out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
        print(f"slew_slack_{corner}_ns = {figures[f'slew_slack_{corner}_ns']:.4f}")
        print(f"capacitance_slack_{corner}_pf = {figures[f'capacitance_slack_{corner}_pf']:.4f}")
    print(f"limit_violations = {figures['limit_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
