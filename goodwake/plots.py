"""Datasheet plots"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import gdstk

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from goodwake import measure, model
from goodwake.layout.common import KLAYOUT_PATH

CORNERS = ["tt", "slow_cold", "fast_hot"]


def run_folder(build, bench, corner):
    """Find a bench's run folder from `signoff run` or, failing that, from `signoff sim`."""
    for folder in (build / "goodwake_lna" / "spec" / bench / corner,
                   build / f"goodwake_lna.sim.{bench}" / "spec" / bench / corner):
        if folder.is_dir():
            return folder
    raise measure.MeasureError(f"no {bench} run at {corner} under {build}")


def style(axes, ylabel, limit, ylim=None, xlabel="frequency (GHz)"):
    """Draw the specification's limit, then label and grid the axes."""
    axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    if ylim:
        axes.set_ylim(*ylim)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def finish(figure, axes, output, ylabel, limit, ylim=None, xlabel="frequency (GHz)"):
    style(axes, ylabel, limit, ylim, xlabel)
    save(figure, output)


def plot_sparam(build, output):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, (s11, s21, _, _) = measure.read_complex(run_folder(build, "sparam", corner) / "sparam.txt", 4)
        gain.plot(frequency / 1e9, measure.db(s21), label=corner)
        match.plot(frequency / 1e9, measure.db(s11), label=corner)

    # Mark the band and the specification's limits
    for axes, limit, name in ((gain, 10, "S21 (dB)"), (match, -7, "S11 (dB)")):
        axes.axvspan(3, 5, color="0.92")
        axes.set_xlim(0, 10)
        style(axes, name, limit)
    save(figure, output)


