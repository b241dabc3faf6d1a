import pytest

from scripts import results_table

SPECS = {"slope": {"name": "slope", "min": -1.5, "max": 1.5, "unit": "%"},
         "droop": {"name": "droop", "max": 20, "unit": "mV"},
         "model_match": {"name": "model_match", "max": 1.0, "unit": "%"}}


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{name},{where},{value},u,schematic\n" for name, where, value in rows))
    return path


@pytest.mark.parametrize("order", [(0.4, -1.2), (-1.2, 0.4)])
def test_worst_is_nearest_the_limit_in_either_order(tmp_path, order):
    values = write(tmp_path / "values.csv", [("slope", "tt", order[0]), ("slope", "fast", order[1])])
    text = results_table.table(values, SPECS, set())
    assert "| slope | -1.5 to 1.5 | -1.2 | % | " in text
    assert "| met |" in text


def test_miss_and_pending(tmp_path):
    values = write(tmp_path / "values.csv", [("droop", "fast", 25.0)])
    assert "| droop | at most 20 | 25 | mV | fast | unmet |" in results_table.table(values, SPECS, set())
    assert "unmet, pending" in results_table.table(values, SPECS, {"droop"})
    assert "| model_match | at most 1 | | % | | pending | |" in results_table.table(values, SPECS, {"model_match"})


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nslope,tt,abc\n")
    with pytest.raises((KeyError, ValueError)):
        results_table.table(path, SPECS, set())
