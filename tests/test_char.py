import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from char import arcs, bench, cells, characterise, function, liberty, measure
from char.spice import CharError, read_waves

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "char"
EXTRACTED = REPO / "build" / "extracted"
TYP = "typ_1p20V_25C"


def run_char(*arguments, tmp_path):
    command = [sys.executable, "-m", "char", *arguments, "--corner", TYP,
               "--runs", str(tmp_path / "runs"), "--lib", str(tmp_path / "lib")]
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True)


# SIDE STATES

def mux_arcs():
    return arcs.plan(["A0", "A1", "S"], "X", function.parse("(A0&!S)|(A1&S)"))


def test_select_arc_is_non_unate_with_two_side_states():
    select = next(arc for arc in mux_arcs() if arc.pin == "S")
    assert select.sense == "non_unate"
    assert len(select.rise) == 2 and len(select.fall) == 2


def test_nand4_arcs_have_one_side_state_each():
    plans = arcs.plan(list("ABCD"), "Y", function.parse("!(A&B&C&D)"))
    assert [arc.pin for arc in plans] == list("ABCD")
    for arc in plans:
        assert arc.sense == "negative_unate"
        assert [len(arc.rise), len(arc.fall)] == [1, 1]
        assert all(level == 1 for _, level in arc.rise[0].state)
        assert arc.rise[0].input_rise is False and arc.fall[0].input_rise is True


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_in_either_order(order):
    candidates = next(arc for arc in mux_arcs() if arc.pin == "S").rise
    delays = [0.210, 0.250]
    slowest = arcs.slowest(candidates[::order], delays[::order])
    assert slowest == candidates[1]


@pytest.mark.parametrize("order", [1, -1])
def test_equal_delays_pick_the_same_state_in_either_order(order):
    candidates = next(arc for arc in mux_arcs() if arc.pin == "S").rise
    assert arcs.slowest(candidates[::order], [0.2, 0.2]) == arcs.slowest(candidates, [0.2, 0.2])


def test_slowest_needs_one_delay_per_candidate():
    candidates = mux_arcs()[0].rise
    with pytest.raises(ValueError):
        arcs.slowest(candidates, [0.1])


# MEASUREMENTS ON WAVEFORMS OF KNOWN SHAPE

def exponential_edge(tau, stop, output_rise=False, vdd=1.2, ramp=50e-12, start=100e-12):
    """An input ramp and an output that follows it as a single RC from the input's 50 % point."""
    time = np.linspace(0, stop, 200001)
    vin = np.clip((time - start) / ramp, 0, 1) * vdd
    launch = start + ramp / 2
    decay = np.where(time > launch, np.exp(-(time - launch) / tau), 1.0)
    vout = vdd * (1 - decay) if output_rise else vdd * decay
    zero = np.zeros_like(time)
    return {"time": time, "v(a)": vin, "v(y)": vout, "i(vvdd)": zero, "v(q_vdd)": zero, "v(q_a)": zero}


def edge(waves, output_rise=False, leakage_after=0.0):
    return measure.edge(waves, "a", "y", 1.2, True, output_rise, leakage_after)


@pytest.mark.parametrize("output_rise", [False, True])
def test_delay_and_slew_of_an_rc_edge_match_the_hand_calculation(output_rise):
    tau = 100e-12
    result = edge(exponential_edge(tau, 2e-9, output_rise), output_rise)
    assert result.delay == pytest.approx(tau * math.log(2), rel=1e-3, abs=0)
    assert result.slew == pytest.approx(tau * math.log(4), rel=1e-3, abs=0)


def test_energy_and_charge_match_the_hand_calculation():
    waves = exponential_edge(100e-12, 2e-9, output_rise=True)
    time = waves["time"]
    # 10 fC from VDD on a 20 nA leakage floor over 2 ns (40 fC), and 5 fC into the input, in fC as
    # ngspice's integrators give them
    waves["i(vvdd)"] = np.full_like(time, -20e-9)
    waves["v(q_vdd)"] = 3.0 + 10.0 * (time > 0.3e-9) + 20e-9 * time / 1e-15
    waves["v(q_a)"] = 1.0 + 5.0 * (time > 0.15e-9)
    result = edge(waves, output_rise=True, leakage_after=20e-9)
    # the integrator's 1 Tohm, which these waves leave out, adds 3 fC to 53 fC over 2 ns read as volts
    assert result.supply_energy == pytest.approx(1.2 * 10e-15, rel=1e-4, abs=0)
    assert result.input_charge == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_integrator_at_its_operating_point_counts_the_leakage():
    # 1 nA holds 1 fF in parallel with 1 Tohm at 1000 V, read as 1000 fC; over 20 ns it draws 20 aC
    time = np.linspace(0, 20e-9, 2001)
    assert measure.drawn(time, np.full_like(time, 1000.0), [0, 20e-9]) == pytest.approx([20e-18], rel=1e-9, abs=0)


