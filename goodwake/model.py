"""Behavioural model characterisation"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from goodwake import measure
from goodwake import sizing_equations as equations
from goodwake.measure import MeasureError
from goodwake.spice import CIRCUITS, PROJECT, SpiceError, deck, run_deck, signoff_run

BOARD = PROJECT / "benches" / "board.inc"
MODEL_SOURCE = PROJECT / "model" / "goodwake_lna.va"

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
MIXER_FARAD = 150e-15
BLOCK_FARAD = 20e-12
CENTRE_HZ = 4e9
BAND_HZ = (3e9, 5e9)
BAND_POINTS = 41
POLE_RANGE_HZ = (0.5e9, 1e12)

# Fit each DC transfer over a sixteenth of the stage's intercept budget (0.35, 0.9 and 2.2 V peak),
# where the cubic term is resolved and the fifth-order term stays too small to bias it.
FIT_SPANS = (0.35 / 16, 0.9 / 16, 2.2 / 16)
FIT_POINTS = 81

# Place both tones and both products on bins of a 50 ns window that starts once the poles have settled.
TONES_HZ = measure.TWO_TONE_HZ
WINDOW_S = (10e-9, 60e-9)
STEP_S = 1e-12
PROBE_BELOW_DB = (30, 25, 20, 15)

# The gain stage's cubic term is read at 4 GHz from two tones injected at VG, with VG at a sixteenth of
# the stage's intercept budget. The tones and both products fall on whole periods of the 12.5 ns window,
# so no line leaks into another. The run holds EN high from its operating point, so that only the tones'
# own settling comes before the window. A 5 ps step gives 50 points a period.
STAGE_TONES_HZ = (3.92e9, 4.0e9)
STAGE_TONE_WINDOW_S = (10e-9, 22.5e-9)
STAGE_TONE_STEP_S = 5e-12

SETTLE_EDGE_S = 5e-9
SETTLE_STOP_S = 100e-9
WORKERS = 4


class ModelError(SpiceError):
    """A simulation result cannot be read or fitted."""


# netlists

def subckt_lines(text, name):
    """The lines of subcircuit `name` in `text`, from .subckt to .ends."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise ModelError(f"no subcircuit {name}")
    stop = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:stop + 1]


def rewire(text, name, instance, nets=None, cell=None, extra=(), new_name=None):
    """Copy subcircuit `name` from `text` with one instance's nets or cell changed and new ports added."""
    body = subckt_lines(text, name)

    # Add the new ports, then change the one instance.
    body[0] = " ".join([".subckt", new_name or name] + body[0].split()[2:] + list(extra))
    found = False
    for index, line in enumerate(body):
        words = line.split("$")[0].split()
        if not words or words[0].lower() != instance.lower():
            continue
        found = True
        cell_at = next(position for position, word in enumerate(words) if "=" not in word and position > 0
                       and all("=" in later for later in words[position + 1:]))
        nodes = [(nets or {}).get(word.upper(), word) for word in words[1:cell_at]]
        nodes += [word for word in extra if word not in nodes and cell]
        body[index] = " ".join([words[0]] + nodes + [cell or words[cell_at]] + words[cell_at + 1:])
    if not found:
        raise ModelError(f"no instance {instance} in {name}")
    return "\n".join(body) + "\n"


def board():
    """The test board's supplies, reference and enable driver, without its circuit files and amplifier."""
    kept = []
    for line in BOARD.read_text().splitlines():
        if line.lower().startswith("xdut"):
            return "\n".join(kept) + "\n"
        if not line.lower().startswith(".include"):
            kept.append(line)
    raise ModelError(f"{BOARD}: no amplifier instance")


def transistor_deck(title, run, body, control, enable="{vdd}", upper=""):
    params = f".param en_dc={enable} en_delay={SETTLE_EDGE_S} en_high=1 supply_at_zero=1 supply_wire=1n"
    return deck(run, f"goodwake_lna model {title}", "\n".join([upper, params, board(), body]), control)


