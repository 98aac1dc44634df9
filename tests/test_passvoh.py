import os
import subprocess
import sys
from pathlib import Path

import pytest

from char import passvoh
from char import static_current as bench
from char.spice import CharError, read_echo, run
from zonedeck import calc

REPO = Path(__file__).resolve().parents[1]
TYPICAL = bench.CONDITIONS[0]
SWEEP = [round(0.1 * k, 1) for k in range(11)]
KNOWN = [(0.42, 0.19, 0.67), (0.35, 0.45, 0.85)]  # VT0 (V), gamma (V^0.5), 2PhiF (V)
DECK_LOG = """voh_dc_mv = 1044.88
idd_dc_na = 2.47689
idd_floor_high_na = 0.0450789
idd_floor_low_na = 0.0338823
voh_10ns_mv = 837.874
idd_10ns_na = 528.932
"""


def write_table(path, vsb, vt):
    rows = [f"{s:g} {t:.6g}" for s, t in zip(vsb, vt)]
    path.write_text("\n".join([" ".join(passvoh.HEADER), *rows, ""]))
    return path


def synthetic(vt0, gamma, two_phi_f, vsb=SWEEP):
    return [calc.threshold(s, vt0, gamma, two_phi_f) for s in vsb]


# FIT

@pytest.mark.parametrize("vt0, gamma, two_phi_f", KNOWN)
def test_fit_recovers_known_parameters(tmp_path, vt0, gamma, two_phi_f):
    table = write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(vt0, gamma, two_phi_f))

    result = passvoh.fit(*passvoh.read_table(table))

    assert result.vt0 == pytest.approx(vt0, abs=1e-4)
    assert result.gamma == pytest.approx(gamma, abs=2e-3)
    assert result.two_phi_f == pytest.approx(two_phi_f, abs=3e-3)
    assert result.rms < 1e-5


def test_fit_refuses_a_falling_threshold():
    with pytest.raises(CharError, match="bad fit"):
        passvoh.fit(SWEEP, synthetic(0.42, 0.19, 0.67)[::-1])


def test_fit_refuses_a_surface_potential_outside_its_scan():
    with pytest.raises(CharError, match="end of its scan"):
        passvoh.fit(SWEEP, synthetic(0.42, 0.19, 0.1))


def test_fit_rms_limit_is_held_on_either_side(monkeypatch):
    zigzag = [t + (-1) ** k * 2e-3 for k, t in enumerate(synthetic(0.42, 0.19, 0.67))]
    monkeypatch.setattr(passvoh, "MAX_RMS", 1.0)
    rms = passvoh.fit(SWEEP, zigzag).rms

    monkeypatch.setattr(passvoh, "MAX_RMS", rms * 1.001)
    passvoh.fit(SWEEP, zigzag)
    monkeypatch.setattr(passvoh, "MAX_RMS", rms * 0.999)
    with pytest.raises(CharError, match="mV rms"):
        passvoh.fit(SWEEP, zigzag)


# TABLE

def test_table_with_a_garbled_row_fails(tmp_path):
    table = write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(0.42, 0.19, 0.67))
    lines = table.read_text().splitlines()
    lines[4] = "0.3 0.44809x"
    table.write_text("\n".join(lines) + "\n")

    with pytest.raises(CharError, match="unparsed line 5"):
        passvoh.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharError, match="no threshold table"):
        passvoh.read_table(tmp_path / passvoh.TABLE)


def test_table_without_its_header_fails(tmp_path):
    table = write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(0.42, 0.19, 0.67))
    table.write_text("\n".join(table.read_text().splitlines()[1:]))

    with pytest.raises(CharError, match="header"):
        passvoh.read_table(table)


@pytest.mark.parametrize("points, fails", [(passvoh.MIN_POINTS - 1, True), (passvoh.MIN_POINTS, False)])
def test_table_too_short_to_fit_fails(tmp_path, points, fails):
    vsb = [0.25 * k for k in range(points)]
    table = write_table(tmp_path / passvoh.TABLE, vsb, synthetic(0.42, 0.19, 0.67, vsb))

    if fails:
        with pytest.raises(CharError, match="points"):
            passvoh.read_table(table)
    else:
        assert len(passvoh.read_table(table)[0]) == points


