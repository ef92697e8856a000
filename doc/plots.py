"""Draw the datasheet's curves from a run's waveform files."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sram16x16.runs import collect, column  # noqa: E402
from sram16x16.rw import read_waves  # noqa: E402
from sram16x16.waves import read_wrdata  # noqa: E402


def butterfly(source, target, label):
    sweep, (q_a, qb_b, vdd) = read_wrdata(source, 3)
    inside = sweep <= vdd[0] + 1e-9
    figure, axes = plt.subplots(figsize=(3.6, 3.4), dpi=110)
    axes.plot(sweep[inside], q_a[inside], label="Q against QB")
    axes.plot(qb_b[inside], sweep[inside], label="QB against Q")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_title(f"Read butterfly, {label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def read_cycle(source, target, label, start_ns, stop_ns):
    waves = read_waves(source)
    window = (waves.time >= start_ns * 1e-9) & (waves.time <= stop_ns * 1e-9)
    time = waves.time[window] * 1e9
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    for name, wave in (("CLK", waves.clk), ("SAE", waves.sae), ("Q0", waves.q[0]), ("Q1", waves.q[1])):
        axes.plot(time, wave[window], label=name)
    active = max(range(len(waves.wl)), key=lambda row: waves.wl[row][window].max())
    axes.plot(time, waves.wl[active][window], label=f"WL{active}")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read access, {label}", fontsize=9)
    axes.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.25))
    figure.tight_layout()
    figure.savefig(target)


def sae_histograms(runs, target, label, prefix):
    """SAE delay of the chain and of the single replica bitline over the samples of one mc run."""
    table = collect(runs, "run.log", ("sae_ns", "sae_single_ns"))
    chain, single = np.array(column(table, "sae_ns", prefix)), np.array(column(table, "sae_single_ns", prefix))
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    bins = np.linspace(min(chain.min(), single.min()), max(chain.max(), single.max()), 25)
    for name, values in (("four-stage MDRBD chain", chain), ("single replica bitline", single)):
        axes.hist(values, bins=bins, alpha=0.6,
                  label=f"{name}: mean {values.mean():.3f} ns, sigma {values.std(ddof=1) * 1e3:.1f} ps")
    axes.set_xlabel("RWL to SAE (ns)")
    axes.set_ylabel("samples")
    axes.set_title(f"SAE delay over {len(chain)} mismatch samples, {label}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def access_sweeps(supply_runs, temperature_runs, target, label):
    """Read access of the model and of the transistors against supply and against temperature."""
    names = ("access_ns", "model_access_ns")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.0, 2.8), dpi=110, sharey=True)
    for axes, runs, key, unit in ((left, supply_runs, "vdd", "VDD (V)"), (right, temperature_runs, "temp", "temperature (C)")):
        table = collect(runs, "command.log", names)
        points = sorted((float(run.rsplit(f"{key}_", 1)[1]), figures) for run, figures in table.items())
        where = [point for point, _ in points]
        axes.plot(where, [figures["access_ns"] for _, figures in points], "o-", label="transistors")
        axes.plot(where, [figures["model_access_ns"] for _, figures in points], "s--", label="model")
        axes.set_xlabel(unit)
    left.set_ylabel("read access (ns)")
    left.legend(fontsize=7)
    figure.suptitle(f"Read access, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--butterfly", type=Path)
    parser.add_argument("--waves", type=Path)
    parser.add_argument("--sae-runs", type=Path, help="run folders of an mc run, one a sample")
    parser.add_argument("--sae-prefix", default="ss_cold")
    parser.add_argument("--sae-label", default="ss_cold, drawn core extracted")
    parser.add_argument("--supply-runs", type=Path, help="run folders of the model bench swept over VDD")
    parser.add_argument("--temperature-runs", type=Path, help="run folders of the model bench swept over temperature")
    parser.add_argument("--sweep-label", default="tt, drawn core extracted")
    parser.add_argument("--label", default="drawn core extracted, tt")
    parser.add_argument("--start-ns", type=float, default=529.0)
    parser.add_argument("--stop-ns", type=float, default=536.0)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    if args.butterfly:
        butterfly(args.butterfly, args.out / "butterfly_tt.png", args.label)
    if args.waves:
        read_cycle(args.waves, args.out / "read_tt.png", args.label, args.start_ns, args.stop_ns)
    if args.sae_runs:
        sae_histograms(args.sae_runs, args.out / "sae_histograms.png", args.sae_label, args.sae_prefix)
    if args.supply_runs and args.temperature_runs:
        access_sweeps(args.supply_runs, args.temperature_runs, args.out / "access_sweeps.png", args.sweep_label)


if __name__ == "__main__":
    main()
