import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from char import function as logic
from char import liberty
from char.spice import CharError, Corner, kit_root, subckt_ports
from layout.lef import pin_directions

ROOT = Path(__file__).resolve().parent.parent
SLICES = Path(__file__).resolve().parent / "cells.toml"
LIMITS = ROOT / "signoff" / "zonedeck.limits.toml"
SUPPLIES = ("VDD", "VSS")

# Five of the kit's seven index values, both ends kept, so every point is also a point of the kit's tables.
GRID = (0, 1, 3, 5, 6)


@dataclass
class CellSpec:
    name: str
    netlist: Path
    ports: list  # subcircuit order
    inputs: list
    functions: dict  # output pin -> parsed function
    texts: dict  # output pin -> function as written
    index_1: list  # input transition (ns)
    index_2: list  # output load (pF)
    area: float


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
        return [Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]))
                for item in table["corner"]]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise CharError(f"cannot read the corners from {limits}: {error}")


_kit_cache = {}


def kit_library(corner):
    if corner.name not in _kit_cache:
        path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.name}.lib"
        if not path.is_file():
            raise CharError(f"the kit has no Liberty for corner {corner.name} ({path})")
        _kit_cache[corner.name] = liberty.parse(path.read_text())
    return _kit_cache[corner.name]


def kit_index(corner, cell):
    """The kit's delay index of a cell, reduced to the characterisation grid."""
    group = kit_library(corner).cell(cell)
    if group is None:
        raise CharError(f"the kit's Liberty at {corner.name} has no cell {cell}")
    table = liberty.first_table(group, "cell_rise")
    if len(table.index_1) != 7 or len(table.index_2) != 7:
        raise CharError(f"{cell}: the kit's tables are not 7 x 7")
    return [table.index_1[k] for k in GRID], [table.index_2[k] for k in GRID]


def lef_area(path):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M) if path.is_file() else None
    if not match:
        raise CharError(f"no SIZE in {path}")
    return round(float(match[1]) * float(match[2]), 6)


def load(name, corner, netlists=ROOT / "build" / "extracted"):
    """What the characteriser needs to know of one slice or kit cell at one corner."""
    netlist = Path(netlists) / f"{name}.spice"
    ports = subckt_ports(netlist, name)
    slices = tomllib.loads(SLICES.read_text())
    if name in slices:
        entry = slices[name]
        try:
            directions = pin_directions(ROOT / "cells" / f"{name}.spice")
        except (OSError, ValueError) as error:
            raise CharError(str(error))
        texts = dict(entry["function"])
        inputs = [port for port in ports if directions.get(port) == "INPUT"]
        outputs = [port for port in ports if directions.get(port) == "OUTPUT"]
        if sorted(outputs) != sorted(texts):
            raise CharError(f"{name}: outputs {outputs} of the schematic differ from the functions {sorted(texts)}")
        index_1, index_2 = kit_index(corner, entry["kit"])
        area = lef_area(ROOT / "lef" / f"{name}.lef")
    else:
        group = kit_library(corner).cell(name)
        if group is None:
            raise CharError(f"{name} is neither a slice of char/cells.toml nor a cell of the kit")
        pins = {pin.args[0]: pin for pin in group.groups_of("pin")}
        inputs = [port for port in ports if port in pins and pins[port].attribute("direction") == "input"]
        texts = {port: pins[port].attribute("function") for port in ports
                 if port in pins and pins[port].attribute("direction") == "output"}
        index_1, index_2 = kit_index(corner, name)
        area = float(group.attribute("area"))

    functions = {}
    for output, text in texts.items():
        try:
            functions[output] = logic.parse(text)
        except ValueError as error:
            raise CharError(f"{name}: function of {output}: {error}")
        stray = set(functions[output].pins()) - set(inputs)
        if stray:
            raise CharError(f"{name}: function of {output} names {sorted(stray)}, which are no inputs")
    missing = [port for port in ports if port not in inputs and port not in texts and port not in SUPPLIES]
    if missing:
        raise CharError(f"{name}: ports {missing} are neither inputs, outputs nor supplies")
    return CellSpec(name, netlist, ports, inputs, functions, texts, index_1, index_2, area)