# DECK FIGURES

def test_deck_figures_are_read():
    figures = passvoh.read_figures("noise\n" + DECK_LOG + "vt = 0.4159\n")

    assert figures["voh_10ns_mv"] == 837.874
    assert set(figures) == set(passvoh.DECK_FIGURES)


@pytest.mark.parametrize("log, message", [
    (DECK_LOG.replace("idd_dc_na = 2.47689\n", ""), "printed no idd_dc_na"),
    (DECK_LOG + "voh_dc_mv = 1000\n", "twice"),
    (DECK_LOG.replace("528.932", "528.9.32"), "unparsed"),
    (DECK_LOG.replace("528.932", "nan"), "is nan"),
])
def test_missing_repeated_or_garbled_figure_fails(log, message):
    with pytest.raises(CharError, match=message):
        passvoh.read_figures(log)


@pytest.mark.parametrize("high, low", [(0.045, 0.034), (0.034, 0.045)])
def test_floor_is_the_larger_of_the_two_input_levels(high, low):
    assert passvoh.floor_current({"idd_floor_high_na": high, "idd_floor_low_na": low}) == 0.045


# POST SCRIPT

def post(folder, vdd="1.2"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "char.passvoh"], cwd=REPO, env=environment,
                          capture_output=True, text=True)


def test_post_script_sets_the_calculator_beside_the_bench(tmp_path):
    write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(0.416, 0.194, 0.674))
    (tmp_path / passvoh.LOG).write_text(DECK_LOG)

    result = post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = passvoh.read_figures(result.stdout, ("idd_floor_na", "vt0_mv", "gamma", "two_phi_f_mv",
                                                   "fit_rms_mv", "voh_calc_mv", "voh_gap_mv"))
    voh = calc.pass_voh(1.2, figures["vt0_mv"] / 1e3, figures["gamma"], figures["two_phi_f_mv"] / 1e3)
    assert figures["voh_calc_mv"] == pytest.approx(voh * 1e3, abs=0.01)
    assert figures["voh_gap_mv"] == pytest.approx(837.874 - figures["voh_calc_mv"], abs=0.01)
    assert figures["idd_floor_na"] == pytest.approx(0.0450789)


@pytest.mark.parametrize("missing", [passvoh.TABLE, passvoh.LOG])
def test_post_script_fails_without_its_inputs(tmp_path, missing):
    write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(0.416, 0.194, 0.674))
    (tmp_path / passvoh.LOG).write_text(DECK_LOG)
    (tmp_path / missing).unlink()

    result = post(tmp_path)

    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_script_fails_outside_signoff(tmp_path):
    assert post(None).returncode != 0
    assert post(tmp_path, vdd="1.2V").returncode != 0


# SECOND SIMULATION

def test_fitted_threshold_against_a_direct_operating_point(tmp_path):
    # The fit between two swept points, VSB 0.45 V, must carry the criterion current within 3 %
    # (about 1 mV of VT at 34 mV per e-fold).
    run(bench.passvoh_deck(TYPICAL), tmp_path / "bench")
    result = passvoh.fit(*passvoh.read_table(tmp_path / "bench" / passvoh.TABLE))
    vsb = 0.45
    vt = calc.threshold(vsb, result.vt0, result.gamma, result.two_phi_f)

    deck = "\n".join([
        "* sg13_lv_nmos at its fitted threshold", *bench.condition_header(TYPICAL),
        "xm d d 0 b sg13_lv_nmos w=0.74u l=0.13u", f"vd d 0 {vt:.6f}", f"vb b 0 {-vsb:g}",
        ".control", "set num_threads=1", "op", "let id = -i(vd)", 'echo "ZD id $&id"', ".endc", ".end", ""])
    current = read_echo(run(deck, tmp_path / "op"), "ZD")["id"]

    assert current == pytest.approx(100e-9 * 0.74 / 0.13, rel=0.03)
