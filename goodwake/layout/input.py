"""Layout of lna_input"""

import itertools

from .common import (GATE_METAL, M1, M2, M3, M4, M5, NWELL, PSD, RAIL_HIGH, RAIL_LOW, TM1, Block, Row, isolated_well,
                     mim_array, mos_row, resistor, tie, upper_header_row)

# lna_input sizes, equal to its schematic
DCBLOCK = dict(side=25.8, rows=2, columns=4)
DECAP = dict(side=60.0, rows=1, columns=2)
FEEDBACK = dict(w=2.0, l=2.8)
HEADER = dict(w=520.0, ng=104, l=0.13)     # in two rows
FOOTER = dict(w=170.0, ng=34, l=0.13)
LENGTH = "0.13u"

# inverter rows, load at the centre and replica at the right end: kind, finger width, strip nets, gate nets
# A run of gates on the net of one of its own strips (dummies, load, replica) is tied to it away from the bars.
S, D, X, T = "VSS_SWITCHED", "VDD_SWITCHED", "VX", "TRIP"
ROWS = {
    "inverter_nmos": ("nmos", 5.0, [S] + [S, X] * 19, [S] + ["GATE"] * 18 + [X] + ["GATE"] * 18),
    "compare": ("nmos", 2.5, ["SENSED", S], [T]),
    "replica_nmos": ("nmos", 5.0, [S, T, S, S], [T, T, S]),
    "inverter_pmos": ("pmos", 5.0, [D] + [D, X] * 28 + [D], [D] + ["GATE"] * 27 + [X, X] + ["GATE"] * 27),
    "replica_pmos": ("pmos", 5.0, [T, D, T, D, D], [T, T, T, D]),
}


def draw_fingers(row, name, kind, width, strips, gates):
    # place the PCell 0.5 um right of the row's last one, against the channel
    block, x = row.block, 0.0 if row.right is None else row.right + 0.5
    side, far = ("top", "bottom") if kind == "nmos" else ("bottom", "top")
    bottom = row.y + (5.0 - width if side == "top" else 0.0)
    top = bottom + width
    block.device(name, kind, w=f"{width * len(gates):.3f}u", l=LENGTH, ng=len(gates))
    block.place(name, x, bottom)
    centres = [x + 0.15 + index * row.pitch for index in range(len(strips))]
    row.left, row.right = 0.0, centres[-1] + 0.15

    # tie the strips to their rails
    for net in set(strips):
        row.rail(net, x, row.right)
    for centre, net in zip(centres, strips):
        low, high = row.rail_span(net)
        block.metal(M1, centre - 0.08, min(bottom, low), centre + 0.08, max(top, high))
        row.strap(centre, net)

    # bar each run of gates, or tie it to the first strip of its own net
    for net, run in itertools.groupby(range(len(gates)), key=gates.__getitem__):
        run = list(run)
        first, last = centres[run[0]] + 0.255, centres[run[-1]] + 0.255
        tie = next((i for i in [*run[1:], run[-1] + 1, run[0]] if strips[i] == net), None)
        if tie is None:
            # Widen the Metal1 bar, which over one finger is below the least area.
            bar = row.gate_bar(first, last, bottom, top, side)
            block.metal(M1, bar[0] - 0.1, bar[1] + 0.015, bar[2] + 0.1, bar[3] - 0.015)
        else:
            row.poly_contact(first, last, bottom, top, far)
            low, high = row.bar_span(bottom, top, far, GATE_METAL)
            strip = centres[tie]
            block.metal(M1, min(first - 0.15, strip - 0.08), low, max(last + 0.15, strip + 0.08), high)
            block.metal(M1, strip - 0.08, min(low, bottom), strip + 0.08, max(high, top))
    return x, row.right


