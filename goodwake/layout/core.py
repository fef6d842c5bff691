"""Layout of lna_core"""

import math
import sys

import gdstk

from .common import Block, M1, M2, M3, M4, M5, PIN_DATATYPE, TM1, refuse_shorts

# blocks of lna_core: origin (um), rotation (degrees) and mirroring across the x axis
# The bias block is turned half a turn to face its ports to the trunks. The buffer is
# mirrored to hang its bypass plate beside the well-bias block onto the VSS strap.
CORE_BLOCKS = {
    "lna_input": ((0.0, 0.0), 0, False), "lna_gain": ((43.5, 0.0), 0, False), "lna_buffer": ((97.0, 37.48), 0, True),
    "lna_bias": ((-13.0, -17.5), 180, False), "lna_wellbias": ((10.0, -84.0), 0, False),
}

# port label centres of the drawn blocks, in block coordinates
# The core wiring lands on the shapes under these labels, so a block whose ports have moved stops the build.
CORE_BLOCK_PORTS = {
    "lna_input": {"RFI": (-115.75, -9.475), "VX": (1.0, 18.05), "ENI": (-2.5, -0.33), "ENB": (-2.5, 29.53),
                  "VNW": (2.2, 6.16), "VPW": (2.0, 7.8), "VDD": (1.0, 33.56), "VSS": (1.0, 1.3),
                  "SENSED": (20.585, 13.0)},
    "lna_gain": {"VG": (-2.5, 15.93), "VCAS": (-2.5, 29.44), "ENI": (-2.5, -0.33), "GOUT": (1.0, 27.81),
                 "PEAK": (18.42, 32.09), "VPW": (2.0, 14.76), "VNW": (17.945, 18.76), "VSS": (1.0, 1.3),
                 "ENB": (31.25, -2.0), "NBIAS": (32.65, -2.0), "VDD": (3.0, 36.3)},
    "lna_buffer": {"GOUT": (-10.5, 9.67), "RFOUT": (1.0, 5.2), "NBIAS": (-2.5, -0.33), "ENB": (-2.5, 16.33),
                   "VDD": (1.0, 20.36), "VSS": (1.0, 1.3)},
    "lna_bias": {"EN": (-7.5, 8.875), "ENB": (-7.5, 8.175), "ENI": (-7.5, 9.575), "NBIAS": (-7.5, 6.075),
                 "VCAS": (-7.5, 10.275), "IREF": (-6.99, 0.72), "VSS": (-6.95, -1.5), "VDD": (0.25, 19.5)},
    "lna_wellbias": {"VPW": (13.47, 15.175), "COMPARE": (22.52, 13.775), "ENB": (22.265, 10.975),
                     "SENSED": (23.82, 6.075), "ENI": (25.885, 10.275), "NBIAS": (29.66, 8.875),
                     "DRIVE": (34.585, 6.075), "VNW": (35.4, 12.375), "VSS": (13.51, -1.5), "VDD": (35.95, 22.65)},
}

# Vertical Metal4 trunks left of the input stage, x of their left edges
CORE_TRUNKS = {"ENB": -4.5, "ENI": -3.5, "VNW": -2.5, "NBIAS": -1.5, "VCAS": -0.5, "VPW": 0.5}
# Metal3 bus under the input and gain stages, y of the lower edges
CORE_BUS = {"ENI": -5.0, "VCAS": -6.2, "VPW": -7.4, "VNW": -8.6, "NBIAS": -9.8, "ENB": -11.0}
CORE_WIRE = 0.5
# Metal2 stubs taken out to their trunk or to a drop at x in the core
CORE_STUBS = [("lna_input", "ENI", -3.5), ("lna_input", "ENB", -4.5), ("lna_gain", "ENI", 37.4),
              ("lna_gain", "VCAS", 36.0), ("lna_buffer", "NBIAS", 84.6), ("lna_buffer", "ENB", 82.0)]
# Metal4 drops to the bus: net, block, x, y of the upper end and width
CORE_DROPS = [("VNW", "lna_input", -2.5, 9.4, 0.5), ("VPW", "lna_input", 18.3, 8.22, 0.5),
              ("VPW", "lna_gain", 22.0, 15.18, 0.5), ("VNW", "lna_gain", 17.72, 16.76, 0.45),
              ("ENB", "lna_gain", 31.0, -2.0, 0.5), ("NBIAS", "lna_gain", 32.4, -2.0, 0.5)]

