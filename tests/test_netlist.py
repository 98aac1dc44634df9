import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from zonedeck.netlist import BadInput, extract, library_top, read_cell, read_library

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "deck" / "netlist"


@pytest.fixture(scope="session")
def inverter_gds():
    build = subprocess.run(["make", "build/gds/zd_inv_2.gds"], cwd=REPO, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return REPO / "build" / "gds" / "zd_inv_2.gds"


def terminals(channel):
    return channel.kind, channel.gate, {channel.source, channel.drain}, channel.bulk


# READ CELL

def test_flat_inverter_reads_channels_and_passives():
    cell = read_cell(CASES / "cells.cir", "zd_inv_2")
    assert cell.name == "zd_inv_2"
    assert cell.pins == ["VSS", "A", "Y", "VDD"]
    assert cell.nets == ["$9", "A", "VDD", "VSS", "Y"]
    assert [terminals(channel) for channel in cell.channels] == [
        ("n", "A", {"VSS", "Y"}, "VSS"),
        ("p", "A", {"VDD", "Y"}, "VDD"),
    ]
    assert cell.passive == ["dantenna D$3", "ntap1 R$4"]


def test_sizes_and_diffusion_in_um():
    nmos, pmos = read_cell(CASES / "cells.cir", "zd_inv_2").channels
    assert (nmos.name, nmos.w, nmos.l) == ("M$1", pytest.approx(0.74), pytest.approx(0.13))
    assert (pmos.name, pmos.w) == ("M$2", pytest.approx(1.12))
    assert pmos.area_source != pmos.area_drain
    assert (pmos.area_drain, pmos.perimeter_drain) == (pytest.approx(0.2128), pytest.approx(1.5))
    assert nmos.x is None and nmos.y is None


def test_two_levels_flatten_with_hierarchical_names():
    cell = read_cell(CASES / "cells.cir", "zd_buf_2")
    assert sorted(channel.name for channel in cell.channels) == [
        "M$1.$1.$1", "M$1.$1.$2", "M$1.$2.$1", "M$1.$2.$2", "M$5"]
    assert cell.nets == ["$1.$3", "$6", "A", "VDD", "VSS", "X"]
    middle = [channel for channel in cell.channels if channel.gate == "$1.$3"]
    assert {channel.kind for channel in middle} == {"n", "p"}
    assert all("X" in (channel.source, channel.drain) for channel in middle)


def test_channel_to_itself_is_kept():
    cell = read_cell(CASES / "cells.cir", "zd_buf_2")
    loop = next(channel for channel in cell.channels if channel.name == "M$5")
    assert (loop.kind, loop.source, loop.drain, loop.gate) == ("n", "$6", "$6", "X")


def test_flattening_leaves_other_cells_alone():
    assert len(read_cell(CASES / "cells.cir", "stage").channels) == 2
    assert read_cell(CASES / "cells.cir", "pair").nets == ["$3", "A", "VDD", "VSS", "Y"]


@pytest.mark.parametrize("request_name", ["zd_buf_2", "ZD_Buf_2"])
def test_circuit_found_without_case(request_name):
    cell = read_cell(CASES / "cells.cir", request_name)
    assert cell.name == request_name
    assert len(cell.channels) == 5


def test_wrong_circuit_names_the_circuits_found():
    with pytest.raises(BadInput, match="zd_inv_3.*PAIR, STAGE, ZD_BUF_2, ZD_INV_2"):
        read_cell(CASES / "cells.cir", "zd_inv_3")


@pytest.mark.parametrize("name, message", [
    ("missing.cir", "no netlist"),
    ("unterminated.cir", "zd_inv_2 has no .ENDS"),
    ("junk_line.cir", "line 3: not a netlist line"),
    ("three_node_mos.cir", "four nodes"),
    ("undefined_call.cir", "PAIR, which it never defines"),
    ("no_circuit.cir", "no circuit"),
])
def test_bad_netlist(name, message):
    with pytest.raises(BadInput, match=message):
        read_cell(CASES / name, "zd_inv_2")


@pytest.mark.parametrize("name, device", [
    ("resistor.cir", "R\\$3 is of unknown class RPPD"),
    ("unknown_model.cir", "M\\$2 is of unknown class SG13_LVT_PMOS"),
])
def test_unknown_device(name, device):
    with pytest.raises(BadInput, match=device):
        read_cell(CASES / name, "zd_inv_2")


# X CARDS AND CAPACITORS

def as_m_cards(tmp_path, name):
    """The same netlist with every X card of a kit MOS written as an M card."""
    text = (CASES / name).read_text()
    (tmp_path / name).write_text("\n".join("M" + line[1:] if line.startswith("X") else line
                                           for line in text.splitlines()) + "\n")
    return tmp_path / name


def sizes(channel):
    return (channel.kind, channel.gate, channel.source, channel.drain, channel.bulk, channel.w, channel.l,
            channel.area_source, channel.area_drain, channel.perimeter_source, channel.perimeter_drain)


def test_x_cards_read_as_mos_devices():
    cell = read_cell(CASES / "x_cards.cir", "zd_case_xcards")
    assert [(channel.name, terminals(channel)) for channel in cell.channels] == [
        ("XH0", ("n", "A", {"VSS", "M"}, "VSS")),
        ("XH1", ("p", "A", {"VDD", "M"}, "VDD")),
        ("X2", ("n", "M", {"VSS", "Y"}, "VSS")),
        ("X3", ("p", "M", {"VDD", "Y"}, "VDD")),
    ]
    last = cell.channels[3]
    assert (last.w, last.l, last.area_drain, last.perimeter_drain) == \
        (pytest.approx(1.12), pytest.approx(0.13), pytest.approx(0.2128), pytest.approx(1.5))


def test_x_cards_come_out_as_m_cards_do(tmp_path):
    x_cards = read_cell(CASES / "x_cards.cir", "zd_case_xcards")
    m_cards = read_cell(as_m_cards(tmp_path, "x_cards.cir"), "zd_case_xcards")
    assert [channel.name for channel in m_cards.channels] == ["MH0", "MH1", "M2", "M3"]
    assert [sizes(channel) for channel in x_cards.channels] == [sizes(channel) for channel in m_cards.channels]


def test_multiplier_scales_width_and_diffusion_not_length():
    hv_pmos, lv_nmos = (read_cell(CASES / "x_cards.cir", "zd_case_xcards").channels[index] for index in (1, 2))
    assert (hv_pmos.w, hv_pmos.l, hv_pmos.area_source, hv_pmos.perimeter_drain) == \
        (pytest.approx(2.0), pytest.approx(0.4), pytest.approx(0.68), pytest.approx(5.36))
    assert (lv_nmos.w, lv_nmos.l, lv_nmos.area_source, lv_nmos.area_drain) == \
        (pytest.approx(1.48), pytest.approx(0.13), pytest.approx(0.5032), pytest.approx(0.2812))


def test_wiring_capacitors_are_counted_and_kept_out_of_the_nets():
    cell = read_cell(CASES / "x_cards.cir", "zd_case_xcards")
    assert (cell.capacitors, cell.passive) == (3, [])
    assert cell.nets == ["A", "M", "VDD", "VSS", "Y"]


def test_kit_xschem_antenna_cell_reads_its_diodes():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    assert read_cell(kit, "sg13g2_antennanp").passive == ["dantenna XD1", "dpantenna XD0"]


@pytest.mark.parametrize("name, message", [
    ("x_unknown_model.cir", "calls circuit SG13_LVT_PMOS, which it never defines"),
    ("x_three_nodes.cir", "X0 calls SG13_LV_NMOS with 3 nodes"),
    ("x_no_length.cir", "X0 calls SG13_LV_NMOS without L"),
    ("x_zero_multiplier.cir", "M=0"),
    ("modelled_capacitor.cir", "C2 is of unknown class CAP_CMIM"),
    ("bulk_capacitor.cir", "C2 is of unknown class CAP3"),
])
def test_bad_x_card_or_capacitor(name, message):
    with pytest.raises(BadInput, match=message):
        read_cell(CASES / name, "zd_inv_2")


# PININFO

def test_pininfo_directions_by_pin():
    cell = read_cell(CASES / "x_cards.cir", "zd_case_xcards")
    assert cell.directions == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert read_cell(CASES / "cells.cir", "zd_inv_2").directions is None


# READ LIBRARY

def test_library_skips_the_top_and_keeps_cells_apart():
    library = read_library(CASES / "library.cir")
    assert sorted(library) == ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"]
    assert [channel.name for channel in library["sg13g2_inv_1"].channels] == ["M$1", "M$2"]
    assert library["sg13g2_nand2_1"].pins == ["VSS"]


def test_diffusion_sides_follow_source_and_drain():
    first, second = read_library(CASES / "library.cir")["sg13g2_nand2_1"].channels[:2]
    assert (first.source, first.area_source, first.area_drain) == ("VSS", pytest.approx(0.2516), pytest.approx(0.1406))
    assert (second.source, second.area_source, second.area_drain) == ("$5", pytest.approx(0.1406), pytest.approx(0.2516))


def test_library_flattens_a_called_cell_into_its_caller_only():
    library = read_library(CASES / "library.cir")
    buffer = library["sg13g2_buf_1"]
    assert [channel.name for channel in buffer.channels] == ["M$1", "M$2", "M$3.$1", "M$3.$2"]
    assert "$3.Y" in buffer.nets and "$3.VDD" in buffer.nets
    assert library["sg13g2_inv_1"].nets == ["A", "VDD", "VSS", "Y"]


# EXTRACTION

def test_extract_inverter_with_kit_runner(inverter_gds, tmp_path):
    stale = tmp_path / "run" / "zd_inv_2_extracted.cir"
    stale.parent.mkdir()
    stale.write_text("stale\n")

    path = extract(inverter_gds, "zd_inv_2", tmp_path / "run")
    assert path == tmp_path / "run" / "zd_inv_2_extracted.cir"
    cell = read_cell(path, "zd_inv_2")
    assert sorted(cell.pins) == ["A", "VDD", "VSS", "Y"]
    assert sorted(terminals(channel)[:3] for channel in cell.channels) == [
        ("n", "A", {"VSS", "Y"}),
        ("p", "A", {"VDD", "Y"}),
    ]


def test_extract_missing_gds_runs_nothing(tmp_path, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("runner started")

    monkeypatch.setattr(subprocess, "run", refuse)
    with pytest.raises(BadInput, match="no layout"):
        extract(tmp_path / "zd_none.gds", "zd_none", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_extract_without_interpreter(inverter_gds, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(BadInput, match="PYTHON_EXE"):
        extract(inverter_gds, "zd_inv_2", tmp_path / "run")


# LIBRARY TOP

@pytest.mark.parametrize("cells", [
    (("wide", 4000), ("narrow", 1000)),
    (("narrow", 1000), ("wide", 4000)),
])
def test_library_top_places_cells_apart(tmp_path, cells):
    kit = tmp_path / "kit.gds"
    layout = db.Layout()
    layer = layout.layer(8, 0)
    for name, width in cells:
        layout.create_cell(name).shapes(layer).insert(db.Box(-500, -200, width - 500, 3780))
    layout.write(str(kit))

    placed = library_top(kit, tmp_path / "top.gds", spacing_um=5.0)
    assert placed == ["narrow", "wide"]

    result = db.Layout()
    result.read(str(tmp_path / "top.gds"))
    assert [cell.name for cell in result.top_cells()] == ["zd_kit_library"]
    top = result.cell("zd_kit_library")
    boxes = sorted((instance.bbox() for instance in top.each_inst()), key=lambda box: box.left)
    assert boxes[1].left - boxes[0].right == 5000
    assert boxes[0].bottom == boxes[1].bottom == 0
