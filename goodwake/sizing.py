"""Sizing from gm/ID tables"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from goodwake.measure import BOLTZMANN, T0, db

PROJECT = Path(__file__).resolve().parent.parent
CIRCUITS = PROJECT / "circuits"
CIRCUIT_FILES = ("coil.sp", "lna_match.sp", "lna_input.sp", "lna_gain.sp",
                 "lna_buffer.sp", "lna_bias.sp", "lna_wellbias.sp", "lna_core.sp", "goodwake_lna.sp")
DEFAULT_KIT = "ihp-sg13g2"

SOURCE_OHM = 50.0
NOISE_HZ = 4e9
LOW_HZ = 0.25e9
CIN_HZ = 5e9
MIXER_FARAD = 150e-15
TEST_BLOCK_FARAD = 20e-12

CORNERS = {
    "tt": dict(label="typical, 1.2 V, 27 C", mos="mos_tt", res="res_typ", cap="cap_typ",
               hbt="hbt_typ", dio="dio_tt", temp=27.0, vdd=1.2),
    "slow_cold": dict(label="ss, 1.14 V, -40 C, res/cap wcs", mos="mos_ss", res="res_wcs",
                      cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", temp=-40.0, vdd=1.14),
    "fast_hot": dict(label="ff, 1.32 V, 105 C, res/cap bcs", mos="mos_ff", res="res_bcs",
                     cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", temp=105.0, vdd=1.32),
}

# table sweep
TABLE_LENGTHS_UM = (0.13, 0.2, 0.3, 0.35)
UNIT_WIDTH = 5e-6
TABLE_DRAIN_VOLTS = (0.4, 0.8)
TABLE_STEP = 0.005
CASCODE_DRAIN_VOLTS = 0.4
FOLLOWER_DRAIN_VOLTS = 0.8

# design targets
INVERTER_CURRENT = 3.5e-3
INVERTER_GM = 60e-3
INVERTER_A0 = 10.0
FEEDBACK_OHM = 400.0
INPUT_OHM = 50.0
CIN_MAX = 0.6e-12
# The gain stage runs at 3.5 mA rather than the first budget of 1.2 mA, because 1.2 mA gave too little band gain.
GAIN_STAGE_CURRENT = 3.5e-3
GAIN_STAGE_LENGTH = 0.3e-6
BUFFER_CURRENT = 4.0e-3
BUFFER_GAIN_DB = -4.5
IREF = 100e-6
INTERCEPT_MIN = (0.35, 0.9, 2.2)

# Fit each transfer over a sixteenth of the stage's intercept target, where the cubic term
# is well resolved and the fifth-order term stays too small to bias it.
FIT_SPAN = 1 / 16
FIT_POINTS = 81
SEARCH_STEPS = 60


class SizingError(Exception):
    """A tool, kit file, netlist line or simulation result is missing or cannot be read."""


# netlist reading

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def spice_number(text, where=""):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise SizingError(f"{where}: {text!r} is not a plain number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict
    where: str

    def number(self, key):
        if key not in self.params:
            raise SizingError(f"{self.where}: {self.name} has no {key}=")
        return spice_number(self.params[key], self.where)

    def param_text(self):
        return " ".join(f"{key}={value}" for key, value in self.params.items())


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    where: str = ""

    def find(self, test, what, count=1):
        found = [inst for inst in self.instances if test(inst)]
        if len(found) != count:
            names = ", ".join(inst.name for inst in found) or "none"
            raise SizingError(f"{self.where}: expected {count} {what} in {self.name}, found {names}")
        return found


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$")[0].split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SizingError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
            continue
        lines.append((f"{path.name}:{number}", text.strip()))
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        if not path.is_file():
            raise SizingError(f"{path}: no such circuit file")
        current = None
        for where, text in logical_lines(path):
            words = text.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise SizingError(f"{where}: .subckt inside {current.name}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subckt(words[1].lower(), [port.lower() for port in ports], where=where)
            elif head == ".ends":
                if current is None:
                    raise SizingError(f"{where}: .ends without .subckt")
                subckts[current.name] = current
                current = None
            elif head in (".param", ".include", ".lib"):
                continue
            elif current is None:
                raise SizingError(f"{where}: cannot read {text[:60]!r} outside a subcircuit")
            elif head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                if len(plain) < 2:
                    raise SizingError(f"{where}: cannot read {text[:60]!r}")
                params = {}
                for word in words[1 + len(plain):]:
                    if "=" not in word:
                        raise SizingError(f"{where}: node {word!r} after a parameter")
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                current.instances.append(Instance(head, [net.lower() for net in plain[:-1]],
                                                  plain[-1].lower(), params, where))
            elif head[0] in "rclvie":
                current.instances.append(Instance(head, [net.lower() for net in words[1:3]],
                                                  head[0], {"value": " ".join(words[3:])}, where))
            else:
                raise SizingError(f"{where}: cannot read {text[:60]!r}")
        if current is not None:
            raise SizingError(f"{path}: {current.name} has no .ends")
    return subckts


def is_nmos(inst):
    return inst.cell == "sg13_lv_nmos"


def is_pmos(inst):
    return inst.cell == "sg13_lv_pmos"


@dataclass
class Device:
    path: str
    width: float
    length: float
    fingers: int
    kind: str

    @classmethod
    def of(cls, inst, prefix):
        fingers = int(inst.number("ng")) if "ng" in inst.params else 1
        kind = "nmos" if is_nmos(inst) else "pmos"
        return cls(f"{prefix}.{inst.name}", inst.number("w"), inst.number("l"), fingers, kind)

    def opvar(self, name):
        return f"@n.{self.path}.nsg13_lv_{self.kind}[{name}]"

    def text(self):
        return f"{self.width * 1e6:.1f}u/{self.length * 1e6:.2f}u"


@dataclass
class Chain:
    top: list
    match: str
    match_inst: Instance
    match_ports: list
    core: str
    gate: str
    stage_nets: tuple
    inverter: tuple
    load: tuple
    rails: tuple
    dcblock: list
    feedback: Instance
    feedback_path: str
    common: Device
    common_source: str
    degeneration: Instance
    drain_load: Instance
    peak_coil: Instance
    follower: Device
    sink: Device
    reference: Device
    stopper: Instance
    groups: dict


def read_chain():
    subckts = read_subckts([CIRCUITS / name for name in CIRCUIT_FILES])
    for name in ("goodwake_lna", "lna_core", "lna_match", "lna_input", "lna_gain", "lna_buffer", "lna_bias"):
        if name not in subckts:
            raise SizingError(f"circuits/: no subcircuit {name}")
    top, core = subckts["goodwake_lna"], subckts["lna_core"]
    for port in ("rfin", "rfout", "en", "iref", "vdd", "vss"):
        if port not in top.ports:
            raise SizingError(f"{top.where}: goodwake_lna has no port {port}")

    # blocks inside the core
    def block(parent, cell):
        return parent.find(lambda inst: inst.cell == cell, f"instance of {cell}")[0]

    match_inst, core_inst = block(top, "lna_match"), block(top, "lna_core")
    input_inst, gain_inst = block(core, "lna_input"), block(core, "lna_gain")
    buffer_inst, bias_inst = block(core, "lna_buffer"), block(core, "lna_bias")
    for inst in (input_inst, gain_inst, buffer_inst, bias_inst):
        ports = subckts[inst.cell].ports
        if len(inst.nets) != len(ports):
            raise SizingError(f"{inst.where}: {inst.name} has {len(inst.nets)} nets, {inst.cell} {len(ports)} ports")
    core_prefix = core_inst.name

    def core_net(net):
        if net in core.ports:
            return core_inst.nets[core.ports.index(net)]
        return f"{core_prefix}.{net}"

    stage1_out = core_net(input_inst.nets[1])
    stage3_in, stage3_out = core_net(buffer_inst.nets[0]), core_net(buffer_inst.nets[1])
    match_ports = subckts["lna_match"].ports
    if sorted(match_ports) != sorted(["rfin", "rfi", "vdd", "vss"]):
        raise SizingError(f"{subckts['lna_match'].where}: lna_match ports {match_ports} are not RFIN RFI VDD VSS")

    # input stage devices
    stage = subckts["lna_input"]
    output = stage.ports[1]
    inverter = stage.find(lambda inst: (is_nmos(inst) or is_pmos(inst)) and inst.nets[0] == output
                          and inst.nets[1] != output, "inverter devices", 2)
    load = stage.find(lambda inst: (is_nmos(inst) or is_pmos(inst)) and inst.nets[0] == output
                      and inst.nets[1] == output, "self-biased load devices", 2)
    gate = inverter[0].nets[1]
    if inverter[1].nets[1] != gate:
        raise SizingError(f"{stage.where}: the two inverter devices have different gates")
    feedback = stage.find(lambda inst: inst.cell == "rppd" and set(inst.nets[:2]) == {output, gate},
                          "feedback rppd")[0]
    input_prefix = f"{core_prefix}.{input_inst.name}"

    def input_net(net):
        if net in stage.ports:
            return core_net(input_inst.nets[stage.ports.index(net)])
        return f"{input_prefix}.{net}"

    rails = tuple(input_net(inst.nets[2]) for inst in sorted(inverter, key=is_pmos))
    dcblock = [inst for inst in stage.instances if stage.ports[0] in inst.nets and gate in inst.nets]
    if not dcblock or any(len(inst.nets) != 2 for inst in dcblock):
        raise SizingError(f"{stage.where}: cannot find the two-terminal DC block between {stage.ports[0]} and {gate}")
    dcblock = [Instance(inst.name, ["dcblock" if net == stage.ports[0] else "0" for net in inst.nets],
                        inst.cell, inst.params, inst.where) for inst in dcblock]
    ordered = sorted(inverter, key=is_pmos)
    inverter_devices = tuple(Device.of(inst, input_prefix) for inst in ordered)
    load_devices = tuple(Device.of(inst, input_prefix) for inst in sorted(load, key=is_pmos))

    # gain stage devices
    gain = subckts["lna_gain"]
    bias_nets = {net for net, port in zip(bias_inst.nets, subckts["lna_bias"].ports)
                 if port not in ("en", "iref", "vdd", "vss")}
    bias_ports = {port for net, port in zip(gain_inst.nets, gain.ports) if net in bias_nets}
    common = gain.find(lambda inst: is_nmos(inst) and inst.nets[1] in gain.ports
                       and inst.nets[1] not in bias_ports, "common-source device")[0]
    degeneration = gain.find(lambda inst: inst.cell == "rppd" and common.nets[2] in inst.nets[:2],
                             "source resistor")[0]
    peak_port = next((port for net, port in zip(gain_inst.nets, gain.ports) if net == "peak"), None)
    if peak_port is None:
        raise SizingError(f"{gain_inst.where}: the gain stage is not wired to PEAK")
    drain_load = gain.find(lambda inst: inst.cell == "rppd" and peak_port in inst.nets[:2], "drain resistor")[0]
    peak_coil = top.find(lambda inst: inst.cell == "coil" and "peak" in inst.nets, "peaking coil")[0]

    # buffer and bias devices
    buffer = subckts["lna_buffer"]
    buffer_out, buffer_in = buffer.ports[1], buffer.ports[0]
    nbias_port = buffer.ports[list(buffer_inst.nets).index(
        next(net for net, port in zip(bias_inst.nets, subckts["lna_bias"].ports) if port == "nbias"))]
    follower = buffer.find(lambda inst: is_nmos(inst) and inst.nets[2] == buffer_out, "source follower")[0]
    sink = buffer.find(lambda inst: is_nmos(inst) and inst.nets[0] == buffer_out and inst.nets[1] == nbias_port,
                       "current sink")[0]
    stopper = buffer.find(lambda inst: inst.cell == "rppd" and buffer_in in inst.nets[:2]
                          and follower.nets[1] in inst.nets[:2], "gate stopper")[0]
    bias = subckts["lna_bias"]
    reference = bias.find(lambda inst: is_nmos(inst) and inst.nets[0] == inst.nets[1] == "nbias",
                          "reference diode")[0]

    gain_prefix = f"{core_prefix}.{gain_inst.name}"
    buffer_prefix = f"{core_prefix}.{buffer_inst.name}"
    groups = {
        "Rf": [f"{input_prefix}.{feedback.name}"],
        "inverter channel": [device.path for device in inverter_devices + load_devices],
        "gain stage": [gain_prefix],
        "ladder": [match_inst.name],
    }
    return Chain(
        top=[inst for inst in top.instances if inst is not match_inst],
        match=match_inst.name, core=core_prefix, gate=f"{input_prefix}.{gate}",
        stage_nets=(f"{input_prefix}.{gate}", stage1_out, stage3_in, stage3_out), match_inst=match_inst,
        match_ports=match_ports,
        inverter=inverter_devices, load=load_devices, rails=rails, dcblock=dcblock, feedback=feedback,
        feedback_path=f"{input_prefix}.{feedback.name}",
        common=Device.of(common, gain_prefix), common_source=f"{gain_prefix}.{common.nets[2]}",
        degeneration=degeneration, drain_load=drain_load, peak_coil=peak_coil,
        follower=Device.of(follower, buffer_prefix), sink=Device.of(sink, buffer_prefix),
        reference=Device.of(reference, f"{core_prefix}.{bias_inst.name}"), stopper=stopper,
        groups=groups)


# ngspice runs

def kit_folder(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    folder = Path(root) / kit
    if not (folder / "libs.tech" / "ngspice").is_dir():
        raise SizingError(f"kit folder {folder} has no libs.tech/ngspice (wrong --kit or PDK_ROOT?)")
    return folder


def write_kit(folder, corner, kit):
    spec = CORNERS[corner]
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    libraries = [("cornerMOSlv.lib", spec["mos"]), ("cornerMOShv.lib", spec["mos"]),
                 ("cornerRES.lib", spec["res"]), ("cornerCAP.lib", spec["cap"]),
                 ("cornerHBT.lib", spec["hbt"]), ("cornerDIO.lib", spec["dio"])]
    modules = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for path in [models / name for name, _ in libraries] + [models / "sg13g2_bondpad.lib"] + [osdi / name for name in modules]:
        if not path.is_file():
            raise SizingError(f"kit file {path} is missing")
    lines = [f"* {corner}: {spec['label']}"]
    lines += [f".lib {models / name} {section}" for name, section in libraries]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              ".option seed=1 reltol=1e-4 method=gear",
              f".temp {spec['temp']:g}",
              f".param vdd={spec['vdd']:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit.inc").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in modules)
                                       + "set num_threads=1\n")


def deck(title, body, control):
    includes = [f".include {CIRCUITS / name}" for name in CIRCUIT_FILES]
    return "\n".join([f"* {title}", ".include kit.inc", *includes, "", body, "",
                      ".control", "set num_threads=1", "set filetype=ascii", control, ".endc", ".end", ""])


# A singular-matrix warning that gmin stepping then clears is a valid operating point, but a fall-back
# to a transient operating point is not.
LOG_FAULT = re.compile(r"^\s*(error|fatal)|unknown subckt|could not find|no such vector|transient op|"
                       r"timestep too small|gmin stepping failed|source stepping failed",
                       re.IGNORECASE | re.MULTILINE)


def run_deck(folder, name, text, outputs):
    path = folder / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fault = LOG_FAULT.search(log)
    if result.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit code {result.returncode}"
        raise SizingError(f"{folder / name}.sp: ngspice failed ({reason}), see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SizingError(f"{folder / name}.sp: ngspice wrote no {output}, see {name}.log")
    print(f"  {folder.name}/{name}: {time.monotonic() - start:.1f} s", flush=True)
    return {output: read_raw(folder / output) for output in outputs}


def run_decks(folder, jobs):
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text, outputs) for name, text, outputs in jobs}
        return {name: future.result() for name, future in futures.items()}


def read_raw(path):
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        complex_data = "complex" in next(line for line in lines if line.startswith("Flags:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2].lower() for index in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SizingError(f"{path}: not an ascii raw file") from None
    words = " ".join(lines[values:]).split()
    width = count + 1
    if len(words) != points * width:
        raise SizingError(f"{path}: {len(words)} values where {points * width} were expected")
    table = np.array(words, dtype=object).reshape(points, width)[:, 1:]

    def convert(word):
        if complex_data:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)

    data = {}
    for index, name in enumerate(names):
        column = np.array([convert(word) for word in table[:, index]])
        if not np.all(np.isfinite(column)):
            raise SizingError(f"{path}: {name} is not finite")
        data[name] = column
    return data


def pick(frequency, hertz, where):
    index = int(np.argmin(abs(frequency - hertz)))
    if abs(frequency[index] - hertz) > 1e-6 * hertz:
        raise SizingError(f"{where}: no point at {hertz / 1e9:g} GHz")
    return index


def vector(data, name, where):
    key = name.lower()
    for candidate in (key, f"i({key})", f"v({key})"):
        if candidate in data:
            return data[candidate]
    raise SizingError(f"{where}: no vector {name}")


# tables

def table_deck(corner, lengths):
    vdd = CORNERS[corner]["vdd"]
    lines = ["vsweep sweep 0 dc 0"]
    saves = []
    for index, length in enumerate(lengths):
        unit = f"w={UNIT_WIDTH * 1e6:g}u l={length * 1e6:g}u ng=1"
        # NMOS gate and PMOS source ride on the sweep, so one source sets VGS and VSG together
        lines.append(f"xn{index}d sweep sweep 0 0 sg13_lv_nmos {unit}")
        lines.append(f"xp{index}d 0 0 sweep sweep sg13_lv_pmos {unit}")
        for column, drain in enumerate(TABLE_DRAIN_VOLTS):
            lines.append(f"vn{index}v{column} dn{index}v{column} 0 dc {drain}")
            lines.append(f"xn{index}v{column} dn{index}v{column} sweep 0 0 sg13_lv_nmos {unit}")
            lines.append(f"vp{index}v{column} dp{index}v{column} sweep dc {-drain}")
            lines.append(f"xp{index}v{column} dp{index}v{column} 0 sweep sweep sg13_lv_pmos {unit}")
        for kind in "np":
            for mode in ["d"] + [f"v{column}" for column in range(len(TABLE_DRAIN_VOLTS))]:
                device = Device(f"x{kind}{index}{mode}", 0, 0, 1, "nmos" if kind == "n" else "pmos")
                saves += [device.opvar(name) for name in ("ids", "gm", "gds", "gmb", "cgg", "cgd", "vth")]
    control = "\n".join([f"save {' '.join(saves)}", f"dc vsweep 0 {vdd:g} {TABLE_STEP:g}", "write tables.raw"])
    return deck(f"gm/ID tables at {corner}", "\n".join(lines), control)


class Tables:
    """Unit-width device curves against VGS (or VSG) for each length and drain condition."""

    def __init__(self, data, lengths):
        self.sweep = vector(data, "v(v-sweep)", "tables.raw")
        self.curves = {}
        for index, length in enumerate(lengths):
            for kind in ("nmos", "pmos"):
                for mode_index, mode in enumerate(["diode"] + list(TABLE_DRAIN_VOLTS)):
                    tag = "d" if mode == "diode" else f"v{mode_index - 1}"
                    device = Device(f"x{kind[0]}{index}{tag}", 0, 0, 1, kind)
                    self.curves[kind, round(length * 1e9), mode] = {
                        name: np.abs(vector(data, device.opvar(name), "tables.raw"))
                        for name in ("ids", "gm", "gds", "gmb", "cgg", "cgd", "vth")}

    def curve(self, kind, length, mode):
        key = (kind, round(length * 1e9), mode)
        if key not in self.curves:
            raise SizingError(f"no table for {kind} at L={length * 1e6:g}u, {mode}")
        return self.curves[key]

    def at(self, kind, length, mode, volts, width=UNIT_WIDTH):
        curve = self.curve(kind, length, mode)
        return {name: np.interp(volts, self.sweep, values) * width / UNIT_WIDTH
                for name, values in curve.items()}

    def at_current(self, kind, length, mode, current, width):
        curve = self.curve(kind, length, mode)
        ids = curve["ids"] * width / UNIT_WIDTH
        rising = np.concatenate([[True], np.diff(ids) > 0])
        if not ids[rising][0] < current < ids[rising][-1]:
            raise SizingError(f"{kind} {width * 1e6:.1f}u/{length * 1e6:g}u cannot carry {current * 1e3:.2f} mA")
        volts = np.interp(current, ids[rising], self.sweep[rising])
        return volts, self.at(kind, length, mode, volts, width)


def bisect(function, low, high, what):
    value_low = function(low)
    if value_low * function(high) > 0:
        raise SizingError(f"{what}: no crossing between {low:g} and {high:g}")
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        value = function(middle)
        if value * value_low > 0:
            low, value_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def trip_point(tables, rails, pairs):
    """Self-biased trip point of inverters in parallel, each pair (nmos Device, pmos Device)."""
    low, high = rails

    def excess(volts):
        pull_down = sum(tables.at("nmos", n.length, "diode", volts - low, n.width)["ids"] for n, _ in pairs)
        pull_up = sum(tables.at("pmos", p.length, "diode", high - volts, p.width)["ids"] for _, p in pairs)
        return pull_down - pull_up
    return bisect(excess, low + 0.05, high - 0.05, "inverter trip point")


def inverter_point(tables, rails, inverter, load):
    volts = trip_point(tables, rails, [inverter, load])
    low, high = rails
    n, p = inverter
    main_n = tables.at("nmos", n.length, "diode", volts - low, n.width)
    main_p = tables.at("pmos", p.length, "diode", high - volts, p.width)
    load_n = tables.at("nmos", load[0].length, "diode", volts - low, load[0].width)
    load_p = tables.at("pmos", load[1].length, "diode", high - volts, load[1].width)
    gm = main_n["gm"] + main_p["gm"]
    load_conductance = load_n["gm"] + load_n["gds"] + load_p["gm"] + load_p["gds"]
    output_conductance = main_n["gds"] + main_p["gds"] + load_conductance
    return dict(trip=volts, gm=gm, gm_n=main_n["gm"], gm_p=main_p["gm"], current=main_n["ids"],
                load_current=load_n["ids"], rl=1 / output_conductance,
                cgg=main_n["cgg"] + main_p["cgg"], cgd=main_n["cgd"] + main_p["cgd"],
                load_conductance=load_conductance)


# closed forms

def tia(gm, rl, rf):
    rin = (rf + rl) / (1 + gm * rl)
    return dict(rin=rin, gain=rf / rin - 1, a0=gm * rl)


def tia_noise(gm, rl, rf, drain_psd, stage_psd, kelvin, source_impedance):
    """F - 1 of each source in the low-frequency nodal model, the 50 ohm source at 290 K."""
    admittance = np.array([[1 / source_impedance + 1 / rf, -1 / rf], [gm - 1 / rf, 1 / rf + 1 / rl]])
    to_output = np.linalg.inv(admittance)[1]
    source = 4 * BOLTZMANN * T0 * SOURCE_OHM * abs(to_output[0] / source_impedance) ** 2
    return {"Rf": 4 * BOLTZMANN * kelvin / rf * abs(to_output[0] - to_output[1]) ** 2 / source,
            "inverter channel": drain_psd * abs(to_output[1]) ** 2 / source,
            "gain stage": stage_psd / source}


def available_gain(open_volts, output_impedance):
    """Available gain of the ladder from a 1 V EMF behind 50 ohm."""
    available_out = abs(open_volts) ** 2 / (4 * output_impedance.real)
    return available_out / (1 / (4 * SOURCE_OHM))


def intercept(volts, output):
    """Peak amplitude A = sqrt(4/3 |a1/a3|) from a cubic fit, volts taken from the operating point."""
    a3, _, a1, _ = np.polyfit(volts, output, 3)
    if a3 == 0:
        raise SizingError("cubic coefficient is exactly zero")
    return math.sqrt(4 / 3 * abs(a1 / a3)), a1


def dbm_at_source(peak):
    # The matched input node sees half the source EMF, so the available source power is
    # (2 A)^2 / (8 * 50) = A^2 / 100 W for a peak amplitude A at that node.
    return 10 * math.log10((2 * peak) ** 2 / (8 * SOURCE_OHM) / 1e-3)


# corner runs

def bench_lines(chain, vdd, drive):
    lines = [f"vsupply vdd 0 dc {vdd:g}", "vground vss 0 dc 0",
             f"vref_supply ref_supply 0 dc {vdd:g}", f"iref ref_supply iref dc {IREF:g}",
             f"venable en 0 dc {vdd:g}",
             f"cmixer rfout vss {MIXER_FARAD:g}", f"cblock rfout port2 {TEST_BLOCK_FARAD:g}",
             f"rport port2 0 {SOURCE_OHM:g} noisy=0"]
    lines += [f"{inst.name} {' '.join(inst.nets)} {inst.cell} {inst.param_text()}".rstrip() for inst in chain.top]
    lines += drive
    return "\n".join(lines)


def device_noise(data, where):
    """Output noise power density of each device, leaving out its named components."""
    names = {name[len("onoise_"):] for name in data if name.startswith("onoise_") and name != "onoise_spectrum"}

    def component(name):
        return any(name[:index] in names for index in range(len(name)) if name[index] == "_")

    totals = {name: data["onoise_" + name].real ** 2 for name in names if not component(name)}
    total = vector(data, "onoise_spectrum", where).real ** 2
    if not totals or not np.allclose(sum(totals.values()), total, rtol=0.02, atol=0):
        raise SizingError(f"{where}: the device noise does not add up to onoise_spectrum")
    return totals


def noise_groups(data, chain, source_psd, where, picks):
    """F - 1 of each device group and F, at the picked frequency points."""
    groups = {}
    totals = device_noise(data, where)
    for name, value in totals.items():
        path = name.split(".", 1)[1] if "." in name else name
        group = next((label for label, prefixes in chain.groups.items()
                      if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)), "rest")
        groups[group] = groups.get(group, 0.0) + value[picks] / source_psd
    return groups, 1 + sum(totals.values())[picks] / source_psd


def run_corner(corner, kit, out, chain=None):
    spec = CORNERS[corner]
    vdd, kelvin = spec["vdd"], spec["temp"] + 273.15
    chain = chain or read_chain()
    folder = out / corner
    write_kit(folder, corner, kit)
    print(f"{corner}: simulating in {folder}", flush=True)

    # deck pieces
    sized = list(chain.inverter) + list(chain.load) + [chain.common, chain.follower, chain.sink]
    lengths = sorted({round(length * 1e6, 4) * 1e-6 for length in
                      [value * 1e-6 for value in TABLE_LENGTHS_UM] + [device.length for device in sized]})
    nets = chain.stage_nets
    opvars = [device.opvar(name) for device in sized for name in ("ids", "gm", "gds", "gmb")]
    probes = [f"v({net})" for net in nets + chain.rails + (chain.common_source,)]
    # Step the small-signal runs by LOW_HZ, so LOW_HZ, NOISE_HZ and CIN_HZ all fall on the grid.
    band = f"lin {round(NOISE_HZ / LOW_HZ)} {LOW_HZ:g} {NOISE_HZ:g}"
    wide = f"lin {round(CIN_HZ / LOW_HZ)} {LOW_HZ:g} {CIN_HZ:g}"

    parts = []
    for role, inst in (("feedback", chain.feedback), ("degeneration", chain.degeneration),
                       ("drain", chain.drain_load), ("stopper", chain.stopper)):
        parts += [f"v{role} {role} 0 dc 0.1", f"x{role} {role} 0 0 rppd {inst.param_text()}"]
    parts += ["vcoil coil 0 dc 0.1", f"xcoil coil 0 coil {chain.peak_coil.param_text()}",
              "vdcblock dcblock 0 dc 0 ac 1"]
    parts += [f"{inst.name} {' '.join(inst.nets)} {inst.cell} {inst.param_text()}" for inst in chain.dcblock]
    drive = ["vsource source 0 dc 0 ac 1", f"rsource source rfi {SOURCE_OHM:g} noisy=0"]
    probe = ["vrfi rfi 0 dc 0 ac 1", "vprobe probe 0 dc 0 ac 1", "cprobe probe probe_cap 100p",
             f"vsense probe_cap {chain.gate} dc 0"]

    def ladder_line(name, rfin, rfi):
        ports = {"rfin": rfin, "rfi": rfi, "vdd": "vdd", "vss": "0"}
        return f"{name} {' '.join(ports[port] for port in chain.match_ports)} lna_match"

    # The open output gives the EMF, the back-driven copy the output impedance.
    ladder = [f"vsupply vdd 0 dc {vdd:g}",
              "vopen source_open 0 dc 0 ac 1", f"ropen source_open in_open {SOURCE_OHM:g}",
              ladder_line("xopen", "in_open", "out_open"),
              f"rback in_back 0 {SOURCE_OHM:g}", "iback 0 out_back dc 0 ac 1",
              ladder_line("xback", "in_back", "out_back")]
    match = chain.match_inst
    matched = ["vsource source 0 dc 0 ac 1", f"rsource source rfin {SOURCE_OHM:g} noisy=0",
               f"{match.name} {' '.join(match.nets)} {match.cell} {match.param_text()}".rstrip()]
    core_control = "\n".join([
        "op", f"write core_op.raw {' '.join(opvars + probes)}",
        f"ac {band}", "write core_ac.raw",
        f"noise v(rfout) vsource {band} 1", "setplot noise1", "write core_noise.raw"])
    spot = f"lin 1 {NOISE_HZ:g} {NOISE_HZ:g}"

    # first wave: tables, part values and small-signal runs
    first = run_decks(folder, [
        ("tables", table_deck(corner, lengths), ["tables.raw"]),
        ("parts", deck("rppd, coil and DC block values", "\n".join(parts),
                       f"op\nwrite parts_op.raw\nac {band}\nwrite parts_ac.raw"), ["parts_op.raw", "parts_ac.raw"]),
        ("core", deck("core driven from 50 ohm", bench_lines(chain, vdd, drive), core_control),
         ["core_op.raw", "core_ac.raw", "core_noise.raw"]),
        ("admittance", deck("input admittance at the gate, RFI driven in step with it",
                            bench_lines(chain, vdd, probe),
                            f"save v({chain.gate}) i(vsense)\nac {wide}\nwrite admittance.raw"),
         ["admittance.raw"]),
        ("ladder", deck("ladder open voltage and output impedance", "\n".join(ladder),
                        f"ac {spot}\nwrite ladder.raw"), ["ladder.raw"]),
        ("matched", deck("ladder and core from 50 ohm", bench_lines(chain, vdd, matched),
                         f"ac {spot}\nwrite matched_ac.raw\nnoise v(rfout) vsource {spot} 1\n"
                         "setplot noise1\nwrite matched_noise.raw"), ["matched_ac.raw", "matched_noise.raw"]),
    ])
    tables = Tables(first["tables"]["tables.raw"], lengths)
    operating = first["core"]["core_op.raw"]
    level = {net: float(vector(operating, f"v({net})", "core_op.raw")[0])
             for net in nets + chain.rails + (chain.common_source,)}

    def op_value(device, name):
        return abs(float(vector(operating, device.opvar(name), "core_op.raw")[0]))

    # part values at the corner
    part_op, part_ac = first["parts"]["parts_op.raw"], first["parts"]["parts_ac.raw"]
    ohms = {role: 0.1 / abs(float(vector(part_op, f"v{role}", "parts_op.raw")[0]))
            for role in ("feedback", "degeneration", "drain", "stopper", "coil")}
    part_hertz = vector(part_ac, "frequency", "parts_ac.raw").real
    dcblock = {hertz: -1 / complex(current) for hertz, current in
               zip(part_hertz, vector(part_ac, "vdcblock", "parts_ac.raw"))}

    # table figures at the netlist sizes
    rails = tuple(level[net] for net in chain.rails)
    point = inverter_point(tables, rails, chain.inverter, chain.load)
    common = chain.common
    common_current = op_value(common, "ids")
    # The footer's channel and the rppd together set the source level, so take their sum from the op.
    degeneration = level[chain.common_source] / common_current
    common_vgs = point["trip"] - level[chain.common_source]
    common_point = tables.at("nmos", common.length, CASCODE_DRAIN_VOLTS, common_vgs, common.width)
    common_gm = common_point["gm"] / (1 + common_point["gm"] * degeneration)
    follower_current = IREF * (chain.sink.width / chain.sink.length) / (chain.reference.width / chain.reference.length)
    sink_conductance = op_value(chain.sink, "gds")

    def follower_gain(values, conductance=sink_conductance):
        load = 1 / (1 / SOURCE_OHM + conductance)
        return values["gm"] * load / (1 + (values["gm"] + values["gmb"] + values["gds"]) * load)

    _, follower_point = tables.at_current("nmos", chain.follower.length, FOLLOWER_DRAIN_VOLTS,
                                          follower_current, chain.follower.width)
    closed = tia(point["gm"], point["rl"], ohms["feedback"])
    # PSP's cgg and cgd leave out the overlaps, so this Miller estimate is low
    closed["cin"] = point["cgg"] + point["cgd"] * closed["gain"]
    table_gains = (closed["gain"], common_gm * (ohms["drain"] + ohms["coil"]), follower_gain(follower_point))

    # second wave: drain noise at the bias points and DC transfer sweeps
    def noise_deck(tag, kind, length, vgs, vds):
        unit = f"w={UNIT_WIDTH * 1e6:g}u l={length * 1e6:g}u ng=1"
        if kind == "nmos":
            body = [f"vgate gate 0 dc {vgs:g} ac 1", f"vdrain drain_supply 0 dc {vds:g}",
                    "rsense drain_supply drain 1 noisy=0", f"xdut drain gate 0 0 sg13_lv_nmos {unit}"]
        else:
            body = [f"vtop top 0 dc {vgs:g}", "vgate gate 0 dc 0 ac 1",
                    f"vdrain drain_supply 0 dc {vgs - vds:g}", "rsense drain_supply drain 1 noisy=0",
                    f"xdut drain gate top top sg13_lv_pmos {unit}"]
        control = "\n".join(["op", f"write {tag}_op.raw v(drain) {Device('xdut', 0, 0, 1, kind).opvar('gm')}",
                             f"noise v(drain) vgate {spot} 1", "setplot noise1", f"write {tag}_noise.raw"])
        return (f"noise_{tag}", deck(f"drain noise of a unit {kind}", "\n".join(body), control),
                [f"{tag}_op.raw", f"{tag}_noise.raw"])

    def sweep_deck(name, title, index, extra):
        net = nets[index]
        span = FIT_SPAN * INTERCEPT_MIN[index]
        step = 2 * span / (FIT_POINTS - 1)
        body = bench_lines(chain, vdd, drive + [f"vforce {net} 0 dc {level[net]:g}"] + extra)
        control = f"dc vforce {level[net] - span:.6f} {level[net] + span + step / 2:.6f} {step:.6g}\nwrite {name}.raw"
        return name, deck(title, body, control), [f"{name}.raw"]

    trip = point["trip"]
    second = run_decks(folder, [
        noise_deck("inverter_nmos", "nmos", chain.inverter[0].length, trip - rails[0], trip - rails[0]),
        noise_deck("inverter_pmos", "pmos", chain.inverter[1].length, rails[1] - trip, rails[1] - trip),
        noise_deck("common", "nmos", common.length, common_vgs, CASCODE_DRAIN_VOLTS),
        sweep_deck("sweep_input", "input stage DC transfer", 0, []),
        sweep_deck("sweep_gain", "gain stage DC transfer", 1, []),
        # Return 50 ohm to the follower's own output level, which the test set's DC block hides at DC.
        sweep_deck("sweep_buffer", "buffer DC transfer into 50 ohm", 2,
                   [f"rreturn {nets[3]} return {SOURCE_OHM:g}", f"vreturn return 0 dc {level[nets[3]]:g}"]),
    ])

    # drain noise as gamma
    gamma = {}
    for tag in ("inverter_nmos", "inverter_pmos", "common"):
        kind = "pmos" if tag == "inverter_pmos" else "nmos"
        runs = second[f"noise_{tag}"]
        totals = device_noise(runs[f"{tag}_noise.raw"], f"{tag}_noise.raw")
        dut = f"n.xdut.nsg13_lv_{kind}"
        if dut not in totals:
            raise SizingError(f"{tag}_noise.raw: no noise from {dut}")
        gm = abs(float(vector(runs[f"{tag}_op.raw"], Device("xdut", 0, 0, 1, kind).opvar("gm"), f"{tag}_op.raw")[0]))
        gamma[tag] = totals[dut][0] / (4 * BOLTZMANN * kelvin * gm)

    # closed-form noise
    drain_psd = 4 * BOLTZMANN * kelvin * (gamma["inverter_nmos"] * (point["gm_n"] + point["load_conductance"] / 2)
                                          + gamma["inverter_pmos"] * (point["gm_p"] + point["load_conductance"] / 2))
    stage_psd = 4 * BOLTZMANN * kelvin * (gamma["common"] / common_point["gm"] + degeneration
                                          + 1 / (ohms["drain"] * common_gm ** 2))

    def closed_noise_at(hertz):
        source = SOURCE_OHM + dcblock[min(dcblock, key=lambda value: abs(value - hertz))]
        return tia_noise(point["gm"], point["rl"], ohms["feedback"], drain_psd, stage_psd, kelvin, source)

    closed_noise = closed_noise_at(LOW_HZ)
    ladder_data = first["ladder"]["ladder.raw"]
    ladder_gain = available_gain(complex(vector(ladder_data, "v(out_open)", "ladder.raw")[0]),
                                 complex(vector(ladder_data, "v(out_back)", "ladder.raw")[0]))
    # The ladder's own elements sit at the corner temperature, not at 290 K.
    closed_noise["ladder"] = (1 / ladder_gain - 1) * kelvin / T0
    closed_core = 1 + sum(value for key, value in closed_noise.items() if key != "ladder")
    band_core = 1 + sum(closed_noise_at(NOISE_HZ).values())
    closed_total = 1 + closed_noise["ladder"] + (band_core - 1) / ladder_gain

    # ngspice small-signal figures at the low and band frequencies
    ac = first["core"]["core_ac.raw"]
    ac_hertz = vector(ac, "frequency", "core_ac.raw").real
    picks = [pick(ac_hertz, hertz, "core_ac.raw") for hertz in (LOW_HZ, NOISE_HZ)]
    node = {net: vector(ac, f"v({net})", "core_ac.raw")[picks] for net in nets}
    spice_gains = [abs(node[nets[1]] / node[nets[0]]), abs(node[nets[2]] / node[nets[1]]),
                   abs(node[nets[3]] / node[nets[2]])]
    source_psd = 4 * BOLTZMANN * T0 * SOURCE_OHM * abs(node[nets[3]]) ** 2
    spice_noise, spice_core = noise_groups(first["core"]["core_noise.raw"], chain, source_psd, "core_noise.raw",
                                           picks)
    matched_out = vector(first["matched"]["matched_ac.raw"], "v(rfout)", "matched_ac.raw")
    matched_noise, spice_total = noise_groups(first["matched"]["matched_noise.raw"], chain,
                                              4 * BOLTZMANN * T0 * SOURCE_OHM * abs(matched_out) ** 2,
                                              "matched_noise.raw", [0])
    if "ladder" not in matched_noise:
        raise SizingError("matched_noise.raw: no noise from the ladder")
    spice_noise["ladder"] = np.array([np.nan, matched_noise["ladder"][0]])
    admittance = first["admittance"]["admittance.raw"]
    frequency = vector(admittance, "frequency", "admittance.raw").real
    gate_admittance = (vector(admittance, "vsense", "admittance.raw")
                       / vector(admittance, f"v({chain.gate})", "admittance.raw"))
    at_low, at_band, at_cin = (pick(frequency, hertz, "admittance.raw") for hertz in (LOW_HZ, NOISE_HZ, CIN_HZ))
    spice_gm = sum(op_value(device, "gm") for device in chain.inverter)
    spice_go = sum(op_value(device, "gds") for device in chain.inverter)
    spice_go += sum(op_value(device, name) for device in chain.load for name in ("gm", "gds"))

    # intercepts, with the stage gains at 4 GHz
    intercepts, slopes = [], []
    for name, index in (("sweep_input", 0), ("sweep_gain", 1), ("sweep_buffer", 2)):
        data = second[name][f"{name}.raw"]
        volts = vector(data, "v(v-sweep)", f"{name}.raw")
        output = vector(data, f"v({nets[index + 1]})", f"{name}.raw")
        amplitude, slope = intercept(volts - level[nets[index]], output)
        intercepts.append(amplitude)
        slopes.append(abs(slope))
    g1, g2 = spice_gains[0][1], spice_gains[1][1]
    terms = (1 / intercepts[0] ** 2, g1 ** 2 / intercepts[1] ** 2, (g1 * g2) ** 2 / intercepts[2] ** 2)

    # widths for the design targets
    n, p = chain.inverter
    ratio = p.width / n.width
    unit_pair = (Device("", UNIT_WIDTH, n.length, 1, "nmos"), Device("", UNIT_WIDTH * ratio, p.length, 1, "pmos"))
    unit_trip = trip_point(tables, rails, [unit_pair])
    unit_n = tables.at("nmos", n.length, "diode", unit_trip - rails[0])
    unit_p = tables.at("pmos", p.length, "diode", rails[1] - unit_trip, UNIT_WIDTH * ratio)
    scale = INVERTER_CURRENT / unit_n["ids"]
    target_gm = scale * (unit_n["gm"] + unit_p["gm"])
    target_gds = scale * (unit_n["gds"] + unit_p["gds"])
    load_ratio = chain.load[1].width / chain.load[0].width
    unit_load_n = tables.at("nmos", chain.load[0].length, "diode", unit_trip - rails[0])
    unit_load_p = tables.at("pmos", chain.load[1].length, "diode", rails[1] - unit_trip, UNIT_WIDTH * load_ratio)
    unit_load = unit_load_n["gm"] + unit_load_n["gds"] + unit_load_p["gm"] + unit_load_p["gds"]
    load_needed = target_gm / INVERTER_A0 - target_gds
    load_width = load_needed / unit_load * UNIT_WIDTH if load_needed > 0 else float("nan")
    rf_target = INPUT_OHM * (1 + INVERTER_A0) - INVERTER_A0 / target_gm
    common_unit = tables.at("nmos", GAIN_STAGE_LENGTH, CASCODE_DRAIN_VOLTS, common_vgs)
    common_width = GAIN_STAGE_CURRENT / common_unit["ids"] * UNIT_WIDTH
    buffer_target = 10 ** (BUFFER_GAIN_DB / 20)

    def follower_excess(log_width):
        _, values = tables.at_current("nmos", chain.follower.length, FOLLOWER_DRAIN_VOLTS, BUFFER_CURRENT,
                                      math.exp(log_width))
        return follower_gain(values) - buffer_target
    try:
        follower_width = math.exp(bisect(follower_excess, math.log(20e-6), math.log(2000e-6), "follower width"))
    except SizingError:
        follower_width = float("nan")
    sink_width = chain.reference.width * BUFFER_CURRENT / IREF * chain.sink.length / chain.reference.length

    return dict(
        corner=corner, label=spec["label"], chain=chain, trip=trip, spice_trip=level[nets[0]],
        point=point, ohms=ohms, degeneration=degeneration, closed=closed, closed_noise=closed_noise,
        closed_core=closed_core, closed_total=closed_total, ladder_gain=ladder_gain, gamma=gamma,
        spice=dict(rin=1 / gate_admittance[[at_low, at_band]].real, gain=spice_gains[0], a0=spice_gm / spice_go,
                   gm=spice_gm, current=op_value(n, "ids"),
                   cin=gate_admittance[at_cin].imag / (2 * math.pi * CIN_HZ)),
        spice_noise=spice_noise, spice_core=spice_core, spice_total=spice_total[0],
        table_gains=table_gains, spice_gains=spice_gains, slopes=slopes,
        intercepts=intercepts, terms=terms, iip3=dbm_at_source(1 / math.sqrt(sum(terms))),
        follower_current=follower_current,
        targets=dict(inverter_n=scale * UNIT_WIDTH, inverter_p=scale * UNIT_WIDTH * ratio, gm=target_gm,
                     load_n=load_width, load_p=load_width * load_ratio, rf=rf_target,
                     rf_length=chain.feedback.number("l") * rf_target / ohms["feedback"],
                     common=common_width, follower=follower_width, sink=sink_width),
    )


# report

def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(f"\n{title}")
    print("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |")
    print("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    for row in rows:
        print("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |")


def nf_db(factor):
    return f"{10 * math.log10(factor):.2f}"


def report(result, typical):
    chain, targets, ohms = result["chain"], result["targets"], result["ohms"]
    print(f"\n=== {result['corner']}: {result['label']} ===")
    n, p = chain.inverter
    load_n, load_p = chain.load
    table("Widths for the design targets (tables) beside circuits/", ["device", "target", "tables", "circuits"], [
        ["inverter NMOS", f"{INVERTER_CURRENT * 1e3:.1f} mA", f"{targets['inverter_n'] * 1e6:.1f}u", n.text()],
        ["inverter PMOS", "Wp/Wn of circuits", f"{targets['inverter_p'] * 1e6:.1f}u", p.text()],
        ["inverter gm", f"about {INVERTER_GM * 1e3:.0f} mS", f"{targets['gm'] * 1e3:.1f} mS",
         f"{result['point']['gm'] * 1e3:.1f} mS"],
        ["load NMOS", f"A0 {INVERTER_A0:g}", f"{targets['load_n'] * 1e6:.2f}u", load_n.text()],
        ["load PMOS", "Wp/Wn of circuits", f"{targets['load_p'] * 1e6:.2f}u", load_p.text()],
        ["Rf", f"Rin {INPUT_OHM:g} ohm, about {FEEDBACK_OHM:g}",
         f"{targets['rf']:.0f} ohm, l={targets['rf_length'] * 1e6:.2f}u",
         f"{ohms['feedback']:.0f} ohm, l={chain.feedback.number('l') * 1e6:.2f}u"],
        ["gain stage NMOS", f"{GAIN_STAGE_CURRENT * 1e3:.1f} mA at {GAIN_STAGE_LENGTH * 1e6:g}u",
         f"{targets['common'] * 1e6:.1f}u", chain.common.text()],
        ["follower", f"{BUFFER_GAIN_DB:g} dB at {BUFFER_CURRENT * 1e3:.1f} mA",
         "unreachable" if math.isnan(targets["follower"]) else f"{targets['follower'] * 1e6:.0f}u",
         chain.follower.text()],
        ["sink", f"{BUFFER_CURRENT / IREF:.0f} x IREF", f"{targets['sink'] * 1e6:.0f}u",
         f"{chain.sink.text()}, {result['follower_current'] * 1e3:.2f} mA"],
    ])

    closed, spice = result["closed"], result["spice"]
    low, band = f"ngspice {LOW_HZ / 1e9:g} GHz", f"ngspice {NOISE_HZ / 1e9:g} GHz"
    rows = [["Rin (ohm)", f"{closed['rin']:.1f}", f"{spice['rin'][0]:.1f}", f"{spice['rin'][1]:.1f}"],
            ["|Av| (dB)", f"{db(closed['gain']):.2f}", f"{db(spice['gain'][0]):.2f}", f"{db(spice['gain'][1]):.2f}"],
            ["gm*RL", f"{closed['a0']:.2f}", f"{spice['a0']:.2f} (op)", ""],
            ["NF of the core (dB)", nf_db(result["closed_core"]), nf_db(result["spice_core"][0]),
             nf_db(result["spice_core"][1])]]
    for group in ("Rf", "inverter channel", "gain stage"):
        values = result["spice_noise"].get(group, np.zeros(2))
        rows.append([f"  {group} (F-1)", f"{result['closed_noise'][group]:.3f}", f"{values[0]:.3f}", f"{values[1]:.3f}"])
    rest = result["spice_noise"].get("rest", np.zeros(2))
    rows.append(["  rest of the core (F-1)", "", f"{rest[0]:.3f}", f"{rest[1]:.3f}"])
    rows.append(["  ladder (F-1)", f"{result['closed_noise']['ladder']:.3f} (4 GHz)", "",
                 f"{result['spice_noise']['ladder'][1]:.3f}"])
    rows.append(["NF with the ladder (dB)", f"{nf_db(result['closed_total'])} (4 GHz)", "", nf_db(result["spice_total"])])
    table("Input stage from 50 ohm", ["figure", "closed form", low, band], rows)

    share = (result["point"]["gm"] / typical["point"]["gm"], spice["gm"] / typical["spice"]["gm"]) if typical else None
    table("Inverter", ["figure", "tables", "ngspice"], [
        ["trip point (V)", f"{result['trip']:.3f}", f"{result['spice_trip']:.3f}"],
        ["NMOS current (mA)", f"{result['point']['current'] * 1e3:.2f}", f"{spice['current'] * 1e3:.2f}"],
        ["gm (mS)", f"{result['point']['gm'] * 1e3:.1f}", f"{spice['gm'] * 1e3:.1f}"],
        ["gm / gm at tt", f"{share[0]:.2f}", f"{share[1]:.2f}"],
        [f"Cin at {CIN_HZ / 1e9:g} GHz (fF, at most {CIN_MAX * 1e15:.0f})",
         f"{closed['cin'] * 1e15:.0f} (intrinsic Miller)", f"{spice['cin'] * 1e15:.0f}"],
        ["drain noise gamma, NMOS / PMOS", f"{result['gamma']['inverter_nmos']:.2f} / "
         f"{result['gamma']['inverter_pmos']:.2f}", ""],
    ])

    table("Stage gains (dB)", ["stage", "tables", low, band, "DC slope"], [
        [name, f"{db(tabled):.2f}", f"{db(simulated[0]):.2f}", f"{db(simulated[1]):.2f}", f"{db(slope):.2f}"]
        for name, tabled, simulated, slope in zip(("input stage", "gain stage", "buffer"),
                                                  result["table_gains"], result["spice_gains"], result["slopes"])])

    total = sum(result["terms"])
    table(f"IIP3 cascade (stage gains at {NOISE_HZ / 1e9:g} GHz)", ["stage", "A (V peak)", "target (V)", "share of 1/A^2"], [
        [name, f"{amplitude:.3f}", f"at least {target:g}", f"{term / total * 100:.0f} %"]
        for name, amplitude, target, term in zip(("input stage", "gain stage", "buffer"),
                                                 result["intercepts"], INTERCEPT_MIN, result["terms"])])
    print(f"IIP3 referred to the 50 ohm source: {result['iip3']:.1f} dBm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m goodwake.sizing", description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run (repeat for more; all three by default)")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit folder name under $PDK_ROOT")
    parser.add_argument("--out", type=Path, default=PROJECT / "build" / "sizing", help="run folder")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    start = time.monotonic()
    try:
        if shutil.which("ngspice") is None:
            raise SizingError("ngspice is not on PATH")
        kit = kit_folder(args.kit)
        chain = read_chain()
        runs = list(corners) if "tt" in corners else ["tt"] + list(corners)
        results = {corner: run_corner(corner, kit, args.out, chain) for corner in runs}
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        report(results[corner], results.get("tt"))
    print(f"\nsizing: {len(runs)} corners in {time.monotonic() - start:.0f} s, runs in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
