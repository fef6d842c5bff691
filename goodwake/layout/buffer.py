"""Layout of lna_buffer"""

import time

from .common import (
    Block, M1, M2, M3, M4, M5, NWELL, RAIL_HIGH, RAIL_LOW, Row, TM1, finger_width, mim_array, upper_header_row,
    write_block,
)

# lna_buffer sizes, equal to its schematic except where noted
BUFFER = {
    "stopper": dict(w=6.0, l=0.5), "header": dict(w=160.0, ng=40), "follower": dict(w=320.0, ng=80),
    # Mim.g allows at most 5625 um2 in one MIM, so the 82 um square is drawn
    # as four 41 um units in parallel.
    "bypass": dict(side=41.0, rows=2, columns=2),
    "pulldown": dict(w=8.0, ng=2), "length": 0.13,
    # The reference diode is one more finger at the right end of the sink.
    "sink": dict(w=200.0, ng=40, l=1.0),
}


def build_buffer(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_buffer"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_buffer", pcells)
    stopper, header, bypass, sink = BUFFER["stopper"], BUFFER["header"], BUFFER["bypass"], BUFFER["sink"]
    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    for name, kind in (("follower", "nmos"), ("header", "pmos"), ("pulldown", "nmos")):
        block.device(name, kind, w=f"{BUFFER[name]['w']}u", l=f"{BUFFER['length']}u", ng=BUFFER[name]["ng"])
    block.device("sink", "nmos", w=f"{finger_width(sink) * (sink['ng'] + 3):.3f}u", l=f"{sink['l']}u",
                 ng=sink["ng"] + 3)
    block.device("stopper", "rppd", w=f"{stopper['w']}u", l=f"{stopper['l']}u", b="0")
    block.device("bypass", "cmim", w=f"{bypass['side']}u", l=f"{bypass['side']}u")

    # stack the rows from the sink up
    print("placing and wiring", flush=True)
    sink_y, follower_y, header_low_y, header_high_y = 0.0, 5.4, 11.0, 16.66   # header rows share a poly bar

    # place a device with its gate bar on top and its fingers ending at the row's top
    def top_gated(name, row, x, source, drain, gate):
        width = finger_width(BUFFER[name])
        return row.mos(name, x, BUFFER[name]["ng"], width, source, drain, gate, "top", offset=5.0 - width)

    # Place the sink, the diode at its right end and a dummy on each side. The
    # diode's drain and the dummy beyond it are NBIAS, so the sink's rails stop
    # short of their strips, which join the gate bar on Metal2.
    row_sink = Row(block, sink_y, "VSS", "RFOUT", sink["l"])
    row_sink.rails["NBIAS"] = RAIL_LOW
    strips = ["VSS"] + ["VSS", "RFOUT"] * (sink["ng"] // 2) + ["VSS", "NBIAS", "NBIAS"]
    nbias_bar = row_sink.mos("sink", 0.0, sink["ng"] + 1, finger_width(sink), "VSS", "RFOUT", "NBIAS",
                             "bottom", dummies=1, strip_nets=strips)
    vss_end, nbias_x = 0.35 + (len(strips) - 3) * row_sink.pitch, (len(strips) - 2) * row_sink.pitch - 0.45
    for net, end in (("VSS", vss_end), ("RFOUT", vss_end - row_sink.pitch)):
        low, high = row_sink.rail_span(net)
        for level in (M2, M3):
            block.metal(level, 0.0, low, end, high)
    block.metal(M2, nbias_x, nbias_bar[1], row_sink.right + 0.15, sink_y + RAIL_LOW[1])
    block.metal(M3, nbias_x, sink_y + RAIL_LOW[0], row_sink.right + 0.15, sink_y + RAIL_LOW[1])

    # place the pull-down beyond the diode
    row_pulldown = Row(block, sink_y, "VSS", "RFOUT")
    pulldown_bar = top_gated("pulldown", row_pulldown, row_sink.right + 1.0, "VSS", "RFOUT", "ENB")
    row_pulldown.draw_rails()

    # place the follower, its source rail facing the sink's drains
    row_follower = Row(block, follower_y, "RFOUT", "drain")
    gate_bar = top_gated("follower", row_follower, 0.0, "RFOUT", "drain", "gate")
    row_follower.draw_rails()

    # Join the RFOUT rails, and reach the pull-down on Metal3 above the diode.
    for level in (M2, M3):
        block.metal(level, 0.0, sink_y + RAIL_HIGH[0], row_follower.right, follower_y + RAIL_LOW[1])
    block.metal(M3, row_follower.right - 1.0, follower_y + RAIL_LOW[0], row_pulldown.right, follower_y + RAIL_LOW[1])
    block.metal(M3, row_pulldown.left, sink_y + RAIL_HIGH[0], row_pulldown.right, follower_y + RAIL_LOW[1])

    # place the header in two rows that share the ENB poly bar
    row_low = Row(block, header_low_y, "drain", "stack")
    enb_bar = top_gated("header", row_low, 0.0, "drain", "stack", "ENB")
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
    block.vias(M1, M3, 0.1, tap_y + 0.11, row_low.right - 0.1, tap_y + 0.89)
    well_top = tap_y + 1.24
    block.rect(NWELL, -0.81, header_low_y + 5.0 - finger_width(header) - 0.31, row_low.right + 0.81, well_top)

    # tie the substrate below the sink, with a riser to the bypass at the right
    tap_y = sink_y - 2.0
    riser_x = row_pulldown.right + 1.5
    block.device("substrate_tap", "ptap1", w=f"{riser_x + 2.5:.2f}u", l="1u")
    block.place("substrate_tap", 0.0, tap_y)
    block.stack(M1, M3, 0.1, tap_y + 0.11, riser_x + 2.4, tap_y + 0.89)
    for x0, x1 in ((0.0, vss_end), (row_pulldown.left, row_pulldown.right)):
        block.metal(M3, x0, tap_y + 0.11, x1, sink_y + RAIL_LOW[1])
    block.stack(M3, M5, riser_x, tap_y + 0.11, riser_x + 2.4, sink_y + RAIL_HIGH[1])

    # bring NBIAS and ENB out to the left, and run ENB down to the pull-down gate
    block.metal(M2, -3.0, nbias_bar[1], nbias_bar[2], nbias_bar[3])
    block.metal(M2, -3.0, enb_bar[1], pulldown_bar[2], enb_bar[3])
    block.metal(M2, pulldown_bar[0], pulldown_bar[1], pulldown_bar[2], enb_bar[3])

    # place the gate stopper left of the follower, gate above and GOUT below
    stopper_w, stopper_l, stopper_x = stopper["w"], stopper["l"], -3.0 - stopper["w"]
    stopper_y = (gate_bar[1] + gate_bar[3]) / 2 - stopper_l - 0.28
    block.place("stopper", stopper_x, stopper_y)
    gate_head = (stopper_y + stopper_l + 0.13, stopper_y + stopper_l + 0.43)
    gout_head = (stopper_y - 0.43, stopper_y - 0.13)
    for low, high in (gate_head, gout_head):
        block.vias(M1, M2, stopper_x + 0.02, low, stopper_x + stopper_w - 0.02, high)
    block.metal(M2, stopper_x + 0.02, gate_head[0], gate_bar[0], gate_head[1])
    block.metal(M2, stopper_x - 2.0, gout_head[0], stopper_x + stopper_w - 0.02, gout_head[1])

    # place the bypass units above the rows, their Metal5 plate on the VSS riser
    unit, array_left, array_bottom = bypass["side"], stopper_x - 2.0, well_top + 3.5
    mim_array(block, "bypass", unit, bypass["rows"], bypass["columns"], array_left, array_bottom)
    block.metal(M5, riser_x, tap_y + 0.11, riser_x + 2.4, array_bottom)

    # Take drain up to the top plates on Metal4 beside the header, where Metal3
    # would be a wide plate 0.4 um from the RFOUT rail (M3.f).
    drain_x0, drain_x1, stack_y = row_low.right + 1.5, row_follower.right - 0.5, array_bottom - 4.0
    drain_low, drain_high = row_follower.rail_span("drain")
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
    for net, row in (("VDD", row_high), ("VSS", row_sink), ("drain", row_follower), ("stack", row_low)):
        low, high = row.rail_span(net)
        block.label(M3, net, 0.0, low, 2.0, high, port=net in ("VDD", "VSS"))
    block.label(M2, "gate", stopper_x + 1.0, gate_head[0], stopper_x + 2.0, gate_head[1], port=False)

    return write_block(block, out_folder / "lna_buffer.gds", started)
