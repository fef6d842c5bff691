"""Layout of lna_gain"""

import time

from .common import Block, M1, M2, M3, M4, RAIL_HIGH, RAIL_LOW, Row, finger_width, isolated_well, write_block

# lna_gain sizes, equal to its schematic except where noted
GAIN = {
    "common": dict(w=120.0, ng=24, l=0.3),
    "cascode": dict(w=200.0, ng=40, l=0.3),
    # Drawn at the kit's least rppd length of 0.5 um (Rppd.e) and widened to
    # 78 um to keep about 2.5 ohm, in three parallel parts.
    "degen": dict(w=78.0, l=0.5, parts=3),
    "footer": dict(w=320.0, ng=64, l=0.13),
    "load": dict(w=4.0, l=0.5),
}


def build_gain(out_folder):
    started = time.time()
    pcells = out_folder / "pcells" / "lna_gain"
    pcells.mkdir(parents=True, exist_ok=True)
    block = Block("lna_gain", pcells)
    common, cascode, footer = GAIN["common"], GAIN["cascode"], GAIN["footer"]
    degen, load = GAIN["degen"], GAIN["load"]

    # generate the PCells, one at a time
    print("generating PCells", flush=True)
    for name in ("footer", "common", "cascode"):
        device = GAIN[name]
        block.device(name, "nmos", w=f"{device['w']}u", l=f"{device['l']}u", ng=device["ng"])
    part_w = degen["w"] / degen["parts"]
    block.device("degen", "rppd", w=f"{part_w}u", l=f"{degen['l']}u", b="0")
    block.device("load", "rppd", w=f"{load['w']}u", l=f"{load['l']}u", b="0")

    # stack the rows from the footer up
    print("placing and wiring", flush=True)
    left = -4.5                                 # outer edge of the VSS strap
    footer_y = 0.0
    degen_y = [footer_y + 6.2 + index * 2.1 for index in range(degen["parts"])]
    well_bottom = degen_y[-1] + 1.11 + 1.1 + 1.05   # inner edge of the isolbox
    common_y = well_bottom + 2.6
    well_top = common_y + 5.0 + 0.8
    cascode_y = well_top + 1.05 + 1.0
    load_y = cascode_y + 6.6

    # place the footer, the common-source device and the cascode
    row_footer = Row(block, footer_y, "VSS", "FOOT", footer["l"])
    eni_bar = row_footer.mos("footer", 0.0, footer["ng"], finger_width(footer), "VSS", "FOOT",
                             "ENI", "bottom")
    row_footer.draw_rails()
    row_common = Row(block, common_y, "SOURCE", "MID", common["l"])
    vg_bar = row_common.mos("common", 0.0, common["ng"], finger_width(common), "SOURCE", "MID",
                            "VG", "bottom")
    row_common.draw_rails()
    row_cascode = Row(block, cascode_y, "MID", "GOUT", cascode["l"])
    vcas_bar = row_cascode.mos("cascode", 0.0, cascode["ng"], finger_width(cascode), "MID", "GOUT",
                               "VCAS", "top")
    row_cascode.draw_rails()

    # bring the gates out to the left
    for bar in (eni_bar, vg_bar, vcas_bar):
        block.metal(M2, -3.0, bar[1], bar[2], bar[3])

    # join the MID rails with Metal2 and Metal3 plates
    for level in (M2, M3):
        block.metal(level, 0.0, common_y + RAIL_HIGH[0], row_common.right, cascode_y + RAIL_LOW[1])

    # place the degeneration in parallel parts, FOOT below and SOURCE above
    length = degen["l"]
    for y in degen_y:
        block.place("degen", 0.0, y)
        block.metal(M2, 0.02, y - 0.43, part_w - 0.02, y - 0.13)
        block.vias(M1, M2, 0.02, y - 0.43, part_w - 0.02, y - 0.13)
        block.stack(M1, M3, 0.02, y + length + 0.13, part_w - 0.02, y + length + 0.43)

    # join the FOOT heads to the footer on Metal2
    block.metal(M2, 0.0, footer_y + RAIL_HIGH[0], row_footer.right, degen_y[0] - 0.13)
    strap_x = part_w + 0.4
    block.metal(M2, strap_x, degen_y[0] - 0.43, strap_x + 1.0, degen_y[-1] - 0.13)
    for y in degen_y[1:]:
        block.metal(M2, 0.02, y - 0.43, strap_x + 1.0, y - 0.13)

    # Join the SOURCE heads to the common-source rail on Metal3 in two columns,
    # because one plate would pass 10 um each way and need 0.6 um to MID (M3.f).
    block.metal(M3, 0.0, degen_y[0] + length + 0.13, part_w, degen_y[-1] + length + 0.43)
    middle = row_common.right / 2
    for x0, x1 in ((0.0, middle - 0.5), (middle + 0.5, row_common.right)):
        block.metal(M3, x0, degen_y[-1] + length + 0.13, x1, common_y + RAIL_LOW[1])

    # draw the isolbox around the common-source device, with its p-well tie
    inner_left, inner_right, pwell_tap_y = isolated_well(block, row_common.right, common_y, well_bottom, well_top, 0.1)

    # place the load above the cascode, GOUT below and PEAK above
    load_x = inner_right - 1.0
    load_w, load_l = load["w"], load["l"]
    block.place("load", load_x, load_y)
    block.stack(M1, M3, load_x + 0.02, load_y - 0.43, load_x + load_w - 0.02, load_y - 0.13)
    block.metal(M3, load_x, cascode_y + RAIL_HIGH[0], load_x + load_w, load_y - 0.13)
    peak_low = load_y + load_l + 0.13
    peak_high = peak_low + 1.5
    block.stack(M1, M4, load_x + 0.02, peak_low, load_x + load_w - 0.02, peak_high)

    # tie the isolbox ring to VNW, as in lna_input
    ring_x = inner_right + 0.3
    block.stack(M1, M4, ring_x, common_y + 0.5, ring_x + 0.45, common_y + 4.5)

    # tie the substrate below the footer and above the cascode
    tap_y = footer_y - 2.0
    block.device("substrate_tap", "ptap1", w=f"{row_footer.right - left:.2f}u", l="1u")
    block.place("substrate_tap", left, tap_y)
    block.stack(M1, M3, left + 0.1, tap_y + 0.11, row_footer.right - 0.1, tap_y + 0.89)
    block.metal(M3, 0.0, tap_y + 0.11, row_footer.right, footer_y + RAIL_LOW[1])
    top_tap_y = cascode_y + 6.0
    block.device("top_tap", "ptap1", w=f"{load_x - 1.5 - left:.2f}u", l="1u")
    block.place("top_tap", left, top_tap_y)

    # join both ties with a Metal4 strap on the left
    block.metal(M4, left, tap_y + 0.11, left + 1.0, top_tap_y + 0.89)
    block.vias(M3, M4, left + 0.1, tap_y + 0.11, left + 0.9, tap_y + 0.89)
    block.stack(M1, M4, left + 0.1, top_tap_y + 0.11, left + 0.9, top_tap_y + 0.89)

    # label the ports and inner nets
    print("labelling", flush=True)
    block.label(M2, "VG", -3.0, vg_bar[1], -2.0, vg_bar[3])
    block.label(M2, "VCAS", -3.0, vcas_bar[1], -2.0, vcas_bar[3])
    block.label(M2, "ENI", -3.0, eni_bar[1], -2.0, eni_bar[3])
    gout_low, gout_high = row_cascode.rail_span("GOUT")
    block.label(M3, "GOUT", 0.0, gout_low, 2.0, gout_high)
    block.label(M3, "PEAK", load_x + 1.0, peak_low + 0.4, load_x + 3.0, peak_high - 0.4)
    block.label(M1, "VPW", 1.0, pwell_tap_y + 0.11, 3.0, pwell_tap_y + 0.89)
    block.label(M4, "VNW", ring_x, common_y + 0.5, ring_x + 0.45, common_y + 4.5)
    vss_low, vss_high = row_footer.rail_span("VSS")
    block.label(M3, "VSS", 0.0, vss_low, 2.0, vss_high)
    mid_low, mid_high = row_common.rail_span("MID")
    block.label(M3, "MID", 0.0, mid_low, 2.0, mid_high, port=False)
    source_low, source_high = row_common.rail_span("SOURCE")
    block.label(M3, "SOURCE", 0.0, source_low, 2.0, source_high, port=False)

    return write_block(block, out_folder / "lna_gain.gds", started)
