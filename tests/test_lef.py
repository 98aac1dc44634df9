import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import build, lef
from layout.draw import devices
from layout.draw import zd_inv_2 as drawer
from layout.draw import zd_tgmux4_1 as mux
from tests.cases import slice_cases as cases

REPO = Path(__file__).resolve().parents[1]

SLICES = ("zd_inv_2", "zd_nand4_1", "zd_nor4_1", "zd_aoi22_1", "zd_buf_2", "zd_tgmux4_1")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_slices")
    return {name: build.build(name, folder) for name in SLICES}


def run_lef(gds, name, schematic, out):
    command = [sys.executable, "-m", "layout.lef", str(gds), name,
               "--schematic", str(schematic), "--out", str(out)]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)


def lef_text(gds, name, schematic=None):
    return lef.write_lef(gds, name, schematic or REPO / "cells" / f"{name}.spice")


def parse(text):
    """SIZE, pins as {port: (lines, {layer: [boxes]})} and OBS as {layer: [boxes]}."""
    size = None
    pins, obstructions = {}, {}
    port = target = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            port = words[1]
            pins[port] = ([], {})
            target = pins[port][1]
        elif words[0] == "OBS":
            port, target = None, obstructions
        elif words[0] == "LAYER" and target is not None:
            layer = words[1]
        elif words[0] == "RECT":
            target.setdefault(layer, []).append(tuple(float(word) for word in words[1:5]))
        elif words[:2] == ["END", port]:
            port = target = None
        elif port is not None:
            pins[port][0].append(line.strip())
    return size, pins, obstructions


def box(rect):
    return db.Box(*(cases.units(value) for value in rect))


# SCHEMATIC FAULTS

def test_missing_pininfo_fails(built, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"^\*\.PININFO.*\n", "")
    with pytest.raises(ValueError, match=r"no \*\.PININFO line"):
        lef_text(built["zd_inv_2"], "zd_inv_2", schematic)


def test_unknown_direction_fails(built, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"Y:O", "Y:X")
    with pytest.raises(ValueError, match="unknown pin direction in 'Y:X'"):
        lef_text(built["zd_inv_2"], "zd_inv_2", schematic)


def test_missing_pininfo_fails_on_the_command_line(built, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"^\*\.PININFO.*\n", "")
    result = run_lef(built["zd_inv_2"], "zd_inv_2", schematic, tmp_path / "out.lef")
    assert result.returncode != 0
    assert "no *.PININFO line" in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_garbled_width_fails(built, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"w=1\.12u", "w=1.12x")
    with pytest.raises(ValueError, match="cannot read the size '1.12x' of MP0"):
        lef_text(built["zd_inv_2"], "zd_inv_2", schematic)


def test_missing_length_fails(built, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r" l=0\.13u", "")
    with pytest.raises(ValueError, match="device MN0 needs d g s b model w= l="):
        lef_text(built["zd_inv_2"], "zd_inv_2", schematic)


def test_input_without_gate_fails(built, tmp_path):
    schematic = cases.schematic("zd_nand4_1", tmp_path / "s.spice",
                                r"^(M\w+ \w+) D ", r"\1 C ", count=2)
    with pytest.raises(ValueError, match="input D drives no gate and reaches no diffusion"):
        lef_text(built["zd_nand4_1"], "zd_nand4_1", schematic)


def test_missing_subckt_fails(built, tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"^\.ends.*$", "")
    with pytest.raises(ValueError, match="no complete .subckt zd_inv_2"):
        lef_text(built["zd_inv_2"], "zd_inv_2", schematic)


# LAYOUT FAULTS

def test_label_off_pin_fails(built, tmp_path):
    gds = cases.stray_label(built["zd_inv_2"], "zd_inv_2", tmp_path / "stray.gds")
    with pytest.raises(SystemExit, match="label Z of zd_inv_2 is not on a Metal2.pin shape"):
        lef_text(gds, "zd_inv_2")


def test_missing_gds_fails(tmp_path):
    result = run_lef(tmp_path / "none.gds", "zd_inv_2", REPO / "cells" / "zd_inv_2.spice",
                     tmp_path / "out.lef")
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_output_without_diffusion_fails(built, tmp_path):
    gds = cases.no_vias(built["zd_inv_2"], "zd_inv_2", tmp_path / "novia.gds")
    with pytest.raises(ValueError, match="output Y reaches no diffusion"):
        lef_text(gds, "zd_inv_2")


# ABSTRACT OF ZD_INV_2

def test_inv_2_size_and_pins(built):
    size, pins, _ = parse(lef_text(built["zd_inv_2"], "zd_inv_2"))
    assert size == (1.92, 3.78)
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
    for port, centre in (("A", 0.48), ("Y", 0.96)):
        (rect,) = pins[port][1]["Metal2"]
        assert list(pins[port][1]) == ["Metal2"]
        assert (rect[0] + rect[2]) / 2 == pytest.approx(centre, abs=1e-6)
    for port, y in (("VSS", 0.0), ("VDD", 3.78)):
        assert "SHAPE ABUTMENT ;" in pins[port][0]
        (rect,) = pins[port][1]["Metal1"]
        assert rect[0] == 0 and rect[2] == 1.92
        assert (rect[1] + rect[3]) / 2 == pytest.approx(y, abs=1e-6)


