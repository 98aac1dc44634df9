from pathlib import Path

import pytest

from layout import block_check

CASES = Path(__file__).parent / "cases" / "block"
SLICES = "zd_inv_2 zd_nand4_1 zd_nor4_1 zd_aoi22_1 zd_buf_2 zd_tgmux4_1"


def tracks(name):
    return block_check.main(["tracks", str(CASES / name)])


def slices(path, minimum=2):
    return block_check.main(["slices", str(path), "--slices", SLICES, "--minimum", str(minimum)])


# TRACKS

def test_clean_tracks_pass(capsys):
    assert tracks("tracks_clean.txt") == 0
    output = capsys.readouterr().out
    assert "Metal2 x: vertical, pitch 0.480 um, offset 0.000 um, 292 tracks" in output
    assert "tracks pass" in output


def test_metal2_at_metal1_pitch_fails(capsys):
    assert tracks("tracks_metal2_pitch.txt") == 1
    assert "FAIL Metal2 x: vertical, pitch 0.420 um" in capsys.readouterr().err


def test_offset_of_ten_nanometres_fails(capsys):
    assert tracks("tracks_offset.txt") == 1
    assert "FAIL Metal1 y: horizontal, pitch 0.420 um, offset 0.010 um" in capsys.readouterr().err


def test_missing_layer_fails(capsys):
    assert tracks("tracks_missing_layer.txt") == 1
    assert "FAIL Metal3 y: 0 track patterns" in capsys.readouterr().err


def test_second_pattern_on_a_layer_fails(tmp_path):
    text = (CASES / "tracks_clean.txt").read_text() + "Metal2 vertical x 0.480 0.240 292\n"
    (tmp_path / "tracks.txt").write_text(text)
    assert block_check.main(["tracks", str(tmp_path / "tracks.txt")]) == 1


def test_missing_track_file_cannot_run(capsys):
    assert tracks("no_such_tracks.txt") == 2
    assert "cannot read" in capsys.readouterr().err


def test_empty_track_file_cannot_run(tmp_path):
    (tmp_path / "tracks.txt").write_text("\n")
    assert block_check.main(["tracks", str(tmp_path / "tracks.txt")]) == 2


def test_garbled_track_file_cannot_run(capsys):
    assert tracks("tracks_garbled.txt") == 2
    assert "tracks_garbled.txt:2: 4 fields, not 6" in capsys.readouterr().err


def test_track_file_without_header_cannot_run(tmp_path):
    text = (CASES / "tracks_clean.txt").read_text().split("\n", 1)[1]
    (tmp_path / "tracks.txt").write_text(text)
    assert block_check.main(["tracks", str(tmp_path / "tracks.txt")]) == 2


# SLICES

def test_every_slice_exactly_twice_passes(capsys):
    assert slices(CASES / "netlist_twice.v") == 0
    output = capsys.readouterr().out
    assert "zd_tgmux4_1: 2 instances" in output
    assert "slices pass" in output


def test_one_slice_once_fails(capsys):
    assert slices(CASES / "netlist_once.v") == 1
    assert "FAIL zd_tgmux4_1: 1 instances, wanted at least 2" in capsys.readouterr().err


def test_kit_cells_are_counted_apart():
    masters = block_check.read_instances(CASES / "netlist_twice.v")
    assert masters["sg13g2_buf_2"] == 2
    assert masters["zd_buf_2"] == 2


def test_missing_netlist_cannot_run(capsys):
    assert slices(CASES / "no_such_netlist.v") == 2
    assert "cannot read" in capsys.readouterr().err


def test_empty_netlist_cannot_run(tmp_path):
    (tmp_path / "empty.v").write_text("")
    assert slices(tmp_path / "empty.v") == 2


def test_garbled_netlist_cannot_run(capsys):
    assert slices(CASES / "netlist_garbled.v") == 2
    assert "no instance" in capsys.readouterr().err


def test_cut_off_netlist_cannot_run(tmp_path):
    text = (CASES / "netlist_twice.v").read_text()
    (tmp_path / "cut.v").write_text(text[: text.index("endmodule")])
    assert slices(tmp_path / "cut.v") == 2


@pytest.mark.parametrize("minimum", ["0", "-1"])
def test_minimum_under_one_cannot_run(minimum):
    assert slices(CASES / "netlist_twice.v", minimum) == 2
