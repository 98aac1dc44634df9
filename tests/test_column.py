import re
from pathlib import Path

import klayout.db as db
import pytest

from char import decode
from layout import column, lef
from layout.draw.devices import tech

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built():
    return column.layout()


def labels(layout, cell, key):
    found = {}
    for shape in cell.shapes(layout.layer(*tech.LAYERS[key])).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x * tech.DBU, shape.text.y * tech.DBU)
    return found


def via2_centres(layout, cell):
    centres = set()
    for shape in cell.shapes(layout.layer(*tech.LAYERS["Via2"])).each():
        box = shape.box
        centres.add((round(box.center().x * tech.DBU, 3), round(box.center().y * tech.DBU, 3)))
    return centres


# ROW TABLE

def test_row_table_takes_the_lines_of_its_own_addresses():
    for r, row in enumerate(column.ROWS):
        assert row == decode.predecode(column.SEGMENT * 16 + r)


@pytest.mark.parametrize("rows, message", [
    (column.ROWS[:15], "15 rows"),
    (column.ROWS[:15] + [(0, 0, 1, 4)], "row 15"),
    (column.ROWS[:15] + [(0, 0, 1)], "row 15"),
    (column.ROWS[:15] + [(-1, 0, 1, 2)], "row 15"),
])
def test_bad_row_table_fails(rows, message):
    with pytest.raises(ValueError, match=message):
        column.schematic(rows)


def test_schematic_instances_follow_the_table():
    rows = list(column.ROWS)
    rows[11] = (3, 2, 1, 3)
    text = column.schematic(rows)
    decoders = re.findall(r"^XD(\d+) (\S+) (\S+) (\S+) (\S+) wlb\1 VDD VSS zd_nand4_1$", text, re.M)
    drivers = re.findall(r"^XW(\d+) wlb\1 WL\1 VDD VSS zd_inv_2$", text, re.M)
    assert len(decoders) == len(drivers) == 16
    assert decoders[11][1:] == ("PA3", "PB2", "PC1", "PD3")
    assert decoders[0][1:] == ("PA0", "PB0", "PC1", "PD2")


# LAYOUT

def test_flipped_rows_share_their_rails():
    assert column.row_y(1, tech.PITCH) == pytest.approx(column.row_y(0, tech.PITCH))
    assert column.row_y(1, 0) == pytest.approx(column.row_y(2, 0))
    assert column.row_y(0, 0) == pytest.approx(column.OFFSET_Y)


def test_every_port_is_labelled_in_the_top_cell(built):
    layout, cell = built
    lines, wordlines = column.ports()
    assert set(labels(layout, cell, "Metal2.text")) == set(lines) | {"VDD", "VSS"}
    assert set(labels(layout, cell, "Metal3.text")) == set(wordlines)


def test_each_jog_lands_on_its_line_and_pin(built):
    layout, cell = built
    centres = via2_centres(layout, cell)
    assert len(centres) == 16 * (2 * 4 + 4 + 1)
    for r, row in enumerate(column.ROWS):
        for g, line in enumerate(row):
            pin_x, track = column.PIN_LANDINGS[column.GROUPS[g]]
            y = round(column.row_y(r, track * tech.TRACK_Y), 3)
            line_x = round(column.LINE_X0 + (g * column.LINES + line) * tech.SITE, 3)
            assert (line_x, y) in centres
            assert (round(column.SLICE_X + pin_x, 3), y) in centres


def test_metal3_stays_on_its_tracks(built):
    layout, cell = built
    for shape in cell.shapes(layout.layer(*tech.LAYERS["Metal3"])).each():
        centre = shape.box.center().y * tech.DBU
        assert centre / tech.TRACK_Y == pytest.approx(round(centre / tech.TRACK_Y), abs=1e-9)


def test_boundary_starts_at_the_origin_and_holds_the_rails(built):
    layout, cell = built
    boundary = cell.dbbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    metal1 = cell.dbbox_per_layer(layout.layer(*tech.LAYERS["Metal1"]))
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.contains(metal1.p1) and boundary.contains(metal1.p2)


# LEF

def test_block_lef_has_every_port_and_the_gate_area_of_its_rows(tmp_path):
    gds = tmp_path / "zd_col16.gds"
    layout, _ = column.layout()
    layout.write(str(gds))
    spice = tmp_path / "zd_col16.spice"
    spice.write_text(column.schematic())
    gate, diffusion = column.antenna()
    text = lef.write_block_lef(gds, "zd_col16", spice, gate, diffusion)
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert len(re.findall(r"^  PIN ", text, re.M)) == 16 + 16 + 2
    nand = lef.antenna_figures(REPO / "lef" / "zd_nand4_1.lef")
    assert gate["PA0"] == pytest.approx(4 * nand["gate"]["A"])
    assert gate["PC1"] == pytest.approx(16 * nand["gate"]["C"])
    assert "PC0" not in gate
    assert re.search(r"PIN WL0\n.*\n.*\n    ANTENNADIFFAREA [0-9.]+ LAYER Metal3 ;", text)


def test_antenna_figures_refuse_a_missing_or_garbled_lef(tmp_path):
    with pytest.raises(ValueError, match="no LEF"):
        lef.antenna_figures(tmp_path / "none.lef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO x\n  PIN A\n    ANTENNAGATEAREA lots LAYER Metal2 ;\n  END A\nEND x\n")
    with pytest.raises(ValueError, match="cannot read 'lots'"):
        lef.antenna_figures(garbled)
    stray = tmp_path / "stray.lef"
    stray.write_text("MACRO x\n  ANTENNAGATEAREA 0.1 LAYER Metal2 ;\nEND x\n")
    with pytest.raises(ValueError, match="outside a pin"):
        lef.antenna_figures(stray)


def test_landings_lie_on_the_slices_own_pins():
    """Each Via2 of a jog or link, with its Metal2 endcap, lies on the pin of that name in the slice."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    landings = [(column.DECODER, pin, x, track) for pin, (x, track) in column.PIN_LANDINGS.items()]
    landings += [(column.DECODER, "Y", *column.LINK_OUT), (column.DRIVER, "A", *column.LINK_IN),
                 (column.DRIVER, "Y", *column.WORDLINE)]
    for name, pin, x, track in landings:
        cell = layout.cell(name) or column.draw_slice(layout, name)
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal2.pin"])))
        point = labels(layout, cell, "Metal2.text")[pin]
        pin_shape = shapes.interacting(db.Region(db.Box(tech.dbu(point[0]), tech.dbu(point[1]),
                                                        tech.dbu(point[0]) + 1, tech.dbu(point[1]) + 1)))
        half_x = column.VIA2 / 2 + tech.rule("Vn.c")
        half_y = column.VIA2 / 2 + column.VIA2_END
        y = track * tech.TRACK_Y
        landing = db.Region(db.Box(tech.dbu(x - half_x), tech.dbu(y - half_y), tech.dbu(x + half_x),
                                   tech.dbu(y + half_y)))
        assert (landing - pin_shape).is_empty(), f"{name} {pin} at track {track}"
