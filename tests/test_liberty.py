import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from char import function, liberty, model, verilog

REPO = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108]


# FUNCTION PARSER

KIT_FORMS = [
    ("!(A&B&C&D)", lambda v: not (v["A"] and v["B"] and v["C"] and v["D"])),
    ("!((A1&A2)|(B1&B2))", lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]))),
    ("(A0&!S)|(A1&S)", lambda v: v["A1"] if v["S"] else v["A0"]),
    ("A'", lambda v: not v["A"]),
    ("A B", lambda v: v["A"] and v["B"]),
    ("!((A1*A2)+B1)", lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    ("!(A^B)", lambda v: v["A"] == v["B"]),
    ("A^B&C", lambda v: (v["A"] ^ v["B"]) and v["C"]),
    ("(A B)' + !C", lambda v: not (v["A"] and v["B"]) or not v["C"]),
]


@pytest.mark.parametrize("text, reference", KIT_FORMS)
def test_function_matches_reference_on_every_vector(text, reference):
    parsed = function.parse(text)
    names = parsed.pins()
    for bits in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        assert parsed.evaluate(values) == int(bool(reference(values))), values


@pytest.mark.parametrize("text, expected", [
    ("!(A&B&C&D)", "~(A & B & C & D)"),
    ("(A0&!S)|(A1&S)", "(A0 & ~S) | (A1 & S)"),
    ("A^B&C", "(A ^ B) & C"),
    ("A'", "~A"),
    ("1", "1'b1"),
])
def test_function_verilog(text, expected):
    assert function.parse(text).verilog() == expected


def test_function_pins_are_sorted():
    assert function.parse("(S*A1)+(!S*A0)").pins() == ["A0", "A1", "S"]


@pytest.mark.parametrize("text", ["", "   ", "(A&B", "A&B)", "A&", "A|", "!", "A#B", "&A", "()"])
def test_garbled_function_raises(text):
    with pytest.raises(function.FunctionError, match=re.escape(repr(text))):
        function.parse(text)


# KIT LIBERTY

