"""Layout of lna_input"""

import itertools
import time

from .common import (
    Block, GATE_METAL, M1, M2, M3, M4, M5, NBULAY, NWELL, PSD, RAIL_HIGH, RAIL_LOW, Row, TM1, VIA_SIZE, VIA_SPACE,
    VIAS, isolated_well, mim_array, upper_header_row, write_block,
)

# lna_input sizes, equal to its schematic
DCBLOCK = dict(side=25.8, rows=2, columns=4)
FEEDBACK = dict(w=2.0, l=2.8)
HEADER = dict(w=520.0, ng=104)             # in two rows
FOOTER = dict(w=170.0, ng=34)
LENGTH = "0.13u"

# Inverter rows, with the load at the centre and the replica at the right end, one PCell a line
# as kind, finger width, strip nets and gate nets. A run of gates on a net that one of its own
# strips carries (dummies, load, replica) is tied to that strip on the side away from the bars.
S, D, X, T = "VSS_SWITCHED", "VDD_SWITCHED", "VX", "TRIP"
ROWS = {
    "inverter_nmos": ("nmos", 5.0, [S] + [S, X] * 19, [S] + ["GATE"] * 18 + [X] + ["GATE"] * 18),
    "compare": ("nmos", 2.5, ["SENSED", S], [T]),
    "replica_nmos": ("nmos", 5.0, [S, T, S, S], [T, T, S]),
    "inverter_pmos": ("pmos", 5.0, [D] + [D, X] * 28 + [D], [D] + ["GATE"] * 27 + [X, X] + ["GATE"] * 27),
    "replica_pmos": ("pmos", 5.0, [T, D, T, D, D], [T, T, T, D]),
}


