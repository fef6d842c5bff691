"""Layout of the drawn blocks"""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import gdstk

PROJECT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

# lna_input sizes, equal to its schematic
INPUT = {
    "dcblock": dict(side=25.8, count=8, columns=4),
    "feedback": dict(w=2.0, l=2.8),
    "header": dict(w=520.0, ng=104, rows=2),
    "footer": dict(w=170.0, ng=34),
    "inverter_pmos": dict(w=270.0, ng=54, dummies=1),
    "inverter_nmos": dict(w=180.0, ng=36, dummies=1),
    "load_pmos": dict(w=10.2, ng=4),
    "load_nmos": dict(w=6.8, ng=2),
    "length": 0.13,
}

# lna_gain sizes, equal to its schematic except where noted
GAIN = {
    "common": dict(w=120.0, ng=24, l=0.3),
    "cascode": dict(w=200.0, ng=40, l=0.3),
    # Drawn at the kit's least rppd length of 0.5 um (Rppd.e) and widened to
    # 78 um to keep about 2.5 ohm, in three parallel parts.
    "degen": dict(w=78.0, l=0.5, parts=3),
    "footer": dict(w=320.0, ng=64, l=0.13),
    "load": dict(w=4.0, l=0.5),
}

# lna_buffer sizes, equal to its schematic except where noted
BUFFER = {
    "stopper": dict(w=6.0, l=0.5),
    "header": dict(w=160.0, ng=40),
    # Mim.g allows at most 5625 um2 in one MIM, so the 82 um square is drawn
    # as four 41 um units in parallel.
    "bypass": dict(side=41.0, count=4, columns=2),
    "follower": dict(w=320.0, ng=80),
    "sink": dict(w=200.0, ng=40, l=1.0, dummies=1),
    "pulldown": dict(w=8.0, ng=2),
    "length": 0.13,
}

# lna_bias sizes, equal to its schematic
BIAS = {
    "enable_pmos": dict(w=16.0, ng=4, l=0.2),
    "enable_nmos": dict(w=6.0, ng=2, l=0.2),
    # In the architecture the reference diode ends the buffer sink's row of 40
    # units. Drawn here alone, it keeps a dummy finger on each side.
    "diode": dict(w=5.0, ng=1, l=1.0, dummies=1),
    "power_down": dict(w=2.0, ng=1, l=0.13),
    "cascode_reference": dict(w=2.5, ng=1, l=1.0),
    "mirror_diode": dict(w=4.0, ng=1, l=0.5),
    "mirror": dict(w=16.0, ng=4, l=0.5),
    "mirror_off": dict(w=1.0, ng=1, l=0.13),
    "cascode_diode": dict(w=8.0, ng=2, l=0.5),
    "vcas_sense_pmos": dict(w=0.5, ng=1, l=1.0),
    "vcas_sense_nmos": dict(w=0.5, ng=1, l=0.13),
    "nbias_sense_pmos": dict(w=0.5, ng=1, l=2.0),
    "nbias_sense_nmos": dict(w=2.0, ng=1, l=0.13),
    "nand_pmos": dict(w=1.0, ng=1, l=0.13),
    "nand_nmos": dict(w=2.0, ng=1, l=0.13),
    "kick_enable": dict(w=8.0, ng=2, l=0.13),
    "kick": dict(w=4.0, ng=1, l=0.2),
    "pin_route": dict(w=4.0, l=0.5),
    "cascode_resistor": dict(w=2.0, l=15.0),
    "nbias_cap": dict(side=20.0),
    "vcas_cap": dict(side=28.0),
    "decap": dict(side=40.0, count=8, columns=4),
}

# lna_wellbias sizes, equal to its schematic except where noted
# The 10 um fingers of the two clamps and the 7.5 um finger of the p-well limit
# are drawn as 5 um and 3.75 um fingers of the same total width, to fit the rows.
WELLBIAS = {
    "replica_header": dict(w=30.0, ng=6, l=0.13),
    "replica_footer": dict(w=10.0, ng=2, l=0.13),
    "replica_pmos": dict(w=15.0, ng=3, l=0.13),
    "replica_nmos": dict(w=10.0, ng=2, l=0.13),
    "local_header": dict(w=20.0, ng=4, l=0.13),
    "local_footer": dict(w=20.0, ng=4, l=0.13),
    "drive_header": dict(w=20.0, ng=4, l=0.13),
    "drive_footer": dict(w=20.0, ng=4, l=0.13),
    "reference": dict(w=2.5, ng=1, l=1.0),
    "reference_diode": dict(w=2.0, ng=1, l=0.5),
    "reference_off": dict(w=1.0, ng=1, l=0.13),
    "compare_pmos": dict(w=4.1, ng=2, l=0.5),
    "compare_nmos": dict(w=2.5, ng=1, l=0.13),
    "compare_off": dict(w=1.0, ng=1, l=0.13),
    "delay_pmos": dict(w=1.0, ng=1, l=0.13),
    "delay_nmos": dict(w=0.5, ng=1, l=0.13),
    "nw_drive": dict(w=8.0, ng=2, l=0.13),
    "nw_limit": dict(w=10.0, ng=2, l=1.0),
    "nw_clamp": dict(w=300.0, ng=60, l=0.13),
    "nw_reset": dict(w=2.0, ng=1, l=0.13),
    "pw_reset": dict(w=2.0, ng=1, l=0.13),
    "pw_drive": dict(w=4.0, ng=1, l=0.13),
    "pw_limit": dict(w=7.5, ng=2, l=1.0),
    "push_diode": dict(w=2.0, ng=1, l=0.13),
    "push_off": dict(w=1.0, ng=1, l=0.13),
    "pw_push": dict(w=4.0, ng=2, l=0.13),
    "pw_clamp": dict(w=160.0, ng=32, l=0.13),
    "delay_resistor": dict(w=0.5, l=19.0),
    "limit_filter": dict(w=0.5, l=19.0),
    "pull_back": dict(w=0.5, l=15.0),
    "delay_cap": dict(side=10.0),
    "well_cap": dict(side=40.0),
}

# layers
ACTIV, GATPOLY, CONT, NWELL, NBULAY, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (32, 0), (14, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
PIN_DATATYPE, TEXT_DATATYPE = 2, 25
M1, M2, M3, M4, M5, TM1 = range(6)

# wiring rules (um)
GRID = 0.005
FINGER_PITCH = 0.51
CONT_SIZE, CONT_SPACE = 0.16, 0.18
VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.22, 0.05
VIA_ARRAY_SPACE = 0.29           # more than three rows and columns
TOPVIA_SIZE, TOPVIA_SPACE, TOPVIA_ENCLOSURE = 0.42, 0.42, 0.42
GATE_BAR = (0.18, 0.48)          # poly bar beyond the active edge
GATE_METAL = (0.20, 0.46)        # Metal1 over its contacts
RAIL_LOW = (0.3, 2.3)            # source and drain rails, from the active's lower edge
RAIL_HIGH = (2.7, 4.7)

PCELL_SCRIPT = """
import json
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(pcell, "SG13_dev", json.loads(params))
if device is None:
    raise SystemExit("no PCell " + pcell)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out, options)
"""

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


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Block:
    """A top cell with the rectangle, via and label helpers the wiring needs"""

    def __init__(self, name, pcell_folder):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.pcell_folder = pcell_folder
        self.devices = {}

    # generate one PCell in KLayout and read it back
    def device(self, name, pcell, **params):
        out = self.pcell_folder / f"{name}.gds"
        script = self.pcell_folder / "pcell.py"
        script.write_text(PCELL_SCRIPT)
        params = {key: str(value) for key, value in params.items()}
        command = ["klayout", "-zz", "-r", str(script), "-rd", f"pcell={pcell}",
                   "-rd", f"name={name}", "-rd", f"out={out}", "-rd", f"params={json.dumps(params)}"]
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        print(f"  PCell {pcell} {name} {params}", flush=True)
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
        if result.returncode != 0 or not out.exists():
            sys.exit(f"PCell {pcell} failed:\n{result.stdout}\n{result.stderr}")
        cell = gdstk.read_gds(str(out)).cells[0]
        # Drop the PCell's own texts, because Magic would read names such as sub! as nets.
        cell.remove(*cell.labels)
        cell.name = name
        self.library.add(cell)
        self.devices[name] = cell
        return cell

    def place(self, name, x, y, rotation=0.0, x_reflection=False):
        self.cell.add(gdstk.Reference(self.devices[name], (snap(x), snap(y)),
                                      rotation=rotation, x_reflection=x_reflection))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METALS[level], x0, y0, x1, y1)

    # fill a rectangle with a centred array of cuts
    def cuts(self, layer, x0, y0, x1, y1, size, space):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        if columns > 3 and rows > 3 and space == VIA_SPACE:
            space = VIA_ARRAY_SPACE
            columns = max(1, int((x1 - x0 + space) // (size + space)))
            rows = max(1, int((y1 - y0 + space) // (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    # fill a rectangle that both metals cover with vias
    def vias(self, low, high, x0, y0, x1, y1):
        for level in range(low, high):
            if level == M5:
                inset = TOPVIA_ENCLOSURE
                self.cuts(VIAS[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset,
                          TOPVIA_SIZE, TOPVIA_SPACE)
            else:
                inset = VIA_ENCLOSURE
                self.cuts(VIAS[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset,
                          VIA_SIZE, VIA_SPACE)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        self.vias(low, high, x0, y0, x1, y1)

    # label a port with a pin shape, an inner net with a text
    def label(self, level, text, x0, y0, x1, y1, port=True):
        layer, _ = METALS[level]
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        if port:
            self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                          layer=layer, datatype=PIN_DATATYPE))
            self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=PIN_DATATYPE))
        else:
            self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=TEXT_DATATYPE))


