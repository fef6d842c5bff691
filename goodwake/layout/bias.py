"""Layout of lna_bias"""

import sys

from .common import (M2, M3, M4, M5, NWELL, RAIL_HIGH, RAIL_LOW, TM1, TRACK_PITCH, TRACK_WIDTH, Block, mim_array,
                     mos_row, refuse_shorts, resistor, tie)

# lna_bias sizes, equal to its schematic
BIAS = {
    "enable_pmos": dict(w=16.0, ng=4, l=0.2), "enable_nmos": dict(w=6.0, ng=2, l=0.2),
    "power_down": dict(w=2.0, ng=1, l=0.13), "cascode_reference": dict(w=2.5, ng=1, l=1.0),
    "mirror_diode": dict(w=4.0, ng=1, l=0.5), "mirror": dict(w=16.0, ng=4, l=0.5),
    "mirror_off": dict(w=1.0, ng=1, l=0.13), "cascode_diode": dict(w=8.0, ng=2, l=0.5),
    "vcas_sense_pmos": dict(w=0.5, ng=1, l=1.0), "vcas_sense_nmos": dict(w=0.5, ng=1, l=0.13),
    "nbias_sense_pmos": dict(w=0.5, ng=1, l=2.0), "nbias_sense_nmos": dict(w=2.0, ng=1, l=0.13),
    "nand_pmos": dict(w=1.0, ng=1, l=0.13), "nand_nmos": dict(w=2.0, ng=1, l=0.13),
    "kick_enable": dict(w=8.0, ng=2, l=0.13), "kick": dict(w=4.0, ng=1, l=0.2),
    "pin_route": dict(w=4.0, l=0.5), "cascode_resistor": dict(w=2.0, l=15.0),
    "nbias_cap": dict(side=20.0), "vcas_cap": dict(side=28.0), "decap": dict(side=40.0, rows=2, columns=4),
}

# rows of lna_bias, left to right: size, low rail, high rail, source, drain, gate
BIAS_NMOS = [row.split() for row in (
    "nand_nmos KICKN NANDN NANDN KICKN ENI", "nand_nmos VSS NANDN VSS NANDN SENSEN",
    "nbias_sense_nmos VSS SENSEN VSS SENSEN NBIAS", "power_down VSS NBIAS VSS NBIAS ENB",
    "enable_nmos VSS ENB VSS ENB EN", "enable_nmos VSS ENI VSS ENI ENB", "power_down VSS VCAS VSS VCAS ENB",
    "cascode_reference VSS CASP VSS CASP NBIAS", "vcas_sense_nmos VSS SENSEC VSS SENSEC VCAS",
    "nand_nmos VSS NANDC VSS NANDC SENSEC", "nand_nmos KICKC NANDC NANDC KICKC ENI",
    "cascode_diode VSS CASD VSS CASD CASD")]
BIAS_PMOS = [row.split() for row in (
    "kick KICKNS NBIAS KICKNS NBIAS KICKN", "kick_enable KICKNS VDD VDD KICKNS ENB",
    "nand_pmos KICKN VDD VDD KICKN ENI", "nand_pmos KICKN VDD VDD KICKN SENSEN",
    "nbias_sense_pmos SENSEN VDD VDD SENSEN NBIAS", "enable_pmos ENB VDD VDD ENB EN",
    "enable_pmos ENI VDD VDD ENI ENB", "mirror_off CASP VDD VDD CASP ENI", "mirror_diode CASP VDD VDD CASP CASP",
    "mirror VCAS VDD VDD VCAS CASP", "vcas_sense_pmos SENSEC VDD VDD SENSEC VCAS",
    "nand_pmos KICKC VDD VDD KICKC SENSEC", "nand_pmos KICKC VDD VDD KICKC ENI",
    "kick_enable KICKCS VDD VDD KICKCS ENB", "kick KICKCS VCAS KICKCS VCAS KICKC")]

# Space the NBIAS switch 5 um from the sense inverter, so that the stubs of both switches
# clear the PMOS stubs above them, and start the PMOS row 0.8 um further left, so that the
# ENI gate stub of the first NAND clears the KICKN gate stub of the kick device above it.
NMOS_GAPS, PMOS_GAPS = {3: 5.0}, {0: -0.8}

# channel tracks of lna_bias, counted from the NMOS row up
# Nets that share a track must have spans that do not overlap.
BIAS_TRACKS = {"NBIAS": 0, "SENSEN": 1, "SENSEC": 1, "KICKN": 2, "KICKC": 2, "ENB": 3, "EN": 4,
               "ENI": 5, "VCAS": 6, "CASP": 7}
