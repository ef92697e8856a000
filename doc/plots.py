"""Draw the datasheet's curves from a run's waveform files."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--butterfly", type=Path, required=True)
    parser.add_argument("--waves", type=Path, required=True)
    parser.add_argument("--label", default="drawn core extracted, tt")
    parser.add_argument("--start-ns", type=float, default=469.0)
    parser.add_argument("--stop-ns", type=float, default=476.0)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    butterfly(args.butterfly, args.out / "butterfly_tt.png", args.label)
    read_cycle(args.waves, args.out / "read_tt.png", args.label, args.start_ns, args.stop_ns)


if __name__ == "__main__":
    main()