class Row:
    """A row of MOS PCells with one finger width, its rails and its gate bars

    y is the lower edge of the active of the row's 5 um fingers. Rails are
    Metal2 with Metal3 on top.
    """

    def __init__(self, block, y, low_net, high_net, length=0.13):
        self.block, self.y = block, y
        self.rails = {low_net: RAIL_LOW, high_net: RAIL_HIGH}
        self.left, self.right = None, None
        self.pitch = round(FINGER_PITCH + length - 0.13, 3)
        self.gate_offset = round(0.34 + length / 2, 4)

    def rail_span(self, net):
        low, high = self.rails[net]
        return self.y + low, self.y + high

    # place one MOS PCell and tie its strips to the rails
    def mos(self, name, x, fingers, finger_w, source, drain, gate, gate_side,
            dummies=0, offset=0.0, strip_nets=None):
        block = self.block
        block.place(name, x, self.y + offset)
        bottom, top = self.y + offset, self.y + offset + finger_w
        strips = fingers + 2 * dummies + 1
        for index in range(strips):
            main = index - dummies
            net = drain if 0 <= main <= fingers and main % 2 == 1 else source
            if strip_nets:
                net = strip_nets[index]
            centre = x + 0.15 + index * self.pitch
            low, high = self.rail_span(net)

            # reach the rail, then drop a via column into it
            block.metal(M1, centre - 0.08, min(bottom, low), centre + 0.08, max(top, high))
            block.metal(M1, centre - 0.105, low, centre + 0.105, high)
            block.cuts(VIAS[M1], centre - 0.095, low + VIA_ENCLOSURE, centre + 0.095,
                       high - VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE)
            block.cuts(VIAS[M2], centre - 0.095, low + VIA_ENCLOSURE, centre + 0.095,
                       high - VIA_ENCLOSURE, VIA_SIZE, VIA_SPACE)

        # join the main gates
        first = x + self.gate_offset + dummies * self.pitch
        last = first + (fingers - 1) * self.pitch
        bar = self.gate_bar(first, last, bottom, top, gate_side)

        # tie each dummy gate to its own strips on the far side
        for index in ([0, fingers + dummies] if dummies else []):
            centre = x + self.gate_offset + index * self.pitch
            far = "bottom" if gate_side == "top" else "top"
            self.poly_contact(centre, centre, bottom, top, far)
            low, high = self.bar_span(bottom, top, far, GATE_METAL)
            reach = self.gate_offset - 0.07
            if far == "bottom":
                block.metal(M1, centre - reach, low, centre + reach, bottom + 0.05)
            else:
                block.metal(M1, centre - reach, top - 0.05, centre + reach, high)

        self.left = x if self.left is None else min(self.left, x)
        right = x + 0.3 + (strips - 1) * self.pitch
        self.right = right if self.right is None else max(self.right, right)
        return bar

    @staticmethod
    def bar_span(bottom, top, side, span):
        if side == "top":
            return top + span[0], top + span[1]
        return bottom - span[1], bottom - span[0]

    def poly_contact(self, first, last, bottom, top, side):
        block = self.block
        low, high = self.bar_span(bottom, top, side, GATE_BAR)
        block.rect(GATPOLY, first - 0.15, low, last + 0.15, high)
        for index in range(round((last - first) / self.pitch) + 1):
            centre = first + index * self.pitch
            middle = (low + high) / 2
            block.rect(CONT, centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)

    # draw a gate bar in poly, Metal1 and Metal2
    def gate_bar(self, first, last, bottom, top, side):
        block = self.block
        self.poly_contact(first, last, bottom, top, side)
        low, high = self.bar_span(bottom, top, side, GATE_METAL)
        block.metal(M1, first - 0.15, low, last + 0.15, high)
        for index in range(round((last - first) / self.pitch) + 1):
            centre = first + index * self.pitch
            middle = (low + high) / 2
            block.rect(VIAS[M1], centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        block.metal(M2, first - 0.15, low - 0.015, last + 0.15, high + 0.015)
        return first - 0.15, low - 0.015, last + 0.15, high + 0.015

    # draw the Metal2 and Metal3 rails
    def draw_rails(self, nets=None):
        for net, (low, high) in self.rails.items():
            if nets is None or net in nets:
                self.block.metal(M2, self.left, self.y + low, self.right, self.y + high)
                self.block.metal(M3, self.left, self.y + low, self.right, self.y + high)


def finger_width(device):
    return round(device["w"] / device["ng"], 3)


def write_block(block, out, started):
    """Write a drawn block's GDS and print its size."""
    block.library.write_gds(str(out))
    (left, bottom), (right, top) = block.cell.bounding_box()
    print(f"wrote {out}: {right - left:.1f} x {top - bottom:.1f} um, "
          f"{(right - left) * (top - bottom):.0f} um2, {time.time() - started:.0f} s", flush=True)
    return out


def upper_header_row(block, row_low, low_y, high_y, fingers, inner_net):
    """Place the upper row of a header that shares its lower row's gate bar, and strap its fingers."""
    row_high = Row(block, high_y, inner_net, "VDD")
    block.place("header", 0.0, high_y)
    row_high.left, row_high.right = row_low.left, row_low.right
    for index in range(fingers + 1):
        net = inner_net if index % 2 else "VDD"
        centre = 0.15 + index * FINGER_PITCH
        low, high = row_high.rail_span(net)
        block.metal(M1, centre - 0.105, low, centre + 0.105, high)
        for level in (M1, M2):
            block.cuts(VIAS[level], centre - 0.095, low + VIA_ENCLOSURE, centre + 0.095, high - VIA_ENCLOSURE,
                       VIA_SIZE, VIA_SPACE)
    row_high.draw_rails()
    block.rect(PSD, -0.18, low_y + 5.0, row_low.right + 0.18, high_y)
    return row_high


def isolated_well(block, row_right, row_y, well_bottom, well_top, cut_inset):
    """Draw an isolbox around a row of NMOS fingers, with its p-well tie and a contacted top ring."""
    inner_left, inner_right = -0.8, row_right + 0.8
    block.device("isolbox", "isolbox", l=f"{inner_right - inner_left + 2.1:.2f}u",
                 w=f"{well_top - well_bottom + 2.1:.2f}u", cont_ring="t")
    block.place("isolbox", inner_left, well_bottom)
    pwell_tap_y = row_y - 2.0
    block.device("pwell_tap", "ptap1", w=f"{row_right:.2f}u", l="1u")
    block.place("pwell_tap", 0.0, pwell_tap_y)

    # contact the top side of the ring, which the PCell leaves bare (LU.d)
    ring_low, ring_high = well_top + 0.24, well_top + 0.81
    block.metal(M1, inner_left - 0.68, ring_low + 0.155, inner_right + 0.68, ring_high - 0.155)
    block.cuts(CONT, inner_left + cut_inset, ring_low + 0.205, inner_right - cut_inset, ring_high - 0.205,
               CONT_SIZE, 0.84)
    return inner_left, inner_right, pwell_tap_y


def build_input(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_input"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_input", pcells)
    length = f"{INPUT['length']}u"

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    header, footer = INPUT["header"], INPUT["footer"]
    inverter_p, inverter_n = INPUT["inverter_pmos"], INPUT["inverter_nmos"]
    load_p, load_n = INPUT["load_pmos"], INPUT["load_nmos"]
    header_fingers = header["ng"] // header["rows"]
    header_w = finger_width(header)
    block.device("header", "pmos", w=f"{header_w * header_fingers:.3f}u", l=length, ng=header_fingers)
    block.device("footer", "nmos", w=f"{footer['w']}u", l=length, ng=footer["ng"])
    inverter_p_fingers = inverter_p["ng"] + 2 * inverter_p["dummies"]
    inverter_n_fingers = inverter_n["ng"] + 2 * inverter_n["dummies"]
    block.device("inverter_pmos", "pmos", w=f"{finger_width(inverter_p) * inverter_p_fingers:.3f}u",
                 l=length, ng=inverter_p_fingers)
    block.device("inverter_nmos", "nmos", w=f"{finger_width(inverter_n) * inverter_n_fingers:.3f}u",
                 l=length, ng=inverter_n_fingers)
    block.device("load_pmos", "pmos", w=f"{load_p['w']}u", l=length, ng=load_p["ng"])
    block.device("load_nmos", "nmos", w=f"{load_n['w']}u", l=length, ng=load_n["ng"])
    feedback = INPUT["feedback"]
    block.device("feedback", "rppd", w=f"{feedback['w']}u", l=f"{feedback['l']}u", b="0")
    dcblock = INPUT["dcblock"]
    block.device("dcblock", "cmim", w=f"{dcblock['side']}u", l=f"{dcblock['side']}u")

    # stack the rows from the footer up
    print("placing and wiring", flush=True)
    footer_y = 0.0
    well_bottom = footer_y + 5.0 + 1.7         # inner edge of the isolbox
    nmos_y = well_bottom + 2.6
    well_top = nmos_y + 5.0 + 0.8
    pmos_y = well_top + 1.65
    header_low_y = pmos_y + 7.45
    header_high_y = header_low_y + 5.66

    # place the footer
    row_footer = Row(block, footer_y, "VSS", "VSS_SWITCHED")
    eni_bar = row_footer.mos("footer", 0.0, footer["ng"], finger_width(footer), "VSS", "VSS_SWITCHED",
                             "ENI", "bottom")
    row_footer.draw_rails()

    # place the inverter and load NMOS
    row_n = Row(block, nmos_y, "VSS_SWITCHED", "VX")
    gate_n = row_n.mos("inverter_nmos", 0.0, inverter_n["ng"], finger_width(inverter_n),
                       "VSS_SWITCHED", "VX", "GATE", "top", dummies=inverter_n["dummies"])
    load_n_x = row_n.right + 1.0
    load_n_w = finger_width(load_n)
    load_n_bar = row_n.mos("load_nmos", load_n_x, load_n["ng"], load_n_w, "VSS_SWITCHED", "VX", "VX",
                           "top", offset=5.0 - load_n_w)
    row_n.draw_rails()
    block.metal(M2, load_n_bar[0], nmos_y + RAIL_HIGH[0], load_n_bar[2], load_n_bar[3])

    # place the inverter and load PMOS
    row_p = Row(block, pmos_y, "VX", "VDD_SWITCHED")
    gate_p = row_p.mos("inverter_pmos", 0.0, inverter_p["ng"], finger_width(inverter_p),
                       "VDD_SWITCHED", "VX", "GATE", "bottom", dummies=inverter_p["dummies"])
    load_p_x = row_p.right + 1.0
    load_p_bar = row_p.mos("load_pmos", load_p_x, load_p["ng"], finger_width(load_p), "VDD_SWITCHED",
                           "VX", "VX", "bottom")
    row_p.draw_rails()
    block.metal(M2, load_p_bar[0], load_p_bar[1], load_p_bar[2], pmos_y + RAIL_LOW[1])

    # place the header in two rows that share the ENB poly bar
    row_low = Row(block, header_low_y, "VDD_SWITCHED", "VDD")
    enb_bar = row_low.mos("header", 0.0, header_fingers, header_w, "VDD", "VDD_SWITCHED", "ENB", "top")
    row_low.draw_rails()
    row_high = upper_header_row(block, row_low, header_low_y, header_high_y, header_fingers, "VDD_SWITCHED")

    # tie the header n-well along the top
    tap_y = header_high_y + 5.9
    block.device("header_tap", "ntap1", w=f"{row_low.right:.2f}u", l="1u")
    block.place("header_tap", 0.0, tap_y)
    block.metal(M2, row_low.left, header_high_y + RAIL_HIGH[0], row_low.right, tap_y + 0.89)
    block.metal(M3, row_low.left, header_high_y + RAIL_HIGH[0], row_low.right, tap_y + 0.89)
    block.vias(M1, M2, 0.1, tap_y + 0.11, row_low.right - 0.1, tap_y + 0.89)
    block.vias(M2, M3, 0.1, tap_y + 0.11, row_low.right - 0.1, tap_y + 0.89)
    block.rect(NWELL, -0.31 - 0.5, header_low_y - 0.31, row_low.right + 0.81, tap_y + 1.24)

    # merge the switched supplies into Metal2 and Metal3 plates
    for level in (M2, M3):
        block.metal(level, 0.0, pmos_y + RAIL_HIGH[0], row_low.right, header_low_y + RAIL_LOW[1])
        block.metal(level, 0.0, footer_y + RAIL_HIGH[0], row_footer.right, nmos_y + RAIL_LOW[1])

    # draw the isolbox and the n-well on VNW
    inner_left, inner_right, pwell_tap_y = isolated_well(block, row_n.right, nmos_y, well_bottom, well_top, -0.5)
    well_right = max(row_p.right + 0.81, inner_right + 1.05)
    block.rect(NWELL, inner_left - 1.05, well_top, well_right, pmos_y + 5.31)

    # The kit grows nBuLay under any n-well wider than 3 um, which would leave
    # a notch under 1.5 um (NBL.b) above the isolbox, so close that gap.
    block.rect(NBULAY, inner_left - 0.05, well_top + 0.6, inner_right + 0.65, well_top + 1.05)

    # tie the substrate below the footer
    tap_y = footer_y - 2.0
    block.device("substrate_tap", "ptap1", w=f"{row_footer.right:.2f}u", l="1u")
    block.place("substrate_tap", 0.0, tap_y)
    block.stack(M1, M3, 0.1, tap_y + 0.11, row_footer.right - 0.1, tap_y + 0.89)
    block.metal(M3, 0.0, tap_y + 0.11, row_footer.right, footer_y + RAIL_LOW[1])

    # join the PMOS and NMOS gate bars
    channel = (gate_n[1], gate_p[3])
    block.metal(M2, -7.5, channel[0], gate_n[2], channel[1])

    # strap VX and the header rails on Metal4
    strap, space = 1.5, 0.8
    x = 0.3
    while x + strap <= row_n.right - 1.0:
        low, high = row_p.rail_span("VX")
        low_n, high_n = row_n.rail_span("VX")
        block.metal(M4, x, low_n, x + strap, high)
        block.vias(M3, M4, x, low, x + strap, high)
        block.vias(M3, M4, x, low_n, x + strap, high_n)
        x += strap + space
    x, turn = 0.3, 0
    while x + strap <= row_low.right - 0.3:
        net = ("VDD", "VDD_SWITCHED")[turn % 2]
        low, high = row_low.rail_span(net)
        low_h, high_h = row_high.rail_span(net)
        block.metal(M4, x, low, x + strap, high_h)
        block.vias(M3, M4, x, low, x + strap, high)
        block.vias(M3, M4, x, low_h, x + strap, high_h)
        x += strap + space
        turn += 1

    # place the feedback resistor between VX and GATE
    resistor_x = inner_left - 1.05 - 1.6 - 2.2
    resistor_y = (channel[0] + channel[1]) / 2 + 0.28
    block.place("feedback", resistor_x, resistor_y)
    for head in (-0.43, 2.93):
        block.vias(M1, M2, resistor_x + 0.02, resistor_y + head, resistor_x + 1.98, resistor_y + head + 0.3)
    vx_low, vx_high = row_p.rail_span("VX")
    block.metal(M2, resistor_x, vx_low, 0.0, vx_high)
    block.metal(M2, resistor_x, resistor_y + 2.8, resistor_x + 2.0, vx_high)

    # bring the enables out to the left
    block.metal(M2, -3.0, enb_bar[1], enb_bar[2], enb_bar[3])
    block.metal(M2, -3.0, eni_bar[1], eni_bar[2], eni_bar[3])

    # place the DC block units
    unit = dcblock["side"]
    cap_pitch = unit + 1.2
    columns = dcblock["columns"]
    rows = dcblock["count"] // columns
    array_right = resistor_x - 3.5 - 0.6
    array_left = array_right - columns * cap_pitch
    array_bottom = (channel[0] + channel[1]) / 2 - rows * cap_pitch / 2
    for row in range(rows):
        for column in range(columns):
            block.place("dcblock", array_left + 0.6 + column * cap_pitch, array_bottom + 0.6 + row * cap_pitch)
    block.metal(M5, array_left, array_bottom, array_right, array_bottom + rows * cap_pitch)

    # join the top plates with TopMetal1 bridges
    for row in range(rows):
        for column in range(columns - 1):
            x0 = array_left + 0.6 + column * cap_pitch + unit - 0.5
            y0 = array_bottom + 0.6 + row * cap_pitch + unit / 2 - 3.0
            block.metal(TM1, x0, y0, x0 + 2.2, y0 + 6.0)
    for column in range(columns):
        x0 = array_left + 0.6 + column * cap_pitch + unit / 2 - 3.0
        y0 = array_bottom + 0.6 + unit - 0.5
        block.metal(TM1, x0, y0, x0 + 6.0, y0 + 2.2)

    # take GATE down from the top plates
    stack_x = array_right + 0.9
    block.metal(TM1, array_right - 14.0, channel[0] - 1.0, stack_x + 2.5, channel[1] + 1.0)
    block.stack(M2, TM1, stack_x, channel[0] - 1.0, stack_x + 2.5, channel[1] + 1.0)
    block.metal(M2, stack_x, channel[0], resistor_x + 2.0, channel[1])

    # label the ports and inner nets
    print("labelling", flush=True)
    block.label(M5, "RFI", array_left, array_bottom, array_left + 4.0, array_bottom + 4.0)
    block.label(M3, "VX", 0.0, vx_low, 2.0, vx_high)
    block.label(M2, "ENI", -3.0, eni_bar[1], -2.0, eni_bar[3])
    block.label(M2, "ENB", -3.0, enb_bar[1], -2.0, enb_bar[3])
    ring_y = well_bottom - 1.05
    block.label(M1, "VNW", inner_left + 2.0, ring_y + 0.37, inner_left + 4.0, ring_y + 0.65)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)
    top_low, top_high = header_high_y + RAIL_HIGH[0], header_high_y + RAIL_HIGH[1]
    block.label(M3, "VDD", 0.0, top_low, 2.0, top_high)
    vss_low, vss_high = row_footer.rail_span("VSS")
    block.label(M3, "VSS", 0.0, vss_low, 2.0, vss_high)
    block.label(M2, "GATE", stack_x, channel[0], stack_x + 1.0, channel[1], port=False)

    return write_block(block, out_folder / "lna_input.gds", started)


