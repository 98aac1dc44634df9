import itertools
import os
from pathlib import Path

import pytest

from zonedeck.__main__ import main
from zonedeck.netlist import BadInput
from zonedeck.ports import cell_ports, evaluate, names, parse_function, read_lef, read_liberty_three_state

REPO = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
KIT_LIB = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OWN_LIB = REPO / "lib" / "zonedeck_typ_1p20V_25C.lib"
NETLISTS = REPO / "tests" / "cases" / "deck" / "netlist"


def table(text, inputs):
    tree = parse_function(text)
    return [evaluate(tree, dict(zip(inputs, values)))
            for values in itertools.product((False, True), repeat=len(inputs))]


# LEF

def test_kit_enable_buffer_directions():
    assert read_lef([KIT_LEF], "sg13g2_ebufn_2") == {
        "TE_B": ("INPUT", "SIGNAL"),
        "A": ("INPUT", "SIGNAL"),
        "Z": ("OUTPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    }


def test_kit_signal_holder_is_inout():
    assert read_lef([KIT_LEF], "sg13g2_sighold")["SH"] == ("INOUT", "SIGNAL")


@pytest.mark.parametrize("order", [0, 1])
def test_macro_found_in_either_file(order):
    files = [KIT_LEF, REPO / "lef" / "zd_tgmux4_1.lef"]
    if order:
        files.reverse()
    assert read_lef(files, "zd_tgmux4_1")["X"] == ("OUTPUT", "SIGNAL")
    assert read_lef(files, "sg13g2_mux4_1")["X"] == ("OUTPUT", "SIGNAL")


def test_tristate_output_counts_as_output(tmp_path):
    text = (REPO / "lef" / "zd_inv_2.lef").read_text()
    (tmp_path / "zd_inv_2.lef").write_text(text.replace("DIRECTION OUTPUT ;", "DIRECTION OUTPUT TRISTATE ;"))
    assert read_lef([tmp_path / "zd_inv_2.lef"], "zd_inv_2")["Y"] == ("OUTPUT TRISTATE", "SIGNAL")
    assert cell_ports("zd_inv_2", [tmp_path / "zd_inv_2.lef"], None).outputs == ["Y"]


def test_missing_macro():
    with pytest.raises(BadInput, match="no MACRO sg13g2_inv_3"):
        read_lef([KIT_LEF], "sg13g2_inv_3")


def test_missing_lef(tmp_path):
    with pytest.raises(BadInput, match="no LEF"):
        read_lef([KIT_LEF, tmp_path / "none.lef"], "sg13g2_inv_1")


# LIBERTY

def test_kit_three_state():
    assert read_liberty_three_state(KIT_LIB, "sg13g2_ebufn_2") == {"Z": "TE_B"}


def test_cell_without_three_state():
    assert read_liberty_three_state(KIT_LIB, "sg13g2_mux4_1") == {}
    assert read_liberty_three_state(OWN_LIB, "zd_tgmux4_1") == {}


def test_missing_liberty_cell():
    with pytest.raises(BadInput, match="no cell zd_tgmux8_1"):
        read_liberty_three_state(OWN_LIB, "zd_tgmux8_1")


def test_missing_liberty_file(tmp_path):
    with pytest.raises(BadInput, match="no Liberty"):
        read_liberty_three_state(tmp_path / "none.lib", "zd_inv_2")


def test_unclosed_liberty_group(tmp_path):
    (tmp_path / "open.lib").write_text('library (open) {\n  cell (zd_inv_2) {\n    pin (Y) { three_state : "A";\n')
    with pytest.raises(BadInput, match="cannot read Liberty"):
        read_liberty_three_state(tmp_path / "open.lib", "zd_inv_2")


def test_quoted_names_and_pin_lists(tmp_path):
    (tmp_path / "quoted.lib").write_text('library (quoted) {\n  cell ("ZD_EINV_1") {\n'
                                         '    pin (Y, Z) { direction : output; three_state : "!EN"; }\n'
                                         '    pin (A) { direction : input; }\n  }\n}\n')
    assert read_liberty_three_state(tmp_path / "quoted.lib", "zd_einv_1") == {"Y": "!EN", "Z": "!EN"}


@pytest.mark.parametrize("liberty, message", [
    ("none.lib", "no Liberty"),
    ("open.lib", "cannot read Liberty"),
    (KIT_LIB, "has no cell zd_inv_2"),
])
def test_bad_liberty_exits_2(tmp_path, capsys, liberty, message):
    (tmp_path / "open.lib").write_text('library (open) {\n  cell (zd_inv_2) {\n    pin (Y) { three_state : "A";\n')
    status = main(["check", "--netlist", str(NETLISTS / "cells.cir"), "--cell", "zd_inv_2",
                   "--liberty", str(tmp_path / liberty)])
    assert status == 2
    assert message in capsys.readouterr().err


# PORTS

def test_enable_buffer_ports():
    ports = cell_ports("sg13g2_ebufn_2", [KIT_LEF], KIT_LIB)
    assert (ports.inputs, ports.outputs, ports.inouts) == (["TE_B", "A"], ["Z"], [])
    assert ports.supplies == {"VDD": "1", "VSS": "0"}
    assert ports.three_state == {"Z": ("var", "TE_B")}


def test_signal_holder_ports():
    ports = cell_ports("sg13g2_sighold", [KIT_LEF], KIT_LIB)
    assert (ports.inputs, ports.outputs, ports.inouts) == ([], [], ["SH"])
    assert ports.three_state == {}


def test_own_mux_ports_without_liberty():
    ports = cell_ports("zd_tgmux4_1", [REPO / "lef" / "zd_tgmux4_1.lef"], None)
    assert ports.inputs == ["A0", "A1", "A2", "A3", "S0", "S1"]
    assert ports.outputs == ["X"]
    assert ports.three_state == {}


# FUNCTIONS

@pytest.mark.parametrize("text, tree", [
    ("!A", ("not", ("var", "A"))),
    ("A'", ("not", ("var", "A"))),
    ("A B", ("and", [("var", "A"), ("var", "B")])),
    ("A*B+C", ("or", [("and", [("var", "A"), ("var", "B")]), ("var", "C")])),
    ("C+A*B", ("or", [("var", "C"), ("and", [("var", "A"), ("var", "B")])])),
    ("(A+B)&!C", ("and", [("or", [("var", "A"), ("var", "B")]), ("not", ("var", "C"))])),
    ("A^B", ("xor", [("var", "A"), ("var", "B")])),
    ("A+B^C", ("or", [("var", "A"), ("xor", [("var", "B"), ("var", "C")])])),
    ("A^B*C", ("xor", [("var", "A"), ("and", [("var", "B"), ("var", "C")])])),
    ("1", ("const", True)),
    ("0", ("const", False)),
])
def test_parse(text, tree):
    assert parse_function(text) == tree


@pytest.mark.parametrize("text", ["(A", "A)", "A+", "!", "A & & B", "", "  ", "A $ B"])
def test_garbled_function(text):
    with pytest.raises(BadInput):
        parse_function(text)


def test_tables():
    assert table("!A", ["A"]) == [True, False]
    assert table("A'", ["A"]) == [True, False]
    assert table("A B", ["A", "B"]) == [False, False, False, True]
    assert table("A*B+C", ["A", "B", "C"]) == [False, True, False, True, False, True, True, True]
    assert table("(A+B)&!C", ["A", "B", "C"]) == [False, False, True, False, True, False, True, False]
    assert table("A^B", ["A", "B"]) == [False, True, True, False]
    assert table("1", []) == [True]


def test_kit_mux_function_selects_each_input():
    tree = parse_function("(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))")
    for selected in range(4):
        values = {"S0": bool(selected & 1), "S1": bool(selected & 2)}
        values.update({f"A{index}": index == selected for index in range(4)})
        assert evaluate(tree, values)
        values[f"A{selected}"] = False
        assert not evaluate(tree, values)


def test_names():
    assert names(parse_function("(A+B)&!C^1")) == {"A", "B", "C"}


def test_missing_value():
    with pytest.raises(BadInput, match="C"):
        evaluate(parse_function("A+C"), {"A": True})
