#!/usr/bin/env python3
"""Model bench: block runs give the model's parameters, and the model is held against a transistor transfer."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transfer_fit

MODEL = Path("build/model/Vmodel_run")
COMPARED = (0.4, 0.6, 0.8, 1.0, 1.2)
STEP_LEVELS = (0.26, 0.78, 1.30)
BUFFER_INPUTS = (0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45)
COMPARATORS = ("low", "mid", "high")
HELD_AFTER_US = 150.0
# vs is sampled just before the ramp, just before and after the switch opens, and 200 us later
RELEASE_US, RISE_US, RISEN_US, OPEN_US = 100.0, 120.0, 620.0, 700.0
BEFORE_US, AFTER_US, LATE_US = OPEN_US - 1.0, OPEN_US + 20.0, OPEN_US + 220.0
SAMPLER_MARKS = {"release": RISE_US - 1.0, "before": BEFORE_US, "after": AFTER_US, "late": LATE_US}
SAMPLER_VALUES = ("sampler_level",) + tuple(f"sampler_{node}_{name}" for name in SAMPLER_MARKS for node in ("vs", "vh"))
TRANSFER_VALUES = ("transfer_level", "transfer_vs", "transfer_vs_out")
BUFFER_VALUES = ("buffer_input", "buffer_output")
START_US = 20.0
# trip offsets to 8 uV: ten halvings of +-4 mV
TRIP_SPAN, TRIP_TRIALS = 4e-3, 10
MISSING = -999.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PARAMETERS = (
    "port_switch_r_p", "port_switch_r_n",
    "sampler_gain", "sampler_offset", "sampler_droop_vh", "sampler_droop_vs",
    "sampler_level_0", "sampler_level_1", "sampler_level_2",
    "sampler_step_vh_0", "sampler_step_vh_1", "sampler_step_vh_2",
    "sampler_step_vs_0", "sampler_step_vs_1", "sampler_step_vs_2",
    "buffer_gain", "buffer_offset", "buffer_start_us",
    "ladder_zero", "ladder_low", "ladder_mid", "ladder_high", "ladder_over",
    "comparator_low_offset", "comparator_mid_offset", "comparator_high_offset",
)


class BenchError(Exception):
    pass


# decks

def preamble(title, header, netlist):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    return f"""* {title}
.include {header}
.include {netlist}
.include {cells}

Vdd vdd 0 {{vdd}}
"""


# the buffer's load: three comparators, the ADC's input and the wire
BUFFER_LOAD = """Xcompare_low vbuf tap_low 0 out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid 0 out_mid vdd 0 comparator
Xcompare_high vbuf tap_high 0 out_high vdd 0 comparator
XCload vbuf 0 cap_cmim w=18.2u l=18.2u
XCwire vbuf 0 cparasitic c=20f
"""

# the sequencer's phases through kit inverters, and the sampler loaded by the buffer and comparators
SAMPLE_PHASE = """Rsample sample_source sample_in 1k
Xsample_a sample_b sample_in vdd 0 sg13g2_inv_1
Xsample_b sample sample_b vdd 0 sg13g2_inv_1
"""
RESET_PHASE_AND_LOADED_SAMPLER = """Rreset reset_source reset_in 1k
Xreset_a reset_b reset_in vdd 0 sg13g2_inv_1
Xreset_b mid_rst reset_b vdd 0 sg13g2_inv_1