@pytest.mark.parametrize("name", SLICES)
def test_abstract_covers_exactly_the_metal(built, name):
    _, pins, obstructions = parse(lef_text(built[name], name))
    layout = db.Layout()
    layout.read(str(built[name]))
    cell = layout.cell(name)
    for key in ("Metal1", "Metal2"):
        covered = db.Region()
        for rect in obstructions.get(key, []):
            covered.insert(box(rect))
        for _, shapes in pins.values():
            for rect in shapes.get(key, []):
                covered.insert(box(rect))
        metal = db.Region(cell.begin_shapes_rec(cases.layer(layout, key)))
        assert (covered - metal).is_empty(), f"{key} rectangles off the metal"
        assert (metal - covered).is_empty(), f"{key} metal left uncovered"


def test_inv_2_lef_text_equals_the_command_line(built, tmp_path):
    result = run_lef(built["zd_inv_2"], "zd_inv_2", REPO / "cells" / "zd_inv_2.spice",
                     tmp_path / "out.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.lef").read_text()
    assert text.startswith("# Generated by layout/lef.py ")
    assert lef_text(built["zd_inv_2"], "zd_inv_2") in text


# ANTENNA FIGURES

def test_gate_area_hand_calculation():
    inv = lef.gate_areas(REPO / "cells" / "zd_inv_2.spice", "zd_inv_2", ["A"])
    assert inv["A"] == pytest.approx(2 * (0.74 + 1.12) * 0.13, rel=1e-9)  # 0.4836
    nand = lef.gate_areas(REPO / "cells" / "zd_nand4_1.spice", "zd_nand4_1", "ABCD")
    for port in "ABCD":
        assert nand[port] == pytest.approx((0.74 + 1.12) * 0.13, rel=1e-9)  # 0.2418


def test_gate_area_units(tmp_path):
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"w=0\.74u l=0\.13u",
                                "w=740n l=1.3e-7")
    areas = lef.gate_areas(schematic, "zd_inv_2", ["A"])
    assert areas["A"] == pytest.approx(0.4836, rel=1e-9)


def test_gate_area_in_lef(built):
    _, pins, _ = parse(lef_text(built["zd_inv_2"], "zd_inv_2"))
    assert pins["A"][0][2:4] == ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.4836 LAYER Metal2 ;"]
    _, pins, _ = parse(lef_text(built["zd_nand4_1"], "zd_nand4_1"))
    for port in "ABCD":
        assert "ANTENNAGATEAREA 0.2418 LAYER Metal2 ;" in pins[port][0]
    assert not any(line.startswith("ANTENNAGATEAREA") for line in pins["Y"][0])


def test_inv_2_diffusion_area_hand_calculation(built):
    # Output column between the gates' inner edges, on both strips
    half = devices.GATE_LENGTH / 2
    left = devices.gate_x(drawer.LEFT, 0) + half  # 0.77
    right = devices.gate_x(drawer.LEFT, 1) - half  # 1.15
    heights = (drawer.N_HIGH - drawer.N_LOW) + (drawer.P_HIGH - drawer.P_LOW)  # 0.74 + 1.12
    hand = (right - left) * heights
    assert hand == pytest.approx(0.38 * 1.86, rel=1e-9)  # 0.7068

    layout = db.Layout()
    layout.read(str(built["zd_inv_2"]))
    areas = lef.diffusion_areas(layout, layout.cell("zd_inv_2"), ["Y"])
    assert areas["Y"] == pytest.approx(hand, rel=0.01)

    _, pins, _ = parse(lef_text(built["zd_inv_2"], "zd_inv_2"))
    assert "ANTENNADIFFAREA 0.7068 LAYER Metal2 ;" in pins["Y"][0]
    assert not any(line.startswith("ANTENNADIFFAREA") for line in pins["A"][0])


def test_nand4_1_diffusion_area_hand_calculation(built):
    # Y: the nMOS column left of A, and the three pMOS drain columns
    hand = 0.34 * 0.74 + (0.34 + 0.38 + 0.34) * 1.12  # 1.4388
    layout = db.Layout()
    layout.read(str(built["zd_nand4_1"]))
    areas = lef.diffusion_areas(layout, layout.cell("zd_nand4_1"), ["Y"])
    assert areas["Y"] == pytest.approx(hand, rel=0.01)


