"""Best-fit line of held V_S against 2*V_OC, from the transfer bench's points."""

import math
import os
import sys
from pathlib import Path

IDEAL_SLOPE = 0.25
FULL_SCALE_INPUT = 1.30
LEVELS = (0.26, 0.39, 0.52, 0.65, 0.78, 0.91, 1.04, 1.17, 1.30)


def read_points(path):
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected 'level held', got {line!r}")
        level, held = map(float, words)
        if not (math.isfinite(level) and math.isfinite(held)) or held <= 0:
            raise ValueError(f"{path}:{number}: no held value at {level} V")
        points.append((level, held))
    found = tuple(round(level, 3) for level, _ in points)
    if found != LEVELS:
        raise ValueError(f"{path}: levels {found}, expected {LEVELS}")
    return points


def fit(points):
    """(slope error in %, largest deviation in % of full scale, offset in V) of the least-squares line."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    offset = mean_y - slope * mean_x
    deviation = max(abs(y - (offset + slope * x)) for x, y in points)
    return 100 * (slope / IDEAL_SLOPE - 1), 100 * deviation / (IDEAL_SLOPE * FULL_SCALE_INPUT), offset


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    slope_error, deviation, offset = fit(read_points(folder / "transfer_points.txt"))
    print(f"slope_error_pct = {slope_error:.5f}")
    print(f"deviation_pct_fs = {deviation:.5f}")
    print(f"offset_mv = {1000 * offset:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"transfer_fit: {error}")
