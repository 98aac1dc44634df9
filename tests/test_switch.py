import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from char import liberty, switch
from char.cells import corners
from char.spice import CharError, read_waves, run
from zonedeck import calc, switchtable

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "switch"
TABLE = REPO / "zonedeck" / "data" / "switch.csv"
LIMITS = REPO / "signoff" / "zd_chains.limits.toml"
TYP = "typ_1p20V_25C"

# Drawn geometry of the level-one switches, as in benches/switch.sp
WIDTH = {"nmos": 0.74, "pmos": 1.12}
LENGTH = 0.13
NODE_AREA = {"nmos": 0.1406, "pmos": 0.2128}  # um2 of shared diffusion per device
NODE_PERIMETER = {"nmos": 1.12, "pmos": 1.5}  # um
STEP_LOAD = 50.0  # fF, tests/cases/switch/step.sp


def typical():
    return next(corner for corner in corners(LIMITS) if corner.name == TYP)


def simulate(case, folder):
    """Run a deck of tests/cases/switch at tt with the extracted zd_inv_2, as char.switch runs the bench."""
    deck = switch.corner_deck((CASES / case).read_text(), typical(), switch.NETLIST)
    return run(deck, folder)


@pytest.fixture(scope="module")
def table():
    return switchtable.read(TABLE)


# THE COMMITTED TABLE

def test_table_has_every_corner_of_the_chain_lock(table):
    locked = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    assert sorted(table) == sorted(locked)


def test_table_is_from_the_current_bench(table, tmp_path):
    values = switch.simulate(typical(), switch.BENCH.read_text(), switch.NETLIST, tmp_path)
    for name in switchtable.FIGURES:
        assert table[TYP][name] == pytest.approx(values[name], rel=1e-3), name


def test_table_is_written_to_four_digits():
    text = switch.table_text({TYP: {name: math.pi for name in switchtable.FIGURES}})
    assert text.splitlines()[2] == f"{TYP},req_nmos_rise,3.142,kohm"


# READER

def write_table(path, rows, comment=switchtable.COMMENT, header=switchtable.HEADER):
    path.write_text("\n".join([comment, header, *rows]) + "\n")
    return path


def good_rows(corner=TYP):
    return [f"{corner},{name},1.5,{unit}" for name, unit in switchtable.FIGURES.items()]


def test_reader_takes_a_whole_table(tmp_path):
    path = write_table(tmp_path / "switch.csv", good_rows() + good_rows("slow_1p08V_125C"))
    assert switchtable.read(path)[TYP]["tbuf"] == 1.5


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        switchtable.read(tmp_path / "none.csv")


def test_reader_refuses_a_table_without_the_generator_comment(tmp_path):
    path = write_table(tmp_path / "switch.csv", good_rows(), comment="# switch table")
    with pytest.raises(ValueError, match=":1:"):
        switchtable.read(path)


def test_reader_refuses_a_bad_header(tmp_path):
    path = write_table(tmp_path / "switch.csv", good_rows(), header="corner,name,value")
    with pytest.raises(ValueError, match=":2:"):
        switchtable.read(path)


@pytest.mark.parametrize("row", [
    f"{TYP},req_tg_rise,2.9",
    f"{TYP},req_tg_rise,2.9,kohm,extra",
    f"{TYP},req_tg_rise,2.9k,kohm",
    f"{TYP},req_tg_rise,2.9,ohm",
    f"{TYP},req_tg_sideways,2.9,kohm",
    ",req_tg_rise,2.9,kohm",
])
def test_reader_refuses_a_garbled_row(tmp_path, row):
    rows = good_rows()
    rows[4] = row
    path = write_table(tmp_path / "switch.csv", rows)
    with pytest.raises(ValueError, match=":7:"):
        switchtable.read(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "0", "-1e-9"])
