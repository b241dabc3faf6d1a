"""Markdown table of a signoff run's rows: limit, worst value, where, and the netlist it came from."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


def limits(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def worst(row, values):
    def margin(value):
        return min([sign * (value - bar) for sign, bar in ((1, row.get("min")), (-1, row.get("max"))) if bar is not None], default=0)

    return min(values, key=lambda pair: margin(pair[0])), all(margin(value) >= 0 for value, _ in values)


def table(values_csv, specs, pending):
    found = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            found.setdefault(record["row"], []).append((float(record["value"]), record["where"], record["netlist"]))
    lines = ["| row | limit | worst | unit | where | status | netlist |", "|---|---|---|---|---|---|---|"]
    for name, row in specs.items():
        bounds = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            bounds = f"at least {row['min']:g}"
        elif "max" in row and "min" not in row:
            bounds = f"at most {row['max']:g}"
        if name not in found:
            status = "pending" if name in pending else "not measured"
            lines.append(f"| {name} | {bounds} | | {row.get('unit', '')} | | {status} | |")
            continue
        (value, where), within = worst(row, [(value, where) for value, where, _ in found[name]])
        netlist = found[name][0][2]
        status = "met" if within else ("unmet, pending" if name in pending else "unmet")
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {bounds} | {value:.4g} | {row.get('unit', '')} | {where} | {status} | {netlist} |")
    return "\n".join(lines)


def pending_rows(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() and not line.lstrip().startswith("#") else ""
        if key.count(":") == 2:
            names.add(key.split(":")[2])
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=Path, nargs="+", default=[Path("signoff/bukvos.limits.toml"), Path("signoff/bukvos.toml")])
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    arguments = parser.parse_args()
    print(table(arguments.values, limits(arguments.config), pending_rows(arguments.pending)))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results_table: {error}")
