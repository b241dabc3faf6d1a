"""Largest voltage across any terminal pair of any device under one instance, from an ngspice raw file."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy

GROUNDS = {"0", "gnd"}
SKIPPED_MODELS = {"cparasitic"}
TERMINALS = {
    "mos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "resistor": ("1", "2", "bn"),
}
# The bench rectifier's bridge devices sit between each electrode, the rectified node and ground.
BRIDGE_PAIRS = (("pzp", "rectified"), ("pzn", "rectified"), ("pzp", "0"), ("pzn", "0"))


class StressError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[;$].*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(texts):
    """{subcircuit name: (ports, [(instance, nodes, model)])} and the top-level instances."""
    subcircuits, top, inside = {}, [], None
    for line in logical_lines("\n".join(texts)):
        line = re.sub(r"\s*=\s*", "=", line)
        words = [word for word in line.split() if word.lower() != "params:"]
        first = words[0].lower()
        if first == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = words[1].lower()
            subcircuits[inside] = (ports, [])
        elif first.startswith(".ends"):
            inside = None
        elif first.startswith(".") or first[0] not in "xmrc":
            continue
        else:
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if first[0] == "x":
                element = (first, plain[:-1], plain[-1])
            else:
                element = (first, plain[:2], {"r": "resistor", "c": "capacitor", "m": "mos"}[first[0]])
            (subcircuits[inside][1] if inside else top).append(element)
    return subcircuits, top


def device_kind(model):
    if re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", model):
        return "mos"
    if model == "cap_cmim":
        return "cap_cmim"
    if model in ("rhigh", "rppd", "rsil"):
        return "resistor"
    return None


def devices(subcircuits, instance, nodes, model, path, found):
    """Append (device path, [node names]) for every device below this instance."""
    kind = device_kind(model)
    if model in SKIPPED_MODELS:
        return
    if kind:
        if len(nodes) != len(TERMINALS[kind]):
            raise StressError(f"{path}: {model} has {len(nodes)} terminals, expected {len(TERMINALS[kind])}")
        found.append((path, kind, nodes))
        return
    if model in ("resistor", "capacitor"):
        found.append((path, model, nodes))
        return
    if model not in subcircuits:
        raise StressError(f"{path}: no subcircuit or device named {model}")
    ports, elements = subcircuits[model]
    if len(ports) != len(nodes):
        raise StressError(f"{path}: {model} takes {len(ports)} nodes, got {len(nodes)}")
    mapping = dict(zip(ports, nodes))
    for name, inner_nodes, inner_model in elements:
        names = [mapping.get(node, node if node in GROUNDS else f"{path}.{node}") for node in inner_nodes]
        devices(subcircuits, name, names, inner_model, f"{path}.{name}", found)


def read_raw(path):
    """{vector name: numpy array} of a binary ngspice raw file with real data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header without variable or point count") from None
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1])
    if len(names) != count:
        raise StressError(f"{path}: {len(names)} variable names for {count} variables")
    body = data[marker + 8:]
    values = numpy.frombuffer(body[:len(body) // 8 * 8], dtype="<f8")
    if values.size < count * points or points == 0:
        raise StressError(f"{path}: {values.size} numbers for {count} variables at {points} points")
    table = values[:count * points].reshape(points, count)
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): table[:, index] for index, name in enumerate(names)}


def worst(found, vectors, extra_pairs=()):
    """(largest voltage, device path, pair) over every terminal pair of every device."""
    length = len(next(iter(vectors.values())))
    zero = numpy.zeros(length)

    def wave(node):
        if node in GROUNDS:
            return zero
        if node not in vectors:
            raise StressError(f"no vector for node {node}")
        return vectors[node]

    best = (-1.0, "", "")
    checks = [(path, list(zip(TERMINALS.get(kind, ("1", "2")), nodes))) for path, kind, nodes in found]
    checks += [(f"bridge {a}-{b}", [(a, a), (b, b)]) for a, b in extra_pairs]
    for path, terminals in checks:
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                (name_a, node_a), (name_b, node_b) = terminals[first], terminals[second]
                if node_a == node_b:
                    continue
                value = float(numpy.max(numpy.abs(wave(node_a) - wave(node_b))))
                if value > best[0]:
                    best = (value, path, f"{name_a}-{name_b}")
    if best[0] < 0:
        raise StressError("no device found")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--raw", default="stress.raw")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise StressError(f"no deck in {folder}")
    texts = [path.read_text(errors="replace") for path in [folder / "cells.spice", *decks]]
    subcircuits, top = read_netlist(texts)
    chosen = [element for element in top if element[0] == arguments.instance]
    if not chosen:
        raise StressError(f"no top-level instance {arguments.instance}")
    found = []
    name, nodes, model = chosen[0]
    devices(subcircuits, name, nodes, model, name, found)
    vectors = read_raw(folder / arguments.raw)
    value, path, pair = worst(found, vectors, BRIDGE_PAIRS)
    print(f"stress_devices = {len(found)}")
    print(f"stress_max_v = {value:.5f}")
    print(f"worst pair {pair} of {path}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, StressError) as error:
        sys.exit(f"stress: {error}")
