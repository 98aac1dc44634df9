import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from char import passvoh
from char import static_current as bench
from char.spice import CharError, read_echo, run
from zonedeck import calc

REPO = Path(__file__).resolve().parents[1]
TYPICAL = bench.CONDITIONS[0]
SWEEP = [round(0.1 * k, 1) for k in range(11)]
KNOWN = [(0.42, 0.19, 0.67), (0.35, 0.45, 0.85)]  # VT0 (V), gamma (V^0.5), 2PhiF (V)
SLOPE = 0.035  # V, n vT of the synthetic tables
LEVELS = [round(0.4 + 0.05 * k, 2) for k in range(13)]
DECK_LOG = """voh_dc_mv = 1029.29
idd_dc_na = 7.44002
idd_floor_high_na = 0.0900542
idd_floor_low_na = 0.0624686
voh_10ns_mv = 824.382
idd_10ns_na = 1457.18
icrit_na = 569.231
"""


def write_table(path, vsb, vt, slope=SLOPE):
    rows = [f"{s:g} {t:.6g} {t - slope * math.log(10):.6g}" for s, t in zip(vsb, vt)]
    path.write_text("\n".join([" ".join(passvoh.HEADER), *rows, ""]))
    return path


def write_capacitance(path, capacitance=lambda level: 5.0 + level):
    rows = [f"{level:g} {capacitance(level):.6g}" for level in LEVELS]
    path.write_text("\n".join([" ".join(passvoh.CAPACITANCE_HEADER), *rows, ""]))
    return path


def write_run(folder):
    write_table(folder / passvoh.TABLE, SWEEP, synthetic(0.416, 0.194, 0.674))
    write_capacitance(folder / passvoh.CAPACITANCE)
    (folder / passvoh.LOG).write_text(DECK_LOG)


def synthetic(vt0, gamma, two_phi_f, vsb=SWEEP):
    return [calc.threshold(s, vt0, gamma, two_phi_f) for s in vsb]


# FIT

@pytest.mark.parametrize("vt0, gamma, two_phi_f", KNOWN)
def test_fit_recovers_known_parameters(tmp_path, vt0, gamma, two_phi_f):
    table = write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(vt0, gamma, two_phi_f))

    result = passvoh.fit(*passvoh.read_table(table)[:2])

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
    lines[4] = "0.3 0.44809x 0.368"
    table.write_text("\n".join(lines) + "\n")

    with pytest.raises(CharError, match="unparsed line 5"):
        passvoh.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharError, match="no table"):
        passvoh.read_table(tmp_path / passvoh.TABLE)


def test_table_without_its_header_fails(tmp_path):
    table = write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(0.42, 0.19, 0.67))
    table.write_text("\n".join(table.read_text().splitlines()[1:]))

    with pytest.raises(CharError, match="header"):
        passvoh.read_table(table)


def test_table_with_a_slope_point_above_the_threshold_fails(tmp_path):
    table = write_table(tmp_path / passvoh.TABLE, SWEEP, synthetic(0.42, 0.19, 0.67), slope=-0.001)

    with pytest.raises(CharError, match="not below the threshold"):
        passvoh.read_table(table)


@pytest.mark.parametrize("capacitance, message", [(lambda level: level - 0.5, "not above zero"),
                                                  (lambda level: float("nan"), "unparsed line 2")])
def test_capacitance_table_not_above_zero_or_garbled_fails(tmp_path, capacitance, message):
    table = write_capacitance(tmp_path / passvoh.CAPACITANCE, capacitance)

    with pytest.raises(CharError, match=message):
        passvoh.read_capacitance(table)


@pytest.mark.parametrize("points, fails", [(passvoh.MIN_POINTS - 1, True), (passvoh.MIN_POINTS, False)])
def test_table_too_short_to_fit_fails(tmp_path, points, fails):
    vsb = [0.25 * k for k in range(points)]
    table = write_table(tmp_path / passvoh.TABLE, vsb, synthetic(0.42, 0.19, 0.67, vsb))

    if fails:
        with pytest.raises(CharError, match="points"):
            passvoh.read_table(table)
    else:
        assert len(passvoh.read_table(table)[0]) == points


# CREEP ESTIMATE

def test_creep_of_a_worked_example():
    # 33.8 mV * ln(1 + 10 ns * 569 nA / (3.2 fF * 33.8 mV)) / 1.082 = 33.8 mV * 3.982 / 1.082
    assert passvoh.creep(0.0338, 3.2e-15, 0.082, 569e-9) * 1e3 == pytest.approx(124.4, abs=0.1)


@pytest.mark.parametrize("inputs", [(0.0, 3.2e-15, 0.082, 569e-9), (0.0338, -3.2e-15, 0.082, 569e-9),
                                    (0.0338, 3.2e-15, -0.1, 569e-9), (0.0338, 3.2e-15, 0.082, float("nan"))])
def test_creep_refuses_inputs_out_of_range(inputs):
    with pytest.raises(CharError, match="no creep estimate"):
        passvoh.creep(*inputs)


