import re

import klayout.db as db
import pytest

from zonedeck.template import check_cell, template

CELL_LEF = template.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# Kit cells beside the central slices share the row template exactly.
BESIDE = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand4_1", "sg13g2_nor4_1", "sg13g2_a22oi_1"]


@pytest.fixture(scope="module")
def kit():
    layout = db.Layout()
    layout.read(str(template.KIT_GDS))
    return layout


def lef_layer(text, name):
    match = re.search(rf"^LAYER {name}\b(.*?)^END {name}\b", text, re.S | re.M)
    assert match, f"no LAYER {name} in the tech LEF"
    body = match.group(1)
    pitch = float(re.search(r"PITCH\s+([\d.]+)", body).group(1))
    offset = float(re.search(r"OFFSET\s+([\d.]+)", body).group(1))
    direction = re.search(r"DIRECTION\s+(\w+)", body).group(1)
    return direction, pitch, offset


# ROW TEMPLATE AGAINST THE KIT'S CELLS

@pytest.mark.parametrize("name", BESIDE)
def test_kit_cells_beside_the_slices_fit_the_template(kit, name):
    assert check_cell(kit, kit.cell(name)) == []


def test_kit_cell_with_wider_nwell_is_flagged(kit):
    # sg13g2_o21ai_1 draws its NWell 0.05 um further past its right side.
    rules = [finding.rule for finding in check_cell(kit, kit.cell("sg13g2_o21ai_1"))]
    assert rules == ["nwell"]


# SITE AND TRACKS AGAINST THE KIT'S LEF

def test_site_matches_core_site():
    match = re.search(r"^SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      CELL_LEF.read_text(), re.S | re.M)
    assert match
    assert float(match.group(1)) == pytest.approx(template.SITE)
    assert float(match.group(2)) == pytest.approx(template.PITCH)


def test_pin_tracks_are_the_tech_lef_metal2_tracks():
    text = template.TECH_LEF.read_text()
    assert lef_layer(text, "Metal2") == ("VERTICAL", pytest.approx(template.SITE), 0.0)
    assert lef_layer(text, "Metal1") == ("HORIZONTAL", pytest.approx(template.TRACK_Y), 0.0)
