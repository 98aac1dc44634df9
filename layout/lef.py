import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tech"))
import sg13g2_slice as tech  # noqa: E402

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def pin_directions(schematic):
    """Port directions from the schematic's *.PININFO line."""
    for line in Path(schematic).read_text().splitlines():
        if line.upper().startswith("*.PININFO"):
            directions = {}
            for item in line.split()[1:]:
                port, _, kind = item.partition(":")
                if kind not in DIRECTIONS:
                    raise ValueError(f"{schematic}: unknown pin direction in '{item}'")
                directions[port] = DIRECTIONS[kind]
            return directions
    raise ValueError(f"{schematic}: no *.PININFO line")


def um(value):
    return f"{value * tech.DBU:.3f}".rstrip("0").rstrip(".")


def rects(region):
    out = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.num_points() != 4 or db.Polygon(box) != part:
                raise ValueError(f"non-rectangular piece {part} in LEF geometry")
            out.append(box)
    return sorted(out, key=lambda b: (b.bottom, b.left))


def region_of(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[key])))


def labels_of(layout, cell, key):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*tech.LAYERS[key]))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found.append((shape.text.string, shape.text.transformed(iterator.trans()).trans.disp))
        iterator.next()
    return found


def write_lef(gds, name, schematic):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"lef: cell {name} not in {gds}")
    boundary = region_of(layout, cell, "prBoundary").bbox()
    if boundary.empty():
        raise SystemExit(f"lef: {name} has no prBoundary")
    directions = pin_directions(schematic)

    # PINS
    pins = {}
    for layer, pin_layer, text_layer in (("Metal1", "Metal1.pin", "Metal1.text"),
                                         ("Metal2", "Metal2.pin", "Metal2.text")):
        pin_shapes = region_of(layout, cell, pin_layer)
        for text, point in labels_of(layout, cell, text_layer):
            touched = pin_shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if touched.is_empty():
                raise SystemExit(f"lef: label {text} of {name} is not on a {pin_layer} shape")
            pins.setdefault(text, []).append((layer, touched))
    missing = set(directions) - set(pins)
    if missing:
        raise SystemExit(f"lef: {name} has no pin shape for {sorted(missing)}")

    # OBSTRUCTIONS
    obstructions = []
    for layer in ("Metal1", "Metal2"):
        metal = region_of(layout, cell, layer)
        for port_shapes in pins.values():
            for pin_layer, shapes in port_shapes:
                if pin_layer == layer:
                    metal -= shapes
        obstructions.append((layer, metal))

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port in sorted(pins, key=lambda p: (p in SUPPLIES, p)):
        lines += [f"  PIN {port}", f"    DIRECTION {directions.get(port, 'INOUT')} ;"]
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, shapes in pins[port]:
            lines.append(f"      LAYER {layer} ;")
            for box in rects(shapes):
                lines.append(f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, metal in obstructions:
        boxes = rects(metal)
        if boxes:
            lines.append(f"    LAYER {layer} ;")
            for box in boxes:
                lines.append(f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
    lines += ["  END", f"END {name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write a LEF abstract from a finished slice.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("name")
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"lef: no layout {args.gds}")
    schematic = args.schematic or ROOT / "cells" / f"{args.name}.spice"
    body = write_lef(args.gds, args.name, schematic)
    header = ("# Generated by layout/lef.py from the finished layout; do not edit.\n"
              "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + body + "END LIBRARY\n")
    print(f"lef: {args.out}")


if __name__ == "__main__":
    main()
