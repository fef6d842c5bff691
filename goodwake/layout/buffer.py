"""Layout of lna_buffer"""

from .common import (M2, M3, M4, M5, RAIL_HIGH, RAIL_LOW, TM1, Block, Row, finger_width, mim_array, mos_row,
                     resistor, tie, upper_header_row)

# lna_buffer sizes, equal to its schematic except where noted
BUFFER = {
    "stopper": dict(w=6.0, l=0.5), "header": dict(w=160.0, ng=40, l=0.13), "follower": dict(w=320.0, ng=80, l=0.13),
    # Mim.g allows at most 5625 um2 in one MIM, so the 82 um square is drawn as four 41 um units in parallel.
    "bypass": dict(side=41.0, rows=2, columns=2),
    "pulldown": dict(w=8.0, ng=2, l=0.13),
    # The reference diode is one more finger at the right end of the sink.
    "sink": dict(w=200.0, ng=40, l=1.0),
}


def build_buffer(out_folder):
    block = Block("lna_buffer", out_folder)
    stopper, bypass, sink, header = BUFFER["stopper"], BUFFER["bypass"], BUFFER["sink"], BUFFER["header"]
    sink_y, follower_y, header_low_y, header_high_y = 0.0, 5.4, 11.0, 16.66   # header rows share a poly bar
    well_tap_y = header_high_y + 5.0

    # Place the sink, the diode at its right end and a dummy on each side. The diode's drain and the dummy beyond it are
    # NBIAS, so the sink's rails stop short of their strips, which join the gate bar on Metal2.
    block.device("sink", "nmos", w=f"{finger_width(sink) * (sink['ng'] + 3):.3f}u", l=f"{sink['l']}u",
                 ng=sink["ng"] + 3)
    row_sink = Row(block, sink_y, "VSS", "RFOUT", sink["l"])
    row_sink.rails["NBIAS"] = RAIL_LOW
    strips = ["VSS"] + ["VSS", "RFOUT"] * (sink["ng"] // 2) + ["VSS", "NBIAS", "NBIAS"]
    nbias_bar = row_sink.mos("sink", 0.0, sink["ng"] + 1, finger_width(sink), "VSS", "RFOUT", "bottom",
                             dummies=1, strip_nets=strips)
    vss_end, nbias_x = 0.35 + (len(strips) - 3) * row_sink.pitch, (len(strips) - 2) * row_sink.pitch - 0.45
    row_sink.rail("VSS", 0.0, vss_end)
    row_sink.rail("RFOUT", 0.0, vss_end - row_sink.pitch)
    block.metal(M2, nbias_x, nbias_bar[1], row_sink.right + 0.15, sink_y + RAIL_LOW[1])
    block.metal(M3, nbias_x, sink_y + RAIL_LOW[0], row_sink.right + 0.15, sink_y + RAIL_LOW[1])

    # place the pull-down beyond the diode, the follower above the sink and the header in two rows under its tie
    row_pulldown, pulldown_bar = mos_row(block, "pulldown", "nmos", BUFFER["pulldown"], row_sink.right + 1.0, sink_y,
                                         "VSS", "RFOUT", "ENB", "top")
    row_follower, gate_bar = mos_row(block, "follower", "nmos", BUFFER["follower"], 0.0, follower_y,
                                     "RFOUT", "drain", "gate", "top")
    row_low, enb_bar = mos_row(block, "header", "pmos", header, 0.0, header_low_y, "drain", "stack", "ENB", "top")
    row_high = upper_header_row(block, row_low, header, header_low_y, header_high_y, well_tap_y, "stack")

    # Join the RFOUT rails, and reach the pull-down on Metal3 above the diode.
    block.metals(M2, M3, 0.0, sink_y + RAIL_HIGH[0], row_follower.right, follower_y + RAIL_LOW[1])
    block.metal(M3, row_follower.right - 1.0, follower_y + RAIL_LOW[0], row_pulldown.right, follower_y + RAIL_LOW[1])
    block.metal(M3, row_pulldown.left, sink_y + RAIL_HIGH[0], row_pulldown.right, follower_y + RAIL_LOW[1])

    # Join drain and stack on Metal3 only, because the gate bars below them are Metal2.
    for low_y, high_y in ((follower_y, header_low_y), (header_low_y, header_high_y)):
        block.metal(M3, 0.0, low_y + RAIL_HIGH[0], row_low.right, high_y + RAIL_LOW[1])

    # tie the substrate below the sink
    tap_y, riser_x = sink_y - 2.0, row_pulldown.right + 1.5
    tie(block, "substrate_tap", "ptap1", 0.0, riser_x + 2.5, tap_y)
    for x0, x1 in ((0.0, vss_end), (row_pulldown.left, row_pulldown.right)):
        block.metal(M3, x0, tap_y + 0.11, x1, sink_y + RAIL_LOW[1])
    block.stack(M3, M5, riser_x, tap_y + 0.11, riser_x + 2.4, sink_y + RAIL_HIGH[1])

    # bring NBIAS and ENB out to the left, and run ENB down to the pull-down gate
    for net, bar, right in (("NBIAS", nbias_bar, nbias_bar[2]), ("ENB", enb_bar, pulldown_bar[2])):
        block.metal(M2, -3.0, bar[1], right, bar[3])
        block.label(M2, net, -3.0, bar[1], -2.0, bar[3])
    block.metal(M2, pulldown_bar[0], pulldown_bar[1], pulldown_bar[2], enb_bar[3])

    # place the gate stopper left of the follower, gate above and GOUT below, and label both
    stopper_x, stopper_y = -3.0 - stopper["w"], (gate_bar[1] + gate_bar[3]) / 2 - stopper["l"] - 0.28
    (gout_y, _), (gate_y, _) = resistor(block, "stopper", stopper_x, stopper_y, stopper["w"], stopper["l"])
    block.metal(M2, stopper_x + 0.02, gate_y, gate_bar[0], gate_y + 0.3)
    block.metal(M2, stopper_x - 2.0, gout_y, stopper_x + stopper["w"] - 0.02, gout_y + 0.3)
    block.label(M2, "GOUT", stopper_x - 2.0, gout_y, stopper_x - 1.0, gout_y + 0.3)
    block.label(M2, "gate", stopper_x + 1.0, gate_y, stopper_x + 2.0, gate_y + 0.3, port=False)

    # place the bypass units above the rows, their Metal5 plate on the VSS riser
    unit, array_left, array_bottom = bypass["side"], stopper_x - 2.0, well_tap_y + 1.24 + 3.5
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

    # label the rails
    block.label(M3, "RFOUT", 0.0, sink_y + RAIL_HIGH[0], 2.0, follower_y + RAIL_LOW[1])
    for net, row in (("VDD", row_high), ("VSS", row_sink), ("drain", row_follower), ("stack", row_low)):
        low, high = row.rail_span(net)
        block.label(M3, net, 0.0, low, 2.0, high, port=net in ("VDD", "VSS"))

    return block.write(out_folder / "lna_buffer.gds")