Xsampler pzp vh vs sample mid_rst zero vbuf vdd 0 sampler
Xbias vdd nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf vdd pbias nbias vdd 0 ota
""" + BUFFER_LOAD


# The sampler, loaded by its buffer and comparators, on a ramp of pzp from a 100 Ohm source: vs
# released at vh = 0, a flat top over the switch-off, then pzp falls as after a peak.
def sampler_deck(header, netlist):
    levels = " ".join(f"{level:g}" for level in STEP_LEVELS)
    measures = "\n".join(f"  let vs_{name} = {MISSING}\n  let vh_{name} = {MISSING}\n"
                         f"  meas tran vs_{name} find v(vs) at={time:g}u\n"
                         f"  meas tran vh_{name} find v(vh) at={time:g}u\n"
                         f"  let sampler_vs_{name} = vs_{name}\n  let sampler_vh_{name} = vh_{name}"
                         for name, time in SAMPLER_MARKS.items())
    values = " ".join(SAMPLER_VALUES[1:])
    return preamble("model sampler: release offset, gain, switch-off step and droop", header, netlist) + f"""
.param level=1.30
Vreference reference 0 0.6
Rreference reference vref 10k
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder

Vdrive drive 0 PWL(0 0 {RISE_US:g}u 0 {RISEN_US:g}u {{level}} {OPEN_US:g}u {{level}} {OPEN_US + 2500:g}u 0)
Rdrive drive pzp 100
Cpiezo pzp 0 22n

Vsample sample_source 0 PWL(0 0 20u 0 20.01u {{vdd}} {OPEN_US:g}u {{vdd}} {OPEN_US + 0.01:g}u 0)
{SAMPLE_PHASE}Vreset reset_source 0 PWL(0 {{vdd}} {RELEASE_US:g}u {{vdd}} {RELEASE_US + 0.01:g}u 0)
{RESET_PHASE_AND_LOADED_SAMPLER}
.control
set num_threads=1
set numdgt=10
save v(vs) v(vh)
foreach level {levels}
  alterparam level=$level
  reset
  tran 1u {LATE_US + 30:g}u 0 10u
{measures}
  let sampler_level = $level
  print sampler_level {values}
end
.endc
.end
"""


BUFFER_CIRCUIT = """
Vin in_source 0 DC 0.2
Rin in_source vs 100k
Cin vs 0 2p

Vtap_low tap_low_source 0 0.2333
Rtap_low tap_low_source tap_low 1meg
Vtap_mid tap_mid_source 0 0.2889
Rtap_mid tap_mid_source tap_mid 1meg
Vtap_high tap_high_source 0 0.3667
Rtap_high tap_high_source tap_high 1meg

Xbias enable nbias pbias vdd 0 bias
Xbuffer vs vbuf vbuf enable pbias nbias vdd 0 ota
""" + BUFFER_LOAD + """
* As in the buffer's own bench: the comparators' idle tails are set only by leakage, and at slow
* Newton fails on them without a shunt and ngspice quietly takes a transient operating point.
.options rshunt=1e14
"""


# The buffer as a follower with its real load, swept for gain and offset
def buffer_deck(header, netlist):
    first, last = BUFFER_INPUTS[0], BUFFER_INPUTS[-1]
    step = BUFFER_INPUTS[1] - BUFFER_INPUTS[0]
    return preamble("model buffer: gain and offset", header, netlist) + """
Venable enable_source 0 {vdd}
Renable enable_source enable 10k
""" + BUFFER_CIRCUIT + f"""
.control
set num_threads=1
set numdgt=10
dc Vin {first:g} {last + step / 2:g} {step:g}
let index = 0
while index lt length(v(vbuf))
  let buffer_input = v(vs)[index]
  let buffer_output = v(vbuf)[index]
  print buffer_input buffer_output
  let index = index + 1
end
.endc
.end
"""


# The same buffer from its enable: the last time vs_out enters 1 mV of its final level
def buffer_start_deck(header, netlist):
    return preamble("model buffer start: settling from the enable", header, netlist) + f"""
Venable enable_source 0 PWL(0 0 {START_US:g}u 0 {START_US + 0.01:g}u {{vdd}})
Renable enable_source enable 10k
""" + BUFFER_CIRCUIT + f"""
.control
set num_threads=1
set numdgt=10
save v(vbuf)
tran 1u {START_US + 280:g}u
let final = {MISSING}
let settled = {MISSING}
meas tran final find v(vbuf) at={START_US + 279:g}u
let error = abs(v(vbuf) - final)
meas tran settled when error=1e-3 fall=last
let buffer_settled_us = settled * 1e6
print buffer_settled_us
.endc
.end
"""


def ladder_deck(header, netlist):
    return preamble("model ladder: taps with the comparators on them", header, netlist) + """
