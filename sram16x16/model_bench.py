"""Model bench: block runs give the real-number model its figures, Icarus runs it, and the macro runs on transistors."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import rw
from .runs import parse_figures
from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v", "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")

# block decks and the figures the model takes from each
BLOCKS = {
    "readpath": ("benches/model_readpath.sp", ("clk_to_wl_ns", "wl_to_sae_code0_ns", "wl_to_sae_code1_ns",
                                               "wl_to_sae_code2_ns", "wl_to_sae_code3_ns", "bl_slope_v_per_ns",
                                               "sae_to_q_rise_ns", "sae_to_q_fall_ns", "q_missing")),
    "offset": ("benches/offset.sp", ("offset_mv",)),
}
MACRO = "benches/model_macro.sp"
SCHEDULE = "benches/model_accesses.csv"
TESTBENCH = ("rtl/wake_sequencer.sv", "model/sram16x16.sv", "benches/model_tb.sv")

# the settings of the project's other ngspice runs
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
Q_CHANGE = re.compile(r"^q (\S+) (\S+)$")


def subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    return {match.group(1).lower() for match in map(SUBCKT.match, path.read_text().splitlines()) if match}


def flatten(path, drop, top=True):
    """The deck with its project includes typed in and the subcircuits named in drop left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines, skipping = [], False
    for number, line in enumerate(path.read_text().splitlines()):
        if top and number == 0:
            continue
        word = line.strip().lower()
        if skipping:
            skipping = not word.startswith(".ends")
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in drop:
            skipping = True
            continue
        include = INCLUDE.match(line)
        if include:
            lines += flatten(path.parent / include.group(1).strip("\"'"), drop, top=False)
            continue
        if word == ".end":
            continue
        lines.append(line)
    if skipping:
        raise MeasureError(f"{path}: a subcircuit has no .ends")
    return lines