def test_reader_refuses_a_value_that_is_not_finite_and_above_zero(tmp_path, value):
    rows = good_rows()
    rows[0] = f"{TYP},req_nmos_rise,{value},kohm"
    with pytest.raises(ValueError, match=":3:"):
        switchtable.read(write_table(tmp_path / "switch.csv", rows))


def test_reader_takes_the_smallest_value_above_zero(tmp_path):
    rows = good_rows()
    rows[0] = f"{TYP},req_nmos_rise,1e-300,kohm"
    assert switchtable.read(write_table(tmp_path / "switch.csv", rows))[TYP]["req_nmos_rise"] == 1e-300


def test_reader_refuses_a_missing_figure(tmp_path):
    rows = good_rows() + good_rows("slow_1p08V_125C")[:-1]
    with pytest.raises(ValueError, match="slow_1p08V_125C lacks tbuf"):
        switchtable.read(write_table(tmp_path / "switch.csv", rows))


def test_reader_refuses_a_duplicate(tmp_path):
    rows = good_rows() + [f"{TYP},cox_nmos,2.0,fF/um2"]
    with pytest.raises(ValueError, match=f":{len(rows) + 2}: second row for {TYP} cox_nmos"):
        switchtable.read(write_table(tmp_path / "switch.csv", rows))


def test_reader_refuses_a_table_without_rows(tmp_path):
    with pytest.raises(ValueError, match="no rows"):
        switchtable.read(write_table(tmp_path / "switch.csv", []))


# GENERATOR

def bench_log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def every_figure(value="1.000000e+00"):
    return {name: value for name in switchtable.FIGURES}


def test_generator_reads_every_figure():
    log = "t_cross             =  4.268823e-10\n" + bench_log(every_figure("2.5e+00"))
    assert switch.figures(log) == {name: 2.5 for name in switchtable.FIGURES}


def test_generator_refuses_a_missing_figure():
    values = every_figure()
    del values["cin_zd_inv_2"]
    with pytest.raises(CharError, match="printed no cin_zd_inv_2"):
        switch.figures(bench_log(values))


@pytest.mark.parametrize("value", ["nan", "inf", "0.000000e+00", "-3.0e-01", "1.0e+00x"])
def test_generator_refuses_a_value_that_is_not_finite_and_above_zero(value):
    values = every_figure()
    values["tbuf_rise"] = value
    with pytest.raises(CharError, match="tbuf_rise"):
        switch.figures(bench_log(values))


def test_generator_refuses_a_figure_printed_twice():
    log = bench_log(every_figure()) + "\ntbuf = 2.0e+00"
    with pytest.raises(CharError, match="tbuf twice"):
        switch.figures(log)


def test_generator_refuses_a_failed_measure():
    log = " meas tran t_end when v(chain_end)=0.6 rise=1 failed!\n" + bench_log(every_figure())
    with pytest.raises(CharError, match="failed measure"):
        switch.figures(log)


def test_generator_fails_without_the_extracted_inverter(tmp_path, capsys):
    status = switch.main(["--netlist", str(tmp_path / "zd_inv_2.spice"), "--out", str(tmp_path / "switch.csv")])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "switch.csv").exists()


def test_generator_fails_on_a_failed_measure_in_ngspice(tmp_path, capsys):
    status = switch.main(["--bench", str(CASES / "broken.sp"), "--runs", str(tmp_path / "runs"),
                          "--out", str(tmp_path / "switch.csv"), "--jobs", "1"])
    assert status == 1
    error = capsys.readouterr().err
    assert all(f"switch: {corner.name}: " in error for corner in corners(LIMITS))
    assert not (tmp_path / "switch.csv").exists()


# CROSS-CHECKS AT TT

def chain_node(figures):
    """fF of a node between two conducting transmission gates, from the table."""
    total = 0.0
    for device in ("nmos", "pmos"):
        junction = (figures[f"cj_area_{device}"] * NODE_AREA[device]
                    + figures[f"cj_perimeter_{device}"] * NODE_PERIMETER[device])
        total += 2 * (junction + figures[f"cov_{device}"] * WIDTH[device]
                      + figures[f"cox_{device}"] * WIDTH[device] * LENGTH / 2)
    return total


