"""Datasheet plots from finished signoff runs: the transfer line, the thresholds over mismatch and one whole decision."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import sample_figures, stress, transfer_fit  # noqa: E402


def transfer(folder, output):
    points = transfer_fit.read_points(folder / "transfer_points.txt")
    slope_error, deviation, offset = transfer_fit.fit(points)
    levels = [level for level, _ in points]
    held = [1000 * value for _, value in points]
    slope = transfer_fit.IDEAL_SLOPE * (1 + slope_error / 100)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True, height_ratios=(2, 1))
    top.plot(levels, held, "o", label="held V_S")
    top.plot(levels, [1000 * (offset + slope * level) for level in levels], "-", label=f"fit, slope error {slope_error:.2f}%")
    top.set_ylabel("V_S (mV)")
    top.legend(loc="upper left")
    top.grid(alpha=0.3)
    residual = [value - 1000 * (offset + slope * level) for level, value in zip(levels, held)]
    bottom.plot(levels, [100 * value / (1000 * transfer_fit.IDEAL_SLOPE * transfer_fit.FULL_SCALE_INPUT) for value in residual], "o-")
    bottom.set_ylabel("deviation (% FS)")
    bottom.set_xlabel("2·V_OC (V)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"transfer bench, {folder.name}, sampler extracted (largest deviation {deviation:.4f}% FS)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


THRESHOLDS = (("low", 0.533), ("mid", 0.753), ("high", 1.065))
THRESHOLD_LIMIT_PCT = 8.0


def thresholds(folder, output):
    names = [f"{name}_error_pct" for name, _ in THRESHOLDS]
    samples = sample_figures.read_samples(folder, names)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for position, (name, ideal) in enumerate(THRESHOLDS):
        values = samples[f"{name}_error_pct"]
        mean, sigma = sample_figures.mean_sigma(values)
        axis.plot([position] * len(values), values, "o", alpha=0.5, markersize=4)
        axis.errorbar(position + 0.2, mean, yerr=3 * sigma, fmt="s", color="black", capsize=4)
        axis.annotate(f"{mean:+.2f} ± {3 * sigma:.2f}%", (position + 0.25, mean), fontsize=7)
    axis.axhline(THRESHOLD_LIMIT_PCT, color="red", linewidth=0.8)
    axis.axhline(-THRESHOLD_LIMIT_PCT, color="red", linewidth=0.8)
    axis.set_xticks(range(len(THRESHOLDS)), [f"{name}\n{ideal} V" for name, ideal in THRESHOLDS])
    axis.set_ylabel("threshold error (% of 2·V_OC)")
    axis.set_xlim(-0.5, len(THRESHOLDS) - 0.2)
    axis.grid(alpha=0.3)
    count = len(samples[names[0]])
    axis.set_title(f"thresholds bench, tt, {count} mismatch samples, mean ± 3 sigma, sampler extracted", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def decision(folder, output):
    vectors = stress.read_raw(folder / "stress.raw")
    time = 1000 * vectors["time"]
    figure, axes = plt.subplots(4, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(time, vectors["pzp"], label="pzp")
    axes[0].plot(time, vectors["pzn"], label="pzn")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time, vectors["xdut.vh"], label="vh")
    axes[1].plot(time, vectors["xdut.xsampler.gate"], label="switch gate")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(time, vectors["vs_out"], label="vs_out")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)
    for offset, name in enumerate(("rect_off", "xdut.rst_p", "xdut.sample", "valid", "vcr0", "vcr1")):
        axes[3].plot(time, vectors[name] / vectors["vdd"].max() + 1.2 * offset, label=name.split(".")[-1])
    axes[3].set_yticks([1.2 * offset + 0.5 for offset in range(6)], ["rect_off", "rst_p", "sample", "valid", "vcr0", "vcr1"], fontsize=7)
    axes[3].set_xlabel("time (ms)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"arbiter bench, {folder.name}, sampler extracted, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transfer", type=Path, required=True, help="run folder of the transfer bench")
    parser.add_argument("--arbiter", type=Path, required=True, help="run folder of the arbiter bench")
    parser.add_argument("--thresholds", type=Path, required=True, help="bench folder holding the thresholds samples")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    transfer(arguments.transfer, arguments.out / "transfer_tt.png")
    decision(arguments.arbiter, arguments.out / "decision_tt.png")
    thresholds(arguments.thresholds, arguments.out / "thresholds_tt.png")


if __name__ == "__main__":
    main()