def build_gain(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_gain"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_gain", pcells)
    common, cascode, footer = GAIN["common"], GAIN["cascode"], GAIN["footer"]
    degen, load = GAIN["degen"], GAIN["load"]

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    for name in ("footer", "common", "cascode"):
        device = GAIN[name]
        block.device(name, "nmos", w=f"{device['w']}u", l=f"{device['l']}u", ng=device["ng"])
    part_w = degen["w"] / degen["parts"]
    block.device("degen", "rppd", w=f"{part_w}u", l=f"{degen['l']}u", b="0")
    block.device("load", "rppd", w=f"{load['w']}u", l=f"{load['l']}u", b="0")

    # stack the rows from the footer up
    print("placing and wiring", flush=True)
    left = -4.5                                 # outer edge of the VSS strap
    footer_y = 0.0
    degen_y = [footer_y + 6.2 + index * 2.1 for index in range(degen["parts"])]
    well_bottom = degen_y[-1] + 1.11 + 1.1 + 1.05   # inner edge of the isolbox
    common_y = well_bottom + 2.6
    well_top = common_y + 5.0 + 0.8
    cascode_y = well_top + 1.05 + 1.0
    load_y = cascode_y + 6.6

    # place the footer, the common-source device and the cascode
    row_footer = Row(block, footer_y, "VSS", "FOOT", footer["l"])
    eni_bar = row_footer.mos("footer", 0.0, footer["ng"], finger_width(footer), "VSS", "FOOT",
                             "ENI", "bottom")
    row_footer.draw_rails()
    row_common = Row(block, common_y, "SOURCE", "MID", common["l"])
    vg_bar = row_common.mos("common", 0.0, common["ng"], finger_width(common), "SOURCE", "MID",
                            "VG", "bottom")
    row_common.draw_rails()
    row_cascode = Row(block, cascode_y, "MID", "GOUT", cascode["l"])
    vcas_bar = row_cascode.mos("cascode", 0.0, cascode["ng"], finger_width(cascode), "MID", "GOUT",
                               "VCAS", "top")
    row_cascode.draw_rails()

    # bring the gates out to the left
    for bar in (eni_bar, vg_bar, vcas_bar):
        block.metal(M2, -3.0, bar[1], bar[2], bar[3])

    # join the MID rails with Metal2 and Metal3 plates
    for level in (M2, M3):
        block.metal(level, 0.0, common_y + RAIL_HIGH[0], row_common.right, cascode_y + RAIL_LOW[1])

    # place the degeneration in parallel parts, FOOT below and SOURCE above
    length = degen["l"]
    for y in degen_y:
        block.place("degen", 0.0, y)
        block.metal(M2, 0.02, y - 0.43, part_w - 0.02, y - 0.13)
        block.vias(M1, M2, 0.02, y - 0.43, part_w - 0.02, y - 0.13)
        block.stack(M1, M3, 0.02, y + length + 0.13, part_w - 0.02, y + length + 0.43)

    # join the FOOT heads to the footer on Metal2
    block.metal(M2, 0.0, footer_y + RAIL_HIGH[0], row_footer.right, degen_y[0] - 0.13)
    strap_x = part_w + 0.4
    block.metal(M2, strap_x, degen_y[0] - 0.43, strap_x + 1.0, degen_y[-1] - 0.13)
    for y in degen_y[1:]:
        block.metal(M2, 0.02, y - 0.43, strap_x + 1.0, y - 0.13)

    # Join the SOURCE heads to the common-source rail on Metal3 in two columns,
    # because one plate would pass 10 um each way and need 0.6 um to MID (M3.f).
    block.metal(M3, 0.0, degen_y[0] + length + 0.13, part_w, degen_y[-1] + length + 0.43)
    middle = row_common.right / 2
    for x0, x1 in ((0.0, middle - 0.5), (middle + 0.5, row_common.right)):
        block.metal(M3, x0, degen_y[-1] + length + 0.13, x1, common_y + RAIL_LOW[1])

    # draw the isolbox around the common-source device, with its p-well tie
    inner_left, inner_right, pwell_tap_y = isolated_well(block, row_common.right, common_y, well_bottom, well_top, 0.1)

    # place the load above the cascode, GOUT below and PEAK above
    load_x = inner_right - 1.0
    load_w, load_l = load["w"], load["l"]
    block.place("load", load_x, load_y)
    block.stack(M1, M3, load_x + 0.02, load_y - 0.43, load_x + load_w - 0.02, load_y - 0.13)
    block.metal(M3, load_x, cascode_y + RAIL_HIGH[0], load_x + load_w, load_y - 0.13)
    peak_low = load_y + load_l + 0.13
    peak_high = peak_low + 1.5
    block.stack(M1, M4, load_x + 0.02, peak_low, load_x + load_w - 0.02, peak_high)

    # tie the isolbox ring to VNW, as in lna_input
    ring_x = inner_right + 0.3
    block.stack(M1, M4, ring_x, common_y + 0.5, ring_x + 0.45, common_y + 4.5)

    # tie the substrate below the footer and above the cascode
    tap_y = footer_y - 2.0
    block.device("substrate_tap", "ptap1", w=f"{row_footer.right - left:.2f}u", l="1u")
    block.place("substrate_tap", left, tap_y)
    block.stack(M1, M3, left + 0.1, tap_y + 0.11, row_footer.right - 0.1, tap_y + 0.89)
    block.metal(M3, 0.0, tap_y + 0.11, row_footer.right, footer_y + RAIL_LOW[1])
    top_tap_y = cascode_y + 6.0
    block.device("top_tap", "ptap1", w=f"{load_x - 1.5 - left:.2f}u", l="1u")
    block.place("top_tap", left, top_tap_y)

    # join both ties with a Metal4 strap on the left
    block.metal(M4, left, tap_y + 0.11, left + 1.0, top_tap_y + 0.89)
    block.vias(M3, M4, left + 0.1, tap_y + 0.11, left + 0.9, tap_y + 0.89)
    block.stack(M1, M4, left + 0.1, top_tap_y + 0.11, left + 0.9, top_tap_y + 0.89)

    # label the ports and inner nets
    print("labelling", flush=True)
    block.label(M2, "VG", -3.0, vg_bar[1], -2.0, vg_bar[3])
    block.label(M2, "VCAS", -3.0, vcas_bar[1], -2.0, vcas_bar[3])
    block.label(M2, "ENI", -3.0, eni_bar[1], -2.0, eni_bar[3])
    gout_low, gout_high = row_cascode.rail_span("GOUT")
    block.label(M3, "GOUT", 0.0, gout_low, 2.0, gout_high)
    block.label(M3, "PEAK", load_x + 1.0, peak_low + 0.4, load_x + 3.0, peak_high - 0.4)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)
    block.label(M4, "VNW", ring_x, common_y + 0.5, ring_x + 0.45, common_y + 4.5)
    vss_low, vss_high = row_footer.rail_span("VSS")
    block.label(M3, "VSS", 0.0, vss_low, 2.0, vss_high)
    mid_low, mid_high = row_common.rail_span("MID")
    block.label(M3, "MID", 0.0, mid_low, 2.0, mid_high, port=False)
    source_low, source_high = row_common.rail_span("SOURCE")
    block.label(M3, "SOURCE", 0.0, source_low, 2.0, source_high, port=False)

    return write_block(block, out_folder / "lna_gain.gds", started)


def build_buffer(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_buffer"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_buffer", pcells)
    stopper, header, bypass = BUFFER["stopper"], BUFFER["header"], BUFFER["bypass"]
    follower, sink, pulldown = BUFFER["follower"], BUFFER["sink"], BUFFER["pulldown"]
    length = f"{BUFFER['length']}u"

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    block.device("follower", "nmos", w=f"{follower['w']}u", l=length, ng=follower["ng"])
    block.device("header", "pmos", w=f"{header['w']}u", l=length, ng=header["ng"])
    sink_fingers = sink["ng"] + 2 * sink["dummies"]
    block.device("sink", "nmos", w=f"{finger_width(sink) * sink_fingers:.3f}u", l=f"{sink['l']}u",
                 ng=sink_fingers)
    block.device("pulldown", "nmos", w=f"{pulldown['w']}u", l=length, ng=pulldown["ng"])
    block.device("stopper", "rppd", w=f"{stopper['w']}u", l=f"{stopper['l']}u", b="0")
    block.device("bypass", "cmim", w=f"{bypass['side']}u", l=f"{bypass['side']}u")

    # stack the rows from the sink up
    print("placing and wiring", flush=True)
    sink_y = 0.0
    follower_y = sink_y + 5.4
    header_low_y = follower_y + 5.6
    header_high_y = header_low_y + 5.66        # shares the ENB poly bar with the row below
    header_w = finger_width(header)

    # place the sink with a dummy at each end, and the pull-down beside it
    row_sink = Row(block, sink_y, "VSS", "RFOUT", sink["l"])
    nbias_bar = row_sink.mos("sink", 0.0, sink["ng"], finger_width(sink), "VSS", "RFOUT", "NBIAS",
                             "bottom", dummies=sink["dummies"])
    row_pulldown = Row(block, sink_y, "VSS", "RFOUT")
    pulldown_w = finger_width(pulldown)
    pulldown_bar = row_pulldown.mos("pulldown", row_sink.right + 1.0, pulldown["ng"], pulldown_w, "VSS",
                                    "RFOUT", "ENB", "top", offset=5.0 - pulldown_w)
    row_sink.right = row_pulldown.right
    row_sink.draw_rails()

    # place the follower, its source rail facing the sink's drains
    follower_w = finger_width(follower)
    row_follower = Row(block, follower_y, "RFOUT", "drain")
    gate_bar = row_follower.mos("follower", 0.0, follower["ng"], follower_w, "RFOUT", "drain", "gate",
                                "top", offset=5.0 - follower_w)
    row_follower.draw_rails()

    # join the RFOUT rails with short Metal2 and Metal3 plates
    for level in (M2, M3):
        block.metal(level, 0.0, sink_y + RAIL_HIGH[0], row_follower.right, follower_y + RAIL_LOW[1])

    # place the header in two rows that share the ENB poly bar
    row_low = Row(block, header_low_y, "drain", "stack")
    enb_bar = row_low.mos("header", 0.0, header["ng"], header_w, "drain", "stack", "ENB", "top",
                          offset=5.0 - header_w)
    row_low.draw_rails()
    row_high = upper_header_row(block, row_low, header_low_y, header_high_y, header["ng"], "stack")

    # Join drain and stack on Metal3 only, because the gate bars below them are Metal2.
    block.metal(M3, 0.0, follower_y + RAIL_HIGH[0], row_low.right, header_low_y + RAIL_LOW[1])
    block.metal(M3, 0.0, header_low_y + RAIL_HIGH[0], row_low.right, header_high_y + RAIL_LOW[1])

    # tie the header n-well along the top
    tap_y = header_high_y + 5.0
    block.device("header_tap", "ntap1", w=f"{row_low.right:.2f}u", l="1u")
    block.place("header_tap", 0.0, tap_y)
    for level in (M2, M3):
        block.metal(level, row_low.left, header_high_y + RAIL_HIGH[0], row_low.right, tap_y + 0.89)
    block.vias(M1, M2, 0.1, tap_y + 0.11, row_low.right - 0.1, tap_y + 0.89)
    block.vias(M2, M3, 0.1, tap_y + 0.11, row_low.right - 0.1, tap_y + 0.89)
    well_top = tap_y + 1.24
    block.rect(NWELL, -0.81, header_low_y + 5.0 - header_w - 0.31, row_low.right + 0.81, well_top)

    # tie the substrate below the sink, with a riser to the bypass at the right
    tap_y = sink_y - 2.0
    riser_x = row_sink.right + 1.5
    block.device("substrate_tap", "ptap1", w=f"{riser_x + 2.5:.2f}u", l="1u")
    block.place("substrate_tap", 0.0, tap_y)
    block.stack(M1, M3, 0.1, tap_y + 0.11, riser_x + 2.4, tap_y + 0.89)
    block.metal(M3, 0.0, tap_y + 0.11, row_sink.right, sink_y + RAIL_LOW[1])
    block.stack(M3, M5, riser_x, tap_y + 0.11, riser_x + 2.4, sink_y + RAIL_HIGH[1])

    # bring NBIAS, gate and ENB out to the left
    block.metal(M2, -3.0, nbias_bar[1], nbias_bar[2], nbias_bar[3])
    block.metal(M2, -3.0, enb_bar[1], enb_bar[2], enb_bar[3])

    # run ENB from the header bar down to the pull-down gate
    block.metal(M2, enb_bar[0], enb_bar[1], pulldown_bar[2], enb_bar[3])
    block.metal(M2, pulldown_bar[0], pulldown_bar[1], pulldown_bar[2], enb_bar[3])

    # place the gate stopper left of the follower, gate above and GOUT below
    stopper_w, stopper_l = stopper["w"], stopper["l"]
    gate_middle = (gate_bar[1] + gate_bar[3]) / 2
    stopper_x = -3.0 - stopper_w
    stopper_y = gate_middle - stopper_l - 0.28
    block.place("stopper", stopper_x, stopper_y)
    gate_head = (stopper_y + stopper_l + 0.13, stopper_y + stopper_l + 0.43)
    gout_head = (stopper_y - 0.43, stopper_y - 0.13)
    block.vias(M1, M2, stopper_x + 0.02, gate_head[0], stopper_x + stopper_w - 0.02, gate_head[1])
    block.vias(M1, M2, stopper_x + 0.02, gout_head[0], stopper_x + stopper_w - 0.02, gout_head[1])
    block.metal(M2, stopper_x + 0.02, gate_head[0], gate_bar[0], gate_head[1])
    block.metal(M2, stopper_x - 2.0, gout_head[0], stopper_x + stopper_w - 0.02, gout_head[1])

    # place the bypass units above the rows on a joined Metal5 plate
    unit = bypass["side"]
    cap_pitch = unit + 1.2
    columns = bypass["columns"]
    rows = bypass["count"] // columns
    array_left = stopper_x - 2.0
    array_bottom = well_top + 3.5
    array_right = array_left + columns * cap_pitch
    for row in range(rows):
        for column in range(columns):
            block.place("bypass", array_left + 0.6 + column * cap_pitch, array_bottom + 0.6 + row * cap_pitch)
    block.metal(M5, array_left, array_bottom, array_right, array_bottom + rows * cap_pitch)
    block.metal(M5, riser_x, tap_y + 0.11, riser_x + 2.4, array_bottom)

    # join the top plates with TopMetal1 bridges
    for row in range(rows):
        for column in range(columns - 1):
            x0 = array_left + 0.6 + column * cap_pitch + unit - 0.5
            y0 = array_bottom + 0.6 + row * cap_pitch + unit / 2 - 3.0
            block.metal(TM1, x0, y0, x0 + 2.2, y0 + 6.0)
    for row in range(rows - 1):
        for column in range(columns):
            x0 = array_left + 0.6 + column * cap_pitch + unit / 2 - 3.0
            y0 = array_bottom + 0.6 + row * cap_pitch + unit - 0.5
            block.metal(TM1, x0, y0, x0 + 6.0, y0 + 2.2)

    # Take drain up to the top plates on Metal4 beside the header, where Metal3
    # would be a wide plate 0.4 um from the RFOUT rail (M3.f).
    drain_x0, drain_x1 = row_low.right + 1.5, row_follower.right - 0.5
    drain_low, drain_high = row_follower.rail_span("drain")
    stack_y = array_bottom - 4.0
    block.metal(M4, drain_x0, drain_low, drain_x1, stack_y + 3.0)
    block.vias(M3, M4, drain_x0, drain_low, drain_x1, drain_high)
    stack_x1 = min(drain_x1, array_left + 0.6 + unit - 1.0)
    block.stack(M4, TM1, drain_x0, stack_y, stack_x1, stack_y + 3.0)
    block.metal(TM1, drain_x0, stack_y, stack_x1, array_bottom + 4.0)

    # label the ports and inner nets
    print("labelling", flush=True)
    block.label(M2, "GOUT", stopper_x - 2.0, gout_head[0], stopper_x - 1.0, gout_head[1])
    block.label(M3, "RFOUT", 0.0, sink_y + RAIL_HIGH[0], 2.0, follower_y + RAIL_LOW[1])
    block.label(M2, "NBIAS", -3.0, nbias_bar[1], -2.0, nbias_bar[3])
    block.label(M2, "ENB", -3.0, enb_bar[1], -2.0, enb_bar[3])
    vdd_low, vdd_high = row_high.rail_span("VDD")
    block.label(M3, "VDD", 0.0, vdd_low, 2.0, vdd_high)
    vss_low, vss_high = row_sink.rail_span("VSS")
    block.label(M3, "VSS", 0.0, vss_low, 2.0, vss_high)
    block.label(M2, "gate", stopper_x + 1.0, gate_head[0], stopper_x + 2.0, gate_head[1], port=False)
    block.label(M3, "drain", 0.0, drain_low, 2.0, drain_high, port=False)
    stack_low, stack_high = row_low.rail_span("stack")
    block.label(M3, "stack", 0.0, stack_low, 2.0, stack_high, port=False)

    return write_block(block, out_folder / "lna_buffer.gds", started)


