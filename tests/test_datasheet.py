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

def fake(name, capacitances, delays, output="Y", energy=0.01, leakage=100.0, p1=None):
    """A bench result with one arc per pin to the output: each edge's delay over the whole grid (or, with p1,
    a different delay at P1 only), one internal energy in pJ everywhere, the pin capacitances in pF and one
    leakage state in pW."""
    def table(value, first=None):
        rows = [[value] * 5 for _ in range(5)]
        if first is not None:
            rows[0][0] = first
        return rows
    arcs = {f"{pin}-{output}": {edge: {"delay": table(value, (p1 or {}).get((pin, edge))), "energy": table(energy)}
                                for edge, value in zip(("rise", "fall"), pair)}
            for pin, pair in delays.items()}
    return datasheet.Figures({"cell": name, "inputs": list(capacitances), "arcs": arcs, "functions": {output: ""},
                              "pins": {pin: {"capacitance": value} for pin, value in capacitances.items()},
                              "leakage": [{"value_pw": leakage}]}, datasheet.BENCH)


def goal_line(mine, kit):
    return datasheet.goal_rows([("typ_1p20V_25C", mine, kit)])[2]


KIT = fake("kit", {"A": 1.0}, {"A": (0.1, 0.1)})


def test_goal_inside_every_limit_names_nothing():
    inside = fake("ours", {"A": 1.049}, {"A": (0.1049, 0.0951)})
    assert goal_line(inside, KIT) == "| ours | kit | typ_1p20V_25C | none | none | none | none |"


def test_goal_just_past_five_percent_is_named():
    past = fake("ours", {"A": 1.051}, {"A": (0.1051, 0.1)})
    line = goal_line(past, KIT)
    assert "| A +5.1 % |" in line
    assert "A to Y rise at P1 +5.1 %, A to Y rise at P2 +5.1 %, A to Y rise at P3 +5.1 %" in line
    assert "fall" not in line


def test_lighter_pins_and_faster_arcs_are_no_miss():
    lighter = fake("ours", {"A": 0.5}, {"A": (0.05, 0.07)})
    assert goal_line(lighter, KIT) == "| ours | kit | typ_1p20V_25C | none | none | none | none |"


def test_delay_is_judged_at_every_point_of_the_datasheet():
    slow_at_p1 = fake("ours", {"A": 1.0}, {"A": (0.1, 0.1)}, p1={("A", "fall"): 0.106})
    line = goal_line(slow_at_p1, KIT)
    assert "A to Y fall at P1 +6.0 %" in line and "P2" not in line and "P3" not in line


def test_energy_and_leakage_just_above_the_kit_are_named():
    equal = fake("ours", {"A": 1.0}, {"A": (0.1, 0.1)}, energy=0.010004, leakage=100.04)
    assert goal_line(equal, KIT).endswith("| none | none |")
    above = fake("ours", {"A": 1.0}, {"A": (0.1, 0.1)}, energy=0.0101, leakage=100.1)
    assert goal_line(above, KIT).endswith("| A 10.10 fJ against 10.00 fJ | 100.1 pW against 100.0 pW |")


@pytest.mark.parametrize("order", [1, -1])
def test_every_pin_past_the_goal_is_named_in_either_order(order):
    pins = list({"A": 1.08, "B": 1.06}.items())[::order]
    kit = fake("kit", {"A": 1.0, "B": 1.0}, {"A": (0.1, 0.1), "B": (0.1, 0.1)})
    line = goal_line(fake("ours", dict(pins), {"A": (0.1, 0.1), "B": (0.1, 0.1)}), kit)
    assert "A +8.0 %" in line and "B +6.0 %" in line


def test_garbled_characterisation_fails(tmp_path, capsys):
    page = tmp_path / "datasheet.md"
    page.write_text(f"# Datasheet\n\n{datasheet.BEGIN}\n{datasheet.END}\n")
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True)
        for name in ("zd_inv_2", "sg13g2_inv_2", "sg13g2_inv_1"):
            (folder / f"{name}.json").write_text('{"cell": "' + name + '"}')
    assert datasheet.main(["--datasheet", str(page), "--runs", str(tmp_path / "runs")]) == 1
    assert "char.datasheet" in capsys.readouterr().err


def test_select_driver_part_without_a_bench_fails(tmp_path):
    with pytest.raises(datasheet.CharError, match="no select-driver bench"):
        datasheet.select_driver_part(tmp_path, "zd_tgmux4_1", {"driver": "sg13g2_inv_1"})


def test_select_driver_part_names_its_select_edge_and_side_state(tmp_path):
    folder = tmp_path / "select_driver"
    folder.mkdir()
    (folder / "zd_tgmux4_1.json").write_text(json.dumps({
        "run": {"command": "python -m char.select_driver", "started": "2026-12-21 12:39 UTC", "commit": "abc1234"},
        "typ_1p20V_25C": {"slew_ns": 0.3294, "load_pf": 0.0648, "arcs": {}}}))
    sentence = datasheet.select_driver_part(tmp_path, "zd_tgmux4_1", {"driver": "sg13g2_inv_1"})[1]
    assert sentence == ("Select arcs with every data pin held by sg13g2_inv_1 instead of an ideal source, for a rising "
                        "select with the other select and the two unselected data pins low, at slew 329.4 ps and load "
                        "64.8 fF, from `python -m char.select_driver`, started 2026-12-21 12:39 UTC on commit abc1234. "
                        "Other side states and a falling select add more delay than this table gives.")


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
    assert "A to X rise at P2 +100.0 %" in goal_line(buffer, inverter)


def test_cell_with_two_other_outputs_fails():
    pair = fake("pair", {"A": 1.0}, {"A": (0.1, 0.1)})
    pair.data["functions"] = {"Q": "", "QN": ""}
    with pytest.raises(datasheet.CharError, match="no output X"):
        pair.timing("A", "X", "rise", "delay", datasheet.POINTS[1])
