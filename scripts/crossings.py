"""Table of the crossed-corner runs of `make crossings`, from the lines that `signoff sim` printed."""

import argparse
import dataclasses
import re
import sys
import tomllib
from pathlib import Path

BLOCKS = {
    "droop": "sampler",
    "bootstrap": "sampler",
    "port_switch": "port_switch",
    "ota": "ota",
    "bias": "bias",
    "comparator": "comparator",
    "ladder": "ladder",
    "logic_power": "logic_power",
}

MAIN_FIGURES = {
    "droop": ["droop_mv", "pzp_lowest"],
    "bootstrap": ["vgs_ratio", "gate_top"],
    "port_switch": ["discharge_clocks", "electrode_min_v"],
    "ota": ["phase_margin_deg", "unity_gain_hz", "dc_gain_db", "supply_na", "gate_current_pa", "settling_us"],
    "bias": ["startup_us", "bias_na", "off_na"],
    "comparator": ["offset_mv", "decision_us", "wrong_decisions", "low_tap_wrong_decisions", "glitches", "supply_na"],
    "ladder": ["tap_low_v", "tap_mid_v", "tap_high_v", "current_na", "settle_us"],
    "logic_power": ["down_na", "retained", "cleared", "reset_held", "ramp_us"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(r"row (?P<name>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: (?P<text>.*)")


@dataclasses.dataclass
class Run:
    bench: str
    case: str
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    failure: str = ""
    exit_status: int = None
    cpu_seconds: float = None


def parse_figures(text):
    """name=value pairs of a figure line, a name printed more than once as low..high; anything else is refused."""
    figures = {}

    # signoff shortens a line of more than 30 figures
    text = re.sub(r" and \d+ more$", "", text.strip())
    for item in text.split(", "):
        found = re.fullmatch(rf"(\w+)=(?:({NUMBER})(?:\.\.({NUMBER}))?|none)", item.strip())
        if not found:
            raise ValueError(f"not a figure: {item.strip()!r}")
        if found[2] is None:
            figures[found[1]] = None
        elif found[3] is None:
            figures[found[1]] = float(found[2])
        else:
            figures[found[1]] = (float(found[2]), float(found[3]))
    return figures


def read_run(text, bench, case):
    run = Run(bench, case)
    figure_line = None
    for line in text.splitlines():
        if line.startswith(f"{bench} {case}: "):
            figure_line = line[len(bench) + len(case) + 3:]
        elif found := ROW_LINE.fullmatch(line):
            run.verdicts[found["name"]] = found["status"] if found["status"] in ("met", "missed") else f"not judged ({found['text']})"
        elif found := re.fullmatch(r"run: exit (\d+)", line):
            run.exit_status = int(found[1])
        elif found := re.fullmatch(rf"run: cpu ({NUMBER}) s user, ({NUMBER}) s system", line):
            run.cpu_seconds = float(found[1]) + float(found[2])

    # the first failure that applies
    said = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("run: ")]
    last_said = f" ({said[-1]})" if said else ""
    if figure_line is None:
        run.failure = "no figure line" + last_said
        return run
    try:
        run.figures = parse_figures(figure_line)
    except ValueError:
        run.failure = figure_line.strip() or "empty figure line"
        return run
    if absent := [name for name in MAIN_FIGURES.get(bench, []) if run.figures.get(name) is None]:
        run.failure = f"no value for {', '.join(absent)}"
    elif run.exit_status is None:
        run.failure = "no exit status, so the run did not finish"
    elif run.exit_status > 1 or run.exit_status == 1 and all(verdict == "met" for verdict in run.verdicts.values()):
        run.failure = f"signoff sim exited with {run.exit_status}{last_said}"
    return run


def read_rows(config):
    """Each bench's rows and limits, following the configuration's includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        settings = tomllib.loads(pending.pop(0).read_text())
        included = settings.get("include", [])
        pending += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for row in settings.get("spec", []):
            bench = row["figure"].rpartition(".")[0]
            rows.setdefault(bench, {})[row["name"]] = limit_text(row)
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "no limit"


def verdict(run, name):
    if run.failure:
        return "failed"
    return run.verdicts.get(name, "not judged (no row line)")


def number(value):
    if isinstance(value, tuple):
        return "..".join(map(number, value))
    return "none" if value is None else f"{value:.4g}"


def table_line(run, rows):
    figures = ", ".join(f"{name} {number(run.figures[name])}" for name in MAIN_FIGURES.get(run.bench, []) if name in run.figures)
    limits = ", ".join(f"{name} {limit}" for name, limit in rows.items())
    if run.failure:
        result = f"failed: {run.failure}"
    elif rows:
        result = ", ".join(f"{name} {verdict(run, name)}" for name in rows)
    else:
        result = "no row"
    cpu = "" if run.cpu_seconds is None else f"{run.cpu_seconds:.0f}"
    cells = [BLOCKS.get(run.bench, run.bench), run.bench, run.case, figures, limits, result, cpu]
    return "| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |"


def bad(run, rows):
    return bool(run.failure) or any(verdict(run, name) != "met" for name in rows)


def describe_cases(config, cases):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text()).get("corner", [])}
    if unknown := [case for case in cases if case not in corners]:
        raise SystemExit(f"{config} has no corner {', '.join(unknown)}")
    lines = ["| case | MOS | vdd (V) | temp (C) | res, cap, hbt | vstore (V) |", "|---|---|---|---|---|---|"]
    for case in cases:
        corner = corners[case]
        passives = {corner.get(part, "typical") for part in ("res", "cap", "hbt")}
        passives = passives.pop() if len(passives) == 1 else ", ".join(corner.get(part, "typical") for part in ("res", "cap", "hbt"))
        vstore = corner.get("params", {}).get("vstore", "")
        lines.append(f"| {case} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | {passives} | {vstore} |")
    return lines


def document(runs, rows, cases_table, commit, date, notes=""):
    failed = sum(bool(run.failure) for run in runs)
    missed = sum(bad(run, rows.get(run.bench, {})) and not run.failure for run in runs)
    cpu_minutes = sum(run.cpu_seconds or 0 for run in runs) / 60
    lines = [
        "# Crossed corners",
        "",
        "Before the corners count as closed, each block's shortest bench runs once at corners that cross the",
        "specification's ranges, outside CI: slow and cold, fast and hot at the low supply, and the passives against the",
        "transistors. `make crossings` runs every bench at every case through `signoff sim` with",
        "crossings/bukvos_crossings.toml, which takes the blocks, benches and rows of signoff/bukvos.toml and adds the cases",
        "as its corners. Every row on a bench here is judged at each case by `signoff sim`, including rows that the locked",
        "configuration holds to one corner.",
        "",
        "This is a schematic run, with the sampler as its extracted layout in the droop bench and as its margin copy",
        f"(the extraction with 20 fF more from gate and top to pgate) in the bootstrap bench, made on commit {commit}",
        f"on {date}. The table is written by scripts/crossings.py from the lines that each run printed.",
        "",
        *cases_table,
        "",
        "## Results",
        "",
        f"Of {len(runs)} runs, {len(runs) - failed} gave their figures and {failed} failed. Of the runs with figures, {missed}",
        "missed a row or left one unjudged. Figures are as the bench prints them (the unit is in the name), and the CPU",
        f"time is that of the whole `signoff sim` call, {cpu_minutes:.0f} minutes for every run together.",
        "",
        "| block | bench | case | figures | limits | result | CPU s |",
        "|---|---|---|---|---|---|---|",
        *(table_line(run, rows.get(run.bench, {})) for run in runs),
    ]
    if notes.strip():
        lines += ["", notes.strip()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of BENCH/CASE.log")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--cases", nargs="+", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--notes", help="written findings, placed after the table")
    args = parser.parse_args()

    runs = []
    for bench in args.benches:
        for case in args.cases:
            log = Path(args.runs) / bench / f"{case}.log"
            if log.exists():
                runs.append(read_run(log.read_text(), bench, case))
            else:
                runs.append(Run(bench, case, failure=f"no log {log}, so the run did not finish"))

    rows = read_rows(args.config)
    notes = Path(args.notes).read_text() if args.notes else ""
    Path(args.out).write_text(document(runs, rows, describe_cases(args.config, args.cases), args.commit, args.date, notes))
    flagged = [f"{run.bench} {run.case}" for run in runs if bad(run, rows.get(run.bench, {}))]
    print(f"{args.out}: {len(runs)} runs, {len(flagged)} failed or missed" + (f": {', '.join(flagged)}" if flagged else ""))
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