AMPLIFIER = """\
Xdut rfin rfout en iref vdd vss goodwake_lna
cmixer rfout vss 150f
cblock rfout port2 20p
rload port2 0 50 noisy=0
"""

def run_all(folder, decks, outputs):
    """Run each deck in a folder of its own, a few at a time, and return those folders."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, folder / name, name, text, outputs[name])
                   for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def read_printed(path, names):
    """Read `name = value` lines that ngspice's print wrote into a log."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ModelError(f"{path}: {name} was not printed")
        values[name] = float(match.group(1))
    return values


# transistor runs

OPERATING_NODES = {
    "gate": "xdut.xcore.xinput_gate",
    "vg": "xdut.vg",
    "gout": "xdut.xcore.gout",
    "rfout": "rfout",
}


def operating_point_deck(run):
    body = AMPLIFIER + "rsource rfin 0 50\n"
    prints = "\n".join(f"print v({node})" for node in OPERATING_NODES.values())
    return transistor_deck("operating point", run, body, f"op\n{prints}")


def band_control(saves, file, injected=None):
    vectors = " ".join(f"v({node})" for node in saves)
    lines = [f"save {' '.join(saves)}"]
    lines.append(f"ac lin {BAND_POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}")
    lines.append(f"wrdata {file} {vectors}")
    return "\n".join(lines)


def input_deck(run):
    """Ladder, input stage and gate coil, driven from the 50 ohm source and loaded by the stages behind."""
    body = AMPLIFIER + "vsource source 0 dc 0 ac 1\nrsource source rfin 50 noisy=0\n"
    saves = ["source", "rfin", OPERATING_NODES["gate"], "xdut.vx", "xdut.vg", "rfout", "port2"]
    control = (f"noise v(port2) vsource lin 3 {0.975 * CENTRE_HZ:g} {1.025 * CENTRE_HZ:g}\nsetplot previous\nwrdata noise.txt inoise_spectrum\n"
               + band_control(saves, "input.txt"))
    return transistor_deck("input stage", run, body, control)


def injected_deck(run, title, node, saves, file):
    """Inject an AC current at `node`, which leaves every impedance of the amplifier as it is."""
    body = AMPLIFIER + f"rsource rfin 0 50\niinject 0 {node} dc 0 ac 1\n"
    return transistor_deck(title, run, body, band_control(saves, file))


def sweep_control(source, low, high, saves, file):
    step = (high - low) / (FIT_POINTS - 1)
    vectors = " ".join(f"v({node})" for node in saves)
    return f"dc {source} {low:.6g} {high:.6g} {step:.6g}\nwrdata {file} {vectors}"


def input_sweep_deck(run, centre):
    # The DC block is open at DC, so the sweep reaches the inverter's gate net through 50 ohm,
    # as the source does through the DC block at 4 GHz.
    body = AMPLIFIER + "rsource rfin 0 50\nvsweep sweep 0 dc 0\nrsweep sweep xdut.xcore.xinput_gate 50\n"
    span = 2 * FIT_SPANS[0]
    control = sweep_control("vsweep", centre - span, centre + span, [OPERATING_NODES["gate"], "xdut.vx"], "sweep.txt")
    return transistor_deck("input stage sweep", run, body, control)


def gain_sweep_deck(run, centre):
    # Drive the gain stage's gate alone, with the gate coil left on the input stage. Hold the bias
    # loop's replicas at the gate's operating level, because a loop that followed the sweep would
    # flatten the transfer that the signal sees at 4 GHz.
    core = split_net(run.netlist.read_text(), "lna_core", "vg", "VG_HOLD", "xgain_replica_gate",
                     "lna_core_gain_sweep")
    upper = core + rewire((CIRCUITS / "goodwake_lna.sp").read_text(), "goodwake_lna", "Xcore", nets={"VG": "VG_SWEEP"},
                          cell="lna_core_gain_sweep", extra=("VG_SWEEP", "VG_HOLD"), new_name="goodwake_lna_gain_sweep")
    body = ("Xdut rfin rfout en iref vdd vss vg_sweep vg_hold goodwake_lna_gain_sweep\n"
            "cmixer rfout vss 150f\ncblock rfout port2 20p\nrload port2 0 50\nrsource rfin 0 50\n"
            f"vsweep vg_sweep 0 dc 0\nvhold vg_hold 0 dc {centre:.6g}\n")
    control = sweep_control("vsweep", centre - FIT_SPANS[1], centre + FIT_SPANS[1], ["vg_sweep", "xdut.xcore.gout"],
                            "sweep.txt")
    return transistor_deck("gain stage sweep", run, body, control, upper=upper)


