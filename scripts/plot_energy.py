"""Energy per decision against 2*V_OC, from the table that `make energy` writes."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import model_records  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="model at tt")
    arguments = parser.parse_args(argv)
    rows = model_records.read_energy(arguments.table)
    amplitude = [row["amplitude_v"] for row in rows]

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for key, label in (("missed_pct", "harvest missed while the rectifier is open"),
                       ("dumped_pct", "charge dumped from Cp at RESET"),
                       ("supply_pct", "the IP's own supply"),
                       ("total_pct", "total")):
        axis.plot(amplitude, [row[key] for row in rows], "-" if key == "total_pct" else "o-", markersize=3, label=label)
    axis.set_xlabel("2·V_OC (V)")
    axis.set_ylabel("% of the harvest over two periods")
    axis.set_ylim(0, 135)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper center")
    axis.set_title(f"energy per decision, {arguments.title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=110)


if __name__ == "__main__":
    main()
