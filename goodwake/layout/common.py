"""Shared parts of the layout script"""

import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PCELL_CACHE = Path(__file__).resolve().parents[2] / "build" / "pcells"

GATPOLY, CONT, NWELL, NBULAY, PSD = (5, 0), (6, 0), (31, 0), (32, 0), (14, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
PIN_DATATYPE, TEXT_DATATYPE = 2, 25
M1, M2, M3, M4, M5, TM1 = range(6)

# wiring rules (um)
GRID, FINGER_PITCH, CONT_SIZE = 0.005, 0.51, 0.16
VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.19, 0.22, 0.05
VIA_ARRAY_SPACE = 0.29           # more than three rows and columns
TOPVIA_SIZE, TOPVIA_SPACE, TOPVIA_ENCLOSURE = 0.42, 0.42, 0.42
GATE_BAR = (0.18, 0.48)          # poly bar beyond the active edge
GATE_METAL = (0.20, 0.46)        # Metal1 over its contacts
RAIL_LOW = (0.3, 2.3)            # source and drain rails, from the active's lower edge
RAIL_HIGH = (2.7, 4.7)
TRACK_PITCH, TRACK_WIDTH = 0.7, 0.3    # channel tracks between an NMOS and a PMOS row

PCELL_SCRIPT = """import json
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(pcell, "SG13_dev", json.loads(params))
if device is None:
    raise SystemExit("no PCell " + pcell)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
top.write(out)
"""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# top cell with its drawing helpers
class Block:
    def __init__(self, name, out_folder):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.pcell_folder = out_folder / "pcells" / name
        self.devices = {}

    # generate one PCell in KLayout, or reuse one made with the same name or parameters
    def device(self, name, pcell, **params):
        if name in self.devices:
            return self.devices[name]
        params = {key: str(value) for key, value in params.items()}
        digest = hashlib.sha1(json.dumps([pcell, params], sort_keys=True).encode()).hexdigest()[:16]
        out = PCELL_CACHE / f"{pcell}_{digest}.gds"
        if not out.exists():
            out.parent.mkdir(parents=True, exist_ok=True)
            self.pcell_folder.mkdir(parents=True, exist_ok=True)
            script = self.pcell_folder / "pcell.py"
            script.write_text(PCELL_SCRIPT)
            # Write under a name of this process's own, so that builds running side by side share the cache.
            written = out.with_suffix(f".{os.getpid()}.gds")
            command = ["klayout", "-zz", "-r", str(script), "-rd", f"pcell={pcell}", "-rd", f"name={name}",
                       "-rd", f"out={written}", "-rd", f"params={json.dumps(params)}"]
            print(f"  PCell {pcell} {name} {params}", flush=True)
            result = subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)),
                                    capture_output=True, text=True)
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

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.devices[name], (snap(x), snap(y))))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METALS[level], x0, y0, x1, y1)

    # fill a rectangle with a centred array of cuts
    def cuts(self, layer, x0, y0, x1, y1, size, space):
        def count(length):
            return max(1, int((abs(length) + space) // (size + space)))

        if space == VIA_SPACE and count(x1 - x0) > 3 and count(y1 - y0) > 3:
            space = VIA_ARRAY_SPACE
        columns, rows = count(x1 - x0), count(y1 - y0)
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    # fill a rectangle that both metals cover with vias
    def vias(self, low, high, x0, y0, x1, y1):
        for level in range(low, high):
            size, space, inset = ((TOPVIA_SIZE, TOPVIA_SPACE, TOPVIA_ENCLOSURE) if level == M5
                                  else (VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE))
            self.cuts(VIAS[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)

    def metals(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)

    def stack(self, low, high, x0, y0, x1, y1):
        self.metals(low, high, x0, y0, x1, y1)
        self.vias(low, high, x0, y0, x1, y1)

    # label a port with a pin shape, an inner net with a text
    def label(self, level, text, x0, y0, x1, y1, port=True):
        layer = METALS[level][0]
        if port:
            self.rect((layer, PIN_DATATYPE), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer,
                                  texttype=PIN_DATATYPE if port else TEXT_DATATYPE))

    # write the GDS and print its size
    def write(self, out):
        self.library.write_gds(str(out))
        (left, bottom), (right, top) = self.cell.bounding_box()
        print(f"wrote {out}: {right - left:.1f} x {top - bottom:.1f} um", flush=True)
        return out


# Row of MOS PCells with one finger width, its rails and its gate bars. y is the
# lower edge of the active of the row's 5 um fingers; rails are Metal2 under Metal3.
class Row:
    def __init__(self, block, y, low_net, high_net, length=0.13):
        self.block, self.y = block, y
        self.rails = {low_net: RAIL_LOW, high_net: RAIL_HIGH}
        self.left, self.right = None, None
        self.pitch = round(FINGER_PITCH + length - 0.13, 3)
        self.gate_offset = round(0.34 + length / 2, 4)

    def rail_span(self, net):
        low, high = self.rails[net]
        return self.y + low, self.y + high

    # drop a via column from one strip into its rail
    def strap(self, centre, net):
        low, high = self.rail_span(net)
        self.block.metal(M1, centre - 0.105, low, centre + 0.105, high)
        self.block.vias(M1, M3, centre - 0.145, low, centre + 0.145, high)
        return low, high

    # Place one MOS PCell and tie its strips to the rails. Fingers under 5 um
    # end at the gate side of the row, next to the channel.
    def mos(self, name, x, fingers, finger_w, source, drain, gate_side, dummies=0, strip_nets=None):
        offset = 5.0 - finger_w if gate_side == "top" else 0.0
        self.block.place(name, x, self.y + offset)
        bottom, top = self.y + offset, self.y + offset + finger_w
        strips = fingers + 2 * dummies + 1
        for index in range(strips):
            main = index - dummies
            net = strip_nets[index] if strip_nets else drain if 0 < main <= fingers and main % 2 else source
            centre = x + 0.15 + index * self.pitch
            low, high = self.strap(centre, net)
            self.block.metal(M1, centre - 0.08, min(bottom, low), centre + 0.08, max(top, high))

        # join the main gates, widening a lone gate to the least Metal1 area (M1.d)
        first = x + self.gate_offset + dummies * self.pitch
        bar = self.gate_bar(first, first + (fingers - 1) * self.pitch, bottom, top, gate_side)
        if bar[2] - bar[0] < 0.35:
            middle = (bar[0] + bar[2]) / 2
            self.block.metal(M1, middle - 0.18, bar[1] + 0.015, middle + 0.18, bar[3] - 0.015)

        # tie each dummy gate to its own strips on the far side
        far, reach = "bottom" if gate_side == "top" else "top", self.gate_offset - 0.07
        for index in ((0, fingers + dummies) if dummies else ()):
            centre = x + self.gate_offset + index * self.pitch
            self.poly_contact(centre, centre, bottom, top, far)
            low, high = self.bar_span(bottom, top, far, (-0.05, GATE_METAL[1]))
            self.block.metal(M1, centre - reach, low, centre + reach, high)

        right = x + 0.3 + (strips - 1) * self.pitch
        self.left = x if self.left is None else min(self.left, x)
        self.right = right if self.right is None else max(self.right, right)
        return bar

    @staticmethod
    def bar_span(bottom, top, side, span):
        return (top + span[0], top + span[1]) if side == "top" else (bottom - span[1], bottom - span[0])

    # put one square cut on each gate along a bar
    def bar_cuts(self, layer, first, last, low, high, half):
        middle = (low + high) / 2
        for index in range(round((last - first) / self.pitch) + 1):
            centre = first + index * self.pitch
            self.block.rect(layer, centre - half, middle - half, centre + half, middle + half)

    def poly_contact(self, first, last, bottom, top, side):
        low, high = self.bar_span(bottom, top, side, GATE_BAR)
        self.block.rect(GATPOLY, first - 0.15, low, last + 0.15, high)
        self.bar_cuts(CONT, first, last, low, high, 0.08)

    # draw a gate bar in poly, Metal1 and Metal2
    def gate_bar(self, first, last, bottom, top, side):
        self.poly_contact(first, last, bottom, top, side)
        low, high = self.bar_span(bottom, top, side, GATE_METAL)
        self.block.metal(M1, first - 0.15, low, last + 0.15, high)
        self.bar_cuts(VIAS[M1], first, last, low, high, 0.095)
        self.block.metal(M2, first - 0.15, low - 0.015, last + 0.15, high + 0.015)
        return first - 0.15, low - 0.015, last + 0.15, high + 0.015

    # draw one net's rail on Metal2 and Metal3
    def rail(self, net, x0, x1):
        low, high = self.rail_span(net)
        self.block.metals(M2, M3, x0, low, x1, high)

    def draw_rails(self, nets=None):
        for net in nets or self.rails:
            self.rail(net, self.left, self.right)


def finger_width(device):
    return round(device["w"] / device["ng"], 3)


# Place one MOS PCell in a row of its own with its rails, and tie a diode's gate to
# the rail beside its bar. The source rail is the lower one unless rails says otherwise.
def mos_row(block, name, kind, device, x, y, source, drain, gate, side, rails=None):
    low, high = rails or (source, drain)
    block.device(name, kind, w=f"{device['w']}u", l=f"{device['l']}u", ng=device["ng"])
    row = Row(block, y, low, high, device["l"])
    bar = row.mos(name, x, device["ng"], finger_width(device), source, drain, side)
    row.draw_rails()
    if gate == (high if side == "top" else low):
        near = y + (RAIL_HIGH[1] - 0.1 if side == "top" else RAIL_LOW[0] + 0.1)
        block.metal(M2, bar[0], min(near, bar[1]), bar[2], max(near, bar[3]))
    return row, bar


# place a substrate or n-well tie and strap it on Metal1 to Metal3
def tie(block, name, kind, x0, x1, y):
    block.device(name, kind, w=f"{x1 - x0:.2f}u", l="1u")
    block.place(name, x0, y)
    block.stack(M1, M3, x0 + 0.1, y + 0.11, x1 - 0.1, y + 0.89)


# place an rppd resistor, contact its heads up to the given metals, and return the heads' spans
def resistor(block, name, x, y, width, length, levels=(M2, M2)):
    block.device(name, "rppd", w=f"{width}u", l=f"{length}u", b="0")
    block.place(name, x, y)
    heads = [(y - 0.43, y - 0.13), (y + length + 0.13, y + length + 0.43)]
    for (low, high), level in zip(heads, levels):
        block.stack(M1, level, x + 0.02, low, x + width - 0.02, high)
    return heads


# place a header's upper row on its lower row's gate bar, and tie their n-well above it
def upper_header_row(block, row_low, device, low_y, high_y, tap_y, inner_net):
    row_high = Row(block, high_y, inner_net, "VDD")
    block.place("header", 0.0, high_y)
    row_high.left, row_high.right = row_low.left, row_low.right
    for index in range(device["ng"] + 1):
        row_high.strap(0.15 + index * FINGER_PITCH, inner_net if index % 2 else "VDD")
    row_high.draw_rails()
    block.rect(PSD, -0.18, low_y + 5.0, row_low.right + 0.18, high_y)
    tie(block, "header_tap", "ntap1", 0.0, row_low.right, tap_y)
    block.metals(M2, M3, row_low.left, high_y + RAIL_HIGH[0], row_low.right, tap_y + 0.89)
    block.rect(NWELL, -0.81, low_y + 5.0 - finger_width(device) - 0.31, row_low.right + 0.81, tap_y + 1.24)
    return row_high


# draw an isolbox around an NMOS row, with its p-well tie
def isolated_well(block, row_right, row_y, well_bottom, well_top, cut_inset, notch=False):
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

    # The kit grows nBuLay under any n-well wider than 3 um, which would leave a
    # notch under 1.5 um (NBL.b) above the isolbox, so close that gap.
    if notch:
        block.rect(NBULAY, inner_left - 0.05, well_top + 0.6, inner_right + 0.65, well_top + 1.05)
    return inner_left, inner_right, pwell_tap_y


# stop the build if shapes of different nets on one layer lie within 0.25 um
def refuse_shorts(shapes, cell):
    shorts = [(first, second) for index, first in enumerate(shapes) for second in shapes[index + 1:]
              if first[0] == second[0] and first[5] != second[5]
              and all(first[k] < second[k + 2] + 0.25 and second[k] < first[k + 2] + 0.25 for k in (1, 2))]
    for first, second in shorts:
        print(f"  {first[5]} and {second[5]} touch on {METALS[first[0]]} near x {first[1]:.2f} um")
    if shorts:
        sys.exit(f"{cell}: {len(shorts)} shapes of different nets touch")


# place MIM units on one Metal5 plate and join their top plates with TopMetal1 bridges
def mim_array(block, name, unit, rows, columns, left, bottom):
    block.device(name, "cmim", w=f"{unit}u", l=f"{unit}u")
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
