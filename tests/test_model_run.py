import math
import subprocess
from pathlib import Path

import pytest

from scripts import model_bench

ROOT = Path(__file__).parent.parent
MODEL = ROOT / model_bench.MODEL
CP = 22e-9


def run(*arguments):
    if not MODEL.is_file():
        pytest.fail(f"no {model_bench.MODEL}: make model")
    return subprocess.run([str(MODEL), *arguments], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def decision(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stdout
    found = model_bench.decisions(result.stdout)
    assert len(found) == 1
    return found[0]


def parameter_file(tmp_path, **changes):
    values = {name: 0.0 for name in model_bench.PARAMETERS}
    values.update(port_switch_r_p=25.0, port_switch_r_n=600.0, sampler_gain=0.25, sampler_level_0=0.26,
                  sampler_level_1=0.78, sampler_level_2=1.30, buffer_gain=1.0, buffer_start_us=10.0,
                  ladder_zero=0.1, ladder_low=0.6 * 21 / 54, ladder_mid=0.6 * 26 / 54, ladder_high=0.6 * 33 / 54,
                  ladder_over=0.6 * 41 / 54)
    values.update(changes)
    path = tmp_path / "params.txt"
    model_bench.write_parameters(path, values)
    return path


def test_design_values_give_the_ideal_decision():
    found = decision("+amplitude=0.87")
    level = 2.3 * 0.87
    assert found["code"] == 2
    assert found["held_vs"] == pytest.approx(0.1 + 0.87 / 4, abs=1e-6)
    assert found["latency_cycles"] == pytest.approx(1.5533, abs=1e-3)
    # the rectifier's delivery over two periods, and Cp flipped to the rectified level at RESET
    assert found["harvested_j"] == pytest.approx(4 * level * CP * 0.87, rel=1e-3)
    assert found["dumped_j"] == pytest.approx(0.5 * CP * level ** 2, rel=5e-3)


def test_file_parameters_reach_the_held_value(tmp_path):
    path = parameter_file(tmp_path, sampler_gain=0.125, sampler_offset=-1e-3, sampler_step_vs_0=-2e-3,
                          sampler_step_vs_1=-2e-3, sampler_step_vs_2=-2e-3, buffer_offset=5e-3)
    found = decision(f"+params={path}", "+amplitude=0.87")
    held = 0.1 - 1e-3 + 0.125 * 0.87 - 2e-3
    assert found["held_vs"] == pytest.approx(held, abs=1e-6)
    assert found["held_vs_out"] == pytest.approx(held + 5e-3, abs=1e-6)
    assert found["code"] == 0


def test_step_follows_the_held_level(tmp_path):
    path = parameter_file(tmp_path, sampler_step_vs_0=0.0, sampler_step_vs_1=-1e-3, sampler_step_vs_2=-3e-3)
    low = decision(f"+params={path}", "+amplitude=0.52")
    high = decision(f"+params={path}", "+amplitude=1.04")
    assert low["held_vs"] - (0.1 + 0.52 / 4) == pytest.approx(-0.5e-3, abs=1e-6)
    assert high["held_vs"] - (0.1 + 1.04 / 4) == pytest.approx(-2e-3, abs=1e-6)


def test_comparator_offset_moves_the_code(tmp_path):
    # 0.5 mV of V_S above the low tap, against a trip offset of 1 mV
    amplitude = 4 * (0.6 * 21 / 54 - 0.1 + 0.5e-3)
    assert decision(f"+params={parameter_file(tmp_path)}", f"+amplitude={amplitude:.6f}")["code"] == 1
    path = parameter_file(tmp_path, comparator_low_offset=1e-3)
    assert decision(f"+params={path}", f"+amplitude={amplitude:.6f}")["code"] == 0


def test_overrange_sets_over():
    found = decision("+amplitude=3.0")
    assert (found["code"], found["over"]) == (3, 1)
    assert found["held_vs"] < 0.1 + 1.6 / 4


def test_parameter_file_without_a_name_stops_the_run(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("sampler_gain 0.25\n")
    result = run(f"+params={path}")
    assert result.returncode != 0
    assert "has no" in result.stdout


def test_garbled_parameter_file_stops_the_run(tmp_path):
    path = parameter_file(tmp_path)
    path.write_text(path.read_text().replace("sampler_gain 2.500000000e-01", "sampler_gain quarter"))
    result = run(f"+params={path}")
    assert result.returncode != 0


def test_harvester_stopping_ends_without_a_code():
    result = run("+amplitude=0.87", "+stop=4000")
    assert result.returncode == 0
    with pytest.raises(model_bench.BenchError, match="did not finish"):
        model_bench.decisions(result.stdout)


def test_random_phases_repeat_with_the_seed():
    first = run("+decisions=3", "+spread=5000", "+seed=7").stdout
    second = run("+decisions=3", "+spread=5000", "+seed=7").stdout
    starts = [found["start_us"] for found in model_bench.decisions(first)]
    assert starts == [found["start_us"] for found in model_bench.decisions(second)]
    assert len(set(math.floor(start) % 5000 for start in starts)) == 3