Vreference reference 0 0.6
Rreference reference vref 10k
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder
Vbuffer buffer_source 0 0.3
Rbuffer buffer_source vbuf 10k
Xcompare_low vbuf tap_low 0 out_low vdd 0 comparator
Xcompare_mid vbuf tap_mid 0 out_mid vdd 0 comparator
Xcompare_high vbuf tap_high 0 out_high vdd 0 comparator

* As in the ladder's own bench: at slow the 54 rhigh units leave the operating point near-singular,
* and a 1e13 Ohm shunt on every node (60 fA a node against 92 nA) lets Newton converge.
.options rshunt=1e13

.control
set num_threads=1
set numdgt=10
op
let ladder_zero_v = v(zero)
let ladder_low_v = v(tap_low)
let ladder_mid_v = v(tap_mid)
let ladder_high_v = v(tap_high)
let ladder_over_v = v(xladder.tap_over)
print ladder_zero_v ladder_low_v ladder_mid_v ladder_high_v ladder_over_v
.endc
.end
"""


# Each comparator's trip point against its tap, by bisection on one clocked decision a trial, as the
# comparator's own bench finds it.
def comparator_deck(header, netlist):
    taps = {"low": 21, "mid": 26, "high": 33}
    devices = "\n".join(f"""Vtap_{name} tap_{name}_source 0 {0.6 * unit / 54:.6f}
Rtap_{name} tap_{name}_source tap_{name} 1meg
XCtap_{name} tap_{name} 0 cap_cmim w=36.5u l=36.5u
Vbase_{name} input_{name}_source 0 {0.6 * unit / 54:.6f}
Rinput_{name} input_{name}_source input_{name} 10k
Cinput_{name} input_{name} 0 0.5p
Xcompare_{name} input_{name} tap_{name} clk out_{name} vdd 0 comparator
""" for name, unit in taps.items())
    setup = "\n".join(f"let low_{name} = -{TRIP_SPAN:g}\nlet high_{name} = {TRIP_SPAN:g}" for name in taps)
    trials = "\n".join(f"""  let base_{name} = {0.6 * taps[name] / 54:.6f} + (low_{name} + high_{name})/2
  alter vbase_{name} dc = base_{name}""" for name in taps)
    read = "\n".join(f"  let decided = v(out_{name})[length(time) - 1]\n"
                     f'  set decided_{name} = "$&decided"' for name in taps)
    decide = "\n".join(f"""  if $decided_{name} gt $&half
    let high_{name} = (low_{name} + high_{name})/2
  else
    let low_{name} = (low_{name} + high_{name})/2
  end""" for name in taps)
    results = "\n".join(f"let comparator_{name}_offset_v = (low_{name} + high_{name})/2" for name in taps)
    names = " ".join(f"comparator_{name}_offset_v" for name in taps)
    return preamble("model comparator: trip offsets at the taps", header, netlist) + f"""
Vbench vdd_bench 0 {{vdd}}
Vclock clock_source 0 PULSE({{vdd}} 0 1u 2n 2n 15.26u 30.52u)
XI_clock clk clock_source vdd_bench 0 sg13g2_inv_1
{devices}
* The StrongARM's idle tail is set only by leakage, and at slow Newton sometimes fails there and
* ngspice quietly takes a transient operating point; the shunt drains 2 fF holds by 0.1 uV a trial.
.options chgtol=1e-16 rshunt=1e14
.csparam half={{vdd/2}}