def gain_tone_deck(run, current):
    """Two tones of `current` amperes each injected at VG, on the operating point of the enabled amplifier."""
    body = AMPLIFIER + "rsource rfin 0 50\n" + "".join(
        f"itone{index} 0 xdut.vg dc 0 sin(0 {current:.6g} {frequency:g})\n" for index, frequency in enumerate(STAGE_TONES_HZ))
    control = (f"alter @ven[pulse] = [ {run.vdd:g} {run.vdd:g} 0 2e-10 2e-10 1 1 ]\n"
               f"save xdut.vg xdut.xcore.gout\ntran {STAGE_TONE_STEP_S:g} {STAGE_TONE_WINDOW_S[1]:g} 0 {STAGE_TONE_STEP_S:g}\n"
               "wrdata tone.txt v(xdut.vg) v(xdut.xcore.gout)")
    return transistor_deck("gain stage two-tone", run, body, control)


def split_net(text, name, net, new_net, beside, new_name):
    """Copy the flat subcircuit `name` with `net` renamed `new_net` on every element that also reaches `beside`."""
    lines = subckt_lines(text, name)
    body = [" ".join([".subckt", new_name] + lines[0].split()[2:] + [new_net])]
    moved = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0].lower() in "xcr" and beside in [word.lower() for word in words]:
            renamed = [new_net if word.lower() == net else word for word in words]
            moved += renamed != words
            line = " ".join(renamed)
        body.append(line)
    if not moved:
        raise ModelError(f"no element of {name} joins {net} to {beside}")
    return "\n".join(body) + "\n"


def buffer_sweep_deck(run, centre, output_level):
    # Drive the follower's gate stopper alone, and return its 50 ohm load to its own output level,
    # because the test set's DC block hides that load at DC. The core is flat once extracted, so
    # GOUT is cut where it meets the stopper.
    core = split_net(run.netlist.read_text(), "lna_core", "gout", "GOUT_SWEEP", "xbuffer_gate",
                     "lna_core_buffer_sweep")
    upper = core + rewire((CIRCUITS / "goodwake_lna.sp").read_text(), "goodwake_lna", "Xcore",
                          cell="lna_core_buffer_sweep", extra=("GOUT_SWEEP",), new_name="goodwake_lna_buffer_sweep")
    body = ("Xdut rfin rfout en iref vdd vss gout_sweep goodwake_lna_buffer_sweep\n"
            f"cmixer rfout vss 150f\nrreturn rfout level 50\nvlevel level 0 dc {output_level:.6g}\nrsource rfin 0 50\n"
            "vsweep gout_sweep 0 dc 0\n")
    control = sweep_control("vsweep", centre - FIT_SPANS[2], centre + FIT_SPANS[2], ["gout_sweep", "rfout"],
                            "sweep.txt")
    return transistor_deck("buffer sweep", run, body, control, upper=upper)


def settle_deck(run):
    body = AMPLIFIER + "rsource rfin 0 50\n"
    nodes = ["en", "xdut.xcore.nbias", "xdut.xcore.vcas", "xdut.vnw", "xdut.vpw"]
    control = (f"save {' '.join(nodes)}\ntran 20p {SETTLE_STOP_S:g} 0 50p\n"
               f"wrdata settle.txt {' '.join(f'v({node})' for node in nodes)}")
    return transistor_deck("bias settling", run, body, control, enable="0")


# fits

def at_centre(frequency, *vectors):
    index = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    if abs(frequency[index] - CENTRE_HZ) > 1e-6 * CENTRE_HZ:
        raise ModelError(f"no point at {CENTRE_HZ:g} Hz")
    return [vector[index] for vector in vectors]


