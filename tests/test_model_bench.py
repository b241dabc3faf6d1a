import re
from pathlib import Path

import pytest

from scripts import model_bench
from scripts.model_bench import BenchError

CASES = Path(__file__).parent / "cases"
MODEL_FOLDER = Path(__file__).parent.parent / "model"


def log(name):
    return (CASES / f"model_{name}.log").read_text()


# printed figures

def test_figure_read_from_print():
    assert model_bench.figure("a_v = 1.2500000000e-01\n", "a_v") == pytest.approx(0.125)


@pytest.mark.parametrize("text", ["", "b_v = 1.0\n", "a_v = 1.0\na_v = 2.0\n"])
def test_figure_missing_or_repeated_fails(text):
    with pytest.raises(BenchError, match="values of a_v"):
        model_bench.figure(text, "a_v")


@pytest.mark.parametrize("text", ["a_v = nan\n", "a_v = 1.0.0\n", "a_v = -9.990000000e+02\n", "a_v = inf\n"])
def test_figure_garbled_or_failed_measure_fails(text):
    with pytest.raises(BenchError):
        model_bench.figure(text, "a_v")


def test_series_rows_in_order():
    text = "x = 1\ny = 10\nx = 2\ny = 20\n"
    assert model_bench.series(text, ("x", "y"), 2) == [(1.0, 10.0), (2.0, 20.0)]


def test_sampler_log_of_the_tt_run():
    rows = model_bench.series(log("sampler_tt"), model_bench.SAMPLER_VALUES, 3)
    parameters, release = model_bench.sampler_parameters(rows)
    # (0.4239476 - 0.09980612) / 1.3, and the same at 0.26 and 0.78 V
    assert parameters["sampler_gain"] == pytest.approx(0.249333, abs=2e-6)
    assert release == pytest.approx(0.09980612)
    # 0.4237429 - 0.4239476, less 21 us of the 0.0095 V/s droop at that level
    assert parameters["sampler_step_vs_2"] == pytest.approx(-0.2045e-3, abs=1e-7)
    assert parameters["sampler_droop_vh"] == pytest.approx(0.07)


@pytest.mark.parametrize("name, message", [("sampler_garbled", "not a number"), ("sampler_short", "expected 3")])
def test_sampler_log_garbled_or_short_fails(name, message):
    with pytest.raises(BenchError, match=message):
        model_bench.series(log(name), model_bench.SAMPLER_VALUES, 3)


def test_series_short_fails():
    with pytest.raises(BenchError, match="1 values of y, expected 2"):
        model_bench.series("x = 1\ny = 10\nx = 2\n", ("x", "y"), 2)


def test_check_log_rejects_transient_operating_point():
    with pytest.raises(BenchError, match="Transient op started"):
        model_bench.check_log("Note: Starting source stepping\nNote: Transient op started\n", "deck.sp")
    model_bench.check_log("Note: Dynamic gmin stepping completed\n", "deck.sp")


# sampler deck

def sampler_rows(gain=0.25, offset=-0.1e-3, step_vh=(-0.4e-3, -0.6e-3, -0.8e-3), droop_vh=2.0, droop_vs=0.5):
    """Rows as the sampler deck prints them, from a sampler with the given terms."""
    rows = []
    zero = 0.1
    for level, step in zip(model_bench.STEP_LEVELS, step_vh):
        release = zero + offset
        before = release + gain * level
        settle = (model_bench.AFTER_US - model_bench.BEFORE_US) * 1e-6
        hold = (model_bench.LATE_US - model_bench.AFTER_US) * 1e-6
        vh_after = level + step - droop_vh * settle
        vs_after = before + gain * step - droop_vs * settle
        rows.append((level, release, 0.0, before, level, vs_after, vh_after,
                     vs_after - droop_vs * hold, vh_after - droop_vh * hold))
    return rows


def test_sampler_known_answer():
    parameters, release = model_bench.sampler_parameters(sampler_rows())
    assert parameters["sampler_gain"] == pytest.approx(0.25)
    assert release == pytest.approx(0.0999)
    assert parameters["sampler_step_vh_2"] == pytest.approx(-0.8e-3)
    assert parameters["sampler_step_vs_0"] == pytest.approx(-0.1e-3)
    assert parameters["sampler_droop_vh"] == pytest.approx(2.0)
    assert parameters["sampler_droop_vs"] == pytest.approx(0.5)
    assert parameters["sampler_level_1"] == pytest.approx(0.78)


def test_sampler_gain_of_a_third_is_seen():
    parameters, _ = model_bench.sampler_parameters(sampler_rows(gain=1 / 3))
    assert parameters["sampler_gain"] == pytest.approx(1 / 3)


def test_sampler_droop_sign():
    parameters, _ = model_bench.sampler_parameters(sampler_rows(droop_vh=-1.0, droop_vs=-0.25))
    assert parameters["sampler_droop_vh"] == pytest.approx(-1.0)
    assert parameters["sampler_droop_vs"] == pytest.approx(-0.25)


@pytest.mark.parametrize("rows", [sampler_rows()[:2], sampler_rows()[::-1]])
def test_sampler_wrong_levels_fail(rows):
    with pytest.raises(BenchError, match="levels"):
        model_bench.sampler_parameters(rows)