.control
set num_threads=1
set numdgt=10
save v(out_low) v(out_mid) v(out_high)
{setup}
let step = 0
while step lt {TRIP_TRIALS}
{trials}
  tran 1n 2.5u 0 2n
{read}
  setplot const
{decide}
  let step = step + 1
end
{results}
print {names}
.endc
.end
"""


def port_switch_deck(header, netlist):
    return preamble("model port switch: on-resistance of both switches", header, netlist) + """
Vgate gate_source 0 {vdd}
Rgate gate_source gate 1k
Vpositive pzp 0 0.05
Vnegative pzn 0 0.05
Xports pzp pzn gate gate vdd 0 port_switch

.control
set num_threads=1
set numdgt=10
op
let port_switch_r_p_ohm = 0.05 / (-i(vpositive))
let port_switch_r_n_ohm = 0.05 / (-i(vnegative))
print port_switch_r_p_ohm port_switch_r_n_ohm
.endc
.end
"""


# Buffered V_S on transistors, as the transfer bench takes V_S: the switch closes 2.3 ms before the
# release, and the 10 us maximum step moves the held values by at most 12 uV against 2 us.
def transfer_deck(header, netlist):
    levels = " ".join(f"{level:g}" for level in COMPARED)
    return preamble("model transfer: held vs and vs_out on transistors", header, netlist) + f"""
.param amplitude=1.0 crossing=2.4m frequency=200 capacitance=22n
.param close=100u peak={{crossing+0.5/frequency}}

Vreference reference 0 0.6
Rreference reference vref 10k
Xladder vref zero tap_low tap_mid tap_high vdd 0 vdd 0 ladder

Ipiezo 0 pzp SIN(0 {{amplitude*3.14159265*frequency*capacitance}} {{frequency}} {{crossing}} 0 0)
Cpiezo pzp 0 {{capacitance}}

Vsample sample_source 0 PWL(0 0 {{close}} 0 {{close+10n}} {{vdd}} {{peak}} {{vdd}} {{peak+10n}} 0)
{SAMPLE_PHASE}Vreset reset_source 0 PWL(0 {{vdd}} {{crossing}} {{vdd}} {{crossing+10n}} 0)
{RESET_PHASE_AND_LOADED_SAMPLER}
.csparam stop={{peak+{HELD_AFTER_US + 50:g}u}}
.csparam held={{peak+{HELD_AFTER_US:g}u}}

.control
set num_threads=1
set numdgt=10
save v(vs) v(vbuf)
foreach level {levels}
  alterparam amplitude=$level
  reset
  tran 1u $&stop 0 10u
  let vs_held = {MISSING}
  let vbuf_held = {MISSING}
  meas tran vs_held find v(vs) at=$&held
  meas tran vbuf_held find v(vbuf) at=$&held
  let transfer_level = $level
  let transfer_vs = vs_held
  let transfer_vs_out = vbuf_held
  print transfer_level transfer_vs transfer_vs_out
end
.endc
.end
"""


DECKS = {
    "port_switch": port_switch_deck,
    "sampler": sampler_deck,
    "buffer": buffer_deck,
    "buffer_start": buffer_start_deck,
    "ladder": ladder_deck,
    "comparator": comparator_deck,
    "transfer": transfer_deck,
}


# parsers

def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise BenchError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or value == MISSING:
        raise BenchError(f"{what}: no value ({text})")
    return value


def figure(log, name):
    """The one value that ngspice printed as 'name = value'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise BenchError(f"ngspice printed {len(values)} values of {name}")
    return number(values[0], name)


def series(log, names, count):
    """Rows of the values that ngspice printed as 'name = value' once a row, exactly count rows."""
    columns = []
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != count:
            raise BenchError(f"ngspice printed {len(values)} values of {name}, expected {count}")
        columns.append([number(value, name) for value in values])
    return list(zip(*columns))


def levels_match(found, expected, what):
    if tuple(round(level, 3) for level in found) != tuple(round(level, 3) for level in expected):
        raise BenchError(f"{what}: levels {found}, expected {expected}")


