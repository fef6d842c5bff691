"""Well junctions of the drawn core"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

NWELL, RECOGNITION = (31, 0), (99, 31)
WELL_BLOCKS = ("lna_input", "lna_gain", "lna_wellbias")
JUNCTION = re.compile(r"^X(isolbox|nwell)_(\w+)\s+(\w+)\s+(\w+)(?:\s+(\w+))?\s+(isolbox|ddnwpsub)\s+"
                      r"l=([\d.]+)u\s+w=([\d.]+)u", re.IGNORECASE)
TOLERANCE = 0.01


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def block_boxes(layout, top):
    boxes = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name in WELL_BLOCKS:
            boxes[name] = db.Region(instance.bbox())
    return boxes


def drawn_junctions(gds, cell_name):
    """Isolbox outlines and the plain n-well beside each, by block, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        sys.exit(f"{gds}: no cell {cell_name}")
    dbu = layout.dbu
    isolboxes = region(layout, top, RECOGNITION)
    nwell = region(layout, top, NWELL)
    blocks = block_boxes(layout, top)
    missing = set(WELL_BLOCKS) - set(blocks)
    if missing:
        sys.exit(f"{gds}: {cell_name} places no {', '.join(sorted(missing))}")

    # measure each isolbox from its outline
    junctions = {}
    for outline in isolboxes.each():
        box = outline.bbox()
        owner = [name for name, area in blocks.items() if area.interacting(db.Region(box)).count()]
        if len(owner) != 1:
            sys.exit(f"{gds}: an isolbox at {box.to_dtype(dbu)} lies in {owner or 'no block'}")
        key = ("isolbox", owner[0].removeprefix("lna_"))
        if key in junctions:
            sys.exit(f"{gds}: {owner[0]} holds more than one isolbox")
        junctions[key] = (box.width() * dbu, box.height() * dbu)

    # take the n-well joined to each ring as a rectangle of the same area and perimeter
    for well in nwell.each():
        joined = db.Region(well)
        touched = isolboxes.interacting(joined)
        if touched.is_empty():
            continue
        plain = joined - touched
        if plain.is_empty():
            continue
        area = plain.area() * dbu * dbu
        perimeter = plain.perimeter() * dbu
        half = perimeter / 2
        side = (half - math.sqrt(max(half * half - 4 * area, 0.0))) / 2
        owner = [name for name, box in blocks.items() if box.interacting(plain).count()]
        junctions[("nwell", owner[0].removeprefix("lna_"))] = (area / side, side)
    return junctions


def typed_junctions(schematic):
    """Junction lines of the schematic, by kind and block."""
    typed = {}
    for line in Path(schematic).read_text().splitlines():
        match = JUNCTION.match(line)
        if match:
            typed[(match.group(1).lower(), match.group(2))] = (float(match.group(7)), float(match.group(8)))
    return typed


def nwell_farad(length, width, folder):
    """Zero-bias capacitance of the kit's n-well to substrate diode (ddnwpsub), from one ngspice .ac point."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib"
    if not models.is_file():
        sys.exit(f"{models}: no such file (set PDK_ROOT)")
    deck = folder / "nwell.sp"
    deck.write_text(f"""n-well junction
