"""Input stage sizing from gm/ID tables"""

import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from goodwake import sizing_equations as equations
from goodwake.spice import CIRCUITS, SpiceError, deck, signoff_run
from goodwake.spice import run_deck as run_in

SOURCE_OHM = 50.0
LOW_HZ = 0.25e9
NOISE_HZ = 4e9
CIN_HZ = 5e9
MIXER_FARAD = 150e-15
TEST_BLOCK_FARAD = 20e-12
IREF = 100e-6
GAIN_GATE = "xgain_gate"

# gm/ID tables
# Each unit device is drawn as two fingers sharing their drain, as in the layout, so that its drain
# junction per width is the drawn one.
UNIT_WIDTH = 10e-6
UNIT_FINGERS = 2
# A well on its rail sits a switch drop below the source, so the tables reach into reverse bias.
WELL_BIAS_VOLTS = tuple(round(0.05 * step, 2) for step in range(-2, 11))
TABLE_STEP = 0.005
OPVARS = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "sid")
SWITCH_DRAIN_VOLTS = 0.015

# design targets
INVERTER_CURRENT = 3.5e-3
INVERTER_GM = 60e-3
INVERTER_A0 = 10.0
FEEDBACK_OHM = 400.0
INPUT_OHM = 50.0
CIN_MAX = 0.6e-12
CIN_LIMIT = 1.0e-12
TIA_GAIN_DB = {"tt": 16.0, "slow_cold": 13.5}
WELL_BIAS_MAX = 0.45
INTERCEPT_MIN = (0.35, 0.9, 2.2)

# Fit each transfer over a sixteenth of the stage's intercept target, where the cubic term
# is well resolved and the fifth-order term stays too small to bias it.
FIT_SPAN = 1 / 16
FIT_POINTS = 81
SEARCH_STEPS = 60


class SizingError(SpiceError):
    """A netlist line or simulation result is missing or cannot be read."""


def db(value):
    return 20 * math.log10(abs(value))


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

    def number(self, key, default=None):
        if key not in self.params:
            if default is not None:
                return default
            raise SizingError(f"{self.where}: {self.name} has no {key}=")
        return spice_number(self.params[key], self.where)

    def line(self, name, nets):
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {' '.join(nets)} {self.cell} {params}".rstrip()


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
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SizingError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
            continue
        lines.append((f"{Path(path).name}:{number}", text.strip()))
    return lines