@pytest.fixture(scope="module")
def kit():
    return liberty.parse((KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text())


def test_kit_typ_parses(kit):
    assert kit.kind == "library"
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert kit.attribute("time_unit") == "1ns"
    assert kit.attributes["capacitive_load_unit"] == [("1", "pf")]
    assert len(kit.groups_of("cell")) > 50


def test_kit_inv_cell_fall_on_grid(kit):
    inverter = kit.cell("sg13g2_inv_1")
    assert liberty.kit_value(inverter, "A", "Y", "cell_fall", 0.0966, 0.18) == 0.467732


def test_kit_table_reads_as_floats(kit):
    table = kit.cell("sg13g2_inv_1").pin("Y").child("timing").child("cell_rise").table()
    assert len(table.index_1) == len(table.values) == 7
    assert table.values[0][0] == 0.0205647
    assert liberty.first_table(kit.cell("sg13g2_inv_1"), "cell_rise") == table


def test_kit_lookup_of_an_absent_cell(kit):
    assert kit.cell("zd_inv_2") is None
    with pytest.raises(liberty.LibertyError, match="no pin Z"):
        liberty.kit_value(kit.cell("sg13g2_inv_1"), "A", "Z", "cell_fall", 0.0966, 0.18)


def test_kit_conditional_arc_needs_its_when(kit):
    cell = kit.cell("sg13g2_a21o_1")
    default = liberty.kit_value(cell, "A1", "X", "cell_rise", 0.0966, 0.18)
    conditional = liberty.kit_value(cell, "A1", "X", "cell_rise", 0.0966, 0.18, when="!B1")
    assert default > 0 and conditional > 0
    with pytest.raises(liberty.LibertyError, match="0 timing groups"):
        liberty.kit_value(cell, "A1", "X", "cell_rise", 0.0966, 0.18, when="B1")


@pytest.mark.parametrize("slew, load", [(0.1, 0.18), (0.0966, 0.2)])
def test_kit_point_off_grid_raises(kit, slew, load):
    with pytest.raises(liberty.LibertyError, match="not on the kit's grid"):
        liberty.kit_value(kit.cell("sg13g2_inv_1"), "A", "Y", "cell_fall", slew, load)


@pytest.mark.parametrize("path", sorted(KIT_LIB.glob("*.lib")), ids=lambda path: path.stem)
def test_every_kit_corner_parses(path):
    assert liberty.parse(path.read_text()).cell("sg13g2_inv_1")


# SYNTAX

def test_continuations_comments_and_repeated_complex_attributes():
    text = (
        "/* header\n   comment */\n"
        "library (demo) {\n"
        "  wire_load (\"w\") {\n"
        "    fanout_length (1, 0.5);\n"
        "    fanout_length (5, 2.5);\n"
        "  }\n"
        "  table : \"L H ,\\\n"
        "           H L\";\n"
        "}\n"
    )
    library = liberty.parse(text)
    assert library.child("wire_load", "w").attributes["fanout_length"] == [("1", "0.5"), ("5", "2.5")]
    assert library.attribute("table").split() == ["L", "H", ",", "H", "L"]


@pytest.mark.parametrize("text, line", [
    ("library (a) {\n  b : 1;\n  c : ;\n}\n", 3),
    ("library (a) {\n  b : 1;\n  cell (x) {\n", 4),
    ("library (a) {\n  b : 1;\n  b : 2;\n}\n", 3),
    ("library (a) {\n  b : \"open;\n}\n", 2),
    ("library (a) {\n  /* open\n}\n", 2),
])
def test_syntax_error_names_line(text, line):
    with pytest.raises(liberty.LibertyError, match=f"line {line}:"):
        liberty.parse(text)


# WRITER

def grid_table(base, step=0.01):
    values = [[round(base + step * (5 * i + j), 6) for j in range(5)] for i in range(5)]
    return model.Table(list(SLEWS), list(LOADS), values)


def make_arc(related_pin, when="", rise=0.1, fall=0.05):
    return model.Arc(
        related_pin, "negative_unate",
        cell_rise=grid_table(rise), rise_transition=grid_table(0.08),
        cell_fall=grid_table(fall), fall_transition=grid_table(0.06),
        rise_power=grid_table(0.0015, 0.0001), fall_power=grid_table(-0.0002, 0.0001),
        when=when)


def input_pin(name):
    return model.Pin(name, "input", capacitance=0.00287, rise_capacitance=0.00292,
                     fall_capacitance=0.00282, max_transition=2.5074)


def inverter():
    output = model.Pin("Y", "output", function="!A", max_capacitance=0.3, arcs=[make_arc("A")])
    return model.Cell("zd_inv_1", 5.4432, [input_pin("A"), output],
                      [model.Leakage("A", 82.469), model.Leakage("!A", 43.5374)])


def nand2():
    arcs = [make_arc("A", when="B"), make_arc("A"), make_arc("B", rise=0.12, fall=0.07)]
    output = model.Pin("Y", "output", function="!(A&B)", max_capacitance=0.3, arcs=arcs)
    leakage = [model.Leakage(when, value) for when, value in
               (("!A&!B", 20.5), ("!A&B", 31.25), ("A&!B", 28.0), ("A&B", 60.125))]
    return model.Cell("zd_nand2_1", 7.2576, [input_pin("A"), input_pin("B"), output], leakage)


def library(*cells):
    return model.Library("zonedeck_typ_1p20V_25C", "typ", 1.2, 25.0, list(cells or (inverter(), nand2())))


def test_written_header_follows_the_kit():
    text = liberty.write(library())
    first = text.splitlines()[0]
    assert first.startswith("/*") and "python -m char" in first and "not edit" in first

    root = liberty.parse(text)
    assert root.attribute("delay_model") == "table_lookup"
    assert root.attribute("time_unit") == "1ns"
    assert root.attribute("leakage_power_unit") == "1pW"
    assert root.attribute("slew_upper_threshold_pct_fall") == "80"
    assert root.number("nom_voltage") == 1.2
    assert root.attribute("default_operating_conditions") == "zonedeck_typ_1p20V_25C"
    template = root.child("lu_table_template", "delay_template_5x5")
    assert template.attributes["index_1"] == [(", ".join(f"{slew:g}" for slew in SLEWS),)]
    assert root.child("power_lut_template", "energy_template_5x5").attribute("variable_1") == "input_transition_time"


def test_written_cell_layout():
    text = liberty.write(library())
    cell = liberty.parse(text).cell("zd_inv_1")
    assert cell.number("cell_leakage_power") == pytest.approx((82.469 + 43.5374) / 2)
    assert cell.pin("Y").attribute("function") == "!A"
    assert '            "0.1, 0.11, 0.12, 0.13, 0.14", \\' in text.splitlines()
    assert liberty.kit_value(cell, "A", "Y", "cell_fall", 0.174, 0.039) == 0.17


def test_round_trip(tmp_path):
    original = library()
    path = tmp_path / "zonedeck_typ_1p20V_25C.lib"
    path.write_text(liberty.write(original))
    assert liberty.read_library(path) == original


def test_tables_with_other_loads_keep_their_own_index(tmp_path):
    wide = nand2()
    wide.pins[2].arcs[2].cell_rise.index_2 = [0.002, 0.02, 0.05, 0.1, 0.2]
    original = library(inverter(), wide)
    path = tmp_path / "wide.lib"
    path.write_text(liberty.write(original))
    assert liberty.read_library(path) == original


def spoil(kind, change):
    cell = nand2()
    change(getattr(cell.pins[2].arcs[1], kind))
    return library(inverter(), cell)


def set_point(value):
    def change(table):
        table.values[2][3] = value
    return change


@pytest.mark.parametrize("kind, change, reason", [
    ("cell_rise", set_point(None), "no value at slew 0.174, load 0.0648"),
    ("fall_transition", set_point(math.nan), "no value at slew 0.174, load 0.0648"),
    ("cell_fall", lambda table: table.values[1].pop(), "row 1 has 4 values"),
    ("rise_transition", set_point(-0.001), "negative value"),
    ("rise_power", lambda table: table.index_2.reverse(), "index_2 is not strictly increasing"),
    ("cell_rise", lambda table: table.values.pop(), "4 rows"),
])
def test_writer_refuses_a_bad_table(kind, change, reason):
    with pytest.raises(liberty.LibertyError) as error:
        liberty.write(spoil(kind, change))
    message = str(error.value)
    assert f"cell zd_nand2_1, pin Y, arc A->Y, table {kind}" in message
    assert reason in message


def test_negative_internal_energy_is_allowed():
    assert "fall_power" in liberty.write(library())


def test_negative_delay_is_allowed():
    # An output can pass 50 % before a slow input does.
    assert "cell_rise" in liberty.write(spoil("cell_rise", set_point(-0.002)))


# VERILOG

def test_verilog_model_of_a_cell():
    text = verilog.write_cell(nand2())
    lines = text.splitlines()
    assert lines[0].startswith("//") and "python -m char.verilog" in lines[0]
    assert lines[1] == "`timescale 1ns/1ps"
    assert "module zd_nand2_1 (A, B, Y);" in lines
    assert "  assign Y = ~(A & B);" in lines
    assert lines[-1] == "endmodule"

    # Middle point of a 5x5 grid is values[2][2]: base + 12 steps.
    assert "    if (B) (A => Y) = (0.220, 0.170);" in lines
    assert "    ifnone (A => Y) = (0.220, 0.170);" in lines
    assert "    (B => Y) = (0.240, 0.190);" in lines


def test_verilog_specify_uses_cell_rise_then_cell_fall():
    cell = inverter()
    arc = cell.pins[1].arcs[0]
    arc.cell_rise.values[2][2] = 0.3
    arc.cell_fall.values[2][2] = 0.2004
    arc.rise_transition.values[2][2] = 9.0
    assert "    (A => Y) = (0.300, 0.200);" in verilog.write_cell(cell).splitlines()


def test_verilog_refuses_a_missing_table():
    cell = inverter()
    cell.pins[1].arcs[0].cell_fall = None
    with pytest.raises(ValueError, match="zd_inv_1.*no cell_fall table"):
        verilog.write_cell(cell)


def test_verilog_cli_writes_every_cell(tmp_path, capsys):
    path = tmp_path / "zonedeck_typ_1p20V_25C.lib"
    path.write_text(liberty.write(library()))
    assert verilog.main([str(path), "--out", str(tmp_path / "cells")]) == 0
    assert sorted(file.name for file in (tmp_path / "cells").iterdir()) == ["zd_inv_1.v", "zd_nand2_1.v"]


def test_verilog_cli_fails_on_a_missing_table(tmp_path, capsys):
    text = liberty.write(library())
    start = text.index("        cell_fall (")
    end = text.index("        }\n", start) + len("        }\n")
    path = tmp_path / "broken.lib"
    path.write_text(text[:start] + text[end:])

    assert verilog.main([str(path), "--out", str(tmp_path / "cells")]) != 0
    assert "zd_inv_1" in capsys.readouterr().err
    assert not (tmp_path / "cells").exists()


def test_verilog_cli_fails_on_a_missing_file(tmp_path):
    missing = tmp_path / "absent.lib"
    command = [sys.executable, "-m", "char.verilog", str(missing), "--out", str(tmp_path / "cells")]
    finished = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)
    assert finished.returncode != 0
    assert "absent.lib" in finished.stderr
    assert "Traceback" not in finished.stderr
