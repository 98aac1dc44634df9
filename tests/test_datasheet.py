import json

import pytest

from char import datasheet


def test_percent_rounds_and_signs():
    assert datasheet.percent(1.114, 1.0) == "+11 %"
    assert datasheet.percent(0.886, 1.0) == "-11 %"
    assert datasheet.percent(0.998, 1.0) == "0 %"


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text("# Datasheet\n\nNo generated part here.\n")
    assert datasheet.main(["--datasheet", str(page), "--runs", str(tmp_path)]) == 1
    assert page.read_text() == "# Datasheet\n\nNo generated part here.\n"


def test_markers_in_the_wrong_order_fail(tmp_path, capsys):
    page = tmp_path / "datasheet.md"
    page.write_text(f"{datasheet.END}\n{datasheet.BEGIN}\n")
    assert datasheet.main(["--datasheet", str(page), "--runs", str(tmp_path)]) == 1
    assert "markers" in capsys.readouterr().err


def test_missing_characterisation_fails(tmp_path, capsys):
    page = tmp_path / "datasheet.md"
    text = f"# Datasheet\n\n{datasheet.BEGIN}\n{datasheet.END}\n"
    page.write_text(text)
    assert datasheet.main(["--datasheet", str(page), "--runs", str(tmp_path / "none")]) == 1
    assert "no characterisation of" in capsys.readouterr().err
    assert page.read_text() == text


def test_result_without_a_run_record_fails(tmp_path):
    with pytest.raises(datasheet.CharError, match="no run record"):
        datasheet.runs_named([{"cell": "zd_inv_2", "corner": "typ_1p20V_25C"}])


def test_runs_are_named_once_each():
    record = {"started": "2026-12-20 06:00 UTC", "commit": "abc1234", "command": "python -m char"}
    lines = datasheet.runs_named([{"cell": "zd_inv_2", "corner": corner, "run": record}
                                  for corner in ("typ_1p20V_25C", "slow_1p08V_125C")])
    assert len(lines) == 1 and "abc1234" in lines[0] and lines[0].count("zd_inv_2") == 2


# GOAL TABLE

def fake(name, capacitances, delays, output="Y"):
    """A bench result with one arc per pin to the output, the P2 delay of each edge given, and the pin capacitances."""
    table = lambda value: [[value] * 5 for _ in range(5)]
    arcs = {f"{pin}-{output}": {"rise": {"delay": table(rise)}, "fall": {"delay": table(fall)}}
            for pin, (rise, fall) in delays.items()}
    return datasheet.Figures({"cell": name, "inputs": list(capacitances), "arcs": arcs, "functions": {output: ""},
                              "pins": {pin: {"capacitance": value} for pin, value in capacitances.items()}},
                             datasheet.BENCH)


def goal_line(mine, kit):
    return datasheet.goal_rows([("typ_1p20V_25C", mine, kit)])[2]


def test_goal_just_past_five_percent_is_named():
    kit = fake("kit", {"A": 1.0}, {"A": (0.1, 0.1)})
    inside = fake("ours", {"A": 1.049}, {"A": (0.1049, 0.0951)})
    past = fake("ours", {"A": 1.051}, {"A": (0.1, 0.0949)})
    assert "| none | none |" in goal_line(inside, kit)
    line = goal_line(past, kit)
    assert "| A +5.1 % |" in line and "A to Y fall -5.1 %" in line


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pin_and_arc_in_either_order(order):
    pins = list({"A": 1.02, "B": 0.90}.items())[::order]
    delays = list({"A": (0.101, 0.1), "B": (0.1, 0.108)}.items())[::order]
    kit = fake("kit", {"A": 1.0, "B": 1.0}, {"A": (0.1, 0.1), "B": (0.1, 0.1)})
    line = goal_line(fake("ours", dict(pins), dict(delays)), kit)
    assert "| B -10.0 % |" in line and "| B to Y fall +8.0 % |" in line


def test_select_driver_part_without_a_bench_fails(tmp_path):
    with pytest.raises(datasheet.CharError, match="no select-driver bench"):
        datasheet.select_driver_part(tmp_path, "zd_tgmux4_1", {"driver": "sg13g2_inv_1"})


def test_select_driver_table_states_the_ratio():
    data = {"run": {}, "typ_1p20V_25C": {"arcs": {"S0-X-rise": {
        "new": "A1", "ideal_ps": 100.0, "driven_ps": 130.0, "extra_ps": 30.0, "r_drive_ohm": 5000.0,
        "c_node_ff": 8.0, "estimate_ps": 27.7}}}}
    (line,) = datasheet.select_driver_table(data)[2:]
    assert line == ("| typ_1p20V_25C | S0 to X, X rise | A1 | 100.0 | 130.0 | 30.0 | 5.00 | 8.00 | 27.7 | 1.08 |")


def test_cell_with_another_output_name_is_compared_at_its_own_output():
    buffer = fake("buffer", {"A": 1.0}, {"A": (0.2, 0.3)}, output="X")
    inverter = fake("inverter", {"A": 1.0}, {"A": (0.1, 0.4)})
    assert inverter.timing("A", "X", "rise", "delay", datasheet.POINTS[1]) == 0.1
    assert "A to X rise +100.0 %" in goal_line(buffer, inverter)


def test_cell_with_two_other_outputs_fails():
    pair = fake("pair", {"A": 1.0}, {"A": (0.1, 0.1)})
    pair.data["functions"] = {"Q": "", "QN": ""}
    with pytest.raises(datasheet.CharError, match="no output X"):
        pair.timing("A", "X", "rise", "delay", datasheet.POINTS[1])
