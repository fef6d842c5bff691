"""Shared parts of the layout script"""

import hashlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import gdstk

PROJECT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
PCELL_CACHE = PROJECT / "build" / "pcells"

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
import hashlib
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


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Block:
    """A top cell with the rectangle, via and label helpers the wiring needs"""

    def __init__(self, name, pcell_folder):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.pcell_folder = pcell_folder
        self.devices = {}

    # generate one PCell in KLayout, or reuse one made with the same parameters
    def device(self, name, pcell, **params):
        params = {key: str(value) for key, value in params.items()}
        digest = hashlib.sha1(json.dumps([pcell, params], sort_keys=True).encode()).hexdigest()[:16]
        out = PCELL_CACHE / f"{pcell}_{digest}.gds"
        if not out.exists():
            out.parent.mkdir(parents=True, exist_ok=True)
            script = self.pcell_folder / "pcell.py"
            script.write_text(PCELL_SCRIPT)
            # Write under a name of this process's own, so that builds running side by side share the cache.
            written = out.with_suffix(f".{os.getpid()}.gds")
            command = ["klayout", "-zz", "-r", str(script), "-rd", f"pcell={pcell}", "-rd", f"name={name}",
                       "-rd", f"out={written}", "-rd", f"params={json.dumps(params)}"]
            environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
            print(f"  PCell {pcell} {name} {params}", flush=True)
            result = subprocess.run(command, env=environment, capture_output=True, text=True)
            if result.returncode != 0 or not written.exists():
                sys.exit(f"PCell {pcell} failed:\n{result.stdout}\n{result.stderr}")
            os.replace(written, out)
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


# channel tracks between an NMOS and a PMOS row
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


def mim_array(block, name, unit, rows, columns, left, bottom):
    """Place MIM units on one Metal5 plate and join their top plates with TopMetal1 bridges."""
    pitch = unit + 1.2
    for row in range(rows):
        for column in range(columns):
            x0, y0 = left + 0.6 + column * pitch, bottom + 0.6 + row * pitch
            block.place(name, x0, y0)
            if column < columns - 1:
                block.metal(TM1, x0 + unit - 0.5, y0 + unit / 2 - 3.0, x0 + unit + 1.7, y0 + unit / 2 + 3.0)
            if row < rows - 1:
                block.metal(TM1, x0 + unit / 2 - 3.0, y0 + unit - 0.5, x0 + unit / 2 + 3.0, y0 + unit + 1.7)
    right, top = left + columns * pitch, bottom + rows * pitch
    block.metal(M5, left, bottom, right, top)
    return right, top
