import argparse
import random
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from tech import sg13g2_slice as template

GRID = template.rule("grid")
VIA_ROOM = max(template.rule("V1.a"), template.rule("Vn.a")) + 2 * template.rule("Vn.c1")


@dataclass(frozen=True)
class Pin:
    name: str
    track: int
    width: float
    bottom: float
    top: float
    shift: float = 0.0  # off the track centre
    label: bool = True


@dataclass(frozen=True)
class Tap:
    left: float
    width: float


@dataclass(frozen=True)
class Slice:
    sites: int = 5
    extra_width: float = 0.0
    height: float = template.PITCH
    boundary_split: bool = False
    vss_rail: float = template.RAIL_WIDTH
    vdd_rail: float = template.RAIL_WIDTH
    rail_stubs: bool = False
    nwell: tuple = (template.NWELL_LOW, template.NWELL_HIGH)
    psd_pmos: tuple = (template.PSD_PMOS_LOW, template.PSD_PMOS_HIGH)
    psd_tap: tuple = (template.PSD_TAP_LOW, template.PSD_TAP_HIGH)
    ntaps: tuple = (Tap(0.6, 1.2),)
    ptaps: tuple = (Tap(0.6, 1.2),)
    pins: tuple = (Pin("A", 1, 0.26, 1.2, 2.6), Pin("Y", 3, 0.26, 0.8, 3.0))

    @property
    def width(self):
        return self.sites * template.SITE + self.extra_width


def units(um):
    return round(um / template.DBU)


def box(left, bottom, right, top):
    return db.Box(units(left), units(bottom), units(right), units(top))


def with_pin(shape, index, **changes):
    pins = list(shape.pins)
    pins[index] = replace(pins[index], **changes)
    return replace(shape, pins=tuple(pins))


# CASES

CLEAN = Slice()

# One change from the clean slice each, just past a template limit.
PAST = {
    "width_off_grid": replace(CLEAN, extra_width=GRID),
    "vss_rail_narrow": replace(CLEAN, vss_rail=template.RAIL_WIDTH - 2 * GRID),
    "vdd_rail_narrow": replace(CLEAN, vdd_rail=template.RAIL_WIDTH - 2 * GRID),
    "vss_rail_wide": replace(CLEAN, vss_rail=template.RAIL_WIDTH + 2 * GRID),
    "pin_off_track": with_pin(CLEAN, 0, shift=GRID),
    "pin_track_zero": with_pin(CLEAN, 0, track=0),
    "pin_track_n": with_pin(CLEAN, 1, track=CLEAN.sites),
    "pin_narrow": with_pin(CLEAN, 0, width=template.PIN_MIN_WIDTH - GRID),
    "pin_short": with_pin(CLEAN, 0, top=1.2 + VIA_ROOM - GRID),
    "pin_unlabelled": with_pin(CLEAN, 1, label=False),
    "m2_near_vss": with_pin(CLEAN, 1, bottom=template.M2_LOW - GRID),
    "m2_near_vdd": with_pin(CLEAN, 1, top=template.M2_HIGH + GRID),
    "nwell_edge": replace(CLEAN, nwell=(template.NWELL_LOW + GRID, template.NWELL_HIGH)),
    "psd_edge": replace(CLEAN, psd_tap=(template.PSD_TAP_LOW - GRID, template.PSD_TAP_HIGH)),
    "ntap_twice": replace(CLEAN, ntaps=(Tap(0.1, 1.0), Tap(1.3, 1.0))),
    "ntap_missing": replace(CLEAN, ntaps=()),
    "ptap_twice": replace(CLEAN, ptaps=(Tap(0.1, 1.0), Tap(1.3, 1.0))),
    "ptap_missing": replace(CLEAN, ptaps=()),
    "ntap_narrow": replace(CLEAN, ntaps=(Tap(0.6, template.TAP_MIN_WIDTH - GRID),)),
    "ptap_narrow": replace(CLEAN, ptaps=(Tap(0.6, template.TAP_MIN_WIDTH - GRID),)),
    "height_over": replace(CLEAN, height=template.PITCH + GRID),
    "boundary_split": replace(CLEAN, boundary_split=True),
}

