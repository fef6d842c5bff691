"""Layout of lna_bias"""

import sys
import time

from .common import (
    Block, M1, M2, M3, M4, M5, NWELL, RAIL_HIGH, RAIL_LOW, Row, TM1, TRACK_PITCH, TRACK_WIDTH, finger_width,
    mim_array, refuse_shorts, write_block,
)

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
BIAS_NMOS = [
    ("nand_nmos", "KICKN", "NANDN", "NANDN", "KICKN", "ENI"), ("nand_nmos", "VSS", "NANDN", "VSS", "NANDN", "SENSEN"),
    ("nbias_sense_nmos", "VSS", "SENSEN", "VSS", "SENSEN", "NBIAS"),
    ("power_down", "VSS", "NBIAS", "VSS", "NBIAS", "ENB"),
    ("enable_nmos", "VSS", "ENB", "VSS", "ENB", "EN"), ("enable_nmos", "VSS", "ENI", "VSS", "ENI", "ENB"),
    ("power_down", "VSS", "VCAS", "VSS", "VCAS", "ENB"),
    ("cascode_reference", "VSS", "CASP", "VSS", "CASP", "NBIAS"),
    ("vcas_sense_nmos", "VSS", "SENSEC", "VSS", "SENSEC", "VCAS"),
    ("nand_nmos", "VSS", "NANDC", "VSS", "NANDC", "SENSEC"), ("nand_nmos", "KICKC", "NANDC", "NANDC", "KICKC", "ENI"),
    ("cascode_diode", "VSS", "CASD", "VSS", "CASD", "CASD"),
]
# Space the NBIAS switch 5 um from the sense inverter, so that the stubs of both
# switches clear the PMOS stubs that come down above them.
BIAS_NMOS_GAPS = {3: 5.0}
BIAS_PMOS = [
    ("kick", "KICKNS", "NBIAS", "KICKNS", "NBIAS", "KICKN"), ("kick_enable", "KICKNS", "VDD", "VDD", "KICKNS", "ENB"),
    ("nand_pmos", "KICKN", "VDD", "VDD", "KICKN", "ENI"), ("nand_pmos", "KICKN", "VDD", "VDD", "KICKN", "SENSEN"),
    ("nbias_sense_pmos", "SENSEN", "VDD", "VDD", "SENSEN", "NBIAS"),
    ("enable_pmos", "ENB", "VDD", "VDD", "ENB", "EN"), ("enable_pmos", "ENI", "VDD", "VDD", "ENI", "ENB"),
    ("mirror_off", "CASP", "VDD", "VDD", "CASP", "ENI"), ("mirror_diode", "CASP", "VDD", "VDD", "CASP", "CASP"),
    ("mirror", "VCAS", "VDD", "VDD", "VCAS", "CASP"), ("vcas_sense_pmos", "SENSEC", "VDD", "VDD", "SENSEC", "VCAS"),
    ("nand_pmos", "KICKC", "VDD", "VDD", "KICKC", "SENSEC"), ("nand_pmos", "KICKC", "VDD", "VDD", "KICKC", "ENI"),
    ("kick_enable", "KICKCS", "VDD", "VDD", "KICKCS", "ENB"), ("kick", "KICKCS", "VCAS", "KICKCS", "VCAS", "KICKC"),
]

