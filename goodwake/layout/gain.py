"""Layout of lna_gain"""

import math

import gdstk

from .common import (M1, M2, M3, M4, M5, NWELL, PSD, RAIL_HIGH, RAIL_LOW, Block, Row, isolated_well, resistor, snap,
                     tie)

# lna_gain sizes, equal to its schematic
GAIN = {
    "footer": dict(w=560.0, ng=112, l=0.13), "common": dict(w=140.0, ng=28, l=0.2),
    "cascode": dict(w=200.0, ng=40, l=0.3), "replica_a": dict(w=10.0, ng=2, l=0.2),
    "replica_b": dict(w=40.0, ng=8, l=0.2), "footer_a": dict(w=40.0, ng=8, l=0.13),
    "footer_b": dict(w=40.0, ng=8, l=0.13), "cascode_a": dict(w=10.0, ng=2, l=0.3),
    "cascode_b": dict(w=40.0, ng=8, l=0.3), "footer_off": dict(w=2.0, ng=1, l=0.13),
    "offset_sink": dict(w=10.0, ng=2, l=1.0), "mirror_off": dict(w=1.0, ng=1, l=0.13),
    "mirror_b": dict(w=20.0, ng=4, l=1.0), "mirror_a": dict(w=20.0, ng=4, l=1.0),
    "offset_source": dict(w=22.0, ng=4, l=1.0), "offset_ref": dict(w=48.0, ng=8, l=1.0),
    "offset_off": dict(w=1.0, ng=1, l=0.13),
    "stopper": dict(w=20.0, l=0.5), "filter": dict(w=0.5, l=19.0), "beta": dict(w=4.0, l=15.0),
    "load": dict(w=4.0, l=0.5),
}


# place an rppd turned a quarter turn, its body from x to x + length, and return its left and right heads
def sideways_resistor(block, name, x, y, width, length):
    block.device(name, "rppd", w=f"{width}u", l=f"{length}u", b="0")
    block.cell.add(gdstk.Reference(block.devices[name], (snap(x + length), snap(y)), rotation=math.pi / 2))
    return (x - 0.43, x - 0.13), (x + length + 0.13, x + length + 0.43)


# place one MOS PCell in a row with its own rails, any dummies drawn into the same PCell
def place(row, name, kind, x, source, drain, side, dummies=0):
    device = GAIN[name]
    fingers, finger = device["ng"], round(device["w"] / device["ng"], 3)
    row.block.device(name, kind, w=f"{finger * (fingers + 2 * dummies):.3f}u", l=f"{device['l']}u",
                     ng=fingers + 2 * dummies)
    bar = row.mos(name, x, fingers, finger, source, drain, side, dummies)
    right = x + 0.3 + (fingers + 2 * dummies) * row.pitch
    row.rail(source, x, right)
    row.rail(drain, x, right)
    return right, bar