def plot_mu(build, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, (s11, s21, s12, s22) = measure.read_complex(run_folder(build, "sparam", corner) / "sparam.txt", 4)
        axes.plot(frequency / 1e9, measure.mu_factor(s11, s12, s21, s22), label=corner)
    finish(figure, axes, output, "mu", 1, (0, 4))


def plot_noise(build, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, (input_noise,) = measure.read_columns(run_folder(build, "noise", corner) / "noise.txt", 1)
        figures = [measure.noise_figure_db(float(value), 50.0) for value in input_noise]
        axes.plot(frequency / 1e9, figures, marker=".", label=corner)
    finish(figure, axes, output, "noise figure (dB)", 5.5, (0, 6))


def plot_wake(build, output, supply=1.2, tone=4e9):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        time, (enable, port, _, _) = measure.read_columns(run_folder(build, "wake", corner) / "wake.txt", 4)
        edge = measure.rising_edge(time, enable, float(np.max(enable)))
        centres, levels = measure.envelope(time, port, tone, edge, edge + 100e-9)
        axes.plot((centres - edge) * 1e9, 20 * np.log10(np.maximum(levels, 1e-9) / levels[-1]), label=corner)
    axes.axvline(40, color="k", linewidth=0.8, linestyle=":")
    finish(figure, axes, output, "output envelope re 100 ns (dB)", -1, (-20, 3), "time after EN (ns)")


def read_sweep(path):
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    rows = [line.split(",") for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        return [(float(row[0]), [float(value) for value in row[1:5]], row[5]) for row in rows]
    except (ValueError, IndexError):
        raise measure.MeasureError(f"{path}: garbled two-tone sweep") from None


def plot_two_tone(build, output, transistor_folder=None):
    figure, (lines, spectrum) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    colours = {}
    for corner in CORNERS:
        sweep = read_sweep(run_folder(build, "model", corner) / "two_tone.csv")
        powers = np.array([row[0] for row in sweep])
        levels = [dict(zip(("low", "high", "below", "above"), row[1])) for row in sweep]
        intercept = measure.input_intercept_dbm(list(powers), levels)
        tones = np.array([min(level["low"], level["high"]) for level in levels])
        products = np.array([max(level["below"], level["above"]) for level in levels])
        span = np.linspace(powers[0], intercept + 3, 20)
        colour = lines.plot(powers, tones, "o", label=f"{corner} model, {intercept:.1f} dBm")[0].get_color()
        colours[corner] = colour
        lines.plot(powers, products, "s", color=colour)
        lines.plot(span, tones[0] + (span - powers[0]), color=colour, linewidth=0.8)
        lines.plot(span, products[0] + 3 * (span - powers[0]), color=colour, linewidth=0.8, linestyle="--")

    # Overlay the transistor runs, and show the spectrum of the typical one.
    spec = transistor_folder / "spec" / "two_tone" if transistor_folder else None
    if spec and spec.is_dir():
        for corner, sweep in sorted(measure.two_tone_sweeps(spec).items()):
            powers = [power for power, _ in sweep]
            intercept = measure.input_intercept_dbm(powers, [levels for _, levels in sweep])
            tones = [min(levels["low"], levels["high"]) for _, levels in sweep]
            products = [max(levels["below"], levels["above"]) for _, levels in sweep]
            colour = colours.get(corner, "k")
            lines.plot(powers, tones, "x", color=colour, label=f"{corner} transistors, {intercept:.1f} dBm")
            lines.plot(powers, products, "x", color=colour)
        record = spec / "tt_power_-30.0" / "two_tone.txt"
        title = "transistors at tt, -30 dBm a tone"
        start, stop = measure.TWO_TONE_WINDOW
    else:
        record = run_folder(build, "model", "tt") / "model_tone2" / "tone.txt"
        title = "model at tt"
        start, stop = model.WINDOW_S
    time, (output_volts,) = measure.read_columns(record, 1)
    grid = np.linspace(start, stop, 16384, endpoint=False)
    samples = np.interp(grid, time, output_volts)
    amplitude = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / len(grid)
    frequency = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
    keep = (frequency > 3.85e9) & (frequency < 4.15e9)
    power = 10 * np.log10(np.maximum(amplitude[keep], 1e-12) ** 2 / (2 * 50) / 1e-3)
    spectrum.plot(frequency[keep] / 1e9, power, linewidth=0.8)
    spectrum.set_title(title, fontsize=9)

    lines.set_xlabel("input power a tone (dBm)")
    lines.set_ylabel("output power (dBm)")
    lines.grid(True, linewidth=0.3)
    lines.legend(fontsize=7)
    spectrum.set_ylim(-110, 0)
    spectrum.set_xlabel("frequency (GHz)")
    spectrum.set_ylabel("output power (dBm)")
    spectrum.grid(True, linewidth=0.3)
    save(figure, output)


SNAPSHOT_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(width), int(height))
"""


# draw a PNG of a GDS through KLayout's LayoutView
def snapshot(gds, png, width=900, height=420):
    script = gds.parent / "snapshot.py"
    script.write_text(SNAPSHOT_SCRIPT)
    lyp = KLAYOUT_PATH / "tech" / "sg13g2.lyp"
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"png={png}",
               "-rd", f"lyp={lyp}", "-rd", f"width={width}", "-rd", f"height={height}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    subprocess.run(command, env=environment, check=True, capture_output=True, text=True)
    print(f"wrote {png}: {png.stat().st_size // 1024} kB", flush=True)


# place the drawn blocks in a row for a picture, renaming their inner cells apart
def side_by_side(paths, out, gap=20.0):
    library = gdstk.Library("blocks")
    top = library.new_cell("blocks")
    x = 0.0
    for path in paths:
        source = gdstk.read_gds(str(path))
        block = source.top_level()[0]
        for cell in source.cells:
            if cell is not block:
                cell.name = f"{block.name}_{cell.name}"
            library.add(cell)
        (left, bottom), (right, _) = block.bounding_box()
        top.add(gdstk.Reference(block, (x - left, -bottom)))
        x += right - left + gap
    library.write_gds(str(out))
    return out


def plot_layouts(gds, output):
    """Picture the drawn blocks side by side, and lna_core alone."""
    blocks = [gds / f"{name}.gds" for name in ("lna_input", "lna_gain", "lna_buffer", "lna_bias", "lna_wellbias")]
    preview = side_by_side(blocks, gds / "blocks_preview.gds")
    snapshot(preview.resolve(), (output / "blocks.png").resolve(), width=1100, height=360)
    snapshot((gds / "lna_core.gds").resolve(), (output / "core.png").resolve(), width=1000, height=430)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off runs")
    parser.add_argument("--build", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--two-tone", type=Path, default=Path("build/two_tone"), help="runs of make two-tone")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="drawn blocks and lna_core")
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        print("plotting S-parameters")
        plot_sparam(options.build, options.out / "sparam.png")
        print("plotting mu")
        plot_mu(options.build, options.out / "mu.png")
        print("plotting noise figure")
        plot_noise(options.build, options.out / "noise.png")
        print("plotting wake-up")
        plot_wake(options.build, options.out / "wake.png")
        print("plotting two-tone")
        plot_two_tone(options.build, options.out / "two_tone.png", options.two_tone)
        print("picturing the layouts")
        plot_layouts(options.gds, options.out)
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
