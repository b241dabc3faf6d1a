#!/usr/bin/env python3
"""Sequencer current through one decision, from OpenSTA's report_power on the routed netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLY_V = 1.20
CLOCK_HZ = 32768.0
EDGE_NS = 20.0
# Liberty slews run from 20% to 80% of the swing, so a 20 ns full-swing ramp is a 12 ns slew.
SLEW_NS = 0.6 * EDGE_NS
EXPECTED_CODE = 2

FLOW_RESULTS = "build/flow/results/ihp-sg13g2/sequencer/base"
TESTBENCH = "benches/sequencer_power_tb.sv"
TCL_SCRIPT = "scripts/sequencer_power.tcl"
SCOPE = "sequencer_power_tb/dut"
VCD_NAME = "sequencer_power.vcd"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class PowerError(Exception):
    pass


def section(text, name):
    """Lines between 'begin NAME' and 'end NAME' of the OpenROAD log."""
    match = re.search(rf"^begin {re.escape(name)}\n(.*?)^end {name.split()[0]}$", text, re.M | re.S)
    if not match:
        raise PowerError(f"no '{name}' section in the OpenROAD log")
    return match.group(1)


def parse_power_report(text):
    """Group name to (internal, switching, leakage, total) in watts, from report_power."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise PowerError("report_power has no header line")
    groups = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in POWER_GROUPS:
            values = fields[1:5]
            if len(values) != 4 or not all(re.fullmatch(NUMBER, value) for value in values):
                raise PowerError(f"garbled report_power line: {line.strip()}")
            groups[fields[0]] = tuple(float(value) for value in values)
    if "Total" not in groups:
        raise PowerError("report_power has no Total line")
    internal, switching, leakage, total = groups["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-15):
        raise PowerError(f"report_power Total does not add up: {groups['Total']}")
    parts = sum(groups[name][3] for name in groups if name != "Total")
    if abs(parts - total) > 1e-3 * max(abs(total), 1e-15):
        raise PowerError(f"report_power groups add up to {parts:.6e} W, not the Total {total:.6e} W")
    return groups


def parse_instance_power(text, instance):
    """Total power in watts of one instance, from report_power -instances."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[4] == instance:
            if not all(re.fullmatch(NUMBER, value) for value in fields[:4]):
                raise PowerError(f"garbled instance power line: {line.strip()}")
            return float(fields[3])
    raise PowerError(f"no power line for instance {instance}")


def parse_annotation(text):
    """Annotated count, unannotated count and unannotated pins, from report_activity_annotation."""
    counts = {}
    for key in ("vcd", "unannotated"):
        match = re.search(rf"^{key}\s+(\d+)\s*$", text, re.M)
        if not match:
            raise PowerError(f"activity annotation report has no '{key}' count")
        counts[key] = int(match.group(1))
    header = re.search(r"^Unannotated pins:\s*$", text, re.M)
    if not header:
        raise PowerError("activity annotation report has no list of unannotated pins")
    pins = [line.strip() for line in text[header.end():].splitlines() if line.strip()]
    if len(pins) != counts["unannotated"]:
        raise PowerError(f"{counts['unannotated']} unannotated pins counted but {len(pins)} listed")
    if counts["vcd"] == 0:
        raise PowerError("no pin activity came from the VCD")
    return counts["vcd"], pins


def check_annotation(pins, registers, clock="clk"):
    """Fail when the clock port or any pin of a register has no activity from the VCD."""
    misses = [pin for pin in pins if pin == clock or pin.split("/")[0] in registers]
    if misses:
        raise PowerError("unannotated clock or register pins: " + ", ".join(misses))


def parse_netlist_facts(text):
    """Registers, the cells on the clock port and their output loads, from the script's own lines."""
    registers = set(re.findall(r"^register (\S+)$", text, re.M))
    loads = [match.groups() for match in re.finditer(r"^clock_load (\S+) (\S+) (\S+)$", text, re.M)]
    net_loads = {name: float(value) for name, value in
                 re.findall(rf"^clock_net_load_pf (\S+) ({NUMBER})$", text, re.M)}
    if not registers:
        raise PowerError("the netlist has no registers")
    return registers, loads, net_loads


def clock_input_cells(loads, registers):
    """The static cells on the clock port, which alone see the bench's clock edge."""
    if not loads:
        raise PowerError("nothing loads the clock port")
    for instance, cell, _ in loads:
        if instance in registers:
            raise PowerError(f"clk drives the register {instance} ({cell}) directly, so it takes the bench's slow edge")
    return loads


def liberty_slew_limit(liberty_text):
    """Largest input slew in the Liberty's power templates, in ns."""
    limits = []
    for body in re.findall(r"power_lut_template\s*\([^)]*\)\s*\{(.*?)\}", liberty_text, re.S):
        match = re.search(r"index_1\s*\(\s*\"([^\"]+)\"", body)
        if match:
            limits.append(max(float(value) for value in match.group(1).split(",")))
    if not limits:
        raise PowerError("no power templates in the Liberty")
    return max(limits)


def cell_pins(spice_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice_text, re.M | re.I)
    if not match:
        raise PowerError(f"no subcircuit {cell} in the kit's cell netlist")
    return match.group(1).split()


def clock_cell_deck(header, cell_library, cells):
    """Deck of the clock input cells alone on the bench's clock, each loaded by its own clock net.

    cells holds (instance, cell, pins, input pin, load in pF) for each cell on the clock port.
    """
    supplies = {"VDD": "vdd_logic", "VSS": "0"}
    period = 1.0 / CLOCK_HZ
    edge = EDGE_NS * 1e-9
    lines = []
    for index, (instance, cell, pins, input_pin, load_pf) in enumerate(cells):
        inputs = [pin for pin in pins if pin not in supplies and pin != input_pin]
        if len(inputs) != 1:
            raise PowerError(f"{instance} ({cell}) is not a one-input gate, pins {pins}")
        nodes = {input_pin: "clk", inputs[0]: f"clock_tree{index}", **supplies}
        lines.append(f"Xcell{index} {' '.join(nodes[pin] for pin in pins)} {cell}")
        lines.append(f"Cclock_tree{index} clock_tree{index} 0 {load_pf:.6g}p")
    cell_lines = "\n".join(lines)
    return f"""* clock input cells on the bench's 32.768 kHz clock with {EDGE_NS:g} ns edges
.include {header}
.include {cell_library}
Vlogic vdd_logic 0 {{vdd}}
Vclock clock_source 0 PULSE(0 {{vdd}} 10u {edge:.6e} {edge:.6e} {0.5 * period - edge:.6e} {period:.6e})
Rclock clock_source clk 1k
* each cell loaded by its clock net, wire and pins, from the routed parasitics and the Liberty
{cell_lines}
.control
set num_threads=1
tran 10n {10e-6 + 5.5 * period:.6e} 0 1u
meas tran supply_a avg vlogic#branch from={10e-6 + 2.75 * period:.6e} to={10e-6 + 4.75 * period:.6e}
let clock_cell_a = -supply_a
print clock_cell_a
.endc
.end
"""


def parse_ngspice_figure(log, name):
    matches = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", log, re.M)
    if len(matches) != 1:
        raise PowerError(f"ngspice printed {len(matches)} values of {name}")
    return float(matches[0])


def active_current_na(total_w, cell_sta_w, cell_spice_a):
    """Total power over 1.20 V, with the clock input cells' transistor current in place of OpenSTA's figure."""
    return ((total_w - cell_sta_w) / SUPPLY_V + cell_spice_a) * 1e9


def parse_testbench(log):
    values = dict(re.findall(rf"^(code|over|latency_cycles|valid_time_us) = ({NUMBER})$", log, re.M))
    if "FAIL" in log or "code" not in values or "latency_cycles" not in values:
        raise PowerError("the testbench did not reach valid:\n" + log[-2000:])
    return int(values["code"]), int(values.get("over", 0)), float(values["latency_cycles"])


def run(command, cwd, log_path):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log_path).write_text(result.stdout)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default=FLOW_RESULTS, help="the flow's results: 6_final.v, .sdc and .spef")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/sequencer_power"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    liberty = kit / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    flow = (root / arguments.flow).resolve()
    netlist, constraints, parasitics = (flow / f"6_final.{suffix}" for suffix in ("v", "sdc", "spef"))

    try:
        if not arguments.header:
            raise PowerError("no SPICE header: run through signoff or give --header")
        for path in (netlist, constraints, parasitics, liberty):
            if not path.is_file():
                raise PowerError(f"missing {path}")

        # gate-level decision, dumped from the start edge to valid
        (work / VCD_NAME).unlink(missing_ok=True)
        models = [str(kit / "verilog/sg13g2_stdcell.v"), str(kit / "verilog/sg13g2_udp.v")]
        run(["iverilog", "-g2012", "-gno-specify", "-o", str(work / "decision.vvp"), "-s", "sequencer_power_tb",
             str(root / TESTBENCH), str(netlist), *models], work, work / "iverilog.log")
        testbench_log = run(["vvp", "-n", str(work / "decision.vvp")], work, work / "decision.log")
        code, over, latency = parse_testbench(testbench_log)
        if code != EXPECTED_CODE or over:
            raise PowerError(f"the decision returned code {code}, over {over}, against {EXPECTED_CODE}")

        # power analysis
        environment = dict(os.environ, TECH_LEF=str(kit / "lef/sg13g2_tech.lef"),
                           CELL_LEF=str(kit / "lef/sg13g2_stdcell.lef"), LIBERTY=str(liberty),
                           NETLIST=str(netlist), SDC=str(constraints), SPEF=str(parasitics),
                           VCD=str(work / VCD_NAME), SCOPE=SCOPE, EDGE_NS=f"{SLEW_NS:g}")
        result = subprocess.run(["openroad", "-no_init", "-exit", str(root / TCL_SCRIPT)], cwd=work, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (work / "openroad.log").write_text(result.stdout)
        if result.returncode != 0:
            raise PowerError(f"openroad exited with {result.returncode}, see {work / 'openroad.log'}")
        report = result.stdout

        registers, loads, net_loads = parse_netlist_facts(report)
        _, unannotated = parse_annotation(section(report, "annotation"))
        check_annotation(unannotated, registers)
        groups = parse_power_report(section(report, "power"))
        total_w = groups["Total"][3]
        print(f"code = {code}")
        print(f"latency_cycles = {latency:.4f}")
        print(f"registers = {len(registers)}")
        print(f"unannotated_pins = {len(unannotated)}")
        print(f"sta_total_na = {total_w / SUPPLY_V * 1e9:.3f}")
        print(f"leakage_na = {groups['Total'][2] / SUPPLY_V * 1e9:.3f}")
        clock_cells = clock_input_cells(loads, registers)
        cell_sta_w = 0.0
        for instance, _, _ in clock_cells:
            cell_sta_w += parse_instance_power(section(report, f"cell_power {instance}"), instance)
            if instance not in net_loads:
                raise PowerError(f"no clock net load for {instance}")

        # The bench's edge lies beyond the Liberty's slew tables, where OpenSTA extrapolates, so the
        # clock input cells' own power comes from a transistor run of those cells.
        slew_limit = liberty_slew_limit(liberty.read_text())
        cell_library = kit / "spice/sg13g2_stdcell.spice"
        spice_text = cell_library.read_text()
        deck = clock_cell_deck(arguments.header, cell_library,
                               [(instance, cell, cell_pins(spice_text, cell), pin, net_loads[instance])
                                for instance, cell, pin in clock_cells])
        (work / "clock_cell.sp").write_text(deck)
        spice_log = run(["ngspice", "-b", "clock_cell.sp"], work, work / "clock_cell.log")
        cell_spice_a = parse_ngspice_figure(spice_log, "clock_cell_a")
        if cell_spice_a <= 0:
            raise PowerError(f"the clock input cells drew {cell_spice_a:.3e} A")
    except (PowerError, OSError) as error:
        print(f"sequencer_power: {error}", file=sys.stderr)
        return 1

    names = ", ".join(f"{instance} ({cell})" for instance, cell, _ in clock_cells)
    if SLEW_NS > slew_limit:
        print(f"note: the {EDGE_NS:g} ns clock edge, a {SLEW_NS:g} ns slew, lies beyond the Liberty's slew "
              f"tables (last index {slew_limit:g} ns); {names} are taken from their transistor run")
    print(f"clock_input_cells = {len(clock_cells)}")
    print(f"clock_cell_sta_na = {cell_sta_w / SUPPLY_V * 1e9:.3f}")
    print(f"clock_cell_spice_na = {cell_spice_a * 1e9:.3f}")
    print(f"active_na = {active_current_na(total_w, cell_sta_w, cell_spice_a):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
