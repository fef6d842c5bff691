"""Bench measurements"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND_HZ = (3.0e9, 5.0e9)


class MeasureError(Exception):
    """A bench file is missing or garbled, or the waveform does not show what is measured."""


# file reading

def read_columns(path, count, least_rows=2):
    """Read a wrdata file of `count` vectors, keeping the first as the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word.rstrip(",")) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if len(values) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns where {2 * count} were expected")
        rows.append(values)
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: fewer than {least_rows} rows")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise MeasureError(f"{path}: the scale does not rise")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def read_complex(path, count):
    """Read a wrdata file of `count` complex vectors (real and imaginary in each column pair)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = [word.rstrip(",") for word in line.split()]
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:60]!r}") from None
        if len(values) != 3 * count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns where {3 * count} were expected")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: the frequency does not rise")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


# small-signal figures

def db(value):
    return 20.0 * np.log10(np.abs(value))


def band(frequency, low=BAND_HZ[0], high=BAND_HZ[1]):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise MeasureError("no frequency point lies in the band")
    if frequency[inside].min() > low * 1.01 or frequency[inside].max() < high * 0.99:
        raise MeasureError("the sweep does not cover the whole band")
    return inside


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from the input."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def sparam_figures(frequency, s11, s21, s12, s22):
    inside = band(frequency)
    return {
        "s21_min_db": float(db(s21[inside]).min()),
        "s11_max_db": float(db(s11[inside]).max()),
        "mu_min": float(mu_factor(s11, s12, s21, s22).min()),
    }


def noise_figure_db(input_noise, source_ohms):
    """Noise figure from the input-referred noise density (V/rtHz) of a circuit whose source resistor is noiseless."""
    if input_noise <= 0 or source_ohms <= 0:
        raise MeasureError("input noise and source resistance must be positive")
    return 10.0 * math.log10(1.0 + input_noise ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def phase_margin(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain, positive at DC."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 30.0:
        raise MeasureError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} degrees, so the loop is not negative feedback")
    if magnitude[0] <= 1.0:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop is dead")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one in the sweep")
    index = below[0]
    ratio = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = math.exp(math.log(frequency[index - 1]) + ratio * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    phase_at = phase[index - 1] + ratio * (phase[index] - phase[index - 1])
    return crossing, 180.0 + phase_at


def well_bias(supply, nwell, pwell, clamp_shares, rail=0.02, most=0.45, clamp_share=0.5):
    """Forward bias of each well, failing when either sits on its rail or is held by its clamp.

    A clamp holds its well once it carries more than half of the driver's current. Its voltage says
    less, because the clamp's threshold falls with temperature (about 0.44 V cold, 0.32 V at 105 C).
    """
    forward = {"nwell": supply - nwell, "pwell": pwell}
    for name, value in forward.items():
        if value < rail:
            raise MeasureError(f"the {name} sits on its rail ({1e3 * value:.0f} mV of forward bias), so the loop is open")
        if value > most:
            raise MeasureError(f"the {name} has {1e3 * value:.0f} mV of forward bias, past its {1e3 * most:.0f} mV")
        share = clamp_shares[name]
        if not 0.0 <= share <= 1.5:
            raise MeasureError(f"the {name} clamp carries {share:.3g} of its driver's current, which no well can")
        if share > clamp_share:
            raise MeasureError(f"the {name} sits on its clamp ({100 * share:.0f}% of its driver's current at "
                               f"{1e3 * value:.0f} mV of forward bias), so the loop is open")
    return forward


# waveforms

def uniform(time, value, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def amplitude(time, value, frequency, start, stop):
    """Amplitude of the tone at `frequency` over a whole number of its periods from `start`."""
    period = 1.0 / frequency
    cycles = math.floor((stop - start) / period + 1e-9)
    if cycles < 1 or start < time[0] or start + cycles * period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds no whole period inside the run")
    grid = start + np.arange(cycles * 64) * (period / 64)
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * math.pi * frequency * (grid - start))
    return float(2.0 * abs(np.mean(samples * phasor)))


def envelope(time, value, frequency, start, stop, cycles=2):
    """Tone amplitude over a sliding window of `cycles` periods, one point a period."""
    period = 1.0 / frequency
    centres, levels = [], []
    begin = start
    while begin + cycles * period <= stop * (1 + 1e-12):
        levels.append(amplitude(time, value, frequency, begin, begin + cycles * period))
        centres.append(begin + cycles * period)
        begin += period
    if not levels:
        raise MeasureError("the envelope window is shorter than its averaging")
    return np.array(centres), np.array(levels)


def rising_edge(time, enable, supply):
    """Time at which the enable input first crosses half the supply going up; fails on a falling edge."""
    half = supply / 2.0
    above = enable > half
    if above[0]:
        raise MeasureError("enable starts high: the bench must start in power-down")
    crossings = np.nonzero(np.diff(above.astype(int)) != 0)[0]
    if crossings.size == 0:
        raise MeasureError("enable never rises")
    first = crossings[0]
    if not above[first + 1]:
        raise MeasureError("enable falls before it rises")
    fraction = (half - enable[first]) / (enable[first + 1] - enable[first])
    return float(time[first] + fraction * (time[first + 1] - time[first]))


def falling_edge(time, enable, supply):
    """Time at which the enable input falls through half the supply after being high."""
    half = supply / 2.0
    above = enable > half
    crossings = np.nonzero(np.diff(above.astype(int)) != 0)[0]
    falls = [index for index in crossings if above[index] and not above[index + 1]]
    if not falls:
        raise MeasureError("enable never falls")
    index = falls[0]
    if not above[:index + 1].any():
        raise MeasureError("enable was never high")
    fraction = (half - enable[index]) / (enable[index + 1] - enable[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def wake_time(time, enable, output, frequency, supply, reference_after=100e-9, check_after=200e-9,
              window_db=1.0, agreement_db=0.1):
    """Time from the enable edge until the output envelope stays within `window_db` of its value `reference_after` the edge."""
    edge = rising_edge(time, enable, supply)
    period = 1.0 / frequency
    reference = amplitude(time, output, frequency, edge + reference_after - 2 * period, edge + reference_after)
    late = amplitude(time, output, frequency, edge + check_after - 2 * period, edge + check_after)
    if reference <= 0 or late <= 0:
        raise MeasureError("the output carries no tone")
    drift = abs(20 * math.log10(late / reference))
    if drift > agreement_db:
        raise MeasureError(f"the envelope moves {drift:.3f} dB between {reference_after * 1e9:g} and "
                           f"{check_after * 1e9:g} ns after the edge, so its reference is not settled")
    centres, levels = envelope(time, output, frequency, edge, edge + reference_after)
    error = np.abs(20 * np.log10(np.maximum(levels, 1e-30) / reference))
    outside = np.nonzero(error > window_db)[0]
    if outside.size == 0:
        return float(centres[0] - edge)
    if outside[-1] == len(levels) - 1:
        raise MeasureError("the envelope is still outside the window at its reference time")
    return float(centres[outside[-1] + 1] - edge)


def settle_time(time, enable, lines, supply, reference_after=100e-9, tolerance=0.010):
    """Time from the enable edge until every line stays within `tolerance` volts of its value `reference_after` the edge."""
    edge = rising_edge(time, enable, supply)
    if edge + reference_after > time[-1] * (1 + 1e-12):
        raise MeasureError("the run ends before the reference time")
    latest = edge
    after = time >= edge
    for name, value in lines.items():
        final = float(np.interp(edge + reference_after, time, value))
        away = np.nonzero(after & (time <= edge + reference_after) & (np.abs(value - final) > tolerance))[0]
        if away.size:
            index = away[-1]
            if index + 1 >= len(time):
                raise MeasureError(f"{name} is still moving at its reference time")
            latest = max(latest, float(time[index + 1]))
    return latest - edge


# two-tone intercept

def dbm(peak_volts, load_ohms):
    """Power of a sine of `peak_volts` into `load_ohms`, in dBm."""
    if not peak_volts > 0:
        raise MeasureError(f"a tone of {peak_volts!r} V has no power in dBm")
    return 10 * math.log10(peak_volts ** 2 / (2 * load_ohms) / 1e-3)


def third_order_products(first, second):
    """The two tones, lower first, and their products 2f1 - f2 and 2f2 - f1."""
    low, high = sorted((float(first), float(second)))
    spacing = high - low
    if not spacing > 0 or spacing >= low:
        raise MeasureError(f"tones at {first:.6g} and {second:.6g} Hz have no third-order products beside them")
    return low, high, low - spacing, high + spacing


def two_tone_levels(time, value, first, second, start, stop, load_ohms):
    """Output power in dBm of both tones and both third-order products, each read from the spectrum."""
    low, high, below, above = third_order_products(first, second)
    spacing = high - low
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16 or not np.all(np.isfinite(value)):
        raise MeasureError("the two-tone record is empty, short or not a number")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")

    # Read a window of whole beat periods, so each line falls on a bin of its own.
    beats = (stop - start) * spacing
    if beats < 1 or abs(beats - round(beats)) > 1e-6:
        raise MeasureError(f"the window holds {beats:.4f} beat periods, not a whole number")
    points = 16 * int(math.ceil(above * (stop - start)))
    grid = start + np.arange(points) * ((stop - start) / points)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / points
    resolution = 1 / (stop - start)
    levels = {}
    for name, frequency in (("low", low), ("high", high), ("below", below), ("above", above)):
        index = int(round(frequency / resolution))
        if abs(index * resolution - frequency) > 1e-6 * frequency:
            raise MeasureError(f"{frequency:.6g} Hz is not on a bin of the window")
        levels[name] = dbm(abs(spectrum[index]), load_ohms)
    return levels


def input_intercept_dbm(input_dbm, levels, slope_tolerance=(0.15, 0.3)):
    """Input third-order intercept from a power sweep, taken where the slopes of 1 and 3 hold.

    `input_dbm` is the available power of each tone, and `levels` the two_tone_levels at each power.
    Each side (2f1 - f2 against f1, 2f2 - f1 against f2) gives an intercept, and the lower is kept.
    """
    if len(input_dbm) != len(levels) or len(input_dbm) < 3:
        raise MeasureError("an intercept needs the output levels at three input powers or more")
    order = np.argsort(input_dbm)
    power = np.array([float(input_dbm[index]) for index in order])
    if not np.all(np.isfinite(power)) or np.any(np.diff(power) <= 0):
        raise MeasureError("the input powers must be finite and distinct")
    fundamental_tolerance, product_tolerance = slope_tolerance

    intercepts = []
    for tone, product in (("low", "below"), ("high", "above")):
        try:
            fundamental = np.array([levels[index][tone] for index in order])
            third = np.array([levels[index][product] for index in order])
        except (KeyError, TypeError) as error:
            raise MeasureError(f"a two-tone level is missing: {error}") from None

        # Keep each step of the sweep whose two slopes hold.
        fundamental_slope = np.diff(fundamental) / np.diff(power)
        product_slope = np.diff(third) / np.diff(power)
        holds = (np.abs(fundamental_slope - 1) <= fundamental_tolerance) & (np.abs(product_slope - 3) <= product_tolerance)
        if not holds.any():
            raise MeasureError(f"no step of the sweep holds slopes of 1 and 3 on the {tone} side "
                               f"(slopes {np.round(fundamental_slope, 2).tolist()} and {np.round(product_slope, 2).tolist()})")

        # Extrapolate from the powers at each end of those steps.
        used = np.zeros(len(power), dtype=bool)
        used[:-1] |= holds
        used[1:] |= holds
        intercepts.append(float(np.mean(power[used] + (fundamental[used] - third[used]) / 2)))
    return min(intercepts)


def mean_between(time, value, start, stop):
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def transducer_gain_db(output_amplitude, source_amplitude):
    """Gain into a matched load from a source of equal resistance, both amplitudes in volts (EMF for the source)."""
    if output_amplitude <= 0 or source_amplitude <= 0:
        raise MeasureError("amplitudes must be positive")
    return 20.0 * math.log10(2.0 * output_amplitude / source_amplitude)


# benches

def bench_sparam(folder, options):
    frequency, (s11, s21, s12, s22) = read_complex(folder / "sparam.txt", 4)
    return sparam_figures(frequency, s11, s21, s12, s22)


def bench_noise(folder, options):
    frequency, (input_noise,) = read_columns(folder / "noise.txt", 1)
    index = int(np.argmin(np.abs(frequency - options.frequency)))
    if abs(frequency[index] - options.frequency) > 1e-6 * options.frequency:
        raise MeasureError(f"no noise point at {options.frequency:g} Hz")
    return {
        "nf_4g_db": noise_figure_db(float(input_noise[index]), options.source_ohms),
        "nf_max_db": max(noise_figure_db(float(value), options.source_ohms) for value in input_noise),
    }


def bench_tone(folder, options):
    time, (enable, output) = read_columns(folder / "tone.txt", 2)
    edge = rising_edge(time, enable, options.supply)
    stop = time[-1]
    start = stop - options.window
    if start < edge + 50e-9:
        raise MeasureError("the run ends too soon after the enable edge to measure a settled tone")
    return {"gain_db": transducer_gain_db(amplitude(time, output, options.frequency, start, stop), options.source)}


def bench_wake(folder, options):
    time, (enable, output, nwell, pwell) = read_columns(folder / "wake.txt", 4)
    wells = {"VNW": nwell, "VPW": pwell}
    return {
        "wake_ns": 1e9 * wake_time(time, enable, output, options.frequency, options.supply),
        "wells_ns": 1e9 * settle_time(time, enable, wells, options.supply),
    }


def bench_startup(folder, options):
    time, (enable, trip, nbias, vcas, nwell, pwell, footer) = read_columns(folder / "startup.txt", 7)
    lines = {"trip point": trip, "NBIAS": nbias, "VCAS": vcas, "VNW": nwell, "VPW": pwell, "FOOTG": footer}
    return {"settle_ns": 1e9 * settle_time(time, enable, lines, options.supply)}


def bench_power(folder, options):
    time, (enable, supply_current, reference_current) = read_columns(folder / "power.txt", 3)
    edge = rising_edge(time, enable, options.supply)
    start, stop = time[-1] - options.window, time[-1]
    if start < edge + 50e-9:
        raise MeasureError("the run ends too soon after the enable edge to measure settled power")
    current = mean_between(time, supply_current, start, stop) + mean_between(time, reference_current, start, stop)
    return {"active_mw": 1e3 * options.supply * current}


def bench_powerdown(folder, options):
    names = ["vdd"] + list(options.branches)
    time, columns = read_columns(folder / "powerdown.txt", 1 + len(names))
    enable, currents = columns[0], columns[1:]
    edge = falling_edge(time, enable, options.supply)
    start, stop = time[-1] - options.window, time[-1]
    if start < edge + 200e-9:
        raise MeasureError("the window starts less than 200 ns after enable falls")

    # Take the current only once it has settled: over the last tenth of the time after the edge,
    # its 10 ns means at either end agree within 1%, or within 10 nA where the current is a few
    # leakage paths that drift for microseconds (the crossings at ss, where it is under 0.2 uA).
    tenth = (time[-1] - edge) / 10
    early = mean_between(time, currents[0], time[-1] - tenth, time[-1] - tenth + 10e-9)
    late = mean_between(time, currents[0], time[-1] - 10e-9, time[-1])
    if abs(late - early) > max(SETTLED * abs(late), SETTLED_FLOOR):
        raise MeasureError(f"the supply current moves from {1e6 * early:.4g} to {1e6 * late:.4g} uA over the run's "
                           f"last tenth, so it has not settled")
    figures = {}
    for name, current in zip(names, currents):
        key = "idd_ua" if name == "vdd" else f"branch_{name}_ua"
        figures[key] = 1e6 * mean_between(time, current, start, stop)

    # Give what the named branches leave of the supply current (bias block, clamps, decoupling).
    if options.branches:
        named = sum(figures[f"branch_{name}_ua"] for name in options.branches)
        figures["branch_rest_ua"] = figures["idd_ua"] - named
    return figures


def bench_loopgain(folder, options):
    _, (supply, nwell, pwell) = read_columns(folder / "wells.txt", 3, least_rows=1)
    _, (nwell_clamp, nwell_driver, pwell_clamp, pwell_driver) = read_columns(folder / "clamps.txt", 4, least_rows=1)
    shares = {}
    for name, clamp, driver in (("nwell", nwell_clamp, nwell_driver), ("pwell", pwell_clamp, pwell_driver)):
        if float(driver[-1]) <= 0.0:
            raise MeasureError(f"the {name} driver carries no current, so the loop is off")
        shares[name] = float(clamp[-1]) / float(driver[-1])
    forward = well_bias(float(supply[-1]), float(nwell[-1]), float(pwell[-1]), shares)
    frequency, (returned,) = read_complex(folder / "loopgain.txt", 1)
    crossing, margin = phase_margin(frequency, -returned)
    return {
        "phase_margin_deg": margin,
        "unity_mhz": crossing / 1e6,
        "nwell_forward_mv": 1e3 * forward["nwell"],
        "pwell_forward_mv": 1e3 * forward["pwell"],
        "nwell_clamp_share": shares["nwell"],
        "pwell_clamp_share": shares["pwell"],
    }


SETTLED = 0.01
SETTLED_FLOOR = 10e-9
TWO_TONE_HZ = (3.98e9, 4.02e9)
TWO_TONE_WINDOW = (60e-9, 110e-9)


def bench_two_tone(folder, options):
    """Levels of one run of the two-tone bench, at the power that signoff set for it."""
    if options.power is None:
        raise MeasureError("the run's input power is not given")
    time, (output,) = read_columns(folder / "two_tone.txt", 1)
    levels = two_tone_levels(time, output, *TWO_TONE_HZ, *TWO_TONE_WINDOW, options.source_ohms)
    figures = {f"{name}_dbm": value for name, value in levels.items()}
    figures["input_dbm"] = options.power
    return figures


RUN_NAME = re.compile(r"^(?P<corner>\w+?)_power_(?P<power>-?[0-9.]+)$")


def two_tone_sweeps(folder, source_ohms=50.0):
    """Input powers and output levels of every two-tone run under `folder`, by corner."""
    sweeps = {}
    for run in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = RUN_NAME.match(run.name)
        if not match:
            continue
        time, (output,) = read_columns(run / "two_tone.txt", 1)
        levels = two_tone_levels(time, output, *TWO_TONE_HZ, *TWO_TONE_WINDOW, source_ohms)
        sweeps.setdefault(match["corner"], []).append((float(match["power"]), levels))
    if not sweeps:
        raise MeasureError(f"{folder}: no two-tone runs")
    return sweeps


def bench_two_tone_fit(folder, options):
    """IIP3 at each corner from the runs that make two-tone left in `folder`."""
    figures = {}
    for corner, sweep in sorted(two_tone_sweeps(folder, options.source_ohms).items()):
        powers = [power for power, _ in sweep]
        figures[f"iip3_{corner}_dbm"] = input_intercept_dbm(powers, [levels for _, levels in sweep])
    return figures


BENCHES = {
    "sparam": bench_sparam,
    "noise": bench_noise,
    "tone": bench_tone,
    "wake": bench_wake,
    "startup": bench_startup,
    "power": bench_power,
    "powerdown": bench_powerdown,
    "loopgain": bench_loopgain,
    "two_tone": bench_two_tone,
    "two_tone_fit": bench_two_tone_fit,
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure one bench's output files")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--supply", type=float, default=1.2, help="VDD in volts, for edge thresholds and power")
    parser.add_argument("--frequency", type=float, default=4e9)
    parser.add_argument("--source", type=float, default=6.3246e-3, help="tone source EMF amplitude in volts")
    parser.add_argument("--source-ohms", type=float, default=50.0)
    parser.add_argument("--window", type=float, default=10e-9, help="averaging window at the end of the run, in seconds")
    parser.add_argument("--power", type=float, help="available power of each tone in dBm, for one two-tone run")
    parser.add_argument("--branches", nargs="*", default=[], help="names of the branch currents after the supply current")
    options = parser.parse_args(arguments)
    try:
        figures = BENCHES[options.bench](options.folder, options)
    except MeasureError as error:
        print(f"error: {options.bench}: {error}", file=sys.stderr)
        print(f"Error: {options.bench} measurement: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