def test_chain_node_capacitance_against_ngspice(table, tmp_path):
    estimate = chain_node(table[TYP])
    simulated = switch.figures(simulate("node.sp", tmp_path), names=("c_node",))["c_node"]
    assert estimate == pytest.approx(simulated, rel=0.25)


@pytest.fixture(scope="module")
def step_delays(tmp_path_factory):
    """50 % delays (ps) of tests/cases/switch/step.sp."""
    log = simulate("step.sp", tmp_path_factory.mktemp("step"))
    return switch.figures(log, names=("t50_tg_rise", "t50_tg_fall", "t50_n_rise", "t50_n_fall"))


def by_hand(step_delays, switch_name, edge):
    return step_delays[f"t50_{switch_name}_{edge}"] / (0.69 * STEP_LOAD)  # ps / fF = kohm


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transmission_gate_resistance_against_its_step_response(table, step_delays, edge):
    assert 0.6 <= table[TYP][f"req_tg_{edge}"] / by_hand(step_delays, "tg", edge) <= 1.6


def test_transmission_gate_edges_are_not_swapped(table, step_delays):
    table_order = table[TYP]["req_tg_rise"] > table[TYP]["req_tg_fall"]
    assert table_order == (by_hand(step_delays, "tg", "rise") > by_hand(step_delays, "tg", "fall"))


def test_nmos_edges_are_not_swapped(table, step_delays):
    assert step_delays["t50_n_rise"] > step_delays["t50_n_fall"]
    assert table[TYP]["req_nmos_rise"] > table[TYP]["req_nmos_fall"]


def crossing(time, wave, level, start):
    """First crossing of `level` after `start`, linearly interpolated."""
    after = np.nonzero(time >= start)[0]
    for i in after[1:]:
        if (wave[i - 1] - level) * (wave[i] - level) <= 0 and wave[i] != wave[i - 1]:
            return time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
    raise AssertionError(f"no crossing of {level} after {start}")


def test_buffer_delay_against_a_second_run(table, tmp_path):
    simulate("pair.sp", tmp_path)
    waves = read_waves(tmp_path / "pair.txt")
    time, end, out = waves["time"], waves["v(end)"], waves["v(out)"]
    half = typical().vdd / 2

    # The driver's input rises at 0.1 ns, so the chain end falls first, then rises after 2.1 ns.
    fall = crossing(time, out, half, 0.1e-9) - crossing(time, end, half, 0.1e-9)
    rise = crossing(time, out, half, 2.1e-9) - crossing(time, end, half, 2.1e-9)
    figures = table[TYP]
    assert figures["tbuf_rise"] == pytest.approx(rise * 1e12, rel=0.1)
    assert figures["tbuf_fall"] == pytest.approx(fall * 1e12, rel=0.1)
    assert (figures["tbuf_rise"] > figures["tbuf_fall"]) == (rise > fall)


def test_inverter_input_capacitance_against_the_liberty(table):
    library = liberty.parse((REPO / "lib" / f"zonedeck_{TYP}.lib").read_text())
    pin = library.cell("zd_inv_2").pin("A")
    characterised = pin.number("capacitance") * 1e3  # pF to fF
    assert table[TYP]["cin_zd_inv_2"] == pytest.approx(characterised, rel=0.1)


# BUFFER SPACING

def spacing(figures, edge):
    resistance = figures[f"req_tg_{edge}"]
    return calc.m_opt(resistance * chain_node(figures), figures[f"tbuf_{edge}"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_buffer_spacing_of_the_slow_corner_passes_and_its_double_fails(table, edge):
    """round(m_opt) of the slower corner is within n_max at tt and ss, and twice it is past n_max."""
    spaced = round(spacing(table["slow_1p08V_125C"], edge))
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        limit = calc.n_max(spacing(table[corner], edge))
        assert spaced <= limit < 2 * spaced, corner