def test_integrator_adds_back_what_its_resistor_carried_off():
    # 100 fC gained in a step at 10 ns on a node at 0 V: the resistor carries 100 V / 1 Tohm for 10 ns
    time = np.linspace(0, 20e-9, 20001)
    charge = 100.0 * (time >= 10e-9)
    # between bounds that split the samples: none by 5 ns, 100 fC and 0.5 aC to 15 ns, 0.5 aC to 20 ns
    assert measure.drawn(time, charge, [0, 5e-9, 15e-9, 20e-9]) == pytest.approx([0.0, 100e-15 + 0.5e-18, 0.5e-18],
                                                                                 rel=1e-3, abs=1e-24)


def test_leakage_comes_from_the_operating_points_not_the_last_sample():
    waves = exponential_edge(100e-12, 2e-9, output_rise=True)
    time = waves["time"]
    middle = 0.125e-9  # the input's 50 % point
    # 10 fC for the edge; 10 nA leaks before the input's 50 % point and 30 nA after it, while the last
    # sample still draws 500 nA
    waves["i(vvdd)"] = np.full_like(time, -10e-9)
    waves["i(vvdd)"][-1] = -500e-9
    leaked = 10e-9 * np.minimum(time, middle) + 30e-9 * np.maximum(time - middle, 0)
    waves["v(q_vdd)"] = 3.0 + 10.0 * (time > 0.3e-9) + leaked / 1e-15
    result = edge(waves, output_rise=True, leakage_after=30e-9)
    assert result.supply_energy == pytest.approx(1.2 * 10e-15, rel=1e-4, abs=0)
    assert result.end_current == pytest.approx(500e-9, abs=0) and result.leakage == pytest.approx(30e-9, abs=0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, quiet", [(0.99, True), (1.01, False)])
def test_window_ends_at_leakage_when_the_tail_carries_under_a_tenth_of_a_fc(sign, share, quiet):
    # a 7.56 ns output transition is a 5.45 ns time constant, so 0.1 fC allows 18.3 nA over leakage
    allowed = 0.1e-15 / (7.56e-9 / math.log(4))
    assert allowed == pytest.approx(18.34e-9, rel=1e-3, abs=0)
    edge = measure.Edge(5.77e-9, 7.56e-9, 0.0, 0.0, 1e-11, 1e-9 + sign * share * allowed, 1e-9)
    assert edge.at_leakage is quiet


@pytest.mark.parametrize("share, resolved", [(1.01, False), (0.99, True)])
def test_output_edge_needs_ten_steps_over_its_transition(share, resolved):
    tau = 100e-12
    spacing = share * tau * math.log(4) / measure.LEAST_EDGE_STEPS
    waves = exponential_edge(tau, 2e-9)
    time = np.arange(0, 2e-9, spacing)
    sampled = {name: np.interp(time, waves["time"], values) for name, values in waves.items()}
    result = edge(sampled)
    assert result.step == pytest.approx(spacing, rel=1e-9, abs=0)
    assert result.resolved is resolved


def test_step_is_the_largest_over_the_output_transition_only():
    waves = exponential_edge(100e-12, 2e-9)
    late = waves["time"] > 1.5e-9
    time = np.concatenate([waves["time"][~late], np.linspace(1.6e-9, 2e-9, 5)])
    sampled = {name: np.interp(time, waves["time"], values) for name, values in waves.items()}
    assert edge(sampled).step == pytest.approx(1e-14, rel=1e-6, abs=0)


def test_output_that_never_crosses_half_fails():
    waves = exponential_edge(100e-12, 2e-9)
    waves["v(y)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(measure.MeasureError, match="never crossed 0.6 V falling"):
        edge(waves)


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)])
def test_settling_limit(share, settled):
    waves = exponential_edge(100e-12, 2e-9)
    waves["v(y)"] = waves["v(y)"] + share * 1.2 * (waves["time"] > 1.5e-9)
    if settled:
        edge(waves)
    else:
        with pytest.raises(measure.MeasureError, match="had not settled"):
            edge(waves)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text("time v(a)\n0 0\n1e-12 oops\n")
    with pytest.raises(CharError, match="unparsed line 3"):
        read_waves(path)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(CharError, match="wrote no"):
        read_waves(tmp_path / "point0.txt")


# THE COMMAND ON BAD INPUT