def write_deck(source, folder, header, netlist, kit):
    source = ROOT / source
    title = source.read_text().splitlines()[0]
    body = flatten(source, subcircuits(netlist))
    includes = [f".include {header}", f".include {kit}", f".include {netlist}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / source.name
    deck.write_text("\n".join([title] + includes + body + [".end"]) + "\n")
    return deck


def run_ngspice(deck, needed):
    """Run a deck in its folder; every figure in needed must be printed as a finite number."""
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{deck}: ngspice failed (exit {status}), see {log}")
    figures = parse_figures(text)
    missing = [name for name in needed if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise MeasureError(f"{deck}: no figure {', '.join(missing)}, see {log}")
    return figures


def model_parameters(vdd, figures):
    """The model's parameters from the block figures; the offset is taken as a magnitude, since a read of
    either polarity must overcome it."""
    values = {
        "VDD": vdd,
        "T_CLK_WL": figures["clk_to_wl_ns"],
        "T_WL_SAE_0": figures["wl_to_sae_code0_ns"],
        "T_WL_SAE_1": figures["wl_to_sae_code1_ns"],
        "T_WL_SAE_2": figures["wl_to_sae_code2_ns"],
        "T_WL_SAE_3": figures["wl_to_sae_code3_ns"],
        "BL_SLOPE": figures["bl_slope_v_per_ns"],
        "SA_OFFSET": abs(figures["offset_mv"]) / 1000,
        "T_SAE_Q_RISE": figures["sae_to_q_rise_ns"],
        "T_SAE_Q_FALL": figures["sae_to_q_fall_ns"],
    }
    if figures["q_missing"] != 0:
        raise MeasureError(f"{figures['q_missing']:g} output bits of the read-path run never moved")
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0 and name != "SA_OFFSET":
            raise MeasureError(f"model parameter {name} is {value}")
    return values


def write_parameters(path, values):
    text = ",\n".join(f"    .{name}({value:.6e})" for name, value in values.items())
    Path(path).write_text("// written by sram16x16/model_bench.py from the block runs\n" + text + "\n")


def read_q_changes(text):
    """(time in ns, word or None for a word with unknown bits) for every 'q TIME HEX' line."""
    changes = []
    for line in text.splitlines():
        match = Q_CHANGE.match(line.strip())
        if not match:
            continue
        try:
            time = float(match.group(1))
        except ValueError:
            raise MeasureError(f"unreadable line of the model run: {line!r}") from None
        word = match.group(2).lower()
        changes.append((time, int(word, 16) if re.fullmatch(r"[0-9a-f]{1,4}", word) else None))
    if not changes:
        raise MeasureError("the model run printed no change of Q")
    return changes


def model_reads(changes, accesses):
    """Bit errors and the access of each timed read of the model: the last change of Q after its edge."""
    errors, access = 0, []
    for read in (access for access in accesses if not access.write):
        before = [word for time, word in changes if time <= read.sample_ns]
        word = before[-1] if before else None
        errors += 16 if word is None else bin(word ^ read.word).count("1")
        if read.timed:
            moved = [time for time, _ in changes if read.edge_ns < time <= read.sample_ns]
            access.append(moved[-1] - read.edge_ns if moved else None)
    return errors, access


def transistor_reads(waves, accesses):
    """The access of each timed read on the transistors, as sram16x16.rw measures it."""
    access = []
    for read in (access for access in accesses if not access.write and access.timed):
        edge = rw.clock_edge(waves, read.edge_ns)
        settled = rw.q_settled(waves, edge, read.sample_ns * 1e-9)
        access.append(None if settled is None else (settled - edge) * 1e9)
    return access


def timed_codes(path):
    """The trim code of every timed read of a schedule, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("write") == "0" and row.get("timed") == "1"]
    codes = [row.get("trim") for row in rows]
    if not codes or any(code not in ("00", "01", "10", "11") for code in codes):
        raise MeasureError(f"{path}: every timed read needs a trim code 00 to 11")
    return [int(code, 2) for code in codes]


def agreement(model, transistor):
    """Largest error of the model's access against the transistors', in percent of the transistors', over the
    timed reads; None where either side left a read untimed."""
    if len(model) != len(transistor) or not model:
        raise MeasureError("the model and the transistors timed different reads")
    if None in model or None in transistor:
        return None
    return max(abs(m - t) / t * 100 for m, t in zip(model, transistor))


def run_model(folder, values, corner):
    """The model's testbench on one corner's parameter set; the set is left in the run folder under the
    corner's name too, because it holds at that corner only."""
    write_parameters(folder / "model_parameters.svh", values)
    write_parameters(folder / f"model_parameters_{corner}.svh", values)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    sources = [str(pdk / name) for name in KIT_VERILOG] + [str(ROOT / name) for name in TESTBENCH]
    image = folder / "model_tb.vvp"
    compile_log = folder / "iverilog.log"
    with compile_log.open("w") as stream:
        status = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(folder),
                                 "-I", str(ROOT / "benches"), "-o", str(image)] + sources,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"iverilog failed, see {compile_log}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MeasureError(f"the model run failed, see {folder / 'vvp.log'}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not args.folder or not header or not netlist or not math.isfinite(vdd) or not corner:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER must be set")
        folder = Path(args.folder).resolve()
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS

        # block runs
        figures = {}
        for name, (deck, needed) in BLOCKS.items():
            figures |= run_ngspice(write_deck(deck, folder / name, header, netlist, kit), needed)
        values = model_parameters(vdd, figures)

        # the model on the sequence of the transistor run
        accesses = rw.read_schedule(ROOT / SCHEDULE)
        codes = timed_codes(ROOT / SCHEDULE)
        model_errors, model_access = model_reads(read_q_changes(run_model(folder, values, corner)), accesses)

        # the macro on transistors
        deck = write_deck(MACRO, folder / "macro", header, netlist, kit)
        run_ngspice(deck, ())
        waves = rw.read_waves(deck.parent / "model_waves.txt")
        result = rw.measure(waves, accesses)
        transistor_access = transistor_reads(waves, accesses)
        if len(codes) != len(transistor_access):
            raise MeasureError(f"{SCHEDULE}: {len(codes)} trim codes for {len(transistor_access)} timed reads")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    error = agreement(model_access, transistor_access)
    by_code = {}
    for code, model_read, transistor_read in zip(codes, model_access, transistor_access):
        by_code.setdefault(code, ([], []))
        by_code[code][0].append(model_read)
        by_code[code][1].append(transistor_read)
    split = min(values["BL_SLOPE"] * values["T_WL_SAE_0"], vdd)
    print(rw.show("clk_to_wl_ns", values["T_CLK_WL"], 1))
    for code in range(4):
        print(rw.show(f"wl_to_sae_code{code}_ns", values[f"T_WL_SAE_{code}"], 1))
    print(rw.show("bl_slope_v_per_ns", values["BL_SLOPE"], 1))
    print(rw.show("split_at_sae_mv", split * 1000, 1))
    print(rw.show("sa_offset_mv", values["SA_OFFSET"] * 1000, 1))
    print(rw.show("sae_to_q_rise_ns", values["T_SAE_Q_RISE"], 1))
    print(rw.show("sae_to_q_fall_ns", values["T_SAE_Q_FALL"], 1))
    print(rw.show("model_access_ns", rw.worst(model_access), 1))
    print(f"model_bit_errors = {model_errors}")
    print(rw.show("access_ns", rw.worst(transistor_access), 1))
    for name in ("clk_to_wl", "wl_to_sae", "sae_to_q"):
        print(rw.show(f"macro_{name}_ns", getattr(result, name)))
    print(f"bit_errors = {result.bit_errors}")
    for code, (model_reads_of_code, transistor_reads_of_code) in sorted(by_code.items()):
        print(rw.show(f"model_access_code{code}_ns", rw.worst(model_reads_of_code), 1))
        print(rw.show(f"access_code{code}_ns", rw.worst(transistor_reads_of_code), 1))
        print(rw.show(f"access_error_code{code}_pct", agreement(model_reads_of_code, transistor_reads_of_code), 1))
    print(rw.show("access_error_pct", error, 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
