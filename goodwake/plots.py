"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from goodwake import measure

CORNERS = ["tt", "slow_cold", "fast_hot"]


def run_folder(build, bench, corner):
    """Find a bench's run folder from `signoff run` or, failing that, from `signoff sim`."""
    for folder in (build / "goodwake_lna" / "spec" / bench / corner,
                   build / f"goodwake_lna.sim.{bench}" / "spec" / bench / corner):
        if folder.is_dir():
            return folder
    raise measure.MeasureError(f"no {bench} run at {corner} under {build}")


def plot_sparam(build, output):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, (s11, s21, _, _) = measure.read_complex(run_folder(build, "sparam", corner) / "sparam.txt", 4)
        gain.plot(frequency / 1e9, measure.db(s21), label=corner)
        match.plot(frequency / 1e9, measure.db(s11), label=corner)

    # Mark the band and the specification's limits
    for axes, limit, name in ((gain, 10, "S21 (dB)"), (match, -7, "S11 (dB)")):
        axes.axvspan(3, 5, color="0.92")
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axes.set_xlim(0, 10)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(name)
        axes.grid(True, linewidth=0.3)
    gain.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_wake(build, output, supply=1.2, tone=4e9):
    time, (enable, port, _, _) = measure.read_columns(run_folder(build, "wake", "tt") / "wake.txt", 4)
    edge = measure.rising_edge(time, enable, supply)
    centres, levels = measure.envelope(time, port, tone, edge, edge + 100e-9)
    reference = levels[-1]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot((centres - edge) * 1e9, 20 * np.log10(np.maximum(levels, 1e-9) / reference))
    axes.axhline(-1, color="k", linewidth=0.8, linestyle="--")
    axes.set_ylim(-20, 3)
    axes.set_xlabel("time after EN (ns)")
    axes.set_ylabel("output envelope re 100 ns (dB)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off runs")
    parser.add_argument("--build", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        print("plotting S-parameters")
        plot_sparam(options.build, options.out / "sparam.png")
        print("plotting wake-up")
        plot_wake(options.build, options.out / "wake.png")
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
