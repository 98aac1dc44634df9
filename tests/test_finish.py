import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.draw.devices import Canvas, tech
from layout.finish import finish

REPO = Path(__file__).resolve().parents[1]

SITES = 4
STEP = tech.rule("grid")  # 0.005


def finished(pin):
    layout = db.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, "case")
    finish(canvas, SITES, [pin])
    return layout, canvas.cell


# METAL2 KEEP-OUT

def test_keepout_values():
    assert tech.M2_LOW == pytest.approx(0.46)
    assert tech.M2_HIGH == pytest.approx(3.32)


@pytest.mark.parametrize("low, high", [
    (0.46 - STEP, 2.0),
    (1.0, 3.32 + STEP),
], ids=["low", "high"])
def test_pin_one_step_into_keepout_is_refused(low, high):
    with pytest.raises(ValueError, match="pin A reaches into the Metal2 keep-out"):
        finished(("A", 1, low, high))


def test_pin_at_keepout_edges_is_accepted():
    layout, cell = finished(("A", 1, 0.46, 3.32))
    pins = db.Region(cell.shapes(layout.layer(*tech.LAYERS["Metal2.pin"])))
    assert pins.bbox() == db.Box(380, 460, 580, 3320)


# PIN TRACKS

@pytest.mark.parametrize("track", [0, SITES])
def test_pin_track_outside_is_refused(track):
    with pytest.raises(ValueError, match=f"pin track {track} is outside 1..{SITES - 1}"):
        tech.pin_x(track, SITES)


@pytest.mark.parametrize("track, x", [(1, 0.48), (SITES - 1, 1.44)])
def test_pin_track_inside_is_accepted(track, x):
    assert tech.pin_x(track, SITES) == pytest.approx(x)


def test_finish_refuses_pin_on_track_n():
    with pytest.raises(ValueError, match="pin track 4 is outside"):
        finished(("A", SITES, 1.0, 2.0))


# BUILD COMMAND

def test_build_without_drawer_fails(tmp_path):
    command = [sys.executable, "-m", "layout.build", "zd_missing_1", "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no drawer layout/draw/zd_missing_1.py for slice zd_missing_1" in result.stderr
    assert not list(tmp_path.iterdir())


# PIN BANDS

@pytest.mark.parametrize("track, low, high", [(2, 0.69, 1.41), (4, 1.53, 2.25), (6, 2.37, 3.09)])
def test_pin_band_holds_two_metal3_tracks(track, low, high):
    assert tech.pin_band(track) == pytest.approx((low, high))
    assert (high - low) * tech.PIN_MIN_WIDTH == pytest.approx(tech.rule("Mn.d"))  # 0.144 um2
    for metal3 in (track, track + 1):
        assert low + 0.145 <= metal3 * tech.TRACK_Y <= high - 0.145  # Via2 half size and endcap


@pytest.mark.parametrize("track", [1, 7])
def test_pin_band_past_the_keepout_fails(track):
    # Track 1's band starts at 0.27 um, below 0.46 um; track 7's ends at 3.51 um, above 3.32 um
    with pytest.raises(ValueError, match="keep-out"):
        tech.pin_band(track)
