import re

import pytest

TOP = "spice/bukvos.sp"
BENCH = "benches/power.sp"


def subcircuit_lines(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    body = [" ".join(line.split()) for line in match.group(2).splitlines()]
    return match.group(1).split(), [line for line in body if line and not line.startswith("*")]


def metered_difference(top_text, bench_text):
    """Lines of the top level that the metered copy lacks or adds, once its ammeters are taken out."""
    ports, top = subcircuit_lines(top_text, "bukvos")
    metered_ports, metered = subcircuit_lines(bench_text, "bukvos_metered")
    if ports != metered_ports:
        return [f"ports {ports} against {metered_ports}"]
    meters = {}
    for line in metered:
        fields = line.split()
        if fields[0].lower().startswith("vmeter"):
            if fields[1] != "vdd" or fields[3] != "0":
                return [f"not an ammeter on vdd: {line}"]
            meters[fields[2]] = fields[0]
    used = set()
    restored = []
    for line in metered:
        fields = line.split()
        if fields[0].lower().startswith("vmeter"):
            continue
        if "vdd" in fields:
            return [f"no ammeter: {line}"]
        supplies = [field for field in fields if field in meters]
        if len(supplies) > 1 or (supplies and supplies[0] in used):
            return [f"shared ammeter: {line}"]
        used.update(supplies)
        restored.append(" ".join("vdd" if field in meters else field for field in fields))
    return sorted(set(top) ^ set(restored))


def test_bench_copy_matches_top_level():
    assert metered_difference(open(TOP).read(), open(BENCH).read()) == []


def test_dropped_instance_is_found():
    bench = open(BENCH).read().replace("Xsampler pzp", "*Xsampler pzp", 1)
    difference = metered_difference(open(TOP).read(), bench)
    assert len(difference) == 1 and difference[0].startswith("Xsampler")


def test_changed_top_level_is_found():
    top = open(TOP).read().replace("c=20f", "c=30f", 1)
    assert len(metered_difference(top, open(BENCH).read())) == 2


def test_block_left_on_vdd_is_found():
    bench = open(BENCH).read().replace("vdd_ladder vss ladder", "vdd vss ladder", 1)
    assert metered_difference(open(TOP).read(), bench)[0].startswith("no ammeter")


def test_shared_ammeter_is_found():
    bench = open(BENCH).read().replace("vdd_ladder vss ladder", "vdd_buffer vss ladder", 1)
    assert metered_difference(open(TOP).read(), bench)[0].startswith("shared ammeter")


def test_missing_copy_fails():
    with pytest.raises(ValueError):
        metered_difference(open(TOP).read(), "* power\n.end\n")
