import argparse
import re
from pathlib import Path

import klayout.db as db

from tech import sg13g2_slice as tech

ROOT = Path(__file__).resolve().parents[1]

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALES = {"": 1e6, "u": 1.0, "n": 1e-3}  # SPICE suffix to um; bare values are metres
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([a-z]*)", re.IGNORECASE)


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


# ANTENNA AREAS

def spice_lines(schematic, name):
    """Lines of the .subckt NAME block, continuation lines joined."""
    lines = []
    for raw in Path(schematic).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise ValueError(f"{schematic}: no complete .subckt {name}")


def length_um(text, schematic, device):
    match = NUMBER.fullmatch(text)
    if not match or match.group(2).lower() not in SCALES:
        raise ValueError(f"{schematic}: cannot read the size '{text}' of {device}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def gate_areas(schematic, name, ports):
    """Sum of W * L in um2 of the MOS devices whose gate is each of the ports."""
    areas = dict.fromkeys(ports, 0.0)
    for line in spice_lines(schematic, name):
        words = line.split()
        if not words[0].upper().startswith("M"):
            continue
        device = words[0]
        parameters = dict(word.lower().partition("=")[::2] for word in words[6:])
        if len(words) < 6 or not {"w", "l"} <= parameters.keys():
            raise ValueError(f"{schematic}: device {device} needs d g s b model w= l=")
        area = (length_um(parameters["w"], schematic, device)
                * length_um(parameters["l"], schematic, device))
        count = parameters.get("m", "1")
        if not count.isdigit() or int(count) < 1:
            raise ValueError(f"{schematic}: cannot read the multiplier m={count} of {device}")
        gate = words[2]
        if gate in areas:
            areas[gate] += area * int(count)

    return areas


def diffusion_areas(layout, cell, ports):
    """Source/drain area in um2 on the net of each port, traced from its Metal2 label; 0 where none.

    Diffusion is Activ outside GatPoly. The tap strips under the rails are cut
    out, so the rails' own taps do not count towards a net that reaches them.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {key: l2n.make_polygon_layer(layout.layer(*tech.LAYERS[key]), key)
              for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["Metal2.text"]), "Metal2.text")

    # Tap bands
    span = cell.bbox().enlarged(tech.dbu(1.0), 0)
    half = tech.dbu(tech.TAP_ACTIV_HALF)
    taps = db.Region()
    for rail in (0, tech.dbu(tech.PITCH)):
        taps.insert(db.Box(span.left, rail - half, span.right, rail + half))
    diffusion = layers["Activ"] - layers["GatPoly"] - taps
    l2n.register(diffusion, "diffusion")

    # Connectivity
    chain = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(layers["Metal2"])
    l2n.connect(layers["Metal2"], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    areas = {}
    for port in ports:
        net = circuit.net_by_name(port) if circuit else None
        if net is None:
            raise ValueError(f"{cell.name}: no net labelled {port} on Metal2")
        areas[port] = l2n.shapes_of_net(net, diffusion, True).merged().area() * tech.DBU ** 2
    return areas


def antenna_areas(layout, cell, schematic, directions):
    """Gate area (from the schematic) and diffusion area (from the layout) of every signal pin.

    A transmission-gate input drives channels and no gate, so its figure is the
    diffusion on its net, written as ANTENNADIFFAREA like an output's.
    """
    inputs = [port for port, kind in directions.items() if kind == "INPUT"]
    outputs = [port for port, kind in directions.items() if kind == "OUTPUT"]
    gate = gate_areas(schematic, cell.name, inputs)
    diffusion = diffusion_areas(layout, cell, inputs + outputs)
    for port in inputs:
        if gate[port] <= 0 and diffusion[port] <= 0:
            raise ValueError(f"{schematic}: input {port} drives no gate and reaches no diffusion")
    for port in outputs:
        if diffusion[port] <= 0:
            raise ValueError(f"{cell.name}: output {port} reaches no diffusion")
    gate = {port: area for port, area in gate.items() if area > 0}
    diffusion = {port: area for port, area in diffusion.items() if area > 0}
    return gate, diffusion


def um(value):
    return f"{value * tech.DBU:.3f}".rstrip("0").rstrip(".")


def area_text(um2):
    return f"{um2:.6f}".rstrip("0").rstrip(".")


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

    # ANTENNA AREAS
    gate_area, diffusion_area = antenna_areas(layout, cell, schematic, directions)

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
        if port in gate_area:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {area_text(gate_area[port])} LAYER Metal2 ;"]
        if port in diffusion_area:
            lines.append(f"    ANTENNADIFFAREA {area_text(diffusion_area[port])} LAYER Metal2 ;")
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
    try:
        body = write_lef(args.gds, args.name, schematic)
    except (ValueError, OSError) as error:
        raise SystemExit(f"lef: {error}") from None
    header = ("# Generated by layout/lef.py from the finished layout; do not edit.\n"
              "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + body + "END LIBRARY\n")
    print(f"lef: {args.out}")


if __name__ == "__main__":
    main()
