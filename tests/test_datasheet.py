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
