"""Figures of a bench's mismatch samples, read from each sample's run log."""

import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_log(path, names):
    """The last value printed as 'name = number' for each name; a name that is missing or not a number fails."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if not re.fullmatch(NUMBER, match.group(2)) or not math.isfinite(float(match.group(2))):
                raise ValueError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def read_samples(folder, names, corner="tt"):
    """Name to the list of values over the folders CORNER_sample_N, in order of N; a gap in N fails."""
    folders = {}
    for path in Path(folder).glob(f"{corner}_sample_*"):
        suffix = path.name.rsplit("_", 1)[1]
        if suffix.isdigit():
            folders[int(suffix)] = path
    if not folders:
        raise ValueError(f"{folder}: no {corner}_sample_N folders")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise ValueError(f"{folder}: samples {sorted(folders)} are not 1 to {len(folders)}")
    samples = {name: [] for name in names}
    for number in sorted(folders):
        for name, value in read_log(folders[number] / "run.log", names).items():
            samples[name].append(value)
    return samples


def mean_sigma(values):
    count = len(values)
    if count < 2:
        raise ValueError("a sigma needs two samples at least")
    mean = sum(values) / count
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
