#!/usr/bin/env python3
"""Records too long for CI, run on the model: energy per decision, full linearity, decisions at random phases."""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transfer_fit
from model_bench import MODEL, BenchError, decisions

THRESHOLDS = (0.533, 0.753, 1.065)
PHASE_LEVELS = (0.435, 0.652, 0.870, 1.30, 0.663, 0.843)
PERIOD_US = 5000.0
# Active current at tt and 27 C, from the CI of commit 9b494ab (README, results): every device but
# the sequencer's cells draws 127.0 nA from vdd and 96.6 nA from V_REF (power_active), and the
# sequencer's cells 123.2 nA from vdd (sequencer_power).
SUPPLY_W = 1.20 * (127.0e-9 + 123.2e-9) + 0.600 * 96.6e-9
ENERGY_COLUMNS = ("amplitude_v", "code", "latency_cycles", "harvested_nj", "dumped_pct", "missed_pct",
                  "supply_pct", "total_pct")


def levels(first, last, step):
    count = round((last - first) / step)
    return [round(first + index * step, 6) for index in range(count + 1)]


def expected_code(amplitude):
    return sum(amplitude > threshold for threshold in THRESHOLDS)


def run(model, parameters, *arguments):
    command = [str(model), f"+params={parameters}", *arguments]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout[-2000:]}")
    return decisions(result.stdout)


def energy_row(amplitude, decision):
    """Shares of the energy that the rectifier would deliver over the two periods from the start."""
    harvested = decision["harvested_j"]
    if harvested <= 0:
        raise BenchError(f"no harvest at {amplitude} V")
    supply = SUPPLY_W * decision["active_us"] * 1e-6
    shares = [100 * value / harvested for value in (decision["dumped_j"], decision["missed_j"], supply)]
    return {"amplitude_v": amplitude, "code": int(decision["code"]), "latency_cycles": decision["latency_cycles"],
            "harvested_nj": harvested * 1e9, "dumped_pct": shares[0], "missed_pct": shares[1],
            "supply_pct": shares[2], "total_pct": sum(shares)}


def write_energy(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, ENERGY_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def read_energy(path):
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if tuple(reader.fieldnames or ()) != ENERGY_COLUMNS:
            raise BenchError(f"{path}: columns {reader.fieldnames}, expected {ENERGY_COLUMNS}")
        rows = [{key: float(value) for key, value in row.items()} for row in reader]
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def histogram(values, width):
    """Counts in bins of the given width, keyed by each bin's lower edge."""
    counts = {}
    for value in values:
        edge = round(width * math.floor(value / width + 1e-9), 6)
        counts[edge] = counts.get(edge, 0) + 1
    return dict(sorted(counts.items()))


def phase_summary(results):
    """Wrong codes and the latency spread over every decision, from {amplitude: [decision fields]}."""
    wrong, latencies = [], []
    for amplitude, found in results.items():
        for decision in found:
            if decision["code"] != expected_code(amplitude):
                wrong.append((amplitude, decision["start_us"], int(decision["code"])))
            latencies.append(decision["latency_cycles"])
    if not latencies:
        raise BenchError("no decisions")
    return wrong, min(latencies), max(latencies), sum(latencies) / len(latencies), histogram(latencies, 0.1)


def energy(arguments):
    rows = []
    for amplitude in levels(0.26, 1.30, 0.04):
        found = run(arguments.model, arguments.params, f"+amplitude={amplitude:g}")
        rows.append(energy_row(amplitude, found[0]))
    write_energy(arguments.out, rows)
    print(f"{'2*V_OC':>7} {'code':>4} {'latency':>8} {'harvest nJ':>10} {'dumped %':>8} {'missed %':>8} "
          f"{'supply %':>8} {'total %':>8}")
    for row in rows:
        print(f"{row['amplitude_v']:7.2f} {row['code']:4d} {row['latency_cycles']:8.3f} {row['harvested_nj']:10.2f} "
              f"{row['dumped_pct']:8.2f} {row['missed_pct']:8.2f} {row['supply_pct']:8.2f} {row['total_pct']:8.2f}")
    print(f"wrote {arguments.out}")


def linearity(arguments):
    points = []
    for amplitude in levels(0.26, 1.30, 0.01):
        found = run(arguments.model, arguments.params, f"+amplitude={amplitude:g}")
        points.append((amplitude, found[0]["held_vs"]))
    slope_error, deviation, offset = transfer_fit.fit(points)
    print(f"points = {len(points)}")
    print(f"slope_error_pct = {slope_error:.4f}")
    print(f"deviation_pct_fs = {deviation:.5f}")
    print(f"offset_mv = {1000 * offset:.4f}")


def phases(arguments):
    results = {}
    for amplitude in PHASE_LEVELS:
        results[amplitude] = run(arguments.model, arguments.params, f"+amplitude={amplitude:g}",
                                 f"+decisions={arguments.decisions}", f"+seed={arguments.seed}",
                                 f"+spread={PERIOD_US:g}")
        if len(results[amplitude]) != arguments.decisions:
            raise BenchError(f"{len(results[amplitude])} decisions at {amplitude} V, expected {arguments.decisions}")
    wrong, shortest, longest, mean, counts = phase_summary(results)
    print(f"decisions = {sum(len(found) for found in results.values())}")
    print(f"wrong_codes = {len(wrong)}")
    for amplitude, start_us, code in wrong:
        print(f"wrong: {amplitude} V, start at {start_us} us, code {code}")
    print(f"latency_min_cycles = {shortest:.4f}")
    print(f"latency_max_cycles = {longest:.4f}")
    print(f"latency_mean_cycles = {mean:.4f}")
    for edge, count in counts.items():
        print(f"latency {edge:.1f} to {edge + 0.1:.1f} periods: {count}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("energy", "linearity", "phases"))
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--model", default=MODEL, type=Path)
    parser.add_argument("--out", default=Path("build/energy/energy.csv"), type=Path)
    parser.add_argument("--decisions", default=500, type=int)
    parser.add_argument("--seed", default=1, type=int)
    arguments = parser.parse_args(argv)
    for path in (arguments.params, arguments.model):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    {"energy": energy, "linearity": linearity, "phases": phases}[arguments.record](arguments)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, BenchError) as error:
        sys.exit(f"model_records: {error}")