def draw_fingers(row, name, x, kind, width, strips, gates, side):
    block = row.block
    block.device(name, kind, w=f"{width * len(gates):.3f}u", l=LENGTH, ng=len(gates))
    bottom = row.y + (5.0 - width if side == "top" else 0.0)
    top = bottom + width
    block.place(name, x, bottom)
    centres = [x + 0.15 + index * row.pitch for index in range(len(strips))]
    row.left, row.right = 0.0, centres[-1] + 0.15
    for net, level in itertools.product(set(strips), (M2, M3)):
        block.metal(level, x, row.rail_span(net)[0], row.right, row.rail_span(net)[1])
    for centre, net in zip(centres, strips):
        low, high = row.rail_span(net)
        block.metal(M1, centre - 0.08, min(bottom, low), centre + 0.08, max(top, high))
        block.metal(M1, centre - 0.105, low, centre + 0.105, high)
        for level in (M1, M2):
            block.cuts(VIAS[level], centre - 0.095, low + 0.05, centre + 0.095, high - 0.05, VIA_SIZE, VIA_SPACE)

    # bar each run of gates, or tie it to the first strip of its own net
    far = "bottom" if side == "top" else "top"
    for net, run in itertools.groupby(range(len(gates)), key=gates.__getitem__):
        run = list(run)
        first, last = centres[run[0]] + 0.255, centres[run[-1]] + 0.255
        tie = next((i for i in [*run[1:], run[-1] + 1, run[0]] if strips[i] == net), None)
        if tie is None:
            # widen the Metal1 bar, which over one finger is below the least area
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
    started = time.time()
    block = Block("lna_input", out_folder / "pcells" / "lna_input")
    block.pcell_folder.mkdir(parents=True, exist_ok=True)

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    header_fingers = HEADER["ng"] // 2
    block.device("header", "pmos", w=f"{HEADER['w'] / 2:.3f}u", l=LENGTH, ng=header_fingers)
    block.device("footer", "nmos", w=f"{FOOTER['w']}u", l=LENGTH, ng=FOOTER["ng"])
    block.device("feedback", "rppd", w=f"{FEEDBACK['w']}u", l=f"{FEEDBACK['l']}u", b="0")
    block.device("dcblock", "cmim", w=f"{DCBLOCK['side']}u", l=f"{DCBLOCK['side']}u")

    # stack the rows from the footer up
    print("placing and wiring", flush=True)
    well_bottom = 5.0 + 1.7                    # inner edge of the isolbox, above the footer
    nmos_y, well_top, pmos_y = well_bottom + 2.6, well_bottom + 8.4, well_bottom + 10.05
    header_low_y, header_high_y = pmos_y + 7.45, pmos_y + 13.11

    # place the footer and bring ENI out to the left
    row_footer = Row(block, 0.0, "VSS", S)
    eni_bar = row_footer.mos("footer", 0.0, FOOTER["ng"], FOOTER["w"] / FOOTER["ng"], "VSS", S, "ENI", "bottom")
    row_footer.draw_rails()
    block.metal(M2, -3.0, eni_bar[1], eni_bar[2], eni_bar[3])

    # place the inverter rows, PCell after PCell with a 0.5 um break, and join their supply rails and pSD
    row_n, row_p = Row(block, nmos_y, S, X), Row(block, pmos_y, X, D)
    row_n.rails.update(SENSED=RAIL_HIGH, TRIP=RAIL_HIGH)
    row_p.rails[T] = RAIL_LOW
    spans = {}
    for name, device in ROWS.items():
        row, side = (row_n, "top") if device[0] == "nmos" else (row_p, "bottom")
        spans[name] = draw_fingers(row, name, 0.0 if row.right is None else row.right + 0.5, *device, side)
    row_n.draw_rails([S])
    row_p.draw_rails([D])
    block.rect(PSD, 0.0, pmos_y - 0.3, row_p.right, pmos_y + 5.3)

    # place the header in two rows that share the ENB poly bar, and bring ENB out to the left
    row_low = Row(block, header_low_y, D, "VDD")
    enb_bar = row_low.mos("header", 0.0, header_fingers, HEADER["w"] / HEADER["ng"], "VDD", D, "ENB", "top")
    row_low.draw_rails()
    block.metal(M2, -3.0, enb_bar[1], enb_bar[2], enb_bar[3])
    row_high = upper_header_row(block, row_low, header_low_y, header_high_y, header_fingers, D)

    # tie the header n-well along the top, and merge the switched supplies into plates
    tap_y = header_high_y + 5.9
    block.device("header_tap", "ntap1", w=f"{row_low.right:.2f}u", l="1u")
    block.place("header_tap", 0.0, tap_y)
    block.rect(NWELL, -0.31 - 0.5, header_low_y - 0.31, row_low.right + 0.81, tap_y + 1.24)
    for level in (M2, M3):
        block.metal(level, row_low.left, header_high_y + RAIL_HIGH[0], row_low.right, tap_y + 0.89)
        block.vias(level - 1, level, 0.1, tap_y + 0.11, row_low.right - 0.1, tap_y + 0.89)
        block.metal(level, 0.0, pmos_y + RAIL_HIGH[0], row_low.right, header_low_y + RAIL_LOW[1])
        block.metal(level, 0.0, RAIL_HIGH[0], row_footer.right, nmos_y + RAIL_LOW[1])

    # draw the isolbox and the n-well on VNW
    inner_left, inner_right, pwell_tap_y = isolated_well(block, row_n.right, nmos_y, well_bottom, well_top, -0.5)
    block.rect(NWELL, inner_left - 1.05, well_top, max(row_p.right + 0.81, inner_right + 1.05), pmos_y + 5.31)
    # The kit grows nBuLay under any n-well wider than 3 um, which would leave
    # a notch under 1.5 um (NBL.b) above the isolbox, so close that gap.
    block.rect(NBULAY, inner_left - 0.05, well_top + 0.6, inner_right + 0.65, well_top + 1.05)

    # tie the substrate below the footer
    block.device("substrate_tap", "ptap1", w=f"{row_footer.right:.2f}u", l="1u")
    block.place("substrate_tap", 0.0, -2.0)
    block.stack(M1, M3, 0.1, -1.89, row_footer.right - 0.1, -1.11)
    block.metal(M3, 0.0, -1.89, row_footer.right, RAIL_LOW[1])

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
    resistor_x = inner_left - 1.05 - 1.6 - 2.2
    resistor_y = (channel[0] + channel[1]) / 2 + 0.28
    block.place("feedback", resistor_x, resistor_y)
    for head in (-0.43, 2.93):
        block.vias(M1, M2, resistor_x + 0.02, resistor_y + head, resistor_x + 1.98, resistor_y + head + 0.3)
    vx_low, vx_high = row_p.rail_span("VX")
    block.metal(M2, resistor_x, vx_low, 0.0, vx_high)
    block.metal(M2, resistor_x, resistor_y + 2.8, resistor_x + 2.0, vx_high)

    # place the DC block units
    unit, rows, columns = DCBLOCK["side"], DCBLOCK["rows"], DCBLOCK["columns"]
    array_right = resistor_x - 3.5 - 0.6
    array_left = array_right - columns * (unit + 1.2)
    array_bottom = (channel[0] + channel[1]) / 2 - rows * (unit + 1.2) / 2
    mim_array(block, "dcblock", unit, rows, columns, array_left, array_bottom)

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
    block.label(M1, "VNW", inner_left + 2.0, well_bottom - 0.68, inner_left + 4.0, well_bottom - 0.4)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)
    block.label(M3, "VDD", 0.0, header_high_y + RAIL_HIGH[0], 2.0, header_high_y + RAIL_HIGH[1])
    block.label(M3, "VSS", 0.0, RAIL_LOW[0], 2.0, RAIL_LOW[1])
    block.label(M2, "GATE", stack_x, channel[0], stack_x + 1.0, channel[1], port=False)
    block.label(M3, "SENSED", spans["compare"][0], nmos_y + 2.7, spans["compare"][1], nmos_y + 4.7)
    block.label(M2, "TRIP", *trip, port=False)

    return write_block(block, out_folder / "lna_input.gds", started)