def fit_poles(frequency, cascade):
    """Two poles p1 <= p2 whose product 1 / sqrt((1 + (f/p1)^2) (1 + (f/p2)^2)) follows the cascade's
    response over the band, in dB about its value at the centre."""
    level = 20 * np.log10(np.abs(cascade)) - 20 * math.log10(abs(at_centre(frequency, cascade)[0]))
    poles = np.geomspace(*POLE_RANGE_HZ, 241)

    def shape(pole):
        return -10 * np.log10((1 + (frequency / pole) ** 2) / (1 + (CENTRE_HZ / pole) ** 2))

    shapes = np.array([shape(pole) for pole in poles])
    errors = np.sum((level[None, None, :] - shapes[:, None, :] - shapes[None, :, :]) ** 2, axis=2)
    errors[np.tril_indices(len(poles), -1)] = np.inf
    first, second = np.unravel_index(int(np.argmin(errors)), errors.shape)
    return float(poles[first]), float(poles[second])


def dc_gain(centre_gain, pole):
    """Gain below the pole that gives `centre_gain` at the centre."""
    return abs(centre_gain) * math.hypot(1, CENTRE_HZ / pole)


def fit_cubic(volts, output, centre):
    """Small-signal gain and cubic coefficient (1/V^2) of a DC transfer about `centre`."""
    if len(volts) < 8 or not np.all(np.isfinite(output)):
        raise ModelError("the DC sweep is short or not a number")
    a3, a2, a1, _ = np.polyfit(volts - centre, output, 3)
    if a1 == 0:
        raise ModelError("the DC transfer has no slope at its operating point")
    return float(a1), float(a3 / a1)


def tone_phasors(time, value, frequencies, start, stop):
    """Complex amplitude of each frequency over a window that holds a whole number of its periods"""
    for frequency in frequencies:
        periods = frequency * (stop - start)
        if abs(periods - round(periods)) > 1e-6:
            raise ModelError(f"the window holds {periods:.4f} periods of {frequency:.6g} Hz, not a whole number")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 16 or not np.all(np.isfinite(value)) or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ModelError("the two-tone record is short, not a number or shorter than its window")
    points = 16 * int(math.ceil(max(frequencies) * (stop - start)))
    grid = start + np.arange(points) * ((stop - start) / points)
    samples = np.interp(grid, time, value)
    samples -= samples.mean()
    return [2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid)) for frequency in frequencies]


def fit_tone_cubic(time, drive, output):
    """Cubic coefficient (1/V^2) of y = g (x + c x^3) from two tones at x and the products at y.
    The products already present at x pass through the stage's gain and are taken off first."""
    low, high, below, above = measure.third_order_products(*STAGE_TONES_HZ)
    start, stop = STAGE_TONE_WINDOW_S
    x_low, x_high, x_below, x_above = tone_phasors(time, drive, (low, high, below, above), start, stop)
    y_low, y_high, y_below, y_above = tone_phasors(time, output, (low, high, below, above), start, stop)
    gain = (y_low / x_low + y_high / x_high) / 2
    estimates = [(y_below - gain * x_below) / (0.75 * gain * x_low ** 2 * np.conj(x_high)),
                 (y_above - gain * x_above) / (0.75 * gain * x_high ** 2 * np.conj(x_low))]
    cubic = complex(np.mean(estimates))
    if not math.isfinite(abs(cubic)) or abs(cubic.imag) > abs(cubic.real):
        raise ModelError(f"the gain stage's products do not follow a cubic term ({cubic:.3g} 1/V^2)")
    return cubic.real


def settle_tau(time, enable, line, supply):
    """Time from the enable edge until `line` has covered 1 - 1/e of its way to its final value."""
    edge = measure.rising_edge(time, enable, supply)
    start = float(np.interp(edge, time, line))
    final = measure.mean_between(time, line, time[-1] - 5e-9, time[-1])
    if abs(final - start) < 1e-3:
        raise ModelError("a bias line does not move after the enable edge")
    covered = (line - start) / (final - start)
    after = time > edge
    reached = np.nonzero(after & (covered >= 1 - 1 / math.e))[0]
    if not len(reached):
        raise ModelError("a bias line does not settle within the run")
    return float(time[reached[0]] - edge)