# channel tracks of lna_bias, counted from the NMOS row up
# Nets that share a track must have spans that do not overlap.
BIAS_TRACKS = {"NBIAS": 0, "SENSEN": 1, "SENSEC": 1, "KICKN": 2, "KICKC": 2, "ENB": 3, "EN": 4,
               "ENI": 5, "VCAS": 6, "CASP": 7}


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
            block.device(size, kind, w=f"{device['w']}u", l=f"{device['l']}u", ng=device["ng"])
    for size in ("pin_route", "cascode_resistor"):
        block.device(size, "rppd", w=f"{BIAS[size]['w']}u", l=f"{BIAS[size]['l']}u", b="0")
    for size in ("nbias_cap", "vcas_cap", "decap"):
        block.device(size, "cmim", w=f"{BIAS[size]['side']}u", l=f"{BIAS[size]['side']}u")

    # place both rows with a channel of tracks between their gate bars
    print("placing and wiring", flush=True)
    nmos_y, pmos_y, tap_y, well_tap_y = 0.0, 14.0, -2.0, 19.0
    channel_y = nmos_y + 5.0 + 0.475 + 0.45
    shapes, landed = [], {}

    def track(net):
        low = channel_y + BIAS_TRACKS[net] * TRACK_PITCH
        return low, low + TRACK_WIDTH

    # Put a stub over one of its own net on the same layer where the two would
    # overlap, or else 0.6 um aside, because offset vias at the track break V3.a and M4.b.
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

    def draw_row(entries, y, gate_side, x, gaps=None):
        placed, upward = [], gate_side == "top"
        for index, (size, low, high, source, drain, gate) in enumerate(entries):
            device = BIAS[size]
            finger, x = finger_width(device), x + (gaps or {}).get(index, 0.0)
            row = Row(block, y, low, high, device["l"])
            bar = row.mos(size, x, device["ng"], finger, source, drain, gate, gate_side,
                          offset=5.0 - finger if upward else 0.0)
            row.draw_rails()
            entry = dict(row=row, low=low, high=high, stubs={})

            # join rails to the left neighbour's and to the ties
            for position, net in (("low", low), ("high", high)):
                if placed and placed[-1][position] == net:
                    rail_low, rail_high = row.rail_span(net)
                    for level in (M2, M3):
                        block.metal(level, placed[-1]["row"].right, rail_low, row.left, rail_high)
            if low == "VSS":
                block.metal(M3, row.left, tap_y + 0.11, row.right, y + RAIL_LOW[1])
            if high == "VDD":
                for level in (M2, M3):
                    block.metal(level, row.left, y + RAIL_HIGH[0], row.right, well_tap_y + 0.89)

            # tie a diode's gate to its drain, and widen single gates to the least Metal1 area (M1.d)
            if gate in (low, high):
                block.metal(M2, bar[0], bar[1], bar[2], y + (RAIL_HIGH[1] - 0.1 if upward else RAIL_LOW[0] + 0.1))
            if bar[2] - bar[0] < 0.35:
                middle = (bar[0] + bar[2]) / 2
                block.metal(M1, middle - 0.18, bar[1] + 0.015, middle + 0.18, bar[3] - 0.015)

            # drop the gate stub on Metal2 and the drain stubs on Metal4 to the tracks
            if gate in BIAS_TRACKS and gate not in (low, high):
                track_low, track_high = track(gate)
                x0 = stub_x(gate, M2, bar[0], bar[0], bar[2])
                y0, y1 = (bar[3], track_high) if upward else (track_low, bar[1])
                block.metal(M2, x0, y0, x0 + 0.3, y1)
                block.vias(M2, M3, x0, track_low, x0 + 0.3, track_high)
                shapes.append((M2, x0, y0, x0 + 0.3, y1, gate))
            for net in (net for net in (low, high) if net in BIAS_TRACKS):
                track_low, track_high = track(net)
                rail_low, rail_high = row.rail_span(net)
                x0 = stub_x(net, M4, row.right - 0.35, row.left, row.right)
                y0, y1 = (rail_low, track_high) if upward else (track_low, rail_high)
                block.metal(M4, x0, y0, x0 + 0.3, y1)
                for low_y, high_y in ((rail_low, rail_high), (track_low, track_high)):
                    block.vias(M3, M4, x0, low_y, x0 + 0.3, high_y)
                shapes.append((M4, x0, y0, x0 + 0.3, y1, net))
                entry["stubs"][net] = (x0, x0 + 0.3)
            placed.append(entry)
            x = row.right + 1.0
        return placed

    # Start the PMOS row further left, so that the ENI gate stub of the first NAND
    # clears the KICKN gate stub of the kick device above it.
    nmos = draw_row(BIAS_NMOS, nmos_y, "top", 0.0, BIAS_NMOS_GAPS)
    pmos = draw_row(BIAS_PMOS, pmos_y, "bottom", -0.8)

    # tie the substrate below the NMOS row and the n-well above the PMOS row
    left_edge, pmos_left, pmos_right = -8.0, pmos[0]["row"].left, pmos[-1]["row"].right
    resistor, resistor_x = BIAS["cascode_resistor"], max(nmos[-1]["row"].right, pmos_right) + 2.0
    nbias_cap, vcas_cap = BIAS["nbias_cap"]["side"], BIAS["vcas_cap"]["side"]
    nbias_cap_x, array_bottom = -1.0, -2.5
    vcas_cap_x = nbias_cap_x + nbias_cap + 1.2
    array_left = max(vcas_cap_x + vcas_cap + 0.6, resistor_x + resistor["w"] + 6.0)
    block.device("substrate_tap", "ptap1", w=f"{array_left + 2.5 - left_edge:.2f}u", l="1u")
    block.place("substrate_tap", left_edge, tap_y)
    block.stack(M1, M3, left_edge + 0.1, tap_y + 0.11, array_left + 2.4, tap_y + 0.89)
    block.stack(M3, M5, array_left + 0.2, tap_y + 0.11, array_left + 2.4, tap_y + 0.89)
    block.device("well_tap", "ntap1", w=f"{pmos_right - pmos_left:.2f}u", l="1u")
    block.place("well_tap", pmos_left, well_tap_y)
    block.stack(M1, M3, pmos_left + 0.1, well_tap_y + 0.11, pmos_right - 0.1, well_tap_y + 0.89)
    block.rect(NWELL, pmos_left - 1.0, pmos_y - 1.0, pmos_right + 1.0, well_tap_y + 1.24)

    # place the cascode resistor right of the rows, CASD below and VCAS above
    resistor_y, resistor_w, resistor_l = 3.2, resistor["w"], resistor["l"]
    block.place("cascode_resistor", resistor_x, resistor_y)
    heads = [(resistor_y - 0.43, resistor_y - 0.13), (resistor_y + resistor_l + 0.13, resistor_y + resistor_l + 0.43)]
    for (low, high), entry in zip(heads, (nmos[-1], pmos[-1])):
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
    cap_y, landing_y = well_tap_y + 1.24 + 4.4, well_tap_y + 2.0
    for entry, cap, cap_x, net in ((pmos[0], "nbias_cap", nbias_cap_x, "NBIAS"),
                                   (pmos[-1], "vcas_cap", vcas_cap_x, "VCAS")):
        block.place(cap, cap_x, cap_y)
        x0, x1 = entry["stubs"][net]
        middle = x0 + 0.15
        block.metal(M4, x0, pmos_y + RAIL_HIGH[0], x1, landing_y)
        block.stack(M4, TM1, middle - 1.25, landing_y, middle + 1.25, landing_y + 2.0)
        block.metal(TM1, middle - 1.25, landing_y, middle + 1.25, cap_y + 2.0)
        shapes.append((M4, x0, pmos_y + RAIL_HIGH[0], x1, landing_y, net))

    # place the decoupling units on one VSS plate, joined to the caps' plates
    decap = BIAS["decap"]
    units_left = array_left + 2.5
    array_top = mim_array(block, "decap", decap["side"], decap["rows"], decap["columns"], units_left,
                          array_bottom)[1]
    block.metal(M5, array_left, array_bottom, units_left, array_top)
    block.metal(M5, nbias_cap_x - 0.6, cap_y - 0.6, array_left + 0.1, cap_y + nbias_cap + 0.6)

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

    return write_block(block, out_folder / "lna_bias.gds", started)
