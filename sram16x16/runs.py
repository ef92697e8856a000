"""Figures of finished signoff runs, read back from the logs in their run folders."""

import math
import re
from pathlib import Path

from .waves import MeasureError

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan)\s*$")


def parse_figures(text):
    """Every 'name = number' line of a run's output; the last value of a name stands."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def log_figures(path):
    """parse_figures of one run's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    return parse_figures(path.read_text(errors="replace"))


def collect(folder, log_name, names):
    """{run folder name: {name: value}} for every run under folder; each run must give every name as a finite
    number."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise MeasureError(f"{folder}: no runs")
    table = {}
    for run in runs:
        figures = log_figures(run / log_name)
        missing = [name for name in names if not math.isfinite(figures.get(name, math.nan))]
        if missing:
            raise MeasureError(f"{run}: no {', '.join(missing)}")
        table[run.name] = {name: figures[name] for name in names}
    return table


def column(table, name, prefix=""):
    """One figure over the runs whose folder names start with prefix, in folder order."""
    values = [figures[name] for run, figures in table.items() if run.startswith(prefix)]
    if not values:
        raise MeasureError(f"no runs start with {prefix!r}")
    return values