# rows of lna_bias, left to right: size, low rail, high rail, source, drain, gate
BIAS_NMOS = [
    ("nand_nmos", "KICKN", "NANDN", "NANDN", "KICKN", "ENI"),
    ("nand_nmos", "VSS", "NANDN", "VSS", "NANDN", "SENSEN"),
    ("nbias_sense_nmos", "VSS", "SENSEN", "VSS", "SENSEN", "NBIAS"),
    ("diode", "VSS", "NBIAS", "VSS", "NBIAS", "NBIAS"),
    ("power_down", "VSS", "NBIAS", "VSS", "NBIAS", "ENB"),
    ("enable_nmos", "VSS", "ENB", "VSS", "ENB", "EN"),
    ("enable_nmos", "VSS", "ENI", "VSS", "ENI", "ENB"),
    ("power_down", "VSS", "VCAS", "VSS", "VCAS", "ENB"),
    ("cascode_reference", "VSS", "CASP", "VSS", "CASP", "NBIAS"),
    ("vcas_sense_nmos", "VSS", "SENSEC", "VSS", "SENSEC", "VCAS"),
    ("nand_nmos", "VSS", "NANDC", "VSS", "NANDC", "SENSEC"),
    ("nand_nmos", "KICKC", "NANDC", "NANDC", "KICKC", "ENI"),
    ("cascode_diode", "VSS", "CASD", "VSS", "CASD", "CASD"),
]
BIAS_PMOS = [
    ("kick", "KICKNS", "NBIAS", "KICKNS", "NBIAS", "KICKN"),
    ("kick_enable", "KICKNS", "VDD", "VDD", "KICKNS", "ENB"),
    ("nand_pmos", "KICKN", "VDD", "VDD", "KICKN", "ENI"),
    ("nand_pmos", "KICKN", "VDD", "VDD", "KICKN", "SENSEN"),
    ("nbias_sense_pmos", "SENSEN", "VDD", "VDD", "SENSEN", "NBIAS"),
    ("enable_pmos", "ENB", "VDD", "VDD", "ENB", "EN"),
    ("enable_pmos", "ENI", "VDD", "VDD", "ENI", "ENB"),
    ("mirror_off", "CASP", "VDD", "VDD", "CASP", "ENI"),
    ("mirror_diode", "CASP", "VDD", "VDD", "CASP", "CASP"),
    ("mirror", "VCAS", "VDD", "VDD", "VCAS", "CASP"),
    ("vcas_sense_pmos", "SENSEC", "VDD", "VDD", "SENSEC", "VCAS"),
    ("nand_pmos", "KICKC", "VDD", "VDD", "KICKC", "SENSEC"),
    ("nand_pmos", "KICKC", "VDD", "VDD", "KICKC", "ENI"),
    ("kick_enable", "KICKCS", "VDD", "VDD", "KICKCS", "ENB"),
    ("kick", "KICKCS", "VCAS", "KICKCS", "VCAS", "KICKC"),
]

# channel tracks of lna_bias, counted from the NMOS row up
# Nets that share a track must have spans that do not overlap.
BIAS_TRACKS = {"NBIAS": 0, "SENSEN": 1, "SENSEC": 1, "KICKN": 2, "KICKC": 2, "ENB": 3, "EN": 4,
               "ENI": 5, "VCAS": 6, "CASP": 7}
TRACK_PITCH, TRACK_WIDTH = 0.7, 0.3


def touching(shapes, space=0.25):
    """Pairs of shapes on one layer of different nets that lie closer than space"""
    found = []
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first[0] != second[0] or first[5] == second[5]:
                continue
            if (first[1] < second[3] + space and second[1] < first[3] + space
                    and first[2] < second[4] + space and second[2] < first[4] + space):
                found.append((first, second))
    return found


def refuse_shorts(shapes, cell, what):
    """Stop the build if shapes of different nets touch."""
    shorts = touching(shapes)
    for first, second in shorts:
        print(f"  {first[5]} and {second[5]} touch on {METALS[first[0]]} near x {first[1]:.2f} um")
    if shorts:
        sys.exit(f"{cell}: {len(shorts)} {what} of different nets touch")


