"""Layout of lna_wellbias"""

from .common import (M1, M2, M3, M4, M5, NWELL, RAIL_HIGH, TM1, TRACK_PITCH, TRACK_WIDTH, Block, isolated_well,
                     mim_array, mos_row, refuse_shorts, resistor, tie)

# rows by well, left to right: w (um), fingers, l (um), low rail, high rail, gate, stubs (low, high, gate)
# The n-well clamp's 10 um fingers and the p-well limit's 7.5 um finger are drawn as
# 5 um and 3.75 um fingers of the same total width, to fit the rows.
NMOS = [
    ("VPW", ["160 16 0.13 VSS VPW VPW -"]),
    ("VSS", ["2 1 0.13 VSS VPW RESETB hg", "0.5 1 0.13 VSS RESET2 RESETB -", "0.5 1 0.13 RESET RESET2 RESETB l",
             "0.5 1 0.13 RESETB DELB2 DELAYED lg", "0.5 1 0.13 VSS DELB2 DELAYED -", "1 1 0.13 VSS COMPARE ENB hg",
             "2.5 1 0.13 SENSED COMPARE VDDL lg", "20 4 0.13 VSS VSSL ENI g", "2.5 1 1 REFMID VSSL NBIAS g",
             "2.5 1 1 REFMID PREF NBIAS h", "4 1 0.13 PWLIMIT PUSH DRIVE hg", "7.5 2 1 PWLIMIT VSSD NLIMIT g",
             "20 4 0.13 VSS VSSD ENI lg", "10 2 1 NWLIMIT VSSD NLIMIT g", "8 2 0.13 NWLIMIT VNW DRIVE hg"]),
]
PMOS = [
    ("VNW", ["300 60 0.13 VNW VDD VNW -"]),
    ("VDD", ["2 1 0.13 VNW VDD RESET lg", "1 1 0.13 RESET1 VDD RESETB g", "1 1 0.13 RESET1 RESET RESETB h",
             "1 1 0.13 DELB1 RESETB DELAYED hg", "1 1 0.13 DELB1 VDD DELAYED -", "1 1 0.13 PREF VDD ENI lg",
             "1 1 0.13 PUSH VDD ENI l", "20 4 0.13 VDDL VDD ENB lg", "20 4 0.13 VDD VDDP ENB l"]),
    ("VDDP", ["4 2 0.13 VPW VDDP PUSH l", "2 1 0.13 PUSH VDDP PUSH l"]),
    ("VDDL", ["2 1 0.5 PREF VDDL PREF l", "3.4 2 0.5 COMPARE VDDL PREF lh"]),
]

# channel tracks from the NMOS row up
# Nets on one track have spans that lie apart, and where an NMOS and a PMOS stub share an x the NMOS net is lower.
TRACKS = {"SENSED": 0, "DRIVE": 0, "PUSH": 1, "RESET": 2, "VSS": 2, "RESETB": 3, "VDD": 3, "NBIAS": 4, "NLIMIT": 5,
          "ENI": 6, "ENB": 7, "PREF": 8, "VNW": 9, "VDDL": 10, "COMPARE": 11, "DELAYED": 12, "VPW": 13}

# resistors right of the rows: length (um), net on the lower head's track, net of the upper head
RESISTORS = [(19.0, "DELAYED", "ENI"), (19.0, "NLIMIT", "NBIAS"), (15.0, "VNW", "VDD"), (15.0, "VPW", "VSS")]
PORTS = ["NBIAS", "ENI", "ENB", "COMPARE", "DRIVE", "SENSED", "VNW", "VPW"]