def sampler_parameters(rows):
    """Release offset, tracking gain, droop and switch-off steps from the sampler deck's rows.

    Each row is: level, then vs and vh at the release, before the switch-off, after it and 200 us later.
    """
    levels_match([row[0] for row in rows], STEP_LEVELS, "sampler")
    parameters, gains, offsets, droops_vh, droops_vs = {}, [], [], [], []
    hold_s = (LATE_US - AFTER_US) * 1e-6
    for index, row in enumerate(rows):
        _, vs_release, vh_release, vs_before, vh_before, vs_after, vh_after, vs_late, vh_late = row
        if vh_before - vh_release <= 0.1:
            raise BenchError(f"sampler at {row[0]} V: vh moved {vh_before - vh_release:.4f} V in tracking")
        gains.append((vs_before - vs_release) / (vh_before - vh_release))
        offsets.append(vs_release)
        droop_vh = (vh_after - vh_late) / hold_s
        droop_vs = (vs_after - vs_late) / hold_s
        droops_vh.append(droop_vh)
        droops_vs.append(droop_vs)
        settle_s = (AFTER_US - BEFORE_US) * 1e-6
        parameters[f"sampler_level_{index}"] = vh_before
        parameters[f"sampler_step_vh_{index}"] = vh_after - vh_before + droop_vh * settle_s
        parameters[f"sampler_step_vs_{index}"] = vs_after - vs_before + droop_vs * settle_s
    parameters["sampler_gain"] = sum(gains) / len(gains)
    parameters["sampler_droop_vh"] = max(droops_vh)
    parameters["sampler_droop_vs"] = max(droops_vs)
    return parameters, sum(offsets) / len(offsets)


def fit_line(pairs):
    """(gain, offset) of the least-squares line through (x, y) pairs."""
    if len(pairs) < 2:
        raise BenchError("a line needs two points")
    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_y = sum(y for _, y in pairs) / count
    spread = sum((x - mean_x) ** 2 for x, _ in pairs)
    if spread == 0:
        raise BenchError("a line needs two distinct inputs")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread
    return gain, mean_y - gain * mean_x


def buffer_parameters(rows, settled_us):
    levels_match([row[0] for row in rows], BUFFER_INPUTS, "buffer")
    gain, offset = fit_line(rows)
    if settled_us < START_US:
        raise BenchError(f"buffer settled at {settled_us} us, before its enable at {START_US} us")
    return {"buffer_gain": gain, "buffer_offset": offset, "buffer_start_us": settled_us - START_US}


def parse_decision(line):
    """Fields of one 'decision N: key=value ...' line of the model run."""
    match = re.fullmatch(r"decision (\d+): (.*)", line.strip())
    if not match:
        raise BenchError(f"not a decision line: {line!r}")
    fields = {}
    for item in match.group(2).split():
        key, separator, value = item.partition("=")
        if not separator or key in fields:
            raise BenchError(f"garbled decision field {item!r}")
        fields[key] = number(value, key)
    for key in ("code", "latency_cycles", "held_vs", "held_vs_out"):
        if key not in fields:
            raise BenchError(f"decision line without {key}")
    if fields["code"] < 0 or fields["held_vs"] < 0 or fields["held_vs_out"] < 0:
        raise BenchError(f"the decision did not finish: {line.strip()}")
    return fields


def decisions(output):
    lines = [line for line in output.splitlines() if line.startswith("decision ")]
    if not lines:
        raise BenchError("the model printed no decision")
    return [parse_decision(line) for line in lines]


def largest_error_pct(model, transistors):
    """Largest |model - transistors| / transistors in %, over matching levels."""
    if sorted(model) != sorted(transistors) or not model:
        raise BenchError(f"levels differ: model {sorted(model)}, transistors {sorted(transistors)}")
    worst = 0.0
    for level, reference in transistors.items():
        if reference <= 0:
            raise BenchError(f"transistor value {reference} at {level} V")
        worst = max(worst, abs(model[level] - reference) / reference * 100)
    return worst