def build_bias(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_bias"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_bias", pcells)

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    for rows, kind in ((BIAS_NMOS, "nmos"), (BIAS_PMOS, "pmos")):
        for size in dict.fromkeys(entry[0] for entry in rows):
            device = BIAS[size]
            fingers = device["ng"] + 2 * device.get("dummies", 0)
            block.device(size, kind, w=f"{finger_width(device) * fingers:.3f}u", l=f"{device['l']}u",
                         ng=fingers)
    for size in ("pin_route", "cascode_resistor"):
        block.device(size, "rppd", w=f"{BIAS[size]['w']}u", l=f"{BIAS[size]['l']}u", b="0")
    for size in ("nbias_cap", "vcas_cap", "decap"):
        side = BIAS[size]["side"]
        block.device(size, "cmim", w=f"{side}u", l=f"{side}u")

    # place both rows with a channel of tracks between their gate bars
    print("placing and wiring", flush=True)
    nmos_y, pmos_y = 0.0, 14.0
    channel_y = nmos_y + 5.0 + 0.475 + 0.45
    shapes = []

    def track(net):
        low = channel_y + BIAS_TRACKS[net] * TRACK_PITCH
        return low, low + TRACK_WIDTH

    def draw_row(entries, y, gate_side, x):
        placed = []
        for size, low, high, source, drain, gate in entries:
            device = BIAS[size]
            finger, dummies = finger_width(device), device.get("dummies", 0)
            offset = 5.0 - finger if gate_side == "top" else 0.0

            # Tie the left dummy to the diode's source and the right one to its drain,
            # so that both are shorted and LVS drops them.
            strip_nets = [source] * (dummies + 1) + [drain] * (dummies + 1) if dummies else None
            row = Row(block, y, low, high, device["l"])
            bar = row.mos(size, x, device["ng"], finger, source, drain, gate, gate_side,
                          dummies=dummies, offset=offset, strip_nets=strip_nets)
            row.draw_rails()
            placed.append(dict(row=row, bar=bar, low=low, high=high, gate=gate))
            x = row.right + 1.0
        return placed

    # Start the PMOS row further left, so that the ENI gate stub of the first NAND
    # clears the KICKN gate stub of the kick device above it.
    nmos = draw_row(BIAS_NMOS, nmos_y, "top", 0.0)
    pmos = draw_row(BIAS_PMOS, pmos_y, "bottom", -0.8)

    # join equal rails of neighbours across their gaps
    for placed in (nmos, pmos):
        for left, right in zip(placed, placed[1:]):
            for position in ("low", "high"):
                if left[position] == right[position]:
                    low, high = left["row"].rail_span(left[position])
                    for level in (M2, M3):
                        block.metal(level, left["row"].right, low, right["row"].left, high)

    # tie diode-connected gates to their drains
    for entry in nmos:
        if entry["gate"] == entry["high"]:
            bar = entry["bar"]
            block.metal(M2, bar[0], nmos_y + RAIL_HIGH[1] - 0.1, bar[2], bar[1])
    for entry in pmos:
        if entry["gate"] == entry["low"]:
            bar = entry["bar"]
            block.metal(M2, bar[0], bar[3], bar[2], pmos_y + RAIL_LOW[0] + 0.1)

    # Put a stub over one of its own net on the same layer where the two would
    # overlap, or else 0.6 um aside, because offset vias at the track break V3.a and M4.b.
    landed = {}

    def stub_x(net, level, x0, left, right):
        for other in landed.get((net, level), []):
            if abs(other - x0) >= 0.6:
                continue
            for choice in (other, other - 0.6, other + 0.6):
                if left <= choice <= right - 0.3:
                    return choice
            sys.exit(f"lna_bias: no room for a {net} stub beside x {other:.2f} um")
        landed.setdefault((net, level), []).append(x0)
        return x0

    # drop gate stubs on Metal2 and drain stubs on Metal4 to the tracks
    for placed, upward in ((nmos, True), (pmos, False)):
        for entry in placed:
            bar, row = entry["bar"], entry["row"]
            gate = entry["gate"]
            if gate in BIAS_TRACKS and gate not in (entry["low"], entry["high"]):
                low, high = track(gate)
                x0 = stub_x(gate, M2, bar[0], bar[0], bar[2])
                y0, y1 = (bar[3], high) if upward else (low, bar[1])
                block.metal(M2, x0, y0, x0 + 0.3, y1)
                block.vias(M2, M3, x0, low, x0 + 0.3, high)
                shapes.append((M2, x0, y0, x0 + 0.3, y1, gate))
            for position in ("low", "high"):
                net = entry[position]
                if net not in BIAS_TRACKS:
                    continue
                low, high = track(net)
                rail_low, rail_high = row.rail_span(net)
                x0 = stub_x(net, M4, row.right - 0.35, row.left, row.right)
                x1 = x0 + 0.3
                y0, y1 = (rail_low, high) if upward else (low, rail_high)
                block.metal(M4, x0, y0, x1, y1)
                block.vias(M3, M4, x0, rail_low, x1, rail_high)
                block.vias(M3, M4, x0, low, x1, high)
                shapes.append((M4, x0, y0, x1, y1, net))
                entry.setdefault("stubs", {})[net] = (x0, x1)

    # widen the Metal1 of single gates to the least area (M1.d)
    for entry in nmos + pmos:
        bar = entry["bar"]
        if bar[2] - bar[0] < 0.35:
            middle = (bar[0] + bar[2]) / 2
            block.metal(M1, middle - 0.18, bar[1] + 0.015, middle + 0.18, bar[3] - 0.015)

    # tie the substrate below the NMOS row and the n-well above the PMOS row
    left_edge = -8.0
    nmos_right, pmos_right = nmos[-1]["row"].right, pmos[-1]["row"].right
    pmos_left = pmos[0]["row"].left
    resistor = BIAS["cascode_resistor"]
    resistor_x = max(nmos_right, pmos_right) + 2.0
    nbias_cap, vcas_cap = BIAS["nbias_cap"]["side"], BIAS["vcas_cap"]["side"]
    nbias_cap_x = -1.0
    vcas_cap_x = nbias_cap_x + nbias_cap + 1.2
    array_left = max(vcas_cap_x + vcas_cap + 0.6, resistor_x + resistor["w"] + 6.0)
    array_bottom = -2.5
    tap_y = nmos_y - 2.0
    block.device("substrate_tap", "ptap1", w=f"{array_left + 2.5 - left_edge:.2f}u", l="1u")
    block.place("substrate_tap", left_edge, tap_y)
    block.stack(M1, M3, left_edge + 0.1, tap_y + 0.11, array_left + 2.4, tap_y + 0.89)
    block.stack(M3, M5, array_left + 0.2, tap_y + 0.11, array_left + 2.4, tap_y + 0.89)
    for entry in nmos:
        if entry["low"] == "VSS":
            row = entry["row"]
            block.metal(M3, row.left, tap_y + 0.11, row.right, nmos_y + RAIL_LOW[1])
    well_tap_y = pmos_y + 5.0
    block.device("well_tap", "ntap1", w=f"{pmos_right - pmos_left:.2f}u", l="1u")
    block.place("well_tap", pmos_left, well_tap_y)
    block.stack(M1, M3, pmos_left + 0.1, well_tap_y + 0.11, pmos_right - 0.1, well_tap_y + 0.89)
    for entry in pmos:
        if entry["high"] == "VDD":
            row = entry["row"]
            for level in (M2, M3):
                block.metal(level, row.left, pmos_y + RAIL_HIGH[0], row.right, well_tap_y + 0.89)
    block.rect(NWELL, pmos_left - 1.0, pmos_y - 1.0, pmos_right + 1.0, well_tap_y + 1.24)

    # place the cascode resistor right of the rows, CASD below and VCAS above
    resistor_y = 3.2
    resistor_w, resistor_l = resistor["w"], resistor["l"]
    block.place("cascode_resistor", resistor_x, resistor_y)
    heads = [(resistor_y - 0.43, resistor_y - 0.13),
             (resistor_y + resistor_l + 0.13, resistor_y + resistor_l + 0.43)]
    for (low, high), entry, y in zip(heads, (nmos[-1], pmos[-1]), (nmos_y, pmos_y)):
        block.vias(M1, M2, resistor_x + 0.02, low, resistor_x + resistor_w - 0.02, high)
        rail_low, rail_high = entry["row"].rail_span(entry["high"])
        block.metal(M2, entry["row"].right, min(low, rail_low), resistor_x + resistor_w - 0.02,
                    max(high, rail_high))

    # place the pin route left of the NMOS row, IREF below and NBIAS above
    route = BIAS["pin_route"]
    route_x, route_y = left_edge + 0.5, 1.0
    block.place("pin_route", route_x, route_y)
    iref_head = (route_y - 0.43, route_y - 0.13)
    nbias_head = (route_y + route["l"] + 0.13, route_y + route["l"] + 0.43)
    for low, high in (iref_head, nbias_head):
        block.stack(M1, M2, route_x + 0.02, low, route_x + route["w"] - 0.02, high)
    nbias_low, nbias_high = track("NBIAS")
    riser = route_x + route["w"] - 0.52
    block.metal(M2, riser, nbias_head[0], riser + 0.5, nbias_high)
    block.vias(M2, M3, riser, nbias_low, riser + 0.5, nbias_high)
    shapes.append((M2, riser, nbias_head[0], riser + 0.5, nbias_high, "NBIAS"))

    # draw the tracks over the span of their stubs, the ports out to the left edge
    ports = {"EN", "ENB", "ENI", "NBIAS", "VCAS"}
    spans = {}
    for level, x0, y0, x1, y1, net in shapes:
        if net in BIAS_TRACKS:
            left, right = spans.get(net, (x0, x1))
            spans[net] = (min(left, x0), max(right, x1))
    for net, (left, right) in spans.items():
        low, high = track(net)
        if net in ports:
            left = left_edge
        block.metal(M3, left, low, right, high)
        shapes.append((M3, left, low, right, high, net))

    # take NBIAS and VCAS up to their caps through the kick devices' drain rails
    cap_y = well_tap_y + 1.24 + 4.4
    landing_y = well_tap_y + 2.0
    for entry, cap, cap_x, net in ((pmos[0], "nbias_cap", nbias_cap_x, "NBIAS"),
                                   (pmos[-1], "vcas_cap", vcas_cap_x, "VCAS")):
        block.place(cap, cap_x, cap_y)
        x0, x1 = entry["stubs"][net]
        middle = (x0 + x1) / 2
        block.metal(M4, x0, pmos_y + RAIL_HIGH[0], x1, landing_y)
        block.stack(M4, TM1, middle - 1.25, landing_y, middle + 1.25, landing_y + 2.0)
        block.metal(TM1, middle - 1.25, landing_y, middle + 1.25, cap_y + 2.0)
        shapes.append((M4, x0, pmos_y + RAIL_HIGH[0], x1, landing_y, net))

    # place the decoupling units on one VSS plate, joined to the caps' plates
    decap = BIAS["decap"]
    unit = decap["side"]
    cap_pitch = unit + 1.2
    columns = decap["columns"]
    rows = decap["count"] // columns
    units_left = array_left + 2.5
    for row in range(rows):
        for column in range(columns):
            block.place("decap", units_left + 0.6 + column * cap_pitch, array_bottom + 0.6 + row * cap_pitch)
    array_top = array_bottom + rows * cap_pitch
    block.metal(M5, array_left, array_bottom, units_left + columns * cap_pitch, array_top)
    block.metal(M5, nbias_cap_x - 0.6, cap_y - 0.6, array_left + 0.1, cap_y + nbias_cap + 0.6)

    # join the top plates with TopMetal1 bridges
    for row in range(rows):
        for column in range(columns - 1):
            x0 = units_left + 0.6 + column * cap_pitch + unit - 0.5
            y0 = array_bottom + 0.6 + row * cap_pitch + unit / 2 - 3.0
            block.metal(TM1, x0, y0, x0 + 2.2, y0 + 6.0)
    for row in range(rows - 1):
        for column in range(columns):
            x0 = units_left + 0.6 + column * cap_pitch + unit / 2 - 3.0
            y0 = array_bottom + 0.6 + row * cap_pitch + unit - 0.5
            block.metal(TM1, x0, y0, x0 + 6.0, y0 + 2.2)

    # take VDD from the top plates down to the n-well tie
    riser_x = array_left - 3.0
    block.metal(M3, pmos_right - 0.1, well_tap_y + 0.11, array_left - 0.5, well_tap_y + 0.89)
    block.stack(M3, TM1, riser_x, well_tap_y + 0.11, array_left - 0.5, well_tap_y + 2.9)
    block.metal(TM1, riser_x, well_tap_y + 0.11, units_left + 2.0, well_tap_y + 2.9)

    # check the stubs and tracks for shorts before labelling
    refuse_shorts(shapes, "lna_bias", "stubs or tracks")

    # label the ports and inner nets
    print("labelling", flush=True)
    for net in sorted(spans):
        low, high = track(net)
        if net in ports:
            block.label(M3, net, left_edge, low, left_edge + 1.0, high)
        elif net in ("CASP", "KICKC", "KICKN"):
            left, right = spans[net]
            block.label(M3, net, left, low, right, high, port=False)
    block.label(M2, "IREF", route_x + 0.02, iref_head[0], route_x + 1.0, iref_head[1])
    block.label(M3, "VSS", left_edge + 0.1, tap_y + 0.11, left_edge + 2.0, tap_y + 0.89)
    block.label(M3, "VDD", pmos_left + 0.1, well_tap_y + 0.11, pmos_left + 2.0, well_tap_y + 0.89)

    # write the GDS
    out = out_folder / "lna_bias.gds"
    block.library.write_gds(str(out))
    (left, bottom), (right, top) = block.cell.bounding_box()
    print(f"wrote {out}: {right - left:.1f} x {top - bottom:.1f} um, "
          f"{(right - left) * (top - bottom):.0f} um2, {time.time() - started:.0f} s", flush=True)
    return out


# rows of lna_wellbias in groups by well, left to right: size, low rail, high rail, gate
# The replica belongs in the input stage's own wells. The blocks are drawn apart,
# so it has an isolbox and an n-well on VNW of its own here.
WELLBIAS_NMOS = [
    ("VPW", [
        ("replica_nmos", "VSSR", "TRIP", "TRIP"),
        ("compare_nmos", "VSSL", "SENSED", "TRIP"),
        ("pw_clamp", "VSS", "VPW", "VPW"),
    ]),
    ("VSS", [
        ("pw_reset", "VSS", "VPW", "RESETB"),
        ("compare_off", "VSS", "COMPARE", "ENB"),
        ("compare_nmos", "SENSED", "COMPARE", "VDDL"),
        ("local_footer", "VSS", "VSSL", "ENI"),
        ("reference", "REFMID", "VSSL", "NBIAS"),
        ("reference", "REFMID", "PREF", "NBIAS"),
        ("replica_footer", "VSS", "VSSR", "ENI"),
        ("pw_drive", "PWLIMIT", "PUSH", "DRIVE"),
        ("pw_limit", "PWLIMIT", "VSSD", "NLIMIT"),
        ("drive_footer", "VSS", "VSSD", "ENI"),
        ("nw_limit", "NWLIMIT", "VSSD", "NLIMIT"),
        ("nw_drive", "NWLIMIT", "VNW", "DRIVE"),
        ("delay_nmos", "RESETB", "DELB2", "DELAYED"),
        ("delay_nmos", "VSS", "DELB2", "DELAYED"),
        ("delay_nmos", "VSS", "RESET2", "RESETB"),
        ("delay_nmos", "RESET", "RESET2", "RESETB"),
    ]),
]
WELLBIAS_PMOS = [
    ("VNW", [
        ("replica_pmos", "TRIP", "VDDR", "TRIP"),
        ("nw_clamp", "VNW", "VDD", "VNW"),
    ]),
    ("VDD", [
        ("nw_reset", "VNW", "VDD", "RESET"),
        ("replica_header", "VDDR", "VDD", "ENB"),
        ("local_header", "VDDL", "VDD", "ENB"),
        ("drive_header", "VDDP", "VDD", "ENB"),
        ("delay_pmos", "DELB1", "VDD", "DELAYED"),
        ("delay_pmos", "DELB1", "RESETB", "DELAYED"),
        ("delay_pmos", "RESET1", "VDD", "RESETB"),
        ("delay_pmos", "RESET1", "RESET", "RESETB"),
        ("reference_off", "PREF", "VDD", "ENI"),
        ("push_off", "PUSH", "VDD", "ENI"),
    ]),
    ("VDDL", [
        ("reference_diode", "PREF", "VDDL", "PREF"),
        ("compare_pmos", "COMPARE", "VDDL", "PREF"),
    ]),
    ("VDDP", [
        ("push_diode", "PUSH", "VDDP", "PUSH"),
        ("pw_push", "VPW", "VDDP", "PUSH"),
    ]),
]

# resistors of lna_wellbias right of the rows: size, net of the lower head, net of the upper head
WELLBIAS_RESISTORS = [
    ("delay_resistor", "DELAYED", "ENI"),
    ("limit_filter", "NLIMIT", "NBIAS"),
    ("pull_back", "VDD", "VNW"),
    ("pull_back", "VSS", "VPW"),
]
WELLBIAS_PORTS = ["NBIAS", "ENI", "ENB", "COMPARE", "DRIVE", "VNW", "VPW"]
WELLBIAS_TEXTS = ["TRIP", "PREF", "PUSH"]
SEGMENT_GAP = 4.0                # between wells of different nets (NW.b1)


def device_width(device):
    return 0.3 + device["ng"] * round(FINGER_PITCH + device["l"] - 0.13, 3)