.lib {models} dio_tt
vwell well 0 dc 0 ac 1
xwell well 0 ddnwpsub l={length:.3f}u w={width:.3f}u
.control
set num_threads=1
ac lin 1 1e9 1e9
let farad = imag(-i(vwell)) / (2 * pi * 1e9)
print farad
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    match = re.search(r"^farad\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        sys.exit(f"ngspice gave no junction capacitance for {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(match.group(1))


def compare(drawn, typed):
    errors = []
    for key in sorted(set(drawn) | set(typed)):
        label = f"X{key[0]}_{key[1]}"
        if key not in typed:
            errors.append(f"{label} is drawn ({drawn[key][0]:.2f} x {drawn[key][1]:.2f} um) but not in the schematic")
        elif key not in drawn:
            errors.append(f"{label} is in the schematic but not drawn")
        else:
            for typed_side, drawn_side in zip(typed[key], drawn[key]):
                if abs(typed_side - drawn_side) > TOLERANCE * drawn_side:
                    errors.append(f"{label} is {typed[key][0]:g} x {typed[key][1]:g} um in the schematic, "
                                  f"{drawn[key][0]:.2f} x {drawn[key][1]:.2f} um drawn")
                    break
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the core's well junctions to the drawn wells and add them to "
                                                 "its extraction")
    parser.add_argument("--gds", default="build/gds/lna_core.gds")
    parser.add_argument("--schematic", default="circuits/lna_core.sp")
    parser.add_argument("--bench", action="append", default=["benches/loopgain.sp"],
                        help="a deck that repeats the junctions, held to the same sizes")
    parser.add_argument("--config", default="signoff/lna_core.toml")
    parser.add_argument("--out", default="build/wells")
    parser.add_argument("--check-only", action="store_true", help="compare the schematic with the GDS and stop")
    args = parser.parse_args(argv)

    # compare the drawn wells with the schematic
    print(f"reading the wells of {args.gds}", flush=True)
    drawn = drawn_junctions(args.gds, "lna_core")
    for (kind, block), (length, width) in sorted(drawn.items()):
        print(f"  {kind} of {block}: l={length:.2f}u w={width:.2f}u", flush=True)
    # The schematic holds the isolboxes, and the benches on schematics the n-wells too.
    isolboxes = {key: size for key, size in drawn.items() if key[0] == "isolbox"}
    failed = 0
    for path, wells in [(args.schematic, isolboxes)] + [(bench, drawn) for bench in args.bench]:
        errors = compare(wells, typed_junctions(path))
        for error in errors:
            print(f"  {path}: {error}")
        failed += len(errors)
    if failed:
        sys.exit(f"{failed} well junctions differ from the layout")
    print("  the junctions of the schematic and benches agree with the layout within 1%", flush=True)
    if args.check_only:
        return

    # write the schematic for LVS, less the junctions, which signoff's lvs refuses
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = Path(args.schematic).read_text().splitlines()
    junctions = [line for line in lines if JUNCTION.match(line)]
    (out / "lna_core_lvs.sp").write_text("\n".join(line for line in lines if not JUNCTION.match(line)) + "\n")

    # extract the core and add the junctions at their drawn sizes
    print(f"signoff extract {args.config} lna_core", flush=True)
    (out / "lna_core.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", args.config, "lna_core", "--out", str(out / "extract"), "--to", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    extracted = out / "lna_core.spice"
    if result.returncode != 0 or not extracted.is_file() or "FAIL" in result.stdout:
        sys.exit("signoff extract failed, so the core's netlist was not written")
    text = extracted.read_text()
    if text.count(".ends") != 1:
        sys.exit(f"{extracted}: expected one subcircuit")
    # Give each n-well on VNW its junction as a capacitor to the substrate at zero bias, the largest
    # it takes, because signoff takes the kit's ddnwpsub neither as a device nor as a subcircuit.
    # Its reverse current, about 0.1 nA at 105 C, is left out.
    for (kind, block), (length, width) in sorted(drawn.items()):
        if kind == "nwell":
            farad = nwell_farad(length, width, out)
            print(f"  n-well of {block}: {1e15 * farad:.1f} fF to the substrate at zero bias", flush=True)
            junctions.append(f"Cnwell_{block} VNW VSS {1e15 * farad:.2f}f")
    header = "* well junctions at their drawn sizes, added by goodwake.wells\n"
    (out / "lna_core.spice").write_text(text.replace(".ends", header + "\n".join(junctions) + "\n.ends"))
    print(f"wrote {out / 'lna_core.spice'} with {len(junctions)} well junctions", flush=True)


if __name__ == "__main__":
    main()
