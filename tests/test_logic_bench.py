import shutil
import subprocess
from pathlib import Path

import pytest

from scripts import logic_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_known_answer():
    cases, failed, problems = logic_bench.bench_failures(CASES / "logic_tb_known.log", "logic_tb")
    assert (len(cases), failed, problems) == (5, 2, [])
    assert cases[3] == "FAIL watchdog: rect_off high for 4000 clocks"


def test_icarus_log():
    cases, failed, problems = logic_bench.bench_failures(CASES / "reset_test_known.log", "reset_test")
    assert (len(cases), failed, problems) == (3, 1, [])


def test_bench_that_stops_early():
    _, failed, problems = logic_bench.bench_failures(CASES / "logic_tb_stopped.log", "logic_tb")
    assert failed == 2
    assert any("no count line" in problem for problem in problems)


def test_garbled_line():
    _, failed, problems = logic_bench.bench_failures(CASES / "logic_tb_garbled.log", "logic_tb")
    assert failed == 1
    assert problems == ["unexpected line: %Warning: model/buffer.sv:12: real to integer conversion"]


def test_count_line_against_the_cases():
    _, failed, problems = logic_bench.bench_failures(CASES / "logic_tb_miscounted.log", "logic_tb")
    assert failed == 2
    assert "count line says 2 passed and 0 failed" in problems[0]


def test_another_bench_count_line():
    # the reset test's count line does not finish the Verilator bench
    _, failed, problems = logic_bench.bench_failures(CASES / "reset_test_known.log", "logic_tb")
    assert failed == 2
    assert any("no count line" in problem for problem in problems)


def test_lines_after_the_finish():
    text = (CASES / "logic_tb_known.log").read_text() + "PASS late case\n"
    _, failed, problems = logic_bench.parse_log(text, "logic_tb")
    assert failed == 2 and problems == ["unexpected line: PASS late case"]


def test_empty_log():
    cases, failed, problems = logic_bench.parse_log("", "logic_tb")
    assert cases == [] and failed == 0 and len(problems) == 2


def test_case_line_without_a_name():
    _, failed, problems = logic_bench.parse_log("PASS\nFAIL  \nlogic_tb: 0 passed, 0 failed\n", "logic_tb")
    assert failed == 0 and len(problems) == 3


def test_missing_log(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.bench_failures(tmp_path / "logic_tb.log", "logic_tb")


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "sequencer.sv", tmp_path / "rtl")
    monkeypatch.chdir(tmp_path)
    assert logic_bench.main(["--work", str(tmp_path / "work")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_reset_test_runs_clean(tmp_path):
    image = logic_bench.build_reset(ROOT, tmp_path)
    subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True,
                   stdout=open(tmp_path / "reset_test.log", "w"), stderr=subprocess.STDOUT)
    cases, failed, problems = logic_bench.bench_failures(tmp_path / "reset_test.log", "reset_test")
    assert len(cases) == 10 and failed == 0 and problems == []