def write_parameters(path, parameters):
    if set(parameters) != set(PARAMETERS):
        missing = sorted(set(PARAMETERS) - set(parameters))
        extra = sorted(set(parameters) - set(PARAMETERS))
        raise BenchError(f"parameters missing {missing}, unknown {extra}")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
    Path(path).write_text("".join(f"{name} {parameters[name]:.9e}\n" for name in PARAMETERS))


# runs

def ngspice(work, name, text):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    check_log(result.stdout, deck.name)
    return result.stdout


def check_log(log, deck):
    """A run whose operating point fell back to a transient one, or that stopped, has no figures."""
    for sign in ("Transient op started", "Timestep too small", "simulation(s) aborted", "Error"):
        if sign in log:
            raise BenchError(f"{deck}: ngspice printed '{sign}'")


def run_model(model, parameters, amplitude, work):
    command = [str(model), f"+params={parameters}", f"+amplitude={amplitude:g}", f"+hold_after={HELD_AFTER_US:g}"]
    result = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"model_{amplitude:g}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"the model exited with {result.returncode} at {amplitude:g} V")
    found = decisions(result.stdout)
    if len(found) != 1:
        raise BenchError(f"the model printed {len(found)} decisions at {amplitude:g} V")
    return found[0]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run through signoff") from None
    model = MODEL.resolve()
    if not model.is_file():
        raise BenchError(f"no {MODEL}: run make model")

    logs = {name: ngspice(work, f"model_{name}", deck(header, netlist)) for name, deck in DECKS.items()}

    # block parameters
    parameters = {
        "port_switch_r_p": figure(logs["port_switch"], "port_switch_r_p_ohm"),
        "port_switch_r_n": figure(logs["port_switch"], "port_switch_r_n_ohm"),
    }
    sampler, vs_release = sampler_parameters(series(logs["sampler"], SAMPLER_VALUES, len(STEP_LEVELS)))
    parameters.update(sampler)
    parameters.update(buffer_parameters(series(logs["buffer"], BUFFER_VALUES, len(BUFFER_INPUTS)),
                                        figure(logs["buffer_start"], "buffer_settled_us")))
    for tap in ("zero", "low", "mid", "high", "over"):
        parameters[f"ladder_{tap}"] = figure(logs["ladder"], f"ladder_{tap}_v")
    parameters["sampler_offset"] = vs_release - parameters["ladder_zero"]
    for name in COMPARATORS:
        parameters[f"comparator_{name}_offset"] = figure(logs["comparator"], f"comparator_{name}_offset_v")
    write_parameters(work / "model_params.txt", parameters)

    # transistors and model
    rows = series(logs["transfer"], TRANSFER_VALUES, len(COMPARED))
    levels_match([row[0] for row in rows], COMPARED, "transfer")
    transistors = {round(level, 3): vbuf for level, _, vbuf in rows}
    runs = {round(level, 3): run_model(model, work / "model_params.txt", level, work)
            for level in sorted(set(COMPARED) | set(transfer_fit.LEVELS))}
    compared = {level: runs[level]["held_vs_out"] for level in transistors}
    slope_error, deviation, offset = transfer_fit.fit([(level, runs[round(level, 3)]["held_vs"])
                                                       for level in transfer_fit.LEVELS])

    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    for level, _, vbuf in rows:
        print(f"vs_out {level:g} V: transistors {vbuf:.6f}, model {compared[round(level, 3)]:.6f}")
    print(f"error_pct = {largest_error_pct(compared, transistors):.4f}")
    print(f"slope_error_pct = {slope_error:.4f}")
    print(f"deviation_pct_fs = {deviation:.5f}")
    print(f"offset_mv = {1000 * offset:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, BenchError) as error:
        sys.exit(f"model_bench: {error}")