def characterise(folder, run):
    """Run the transistor blocks at the corner and fit the model's parameters."""
    supply = run.vdd
    first = run_all(folder, {"operating_point": operating_point_deck(run)}, {"operating_point": []})
    names = [f"v({node})" for node in OPERATING_NODES.values()]
    point = read_printed(first["operating_point"] / "operating_point.log", names)
    level = {key: point[f"v({node})"] for key, node in OPERATING_NODES.items()}

    decks = {
        "input": input_deck(run),
        "gain": injected_deck(run, "gain stage", "xdut.vg", ["xdut.vg", "xdut.xcore.gout"], "gain.txt"),
        "buffer": injected_deck(run, "buffer", "xdut.xcore.gout", ["xdut.xcore.gout", "rfout"], "buffer.txt"),
        "output": injected_deck(run, "output impedance", "rfout", ["rfout"], "output.txt"),
        "input_sweep": input_sweep_deck(run, level["gate"]),
        "gain_sweep": gain_sweep_deck(run, level["vg"]),
        "buffer_sweep": buffer_sweep_deck(run, level["gout"], level["rfout"]),
        "settle": settle_deck(run),
    }
    outputs = {"input": ["input.txt", "noise.txt"], "gain": ["gain.txt"], "buffer": ["buffer.txt"],
               "output": ["output.txt"], "input_sweep": ["sweep.txt"], "gain_sweep": ["sweep.txt"],
               "buffer_sweep": ["sweep.txt"], "settle": ["settle.txt"]}
    runs = run_all(folder, decks, outputs)

    try:
        # input, ladder and first stage
        frequency, (source, rfin, gate, vx, vg, rfout, port2) = measure.read_complex(runs["input"] / "input.txt", 7)
        s21 = 2 * port2 / source
        current = (source - rfin) / SOURCE_OHMS
        zin, ladder, s21_centre = at_centre(frequency, rfin / current, gate / rfin, s21)
        stage1 = vg / gate
        noise_frequency, (input_noise,) = measure.read_columns(runs["input"] / "noise.txt", 1)
        noise_figure = measure.noise_figure_db(float(at_centre(noise_frequency, input_noise)[0]), SOURCE_OHMS)

        # gain stage and follower, from their injected currents
        frequency_gain, (vg_injected, gout) = measure.read_complex(runs["gain"] / "gain.txt", 2)
        frequency = frequency_gain
        stage2 = gout / vg_injected
        frequency, (gout_injected, rfout_injected) = measure.read_complex(runs["buffer"] / "buffer.txt", 2)
        stage3 = rfout_injected / gout_injected
        loaded3 = at_centre(frequency, stage3)[0]
        pole1, pole2 = fit_poles(frequency, stage1 * stage2 * stage3)
        gain1 = dc_gain(at_centre(frequency, stage1)[0], pole1)
        gain2 = dc_gain(at_centre(frequency, stage2)[0], pole2)
        frequency, (rfout_output,) = measure.read_complex(runs["output"] / "output.txt", 1)
        total = at_centre(frequency, rfout_output)[0]
        omega = 2 * math.pi * CENTRE_HZ
        load = 1 / (1j * omega * MIXER_FARAD + 1 / (1 / (1j * omega * BLOCK_FARAD) + LOAD_OHMS))
        follower = 1 / (1 / total - 1 / load)
        gain3 = abs(loaded3 * (follower + load) / load)

        # cubic terms
        _, (gate_swept, vx_swept) = measure.read_columns(runs["input_sweep"] / "sweep.txt", 2, least_rows=8)
        slope1, cubic1 = fit_cubic(gate_swept, vx_swept, level["gate"])
        _, (vg_swept, gout_swept) = measure.read_columns(runs["gain_sweep"] / "sweep.txt", 2, least_rows=8)
        slope2, cubic2_dc = fit_cubic(vg_swept, gout_swept, level["vg"])
        _, (gout_forced, rfout_swept) = measure.read_columns(runs["buffer_sweep"] / "sweep.txt", 2, least_rows=8)
        slope3, cubic3 = fit_cubic(gout_forced, rfout_swept, level["gout"])

        # At DC the gain stage's load is RD alone, so a DC sweep misses the swing that the peaked load
        # gives at 4 GHz. Read the stage's cubic term from two tones at VG instead.
        impedance = abs(at_centre(frequency_gain, vg_injected)[0])
        tone_run = run_all(folder, {"gain_tone": gain_tone_deck(run, FIT_SPANS[1] / impedance)},
                           {"gain_tone": ["tone.txt"]})["gain_tone"]
        time_s, (vg_toned, gout_toned) = measure.read_columns(tone_run / "tone.txt", 2)
        cubic2 = fit_tone_cubic(time_s, vg_toned, gout_toned)

        # bias settling
        time_s, (enable, nbias, vcas, nwell, pwell) = measure.read_columns(runs["settle"] / "settle.txt", 5)
        tau_bias = max(settle_tau(time_s, enable, line, supply) for line in (nbias, vcas))
        tau_wells = max(settle_tau(time_s, enable, line, supply) for line in (nwell, pwell))
    except MeasureError as error:
        raise ModelError(str(error)) from None

    # Keep the source's share of the EMF at the centre, which is what S21 depends on.
    share = abs(zin / (zin + SOURCE_OHMS))
    parameters = {
        "rin": SOURCE_OHMS * share / (1 - share),
        "ladder": abs(ladder),
        "noise_psd": (10 ** (noise_figure / 10) - 1) * 4 * measure.BOLTZMANN * measure.T0 * SOURCE_OHMS
                     * abs(ladder * share) ** 2,
        "gain1": math.copysign(gain1, slope1),
        "cubic1": cubic1,
        "pole1": pole1,
        "gain2": math.copysign(gain2, slope2),
        "cubic2": cubic2,
        "pole2": pole2,
        "gain3": math.copysign(gain3, slope3),
        "cubic3": cubic3,
        "rout": abs(follower),
        "threshold": supply / 2,
        "tau_bias": tau_bias,
        "tau_wells": tau_wells,
    }
    figures = {
        "s21_transistors_db": measure.db(abs(s21_centre)),
        "nf_transistors_db": noise_figure,
        "zin_real_ohm": zin.real,
        "zin_imag_ohm": zin.imag,
        "slope1": slope1, "slope2": slope2, "slope3": slope3, "cubic2_dc": cubic2_dc,
    }
    return parameters, figures


