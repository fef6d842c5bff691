"""Latch-up and wide-metal rules"""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawing used here, from the SG13G2 KLayout layer
# properties and the layer definitions of the kit's DRC deck
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# Every via joins a metal to the one above it, so a block that draws a metal draws every one below.
METAL_STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Layout rules 7.2, LU.b
TIE_REACH = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    exempt: str = ""


# Layout rules 5.16, 5.17 and 5.25 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[SpacingRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)],
    *[SpacingRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exempt="IND"),
]


class RuleError(Exception):
    """The layout cannot be checked: a file, cell or layer is missing or unreadable."""


def kit_rule_values():
    """Rule values of the kit's KLayout DRC deck, which override those of the pcell library."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    path = kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise RuleError(f"{path}: no such file (set PDK_ROOT to the folder that holds ihp-sg13g2)")
    return json.loads(path.read_text())["drc_rules"]


@dataclass
class Violation:
    rule: str
    text: str
    x: float
    y: float

    def __str__(self):
        return f"{self.rule}  {self.text} at ({self.x:.3f}, {self.y:.3f}) um"


class Block:
    """A top cell flattened per layer, with lengths in database units."""

    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: cannot be read ({error})") from None
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            names = ", ".join(sorted(cell.name for cell in self.layout.top_cells()))
            raise RuleError(f"{path}: no cell {cell_name} (top cells: {names or 'none'})")
        self.dbu = self.layout.dbu
        self.regions = {}

    def units(self, microns):
        return int(round(microns / self.dbu))

    def microns(self, units):
        return units * self.dbu

    def region(self, name):
        if name not in self.regions:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
                region.merge()
            self.regions[name] = region
        return self.regions[name]

    def require(self, name, why):
        region = self.region(name)
        if region.is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"{name} ({layer}/{datatype}) has no shapes in {self.cell.name}, {why}")
        return region

    def centre(self, box):
        return self.microns(box.center().x), self.microns(box.center().y)


def circle(radius):
    # Inscribe the polygon and cut its vertices toward the centre, so that the reach is
    # never overstated. It falls short by under 3 nm at 20 um.
    points = [
        db.Point(int(radius * math.cos(2 * math.pi * index / CIRCLE_POINTS)),
                 int(radius * math.sin(2 * math.pi * index / CIRCLE_POINTS)))
        for index in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def far_from_ties(nplus, ties, reach):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(reach)


def check_latchup(block):
    """LU.b: every part of N+ Activ in PWell lies within 20 um of a pSD-PWell tie."""
    print(f"LU.b: N+ Activ in PWell within {TIE_REACH:g} um of a substrate tie")
    activ = block.require("Activ", "so there are no devices to check")
    psd = block.region("pSD")
    nwell = block.region("NWell")

    # Derive PWell, N+ and ties
    # These follow the common derivations of the kit's DRC deck. PWell is all of the cell
    # outside NWell and PWell:block. N+ Activ is Activ under neither pSD nor nSD:block,
    # because the N+ implant goes wherever pSD is not drawn. The nSD drawing only marks
    # extra implant (the high-ohmic resistor), so it is not used. A tie is P+ Activ (Activ
    # under pSD) in PWell, with or without a contact, as in the deck. ThickGateOx does not
    # change the rule, so both oxides are checked.
    extent = db.Region(block.cell.bbox())
    pwell = extent - nwell - block.region("PWell.block")
    nplus = (activ - psd - block.region("nSD.block")) & pwell
    ties = activ & psd & pwell
    print(f"  {nplus.count()} N+ areas and {ties.count()} ties in PWell")

    # Split off isolated PWell
    # A PWell over nBuLay inside an NWell ring is cut off from the substrate, so its
    # N+ is held only to ties in the same island. The kit's deck lets any tie count.
    isolated = block.region("nBuLay") & (nwell.holes() - nwell)
    groups = [("substrate", nplus - isolated, ties - isolated)]
    for number, island in enumerate(isolated.each(), 1):
        island_region = db.Region(island)
        groups.append((f"isolated PWell {number}", nplus & island_region, ties & island_region))

    # Find N+ out of reach
    reach = circle(block.units(TIE_REACH))
    violations = []
    for name, group_nplus, group_ties in groups:
        if group_nplus.is_empty():
            continue
        print(f"  {name}: {group_nplus.count()} N+ areas, {group_ties.count()} ties")
        if group_ties.is_empty():
            print(f"  {name}: no tie drawn, so every N+ area fails")
        for polygon in far_from_ties(group_nplus, group_ties, reach).each():
            box = polygon.bbox()
            left, bottom = block.microns(box.left), block.microns(box.bottom)
            right, top = block.microns(box.right), block.microns(box.top)
            text = (f"N+ beyond {TIE_REACH:g} um of a tie in {name}, "
                    f"box ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um,")
            violations.append(Violation("LU.b", text, *block.centre(box)))
    return violations


def longest_piece(edge, edges):
    return max((piece.length() for piece in (db.Edges([edge]) & edges).each()), default=0)


def check_spacing_rule(block, rule):
    metal = block.region(rule.layer)
    if metal.is_empty():
        return []
    width, run, space = block.units(rule.width), block.units(rule.run), block.units(rule.space)

    # Find the wide parts
    # Opening by half the width keeps exactly the parts wider than the width.
    candidates = metal - block.region(rule.exempt) if rule.exempt else metal
    wide = candidates.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # Measure spaces and notches
    # Both spaces and notches are measured, and a pair is kept when one side runs along a
    # single wide part for more than the run. The kit's deck measures metal against its
    # wide part, which misses a notch inside one wide shape. Wide stubs on a narrow line
    # must not add up, because each faces its neighbour over its own length only.
    pairs = metal.space_check(space, False, db.Region.Euclidian, None, run + 1, None)
    violations = []
    for pair in pairs.each():
        along = max(longest_piece(edge, wide_edges) for edge in (pair.first, pair.second))
        if along <= run:
            continue
        text = f"space {block.microns(pair.distance()):.3f} um under {rule.space:g} um"
        violations.append(Violation(rule.name, text, *block.centre(pair.bbox())))
    return violations


def check_metal_stack(block):
    """Fail a metal that has no shapes below one that has, which only a wrong layer number gives."""
    drawn = [name for name in METAL_STACK if not block.region(name).is_empty()]
    if not drawn:
        raise RuleError(f"no shapes on {', '.join(METAL_STACK)} in {block.cell.name}")
    highest = METAL_STACK.index(drawn[-1])
    for name in METAL_STACK[:highest]:
        if block.region(name).is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"{name} ({layer}/{datatype}) has no shapes in {block.cell.name}, which draws "
                            f"{drawn[-1]} above it, so the layer table is wrong")


def check_wide_spacing(block):
    """Wide-metal spacing on Metal1 to Metal5 and TopMetal2."""
    print("wide-metal spacing: M1.e, M1.f, Mn.e, Mn.f, TM2.bR")
    layers = sorted({rule.layer for rule in SPACING_RULES}, key=list(LAYERS).index)
    if all(block.region(name).is_empty() for name in layers):
        raise RuleError(f"no shapes on {', '.join(layers)} in {block.cell.name}")

    violations = []
    for rule in SPACING_RULES:
        found = check_spacing_rule(block, rule)
        shapes = block.region(rule.layer).count()
        state = "not drawn" if shapes == 0 else f"{len(found)} violations"
        print(f"  {rule.name}: {rule.layer} wider than {rule.width:g} um, run over {rule.run:g} um, "
              f"space {rule.space:g} um, {state}")
        violations.extend(found)
    return violations


CHECKS = {"lu_b": check_latchup, "wide_spacing": check_wide_spacing}


def report(name, violations):
    print(f"{name}: {len(violations)} violations")
    for violation in violations:
        print(f"  {violation}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS cell")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell")
    parser.add_argument("--rule", choices=sorted(CHECKS), action="append",
                        help="run only this rule (repeatable)")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.gds}, cell {args.cell}")
        block = Block(args.gds, args.cell)
        print(f"database unit {block.dbu:g} um")
        for name in LAYERS:
            layer, datatype = LAYERS[name]
            print(f"  {name} ({layer}/{datatype}): {block.region(name).count()} merged shapes")

        check_metal_stack(block)
        failed = []
        for name in args.rule or list(CHECKS):
            violations = CHECKS[name](block)
            report(name, violations)
            if violations:
                failed.append(name)
    except RuleError as error:
        print(f"RULES ERROR: {error}")
        return 2

    if failed:
        print(f"RULES FAIL: {', '.join(failed)}")
        return 1
    print("RULES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