def read_instance(where, text):
    words = text.split()
    head = words[0].lower()
    if head[0] == "x":
        plain = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1 + len(plain):]:
            if "=" not in word:
                raise SizingError(f"{where}: cannot read {text[:60]!r}, node {word!r} after a parameter")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        if len(plain) < 2:
            raise SizingError(f"{where}: cannot read {text[:60]!r}")
        return Instance(head, [net.lower() for net in plain[:-1]], plain[-1].lower(), params, where)
    if head[0] in "rclvi" and len(words) >= 4:
        return Instance(head, [net.lower() for net in words[1:3]], head[0], {"value": words[3]}, where)
    raise SizingError(f"{where}: cannot read {text[:60]!r}")


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such netlist")
    found = None
    for where, text in logical_lines(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found = Subckt(name, ports, where=where)
        elif found is not None and head == ".ends":
            return found
        elif found is not None and not head.startswith("."):
            found.instances.append(read_instance(where, text))
    raise SizingError(f"{path}: no complete subcircuit {name}")


def instance_of(parent, cell):
    return parent.find(lambda inst: inst.cell == cell, f"instance of {cell}")[0]


# input stage as simulated

@dataclass
class Group:
    kind: str
    names: list
    width: float
    length: float
    source: str
    bulk: str

    def opvar(self, prefix, name, index):
        return f"@n.{prefix}.{self.names[index]}.nsg13_lv_{self.kind}[{name}]"


@dataclass
class InputStage:
    ports: list
    layout_params: str
    gate: str
    output: str
    inverter: tuple
    load: tuple
    switches: tuple
    feedback: Instance
    dcblock: list
    wire_gate: float
    wire_bridge: float
    wire_output: float


def device_group(devices, kind, output, where):
    if not devices:
        raise SizingError(f"{where}: no {kind} devices")
    lengths = {round(device.number("l") * 1e9) for device in devices}
    sources = {device.nets[2] if device.nets[0] == output else device.nets[0] for device in devices}
    bulks = {device.nets[3] for device in devices}
    if len(lengths) != 1 or len(sources) != 1 or len(bulks) != 1:
        raise SizingError(f"{where}: the {kind} devices differ in length, source or bulk "
                          f"({sorted(lengths)} nm, {sorted(sources)}, {sorted(bulks)})")
    width = sum(device.number("w") * device.number("m", 1.0) for device in devices)
    return Group(kind, [device.name for device in devices], width, lengths.pop() * 1e-9, sources.pop(), bulks.pop())


def read_input_stage(netlist, name="lna_input", rfi=None, output=None):
    """The input stage of lna_input, or of the flat extracted lna_core given its RFI and VX."""
    stage = read_subckt(netlist, name)
    rfi, output = rfi or stage.ports[0], output or stage.ports[1]
    dcblock = [inst for inst in stage.instances if inst.cell == "cap_cmim" and rfi in inst.nets[:2]]
    gates = {net for inst in dcblock for net in inst.nets[:2] if net != rfi}
    if len(gates) != 1:
        raise SizingError(f"{stage.where}: the DC block from {rfi} reaches {sorted(gates) or 'no net'}, not one gate")
    gate = gates.pop()

    # inverter and self-biased load
    def devices(kind, control):
        return [inst for inst in stage.instances if inst.cell == f"sg13_lv_{kind}" and inst.nets[1] == control
                and output in (inst.nets[0], inst.nets[2])]
    inverter = tuple(device_group(devices(kind, gate), kind, output, stage.where) for kind in ("nmos", "pmos"))
    load = tuple(device_group(devices(kind, output), kind, output, stage.where) for kind in ("nmos", "pmos"))
    feedback = stage.find(lambda inst: inst.cell == "rppd" and set(inst.nets[:2]) == {gate, output}, "feedback rppd")[0]

    # enable switches from the inverter's sources to the supplies
    # The replica and the loop's sense device share the switched rails, but only a switch has its
    # far side on its own bulk, which is a supply.
    def switches(group):
        rail = group.source
        return [inst for inst in stage.instances if inst.cell == f"sg13_lv_{group.kind}"
                and rail in (inst.nets[0], inst.nets[2]) and {inst.nets[0], inst.nets[2]} - {rail} == {inst.nets[3]}
                and inst.nets[1] not in (gate, output, rail)]
    switch = tuple(device_group(switches(group), group.kind, group.source, stage.where) for group in inverter)

    # The kit lengthens the gate charge and overlap of a schematic device (pre_layout=1) to stand in for its
    # wiring, and an extracted device carries pre_layout=0, so the tables must take the netlist's value.
    names = {name for group in inverter + load for name in group.names}
    marks = {inst.params.get("pre_layout", "") for inst in stage.instances if inst.name in names}
    if len(marks) != 1:
        raise SizingError(f"{stage.where}: the inverter devices mix pre_layout values {sorted(marks)}")
    mark = marks.pop()

    # Take the extracted wiring to every net but RFI, which moves with the gate through 8 pF.
    wire = {"gate": 0.0, "bridge": 0.0, "output": 0.0}
    for inst in stage.instances:
        if inst.cell != "c" or rfi in inst.nets:
            continue
        farad = spice_number(inst.params["value"], inst.where)
        if set(inst.nets) == {gate, output}:
            wire["bridge"] += farad
        elif gate in inst.nets:
            wire["gate"] += farad
        elif output in inst.nets:
            wire["output"] += farad
    return InputStage(stage.ports, f"pre_layout={mark}" if mark else "", gate, output, inverter, load, switch,
                      feedback, dcblock, wire["gate"], wire["bridge"], wire["output"])


@dataclass
class Bench:
    lines: list
    core_prefix: str
    nets: dict
    gate_coil: Instance
    wire_vx: float
    wire_vg: float


def read_bench():
    """Top-level lines of goodwake_lna without its input ladder, and the paths of the nets the script probes"""
    top = read_subckt(CIRCUITS / "goodwake_lna.sp", "goodwake_lna")
    core = read_subckt(CIRCUITS / "lna_core.sp", "lna_core")
    core_inst = instance_of(top, "lna_core")
    input_inst, gain_inst, buffer_inst = (instance_of(core, cell) for cell in ("lna_input", "lna_gain", "lna_buffer"))
    lines = [inst.line(inst.name, inst.nets) for inst in top.instances if inst.cell != "lna_match"]

    def core_net(net):
        if net in core.ports:
            return core_inst.nets[core.ports.index(net)]
        return f"{core_inst.name}.{net}"

    nets = {"rfi": core_net(input_inst.nets[0]), "vx": core_net(input_inst.nets[1]),
            "vg": core_net(gain_inst.nets[0]),
            "gout": core_net(buffer_inst.nets[0]), "rfout": core_net(buffer_inst.nets[1]),
            "vnw": core_net(input_inst.nets[4]), "vpw": core_net(input_inst.nets[5]),
            "vdd": core_net(input_inst.nets[6]), "vss": core_net(input_inst.nets[7])}
    gate_coil = top.find(lambda inst: inst.cell == "coil" and set(inst.nets) == {nets["vx"], nets["vg"]},
                         "coil from VX to the gain stage's gate")[0]

    # estimated wiring of lna_core on both ends of that coil
    def wire(net):
        return sum(inst.number("c") for inst in core.instances if inst.cell == "cparasitic" and net in inst.nets)
    return Bench(lines, core_inst.name, nets, gate_coil,
                 wire(input_inst.nets[1]), wire(gain_inst.nets[0]))


# ngspice runs

def run_deck(run, name, text, outputs):
    run_in(run.folder, name, text, outputs, label=f"{run.corner}: ")
    return {output: read_raw(run.folder / output) for output in outputs}


def read_raw(path):
    lines = Path(path).read_text(errors="replace").splitlines()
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
        try:
            if complex_data:
                real, imaginary = word.split(",")
                return complex(float(real), float(imaginary))
            return float(word)
        except ValueError:
            raise SizingError(f"{path}: {word!r} is not a number") from None

    data = {}
    for index, name in enumerate(names):
        column = np.array([convert(word) for word in table[:, index]])
        if not np.all(np.isfinite(column)):
            raise SizingError(f"{path}: {name} is not finite")
        data[name] = column
    return data


def vector(data, name, where):
    key = name.lower()
    for candidate in (key, f"i({key})", f"v({key})"):
        if candidate in data:
            return data[candidate]
    raise SizingError(f"{where}: no vector {name}")


def pick(frequency, hertz, where):
    index = int(np.argmin(abs(frequency - hertz)))
    if abs(frequency[index] - hertz) > 1e-6 * hertz:
        raise SizingError(f"{where}: no point at {hertz / 1e9:g} GHz")
    return index


# tables

def table_deck(run, lengths, layout_params):
    lines = ["vsweep sweep 0 dc 0"]
    saves = []

    # enable switches, fully on at the end of the sweep with a small drop across them
    for index, length in enumerate(lengths):
        unit = f"w={UNIT_WIDTH * 1e6:g}u l={length * 1e6:g}u ng={UNIT_FINGERS} {layout_params}".rstrip()
        lines += [f"vns{index} dns{index} 0 dc {SWITCH_DRAIN_VOLTS:g}",
                  f"xns{index} dns{index} sweep 0 0 sg13_lv_nmos {unit}",
                  f"vps{index} sweep dps{index} dc {SWITCH_DRAIN_VOLTS:g}",
                  f"xps{index} dps{index} 0 sweep sweep sg13_lv_pmos {unit}"]
        saves += [f"@n.x{kind}s{index}.nsg13_lv_{kind}mos[gds]" for kind in "np"]

    # diode-connected devices at each forward well bias
    for index, length in enumerate(lengths):
        unit = f"w={UNIT_WIDTH * 1e6:g}u l={length * 1e6:g}u ng={UNIT_FINGERS} {layout_params}".rstrip()
        for step, bias in enumerate(WELL_BIAS_VOLTS):
            tag = f"{index}_{step}"
            # Diode-connected, as the self-biased inverter sits. The NMOS gate and the PMOS source
            # ride on the sweep, so one source sets VGS and VSG together.
            lines += [f"vnb{tag} nb{tag} 0 dc {bias:g}",
                      f"xn{tag} sweep sweep 0 nb{tag} sg13_lv_nmos {unit}",
                      f"vpb{tag} sweep pb{tag} dc {bias:g}",
                      f"xp{tag} 0 0 sweep pb{tag} sg13_lv_pmos {unit}"]
            saves += [f"@n.x{kind}{tag}.nsg13_lv_{kind}mos[{name}]" for kind in "np" for name in OPVARS]
    control = "\n".join([f"save {' '.join(saves)}", f"dc vsweep 0 {run.vdd:g} {TABLE_STEP:g}", "write tables.raw"])
    return deck(run, f"gm/ID tables at {run.corner}, wells forward-biased", "\n".join(lines), control)


class Tables:
    """Unit-width diode-connected curves against VGS (or VSG), for each length and forward well bias"""

    def __init__(self, data, lengths):
        self.sweep = vector(data, "v(v-sweep)", "tables.raw")
        self.curves = {}
        self.switch = {}
        for index, length in enumerate(lengths):
            for kind in ("nmos", "pmos"):
                conductance = abs(vector(data, f"@n.x{kind[0]}s{index}.nsg13_lv_{kind}[gds]", "tables.raw")[-1])
                self.switch[kind, round(length * 1e9)] = conductance
            for step in range(len(WELL_BIAS_VOLTS)):
                for kind in ("nmos", "pmos"):
                    opvar = f"@n.x{kind[0]}{index}_{step}.nsg13_lv_{kind}[{{}}]"
                    self.curves[kind, round(length * 1e9), step] = {
                        name: np.abs(vector(data, opvar.format(name), "tables.raw")) for name in OPVARS}

    def switch_resistance(self, group):
        key = (group.kind, round(group.length * 1e9))
        if key not in self.switch:
            raise SizingError(f"no switch table for {group.kind} at L={group.length * 1e6:g}u")
        return 1 / (self.switch[key] * group.width / UNIT_WIDTH)

    def at(self, kind, length, forward, volts, width=UNIT_WIDTH):
        if not WELL_BIAS_VOLTS[0] <= forward <= WELL_BIAS_VOLTS[-1]:
            raise SizingError(f"{kind} forward well bias {forward * 1e3:.0f} mV is outside the tables, "
                              f"{WELL_BIAS_VOLTS[0] * 1e3:.0f} to {WELL_BIAS_VOLTS[-1] * 1e3:.0f} mV")
        values = {}
        for name in OPVARS:
            column = []
            for step in range(len(WELL_BIAS_VOLTS)):
                key = (kind, round(length * 1e9), step)
                if key not in self.curves:
                    raise SizingError(f"no table for {kind} at L={length * 1e6:g}u")
                column.append(np.interp(volts, self.sweep, self.curves[key][name]))
            values[name] = float(np.interp(forward, WELL_BIAS_VOLTS, column)) * width / UNIT_WIDTH
        return values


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


@dataclass
class Wells:
    rails: tuple
    nwell: float
    pwell: float


def trip_point(tables, wells, pairs):
    """Self-biased trip point of inverters in parallel, each pair (nmos Group, pmos Group)"""
    low, high = wells.rails

    def excess(volts):
        pull_down = sum(tables.at("nmos", n.length, wells.pwell, volts - low, n.width)["ids"] for n, _ in pairs)
        pull_up = sum(tables.at("pmos", p.length, wells.nwell, high - volts, p.width)["ids"] for _, p in pairs)
        return pull_down - pull_up
    return bisect(excess, low + 0.05, high - 0.05, "inverter trip point")


def operating_point(tables, wells, stage, kelvin):
    low, high = wells.rails
    trip = trip_point(tables, wells, [stage.inverter, stage.load])

    def values(group):
        if group.kind == "nmos":
            return tables.at("nmos", group.length, wells.pwell, trip - low, group.width)
        return tables.at("pmos", group.length, wells.nwell, high - trip, group.width)

    # Degenerate the inverter by its enable switches, the load too little to matter.
    main = []
    devices_gm = 0.0
    for group, switch in zip(stage.inverter, stage.switches):
        device = values(group)
        devices_gm += device["gm"]
        device["gamma"] = equations.drain_noise_gamma(device["sid"], device["gm"], kelvin)
        resistance = tables.switch_resistance(switch)
        bootstrapped = device["cgs"] + device["cgsol"]
        device.update(gm=equations.degenerated(device["gm"], device["gm"], resistance),
                      gds=equations.degenerated(device["gds"], device["gm"], resistance),
                      sid=equations.degenerated(equations.degenerated(device["sid"], device["gm"], resistance),
                                                device["gm"], resistance),
                      c_gate=equations.degenerated(bootstrapped, device["gm"], resistance)
                      + device["cgg"] - device["cgd"] - device["cgs"],
                      switch=resistance)
        main.append(device)
    load = [values(group) for group in stage.load]
    gm = sum(device["gm"] for device in main)
    load_conductance = sum(device["gm"] + device["gds"] for device in load)
    return dict(
        trip=trip, current=main[0]["ids"], gm=gm, devices_gm=devices_gm,
        switches=[device["switch"] for device in main], load_conductance=load_conductance,
        rl=1 / (sum(device["gds"] for device in main) + load_conductance),
        drain_psd=sum(device["sid"] for device in main + load),
        gamma=[device["gamma"] for device in main],
        # Gate to the sources and wells, gate to drain, and drain to the rails, overlaps included.
        c_gate=sum(device["c_gate"] for device in main) + stage.wire_gate,
        c_bridge=sum(device["cgd"] + device["cgdol"] for device in main) + stage.wire_bridge,
        c_out=(sum(device["cjd"] for device in main)
               + sum(device["cgg"] - device["cgd"] + device["cgsol"] + device["cjd"] for device in load)
               + stage.wire_output),
        c_intrinsic=sum(device["cgg"] for device in main), cgd_intrinsic=sum(device["cgd"] for device in main))


def targets(tables, wells, stage):
    """Widths for 3.5 mA, A0 of 10 and 50 ohm, keeping the drawn Wp/Wn ratios"""
    n, p = stage.inverter
    load_n, load_p = stage.load
    ratio, load_ratio = p.width / n.width, load_p.width / load_n.width
    unit = (Group("nmos", [], UNIT_WIDTH, n.length, "", ""), Group("pmos", [], UNIT_WIDTH * ratio, p.length, "", ""))
    trip = trip_point(tables, wells, [unit])
    low, high = wells.rails
    unit_n = tables.at("nmos", n.length, wells.pwell, trip - low)
    unit_p = tables.at("pmos", p.length, wells.nwell, high - trip, UNIT_WIDTH * ratio)
    scale = INVERTER_CURRENT / unit_n["ids"]
    gm = scale * (unit_n["gm"] + unit_p["gm"])
    unit_load_n = tables.at("nmos", load_n.length, wells.pwell, trip - low)
    unit_load_p = tables.at("pmos", load_p.length, wells.nwell, high - trip, UNIT_WIDTH * load_ratio)
    unit_load = sum(device["gm"] + device["gds"] for device in (unit_load_n, unit_load_p))
    load_needed = equations.load_conductance(gm, INVERTER_A0, scale * (unit_n["gds"] + unit_p["gds"]))
    load_width = load_needed / unit_load * UNIT_WIDTH if load_needed > 0 else float("nan")
    return dict(inverter_n=scale * UNIT_WIDTH, inverter_p=scale * UNIT_WIDTH * ratio, gm=gm,
                load_n=load_width, load_p=load_width * load_ratio,
                rf=equations.feedback_for_input(INPUT_OHM, gm, INVERTER_A0))


# noise grouping

def device_noise(data, where):
    """Output noise power density of each device, leaving out its named components"""
    names = {name[len("onoise_"):] for name in data if name.startswith("onoise_") and name != "onoise_spectrum"}

    def component(name):
        return any(name[:index] in names for index in range(len(name)) if name[index] == "_")

    totals = {name: data["onoise_" + name].real ** 2 for name in names if not component(name)}
    total = vector(data, "onoise_spectrum", where).real ** 2
    if not totals or not np.allclose(sum(totals.values()), total, rtol=0.02, atol=0):
        raise SizingError(f"{where}: the device noise does not add up to onoise_spectrum")
    return totals


def noise_groups(totals, groups, source_psd):
    """F - 1 of each group of instance paths, the rest under 'rest'"""
    found = {}
    for name, value in totals.items():
        path = name.split(".", 1)[1] if "." in name else name
        group = next((label for label, prefixes in groups.items()
                      if any(path.startswith(prefix + ".") for prefix in prefixes)), "rest")
        found[group] = found.get(group, 0.0) + value / source_psd
    return found


# one corner

def bench_lines(run, bench, drive):
    lines = [f"vsupply vdd 0 dc {run.vdd:g}", "vground vss 0 dc 0",
             f"vref_supply ref_supply 0 dc {run.vdd:g}", f"iref ref_supply iref dc {IREF:g}",
             f"venable en 0 dc {run.vdd:g}",
             f"cmixer rfout vss {MIXER_FARAD:g}", f"cblock rfout port2 {TEST_BLOCK_FARAD:g}",
             f"rport port2 0 {SOURCE_OHM:g} noisy=0"]
    return "\n".join(lines + bench.lines + drive)


def gain_stage(netlist):
    """Devices of the gain stage in the flat extracted core, those on its inner nets and its load to PEAK,
    the common device's gates, which sit behind the stopper from VG, and the extracted wiring on both ends
    of the stopper"""
    core = read_subckt(netlist, "lna_core")
    peak, vg = core.ports[2], core.ports[4]
    devices = [inst for inst in core.instances if inst.cell != "c" and (
        any(net.startswith("xgain_") for net in inst.nets) or peak in inst.nets[:2])]
    gates = [inst.name for inst in devices if inst.cell == "sg13_lv_nmos" and inst.nets[1] == GAIN_GATE]
    if not gates:
        raise SizingError(f"{core.where}: no NMOS gate on {GAIN_GATE}, the stopper's end away from {vg}, in lna_core")
    wiring = sum(spice_number(inst.params["value"], inst.where) for inst in core.instances
                 if inst.cell == "c" and set(inst.nets) & {vg, GAIN_GATE})
    return [inst.name for inst in devices], gates, wiring


def run_corner(run):
    # Read the input and gain stages from the core's flat extraction, where every device sits in lna_core.
    bench = read_bench()
    stage = read_input_stage(run.netlist, "lna_core", "rfi", "vx")
    gain_devices, gain_nmos, gain_wiring = gain_stage(run.netlist)
    prefix = bench.core_prefix
    gain_gates = [f"@n.{prefix}.{name}.nsg13_lv_nmos[{opvar}]" for name in gain_nmos for opvar in ("cgg", "cgsol", "cgdol")]
    run.folder.mkdir(parents=True, exist_ok=True)

    def inner(net):
        if net in stage.ports:
            raise SizingError(f"{run.netlist}: lna_core's {net} was expected to be an inner net")
        return f"{prefix}.{net}"

    gate, nets = inner(stage.gate), bench.nets
    rails = (inner(stage.inverter[0].source), inner(stage.inverter[1].source))
    groups = list(stage.inverter) + list(stage.load)
    opvars = [group.opvar(prefix, name, index) for group in groups for index in range(len(group.names))
              for name in ("ids", "gm", "gds")]
    signals = (gate, nets["vx"], nets["gout"], nets["rfout"])
    levels = [*signals, nets["vnw"], nets["vpw"], *rails]
    band = f"lin {round(CIN_HZ / LOW_HZ)} {LOW_HZ:g} {CIN_HZ:g}"
    drive = ["vsource source 0 dc 0 ac 1", f"rsource source {nets['rfi']} {SOURCE_OHM:g} noisy=0"]

    # operating point, gains and noise of the core from 50 ohm
    core = run_deck(run, "core", deck(run, "core driven from 50 ohm at RFI", bench_lines(run, bench, drive), "\n".join([
        "op", f"write core_op.raw {' '.join(opvars + gain_gates + [f'v({net})' for net in levels])}",
        f"ac {band}", f"write core_ac.raw {' '.join(f'v({net})' for net in signals)}",
        f"noise v({nets['rfout']}) vsource {band} 1", "setplot noise1", "write core_noise.raw"])),
        ["core_op.raw", "core_ac.raw", "core_noise.raw"])
    operating = core["core_op.raw"]
    level = {net: float(vector(operating, f"v({net})", "core_op.raw")[0]) for net in levels}

    c_gain_gate = sum(abs(float(vector(operating, name, "core_op.raw")[0])) for name in gain_gates)

    def simulated(group, name):
        return sum(abs(float(vector(operating, group.opvar(prefix, name, index), "core_op.raw")[0]))
                   for index in range(len(group.names)))

    # tables at the wells that the loop sets
    forward = equations.well_forward_bias(run.vdd, 0.0, level[nets["vnw"]], level[nets["vpw"]])
    wells = Wells(tuple(level[net] for net in rails), level[rails[1]] - level[nets["vnw"]],
                  level[nets["vpw"]] - level[rails[0]])
    lengths = sorted({group.length for group in groups + list(stage.switches)})
    table_runs = run_deck(run, "tables", table_deck(run, lengths, stage.layout_params), ["tables.raw"])
    tables = Tables(table_runs["tables.raw"], lengths)
    point = operating_point(tables, wells, stage, run.kelvin)

    # Rf, the DC block and the gate coil at the corner
    parts = ["vfeedback feedback 0 dc 0.1", stage.feedback.line("xfeedback", ["feedback", "0", "0"]),
             "vdcblock dcblock 0 dc 0 ac 1", "vcoil coil 0 dc 0 ac 1", bench.gate_coil.line("xcoil", ["coil", "0"])]
    parts += [inst.line(f"xdcblock{index}", ["dcblock" if net == stage.ports[0] else "0" for net in inst.nets])
              for index, inst in enumerate(stage.dcblock)]
    part = run_deck(run, "parts", deck(run, "Rf and DC block", "\n".join(parts),
                                       f"op\nwrite parts_op.raw\nac {band}\nwrite parts_ac.raw"),
                    ["parts_op.raw", "parts_ac.raw"])
    rf = 0.1 / abs(float(vector(part["parts_op.raw"], "vfeedback", "parts_op.raw")[0]))
    part_hertz = vector(part["parts_ac.raw"], "frequency", "parts_ac.raw").real
    at_part = {hertz: pick(part_hertz, hertz, "parts_ac.raw") for hertz in (LOW_HZ, CIN_HZ)}
    dcblock = -1 / complex(vector(part["parts_ac.raw"], "vdcblock", "parts_ac.raw")[at_part[LOW_HZ]])
    coil = {hertz: -1 / complex(vector(part["parts_ac.raw"], "vcoil", "parts_ac.raw")[index])
            for hertz, index in at_part.items()}

    # gate admittance with RFI driven in step, so the DC block carries nothing
    probe = [f"vrfi {nets['rfi']} 0 dc 0 ac 1",
             "vprobe probe 0 dc 0 ac 1", "cprobe probe probe_cap 100p", f"vsense probe_cap {gate} dc 0"]
    admittance = run_deck(run, "admittance", deck(run, "gate admittance", bench_lines(run, bench, probe),
                                                  f"save v({gate}) i(vsense)\nac {band}\nwrite admittance.raw"),
                          ["admittance.raw"])["admittance.raw"]
    frequency = vector(admittance, "frequency", "admittance.raw").real
    gate_admittance = (vector(admittance, "vsense", "admittance.raw")
                       / vector(admittance, f"v({gate})", "admittance.raw"))
    at_low, at_cin = (pick(frequency, hertz, "admittance.raw") for hertz in (LOW_HZ, CIN_HZ))

    # DC transfers for the intercepts
    sweeps = []
    stages = ((gate, nets["vx"], []), (nets["vx"], nets["gout"], []),
              # Return 50 ohm to the follower's own output level, which the test set's DC block hides at DC.
              (nets["gout"], nets["rfout"], [f"rreturn {nets['rfout']} return {SOURCE_OHM:g}",
                                             f"vreturn return 0 dc {level[nets['rfout']]:g}"]))
    for index, (forced, read, extra) in enumerate(stages):
        span = FIT_SPAN * INTERCEPT_MIN[index]
        step = 2 * span / (FIT_POINTS - 1)
        body = bench_lines(run, bench, drive + [f"vforce {forced} 0 dc {level[forced]:g}"] + extra)
        control = (f"dc vforce {level[forced] - span:.6f} {level[forced] + span + step / 2:.6f} {step:.6g}\n"
                   f"write sweep{index}.raw v({read})")
        data = run_deck(run, f"sweep{index}", deck(run, f"DC transfer of stage {index + 1}", body, control),
                        [f"sweep{index}.raw"])[f"sweep{index}.raw"]
        volts = vector(data, "v(v-sweep)", f"sweep{index}.raw") - level[forced]
        a3, _, a1, _ = np.polyfit(volts, vector(data, f"v({read})", f"sweep{index}.raw"), 3)
        sweeps.append((equations.intercept_amplitude(a1, a3), abs(a1)))

    # ngspice small-signal figures at the low and band frequencies
    ac = core["core_ac.raw"]
    ac_hertz = vector(ac, "frequency", "core_ac.raw").real
    picks = [pick(ac_hertz, hertz, "core_ac.raw") for hertz in (LOW_HZ, NOISE_HZ, CIN_HZ)]
    node = {net: vector(ac, f"v({net})", "core_ac.raw")[picks] for net in signals}
    stage_gains = [abs(node[nets["vx"]] / node[gate]), abs(node[nets["gout"]] / node[nets["vx"]]),
                   abs(node[nets["rfout"]] / node[nets["gout"]])]
    source_psd = 4 * equations.BOLTZMANN * equations.T0 * SOURCE_OHM * abs(node[nets["rfout"]]) ** 2
    noise = core["core_noise.raw"]
    if not np.allclose(vector(noise, "frequency", "core_noise.raw").real, ac_hertz):
        raise SizingError("core_noise.raw: the noise and ac runs have different frequencies")
    totals = {name: value[picks] for name, value in device_noise(noise, "core_noise.raw").items()}
    spice_noise = noise_groups(totals, {
        "Rf": [f"{prefix}.{stage.feedback.name}"],
        "inverter channel": [f"{prefix}.{name}" for group in groups for name in group.names],
        "gain stage": [f"{prefix}.{name}" for name in gain_devices]}, source_psd)
    for group in ("Rf", "inverter channel", "gain stage", "rest"):
        spice_noise.setdefault(group, np.zeros(len(picks)))

    # closed forms
    source = SOURCE_OHM + dcblock
    c_out = point["c_out"] + bench.wire_vx
    c_load = c_gain_gate + bench.wire_vg + gain_wiring
    y_load = {hertz: equations.series_load(coil[hertz], c_load, hertz) for hertz in coil}
    two_node = (point["gm"], point["rl"], rf, point["c_gate"], point["c_bridge"], c_out)
    closed = dict(
        rin=equations.tia_input_resistance(point["gm"], point["rl"], rf),
        gain=equations.tia_gain(point["gm"], point["rl"], rf),
        a0=equations.intrinsic_gain(point["gm"], point["rl"]),
        rf_noise=equations.rf_excess_noise(point["gm"], rf, source, SOURCE_OHM, run.kelvin),
        channel_noise=equations.channel_excess_noise(point["drain_psd"], point["gm"], rf, source, SOURCE_OHM),
        rin_two_node=1 / equations.input_admittance(*two_node, LOW_HZ, y_load[LOW_HZ]).real,
        cin=equations.input_capacitance(*two_node, CIN_HZ, y_load[CIN_HZ]),
        cin_unloaded=equations.input_capacitance(*two_node, CIN_HZ),
        c_out=c_out, c_load=c_load)
    closed["miller"] = equations.miller_capacitance(point["c_gate"], point["c_bridge"], closed["gain"])
    closed["intrinsic"] = equations.miller_capacitance(point["c_intrinsic"] - point["cgd_intrinsic"],
                                                       point["cgd_intrinsic"], closed["gain"])
    closed["nf_stage"] = equations.noise_figure_db(closed["rf_noise"], closed["channel_noise"])

    n, p = stage.inverter
    spice_gm = simulated(n, "gm") + simulated(p, "gm")
    spice_go = simulated(n, "gds") + simulated(p, "gds") + sum(simulated(group, "gm") + simulated(group, "gds")
                                                                for group in stage.load)
    stage_noise = spice_noise["Rf"] + spice_noise["inverter channel"]
    spice = dict(
        trip=level[gate], current=simulated(n, "ids"), gm=spice_gm, a0=spice_gm / spice_go,
        rin=1 / gate_admittance[at_low].real, gain=stage_gains[0],
        cin=gate_admittance[at_cin].imag / (2 * math.pi * CIN_HZ),
        noise=spice_noise, nf_stage=10 * np.log10(1 + stage_noise),
        nf_core=10 * np.log10(1 + sum(spice_noise.values())))

    # intercept cascade with the stage gains at 4 GHz
    amplitudes = [amplitude for amplitude, _ in sweeps]
    band_gains = [gains[1] for gains in stage_gains[:2]]
    iip3 = equations.dbm_at_source(equations.cascade_intercept(amplitudes, band_gains))

    return dict(run=run, stage=stage, forward=forward, wells=wells, point=point, rf=rf, closed=closed,
                spice=spice, stage_gains=stage_gains, sweeps=sweeps, iip3=iip3,
                targets=targets(tables, wells, stage))


# report

def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(f"\n{title}")
    print("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |")
    print("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    for row in rows:
        print("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |")


def size(group):
    return f"{group.width * 1e6:.1f}u/{group.length * 1e6:.2f}u"


def report(result):
    run, stage, point, closed, spice = (result[key] for key in ("run", "stage", "point", "closed", "spice"))
    wells, targets_ = result["wells"], result["targets"]
    nwell, pwell = result["forward"]
    worst, worst_volts = equations.worst_well(nwell, pwell)
    print(f"\n=== {run.corner}: {run.vdd:g} V, {run.temp:g} C ===")

    table("Wells set by lna_wellbias (core operating point)", ["figure", "value", "budget"], [
        ["VNW below VDD (mV)", f"{nwell * 1e3:.0f}", f"at most {WELL_BIAS_MAX * 1e3:.0f}"],
        ["VPW above VSS (mV)", f"{pwell * 1e3:.0f}", f"at most {WELL_BIAS_MAX * 1e3:.0f}"],
        ["tables at PMOS source to VNW (mV)", f"{wells.nwell * 1e3:.0f}", ""],
        ["tables at VPW to NMOS source (mV)", f"{wells.pwell * 1e3:.0f}", ""],
        [f"harder biased well, {worst}", "within budget" if worst_volts <= WELL_BIAS_MAX else "over budget", ""],
    ])

    n, p = stage.inverter
    load_n, load_p = stage.load
    table("Inverter at its trip point", ["figure", "tables", "ngspice"], [
        ["trip point (V)", f"{point['trip']:.3f}", f"{spice['trip']:.3f}"],
        ["NMOS current (mA)", f"{point['current'] * 1e3:.2f}", f"{spice['current'] * 1e3:.2f}"],
        ["gm of NMOS and PMOS (mS)", f"{point['devices_gm'] * 1e3:.1f}", f"{spice['gm'] * 1e3:.1f}"],
        ["gm through the enable switches (mS)", f"{point['gm'] * 1e3:.1f}", ""],
        ["A0, gm times RL, through the switches", f"{closed['a0']:.2f}", ""],
        ["A0, gm times RL, of the devices", "", f"{spice['a0']:.2f}"],
        ["footer and header (ohm)", " and ".join(f"{value:.2f}" for value in point["switches"]), ""],
        ["drain noise gamma, NMOS and PMOS", f"{point['gamma'][0]:.2f} and {point['gamma'][1]:.2f}", ""],
    ])

    rf_target = targets_["rf"]
    table("Widths for the design targets (tables) beside the netlist", ["device", "target", "tables", "netlist"], [
        ["inverter NMOS", f"{INVERTER_CURRENT * 1e3:.1f} mA", f"{targets_['inverter_n'] * 1e6:.1f}u", size(n)],
        ["inverter PMOS", "Wp/Wn of the netlist", f"{targets_['inverter_p'] * 1e6:.1f}u", size(p)],
        ["inverter gm", f"about {INVERTER_GM * 1e3:.0f} mS", f"{targets_['gm'] * 1e3:.1f} mS",
         f"{point['devices_gm'] * 1e3:.1f} mS"],
        ["load NMOS", f"A0 of {INVERTER_A0:g}", f"{targets_['load_n'] * 1e6:.2f}u", size(load_n)],
        ["load PMOS", "Wp/Wn of the netlist", f"{targets_['load_p'] * 1e6:.2f}u", size(load_p)],
        ["Rf", f"Rin {INPUT_OHM:g} ohm, about {FEEDBACK_OHM:g} ohm", f"{rf_target:.0f} ohm", f"{result['rf']:.0f} ohm"],
    ])

    noise = spice["noise"]
    low, band = f"ngspice {LOW_HZ / 1e9:g} GHz", f"ngspice {NOISE_HZ / 1e9:g} GHz"
    gain_target = TIA_GAIN_DB.get(run.corner)
    table("Input stage from 50 ohm", ["figure", "closed form", low, band, "target"], [
        ["Rin (ohm)", f"{closed['rin']:.1f}", f"{spice['rin']:.1f}", "", f"{INPUT_OHM:g}"],
        ["Rin, two-node model with its loads (ohm)", f"{closed['rin_two_node']:.1f}", f"{spice['rin']:.1f}", "", ""],
        ["gain, gate to VX (dB)", f"{db(closed['gain']):.2f}", f"{db(spice['gain'][0]):.2f}",
         f"{db(spice['gain'][1]):.2f}", f"{gain_target:+.1f}" if gain_target else ""],
        ["Rf (F-1)", f"{closed['rf_noise']:.3f}", f"{noise['Rf'][0]:.3f}", f"{noise['Rf'][1]:.3f}", ""],
        ["inverter channel (F-1)", f"{closed['channel_noise']:.3f}", f"{noise['inverter channel'][0]:.3f}",
         f"{noise['inverter channel'][1]:.3f}", ""],
        ["NF of Rf and channel (dB)", f"{closed['nf_stage']:.2f}", f"{spice['nf_stage'][0]:.2f}",
         f"{spice['nf_stage'][1]:.2f}", ""],
        ["gain stage (F-1)", "", f"{noise['gain stage'][0]:.3f}", f"{noise['gain stage'][1]:.3f}", ""],
        ["rest of the core (F-1)", "", f"{noise['rest'][0]:.3f}", f"{noise['rest'][1]:.3f}", ""],
        ["NF of the core (dB)", "", f"{spice['nf_core'][0]:.2f}", f"{spice['nf_core'][1]:.2f}", ""],
    ])

    table(f"Cin at {CIN_HZ / 1e9:g} GHz (fF)", ["part", "closed form", "ngspice"], [
        ["gate to sources and wells, with overlap and wiring", f"{point['c_gate'] * 1e15:.0f}", ""],
        ["gate to VX, with overlap and wiring", f"{point['c_bridge'] * 1e15:.0f}", ""],
        ["VX to the rails, drain junctions, load and wiring", f"{closed['c_out'] * 1e15:.0f}", ""],
        ["gain stage gate and wiring, behind the gate coil", f"{closed['c_load'] * 1e15:.0f}", ""],
        ["intrinsic gate only, with Miller", f"{closed['intrinsic'] * 1e15:.0f}", ""],
        ["Miller at the low-frequency gain", f"{closed['miller'] * 1e15:.0f}", ""],
        ["Cin, two-node model without the gate coil", f"{closed['cin_unloaded'] * 1e15:.0f}", ""],
        ["Cin, two-node model", f"{closed['cin'] * 1e15:.0f}", f"{spice['cin'] * 1e15:.0f}"],
        ["budget", f"at most {CIN_MAX * 1e15:.0f}, never above {CIN_LIMIT * 1e15:.0f}", ""],
    ])

    names = ("input stage", "gain stage", "buffer")
    table("Stage gains (dB)", ["stage", low, band, f"ngspice {CIN_HZ / 1e9:g} GHz", "DC slope"], [
        [name, *(f"{db(value):.2f}" for value in gains), f"{db(slope):.2f}"]
        for name, gains, (_, slope) in zip(names, result["stage_gains"], result["sweeps"])])
    table(f"IIP3 cascade (stage gains at {NOISE_HZ / 1e9:g} GHz)", ["stage", "A (V peak)", "target (V)"], [
        [name, f"{amplitude:.3f}", f"at least {target:g}"]
        for name, (amplitude, _), target in zip(names, result["sweeps"], INTERCEPT_MIN)])
    print(f"IIP3 referred to the 50 ohm source: {result['iip3']:.1f} dBm")


def figures(result):
    point, closed, spice = result["point"], result["closed"], result["spice"]
    nwell, pwell = result["forward"]
    return {
        "vnw_forward_mv": nwell * 1e3, "vpw_forward_mv": pwell * 1e3,
        "trip_tables_v": point["trip"], "trip_ngspice_v": spice["trip"],
        "inverter_tables_ma": point["current"] * 1e3, "inverter_ngspice_ma": spice["current"] * 1e3,
        "gm_tables_ms": point["devices_gm"] * 1e3, "gm_ngspice_ms": spice["gm"] * 1e3,
        "rin_closed_ohm": closed["rin"], "rin_ngspice_ohm": spice["rin"],
        "gain_closed_db": db(closed["gain"]), "gain_ngspice_db": db(spice["gain"][0]),
        "nf_stage_closed_db": closed["nf_stage"], "nf_stage_ngspice_db": spice["nf_stage"][0],
        "nf_core_ngspice_db": spice["nf_core"][1],
        "cin_closed_ff": closed["cin"] * 1e15, "cin_ngspice_ff": spice["cin"] * 1e15,
        "iip3_dbm": result["iip3"],
    }


def main():
    start = time.monotonic()
    try:
        run = signoff_run()
        print(f"{run.corner}: simulating in {run.folder}", flush=True)
        result = run_corner(run)
    except (SpiceError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    report(result)
    print()
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    print(f"\n{run.corner}: sizing took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