# Exactly at a template limit; each must pass.
AT_LIMIT = {
    "rails_exact": replace(CLEAN, rail_stubs=True),
    "m2_at_vss_keepout": with_pin(CLEAN, 1, bottom=template.M2_LOW),
    "m2_at_vdd_keepout": with_pin(CLEAN, 1, top=template.M2_HIGH),
    "taps_exact": replace(CLEAN, ntaps=(Tap(0.6, template.TAP_MIN_WIDTH),),
                          ptaps=(Tap(0.6, template.TAP_MIN_WIDTH),)),
    "pin_width_exact": with_pin(CLEAN, 0, width=template.PIN_MIN_WIDTH),
    "pin_room_exact": with_pin(CLEAN, 0, top=1.2 + VIA_ROOM),
    "pin_odd_width": with_pin(CLEAN, 0, width=template.PIN_MIN_WIDTH + GRID),
}


# DRAWING

def draw(layout, name, shape):
    cell = layout.create_cell(name)

    def layer(key):
        return cell.shapes(layout.layer(*template.LAYERS[key]))

    width = shape.width
    pitch = template.PITCH

    # boundary and rails
    if shape.boundary_split:
        layer("prBoundary").insert(box(0, 0, template.SITE, shape.height))
        layer("prBoundary").insert(box(template.SITE, 0, width, shape.height))
    else:
        layer("prBoundary").insert(box(0, 0, width, shape.height))
    for centre, rail in ((0.0, shape.vss_rail), (pitch, shape.vdd_rail)):
        layer("Metal1").insert(box(0, centre - rail / 2, width, centre + rail / 2))
    if shape.rail_stubs:
        layer("Metal1").insert(box(0.3, 0.0, 0.56, 1.21))
        layer("Metal1").insert(box(1.3, 2.22, 1.56, pitch))

    # wells and implant
    layer("NWell").insert(box(-template.NWELL_OVERHANG, shape.nwell[0],
                              width + template.NWELL_OVERHANG, shape.nwell[1]))
    for low, high in (shape.psd_pmos, shape.psd_tap):
        layer("pSD").insert(box(-template.PSD_OVERHANG, low, width + template.PSD_OVERHANG, high))

    # taps
    half = template.TAP_ACTIV_HALF
    for tap in shape.ntaps:
        layer("Activ").insert(box(tap.left, pitch - half, tap.left + tap.width, pitch + half))
    for tap in shape.ptaps:
        layer("Activ").insert(box(tap.left, -half, tap.left + tap.width, half))

    # pins
    for pin in shape.pins:
        pin_width = units(pin.width)
        left = units(pin.track * template.SITE + pin.shift) - pin_width // 2
        left -= left % units(GRID)
        outline = db.Box(left, units(pin.bottom), left + pin_width, units(pin.top))
        layer("Metal2").insert(outline)
        layer("Metal2.pin").insert(outline)
        if pin.label:
            layer("Metal2.text").insert(db.Text(pin.name, db.Trans(outline.center())))
    return cell


def write_slices(path, named_shapes):
    layout = db.Layout()
    layout.dbu = template.DBU
    for name, shape in named_shapes:
        draw(layout, name, shape)
    layout.write(str(path))


# FILES

def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    write_slices(folder / "clean.gds", [("clean", CLEAN)])
    for name, shape in {**PAST, **AT_LIMIT}.items():
        write_slices(folder / f"{name}.gds", [(name, shape)])

    # The writer puts the last created cell first in the file.
    write_slices(folder / "pair_clean_first.gds",
                 [("zd_fault", PAST["vss_rail_narrow"]), ("zd_clean", CLEAN)])
    write_slices(folder / "pair_fault_first.gds",
                 [("zd_clean", CLEAN), ("zd_fault", PAST["vss_rail_narrow"])])

    layout = db.Layout()
    layout.dbu = template.DBU
    cell = draw(layout, "no_boundary", CLEAN)
    cell.shapes(layout.layer(*template.LAYERS["prBoundary"])).clear()
    layout.write(str(folder / "no_boundary.gds"))

    (folder / "garbled.gds").write_bytes(random.Random(1329).randbytes(4096))
    clean = (folder / "clean.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(clean[: len(clean) // 2])
    (folder / "empty.gds").write_bytes(b"")


def main():
    parser = argparse.ArgumentParser(description="Write the template deck test layouts.")
    parser.add_argument("folder", type=Path, help="folder to write the GDS files into")
    write_cases(parser.parse_args().folder)


if __name__ == "__main__":
    main()
