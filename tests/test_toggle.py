import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from char import bench, cells, toggle
from char import function as logic
from char.spice import CharError

REPO = Path(__file__).resolve().parents[1]
FEMTO = 1e-15
NANO = 1e-9


def row(rise_fj, fall_fj, periods_fj):
    return toggle.Row("zd_nor4_1", "slow_1p08V_125C", "A", "Y", 0.3294, 0.3, 100, rise_fj * FEMTO,
                      fall_fj * FEMTO, [energy * FEMTO for energy in periods_fj])


# THE FACTOR

@pytest.mark.parametrize("table, passed", [(13.49, True), (13.51, False), (7.41, True), (7.40, False)])
def test_factor_just_past_on_each_side(table, passed):
    # 10 fJ toggled: the bar is 13.5 fJ above and 7.407 fJ below
    assert toggle.within(table * FEMTO, 10 * FEMTO) is passed


def test_negative_table_misses():
    assert toggle.within(-20.2 * FEMTO, 8.8 * FEMTO) is False


@pytest.mark.parametrize("toggled", [0.0, -1.0])
def test_toggle_that_is_not_positive_never_passes(toggled):
    assert toggle.within(5 * FEMTO, toggled * FEMTO) is False


def test_row_adds_rise_and_fall_and_takes_the_last_period():
    checked = row(8.0, 0.9, [9.5, 8.8])
    assert checked.table == pytest.approx(8.9 * FEMTO, rel=1e-9, abs=0)
    assert checked.toggled == pytest.approx(8.8 * FEMTO, rel=1e-9, abs=0)
    assert checked.passed


def test_report_names_a_miss():
    text = toggle.report([row(-21.05, 0.84, [8.86, 8.79]), row(8.0, 0.9, [8.86, 8.79])])
    assert "MISS" in text and "1 of 2 rows" in text


# THE REPEAT

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("other, repeated", [(10.09, True), (10.11, False), (9.91, True), (9.89, False)])
def test_periods_agree_within_one_percent_of_the_last(order, other, repeated):
    periods = [other, 10.0] if order == 1 else [10.0, other]
    assert toggle.repeats(periods) is repeated


# ENERGY PER PERIOD, BY HAND

def toggled_waves(interval, charges_fc, crossings=4, vdd=1.08, stop=None, leakages=(0.0, 0.0)):
    """Each edge puts its charge at once, 0.5 ns after its ramp starts, into an integrator built as
    ngspice's (1 fF and 1 Tohm, starting at its operating point), on top of the pin's leakage; the output
    ramps over 1 ns after each of the first `crossings` edges."""
    stop = stop or bench.START + 4 * interval
    time = np.linspace(0, stop, 40001)
    edges = toggle.edge_times(interval)
    high = np.zeros_like(time, dtype=bool)
    put = np.zeros_like(time)
    for k, (start, charge) in enumerate(zip(edges, charges_fc)):
        high = np.where(time >= start, k % 2 == 0, high)
        drawn_at = np.searchsorted(time, start + 0.5 * NANO)
        if drawn_at < len(time):
            put[drawn_at] += charge
    current = np.where(high, leakages[1], leakages[0])
    charge = np.empty_like(time)
    charge[0] = current[0] * bench.INTEGRATOR_LEAK  # volts on 1 fF, read as fC
    for n in range(len(time) - 1):
        step = time[n + 1] - time[n]
        charge[n + 1] = charge[n] + (current[n] - charge[n] / bench.INTEGRATOR_LEAK) * step / FEMTO + put[n + 1]
    out = np.full_like(time, vdd)
    for k, start in enumerate(edges[:crossings]):
        # a 1 ns ramp, so 0.6 ns from 20 % to 80 %
        share = np.clip((time - start) / NANO, 0, 1)
        out = np.where(time > start, vdd * (1 - share) if k % 2 == 0 else vdd * share, out)
    return {"time": time, "v(y)": out, "i(vvdd)": -current, "v(q_vdd)": charge}


def test_period_energy_matches_the_hand_calculation():
    interval, load, vdd = 100 * NANO, 0.3e-12, 1.08
    # each period: 330 fC at the rise and 5 fC at the fall, on 1 nA of leakage with the pin low and 0.5 nA
    # with it high (0.15 fC over the period, taken off); the load takes C VDD^2 = 349.92 fJ
    waves = toggled_waves(interval, [330.0, 5.0, 330.0, 5.0], leakages=(1e-9, 0.5e-9))
    periods = toggle.period_energies(waves, "y", vdd, load, interval, [1e-9, 0.5e-9])
    expected = vdd * 335.0 * FEMTO - load * vdd ** 2
    assert expected == pytest.approx(11.88 * FEMTO, rel=1e-9, abs=0)
    assert periods == pytest.approx([expected, expected], rel=1e-4, abs=0)


