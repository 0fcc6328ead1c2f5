"""Plots enable and the I and Q outputs after enable, from one start of the startup bench."""

import argparse
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spurquad import raw, waves

STARTS = ("i_alone", "q_alone", "in_phase", "q_ahead")


class PlotError(Exception):
    pass


def load_start(folder, start, before_ns, after_ns):
    """Time from enable (ns), en (V), and the I and Q differential outputs (mV) around enable."""
    if start not in STARTS:
        raise PlotError(f"unknown start {start!r}, expected one of {', '.join(STARTS)}")
    data = raw.read(os.path.join(folder, f"startup_{start}.raw"))
    time = data.vector("time")
    en = data.vector("v(en)")
    i = data.vector("v(lo_ip)") - data.vector("v(lo_in)")
    q = data.vector("v(lo_qp)") - data.vector("v(lo_qn)")

    # en settles at the supply, and its half-way crossing is the bench's moment of enable
    try:
        enabled = waves.level_crossing(time, en, en[-1] / 2)
    except waves.MeasureError as error:
        raise PlotError(f"{data.path}: en {error}") from None

    after = (time - enabled) * 1e9
    if after[0] > -before_ns or after[-1] < after_ns:
        raise PlotError(f"{data.path}: the run covers {after[0]:.1f} to {after[-1]:.1f} ns from enable, "
                        f"short of {-before_ns:g} to {after_ns:g} ns")
    shown = (after >= -before_ns) & (after <= after_ns)
    return after[shown], en[shown], 1e3 * i[shown], 1e3 * q[shown]


def draw(png, after, en, i, q, title):
    figure, (enable_axes, axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 2.6), dpi=100,
                                               gridspec_kw={"height_ratios": [1, 3]})
    enable_axes.plot(after, en, color="0.3", linewidth=1)
    enable_axes.set_ylabel("en (V)", fontsize=8)
    enable_axes.tick_params(labelsize=8)
    enable_axes.grid(alpha=0.3)
    enable_axes.set_title(title, fontsize=9)

    axes.plot(after, i, linewidth=0.8, label="I (lo_ip - lo_in)")
    axes.plot(after, q, linewidth=0.8, label="Q (lo_qp - lo_qn)")
    limit = 1.45 * max(float(np.max(np.abs(i))), float(np.max(np.abs(q))))
    axes.set_ylim(-limit, limit)
    axes.set_xlim(after[0], after[-1])
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("mV")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right", ncol=2)

    figure.tight_layout(pad=0.4)
    save_small(figure, png)
    plt.close(figure)


def save_small(figure, png):
    """Writes the figure as a PNG of at most 64 colours."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=64).save(png, optimize=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the startup bench's run folder, holding startup_<start>.raw")
    parser.add_argument("png_file")
    parser.add_argument("--start", default="i_alone", choices=STARTS)
    parser.add_argument("--before-ns", type=float, default=2.0)
    parser.add_argument("--after-ns", type=float, default=20.0)
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    try:
        traces = load_start(options.folder, options.start, options.before_ns, options.after_ns)
    except (PlotError, raw.RawError) as error:
        sys.exit(f"plot_startup: {error}")
    draw(options.png_file, *traces, options.title)


if __name__ == "__main__":
    main()