# Stacks and plain wires from the lowest metal to the highest, in a block's own um or in the core's (None). The VX pad
# sits on the end of its rail, because TRIP continues on the same track. The VSS strap runs onto the buffer's bypass
# plate, which is VSS on Metal5. The well-bias VDD plate is reached on Metal5 under its VNW plate on TopMetal1.
CORE_STACKS = [
    (M1, M4, "VNW", "lna_input", (-2.7, 8.6, -2.0, 9.4)), (M1, M1, "VNW", "lna_input", (-2.7, 8.7, -1.28, 9.3)),
    (M1, M4, "VPW", "lna_input", (18.3, 7.38, 19.8, 8.22)), (M2, M2, "VPW", "lna_gain", (0.5, 14.34, 22.6, 15.18)),
    (M2, M4, "VPW", "lna_gain", (22.0, 14.34, 22.6, 15.18)), (M3, M4, "SENSED", None, (20.285, 12.0, 20.885, 14.0)),
    (M3, M3, "SENSED", None, (20.285, -3.2, 33.82, -2.7)), (M3, M4, "SENSED", None, (33.32, -3.2, 33.82, -2.7)),
    (M3, M4, "SENSED", None, (20.285, -3.2, 20.885, -2.7)), (M4, M4, "SENSED", None, (20.285, -3.2, 20.885, 14.0)),
    (M4, M4, "SENSED", "lna_wellbias", (23.32, 5.925, 23.82, 81.3)),
    (M3, M3, "COMPARE", "lna_wellbias", (46.585, 5.925, 55.085, 6.225)),
    (M3, M4, "COMPARE", "lna_wellbias", (54.585, 5.925, 55.085, 6.225)),
    (M3, M4, "COMPARE", "lna_wellbias", (54.585, 13.625, 55.085, 13.925)),
    (M4, M4, "COMPARE", "lna_wellbias", (54.585, 5.925, 55.085, 13.925)),
    (M3, M5, "VX", "lna_input", (27.37, 17.05, 29.37, 19.05)), (M2, M5, "VG", "lna_gain", (-10.5, 15.0, -8.5, 17.0)),
    (M2, M2, "VG", "lna_gain", (-10.5, 15.78, -2.1, 16.08)), (M3, M3, "GOUT", None, (70.8, 27.31, 87.5, 28.31)),
    (M2, M3, "GOUT", "lna_buffer", (-11.0, 9.14, -10.1, 10.04)),
    (M3, M3, "RFOUT", "lna_buffer", (61.0, 5.2, 75.0, 7.7)), (M4, M5, "PEAK", "lna_gain", (16.54, 31.44, 20.3, 32.74)),
    (M5, M5, "VSS", None, (-8.6, -3.5, 88.0, 8.0)),
    (M3, M5, "VSS", "lna_gain", (-2.5, -1.85, 16.8, -0.65)), (M3, M5, "VSS", "lna_gain", (19.0, -1.85, 21.3, -0.65)),
    (M3, M5, "VSS", "lna_gain", (23.3, -1.85, 30.4, -0.65)), (M3, M3, "VSS", "lna_gain", (30.4, -1.85, 32.5, -0.65)), (M3, M5, "VSS", "lna_bias", (-7.8, -1.85, -4.4, -1.15)),
    (M5, M5, "VSS", None, (-8.6, -16.35, -5.6, 8.0)), (M3, M5, "VSS", "lna_wellbias", (12.6, -1.89, 22.0, -1.11)),
    (M5, M5, "VSS", "lna_wellbias", (12.6, -1.89, 22.0, 81.5)), (M3, M5, "VSS", "lna_buffer", (1.0, -1.8, 20.0, 2.2)),
    (M5, M5, "VSS", "lna_buffer", (-2.5, -1.8, 1.0, 2.2)), (M5, M5, "VSS", "lna_buffer", (-2.5, -1.8, -0.5, 27.0)),
    (M4, TM1, "VDD", "lna_input", (1.0, 34.0, 25.8, 36.5)), (M3, TM1, "VDD", "lna_buffer", (1.0, 19.5, 19.5, 22.4)),
    (M3, TM1, "VDD", "lna_bias", (2.0, 16.75, 7.5, 18.65)), (M5, TM1, "VDD", "lna_wellbias", (26.0, 62.0, 30.4, 68.0)),
    (M5, TM1, "VDD", "lna_gain", (0.5, 35.0, 25.5, 37.6)),
    (M5, M5, "VDD", "lna_wellbias", (26.0, 62.0, 32.6, 68.0)), (TM1, TM1, "VDD", None, (1.0, 34.8, 116.5, 37.8)),
    (TM1, TM1, "VDD", None, (98.0, 15.08, 116.5, 37.8)), (TM1, TM1, "VDD", None, (3.0, -36.15, 6.0, 37.8)),
    (TM1, TM1, "VDD", None, (-20.5, -36.15, 6.0, -34.25)), (TM1, TM1, "VDD", None, (3.0, -22.0, 40.4, -16.0)),
]

# port labels of the core
CORE_LABELS = [
    (M5, "RFI", None, (-117.75, -11.475, -113.75, -7.475)), (M3, "RFOUT", "lna_buffer", (73.0, 5.2, 75.0, 7.7)),
    (M5, "PEAK", "lna_gain", (17.54, 31.44, 18.54, 32.74)), (M5, "VX", None, (27.37, 17.05, 29.37, 19.05)),
    (M5, "VG", "lna_gain", (-10.5, 15.0, -8.5, 17.0)), (M4, "EN", None, (2.0, -130.8, 2.5, -129.8)),
    (M4, "IREF", None, (3.0, -130.8, 3.5, -129.8)), (M4, "VDD", None, (1.0, 34.0, 3.0, 36.0)),
    (M5, "VSS", None, (-8.6, -3.5, -6.6, 8.0)), (M3, "VNW", None, (-1.5, -8.6, -0.5, -8.1)),
    (M3, "VPW", None, (1.5, -7.4, 2.5, -6.9)),
]