def test_channel_input_gets_its_diffusion_area(built, tmp_path):
    # Y declared an input: it drives no gate, only the inverter's drain columns (0.7068 um2)
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"Y:O", "Y:I")
    _, pins, _ = parse(lef_text(built["zd_inv_2"], "zd_inv_2", schematic))
    assert "DIRECTION INPUT ;" in pins["Y"][0]
    assert "ANTENNADIFFAREA 0.7068 LAYER Metal2 ;" in pins["Y"][0]
    assert not any(line.startswith(("ANTENNAGATEAREA", "ANTENNAMODEL")) for line in pins["Y"][0])
    assert "ANTENNAGATEAREA 0.4836 LAYER Metal2 ;" in pins["A"][0]


def test_input_with_gate_and_diffusion_gets_both(built, tmp_path):
    # A second gate on Y makes it an input that reaches both
    schematic = cases.schematic("zd_inv_2", tmp_path / "s.spice", r"Y:O", "Y:I")
    text = schematic.read_text().replace(".ends", "MX VSS Y VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends")
    schematic.write_text(text)
    _, pins, _ = parse(lef_text(built["zd_inv_2"], "zd_inv_2", schematic))
    assert "ANTENNAGATEAREA 0.13 LAYER Metal2 ;" in pins["Y"][0]
    assert "ANTENNADIFFAREA 0.7068 LAYER Metal2 ;" in pins["Y"][0]


def test_tgmux_data_pins_carry_their_diffusion(built):
    # Each data net holds one outer column of a level-one stage in each row: at c0 from the diffusion edge
    # to the gate beside it, at c2 from the gate to the diffusion edge
    def outer(stage):
        left = stage["c1"] - mux.PITCH / 2 - devices.GATE_LENGTH / 2 - (stage["c0"] - mux.EDGE)
        right = stage["c2"] + mux.EDGE - (stage["c1"] + mux.PITCH / 2 + devices.GATE_LENGTH / 2)
        return left, right

    n = mux.N_ROW[1] - mux.N_ROW[0]
    p01, p23 = (row[1] - row[0] for row in (mux.P_ROW_A01, mux.P_ROW_A23))
    (y_left, y_right), (x_left, x_right) = outer(mux.L1Y), outer(mux.L1X)
    hand = {"A0": y_right * n + y_left * p01, "A1": y_left * n + y_right * p01,
            "A2": x_left * n + x_right * p23, "A3": x_right * n + x_left * p23}
    assert hand == pytest.approx({"A0": 0.51 * 0.74 + 0.54 * 0.98, "A1": 0.54 * 0.74 + 0.51 * 0.98,
                                  "A2": 0.34 * 0.74 + 0.51 * 1.12, "A3": 0.51 * 0.74 + 0.34 * 1.12}, rel=1e-9)
    _, pins, _ = parse(lef_text(built["zd_tgmux4_1"], "zd_tgmux4_1"))
    for port, area in hand.items():
        assert f"ANTENNADIFFAREA {lef.area_text(area)} LAYER Metal2 ;" in pins[port][0]
        assert not any(line.startswith(("ANTENNAGATEAREA", "ANTENNAMODEL")) for line in pins[port][0])
    for port in ("S0", "S1"):
        assert any(line.startswith("ANTENNAGATEAREA") for line in pins[port][0])
        assert not any(line.startswith("ANTENNADIFFAREA") for line in pins[port][0])


def test_tap_strips_are_left_out(built, tmp_path):
    gds = cases.vss_on_metal2(built["zd_inv_2"], "zd_inv_2", tmp_path / "vss.gds", x=1.47)
    layout = db.Layout()
    layout.read(str(gds))
    areas = lef.diffusion_areas(layout, layout.cell("zd_inv_2"), ["VSS"])

    # Two nMOS source columns of 0.34 um; the 1.92 um x 0.30 um tap would add 0.576
    assert areas["VSS"] == pytest.approx(2 * 0.34 * 0.74, rel=0.01)


def test_unlabelled_output_net_fails(built):
    layout = db.Layout()
    layout.read(str(built["zd_inv_2"]))
    with pytest.raises(ValueError, match="no net labelled Q on Metal2"):
        lef.diffusion_areas(layout, layout.cell("zd_inv_2"), ["Q"])


# COMMITTED ABSTRACTS

@pytest.mark.parametrize("name", SLICES)
def test_committed_lef_is_current(built, tmp_path, name):
    result = run_lef(built[name], name, REPO / "cells" / f"{name}.spice", tmp_path / "out.lef")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.lef").read_text() == (REPO / "lef" / f"{name}.lef").read_text()


def test_frame_lef_holds_the_size_and_site_only(built):
    # zd_inv_2 is 4 sites of 0.48 um (1.92 um) on the 3.78 um slice pitch
    text = lef.write_frame_lef(built["zd_inv_2"], "zd_inv_2")
    size, pins, obstructions = parse(text)
    assert size == pytest.approx((4 * 0.48, 3.78))
    assert pins == {} and obstructions == {}
    assert "  SITE CoreSite ;" in text.splitlines()


def test_frame_lef_of_a_missing_cell_fails(built):
    with pytest.raises(SystemExit, match="zd_nokit_1 not in"):
        lef.write_frame_lef(built["zd_inv_2"], "zd_nokit_1")