def test_missing_extracted_netlist_fails(tmp_path):
    result = run_char("zd_inv_2", "--netlists", str(tmp_path / "none"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr and "signoff extract" in result.stderr


def test_output_that_never_rises_fails_the_command(tmp_path):
    result = run_char("zd_inv_2", "--netlists", str(CASES / "stuck"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "never crossed" in result.stderr and "zd_inv_2" in result.stderr
    assert not (tmp_path / "lib").exists()


def test_failed_ngspice_run_fails_the_command(tmp_path):
    result = run_char("zd_inv_2", "--netlists", str(CASES / "unknown_model"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_unparsed_ngspice_output_fails_the_command(tmp_path):
    result = run_char("zd_inv_2", "--netlists", str(REPO / "build" / "extracted"),
                      "--ngspice", str(CASES / "ngspice_garbled.py"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "unparsed line" in result.stderr


def test_missing_operating_point_after_the_edge_fails_the_command(tmp_path):
    result = run_char("zd_inv_2", "--netlists", str(REPO / "build" / "extracted"),
                      "--ngspice", str(CASES / "ngspice_no_operating_point.py"), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "no operating point was printed after the edge" in result.stderr


def test_unknown_cell_fails(tmp_path):
    (tmp_path / "nokit_inv_1.spice").write_text(".subckt nokit_inv_1 A Y VDD VSS\n.ends\n")
    result = run_char("nokit_inv_1", "--netlists", str(tmp_path), tmp_path=tmp_path)
    assert result.returncode != 0
    assert "neither a slice" in result.stderr


# A KIT CELL AGAINST THE KIT'S OWN LIBERTY

# The kit's tables were not made from this extraction and may use another input waveform, so
# 10 % is allowed. At this point the kit's rise delay is 20 % above its fall delay, so a swapped
# edge or a factor of 2 fails.
KIT_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def inv_1_fall(tmp_path_factory):
    netlist = EXTRACTED / "sg13g2_inv_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run signoff extract signoff/zonedeck.toml sg13g2_inv_1")
    corner = next(corner for corner in cells.corners() if corner.name == TYP)
    spec = cells.load("sg13g2_inv_1", corner)
    arc = arcs.plan(spec.inputs, "Y", spec.functions["Y"])[0]
    job = characterise.Job(spec, corner, tmp_path_factory.mktemp("inv_1"), "ngspice")
    edge, = characterise.measure_trials(job, arc.fall, [characterise.trial(arc.fall[0], 0.0966, 0.18)], "point")
    return edge.delay * 1e9


def test_inv_1_fall_delay_near_the_kit(inv_1_fall):
    library = cells.kit_library(next(corner for corner in cells.corners() if corner.name == TYP))
    kit_fall = liberty.kit_value(library.cell("sg13g2_inv_1"), "A", "Y", "cell_fall", 0.0966, 0.18)
    kit_rise = liberty.kit_value(library.cell("sg13g2_inv_1"), "A", "Y", "cell_rise", 0.0966, 0.18)
    assert abs(kit_rise / kit_fall - 1) > 2 * KIT_TOLERANCE
    assert inv_1_fall == pytest.approx(kit_fall, rel=KIT_TOLERANCE)


def test_trial_window_grows_with_load():
    light = bench.Trial((("A", 0),), "A", 0.0966e-9, 0.001e-12)
    heavy = bench.Trial((("A", 0),), "A", 0.0966e-9, 0.3e-12)
    assert heavy.stop > light.stop + 15e-9
    assert light.ramp == pytest.approx(0.0966e-9 / 0.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("limit, expected", [(0.0, 1.55e-12), (1.5e-12, 1.5e-12), (1.6e-12, 1.55e-12)])
def test_step_limit_bounds_the_window_step(limit, expected):
    # a 31 ps ramp in a 1.19 ns window: a 20th of the ramp lies between a 1600th and a 400th of the window
    light = bench.Trial((("A", 0),), "A", 0.0186e-9, 0.001e-12, limit)
    assert light.step == pytest.approx(expected, rel=1e-9, abs=0)


# FINER RUNS AND SIDE STATES IN EACH ROW

def made_edge(delay_ps, slew_ps, step_ps, end_na=1.0):
    """An edge with 1 nA of leakage after it and `end_na` at the window's end."""
    return measure.Edge(delay_ps * 1e-12, slew_ps * 1e-12, 0.0, 0.0, step_ps * 1e-12, end_na * 1e-9, 1e-9)


def made_trial(load_pf=0.3):
    return bench.Trial((("A", 0),), "A", 0.3294e-9, load_pf * 1e-12)


def test_refine_runs_again_only_the_unresolved_edges():
    calls = []

    def rerun(positions, trials):
        calls.append((positions, trials))
        return [made_edge(100, 18, 0.9) for _ in positions]

    edges = [made_edge(100, 24, 13.4), made_edge(90, 200, 13.4), made_edge(80, 20, 2.1)]
    trials = [made_trial(), made_trial(), made_trial(0.001)]
    result = characterise.refine(edges, trials, rerun)
    assert [call[0] for call in calls] == [[0, 2]]
    assert [trial.step_limit for trial in calls[0][1]] == pytest.approx([1.2e-12, 1e-12], rel=1e-9, abs=0)
    assert [trial.settle_time for trial in calls[0][1]] == pytest.approx([19e-9, 1.06e-9], rel=1e-9, abs=0)
    assert [edge.slew for edge in result] == pytest.approx([18e-12, 200e-12, 18e-12], rel=1e-9, abs=0)


def test_refine_lengthens_only_the_window_that_ends_above_leakage_at_the_same_step():
    calls = []

    def rerun(positions, trials):
        calls.append((positions, trials))
        return [made_edge(100, 20, 1) for _ in positions]

    # a 20 ps transition allows 6.93 uA over leakage at the window's end
    edges = [made_edge(100, 20, 1, end_na=7.0e3), made_edge(100, 20, 1, end_na=6.9e3)]
    trials = [made_trial(), made_trial()]
    characterise.refine(edges, trials, rerun)
    assert [call[0] for call in calls] == [[0]]
    again = calls[0][1][0]
    assert again.settle_time == pytest.approx(2 * trials[0].settle_time, rel=1e-9, abs=0)
    assert again.stop == pytest.approx(trials[0].stop + trials[0].settle_time, rel=1e-9, abs=0)
    assert again.step == pytest.approx(trials[0].step, rel=1e-9, abs=0)


def test_refine_fails_when_the_edge_stays_coarse():
    with pytest.raises(CharError, match="1 output edges still have fewer than 10 time steps and 0 still draw"):
        characterise.refine([made_edge(100, 20, 3)], [made_trial()],
                            lambda positions, trials: [made_edge(100, 20, 3)])


def test_refine_fails_when_the_current_stays_above_leakage():
    with pytest.raises(CharError, match="0 output edges still have fewer than 10 time steps and 1 still draw"):
        characterise.refine([made_edge(100, 20, 1, end_na=8e3)], [made_trial()],
                            lambda positions, trials: [made_edge(100, 20, 1, end_na=8e3)])


def test_refine_of_finished_edges_runs_nothing():
    def rerun(positions, trials):
        raise AssertionError("nothing should run again")
    edges = [made_edge(100, 20, 2)]
    assert characterise.refine(edges, [made_trial()], rerun) == edges


@pytest.mark.parametrize("order", [1, -1])
def test_each_slew_row_takes_its_own_slowest_state_in_either_order(order):
    falling, rising = next(arc for arc in mux_arcs() if arc.pin == "S").fall
    # the falling select is slower at the middle slew, the rising one at the slowest
    delays = {falling: (0.208, 0.372), rising: (0.190, 0.461)}
    candidates = [falling, rising][::order]
    winners = characterise.slowest_in_each_row(candidates, [value for candidate in candidates
                                                            for value in delays[candidate]], 2)
    assert winners == [falling, rising]


def test_each_slew_row_needs_every_state():
    candidates = next(arc for arc in mux_arcs() if arc.pin == "S").fall
    with pytest.raises(ValueError, match="every candidate in every row"):
        characterise.slowest_in_each_row(candidates, [0.1, 0.2, 0.3], 2)


# PIN CAPACITANCE

def arcs_with_charges(first, second):
    def edge(input_edge, charge):
        return {"input": input_edge, "charge_pc": charge}
    return {"cell": "nokit_mux2_1", "vdd": 1.2, "arcs": {
        "S-X": {"sense": "non_unate", "rise": edge("rise", first), "fall": edge("fall", 0.0024)},
        "S-Z": {"sense": "non_unate", "rise": edge("rise", second), "fall": edge("fall", 0.0024)}}}


@pytest.mark.parametrize("first, second", [(0.0036, 0.0048), (0.0048, 0.0036)])
def test_pin_capacitance_takes_the_larger_charge_in_either_order(first, second):
    pins = characterise.pin_capacitance(arcs_with_charges(first, second))
    assert pins["S"]["rise_capacitance"] == pytest.approx(0.004)
    assert pins["S"]["fall_capacitance"] == pytest.approx(0.002)
    assert pins["S"]["capacitance"] == pytest.approx(0.003)


def test_pin_without_a_falling_edge_fails():
    result = arcs_with_charges(0.0036, 0.0048)
    for arc in result["arcs"].values():
        del arc["fall"]
    with pytest.raises(CharError, match="lacks a rising or a falling"):
        characterise.pin_capacitance(result)
