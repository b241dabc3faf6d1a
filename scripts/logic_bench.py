#!/usr/bin/env python3
"""Logic bench: the Verilator bench around the model and the Icarus reset test, as one failure count."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SEQUENCER = "rtl/sequencer.sv"
LOGIC_TOP = "logic_tb"
RESET_BENCH = "tests/rtl/reset_test.sv"
RESET_TOP = "reset_test"

CASE_LINE = re.compile(r"^(PASS|FAIL) \S.*$")
# the simulators' own lines at $finish
FINISH_LINES = (
    re.compile(r"^- \S+:\d+: Verilog \$finish$"),
    re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$"),
)


class BenchError(Exception):
    pass


def count_line(name):
    return re.compile(rf"^{re.escape(name)}: (\d+) passed, (\d+) failed$")


def parse_log(text, name):
    """Case lines, failed cases and the reasons the bench itself counts as one more failure."""
    cases = []
    failed = 0
    problems = []
    counted = None
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        match = count_line(name).match(line)
        if counted is None and match:
            counted = tuple(int(value) for value in match.groups())
            continue
        if counted is None and CASE_LINE.match(line):
            cases.append(line)
            failed += line.startswith("FAIL ")
            continue
        if counted is not None and not finished and any(pattern.match(line) for pattern in FINISH_LINES):
            finished = True
            continue
        problems.append(f"unexpected line: {line.strip()[:120]}")

    passed = len(cases) - failed
    if counted is None:
        problems.append("no count line, so the bench did not finish")
    elif counted != (passed, failed):
        problems.append(f"count line says {counted[0]} passed and {counted[1]} failed, "
                        f"the log holds {passed} and {failed}")
    if not cases:
        problems.append("no case ran")
    return cases, failed, problems


def bench_failures(log_path, name):
    """Failed cases of one bench's log, plus one if the bench did not finish cleanly."""
    path = Path(log_path)
    if not path.is_file():
        raise BenchError(f"no log {path}")
    cases, failed, problems = parse_log(path.read_text(errors="replace"), name)
    return cases, failed + (1 if problems else 0), problems


def run(command, cwd, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log_path}")


def build_logic(root, work):
    """The Verilator bench, built afresh in the run's own folder."""
    run(["make", "--no-print-directory", "-C", str(root), "logic-bench", f"LOGIC_BENCH_DIR={work}"],
        work, work / "logic_build.log")
    binary = work / LOGIC_TOP
    if not binary.is_file():
        raise BenchError(f"make logic-bench left no {binary}")
    return binary


def build_reset(root, work):
    image = work / f"{RESET_TOP}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(root / SEQUENCER), str(root / RESET_BENCH)],
        work, work / "reset_build.log")
    return image


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    benches = [(LOGIC_TOP, work / "logic_tb.log"), (RESET_TOP, work / "reset_test.log")]

    try:
        for _, log in benches:
            log.unlink(missing_ok=True)
        logic_binary = build_logic(root, work)
        reset_image = build_reset(root, work)
        run([str(logic_binary), "+verilator+quiet"], work, benches[0][1])
        run(["vvp", "-n", str(reset_image)], work, benches[1][1])

        failures = 0
        for name, log in benches:
            cases, failed, problems = bench_failures(log, name)
            for line in cases:
                print(line)
            for problem in problems:
                print(f"{name}: {problem}")
            print(f"{name}: {len(cases)} cases, {failed} counted as failed")
            failures += failed
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
