"""Markdown tables of a signoff run's rows: the worst value of each row, or its worst at each corner with its margin."""

import argparse
import csv
import re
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


def read_values(values_csv):
    found = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            found.setdefault(record["row"], []).append((float(record["value"]), record["where"], record["netlist"]))
    return found


def table(values_csv, specs, pending):
    found = read_values(values_csv)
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


CORNERS = ("tt", "slow", "fast")

# where each bench's figure comes from
SOURCES = {
    "transfer": "transfer, sampler extracted",
    "droop": "droop, sampler extracted",
    "bootstrap": "bootstrap, margin copy of the extracted sampler",
    "thresholds": "thresholds, sampler extracted",
    "arbiter": "arbiter, whole IP, sampler extracted, sequencer RTL under d_cosim",
    "power": "power, whole IP with the routed sequencer on transistors",
    "power_active": "power_active, whole IP, sequencer RTL under d_cosim",
    "power_sequence": "power_sequence, whole IP, sequencer RTL under d_cosim",
    "sequencer_power": "sequencer_power, routed netlist, kit typical Liberty",
    "ota": "ota, schematic",
    "bias": "bias, schematic",
    "comparator": "comparator, schematic",
    "ladder": "ladder, schematic",
    "port_switch": "port_switch, schematic",
    "logic_power": "logic_power, schematic",
    "model": "model bench, model with parameters from block runs (sampler extracted)",
    "logic": "logic bench, model and the RTL in Verilator, Icarus reset test",
    "flow": "flow, routed sequencer, OpenSTA at slow and fast",
}


def corner_of(where):
    corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if corner not in CORNERS:
        raise ValueError(f"no corner in where {where!r}")
    return corner


def margin(row, value):
    """Distance to the nearer limit, positive inside."""
    return min(sign * (value - bar) for sign, bar in ((1, row.get("min")), (-1, row.get("max"))) if bar is not None)


def bounds_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{row['min']:g} {unit}".strip()
        if row["min"] == -row["max"]:
            return f"±{row['max']:g} {unit}".strip()
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def corner_table(values_csv, specs, pending):
    """One line a row: its worst value at each corner, the least margin over them, and the bench it comes from."""
    found = read_values(values_csv)
    lines = ["| row | limit | tt | slow | fast | margin | source |", "|---|---|---|---|---|---|---|"]
    for name, row in specs.items():
        bench = row["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise ValueError(f"row {name}: no source for bench {bench}")
        source = SOURCES[bench] + (", stretch" if row.get("stretch") else "")
        if name not in found:
            state = "pending" if name in pending else "not measured"
            lines.append(f"| {name} | {bounds_text(row)} | | | | {state} | {source} |")
            continue
        cells = []
        for corner in CORNERS:
            values = [value for value, where, _ in found[name] if corner_of(where) == corner]
            cells.append(f"{min(values, key=lambda value: margin(row, value)):.4g}" if values else "")
        least = min(margin(row, value) for value, _, _ in found[name])
        unit = row.get("unit", "")
        state = (f"{least:.4g} {unit}" if least >= 0 else f"missed by {-least:.4g} {unit}").strip()
        if least < 0 and name in pending:
            state += ", pending"
        lines.append(f"| {name} | {bounds_text(row)} | {' | '.join(cells)} | {state} | {source} |")
    return "\n".join(lines)


BEGIN = "<!-- generated by scripts/results_table.py --corners from a signoff run's values.csv; do not edit by hand -->"
END = "<!-- end of the generated table -->"


def replace_block(text, block):
    """Put block between the BEGIN and END markers of text."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the document needs one pair of table markers, in order")
    head, rest = text.split(BEGIN)
    return head + BEGIN + "\n" + block + "\n" + END + rest.split(END, 1)[1]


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
    parser.add_argument("--corners", action="store_true", help="each row's worst at each corner, with its margin and source")
    parser.add_argument("--into", type=Path, help="a document whose table markers take the table")
    arguments = parser.parse_args()
    specs, pending = limits(arguments.config), pending_rows(arguments.pending)
    text = corner_table(arguments.values, specs, pending) if arguments.corners else table(arguments.values, specs, pending)
    if arguments.into:
        arguments.into.write_text(replace_block(arguments.into.read_text(), text))
    else:
        print(text)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"results_table: {error}")
