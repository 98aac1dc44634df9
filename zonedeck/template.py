import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# The template module reads the kit's rule table when it is imported. Run from
# the command line, a missing kit is bad input (exit 2), not a crash.
try:
    from tech import sg13g2_slice as template
except (OSError, ValueError, KeyError) as error:
    if __name__ != "__main__":
        raise
    print(f"zonedeck.template: cannot load the slice template: {error}", file=sys.stderr)
    sys.exit(2)

PROGRAM = "zonedeck.template"


class Finding(NamedTuple):
    rule: str
    message: str
    location: tuple  # left, bottom, right, top in um

    def __str__(self):
        left, bottom, right, top = self.location
        return (f"{self.rule}: {self.message} "
                f"at ({left:.3f}, {bottom:.3f})-({right:.3f}, {top:.3f}) um")


class InputError(ValueError):
    pass


# CELL CHECK

class SliceCheck:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.unit = layout.dbu
        self.grid = self.units(template.rule("grid"))
        self.findings = []

        bounds = cell.bbox()
        self.far = max(bounds.width(), bounds.height()) + self.units(10.0)

    def units(self, um):
        return round(um / self.unit)

    def um(self, value):
        return value * self.unit

    def box(self, left, bottom, right, top):
        return db.Box(self.units(left), self.units(bottom), self.units(right), self.units(top))

    def report(self, rule, message, where):
        if isinstance(where, (db.Region, db.Polygon)):
            where = where.bbox()
        location = (self.um(where.left), self.um(where.bottom),
                    self.um(where.right), self.um(where.top))
        self.findings.append(Finding(rule, message, location))

    def region(self, name):
        layer = self.layout.find_layer(*template.LAYERS[name])
        if layer is None:
            return db.Region()
        shapes = db.Region(self.cell.begin_shapes_rec(layer))
        shapes.merge()
        return shapes

    def texts(self, name):
        layer = self.layout.find_layer(*template.LAYERS[name])
        if layer is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(layer)).each())

    def run(self):
        self.check_boundary()
        self.check_rails()
        self.check_pins()
        self.check_metal2_keepout()
        self.check_wells()
        self.check_taps()
        return self.findings

    # BOUNDARY AND SITES

    def check_boundary(self):
        layer = self.layout.find_layer(*template.LAYERS["prBoundary"])
        shapes = self.cell.shapes(layer) if layer is not None else None
        if shapes is None or shapes.is_empty():
            raise InputError(f"cell {self.cell.name} has no prBoundary (189/4) shape of its own")

        outline = db.Region(shapes)
        outline.merge()
        frame = outline.bbox()
        single = shapes.size() == 1 and outline.count() == 1 and next(outline.each()).is_box()
        if not single:
            self.report("boundary", f"prBoundary is not one rectangle ({shapes.size()} shapes)",
                        frame)
        if frame.left != 0 or frame.bottom != 0:
            self.report("boundary", "prBoundary does not start at (0, 0)", frame)

        pitch = self.units(template.PITCH)
        if frame.height() != pitch:
            self.report("height", f"cell height is {self.um(frame.height()):.3f} um, "
                        f"the slice pitch is {template.PITCH:.2f} um", frame)

        self.width = frame.right
        site = self.units(template.SITE)
        self.sites = self.width // site
        if self.width % site or self.sites < 1:
            self.report("width_grid", f"cell width {self.um(self.width):.3f} um is not a whole "
                        f"number of {template.SITE:.2f} um sites", frame)

    # RAILS

    def check_rails(self):
        metal1 = self.region("Metal1")
        self.check_rail("rail_vss", "VSS", 0.0, metal1)
        self.check_rail("rail_vdd", "VDD", template.PITCH, metal1)

    def check_rail(self, rule, net, centre, metal1):
        half = self.units(template.RAIL_WIDTH / 2)
        middle = self.units(centre)
        low, high = middle - half, middle + half
        band = db.Region(db.Box(0, low, self.width, high))
        wanted = f"{template.RAIL_WIDTH:.2f} um wide on y = {centre:.2f} um from x = 0 to the cell width"

        gaps = band - metal1
        if not gaps.is_empty():
            self.report(rule, f"{net} rail does not fill its band ({wanted})", gaps)

        # A rail drawn wider shows as Metal1 along the whole cell just past a band edge;
        # stubs up from the rail cover only part of that strip.
        strips = [db.Box(0, low - self.grid, self.width, low),
                  db.Box(0, high, self.width, high + self.grid)]
        widened = [strip for strip in strips
                   if self.width > 0 and (db.Region(strip) - metal1).is_empty()]
        if widened:
            edges = " and ".join(f"{self.um(strip.center().y):.4f}" for strip in widened)
            self.report(rule, f"{net} rail Metal1 covers the full width at y = {edges} um, "
                        f"outside its band ({wanted})", db.Region(widened))

        lane = db.Region(db.Box(-self.far, low, self.width + self.far, high))
        overhang = (metal1 & lane) - band
        if not overhang.is_empty():
            self.report(rule, f"{net} rail Metal1 runs past the cell side ({wanted})", overhang)

    # SIGNAL PINS

    def check_pins(self):
        pins = list(self.region("Metal2.pin").each())
        labels = [text for text in self.texts("Metal2.text") if text.string.strip()]

        via = max(template.rule("V1.a"), template.rule("Vn.a"))
        room_width = self.units(via + 2 * template.rule("Vn.c"))
        room_length = self.units(via + 2 * template.rule("Vn.c1"))
        min_width = self.units(template.PIN_MIN_WIDTH)
        site = self.units(template.SITE)

        for pin in pins:
            frame = pin.bbox()
            self.check_pin_label(pin, labels)
            if not pin.is_box():
                self.report("pin_shape", "Metal2 pin is not a rectangle", pin)
                continue

            # Centres are compared at twice the scale to stay in whole units. A pin an odd
            # number of grid steps wide cannot be centred exactly, so it may sit off its
            # track by as little as its width allows with both edges on the grid.
            centre_twice = frame.left + frame.right
            track = round(centre_twice / (2 * site))
            offset = abs(centre_twice - 2 * track * site)
            remainder = frame.width() % (2 * self.grid)
            if offset > min(remainder, 2 * self.grid - remainder):
                self.report("pin_track", f"pin centre x = {self.um(centre_twice / 2):.4f} um is off "
                            f"the {template.SITE:.2f} um track grid", pin)
            elif not 1 <= track <= self.sites - 1:
                self.report("pin_track", f"pin sits on track {track}, outside tracks 1 to "
                            f"{self.sites - 1}", pin)

            if frame.width() < min_width:
                self.report("pin_width", f"pin is {self.um(frame.width()):.3f} um wide, "
                            f"below Mn.a {template.PIN_MIN_WIDTH:.2f} um", pin)
            elif frame.width() < room_width:
                self.report("pin_room", f"pin is {self.um(frame.width()):.3f} um wide, a Via1 and "
                            f"Via2 need {self.um(room_width):.3f} um", pin)
            if frame.height() < room_length:
                self.report("pin_room", f"pin is {self.um(frame.height()):.3f} um long, a Via1 and "
                            f"Via2 need {self.um(room_length):.3f} um", pin)

        for text in labels:
            point = text.position()
            if not any(pin.inside(point) for pin in pins):
                spot = db.Box(point, point)
                self.report("pin_label", f"label {text.string} is not on a Metal2 pin", spot)

    def check_pin_label(self, pin, labels):
        names = sorted({text.string for text in labels if pin.inside(text.position())})
        if not names:
            self.report("pin_label", "Metal2 pin has no Metal2 text label", pin)
        elif len(names) > 1:
            self.report("pin_label", f"Metal2 pin carries several names: {', '.join(names)}", pin)

    # METAL2 KEEP-OUT

    def check_metal2_keepout(self):
        metal2 = self.region("Metal2") + self.region("Metal2.pin")
        metal2.merge()
        allowed = db.Region(db.Box(-self.far, self.units(template.M2_LOW),
                                   self.width + self.far, self.units(template.M2_HIGH)))
        pitch = self.units(template.PITCH)
        for piece in (metal2 - allowed).each():
            frame = piece.bbox()
            if frame.top <= self.units(template.M2_LOW):
                net, distance = "VSS", max(0, frame.bottom)
            else:
                net, distance = "VDD", max(0, pitch - frame.top)
            self.report("m2_keepout", f"Metal2 comes within {self.um(distance):.3f} um of the "
                        f"{net} rail centre line, the keep-out is {template.M2_KEEPOUT:.2f} um",
                        piece)

    # WELLS AND IMPLANT

    def check_wells(self):
        nwell = self.box(-template.NWELL_OVERHANG, template.NWELL_LOW,
                         self.um(self.width) + template.NWELL_OVERHANG, template.NWELL_HIGH)
        self.check_exact("nwell", "NWell", self.region("NWell"), [nwell])

        right = self.um(self.width) + template.PSD_OVERHANG
        pmos = self.box(-template.PSD_OVERHANG, template.PSD_PMOS_LOW, right, template.PSD_PMOS_HIGH)
        tap = self.box(-template.PSD_OVERHANG, template.PSD_TAP_LOW, right, template.PSD_TAP_HIGH)
        self.check_exact("psd", "pSD", self.region("pSD"), [pmos, tap])

    def check_exact(self, rule, layer, drawn, boxes):
        wanted = db.Region()
        for box in boxes:
            wanted.insert(box)
        wanted.merge()
        difference = drawn ^ wanted
        if difference.is_empty():
            return
        expected = "; ".join(
            f"x {self.um(box.left):.3f} to {self.um(box.right):.3f}, "
            f"y {self.um(box.bottom):.3f} to {self.um(box.top):.3f}" for box in boxes)
        self.report(rule, f"{layer} differs from the template ({expected} um)", difference)

    # TAPS

    def check_taps(self):
        activ = self.region("Activ")
        nwell = self.region("NWell")
        psd = self.region("pSD")
        half = self.units(template.RAIL_WIDTH / 2)
        pitch = self.units(template.PITCH)
        vdd_band = db.Region(db.Box(0, pitch - half, self.width, pitch + half))
        vss_band = db.Region(db.Box(0, -half, self.width, half))

        ntaps = [piece for piece in activ.each()
                 if (db.Region(piece) - nwell).is_empty()
                 and (db.Region(piece) & psd).is_empty()
                 and not db.Region(piece).interacting(vdd_band).is_empty()]
        ptaps = [piece for piece in activ.each()
                 if (db.Region(piece) - psd).is_empty()
                 and (db.Region(piece) & nwell).is_empty()
                 and not db.Region(piece).interacting(vss_band).is_empty()]

        self.check_tap("ntap", "ntap1", "VDD", ntaps, vdd_band)
        self.check_tap("ptap", "ptap1", "VSS", ptaps, vss_band)

    def check_tap(self, rule, kind, net, taps, band):
        if len(taps) != 1:
            where = db.Region(taps) if taps else band
            self.report(rule, f"{len(taps)} {kind} under the {net} rail, the template has exactly one",
                        where)
        minimum = self.units(template.TAP_MIN_WIDTH)
        for tap in taps:
            if tap.bbox().width() < minimum:
                self.report(rule, f"{kind} is {self.um(tap.bbox().width()):.3f} um wide, below "
                            f"NBL.a {template.TAP_MIN_WIDTH:.2f} um", tap)