PORTS = {"EN", "ENB", "ENI", "NBIAS", "VCAS"}


def build_bias(out_folder):
    block = Block("lna_bias", out_folder)
    nmos_y, pmos_y, tap_y, well_tap_y, left_edge = 0.0, 14.0, -2.0, 19.0, -8.0
    channel_y = nmos_y + 5.0 + 0.475 + 0.45
    tracks = {net: (channel_y + index * TRACK_PITCH, channel_y + index * TRACK_PITCH + TRACK_WIDTH)
              for net, index in BIAS_TRACKS.items()}
    shapes, landed, stubs = [], {}, {}

    # draw metal that the short check covers
    def wire(level, x0, y0, x1, y1, net):
        block.metal(level, x0, y0, x1, y1)
        shapes.append((level, x0, y0, x1, y1, net))

    # Put a stub over one of its own net on the same layer where the two would overlap,
    # or else 0.6 um aside, because offset vias at the track break V3.a and M4.b.
    def stub(net, level, x0, y0, left, right):
        near = [other for other in landed.setdefault((net, level), []) if abs(other - x0) < 0.6]
        if near:
            choices = [x for x in (near[0], near[0] - 0.6, near[0] + 0.6) if left <= x <= right - 0.3]
            if not choices:
                sys.exit(f"lna_bias: no room for a {net} stub beside x {near[0]:.2f} um")
            x0 = choices[0]
        else:
            landed[net, level].append(x0)
        low, high = tracks[net]
        wire(level, x0, min(y0, low), x0 + 0.3, max(y0, high), net)
        block.vias(min(level, M3), max(level, M3), x0, low, x0 + 0.3, high)
        return x0

    # place one row left to right, generating each size's PCell once
    def draw_row(entries, kind, y, gaps):
        rows, x, upward = [], 0.0, kind == "nmos"
        for index, (size, low, high, source, drain, gate) in enumerate(entries):
            x += gaps.get(index, 0.0)
            row, bar = mos_row(block, size, kind, BIAS[size], x, y, source, drain, gate, "top" if upward else "bottom",
                               (low, high))

            # join rails to the left neighbour's and to the ties
            for net, span in row.rails.items():
                if rows and rows[-1].rails.get(net) == span:
                    row.rail(net, rows[-1].right, row.left)
            if low == "VSS":
                block.metal(M3, row.left, tap_y + 0.11, row.right, y + RAIL_LOW[1])
            if high == "VDD":
                block.metals(M2, M3, row.left, y + RAIL_HIGH[0], row.right, well_tap_y + 0.89)

            # drop the gate stub on Metal2 and the drain stubs on Metal4 to the tracks
            if gate in BIAS_TRACKS and gate not in (low, high):
                stub(gate, M2, bar[0], bar[3] if upward else bar[1], bar[0], bar[2])
            for net in (net for net in (low, high) if net in BIAS_TRACKS):
                rail_low, rail_high = row.rail_span(net)
                x0 = stubs[row, net] = stub(net, M4, row.right - 0.35, rail_low if upward else rail_high,
                                            row.left, row.right)
                block.vias(M3, M4, x0, rail_low, x0 + 0.3, rail_high)
            rows.append(row)
            x = row.right + 1.0
        return rows

    nmos = draw_row(BIAS_NMOS, "nmos", nmos_y, NMOS_GAPS)
    pmos = draw_row(BIAS_PMOS, "pmos", pmos_y, PMOS_GAPS)

    # place the cascode resistor right of the rows and the pin route left of them, and contact their heads
    pmos_left, pmos_right = pmos[0].left, pmos[-1].right
    resistor_x, route_x, heads = max(nmos[-1].right, pmos_right) + 2.0, left_edge + 0.5, {}
    for name, x, y in (("cascode_resistor", resistor_x, 3.2), ("pin_route", route_x, 1.0)):
        heads[name] = resistor(block, name, x, y, BIAS[name]["w"], BIAS[name]["l"])

    # join CASD below the resistor and VCAS above it to the rows' drains
    for (low, high), row, net in zip(heads["cascode_resistor"], (nmos[-1], pmos[-1]), ("CASD", "VCAS")):
        rail_low, rail_high = row.rail_span(net)
        block.metal(M2, row.right, min(low, rail_low), resistor_x + BIAS["cascode_resistor"]["w"] - 0.02,
                    max(high, rail_high))

    # take NBIAS from the pin route up to its track
    (iref_low, iref_high), (nbias_low, _) = heads["pin_route"]
    riser, (track_low, track_high) = route_x + BIAS["pin_route"]["w"] - 0.52, tracks["NBIAS"]
    wire(M2, riser, nbias_low, riser + 0.5, track_high, "NBIAS")
    block.vias(M2, M3, riser, track_low, riser + 0.5, track_high)

    # draw the tracks over the span of their stubs, the ports out to the left edge, and label them
    spans = {}
    for _, x0, _, x1, _, net in shapes:
        left, right = spans.get(net, (x0, x1))
        spans[net] = (min(left, x0), max(right, x1))
    for net, (left, right) in spans.items():
        low, high = tracks[net]
        if net in PORTS:
            left = left_edge
            block.label(M3, net, left_edge, low, left_edge + 1.0, high)
        elif net in ("CASP", "KICKC", "KICKN"):
            block.label(M3, net, left, low, right, high, port=False)
        wire(M3, left, low, right, high, net)

    # tie the substrate below the NMOS row and the n-well above the PMOS row
    nbias_cap_x, vcas_cap_x = -1.0, -1.0 + BIAS["nbias_cap"]["side"] + 1.2
    array_left = max(vcas_cap_x + BIAS["vcas_cap"]["side"] + 0.6, resistor_x + BIAS["cascode_resistor"]["w"] + 6.0)
    tie(block, "substrate_tap", "ptap1", left_edge, array_left + 2.5, tap_y)
    tie(block, "well_tap", "ntap1", pmos_left, pmos_right, well_tap_y)
    block.stack(M3, M5, array_left + 0.2, tap_y + 0.11, array_left + 2.4, tap_y + 0.89)
    block.rect(NWELL, pmos_left - 1.0, pmos_y - 1.0, pmos_right + 1.0, well_tap_y + 1.24)

    # take NBIAS and VCAS up to their caps through the kick devices' drain rails
    cap_y, landing_y = well_tap_y + 1.24 + 4.4, well_tap_y + 2.0
    for row, net, cap, cap_x in ((pmos[0], "NBIAS", "nbias_cap", nbias_cap_x),
                                 (pmos[-1], "VCAS", "vcas_cap", vcas_cap_x)):
        x0 = stubs[row, net]
        block.device(cap, "cmim", w=f"{BIAS[cap]['side']}u", l=f"{BIAS[cap]['side']}u")
        block.place(cap, cap_x, cap_y)
        wire(M4, x0, pmos_y + RAIL_HIGH[0], x0 + 0.3, landing_y, net)
        block.stack(M4, TM1, x0 - 1.1, landing_y, x0 + 1.4, landing_y + 2.0)
        block.metal(TM1, x0 - 1.1, landing_y, x0 + 1.4, cap_y + 2.0)

    # check the stubs and tracks for shorts
    refuse_shorts(shapes, "lna_bias")

    # place the decoupling units on one VSS plate, joined to the caps' plates
    decap, units_left, array_bottom = BIAS["decap"], array_left + 2.5, -2.5
    array_top = mim_array(block, "decap", decap["side"], decap["rows"], decap["columns"], units_left, array_bottom)[1]
    block.metal(M5, array_left, array_bottom, units_left, array_top)
    block.metal(M5, nbias_cap_x - 0.6, cap_y - 0.6, array_left + 0.1, cap_y + BIAS["nbias_cap"]["side"] + 0.6)

    # take VDD from the top plates down to the n-well tie
    block.metal(M3, pmos_right - 0.1, well_tap_y + 0.11, array_left - 0.5, well_tap_y + 0.89)
    block.stack(M3, TM1, array_left - 3.0, well_tap_y + 0.11, array_left - 0.5, well_tap_y + 2.9)
    block.metal(TM1, array_left - 3.0, well_tap_y + 0.11, units_left + 2.0, well_tap_y + 2.9)

    # label the pin route and the supplies
    block.label(M2, "IREF", route_x + 0.02, iref_low, route_x + 1.0, iref_high)
    block.label(M3, "VSS", left_edge + 0.1, tap_y + 0.11, left_edge + 2.0, tap_y + 0.89)
    block.label(M3, "VDD", pmos_left + 0.1, well_tap_y + 0.11, pmos_left + 2.0, well_tap_y + 0.89)

    return block.write(out_folder / "lna_bias.gds")
