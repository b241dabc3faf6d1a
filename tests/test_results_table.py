import csv

import pytest

from scripts import results_table

SPECS = {"slope": {"name": "slope", "min": -1.5, "max": 1.5, "unit": "%"},
         "droop": {"name": "droop", "max": 20, "unit": "mV"},
         "model_match": {"name": "model_match", "max": 1.0, "unit": "%"}}


def write(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("row", "where", "value", "unit", "netlist"))
        writer.writerows((name, where, value, "u", "schematic") for name, where, value in rows)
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


CORNER_SPECS = {"slope": {"name": "slope", "figure": "transfer.slope_error_pct", "min": -1.5, "max": 1.5, "unit": "%"},
                "droop": {"name": "droop", "figure": "droop.droop_mv", "max": 20, "unit": "mV"},
                "model_match": {"name": "model_match", "figure": "model.error_pct", "max": 1.0, "unit": "%"}}


@pytest.mark.parametrize("order", [(0.4, -1.2), (-1.2, 0.4)])
def test_corner_worst_and_margin_in_either_order(tmp_path, order):
    values = write(tmp_path / "values.csv", [("slope", "tt amplitude=0.87", order[0]), ("slope", "tt", order[1]),
                                             ("slope", "fast", 0.1), ("droop", "fast", 1.5)])
    text = results_table.corner_table(values, CORNER_SPECS, set())
    assert "| slope | ±1.5 % | -1.2 |  | 0.1 | 0.3 % | transfer, sampler extracted |" in text
    assert "| droop | at most 20 mV |  |  | 1.5 | 18.5 mV | droop, sampler extracted |" in text
    assert "| model_match | at most 1 % | | | | not measured |" in text


def test_corner_miss_and_pending(tmp_path):
    values = write(tmp_path / "values.csv", [("droop", "slow, 3sigma of 30 samples", 25.0), ("model_match", "tt", 2.0)])
    text = results_table.corner_table(values, CORNER_SPECS, {"model_match"})
    assert "| droop | at most 20 mV |  | 25 |  | missed by 5 mV |" in text
    assert "| model_match | at most 1 % | 2 |  |  | missed by 1 %, pending |" in text


def test_corner_unknown_corner_and_bench_fail(tmp_path):
    values = write(tmp_path / "values.csv", [("droop", "hot", 1.0)])
    with pytest.raises(ValueError, match="no corner"):
        results_table.corner_table(values, CORNER_SPECS, set())
    values = write(tmp_path / "values.csv", [("droop", "fast", 1.0)])
    with pytest.raises(ValueError, match="no source"):
        results_table.corner_table(values, {"odd": {"figure": "nobench.x", "max": 1}}, set())


def test_block_between_markers():
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n"
    assert results_table.replace_block(text, "new") == f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\nafter\n"
    with pytest.raises(ValueError):
        results_table.replace_block("no markers", "new")
    with pytest.raises(ValueError):
        results_table.replace_block(f"{results_table.END}\n{results_table.BEGIN}\n", "new")
