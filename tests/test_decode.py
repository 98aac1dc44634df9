import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from char import decode, liberty
from char.spice import CharError, read_waves

REPO = Path(__file__).resolve().parents[1]
VDD = 1.2
STATES = decode.sequence()


# ADDRESSES

def test_predecode_splits_the_address_into_groups():
    assert decode.predecode(155) == (3, 2, 1, 2)
    assert decode.predecode(0) == (0, 0, 0, 0)
    assert decode.predecode(255) == (3, 3, 3, 3)


@pytest.mark.parametrize("address", [-1, 256])
def test_address_outside_the_decoder_fails(address):
    with pytest.raises(ValueError, match="outside 0..255"):
        decode.predecode(address)


def test_expected_row_comes_from_the_address():
    assert decode.expected_row((3, 2, 1, 2)) == 11
    assert decode.expected_row((3, 2, 1, 3)) is None
    assert decode.expected_row((0, 0, 1, 2)) == 0
    assert decode.expected_row((0, 0, 1, 2), segment=8) is None


def test_sequence_sweeps_every_address_then_moves_every_group_and_back():
    assert len(STATES) == 1 + 16 + 16 * 9
    sweep = [decode.expected_row(s.lines) for s in STATES[1:17]]
    assert sweep == list(range(16)) and all(s.access for s in STATES[1:17])
    assert not any(s.access for s in STATES[17:])
    for r in range(16):
        block = STATES[17 + 9 * r: 17 + 9 * (r + 1)]
        base = decode.predecode(decode.SEGMENT * 16 + r)
        assert [s.lines for s in block[0::2]] == [base] * 5
        for g, moved in enumerate(block[1::2]):
            changed = [i for i in range(4) if moved.lines[i] != base[i]]
            assert changed == [g]
            selected = decode.expected_row(moved.lines)
            if g >= 2:
                assert selected is None
            else:
                assert selected is not None and selected != r


# FIGURES ON MADE-UP WAVEFORMS

def synthetic(delays=None, finals=None, charge_per_state=50.0, stop=None):
    """Word lines that rise 50 % at edge + delay when selected and drop at once when not; a supply that
    draws `charge_per_state` fC in every state."""
    delays = delays or {}
    finals = finals or {}
    stop = stop or len(STATES) * decode.PERIOD
    time = np.arange(0, stop + 1e-15, 2e-12)
    waves = {"time": time}
    state_of = np.minimum((time // decode.PERIOD).astype(int), len(STATES) - 1)
    for r in range(16):
        wave = np.zeros_like(time)
        for k, state in enumerate(STATES):
            inside = state_of == k
            if decode.expected_row(state.lines) != r:
                continue
            before = k and decode.expected_row(STATES[k - 1].lines) == r
            if before:
                wave[inside] = VDD
            else:
                cross = k * decode.PERIOD + decode.RAMP / 2 + delays.get((k, r), 100e-12)
                wave[inside] = np.clip((time[inside] - cross) / 40e-12 + 0.5, 0, 1) * VDD
        for (k, row), level in finals.items():
            if row == r:
                wave[(state_of == k) & (time > (k + 1) * decode.PERIOD - 0.2e-9)] = level
        waves[f"v(wl{r})"] = wave
    waves["v(q_vdd)"] = time / decode.PERIOD * charge_per_state
    return waves


def test_clean_waveforms_give_no_wrong_word_line():
    result = decode.figures(synthetic(), STATES, VDD)
    assert result["wrong_wordlines"] == 0 and result["missed_rises"] == 0
    assert result["slowest_rise"] == pytest.approx(100e-12, abs=1e-13)
    assert result["energy_per_access"] == pytest.approx(VDD * 50e-15, rel=1e-6)


@pytest.mark.parametrize("level, wrong", [(0.79 * VDD, 1), (0.81 * VDD, 0)])
def test_selected_word_line_just_under_the_high_level_is_wrong(level, wrong):
    result = decode.figures(synthetic(finals={(5, 4): level}), STATES, VDD)
    assert result["wrong_wordlines"] == wrong


@pytest.mark.parametrize("level, wrong", [(0.21 * VDD, 1), (0.19 * VDD, 0)])
def test_unselected_word_line_just_over_the_low_level_is_wrong(level, wrong):
    result = decode.figures(synthetic(finals={(5, 9): level}), STATES, VDD)
    assert result["wrong_wordlines"] == wrong


@pytest.mark.parametrize("first, second", [(100e-12, 120e-12), (120e-12, 100e-12)])
def test_slowest_rise_is_the_largest_in_either_order(first, second):
    result = decode.figures(synthetic(delays={(3, 2): first, (6, 5): second}), STATES, VDD)
    assert result["slowest_rise"] == pytest.approx(120e-12, abs=1e-13)


def test_rise_that_never_comes_counts_as_the_whole_state():
    waves = synthetic(finals={(4, 3): 0.0})
    k = 4
    waves["v(wl3)"][(waves["time"] >= k * decode.PERIOD) & (waves["time"] < (k + 1) * decode.PERIOD)] = 0.0
    result = decode.figures(waves, STATES, VDD)
    assert result["missed_rises"] == 1 and result["wrong_wordlines"] >= 1
    assert result["slowest_rise"] == decode.PERIOD


def test_missing_word_line_fails():
    waves = synthetic()
    del waves["v(wl7)"]
    with pytest.raises(CharError, match="wl7"):
        decode.figures(waves, STATES, VDD)


def test_data_that_ends_early_fails():
    with pytest.raises(CharError, match="before the last state"):
        decode.figures(synthetic(stop=100e-9), STATES, VDD)


def test_garbled_or_missing_data_file_fails(tmp_path):
    garbled = tmp_path / "decode.txt"
    garbled.write_text("time v(wl0)\n0 0\n1e-9 garbled\n")
    with pytest.raises(CharError, match="unparsed line 3"):
        read_waves(garbled)
    with pytest.raises(CharError, match="wrote no"):
        read_waves(tmp_path / "none.txt")


def run_main(*arguments):
    command = [sys.executable, "-m", "char.decode", *arguments]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60,
                          env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})