def core_point(name, x, y):
    (origin_x, origin_y), rotation, mirrored = CORE_BLOCKS[name] if name else ((0.0, 0.0), 0, False)
    if mirrored:
        y = -y
    if rotation == 180:
        return origin_x - x, origin_y - y
    return origin_x + x, origin_y + y


def core_box(name, x0, y0, x1, y1):
    (ax, ay), (bx, by) = core_point(name, x0, y0), core_point(name, x1, y1)
    return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


# copy a drawn block into the core library without its labels and pin shapes
def add_block_cell(library, path, name):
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
    from . import BUILDERS
    block = Block("lna_core", out_folder)
    shapes, columns = [], {}

    def pad(low, high, net, x0, y0, x1, y1):
        for level in range(low, high + 1):
            block.metal(level, x0, y0, x1, y1)
            shapes.append((level, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))
        block.vias(low, high, x0, y0, x1, y1)

    # place the drawn blocks, drawing any that are missing
    for name, ((x, y), rotation, mirrored) in CORE_BLOCKS.items():
        path = out_folder / f"{name}.gds"
        if not path.exists():
            print(f"drawing {name} first", flush=True)
            BUILDERS[name](out_folder)
        cell = add_block_cell(block.library, path, name)
        block.cell.add(gdstk.Reference(cell, (x, y), rotation=math.radians(rotation), x_reflection=mirrored))

    # draw the stacks and plain wires
    for low, high, net, name, box in CORE_STACKS:
        pad(low, high, net, *core_box(name, *box))
    block.vias(M1, M2, *core_box("lna_gain", 0.5, 14.34, 16.0, 15.18))
    for net, name, x, y, width in CORE_DROPS:
        x, y = core_point(name, x, y)
        columns.setdefault((net, x, width), []).append(y)

    # run the Metal3 ports of the bias and well-bias blocks to the trunks
    for name, nets in (("lna_bias", ("ENB", "ENI", "NBIAS", "VCAS")),
                       ("lna_wellbias", ("ENB", "ENI", "NBIAS", "VNW", "VPW"))):
        for net in nets:
            (x, y), trunk = core_point(name, *CORE_BLOCK_PORTS[name][net]), CORE_TRUNKS[net]
            pad(M3, M3, net, x, y - 0.15, trunk + CORE_WIRE if x < trunk else trunk, y + 0.15)
            block.vias(M3, M4, trunk, y - 0.15, trunk + CORE_WIRE, y + 0.15)
            columns.setdefault((net, trunk, CORE_WIRE), []).extend((y - 0.15, y + 0.15))

    # bring the Metal2 stubs out to their trunk or drop
    for name, net, x0 in CORE_STUBS:
        x, y = core_point(name, *CORE_BLOCK_PORTS[name][net])
        pad(M2, M2, net, x0, y - 0.15, x + 0.4, y + 0.15)
        pad(M2, M4, net, x0, y - 0.3, x0 + 0.6, y + 0.3)
        columns.setdefault((net, x0, CORE_WIRE), []).append(y + 0.3)

    # join each net's trunk and drops on its bus, then draw them down to it
    for net, low in CORE_BUS.items():
        ends = [(x0, x0 + width) for (name, x0, width) in columns if name == net]
        pad(M3, M3, net, min(ends)[0], low, max(end for _, end in ends), low + CORE_WIRE)
    for (net, x0, width), heights in columns.items():
        low = CORE_BUS[net]
        block.vias(M3, M4, x0, low, x0 + width, low + CORE_WIRE)
        pad(M4, M4, net, x0, min(heights + [low]), x0 + width, max(heights + [low + CORE_WIRE]))

    # take EN and IREF down to the lower edge, right of the trunks
    bottom = core_point("lna_wellbias", 0.0, -46.8)[1]
    for net, level, x0 in (("EN", M3, 2.0), ("IREF", M2, 3.0)):
        x, y = core_point("lna_bias", *CORE_BLOCK_PORTS["lna_bias"][net])
        pad(level, level, net, x + 0.3, y - 0.15, x0 + 0.6, y + 0.15)
        pad(level, M4, net, x0, y - 0.15, x0 + 0.6, y + 0.15)
        pad(M4, M4, net, x0, bottom, x0 + 0.5, y + 0.15)

    # check the core wiring for shorts before labelling
    refuse_shorts(shapes, "lna_core")

    # label the ports
    for level, net, name, box in CORE_LABELS:
        block.label(level, net, *core_box(name, *box))

    return block.write(out_folder / "lna_core.gds")
