"""Layout of lna_gain"""

from .common import Block, M1, M2, M3, M4, RAIL_HIGH, RAIL_LOW, isolated_well, mos_row, resistor, tie

# lna_gain sizes, equal to its schematic except where noted
GAIN = {
    "footer": dict(w=320.0, ng=64, l=0.13), "common": dict(w=120.0, ng=24, l=0.3),
    "cascode": dict(w=200.0, ng=40, l=0.3),
    # At the kit's least rppd length of 0.5 um (Rppd.e), widened to 78 um for about 2.5 ohm, in three parallel parts.
    "degen": dict(w=78.0, l=0.5, parts=3), "load": dict(w=4.0, l=0.5),
}


def build_gain(out_folder):
    block = Block("lna_gain", out_folder)
    degen, load = GAIN["degen"], GAIN["load"]
    part_w, length, load_w = degen["w"] / degen["parts"], degen["l"], load["w"]

    # stack the rows from the footer up
    degen_y = [6.2 + index * 2.1 for index in range(degen["parts"])]
    well_bottom = degen_y[-1] + 1.11 + 1.1 + 1.05   # inner edge of the isolbox
    common_y, well_top = well_bottom + 2.6, well_bottom + 8.4
    cascode_y, load_y = well_top + 2.05, well_top + 8.65

    # place the rows and bring their gates out to the left
    rows = {}
    for name, y, low_net, high_net, gate, side in (("footer", 0.0, "VSS", "FOOT", "ENI", "bottom"),
                                                 ("common", common_y, "SOURCE", "MID", "VG", "bottom"),
                                                 ("cascode", cascode_y, "MID", "GOUT", "VCAS", "top")):
        rows[name], bar = mos_row(block, name, "nmos", GAIN[name], 0.0, y, low_net, high_net, gate, side)
        block.metal(M2, -3.0, bar[1], bar[2], bar[3])
        block.label(M2, gate, -3.0, bar[1], -2.0, bar[3])
    footer_right, common_right = rows["footer"].right, rows["common"].right

    # join the MID rails and label the rails
    block.metals(M2, M3, 0.0, common_y + RAIL_HIGH[0], common_right, cascode_y + RAIL_LOW[1])
    for row, net in (("cascode", "GOUT"), ("footer", "VSS"), ("common", "MID"), ("common", "SOURCE")):
        low, high = rows[row].rail_span(net)
        block.label(M3, net, 0.0, low, 2.0, high, port=net in ("GOUT", "VSS"))

    # place the degeneration parts, FOOT below joined to the footer
    for y in degen_y:
        resistor(block, "degen", 0.0, y, part_w, length, (M2, M3))
    strap_x = part_w + 0.4
    block.metal(M2, 0.0, RAIL_HIGH[0], footer_right, degen_y[0] - 0.13)
    block.metal(M2, strap_x, degen_y[0] - 0.43, strap_x + 1.0, degen_y[-1] - 0.13)
    for y in degen_y[1:]:
        block.metal(M2, 0.02, y - 0.43, strap_x + 1.0, y - 0.13)

    # Join SOURCE in two Metal3 columns, because one plate 10 um each way would need 0.6 um to MID (M3.f).
    block.metal(M3, 0.0, degen_y[0] + length + 0.13, part_w, degen_y[-1] + length + 0.43)
    middle = common_right / 2
    for x0, x1 in ((0.0, middle - 0.5), (middle + 0.5, common_right)):
        block.metal(M3, x0, degen_y[-1] + length + 0.13, x1, common_y + RAIL_LOW[1])

    # draw the isolbox, its ring tied to VNW as in lna_input
    _, inner_right, pwell_tap_y = isolated_well(block, common_right, common_y, well_bottom, well_top, 0.1)
    ring_x = inner_right + 0.3
    block.stack(M1, M4, ring_x, common_y + 0.5, ring_x + 0.45, common_y + 4.5)
    block.label(M4, "VNW", ring_x, common_y + 0.5, ring_x + 0.45, common_y + 4.5)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)

    # place the load, GOUT below and PEAK above
    load_x = inner_right - 1.0
    peak_low = load_y + load["l"] + 0.13
    resistor(block, "load", load_x, load_y, load_w, load["l"], (M3,))
    block.metal(M3, load_x, cascode_y + RAIL_HIGH[0], load_x + load_w, load_y - 0.13)
    block.stack(M1, M4, load_x + 0.02, peak_low, load_x + load_w - 0.02, peak_low + 1.5)
    block.label(M3, "PEAK", load_x + 1.0, peak_low + 0.4, load_x + 3.0, peak_low + 1.5 - 0.4)

    # tie the substrate below and above, strapped on Metal4 at the left edge
    left, tap_y, top_tap_y = -4.5, -2.0, cascode_y + 6.0
    tie(block, "substrate_tap", "ptap1", left, footer_right, tap_y)
    block.device("top_tap", "ptap1", w=f"{load_x - 1.5 - left:.2f}u", l="1u")
    block.place("top_tap", left, top_tap_y)
    block.metal(M3, 0.0, tap_y + 0.11, footer_right, RAIL_LOW[1])
    block.metal(M4, left, tap_y + 0.11, left + 1.0, top_tap_y + 0.89)
    block.vias(M3, M4, left + 0.1, tap_y + 0.11, left + 0.9, tap_y + 0.89)
    block.stack(M1, M4, left + 0.1, top_tap_y + 0.11, left + 0.9, top_tap_y + 0.89)

    return block.write(out_folder / "lna_gain.gds")