# model runs

def model_deck(title, osdi, parameters, body, control):
    values = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return "\n".join([
        f"goodwake_lna model {title}",
        f".model goodwake goodwake_lna {values}",
        "Nmodel rfin rfout en 0 goodwake",
        "cmixer rfout 0 150f",
        "cblock rfout port2 20p",
        "rload port2 0 50 noisy=0",
        "ven en 0 dc 1.2",
        body,
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def two_tone_emf(power_dbm):
    """EMF amplitude of each tone for an available power of `power_dbm` from 50 ohm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def estimated_intercept_dbm(parameters):
    """Input intercept of the fitted cascade at the centre, to place the probe powers."""
    try:
        amplitudes = [equations.intercept_amplitude(1, parameters[f"cubic{stage}"]) for stage in (1, 2, 3)]
        gains = [abs(parameters[f"gain{stage}"]) / math.hypot(1, CENTRE_HZ / parameters[f"pole{stage}"])
                 for stage in (1, 2)]
        at_gate = equations.cascade_intercept(amplitudes, gains)
    except ValueError as error:
        raise ModelError(str(error)) from None

    # Refer the gate's amplitude to the source, whose matched node swings half the EMF.
    share = parameters["rin"] / (parameters["rin"] + SOURCE_OHMS)
    return equations.dbm_at_source(at_gate / (parameters["ladder"] * share) / 2, SOURCE_OHMS)


def model_figures(folder, osdi, parameters):
    small_signal = model_deck("small signal", osdi, parameters,
                              "vsource source 0 dc 0 ac 1\nrsource source rfin 50 noisy=0",
                              f"ac lin 3 {0.975 * CENTRE_HZ:g} {1.025 * CENTRE_HZ:g}\nwrdata s21.txt v(port2)\n"
                              f"noise v(port2) vsource lin 3 {0.975 * CENTRE_HZ:g} {1.025 * CENTRE_HZ:g}\nsetplot previous\n"
                              "wrdata noise.txt inoise_spectrum")
    estimate = estimated_intercept_dbm(parameters)
    powers = [estimate - below for below in PROBE_BELOW_DB]
    decks = {"model_ac": small_signal}
    for index, power in enumerate(powers):
        emf = two_tone_emf(power)
        body = (f"vlow low 0 dc 0 sin(0 {emf:.8g} {TONES_HZ[0]:g})\n"
                f"vhigh source low dc 0 sin(0 {emf:.8g} {TONES_HZ[1]:g})\nrsource source rfin 50")
        control = f"tran {STEP_S:g} {WINDOW_S[1]:g} 0 {STEP_S:g}\nwrdata tone.txt v(port2)"
        decks[f"model_tone{index}"] = model_deck(f"two-tone {power:.1f} dBm", osdi, parameters, body, control)
    outputs = {name: ["tone.txt"] for name in decks}
    outputs["model_ac"] = ["s21.txt", "noise.txt"]
    runs = run_all(folder, decks, outputs)

    try:
        frequency, (port2,) = measure.read_complex(runs["model_ac"] / "s21.txt", 1)
        port2_centre = at_centre(frequency, port2)[0]
        noise_frequency, (input_noise,) = measure.read_columns(runs["model_ac"] / "noise.txt", 1)
        levels = []
        for index in range(len(powers)):
            time_s, (output,) = measure.read_columns(runs[f"model_tone{index}"] / "tone.txt", 1)
            levels.append(measure.two_tone_levels(time_s, output, *TONES_HZ, *WINDOW_S, LOAD_OHMS))
        intercept = measure.input_intercept_dbm(powers, levels)
    except MeasureError as error:
        raise ModelError(str(error)) from None

    # Keep the sweep for the datasheet plot.
    with open(folder / "two_tone.csv", "w") as file:
        file.write("power_dbm,low_dbm,high_dbm,below_dbm,above_dbm,record\n")
        for index, (power, level) in enumerate(zip(powers, levels)):
            file.write(f"{power:.4f},{level['low']:.4f},{level['high']:.4f},{level['below']:.4f},"
                       f"{level['above']:.4f},model_tone{index}/tone.txt\n")
    return {
        "s21_model_db": measure.db(abs(2 * port2_centre)),
        "nf_model_db": measure.noise_figure_db(float(at_centre(noise_frequency, input_noise)[0]), SOURCE_OHMS),
        "iip3_dbm": intercept,
        "iip3_estimate_dbm": estimate,
    }


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not on the PATH")
    osdi = folder / "goodwake_lna.osdi"
    result = subprocess.run([openvaf, str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return osdi


def write_parameters(path, corner, parameters):
    lines = [f"* goodwake_lna model parameters at {corner}, written by goodwake.model"]
    lines.append(".model goodwake goodwake_lna")
    lines += [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the behavioural model at one corner and print its figures")
    parser.parse_args(arguments)
    try:
        run = signoff_run()
        print(f"characterising the model at {run.corner}", flush=True)
        osdi = compile_model(run.folder)
        parameters, figures = characterise(run.folder, run)
        write_parameters(run.folder / f"goodwake_lna.{run.corner}.model", run.corner, parameters)
        figures.update(model_figures(run.folder, osdi, parameters))
    except SpiceError as error:
        print(f"error: model: {error}", file=sys.stderr)
        print(f"Error: model: {error}")
        return 1
    figures["s21_error_db"] = abs(figures["s21_model_db"] - figures["s21_transistors_db"])
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