def test_sampler_that_did_not_track_fails():
    rows = [row[:4] + (0.0,) + row[5:] for row in sampler_rows()]
    with pytest.raises(BenchError, match="in tracking"):
        model_bench.sampler_parameters(rows)


# buffer deck

def test_line_fit_known_answer():
    gain, offset = model_bench.fit_line([(x, 0.9998 * x + 0.2e-3) for x in model_bench.BUFFER_INPUTS])
    assert gain == pytest.approx(0.9998)
    assert offset == pytest.approx(0.2e-3)


@pytest.mark.parametrize("pairs", [[(0.2, 0.2)], [(0.2, 0.2), (0.2, 0.3)]])
def test_line_fit_needs_two_inputs(pairs):
    with pytest.raises(BenchError, match="line needs"):
        model_bench.fit_line(pairs)


def test_buffer_start_counts_from_enable():
    rows = [(x, x) for x in model_bench.BUFFER_INPUTS]
    assert model_bench.buffer_parameters(rows, 62.0)["buffer_start_us"] == pytest.approx(42.0)
    with pytest.raises(BenchError, match="before its enable"):
        model_bench.buffer_parameters(rows, 10.0)


# the model's output

DECISION = ("decision 0: start_us=330.518 code=2 over=0 latency_cycles=1.55333 held_vs=0.3165563 "
            "held_vs_out=0.3165841 harvested_j=1.531966e-07 missed_j=7.762370e-08 dumped_j=4.407851e-08 "
            "active_us=8667.000")


def test_decision_known_answer():
    fields = model_bench.parse_decision(DECISION)
    assert fields["code"] == 2
    assert fields["held_vs_out"] == pytest.approx(0.3165841)
    assert fields["dumped_j"] == pytest.approx(4.407851e-8)


@pytest.mark.parametrize("line", [
    DECISION.replace("held_vs_out=0.3165841 ", ""),
    DECISION.replace("code=2", "code=two"),
    DECISION.replace("code=2", "code"),
    DECISION.replace("decision 0:", "decision:"),
    DECISION + " code=3",
])
def test_garbled_decision_fails(line):
    with pytest.raises(BenchError):
        model_bench.parse_decision(line)


def test_unfinished_decision_fails():
    line = DECISION.replace("code=2", "code=-1").replace("held_vs=0.3165563", "held_vs=-1.0000000")
    with pytest.raises(BenchError, match="did not finish"):
        model_bench.parse_decision(line)


def test_no_decision_fails():
    with pytest.raises(BenchError, match="no decision"):
        model_bench.decisions("- Verilator: $finish at 10ms\n")


# comparison

@pytest.mark.parametrize("model, expected", [
    ({0.4: 0.202, 0.8: 0.3}, 1.0),
    ({0.4: 0.2, 0.8: 0.303}, 1.0),
    ({0.4: 0.198, 0.8: 0.3015}, 1.0),
    ({0.4: 0.2005, 0.8: 0.297}, 1.0),
])
def test_largest_error_is_the_worst_in_either_place_and_sign(model, expected):
    assert model_bench.largest_error_pct(model, {0.4: 0.2, 0.8: 0.3}) == pytest.approx(expected)


def test_largest_error_against_the_transistors():
    # 1% of the transistor value, not of the model's
    assert model_bench.largest_error_pct({0.4: 0.4}, {0.4: 0.2}) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors", [({0.4: 0.2}, {0.4: 0.2, 0.6: 0.25}), ({}, {}), ({0.4: 0.2}, {0.4: 0.0})])
def test_comparison_without_matching_values_fails(model, transistors):
    with pytest.raises(BenchError):
        model_bench.largest_error_pct(model, transistors)


# parameter file

def parameters():
    return {name: 0.1 * index for index, name in enumerate(model_bench.PARAMETERS)}


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, parameters())
    lines = path.read_text().splitlines()
    assert len(lines) == len(model_bench.PARAMETERS)
    assert lines[1] == "port_switch_r_n 1.000000000e-01"


def test_parameter_file_missing_name_fails(tmp_path):
    incomplete = parameters()
    del incomplete["sampler_gain"]
    with pytest.raises(BenchError, match="sampler_gain"):
        model_bench.write_parameters(tmp_path / "params.txt", incomplete)


def test_parameter_file_non_finite_fails(tmp_path):
    broken = parameters()
    broken["buffer_gain"] = float("nan")
    with pytest.raises(BenchError, match="buffer_gain"):
        model_bench.write_parameters(tmp_path / "params.txt", broken)


def test_parameters_are_those_the_model_reads():
    sources = "".join(path.read_text() for path in MODEL_FOLDER.glob("*.sv"))
    read = set(re.findall(r'get\("(\w+)"', sources))
    comparators = re.findall(r'comparator #\(\.NAME\("(\w+)"\)\)', sources)
    read |= {f"{name}_offset" for name in comparators}
    assert read == set(model_bench.PARAMETERS)


# decks

@pytest.mark.parametrize("name", sorted(model_bench.DECKS))
def test_every_deck_starts_its_control_with_one_thread(name):
    text = model_bench.DECKS[name]("header.spice", "cells.spice")
    control = text.split(".control\n", 1)[1]
    assert control.startswith("set num_threads=1\n")
    assert ".include header.spice\n.include cells.spice\n" in text
