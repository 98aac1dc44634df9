import re
from pathlib import Path

import klayout.db as db

from tech import sg13g2_slice as template

REPO = Path(__file__).resolve().parents[2]


def units(um):
    return round(um / template.DBU)


def edited(gds, name, out, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.cell(name))
    layout.write(str(out))
    return out


def layer(layout, key):
    return layout.layer(*template.LAYERS[key])


# LAYOUT CASES

def stray_label(gds, name, out):
    """A Metal2 label Z on bare Metal2, off every pin shape."""
    def change(layout, cell):
        box = db.Box(units(1.32), units(1.0), units(1.52), units(1.6))
        cell.shapes(layer(layout, "Metal2")).insert(box)
        cell.shapes(layer(layout, "Metal2.text")).insert(db.Text("Z", units(1.42), units(1.3)))
    return edited(gds, name, out, change)


def no_vias(gds, name, out):
    """Every Via1 taken out, so no Metal2 pin reaches Metal1."""
    return edited(gds, name, out, lambda layout, cell: cell.shapes(layer(layout, "Via1")).clear())


def vss_on_metal2(gds, name, out, x):
    """A Via1 and a Metal2 stub labelled VSS on the VSS rail at x."""
    def change(layout, cell):
        cell.shapes(layer(layout, "Via1")).insert(
            db.Box(units(x - 0.095), units(-0.095), units(x + 0.095), units(0.095)))
        cell.shapes(layer(layout, "Metal2")).insert(
            db.Box(units(x - 0.1), units(-0.2), units(x + 0.1), units(0.4)))
        cell.shapes(layer(layout, "Metal2.text")).insert(db.Text("VSS", units(x), units(0.2)))
    return edited(gds, name, out, change)


# SCHEMATIC CASES

def schematic(name, out, old=None, new=None, count=1):
    """A copy of cells/NAME.spice with `old` (a regular expression) replaced."""
    text = (REPO / "cells" / f"{name}.spice").read_text()
    if old is not None:
        text, made = re.subn(old, new, text, count=count, flags=re.MULTILINE)
        if made != count:
            raise ValueError(f"case edit {old!r} matched {made} times in {name}, not {count}")
    Path(out).write_text(text)
    return out