def build_wellbias(out_folder):
    block = Block("lna_wellbias", out_folder)
    nmos_y, channel_y = 0.0, 5.925
    pmos_y = channel_y + max(TRACKS.values()) * TRACK_PITCH + TRACK_WIDTH + 0.925
    tap_y, well_tap_y, well_top = nmos_y - 2.0, pmos_y + 5.9, nmos_y + 5.8
    shapes, spans, segments = [], {}, {}
    tracks = {net: (channel_y + index * TRACK_PITCH, channel_y + index * TRACK_PITCH + TRACK_WIDTH)
              for net, index in TRACKS.items()}

    # run a stub from y to the net's track, with vias into a Metal3 rail if one is given
    def stub(level, net, x0, y, rail=None):
        low, high = tracks[net]
        block.metal(level, x0, min(y, low), x0 + 0.3, max(y, high))
        shapes.append((level, x0, min(y, low), x0 + 0.3, max(y, high), net))
        block.vias(min(level, M3), max(level, M3), x0, low, x0 + 0.3, high)
        if rail:
            block.vias(M3, M4, x0, rail[0], x0 + 0.3, rail[1])
        spans.setdefault(net, []).extend((x0, x0 + 0.3))

    # draw both rows well by well
    for rows, y, kind, tap in ((NMOS, nmos_y, "nmos", tap_y), (PMOS, pmos_y, "pmos", well_tap_y)):
        upward, x, placed = kind == "nmos", 0.0, []
        for well, entries in rows:
            # Leave 4 um between the devices of two wells, which clears the isolbox ring and NW.b1.
            x += 3.0 if placed else 0.0
            for entry in entries:
                w, fingers, length, low, high, gate, stubbed = entry.split()
                device = dict(w=float(w), ng=int(fingers), l=float(length))
                source, drain = (low, high) if upward else (high, low)
                row, bar = mos_row(block, f"{kind}{len(placed)}", kind, device, x, y, source, drain, gate,
                                   "top" if upward else "bottom", (low, high))

                # drop the rail stubs at the device's ends and the gate stub at its bar
                for flag, net, x0 in (("l", low, x), ("h", high, row.right - 0.3)):
                    if flag in stubbed:
                        rail = row.rail_span(net)
                        stub(M4, net, x0, rail[0] if upward else rail[1], rail)
                if "g" in stubbed:
                    stub(M2, gate, bar[0], bar[3] if upward else bar[1])
                placed.append(dict(row=row, bar=bar, low=low, high=high, gate=gate, left=x, right=row.right))
                x = row.right + 1.0
            segment = placed[-len(entries):]
            left, right = segments[well] = segment[0]["left"], segment[-1]["right"]

            # draw the isolbox under the p-well clamp and tie its p-well to the clamp's VPW rail
            if well == "VPW":
                inner_left, inner_right, pwell_tap_y = isolated_well(block, right, y - 5.0, y - 7.6, well_top, 0.1,
                                                                     notch=True)
                block.stack(M1, M4, 1.0, pwell_tap_y + 0.11, 1.3, pwell_tap_y + 0.89)
                block.metal(M4, 1.0, pwell_tap_y + 0.11, 1.3, y + RAIL_HIGH[1])
                block.vias(M3, M4, 1.0, y + RAIL_HIGH[0], 1.3, y + RAIL_HIGH[1])
                continue

            # tie the substrate or the n-well from the outer rails, or by a Metal4 strip from an inner one
            tie(block, f"{well}_tap", "ptap1" if upward else "ntap1", left, right, tap)
            for item in (item for item in segment if well in (item["low"], item["high"])):
                low, high = item["row"].rail_span(well)
                if item["low" if upward else "high"] == well:
                    block.metals(M2, M3, item["left"], min(low, tap + 0.11), item["right"], max(high, tap + 0.89))
                else:
                    x0 = item["right"] - 0.5
                    block.metal(M4, x0, low, x0 + 0.3, tap + 0.89)
                    block.vias(M3, M4, x0, low, x0 + 0.3, high)
                    block.vias(M3, M4, x0, tap + 0.11, x0 + 0.3, tap + 0.89)
            if well == "VNW":
                # merge the clamp's n-well with the isolbox ring
                left, right = min(left, inner_left + 0.05), max(right, inner_right - 0.05)
            if not upward:
                block.rect(NWELL, left - 1.0, well_top if well == "VNW" else y - 1.0, right + 1.0, tap + 1.24)

        # join equal rails and equal gates of neighbours
        for first, second in zip(placed, placed[1:]):
            for position in ("low", "high"):
                if first[position] == second[position]:
                    first["row"].rail(first[position], first["right"], second["left"])
            if first["gate"] == second["gate"]:
                block.metal(M2, first["bar"][2], first["bar"][1], second["bar"][0], first["bar"][3])

    # place the resistors right of the rows, each lower head on its track
    right = max(segments["VSS"][1], segments["VDDL"][1])
    for index, (length, lower, upper) in enumerate(RESISTORS):
        x, (low, high) = right + 10.0 + 2.5 * index, tracks[lower]
        head = low + 0.56 + length
        resistor(block, f"resistor{index}", x, low + 0.43, 0.5, length, ())
        block.stack(M1, M3, x - 0.3, low, x + 0.8, high)
        block.stack(M1, M3, x - 0.3, head, x + 1.1, head + 0.3)
        spans[lower].extend((x - 0.3, x + 0.8))
        stub(M4, upper, x + 0.8, head + 0.3, (head, head + 0.3))

    # place the caps on Metal5 plates and take each top plate from its track to a TopMetal1 landing
    low_landing, high_landing = tap_y - 2.6, well_tap_y + 2.0
    caps = ((40.0, "VPW", right - 38.1, low_landing - 42.2, right + 0.5, low_landing),
            (10.0, "DELAYED", right + 3.9, low_landing - 12.2, right + 6.0, low_landing),
            (40.0, "VNW", right - 36.6, high_landing + 3.0, right + 2.0, high_landing))
    for side, net, x, y, stub_x, landing in caps:
        mim_array(block, f"{net}_cap", side, 1, 1, x, y)
        stub(M4, net, stub_x, landing + (2.0 if landing > 0 else 0.0))
        block.stack(M4, TM1, stub_x - 1.1, landing, stub_x + 1.4, landing + 2.0)
        block.metal(TM1, stub_x - 1.1, landing + 1.0, stub_x + 1.4, y + 0.6 + side / 2)

    # take VSS and VDD from the ties to the plates
    (tap_left, tap_right), vdd_left = segments["VSS"], segments["VDD"][0]
    block.metal(M5, right + 3.0, low_landing - 12.2, right + 4.0, low_landing - 1.0)
    block.stack(M3, M5, tap_right - 2.5, tap_y + 0.11, tap_right - 0.1, tap_y + 0.89)
    block.metal(M5, tap_right - 2.5, low_landing - 1.0, tap_right - 0.1, tap_y + 0.89)
    block.stack(M3, M5, vdd_left + 0.1, well_tap_y + 0.11, vdd_left + 2.5, well_tap_y + 0.89)
    block.metal(M5, vdd_left + 0.1, well_tap_y + 0.11, vdd_left + 2.5, high_landing + 3.0)

    # draw the tracks over their stubs, label them at their left ends, and check for shorts
    for net, xs in spans.items():
        low, high = tracks[net]
        block.metal(M3, min(xs), low, max(max(xs), min(xs) + 1.0), high)
        shapes.append((M3, min(xs), low, max(max(xs), min(xs) + 1.0), high, net))
        if net in PORTS + ["PREF", "PUSH"]:
            block.label(M3, net, min(xs), low, min(xs) + 1.0, high, port=net in PORTS)
    block.label(M3, "VSS", tap_left + 0.1, tap_y + 0.11, tap_left + 2.0, tap_y + 0.89)
    block.label(M3, "VDD", vdd_left + 0.1, well_tap_y + 0.11, vdd_left + 2.0, well_tap_y + 0.89)
    refuse_shorts(shapes, "lna_wellbias")

    return block.write(out_folder / "lna_wellbias.gds")