def test_missing_output_edge_fails():
    waves = toggled_waves(100 * NANO, [330.0, 5.0, 330.0, 5.0], crossings=3)
    with pytest.raises(CharError, match="crossed"):
        toggle.period_energies(waves, "y", 1.08, 0.3e-12, 100 * NANO, [0.0, 0.0])


@pytest.mark.parametrize("spacing, resolved", [(59e-12, True), (61e-12, False)])
def test_output_edge_needs_ten_steps_over_its_transition(spacing, resolved):
    # each output transition lasts 0.6 ns from 20 % to 80 %
    waves = toggled_waves(100 * NANO, [330.0, 5.0, 330.0, 5.0])
    time = np.append(np.arange(0, waves["time"][-1], spacing), waves["time"][-1])
    sampled = {name: np.interp(time, waves["time"], values) for name, values in waves.items()}
    if resolved:
        assert len(toggle.period_energies(sampled, "y", 1.08, 0.3e-12, 100 * NANO, [0.0, 0.0])) == 2
    else:
        with pytest.raises(CharError, match="fewer than 10 steps"):
            toggle.period_energies(sampled, "y", 1.08, 0.3e-12, 100 * NANO, [0.0, 0.0])


def test_toggle_cut_short_fails():
    waves = toggled_waves(100 * NANO, [330.0, 5.0, 330.0, 5.0], stop=300 * NANO)
    with pytest.raises(CharError, match="before its last period"):
        toggle.period_energies(waves, "y", 1.08, 0.3e-12, 100 * NANO, [0.0, 0.0])


# SIDE STATES

def spec(name, text, inputs):
    return cells.CellSpec(name, Path("none.spice"), inputs + ["X"], inputs, {"X": logic.parse(text)},
                          {"X": text}, [], [], 0.0)


def test_one_side_state_is_taken():
    output, state = toggle.side_state(spec("nor", "!(A|B)", ["A", "B"]), "A")
    assert output == "X" and state == (("B", 0),)


def test_several_side_states_are_refused():
    with pytest.raises(CharError, match="2 side states"):
        toggle.side_state(spec("mux", "(!S&A0)|(S&A1)", ["A0", "A1", "S"]), "S")


# THE ROWS FILE

GOOD = 'cell = "zd_nor4_1"\ncorner = "slow_1p08V_125C"\npin = "A"\nslew = 0.3294\nload = 0.3\ninterval = 100\n'


def rows_file(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path


def test_committed_rows_are_read():
    assert [entry["pin"] for entry in toggle.read_rows(toggle.ROWS)][0] == "A"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[[row]\n", "cannot read"),
    ("title = 1\n", "one or more"),
    ("[[row]]\n" + GOOD.replace("interval = 100\n", ""), "keys"),
    ("[[row]]\n" + GOOD.replace("load = 0.3", 'load = "0.3"'), "is not a float"),
    ("[[row]]\n" + GOOD.replace("pin = \"A\"", "pin = true"), "is not a str"),
    ("[[row]]\n" + GOOD.replace("interval = 100", "interval = 0"), "must be positive"),
])
def test_bad_rows_file_fails(tmp_path, text, message):
    path = tmp_path / "none.toml" if text is None else rows_file(tmp_path, text)
    with pytest.raises(CharError, match=message):
        toggle.read_rows(path)


# THE COMMAND ON BAD INPUT

def run_toggle(*arguments, tmp_path):
    command = [sys.executable, "-m", "char.toggle", *arguments, "--runs", str(tmp_path / "runs")]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


def test_missing_liberty_fails(tmp_path):
    result = run_toggle("--lib", str(tmp_path / "none"), tmp_path=tmp_path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_cell_missing_from_the_liberty_fails(tmp_path):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        (tmp_path / f"zonedeck_{corner}.lib").write_text("library (zonedeck) { }\n")
    result = run_toggle("--lib", str(tmp_path), tmp_path=tmp_path)
    assert result.returncode == 2
    assert "has no cell zd_nor4_1" in result.stderr


def test_unknown_corner_fails(tmp_path):
    path = rows_file(tmp_path, "[[row]]\n" + GOOD.replace("slow_1p08V_125C", "nokit_corner"))
    result = run_toggle("--rows", str(path), tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no corner of the locked limits" in result.stderr