def build_wellbias(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_wellbias"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_wellbias", pcells)

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    for groups, kind in ((WELLBIAS_NMOS, "nmos"), (WELLBIAS_PMOS, "pmos")):
        for size in dict.fromkeys(entry[0] for _, entries in groups for entry in entries):
            device = WELLBIAS[size]
            block.device(size, kind, w=f"{device['w']}u", l=f"{device['l']}u", ng=device["ng"])
    for size in ("delay_resistor", "limit_filter", "pull_back"):
        block.device(size, "rppd", w=f"{WELLBIAS[size]['w']}u", l=f"{WELLBIAS[size]['l']}u", b="0")
    for size in ("delay_cap", "well_cap"):
        side = WELLBIAS[size]["side"]
        block.device(size, "cmim", w=f"{side}u", l=f"{side}u")

    # lay out the rows along x, leaving room for the isolbox ring and the well gaps
    print("placing and wiring", flush=True)
    places = {}
    for groups, row_name in ((WELLBIAS_NMOS, "nmos"), (WELLBIAS_PMOS, "pmos")):
        x, segments = 0.0, []
        for index, (well, entries) in enumerate(groups):
            if index:
                # clear the isolbox ring, or the gap between wells of different nets
                x = segments[-1]["right"] + (0.8 + 1.05 + 2.0 if groups[index - 1][0] == "VPW" else SEGMENT_GAP)
            items = []
            for size, low, high, gate in entries:
                width = device_width(WELLBIAS[size])
                items.append(dict(size=size, low=low, high=high, gate=gate, left=x, right=x + width))
                x += width + 1.0
            segments.append(dict(well=well, items=items, left=items[0]["left"], right=items[-1]["right"]))
        places[row_name] = segments
    nmos_segments, pmos_segments = places["nmos"], places["pmos"]
    rows_right = max(segment["right"] for segment in nmos_segments + pmos_segments)
    resistor_x = [rows_right + 3.0 + index * 2.5 for index in range(len(WELLBIAS_RESISTORS))]

    # find each rail group and gate bar of every net
    uses = {}
    for segments, diode_rail in ((nmos_segments, "high"), (pmos_segments, "low")):
        previous = None
        for item in (item for segment in segments for item in segment["items"]):
            item["stubs"] = []
            for position in ("low", "high"):
                net = item[position]
                if previous is None or previous[position] != net:
                    item["stubs"].append((position, net))
                    uses.setdefault(net, []).append(item)
            if item["gate"] != item[diode_rail]:
                uses.setdefault(item["gate"], []).append(item)
            previous = item

    # Take every net with more than one use to the channel. The supplies reach it
    # only from their last device, for the resistors.
    supply_items = {"VSS": [item for item in nmos_segments[-1]["items"] if item["low"] == "VSS"][-1],
                    "VDD": [item for item in pmos_segments[1]["items"] if item["high"] == "VDD"][-1]}
    routed = {net for net, items in uses.items() if len(items) > 1} - set(supply_items)
    sites = []
    for net, items in uses.items():
        if net in routed:
            sites += [(net, item["left"], item["right"]) for item in items]
    for segments in (nmos_segments, pmos_segments):
        for item in (item for segment in segments for item in segment["items"]):
            item["stubs"] = [(position, net) for position, net in item["stubs"] if net in routed]
    for net, item in supply_items.items():
        item["stubs"].append(("low" if net == "VSS" else "high", net))
        sites.append((net, item["left"], item["right"]))
    for x, (size, lower, upper) in zip(resistor_x, WELLBIAS_RESISTORS):
        sites += [(lower, x - 0.3, x + 1.4), (upper, x - 0.3, x + 1.4)]
    tap_left = nmos_segments[1]["left"]
    well_side, delay_side = WELLBIAS["well_cap"]["side"], WELLBIAS["delay_cap"]["side"]
    delay_cap_x = tap_left + well_side + 3.0
    sites += [("VNW", -1.0, 2.0), ("VPW", tap_left, tap_left + well_side),
              ("DELAYED", delay_cap_x, delay_cap_x + delay_side),
              ("VNW", pmos_segments[1]["left"], pmos_segments[1]["left"] + well_side)]

    # give each net a track, sharing tracks between nets whose spans lie apart
    spans = {}
    for net, left, right in sites:
        low, high = spans.get(net, (left, right))
        spans[net] = (min(low, left), max(high, right))
    track_ends, tracks = [], {}
    for net in sorted(spans, key=lambda name: spans[name][0]):
        left, right = spans[net]
        for index, end in enumerate(track_ends):
            if end + 1.5 < left:
                tracks[net] = index
                track_ends[index] = right
                break
        else:
            tracks[net] = len(track_ends)
            track_ends.append(right)
    print(f"  {len(track_ends)} tracks for {len(tracks)} nets", flush=True)

    nmos_y = 0.0
    channel_y = nmos_y + 5.0 + 0.475 + 0.45
    pmos_y = snap(channel_y + (len(track_ends) - 1) * TRACK_PITCH + TRACK_WIDTH + 0.45 + 0.475)

    def track(net):
        low = channel_y + tracks[net] * TRACK_PITCH
        return low, low + TRACK_WIDTH

    # Keep every stub and strip in one list, and place each at the first spot
    # clear of other nets on its layer.
    shapes = []

    def clear(level, net, x0, y0, x1, y1, space=0.3):
        for other in shapes:
            if other[0] != level or other[5] == net:
                continue
            if x0 < other[3] + space and other[1] < x1 + space and y0 < other[4] + space and other[2] < y1 + space:
                return False
        return True

    def free_x(level, net, y0, y1, left, right, width=0.3, step=0.05, reach=0.0, pad=None):
        count = int(round((right - width - left) / step))
        inside = [snap(right - width - index * step) for index in range(count + 1)]
        outside = [snap(right - width + index * step) for index in range(1, int(round(reach / step)) + 1)]
        outside += [snap(left - index * step) for index in range(1, int(round(reach / step)) + 1)]
        for x in inside + outside:
            if not clear(level, net, x, y0, x + width, y1):
                continue
            if pad and (x < left or x + width > right):
                x0, x1 = min(x, right), max(x + width, left)
                if not clear(M3, net, x0, pad[0], x1, pad[1]):
                    continue
            return x
        sys.exit(f"lna_wellbias: no room for a {net} stub on {METALS[level]} between x {left:.2f} and {right:.2f} um")

    def add(level, net, x0, y0, x1, y1):
        block.metal(level, x0, y0, x1, y1)
        shapes.append((level, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    # draw the rows with their rails, gate bars and diode ties
    for segments, y, gate_side in ((nmos_segments, nmos_y, "top"), (pmos_segments, pmos_y, "bottom")):
        for segment in segments:
            for item in segment["items"]:
                device = WELLBIAS[item["size"]]
                finger = finger_width(device)
                offset = 5.0 - finger if gate_side == "top" else 0.0
                row = Row(block, y, item["low"], item["high"], device["l"])
                if gate_side == "top":
                    source, drain = item["low"], item["high"]
                else:
                    source, drain = item["high"], item["low"]
                bar = row.mos(item["size"], item["left"], device["ng"], finger, source, drain, item["gate"],
                              gate_side, offset=offset)
                row.draw_rails()
                item["row"], item["bar"] = row, bar
                if gate_side == "top" and item["gate"] == item["high"]:
                    block.metal(M2, bar[0], y + RAIL_HIGH[1] - 0.1, bar[2], bar[1])
                if gate_side == "bottom" and item["gate"] == item["low"]:
                    block.metal(M2, bar[0], bar[3], bar[2], y + RAIL_LOW[0] + 0.1)
                if bar[2] - bar[0] < 0.35:
                    middle = (bar[0] + bar[2]) / 2
                    block.metal(M1, middle - 0.18, bar[1] + 0.015, middle + 0.18, bar[3] - 0.015)

    # join equal rails of neighbours across their gaps
    for segments in (nmos_segments, pmos_segments):
        items = [item for segment in segments for item in segment["items"]]
        for left, right in zip(items, items[1:]):
            for position in ("low", "high"):
                if left[position] == right[position]:
                    low, high = left["row"].rail_span(left[position])
                    for level in (M2, M3):
                        block.metal(level, left["right"], low, right["left"], high)

    # drop the gate stubs on Metal2 and the rail stubs on Metal4 to the tracks
    for segments, upward in ((nmos_segments, True), (pmos_segments, False)):
        for segment in segments:
            for item in segment["items"]:
                bar, row = item["bar"], item["row"]
                diode_rail = "high" if upward else "low"
                gate = item["gate"]
                if gate != item[diode_rail]:
                    low, high = track(gate)
                    y0, y1 = (bar[3], high) if upward else (low, bar[1])
                    x0 = free_x(M2, gate, y0, y1, bar[0], bar[2])
                    add(M2, gate, x0, y0, x0 + 0.3, y1)
                    block.vias(M2, M3, x0, low, x0 + 0.3, high)
                for position, net in item["stubs"]:
                    low, high = track(net)
                    rail_low, rail_high = row.rail_span(net)
                    y0, y1 = (rail_low, high) if upward else (low, rail_high)
                    # A stub beside its device stands on a short Metal3 pad from the rail.
                    x0 = free_x(M4, net, y0, y1, item["left"], item["right"], reach=0.4,
                                pad=(rail_low, rail_high))
                    add(M4, net, x0, y0, x0 + 0.3, y1)
                    if x0 < item["left"] or x0 + 0.3 > item["right"]:
                        add(M3, net, min(x0, item["right"]), rail_low, max(x0 + 0.3, item["left"]), rail_high)
                    block.vias(M3, M4, x0, rail_low, x0 + 0.3, rail_high)
                    block.vias(M3, M4, x0, low, x0 + 0.3, high)

    # draw the isolbox under the replica, sense and clamp NMOS, and tie its p-well to VPW
    iso = nmos_segments[0]
    well_bottom, well_top = nmos_y - 2.6, nmos_y + 5.8
    inner_left, inner_right, pwell_tap_y = isolated_well(block, iso["right"], nmos_y, well_bottom, well_top, 0.1)
    clamp = iso["items"][-1]
    x0 = free_x(M4, "VPW", pwell_tap_y + 0.11, nmos_y + RAIL_HIGH[1], clamp["left"], clamp["right"])
    add(M4, "VPW", x0, pwell_tap_y + 0.11, x0 + 0.3, nmos_y + RAIL_HIGH[1])
    block.stack(M1, M4, x0, pwell_tap_y + 0.11, x0 + 0.3, pwell_tap_y + 0.89)
    block.vias(M3, M4, x0, nmos_y + RAIL_HIGH[0], x0 + 0.3, nmos_y + RAIL_HIGH[1])

    # tie the top of the isolbox ring to the VNW track
    ring_low, ring_high = well_top + 0.24 + 0.155, well_top + 0.81 - 0.155
    low, high = track("VNW")
    y0, y1 = min(ring_low, low), max(ring_high, high)
    x0 = free_x(M2, "VNW", y0, y1, inner_left, inner_left + 3.0)
    add(M2, "VNW", x0, y0, x0 + 0.3, y1)
    middle = (ring_low + ring_high) / 2
    block.rect(VIAS[M1], x0 + 0.055, middle - 0.095, x0 + 0.245, middle + 0.095)
    block.vias(M2, M3, x0, low, x0 + 0.3, high)

    # tie the substrate below the NMOS outside the isolbox
    substrate = nmos_segments[1]
    tap_y = nmos_y - 2.0
    tap_left, tap_right = substrate["left"], substrate["right"]
    block.device("substrate_tap", "ptap1", w=f"{tap_right - tap_left:.2f}u", l="1u")
    block.place("substrate_tap", tap_left, tap_y)
    block.stack(M1, M3, tap_left + 0.1, tap_y + 0.11, tap_right - 0.1, tap_y + 0.89)
    for item in substrate["items"]:
        if item["low"] == "VSS":
            block.metal(M3, item["left"], tap_y + 0.11, item["right"], nmos_y + RAIL_LOW[1])

    # tie each PMOS well along its top, from its rails or by a Metal4 strip
    well_tap_y = pmos_y + 5.9
    for segment in pmos_segments:
        left, right, well = segment["left"], segment["right"], segment["well"]
        name = f"{well.lower()}_tap"
        block.device(name, "ntap1", w=f"{right - left:.2f}u", l="1u")
        block.place(name, left, well_tap_y)
        block.stack(M1, M3, left + 0.1, well_tap_y + 0.11, right - 0.1, well_tap_y + 0.89)
        shapes.append((M3, left, well_tap_y + 0.11, right, well_tap_y + 0.89, well))
        tied = False
        for item in segment["items"]:
            if item["high"] == well:
                tied = True
                for level in (M2, M3):
                    block.metal(level, item["left"], pmos_y + RAIL_HIGH[0], item["right"], well_tap_y + 0.89)
        if not tied:
            owner = [item for item in segment["items"] if item["low"] == well][0]
            y0, y1 = pmos_y + RAIL_LOW[0], well_tap_y + 0.89
            x0 = free_x(M4, well, y0, y1, owner["left"], owner["left"] + 4.0)
            add(M4, well, x0, y0, x0 + 0.3, y1)
            block.vias(M3, M4, x0, pmos_y + RAIL_LOW[0], x0 + 0.3, pmos_y + RAIL_LOW[1])
            block.vias(M3, M4, x0, well_tap_y + 0.11, x0 + 0.3, well_tap_y + 0.89)
        bottom = pmos_y - 1.0
        if well == "VNW":
            # merge the n-well with the isolbox ring below, as in lna_input
            bottom = well_top
            left = min(left, inner_left - 1.05 + 1.0)
            right = max(right, inner_right + 1.05 - 1.0)
            block.rect(NBULAY, inner_left - 0.05, well_top + 0.6, inner_right + 0.65, well_top + 1.05)
        block.rect(NWELL, left - 1.0, bottom, right + 1.0, well_tap_y + 1.24)

    # place the resistors right of the rows, each lower head on its track
    for x, (size, lower, upper) in zip(resistor_x, WELLBIAS_RESISTORS):
        length = WELLBIAS[size]["l"]
        low, high = track(lower)
        resistor_y = low + 0.43
        block.place(size, x, resistor_y)
        block.stack(M1, M3, x + 0.02, low, x + 0.48, high)
        add(M2, lower, x - 0.3, low, x + 0.8, high)
        add(M3, lower, x - 0.3, low, x + 0.8, high)
        head_low, head_high = resistor_y + length + 0.13, resistor_y + length + 0.43
        block.vias(M1, M2, x + 0.02, head_low, x + 0.48, head_high)
        add(M2, upper, x - 0.3, head_low, x + 1.4, head_high)
        block.stack(M2, M4, x + 0.8, head_low, x + 1.4, head_high + 0.3)
        track_low, track_high = track(upper)
        add(M4, upper, x + 0.8, track_low, x + 1.4, head_high + 0.3)
        block.vias(M3, M4, x + 0.8, track_low, x + 1.4, track_high)

    # Put the well caps and the delay cap on Metal5 plates, VSS below the NMOS and
    # VDD above the PMOS, each top plate taken to its track by a Metal4 strip.
    def cap_strip(net, cap_x, side, landing_y, upward):
        low, high = track(net)
        y0, y1 = (landing_y, high) if upward else (low, landing_y + 2.0)
        x0 = free_x(M4, net, y0, y1, cap_x + 5.0, cap_x + side - 2.0)
        add(M4, net, x0, y0, x0 + 0.3, y1)
        block.vias(M3, M4, x0, low, x0 + 0.3, high)
        block.stack(M4, TM1, x0 - 1.1, landing_y, x0 + 1.4, landing_y + 2.0)
        shapes.append((M4, x0 - 1.1, landing_y, x0 + 1.4, landing_y + 2.0, net))
        return x0

    # take VSS from the substrate tie down to the lower plate
    landing_y = tap_y - 0.6 - 2.0
    cap_y = landing_y - 1.0 - 0.6 - well_side
    riser = (tap_left + 0.1, tap_left + 2.5)
    block.stack(M3, M5, riser[0], tap_y + 0.11, riser[1], tap_y + 0.89)
    shapes.append((M4, riser[0], tap_y + 0.11, riser[1], tap_y + 0.89, "VSS"))
    block.metal(M5, riser[0], cap_y + well_side, riser[1], tap_y + 0.89)

    # place the VSS caps below the substrate tie
    caps = [("well_cap", "VPW", tap_left + 0.6, well_side), ("delay_cap", "DELAYED", delay_cap_x, delay_side)]
    for size, net, cap_x, side in caps:
        y = cap_y + well_side - side
        block.place(size, cap_x, y)
        x0 = cap_strip(net, cap_x, side, landing_y, True)
        block.metal(TM1, x0 - 1.1, y + side - 2.0, x0 + 1.4, landing_y + 2.0)
    block.metal(M5, tap_left, cap_y - 0.6, delay_cap_x + delay_side + 0.6, cap_y + well_side + 0.6)

    # place the n-well cap above the VDD well tie
    vdd = pmos_segments[1]
    top_landing_y = well_tap_y + 2.0
    top_cap_y = well_tap_y + 1.24 + 4.4
    top_cap_x = vdd["left"]
    block.place("well_cap", top_cap_x, top_cap_y)
    riser_x = vdd["right"] - 3.0
    block.stack(M3, M5, riser_x, well_tap_y + 0.11, vdd["right"] - 0.2, well_tap_y + 0.89)
    shapes.append((M4, riser_x, well_tap_y + 0.11, vdd["right"] - 0.2, well_tap_y + 0.89, "VDD"))
    block.metal(M5, riser_x, well_tap_y + 0.11, vdd["right"] - 0.2, top_cap_y)
    block.metal(M5, top_cap_x - 0.6, top_cap_y - 0.6, max(top_cap_x + well_side + 0.6, vdd["right"] - 0.2),
                top_cap_y + well_side + 0.6)
    x0 = cap_strip("VNW", top_cap_x, min(well_side, riser_x - 3.0 - top_cap_x), top_landing_y, False)
    block.metal(TM1, x0 - 1.1, top_landing_y, x0 + 1.4, top_cap_y + 2.0)

    # draw the tracks over the span of their stubs
    drawn = {}
    for level, x0, y0, x1, y1, net in list(shapes):
        if net in tracks and level in (M2, M4):
            low, high = track(net)
            if y0 <= low and y1 >= high:
                left, right = drawn.get(net, (x0, x1))
                drawn[net] = (min(left, x0), max(right, x1))
    for net, (left, right) in drawn.items():
        low, high = track(net)
        add(M3, net, left, low, right, high)

    # check the stubs, tracks and rails for shorts before labelling
    shorts = touching(shapes)
    for first, second in shorts:
        print(f"  {first[5]} and {second[5]} touch on {METALS[first[0]]} near x {first[1]:.2f} um")
    if shorts:
        sys.exit(f"lna_wellbias: {len(shorts)} stubs or tracks of different nets touch")

    # label the ports on their tracks and the inner nets as text
    print("labelling", flush=True)
    for net in WELLBIAS_PORTS + WELLBIAS_TEXTS:
        low, high = track(net)
        left, _ = drawn[net]
        block.label(M3, net, left, low, left + 1.0, high, port=net in WELLBIAS_PORTS)
    block.label(M3, "VSS", tap_left + 0.1, tap_y + 0.11, tap_left + 2.0, tap_y + 0.89)
    block.label(M3, "VDD", vdd["left"] + 0.1, well_tap_y + 0.11, vdd["left"] + 2.0, well_tap_y + 0.89)

    return write_block(block, out_folder / "lna_wellbias.gds", started)


# blocks of lna_core: origin (um), rotation (degrees) and mirroring across the x axis
# The bias block is turned half a turn, so that its ports face the trunks on its
# right. The buffer is mirrored, so that its bypass hangs down beside the well-bias
# block and its stopper meets the cascode drain rail.
CORE_BLOCKS = {
    "lna_input": ((0.0, 0.0), 0, False),
    "lna_gain": ((48.0, 0.0), 0, False),
    "lna_buffer": ((113.0, 37.48), 0, True),
    "lna_bias": ((-13.0, -17.5), 180, False),
    "lna_wellbias": ((10.0, -84.0), 0, False),
}

# port label centres of the drawn blocks, in block coordinates
# The core wiring lands on the shapes under these labels, so a block whose
# ports have moved stops the build.
CORE_BLOCK_PORTS = {
    "lna_input": {"RFI": (-115.75, -9.475), "VX": (1.0, 18.05), "ENI": (-2.5, -0.33), "ENB": (-2.5, 29.53),
                  "VNW": (2.2, 6.16), "VPW": (2.0, 7.8), "VDD": (1.0, 33.56), "VSS": (1.0, 1.3)},
    "lna_gain": {"VG": (-2.5, 15.93), "VCAS": (-2.5, 29.44), "ENI": (-2.5, -0.33), "GOUT": (1.0, 27.81),
                 "PEAK": (18.42, 32.09), "VPW": (2.0, 14.76), "VNW": (17.945, 18.76), "VSS": (1.0, 1.3)},
    "lna_buffer": {"GOUT": (-10.5, 9.67), "RFOUT": (1.0, 5.2), "NBIAS": (-2.5, -0.33), "ENB": (-2.5, 16.33),
                   "VDD": (1.0, 20.36), "VSS": (1.0, 1.3)},
    "lna_bias": {"EN": (-7.5, 8.875), "ENB": (-7.5, 8.175), "ENI": (-7.5, 9.575), "NBIAS": (-7.5, 6.075),
                 "VCAS": (-7.5, 10.275), "IREF": (-6.99, 0.72), "VSS": (-6.95, -1.5), "VDD": (0.25, 19.5)},
    "lna_wellbias": {"NBIAS": (34.56, 9.575), "ENI": (32.315, 13.075), "ENB": (27.165, 11.675),
                     "COMPARE": (27.42, 10.975), "DRIVE": (41.805, 15.175), "VNW": (2.4, 6.075),
                     "VPW": (20.95, 10.275), "VSS": (25.65, -1.5), "VDD": (38.78, 23.35)},
}

# Vertical Metal4 trunks left of the input stage, x of their left edges
CORE_TRUNKS = {"ENB": -4.5, "ENI": -3.5, "VNW": -2.5, "NBIAS": -1.5, "VCAS": -0.5, "VPW": 0.5}
# Metal3 bus under the input and gain stages, y of the lower edges
CORE_BUS = {"ENI": -5.0, "VCAS": -6.2, "VPW": -7.4, "VNW": -8.6, "NBIAS": -9.8, "ENB": -11.0}
CORE_WIRE = 0.5
CORE_PORTS = {"RFI", "RFOUT", "PEAK", "VX", "VG", "EN", "IREF", "VDD", "VSS", "VNW", "VPW"}


def core_point(name, x, y):
    (origin_x, origin_y), rotation, mirrored = CORE_BLOCKS[name]
    if mirrored:
        y = -y
    if rotation == 180:
        return origin_x - x, origin_y - y
    return origin_x + x, origin_y + y


def core_box(name, x0, y0, x1, y1):
    (ax, ay), (bx, by) = core_point(name, x0, y0), core_point(name, x1, y1)
    return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


def add_block_cell(library, path, name):
    """Copy a drawn block into the core library without its labels and pin shapes."""
    source = gdstk.read_gds(str(path))
    top = source[name]
    for cell in source.cells:
        if cell is not top:
            cell.name = f"{name}_{cell.name}"
        library.add(cell)
    found = {label.text: label.origin for label in top.labels if label.texttype == PIN_DATATYPE}
    for port, (x, y) in CORE_BLOCK_PORTS[name].items():
        if port not in found or abs(found[port][0] - x) > 0.01 or abs(found[port][1] - y) > 0.01:
            sys.exit(f"lna_core: port {port} of {name} is no longer at ({x}, {y}) um, redraw the core wiring")
    top.remove(*top.labels)
    top.remove(*[polygon for polygon in top.polygons if polygon.datatype == PIN_DATATYPE])
    return top


def build_core(out_folder):
    started = time.time()
    block = Block("lna_core", None)
    shapes = []

    def add(level, net, x0, y0, x1, y1):
        block.metal(level, x0, y0, x1, y1)
        shapes.append((level, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def pad(low, high, net, x0, y0, x1, y1):
        for level in range(low, high + 1):
            add(level, net, x0, y0, x1, y1)
        block.vias(low, high, x0, y0, x1, y1)

    def trunk_via(net, y0, y1):
        x0 = CORE_TRUNKS[net]
        block.vias(M3, M4, x0, y0, x0 + CORE_WIRE, y1)

    # place the drawn blocks, drawing any that are missing
    print("placing the blocks", flush=True)
    builders = {"lna_input": build_input, "lna_gain": build_gain, "lna_buffer": build_buffer,
                "lna_bias": build_bias, "lna_wellbias": build_wellbias}
    for name, ((x, y), rotation, mirrored) in CORE_BLOCKS.items():
        path = out_folder / f"{name}.gds"
        if not path.exists():
            print(f"drawing {name} first", flush=True)
            builders[name](out_folder)
        cell = add_block_cell(block.library, path, name)
        block.cell.add(gdstk.Reference(cell, (x, y), rotation=math.radians(rotation), x_reflection=mirrored))

    print("wiring", flush=True)
    reach = {net: [] for net in CORE_TRUNKS}

    # land the bias ports on the trunks
    for net in ("ENB", "ENI", "NBIAS", "VCAS"):
        x, y = core_point("lna_bias", *CORE_BLOCK_PORTS["lna_bias"][net])
        trunk_right = CORE_TRUNKS[net] + CORE_WIRE
        add(M3, net, x + 0.3, y - 0.15, trunk_right, y + 0.15)
        trunk_via(net, y - 0.15, y + 0.15)
        reach[net].append(y - 0.15)

    # land the well-bias ports on the trunks, extending their tracks to the left
    for net in ("ENB", "ENI", "VNW", "VPW"):
        x, y = core_point("lna_wellbias", *CORE_BLOCK_PORTS["lna_wellbias"][net])
        add(M3, net, CORE_TRUNKS[net], y - 0.15, x, y + 0.15)
        trunk_via(net, y - 0.15, y + 0.15)
        reach[net].append(y - 0.15)

    # join COMPARE to DRIVE left of the well-bias block
    join_x = 6.0
    ends = []
    for port in ("COMPARE", "DRIVE"):
        x, y = core_point("lna_wellbias", *CORE_BLOCK_PORTS["lna_wellbias"][port])
        add(M3, "COMPARE", join_x, y - 0.15, x, y + 0.15)
        block.vias(M3, M4, join_x, y - 0.15, join_x + CORE_WIRE, y + 0.15)
        ends.append(y)
    add(M4, "COMPARE", join_x, min(ends) - 0.15, join_x + CORE_WIRE, max(ends) + 0.15)

    # take the well-bias NBIAS track out to the right, to the drop that the buffer shares
    x, y = core_point("lna_wellbias", *CORE_BLOCK_PORTS["lna_wellbias"]["NBIAS"])
    nbias_x = 99.5
    add(M3, "NBIAS", x, y - 0.15, nbias_x + CORE_WIRE, y + 0.15)
    block.vias(M3, M4, nbias_x, y - 0.15, nbias_x + CORE_WIRE, y + 0.15)
    drops = [("NBIAS", nbias_x, y - 0.15)]

    # land the input stage's enables on the trunks
    for net in ("ENI", "ENB"):
        x, y = core_point("lna_input", *CORE_BLOCK_PORTS["lna_input"][net])
        x0 = CORE_TRUNKS[net]
        add(M2, net, x0, y - 0.15, x + 0.4, y + 0.15)
        pad(M2, M4, net, x0, y - 0.3, x0 + 0.6, y + 0.3)
        reach[net].append(y + 0.3)

    # tie the left side of the input stage's isolbox ring to the VNW trunk
    ring_left = -1.48
    x0 = CORE_TRUNKS["VNW"] - 0.2
    add(M1, "VNW", x0, 8.7, ring_left + 0.2, 9.3)
    pad(M1, M4, "VNW", x0, 8.6, x0 + 0.7, 9.4)
    reach["VNW"].append(9.4)

    # take the input stage's p-well tie up from its right end, clear of the switched-source plate
    pad(M1, M4, "VPW", 18.3, 7.38, 21.5, 8.22)
    drops.append(("VPW", 18.3, 8.22))

    # bring the gain stage's ENI and VCAS out to the left and down
    for net, x0 in (("ENI", 41.6), ("VCAS", 40.2)):
        x, y = core_point("lna_gain", *CORE_BLOCK_PORTS["lna_gain"][net])
        add(M2, net, x0, y - 0.15, x + 0.4, y + 0.15)
        pad(M2, M4, net, x0, y - 0.3, x0 + 0.6, y + 0.3)
        drops.append((net, x0, y + 0.3))

    # tie the gain stage's p-well over its isolbox ring on Metal2, clear of the SOURCE plate
    tie_left, tie_right = core_point("lna_gain", 0.5, 0)[0], core_point("lna_gain", 22.6, 0)[0]
    tie_low, tie_high = 14.34, 15.18
    add(M2, "VPW", tie_left, tie_low, tie_right, tie_high)
    block.vias(M1, M2, tie_left, tie_low, tie_left + 15.5, tie_high)
    pad(M2, M4, "VPW", tie_right - 0.6, tie_low, tie_right, tie_high)
    drops.append(("VPW", tie_right - 0.6, tie_high))

    # drop the gain stage's VNW from its ring tie
    x, y = core_point("lna_gain", *CORE_BLOCK_PORTS["lna_gain"]["VNW"])
    drops.append(("VNW", x - 0.225, y - 2.0))

    # bring the buffer's NBIAS and ENB out to the left of its bypass and down
    for net, x0 in (("NBIAS", nbias_x), ("ENB", 98.0)):
        x, y = core_point("lna_buffer", *CORE_BLOCK_PORTS["lna_buffer"][net])
        add(M2, net, x0, y - 0.15, x + 0.4, y + 0.15)
        pad(M2, M4, net, x0, y - 0.3, x0 + 0.6, y + 0.3)
        drops.append((net, x0, y + 0.3))

    # draw the drops and the bus
    span = {net: [CORE_TRUNKS[net]] for net in CORE_BUS}
    for net, x0, top in drops:
        low = CORE_BUS[net]
        bottom, upper = (low, top) if top > low else (top, low + CORE_WIRE)
        width = 0.45 if net == "VNW" else CORE_WIRE
        add(M4, net, x0, bottom, x0 + width, upper)
        block.vias(M3, M4, x0, low, x0 + width, low + CORE_WIRE)
        span[net].append(x0 + width)
    for net, low in CORE_BUS.items():
        add(M3, net, CORE_TRUNKS[net], low, max(span[net]), low + CORE_WIRE)
        trunk_via(net, low, low + CORE_WIRE)
        reach[net].append(low)
        reach[net].append(low + CORE_WIRE)
        block.label(M3, net, CORE_TRUNKS[net] + 1.0, low, CORE_TRUNKS[net] + 2.0, low + CORE_WIRE,
                    port=net in CORE_PORTS)

    # draw the trunks over the span of their landings
    for net, ys in reach.items():
        x0 = CORE_TRUNKS[net]
        add(M4, net, x0, min(ys), x0 + CORE_WIRE, max(ys))

    # Run VX and VG up to Metal5 pads between the input and gain stages, 3 um
    # apart so that each can take a TopMetal1 landing for the gate coil.
    vx_pad = (32.5, 17.05, 34.5, 19.05)
    add(M3, "VX", 32.0, 17.05, vx_pad[2], 19.05)
    pad(M3, M5, "VX", *vx_pad)
    x, y = core_point("lna_gain", *CORE_BLOCK_PORTS["lna_gain"]["VG"])
    vg_pad = (37.5, y - 0.93, 39.5, y + 1.07)
    add(M2, "VG", vg_pad[0], y - 0.15, x + 0.4, y + 0.15)
    pad(M2, M5, "VG", *vg_pad)

    # join GOUT from the cascode drain rail to the buffer's gate stopper
    x, y = core_point("lna_buffer", *CORE_BLOCK_PORTS["lna_buffer"]["GOUT"])
    rail_end = core_point("lna_gain", 27.3, 0)[0]
    add(M3, "GOUT", rail_end, y - 0.5, x + 1.0, y + 0.5)
    pad(M2, M3, "GOUT", x - 0.5, y - 0.37, x + 0.4, y + 0.53)
    block.label(M3, "GOUT", rail_end + 1.0, y - 0.5, rail_end + 2.0, y + 0.5, port=False)

    # put PEAK on a Metal5 pad over its stack
    x, y = core_point("lna_gain", *CORE_BLOCK_PORTS["lna_gain"]["PEAK"])
    peak = (x - 1.88, y - 0.65, x + 1.88, y + 0.65)
    add(M5, "PEAK", *peak)
    block.vias(M4, M5, *peak)

    # Take RFOUT from the end of the sink's drain rail out to the right edge, above
    # the VSS riser beside it.
    add(M3, "RFOUT", *core_box("lna_buffer", 60.0, 2.7, 61.0, 7.7))
    rfout = core_box("lna_buffer", 60.0, 5.2, 75.0, 7.7)
    add(M3, "RFOUT", *rfout)

    # collect VSS on a Metal5 strap under the input and gain stages
    strap = (-8.6, -3.5, 99.0, 8.0)
    add(M5, "VSS", *strap)
    for x0, x1 in ((1.0, 16.5), (45.5, 64.8), (67.0, 69.3), (71.3, 80.5)):
        pad(M3, M5, "VSS", x0, -1.85, x1, -0.65)
    bias_tie = core_box("lna_bias", -7.8, -1.85, -4.4, -1.15)
    pad(M3, M5, "VSS", *bias_tie)
    add(M5, "VSS", bias_tie[0], bias_tie[1], bias_tie[0] + 3.0, strap[3])
    wellbias_tie = core_box("lna_wellbias", 5.0, 0.35, 19.5, 2.25)
    pad(M3, M5, "VSS", *wellbias_tie)
    add(M5, "VSS", wellbias_tie[0], wellbias_tie[1], wellbias_tie[0] + 3.0, strap[3])

    # Take the buffer's VSS left round its bypass, whose Metal5 plate is its drain.
    buffer_tie = core_box("lna_buffer", 1.0, -1.8, 20.0, 2.2)
    pad(M3, M5, "VSS", *buffer_tie)
    add(M5, "VSS", strap[2] - 4.0, buffer_tie[1], buffer_tie[2], buffer_tie[3])
    add(M5, "VSS", strap[2] - 4.0, strap[1], strap[2] - 1.0, buffer_tie[3])

    # Collect VDD on TopMetal1 over the stages. The input stage's VDD straps
    # already carry Via3 at its top rail, so its pad starts at Metal4.
    pad(M4, TM1, "VDD", 1.0, 34.0, 25.8, 36.5)
    buffer_tie = core_box("lna_buffer", 1.0, 19.5, 19.5, 22.4)
    pad(M3, TM1, "VDD", *buffer_tie)
    vdd_strap = (1.0, 34.8, buffer_tie[2], 37.8)
    add(TM1, "VDD", *vdd_strap)
    add(TM1, "VDD", buffer_tie[0], buffer_tie[1], buffer_tie[2], vdd_strap[3])
    bias_tie = core_box("lna_bias", 2.0, 16.75, 7.5, 18.65)
    pad(M3, TM1, "VDD", *bias_tie)
    wellbias_tie = core_box("lna_wellbias", 10.0, 19.75, 14.0, 21.55)
    pad(M3, TM1, "VDD", *wellbias_tie)
    riser = (3.0, 6.0)
    add(TM1, "VDD", riser[0], wellbias_tie[1], riser[1], vdd_strap[3])
    add(TM1, "VDD", bias_tie[0], bias_tie[1], riser[1], bias_tie[3])
    add(TM1, "VDD", riser[0], wellbias_tie[1], wellbias_tie[2], wellbias_tie[3])

    # take EN and IREF down to the lower edge, right of the trunks
    bottom = core_box("lna_wellbias", 0.0, -46.8, 1.0, 0.0)[1]
    x, y = core_point("lna_bias", *CORE_BLOCK_PORTS["lna_bias"]["EN"])
    en_x = 2.0
    add(M3, "EN", x + 0.3, y - 0.15, en_x + CORE_WIRE, y + 0.15)
    block.vias(M3, M4, en_x, y - 0.15, en_x + CORE_WIRE, y + 0.15)
    add(M4, "EN", en_x, bottom, en_x + CORE_WIRE, y + 0.15)
    x, y = core_point("lna_bias", *CORE_BLOCK_PORTS["lna_bias"]["IREF"])
    iref_x = 3.0
    add(M2, "IREF", x + 0.3, y - 0.15, iref_x + 0.6, y + 0.15)
    pad(M2, M4, "IREF", iref_x, y - 0.3, iref_x + 0.6, y + 0.3)
    add(M4, "IREF", iref_x, bottom, iref_x + CORE_WIRE, y + 0.3)

    # check the core wiring for shorts before labelling
    refuse_shorts(shapes, "lna_core", "wires")

    # label the ports and inner nets
    print("labelling", flush=True)
    x, y = core_point("lna_input", *CORE_BLOCK_PORTS["lna_input"]["RFI"])
    block.label(M5, "RFI", x - 2.0, y - 2.0, x + 2.0, y + 2.0)
    block.label(M3, "RFOUT", rfout[2] - 2.0, rfout[1], rfout[2], rfout[3])
    block.label(M5, "PEAK", peak[0] + 1.0, peak[1], peak[0] + 2.0, peak[3])
    block.label(M5, "VX", *vx_pad)
    block.label(M5, "VG", *vg_pad)
    block.label(M4, "EN", en_x, bottom, en_x + CORE_WIRE, bottom + 1.0)
    block.label(M4, "IREF", iref_x, bottom, iref_x + CORE_WIRE, bottom + 1.0)
    block.label(M4, "VDD", 1.0, 34.0, 3.0, 36.0)
    block.label(M5, "VSS", strap[0], strap[1], strap[0] + 2.0, strap[3])
    block.label(M4, "COMPARE", join_x, min(ends), join_x + CORE_WIRE, max(ends), port=False)

    return write_block(block, out_folder / "lna_core.gds", started)


# draw a PNG of a GDS through KLayout's LayoutView
def snapshot(gds, png, width=900, height=420):
    script = gds.parent / "pcells" / "snapshot.py"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(SNAPSHOT_SCRIPT)
    lyp = KLAYOUT_PATH / "tech" / "sg13g2.lyp"
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"png={png}",
               "-rd", f"lyp={lyp}", "-rd", f"width={width}", "-rd", f"height={height}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    subprocess.run(command, env=environment, check=True, capture_output=True, text=True)
    print(f"wrote {png}: {png.stat().st_size // 1024} kB", flush=True)


def main():
    parser = argparse.ArgumentParser(description="draw the layouts of the core and its blocks")
    parser.add_argument("out", nargs="?", default="build/gds", help="folder for the GDS")
    parser.add_argument("--plot", metavar="PNG", help="also draw a picture of the drawn blocks side by side")
    parser.add_argument("--core-plot", metavar="PNG", help="also draw a picture of lna_core")
    parser.add_argument("--core-only", action="store_true",
                        help="draw lna_core from the blocks already in the folder, drawing only those missing")
    parser.add_argument("--no-core", action="store_true", help="draw the blocks only")
    args = parser.parse_args()
    if shutil.which("klayout") is None:
        sys.exit("klayout is not on the PATH")
    out_folder = Path(args.out)
    out_folder.mkdir(parents=True, exist_ok=True)
    drawn = []
    if not args.core_only:
        for build in (build_input, build_gain, build_buffer, build_bias, build_wellbias):
            print(f"drawing {build.__name__.replace('build_', 'lna_')}", flush=True)
            drawn.append(build(out_folder))
    if args.plot and drawn:
        preview = side_by_side(drawn, out_folder / "blocks_preview.gds")
        snapshot(preview.resolve(), Path(args.plot).resolve(), width=1100, height=360)
    if args.no_core:
        return
    print("drawing lna_core", flush=True)
    core = build_core(out_folder)
    if args.core_plot:
        snapshot(core.resolve(), Path(args.core_plot).resolve(), width=1000, height=430)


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


if __name__ == "__main__":
    main()