def build_gain(out_folder):
    block = Block("lna_gain", out_folder)
    footer_y, footer_high_y, common_y, cascode_y = 0.0, 5.66, 16.26, 24.11
    well_bottom, well_top = common_y - 2.6, common_y + 5.8
    loop_y, mirror_y = 33.5, 41.2

    # place the footer in two rows on one FOOTG bar, footerB at the right end of the lower row
    block.device("footer", "nmos", w="280.0u", l="0.13u", ng=56)
    low = Row(block, footer_y, "VSS", "SOURCE")
    low.rails["FOOTB"] = RAIL_HIGH
    footg_bar = low.mos("footer", 0.0, 56, 5.0, "VSS", "SOURCE", "top")
    footer_b_right, _ = place(low, "footer_b", "nmos", 29.36, "VSS", "FOOTB", "top")
    low.rail("VSS", 0.0, footer_b_right)
    low.rail("SOURCE", 0.0, 28.45)
    block.metal(M2, footg_bar[0], footg_bar[1], 33.3, footg_bar[3])

    # The upper row has no bar of its own. Its gates reach down into the lower row's bar.
    block.place("footer", 0.0, footer_high_y)
    high = Row(block, footer_high_y, "SOURCE", "VSS")
    for index in range(57):
        high.strap(0.15 + index * 0.51, "SOURCE" if index % 2 else "VSS")
    high.rail("SOURCE", 0.0, 28.45)
    high.rail("VSS", -4.5, 28.86)
    block.metal(M3, 0.0, footer_y + RAIL_HIGH[0], 28.45, footer_high_y + RAIL_LOW[1])

    # tie the substrate below, and hold the left VSS strap from it up to the top tie
    tap_y = -2.0
    tie(block, "substrate_tap", "ptap1", -4.5, 35.5, tap_y)
    block.metal(M3, 0.0, tap_y + 0.11, footer_b_right, RAIL_LOW[1])
    top_tap_y, left = cascode_y + 6.0, -4.5
    block.device("top_tap", "ptap1", w="19.42u", l="1u")
    block.place("top_tap", left, top_tap_y)
    block.metal(M4, left, tap_y + 0.11, left + 1.0, top_tap_y + 0.89)
    block.vias(M3, M4, left + 0.1, tap_y + 0.11, left + 0.9, tap_y + 0.89)
    block.vias(M3, M4, left + 0.1, footer_high_y + RAIL_HIGH[0], left + 0.9, footer_high_y + RAIL_HIGH[1])
    block.stack(M1, M4, left + 0.1, top_tap_y + 0.11, left + 0.9, top_tap_y + 0.89)

    # Place the common device and the replicas in one isolated row, each with a dummy at both ends.
    # B sits at the right end, so that SOURCEB leaves the row on Metal3 towards Rbeta.
    row = Row(block, common_y, "SOURCE", "MID", 0.2)
    row.rails.update(SOURCEA=RAIL_LOW, SENSEA=RAIL_HIGH, SOURCEB=RAIL_LOW, SENSEB=RAIL_HIGH)
    common_right, gate_bar = place(row, "common", "nmos", 0.0, "SOURCE", "MID", "bottom", dummies=1)
    place(row, "replica_a", "nmos", 18.2, "SOURCEA", "SENSEA", "bottom", dummies=1)
    replica_right, replica_bar = place(row, "replica_b", "nmos", 21.32, "SOURCEB", "SENSEB", "bottom", dummies=1)
    block.metal(M2, 19.07, replica_bar[1], replica_bar[2], replica_bar[3])
    _, _, pwell_tap_y = isolated_well(block, replica_right, common_y, well_bottom, well_top, 0.1)

    # bring SOURCE up from the footer in three Metal4 columns
    for x0, x1 in ((0.3, 5.0), (5.8, 10.5), (11.3, 16.6)):
        block.metal(M4, x0, footer_y + RAIL_HIGH[0], x1, common_y + RAIL_LOW[1])
        block.vias(M3, M4, x0, footer_y + RAIL_HIGH[0], x1, footer_high_y + RAIL_LOW[1])
        block.vias(M3, M4, x0, common_y + RAIL_LOW[0], x1, common_y + RAIL_LOW[1])

    # tie the ring to VNW on its lower side, under the old VNW pad
    block.stack(M1, M4, 17.72, well_bottom - 0.96, 18.17, well_bottom - 0.4)
    block.metal(M4, 17.72, well_bottom - 0.96, 18.17, common_y + 4.5)

    # place the cascode and join MID
    cascode = Row(block, cascode_y, "MID", "GOUT", 0.3)
    cascode_right, vcas_bar = place(cascode, "cascode", "nmos", 0.0, "MID", "GOUT", "top")
    block.metals(M2, M3, 0.0, common_y + RAIL_HIGH[0], common_right, cascode_y + RAIL_LOW[1])
    block.metal(M2, -3.0, vcas_bar[1], cascode_right, vcas_bar[3])

    # place the stopper left of the isolbox, VG on its left head and GATE on its right head
    stopper = GAIN["stopper"]
    (vg_x0, vg_x1), (gate_x0, gate_x1) = sideways_resistor(block, "stopper", -3.79, 5.9, stopper["w"],
                                                           stopper["l"])
    block.stack(M1, M2, vg_x0, 15.0, vg_x1, 17.0)
    block.metal(M2, vg_x0, gate_bar[1], -2.0, gate_bar[3])
    block.stack(M1, M2, gate_x0, 16.6, gate_x1, 18.0)
    block.metal(M2, gate_x0, 16.6, -1.2, 16.95)
    block.metal(M2, -1.5, gate_bar[1], -1.2, 16.95)
    block.metal(M2, -1.5, gate_bar[1], gate_bar[0], gate_bar[3])

    # place the filter under the isolbox, from VG to the replicas' bar
    filter_y, filter = 11.35, GAIN["filter"]
    (left_x0, left_x1), (right_x0, right_x1) = sideways_resistor(block, "filter", 0.0, filter_y, filter["w"],
                                                                 filter["l"])
    block.metal(M2, -2.5, filter_y + 0.1, -2.2, gate_bar[3])
    block.stack(M1, M2, left_x0, filter_y + 0.02, left_x1, filter_y + 0.48)
    block.metal(M2, -2.5, filter_y + 0.1, left_x1, filter_y + 0.4)
    block.stack(M1, M3, right_x0, filter_y + 0.02, right_x1, filter_y + 0.48)
    block.metal(M2, right_x0, filter_y - 0.2, right_x1, filter_y + 0.7)
    block.metal(M3, 19.1, filter_y + 0.02, 19.45, replica_bar[3])
    block.vias(M2, M3, 19.1, replica_bar[1], 19.45, replica_bar[3])

    # place Rbeta right of the isolbox, FOOTB below and SOURCEB above
    beta = GAIN["beta"]
    beta_x, beta_y = 29.9, 6.43
    resistor(block, "beta", beta_x, beta_y, beta["w"], beta["l"], (M3, M3))
    block.metal(M3, beta_x + 0.02, footer_y + RAIL_HIGH[1] - 0.5, footer_b_right, beta_y - 0.13)
    block.metal(M3, replica_right, common_y + RAIL_LOW[0], beta_x + beta["w"] - 0.02, common_y + RAIL_LOW[1])
    block.metal(M3, beta_x + 0.02, common_y + RAIL_LOW[0], beta_x + beta["w"] - 0.02, beta_y + beta["l"] + 0.43)

    # place the load, GOUT below and PEAK above
    load_x, load_y, load = 16.42, cascode_y + 6.6, GAIN["load"]
    peak_low = load_y + load["l"] + 0.13
    resistor(block, "load", load_x, load_y, load["w"], load["l"], (M3,))
    block.metal(M3, load_x, cascode_y + RAIL_HIGH[0], load_x + load["w"], load_y - 0.13)
    block.stack(M1, M4, load_x + 0.02, peak_low, load_x + load["w"] - 0.02, peak_low + 1.5)

    # place the loop row above the cascode: footerA, the loop cascodes, the FOOTG pull-down and the offset sink
    loop_tap_y = 31.7
    tie(block, "loop_tap", "ptap1", 21.0, 40.5, loop_tap_y)
    loop = Row(block, loop_y, "VSS", "SOURCEA")
    loop.rails.update(SENSEA=RAIL_LOW, SENSEB=RAIL_LOW, FOOTG=RAIL_HIGH, MIRROR=RAIL_HIGH, OFFREF=RAIL_HIGH)
    place(loop, "footer_a", "nmos", 21.2, "VSS", "SOURCEA", "top")
    loop_cascode = Row(block, loop_y, "SENSEA", "FOOTG", 0.3)
    loop_cascode.rails.update(SENSEB=RAIL_LOW, MIRROR=RAIL_HIGH)
    _, cascode_a_bar = place(loop_cascode, "cascode_a", "nmos", 26.08, "SENSEA", "FOOTG", "top")
    _, cascode_b_bar = place(loop_cascode, "cascode_b", "nmos", 28.24, "SENSEB", "MIRROR", "top")
    block.metal(M2, cascode_a_bar[0], cascode_a_bar[1], cascode_b_bar[2], cascode_b_bar[3])
    place(loop, "footer_off", "nmos", 34.48, "VSS", "FOOTG", "bottom")
    sink = Row(block, loop_y, "VSS", "OFFREF", 1.0)
    sink_right, _ = place(sink, "offset_sink", "nmos", 35.79, "VSS", "OFFREF", "bottom")
    sink.rail("VSS", 34.48, sink_right)

    # tie the loop row's VSS rails to the tie strap, clear of the ENB and NBIAS pads
    for x0, x1 in ((21.2, 25.58), (37.5, sink_right)):
        block.metal(M3, x0, loop_tap_y + 0.89, x1, loop_y + RAIL_LOW[0] + 0.1)

    # Take the replicas' nets up on Metal4, each jog above the one to its right, so that none cross.
    # SENSEA is narrower at the top to keep clear of the VCAS stack.
    for x_low, x_high, width, jog, start, (end_low, end_high) in (
            (19.0, 22.0, 0.5, 29.0, common_y + RAIL_LOW[0], loop.rail_span("SOURCEA")),
            (20.0, 26.2, 0.4, 28.0, common_y + RAIL_HIGH[0], loop.rail_span("SENSEA")),
            (24.0, 28.3, 0.5, 27.0, common_y + RAIL_HIGH[0], loop.rail_span("SENSEB"))):
        block.vias(M3, M4, x_low, start, x_low + 0.5, start + 2.0)
        block.metal(M4, x_low, start, x_low + 0.5, jog + 0.5)
        block.metal(M4, x_low, jog, x_high + width, jog + 0.5)
        block.metal(M4, x_high, jog, x_high + width, end_high - 0.1)
        block.vias(M3, M4, x_high, end_low + 0.1, x_high + width, end_high - 0.1)

    # Run FOOTG, ENB, NBIAS and VSS up the right side, jogging the rightmost lowest.
    # ENB and NBIAS end at the lower edge, where the core extends them to its buses.
    footg_x, enb_x, nbias_x, vss_x = 28.8, 31.0, 32.4, 34.6
    bottom = -2.5
    block.metal(M3, 28.75, 4.95, 29.35, 5.71)
    block.vias(M2, M3, 28.8, footg_bar[1], 29.3, footg_bar[3])
    block.vias(M3, M4, 28.75, 4.95, 29.35, 5.71)
    for x_low, x_high, jog, start, end in ((vss_x, 39.5, 23.0, tap_y + 0.11, loop_tap_y + 0.89),
                                           (nbias_x, 36.5, 24.0, bottom, loop_y - 0.03),
                                           (enb_x, 34.65, 25.0, bottom, loop_y - 0.03),
                                           (footg_x, 33.4, 26.0, 4.95, 39.9)):
        block.metal(M4, x_low, start, x_low + 0.5, jog + 0.5)
        block.metal(M4, x_low, jog, x_high + 0.5, jog + 0.5)
        block.metal(M4, x_high, jog, x_high + 0.5, end)
    block.vias(M3, M4, vss_x, tap_y + 0.11, vss_x + 0.6, tap_y + 0.89)
    block.vias(M3, M4, 39.5, loop_tap_y + 0.11, 40.0, loop_tap_y + 0.89)
    for x0 in (34.6, 36.45):
        block.stack(M2, M4, x0, loop_y - 0.63, x0 + 0.6, loop_y - 0.03)

    # run FOOTG across the channel on Metal4, down to footerA's bar and the two FOOTG drains
    channel, (footg_low, footg_high) = (39.5, 39.9), loop.rail_span("FOOTG")
    block.metal(M4, 22.8, channel[0], 35.15, channel[1])
    block.stack(M2, M4, 22.8, loop_y + 5.03, 23.4, loop_y + 5.63)
    block.metal(M4, 22.8, loop_y + 5.03, 23.4, channel[1])
    for x0, x1 in ((26.2, 26.6), (34.65, 35.15)):
        block.metal(M4, x0, footg_low + 0.1, x1, channel[1])
        block.vias(M3, M4, x0, footg_low + 0.1, x1, footg_high)

    # take VCAS on Metal5 from the cascode's bar to the loop cascodes' bar
    block.stack(M2, M5, 26.9, vcas_bar[1] - 0.155, 27.5, vcas_bar[3] + 0.155)
    block.metal(M5, 26.9, vcas_bar[1] - 0.155, 27.5, 30.6)
    block.metal(M5, 26.9, 30.0, 30.6, 30.6)
    block.metal(M5, 30.0, 30.0, 30.6, loop_y + 5.63)
    block.stack(M2, M5, 30.0, loop_y + 5.03, 30.6, loop_y + 5.63)

    # place the mirror and offset row above, and tie each diode's gate to its drain rail beside the bar
    mirror = Row(block, mirror_y, "MIRROR", "VDD", 0.13)
    mirror.rails.update(FOOTG=RAIL_LOW, OFFREF=RAIL_LOW)
    mirror_long = Row(block, mirror_y, "MIRROR", "VDD", 1.0)
    mirror_long.rails.update(FOOTG=RAIL_LOW, OFFREF=RAIL_LOW)
    _, eni_left = place(mirror, "mirror_off", "pmos", 7.89, "VDD", "MIRROR", "top")
    _, mirror_b_bar = place(mirror_long, "mirror_b", "pmos", 9.2, "VDD", "MIRROR", "bottom")
    _, mirror_a_bar = place(mirror_long, "mirror_a", "pmos", 15.52, "VDD", "FOOTG", "bottom")
    _, source_bar = place(mirror_long, "offset_source", "pmos", 21.84, "VDD", "FOOTG", "bottom")
    _, ref_bar = place(mirror_long, "offset_ref", "pmos", 28.16, "VDD", "OFFREF", "bottom")
    mirror_right, eni_right = place(mirror, "offset_off", "pmos", 40.0, "VDD", "OFFREF", "top")
    for net, x0, x1 in (("VDD", 7.89, mirror_right), ("MIRROR", 7.89, 15.02), ("FOOTG", 15.52, 27.66),
                        ("OFFREF", 28.16, mirror_right)):
        mirror.rail(net, x0, x1)
    block.rect(PSD, 7.71, mirror_y - 0.3, mirror_right + 0.18, mirror_y + 6.3)
    block.metal(M2, mirror_b_bar[0], mirror_b_bar[1], mirror_a_bar[2], mirror_b_bar[3])
    block.metal(M2, source_bar[0], source_bar[1], ref_bar[2], ref_bar[3])
    for bar in (mirror_b_bar, ref_bar):
        block.metal(M2, bar[0], bar[1], bar[2], mirror_y + RAIL_LOW[0] + 0.1)

    # tie the n-well to VDD above the row, ENI running between on Metal2
    well_tap_y = mirror_y + 6.6
    tie(block, "mirror_tap", "ntap1", 7.89, mirror_right, well_tap_y)
    block.rect(NWELL, 7.08, mirror_y - 0.4, mirror_right + 0.81, well_tap_y + 1.24)
    block.metal(M2, 7.8, eni_left[1], eni_right[2], eni_left[3])
    block.metal(M3, 9.0, mirror_y + RAIL_HIGH[0], mirror_right, well_tap_y + 0.89)

    # join MIRROR and OFFREF across the channel on Metal3, FOOTG into the row on Metal4
    block.metal(M3, 29.0, loop_y + RAIL_HIGH[1] - 0.5, 29.5, 39.8)
    block.metal(M3, 12.0, 39.4, 29.5, 39.8)
    block.metal(M3, 12.0, 39.4, 12.5, mirror_y + RAIL_LOW[1])
    block.metal(M3, 37.5, loop_y + RAIL_HIGH[1] - 0.5, 38.0, mirror_y + RAIL_LOW[1])
    block.metal(M4, 24.0, channel[0], 24.5, mirror_y + RAIL_LOW[1] - 0.1)
    block.vias(M3, M4, 24.0, mirror_y + RAIL_LOW[0], 24.5, mirror_y + RAIL_LOW[1] - 0.1)

    # draw the VDD pad on Metal5 under the core's TopMetal1 strap, and drop it onto the rail and the tie
    block.metal(M5, 0.0, 35.0, 26.0, well_tap_y + 0.89)
    block.stack(M3, M5, 9.0, mirror_y + RAIL_HIGH[0] + 0.1, 26.0, well_tap_y + 0.89)

    # take ENI from its pin up the left edge and over to the off devices
    block.metal(M2, -3.2, -0.475, -2.0, 0.6)
    block.stack(M2, M4, -3.2, 0.0, -2.6, 0.6)
    block.metal(M4, -3.2, 0.0, -2.7, eni_left[3] + 0.055)
    block.metal(M4, -3.2, eni_left[1] - 0.055, 8.5, eni_left[3] + 0.055)
    block.stack(M2, M4, 7.8, eni_left[1] - 0.155, 8.5, eni_left[3] + 0.155)

    # label the ports and inner nets
    block.label(M2, "VG", -3.0, gate_bar[1], -2.0, gate_bar[3])
    block.label(M2, "VCAS", -3.0, vcas_bar[1], -2.0, vcas_bar[3])
    block.label(M2, "ENI", -3.0, -0.475, -2.0, -0.185)
    gout_low, gout_high = cascode.rail_span("GOUT")
    block.label(M3, "GOUT", 0.0, gout_low, 2.0, gout_high)
    block.label(M3, "PEAK", load_x + 1.0, peak_low + 0.4, load_x + 3.0, peak_low + 1.1)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)
    block.label(M4, "VNW", 17.72, common_y + 0.5, 18.17, common_y + 4.5)
    block.label(M3, "VSS", 0.0, RAIL_LOW[0], 2.0, RAIL_LOW[1])
    block.label(M4, "ENB", enb_x, bottom, enb_x + 0.5, bottom + 1.0)
    block.label(M4, "NBIAS", nbias_x, bottom, nbias_x + 0.5, bottom + 1.0)
    block.label(M5, "VDD", 1.0, 35.3, 5.0, 37.3)
    for net in ("MID", "SOURCE"):
        block.label(M3, net, 0.0, row.rail_span(net)[0], 2.0, row.rail_span(net)[1], port=False)
    for net, level, box in (("GATE", M2, (-1.0, gate_bar[1], 0.0, gate_bar[3])),
                            ("REPLICA_GATE", M2, (20.0, replica_bar[1], 21.0, replica_bar[3])),
                            ("FOOTG", M4, (30.0, channel[0], 31.0, channel[1]))):
        block.label(level, net, *box, port=False)

    return block.write(out_folder / "lna_gain.gds")