def check_cell(layout, cell):
    return SliceCheck(layout, cell).run()


# COMMAND LINE

def fail(message):
    print(f"{PROGRAM}: {message}", file=sys.stderr)


def load(path):
    if not path.exists():
        raise InputError(f"{path}: no such file")
    if not path.is_file():
        raise InputError(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        reason = reason.replace(f", in file: {path}", "").replace(f": {path}", "")
        raise InputError(f"{path}: cannot be read as GDS ({reason})") from None
    if not layout.top_cells():
        raise InputError(f"{path}: holds no cells")
    return layout


def pick_cells(layout, names, path):
    if not names:
        return layout.top_cells()
    missing = [name for name in names if not layout.has_cell(name)]
    if missing:
        raise InputError(f"{path}: no cell named {', '.join(missing)}")
    return [layout.cell(name) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {PROGRAM}",
        description="Check slice cells against the SG13G2 slice template.")
    parser.add_argument("gds", type=Path, help="GDS file to check")
    parser.add_argument("--cell", action="append", metavar="NAME",
                        help="cell to check (repeatable); default every top cell")
    arguments = parser.parse_args(argv)

    try:
        layout = load(arguments.gds)
        cells = pick_cells(layout, arguments.cell, arguments.gds)
    except InputError as error:
        fail(error)
        return 2

    status = 0
    for cell in cells:
        try:
            findings = check_cell(layout, cell)
        except InputError as error:
            fail(error)
            status = 2
            continue

        for finding in findings:
            print(f"{cell.name}: {finding}")
        if findings:
            count = len(findings)
            print(f"{cell.name}: {count} finding{'s' if count > 1 else ''}")
            status = max(status, 1)
        else:
            print(f"{cell.name}: clean")
    return status


if __name__ == "__main__":
    sys.exit(main())
