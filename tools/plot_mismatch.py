"""Histograms the phase error over the seeds of one run of the mismatch bench."""

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records

BENCH = "mc"
FIGURE = "phase_error_deg"
ROW = "phase_error_mismatch"
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
BIN_DEG = 0.1


class PlotError(Exception):
    pass


# Samples

def sample_folders(spec_folder, samples):
    """The run folders of samples 1 to samples, in order."""
    bench_folder = os.path.join(spec_folder, BENCH)
    try:
        names = sorted(os.listdir(bench_folder))
    except OSError as error:
        raise PlotError(f"{bench_folder}: cannot list ({error.strerror})") from None

    folders = {}
    for name in names:
        match = SAMPLE_FOLDER.search(name)
        if not match:
            raise PlotError(f"{bench_folder}/{name}: not a sample folder")
        number = int(match.group(1))
        if number in folders:
            raise PlotError(f"{bench_folder}: two folders for sample {number}, more than one condition in the run")
        folders[number] = os.path.join(bench_folder, name)

    expected = set(range(1, samples + 1))
    missing = sorted(expected - set(folders))
    if missing:
        raise PlotError(f"{bench_folder}: no folder for sample {', '.join(map(str, missing))} of {samples}")
    extra = sorted(set(folders) - expected)
    if extra:
        raise PlotError(f"{bench_folder}: sample {', '.join(map(str, extra))} beyond the {samples} expected")
    return [folders[number] for number in sorted(expected)]


def phase_errors(spec_folder, samples):
    values = []
    for number, folder in enumerate(sample_folders(spec_folder, samples), 1):
        try:
            post = records.read_post(folder, "tran")
        except records.RecordError as error:
            raise PlotError(f"sample {number}: {error}") from None
        codes = list(post.figures)
        if len(codes) != 1:
            raise PlotError(f"sample {number}: {len(codes)} codes measured in {folder}, expected one")
        text = post.value(codes[0], FIGURE)
        if text is None:
            reason = (post.errors[:1] or ["no figure printed"])[0]
            raise PlotError(f"sample {number} gave no {FIGURE}: {reason}")
        values.append(float(text))
    return np.array(values)


# signoff's own figures

def signoff_bounds(spec_folder):
    """The two 3 sigma bounds that signoff printed for the mismatch row."""
    path = os.path.join(spec_folder, "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    try:
        bounds = sorted(float(row["value"]) for row in rows if row["row"] == ROW)
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: garbled, expected columns row and value with numbers") from None
    if len(bounds) != 2:
        raise PlotError(f"{path}: {len(bounds)} values of row {ROW}, expected its two 3 sigma bounds")
    return bounds


def statistics(values, bounds):
    """Mean and 3 sigma of the samples, which must agree with signoff's bounds."""
    try:
        mean, low, high = records.statistics(values)
    except records.RecordError as error:
        raise PlotError(str(error)) from None
    if not (math.isclose(low, bounds[0], abs_tol=1e-6) and math.isclose(high, bounds[1], abs_tol=1e-6)):
        raise PlotError(f"signoff gives {bounds[0]:.6g} to {bounds[1]:.6g} deg for row {ROW}, "
                        f"the samples {low:.6g} to {high:.6g} deg, so other samples were read")
    return mean, (high - low) / 2


# Plot

def draw(png, values, mean, three_sigma, title):
    low, high = mean - three_sigma, mean + three_sigma
    first = BIN_DEG * math.floor(min(values.min(), low) / BIN_DEG - 1)
    last = BIN_DEG * math.ceil(max(values.max(), high) / BIN_DEG + 1)
    edges = np.arange(first, last + BIN_DEG / 2, BIN_DEG)

    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    counts, _, _ = axes.hist(values, bins=edges, color="#1f77b4", edgecolor="white", label=f"{len(values)} seeds")
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} deg")
    axes.axvline(low, color="#d62728", linewidth=1.2, linestyle="--",
                 label=f"3 sigma about the mean, {low:.2f} to {high:.2f} deg")
    axes.axvline(high, color="#d62728", linewidth=1.2, linestyle="--")
    axes.set_xlim(edges[0], edges[-1])

    # headroom for the legend above the tallest bar
    axes.set_ylim(0, 1.8 * counts.max())
    axes.set_xlabel("phase error (deg)")
    axes.set_ylabel("seeds")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec_folder", help="the mismatch run's spec folder, holding values.csv and mc/")
    parser.add_argument("png_file")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    try:
        values = phase_errors(options.spec_folder, options.samples)
        mean, three_sigma = statistics(values, signoff_bounds(options.spec_folder))
    except PlotError as error:
        sys.exit(f"plot_mismatch: {error}")
    draw(options.png_file, values, mean, three_sigma, options.title)


if __name__ == "__main__":
    main()