def test_unknown_corner_fails(tmp_path):
    result = run_main("--corner", "nokit_corner", "--runs", str(tmp_path))
    assert result.returncode == 1 and "no corner nokit_corner" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_main("--corner", "typ_1p20V_25C", "--netlist", str(tmp_path / "none.spice"),
                      "--runs", str(tmp_path))
    assert result.returncode == 1 and "no extracted netlist" in result.stderr


# ONE RUN AT THE TYPICAL CORNER AGAINST HAND ESTIMATES

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    netlist = REPO / "build" / "extracted" / "zd_col16.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted column {netlist}: run make extract first")
    corner = decode.corner("typ_1p20V_25C")
    head = decode.local_head(corner, netlist)
    return corner, decode.simulate(head, corner.vdd, tmp_path_factory.mktemp("decode"))


def interpolate(table, slew, load):
    rows = [np.interp(load, table.index_2, values) for values in table.values]
    return float(np.interp(slew, table.index_1, rows))


def arc_table(cell, pin, kind):
    for group in cell.pin("Y").groups_of("timing"):
        if group.attribute("related_pin") == pin:
            return group.child(kind).table()
    raise AssertionError(f"{cell.name} has no arc {pin}->Y")


def test_decode_at_typical_is_clean(typical):
    _, result = typical
    assert result["wrong_wordlines"] == 0 and result["missed_rises"] == 0


def test_rise_through_input_a_near_the_slices_liberty(typical):
    """NAND4 fall from A into the inverter's input, then the inverter's rise into 46.8 fF, both read from
    the slices' own Liberty at the typical corner."""
    corner, result = typical
    library = liberty.parse((REPO / "lib" / f"zonedeck_{corner.name}.lib").read_text())
    nand, inverter = library.cell("zd_nand4_1"), library.cell("zd_inv_2")
    load = float(inverter.pin("A").attribute("capacitance"))
    slew = decode.SLEW * 1e9
    first = interpolate(arc_table(nand, "A", "cell_fall"), slew, load)
    edge = interpolate(arc_table(nand, "A", "fall_transition"), slew, load)
    second = interpolate(arc_table(inverter, "A", "cell_rise"), edge, decode.WORDLINE_LOAD * 1e12)
    estimate = (first + second) * 1e-9

    only_a = [delay for k, _, delay in result["rises"]
              if 1 <= k <= 16 and [g for g in range(4) if STATES[k].lines[g] != STATES[k - 1].lines[g]] == [0]]
    assert len(only_a) == 12
    assert 0.92 <= np.mean(only_a) / estimate <= 1.10


def test_energy_per_access_near_the_word_line_charge(typical):
    """Each access charges one word line from the supply, C V^2, and a little more for the NAND4 output
    and the inverter's own drains."""
    corner, result = typical
    charge = decode.WORDLINE_LOAD * corner.vdd ** 2
    assert 1.0 <= result["energy_per_access"] / charge <= 1.6