def build_input(out_folder):
    block = Block("lna_input", out_folder)

    # stack the rows from the footer up
    well_bottom = 5.0 + 1.7                    # inner edge of the isolbox, above the footer
    nmos_y, well_top, pmos_y = well_bottom + 2.6, well_bottom + 8.4, well_bottom + 10.05
    header_low_y, header_high_y = pmos_y + 7.45, pmos_y + 13.11

    # place the footer and the two header rows, which share the ENB poly bar, and bring ENI and ENB out to the left
    header = dict(HEADER, w=HEADER["w"] / 2, ng=HEADER["ng"] // 2)
    row_footer, eni_bar = mos_row(block, "footer", "nmos", FOOTER, 0.0, 0.0, "VSS", S, "ENI", "bottom")
    row_low, enb_bar = mos_row(block, "header", "pmos", header, 0.0, header_low_y, "VDD", D, "ENB", "top", (D, "VDD"))
    for bar in (eni_bar, enb_bar):
        block.metal(M2, -3.0, bar[1], bar[2], bar[3])
    row_high = upper_header_row(block, row_low, header, header_low_y, header_high_y, header_high_y + 5.9, D)

    # place the inverter rows PCell after PCell, and join their supply rails and pSD
    row_n, row_p = Row(block, nmos_y, S, X), Row(block, pmos_y, X, D)
    row_n.rails.update(SENSED=RAIL_HIGH, TRIP=RAIL_HIGH)
    row_p.rails[T] = RAIL_LOW
    spans = {name: draw_fingers(row_n if device[0] == "nmos" else row_p, name, *device)
             for name, device in ROWS.items()}
    row_n.draw_rails([S])
    row_p.draw_rails([D])
    block.rect(PSD, 0.0, pmos_y - 0.3, row_p.right, pmos_y + 5.3)

    # tie the substrate, and merge the switched supplies into plates
    tie(block, "substrate_tap", "ptap1", 0.0, row_footer.right, -2.0)
    block.metal(M3, 0.0, -1.89, row_footer.right, RAIL_LOW[1])
    block.metals(M2, M3, 0.0, pmos_y + RAIL_HIGH[0], row_p.right, header_low_y + RAIL_LOW[1])
    block.metals(M2, M3, 0.0, RAIL_HIGH[0], row_footer.right, nmos_y + RAIL_LOW[1])

    # draw the isolbox and the n-well on VNW
    inner_left, inner_right, pwell_tap_y = isolated_well(block, row_n.right, nmos_y, well_bottom, well_top, -0.5,
                                                         notch=True)
    block.rect(NWELL, inner_left - 1.05, well_top, max(row_p.right + 0.81, inner_right + 1.05), pmos_y + 5.31)

    # join the gate bars, and TRIP from the replica NMOS rail to the replica PMOS rail beyond them
    channel = (nmos_y + 5.0 + GATE_METAL[0] - 0.015, pmos_y - GATE_METAL[0] + 0.015)
    block.metal(M2, -7.5, channel[0], spans["inverter_nmos"][1], channel[1])
    trip = (spans["compare"][0], channel[0], row_p.right, pmos_y - 0.8)
    block.metal(M2, *trip)
    block.metal(M2, spans["replica_nmos"][0], nmos_y + RAIL_HIGH[0], spans["replica_nmos"][1], trip[3])
    block.metal(M2, spans["replica_pmos"][0], trip[1], row_p.right, pmos_y + RAIL_LOW[1])

    # strap VX and the header rails on Metal4
    for lower, upper, nets, end in ((row_n, row_p, [X], spans["inverter_nmos"][1] - 1.0),
                                    (row_low, row_high, ["VDD", D], row_low.right - 0.3)):
        for index in range(int((end - 1.8) / 2.3) + 1):
            x, net = 0.3 + index * 2.3, nets[index % len(nets)]
            (low, high), (low_h, high_h) = lower.rail_span(net), upper.rail_span(net)
            block.metal(M4, x, low, x + 1.5, high_h)
            block.vias(M3, M4, x, low, x + 1.5, high)
            block.vias(M3, M4, x, low_h, x + 1.5, high_h)

    # place the feedback resistor between VX and GATE
    resistor_x, resistor_y = inner_left - 1.05 - 1.6 - 2.2, (channel[0] + channel[1]) / 2 + 0.28
    resistor(block, "feedback", resistor_x, resistor_y, FEEDBACK["w"], FEEDBACK["l"])
    vx_low, vx_high = row_p.rail_span("VX")
    block.metal(M2, resistor_x, vx_low, 0.0, vx_high)
    block.metal(M2, resistor_x, resistor_y + 2.8, resistor_x + 2.0, vx_high)

    # place the DC block units left of it, and take GATE down from their top plates
    unit, rows, columns = DCBLOCK["side"], DCBLOCK["rows"], DCBLOCK["columns"]
    array_right = resistor_x - 3.5 - 0.6
    array_left = array_right - columns * (unit + 1.2)
    array_bottom = (channel[0] + channel[1]) / 2 - rows * (unit + 1.2) / 2
    mim_array(block, "dcblock", unit, rows, columns, array_left, array_bottom)
    stack_x = array_right + 0.9
    block.metal(TM1, array_right - 14.0, channel[0] - 1.0, stack_x + 2.5, channel[1] + 1.0)
    block.stack(M2, TM1, stack_x, channel[0] - 1.0, stack_x + 2.5, channel[1] + 1.0)
    block.metal(M2, stack_x, channel[0], resistor_x + 2.0, channel[1])

    # place the decoupling units above the header, and bring VSS up the trunk field to their Metal5 plate
    unit, rows, columns = DECAP["side"], DECAP["rows"], DECAP["columns"]
    decap_left, decap_bottom = 33.0 - columns * (unit + 1.2), 43.2
    mim_array(block, "decap", unit, rows, columns, decap_left, decap_bottom)
    block.stack(M3, M5, 0.0, -1.85, 16.5, -0.65)
    block.metal(M5, -5.7, -1.85, 0.4, decap_bottom + 1.0)

    # take VDD_SWITCHED up the right end to the top plates
    # Keep the column 0.6 um above the core's VX pad and right of its VDD stack, which are on Metal4 too.
    block.vias(M3, M4, 27.4, 19.65, 32.0, header_low_y + RAIL_LOW[1])
    block.metal(M4, 27.4, 19.65, 32.0, decap_bottom - 0.6)
    block.stack(M4, TM1, 27.4, 39.5, 32.0, decap_bottom - 0.6)
    block.metal(TM1, 27.4, 39.5, 32.0, decap_bottom + 1.2)

    # label the ports and inner nets
    print("labelling", flush=True)
    block.label(M5, "RFI", array_left, array_bottom, array_left + 4.0, array_bottom + 4.0)
    block.label(M3, "VX", 0.0, vx_low, 2.0, vx_high)
    block.label(M2, "ENI", -3.0, eni_bar[1], -2.0, eni_bar[3])
    block.label(M2, "ENB", -3.0, enb_bar[1], -2.0, enb_bar[3])
    block.label(M1, "VNW", inner_left + 2.0, well_bottom - 0.68, inner_left + 4.0, well_bottom - 0.4)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)
    block.label(M3, "VDD", 0.0, header_high_y + RAIL_HIGH[0], 2.0, header_high_y + RAIL_HIGH[1])
    block.label(M3, "VSS", 0.0, RAIL_LOW[0], 2.0, RAIL_LOW[1])
    block.label(M2, "GATE", stack_x, channel[0], stack_x + 1.0, channel[1], port=False)
    block.label(M3, "SENSED", spans["compare"][0], nmos_y + 2.7, spans["compare"][1], nmos_y + 4.7)
    block.label(M2, "TRIP", *trip, port=False)

    return block.write(out_folder / "lna_input.gds")
