import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc/plots/results.py"
specification = importlib.util.spec_from_file_location("results", SCRIPT)
results = importlib.util.module_from_spec(specification)
specification.loader.exec_module(results)


def test_worst_of_a_maximum_in_both_orders():
    row = {"max": 1.0}
    assert results.worst(row, [0.2, 0.7]) == 0.7
    assert results.worst(row, [0.7, 0.2]) == 0.7


def test_worst_of_a_minimum_in_both_orders():
    row = {"min": 55}
    assert results.worst(row, [78.2, 77.9]) == 77.9
    assert results.worst(row, [77.9, 78.2]) == 77.9


def test_worst_of_a_range_is_farthest_from_its_middle():
    row = {"min": 49, "max": 51}
    assert results.worst(row, [50.2, 48.5, 51.1]) == 48.5
    assert results.worst(row, [51.1, 50.2]) == 51.1


def test_values_are_read_by_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "phase_margin,tt temp=-40,78.5,deg,schematic\n"
                      "phase_margin,tt temp=85,78.2,deg,schematic\n"
                      "power,tt,0.309,mW,schematic\n")
    read = results.read_values(values)
    assert read["phase_margin"]["tt"] == [78.5, 78.2]
    line = results.table_rows([{"name": "phase_margin", "figure": "loop.phase_margin_deg",
                                "min": 55, "unit": "deg"}], read)[0]
    assert line[4:7] == ["78.2", "not measured", "not measured"]


def test_a_missed_row_is_marked(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,tt,668,e- rms,schematic\n")
    line = results.table_rows([{"name": "noise", "figure": "noise.noise_e", "max": 500,
                                "stretch": True, "corners": ["tt"]}], results.read_values(values))[0]
    assert line[0] == "noise (stretch)"
    assert line[4] == "**668** (missed)"


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="not found"):
        results.read_values(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nnoise,tt,many\n")
    with pytest.raises(results.ResultsError, match="no number"):
        results.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError, match="columns"):
        results.read_values(headless)