def test_mean_between_two_levels_in_either_order():
    levels, values = [0.4, 0.5, 0.6, 0.7], [4.0, 6.0, 6.0, 8.0]
    # 0.45 to 0.65: 5.0 to 6.0 over 0.05, 6.0 over 0.1, 6.0 to 7.0 over 0.05, so 1.2 over 0.2.
    assert passvoh.mean_between(np.array(levels), np.array(values), 0.45, 0.65) == pytest.approx(6.0)
    assert passvoh.mean_between(np.array(levels), np.array(values), 0.65, 0.45) == pytest.approx(6.0)
    assert passvoh.mean_between(np.array(levels), np.array(values), 0.55, 0.55) == pytest.approx(6.0)


@pytest.mark.parametrize("first, last", [(0.35, 0.6), (0.5, 0.75)])
def test_mean_outside_the_table_fails(first, last):
    with pytest.raises(CharError, match="outside"):
        passvoh.mean_between(np.array([0.4, 0.5, 0.6, 0.7]), np.array([4.0, 6.0, 6.0, 8.0]), first, last)


def test_slope_is_read_at_the_source_body_voltage():
    vsb = np.array(SWEEP)
    vt = np.array(synthetic(0.42, 0.19, 0.67))
    vgs_tenth = vt - (0.03 + 0.01 * vsb) * math.log(10)

    assert passvoh.slope_at(vsb, vt, vgs_tenth, 0.65) == pytest.approx(0.0365)
    with pytest.raises(CharError, match="outside"):
        passvoh.slope_at(vsb, vt, vgs_tenth, 1.05)


# DECK FIGURES

def test_deck_figures_are_read():
    figures = passvoh.read_figures("noise\n" + DECK_LOG + "vt = 0.4159\n")

    assert figures["voh_10ns_mv"] == 824.382
    assert set(figures) == set(passvoh.DECK_FIGURES)


@pytest.mark.parametrize("log, message", [
    (DECK_LOG.replace("icrit_na = 569.231\n", ""), "printed no icrit_na"),
    (DECK_LOG + "voh_dc_mv = 1000\n", "twice"),
    (DECK_LOG.replace("1457.18", "1457.1.8"), "unparsed"),
    (DECK_LOG.replace("1457.18", "nan"), "is nan"),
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
    write_run(tmp_path)

    result = post(tmp_path)

    assert result.returncode == 0, result.stderr
    figures = passvoh.read_figures(result.stdout, ("idd_floor_na", "vt0_mv", "gamma", "two_phi_f_mv", "fit_rms_mv",
                                                   "voh_calc_mv", "voh_gap_mv", "slope_mv", "dvt_dvsb", "c_creep_ff",
                                                   "creep_mv"))
    voh = calc.pass_voh(1.2, figures["vt0_mv"] / 1e3, figures["gamma"], figures["two_phi_f_mv"] / 1e3)
    assert figures["voh_calc_mv"] == pytest.approx(voh * 1e3, abs=0.01)
    assert figures["voh_gap_mv"] == pytest.approx(824.382 - figures["voh_calc_mv"], abs=0.01)
    assert figures["idd_floor_na"] == pytest.approx(0.0900542)

    # C is 5 fF + 1 fF/V times the level, so its mean is the value at the middle of the creep.
    middle = (voh + 0.824382) / 2
    dvt_dvsb = 0.194 / (2 * math.sqrt(0.674 + voh))
    assert figures["slope_mv"] == pytest.approx(SLOPE * 1e3, rel=1e-4)
    assert figures["c_creep_ff"] == pytest.approx(5.0 + middle, rel=1e-4)
    assert figures["dvt_dvsb"] == pytest.approx(dvt_dvsb, rel=1e-2)
    rise = SLOPE * math.log(1 + 10e-9 * 569.231e-9 / ((5.0 + middle) * 1e-15 * SLOPE)) / (1 + dvt_dvsb)
    assert figures["creep_mv"] == pytest.approx(rise * 1e3, rel=1e-3)


@pytest.mark.parametrize("missing", [passvoh.TABLE, passvoh.CAPACITANCE, passvoh.LOG])
def test_post_script_fails_without_its_inputs(tmp_path, missing):
    write_run(tmp_path)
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
    run(bench.passvoh_deck(TYPICAL, bench.BENCH_RECEIVER), tmp_path / "bench")
    result = passvoh.fit(*passvoh.read_table(tmp_path / "bench" / passvoh.TABLE)[:2])
    vsb = 0.45
    vt = calc.threshold(vsb, result.vt0, result.gamma, result.two_phi_f)

    deck = "\n".join([
        "* sg13_lv_nmos at its fitted threshold", *bench.condition_header(TYPICAL),
        "xm d d 0 b sg13_lv_nmos w=0.74u l=0.13u", f"vd d 0 {vt:.6f}", f"vb b 0 {-vsb:g}",
        ".control", "set num_threads=1", "op", "let id = -i(vd)", 'echo "ZD id $&id"', ".endc", ".end", ""])
    current = read_echo(run(deck, tmp_path / "op"), "ZD")["id"]

    assert current == pytest.approx(100e-9 * 0.74 / 0.13, rel=0.03)
