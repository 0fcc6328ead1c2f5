"""Plots the mixer gate waveforms of one tran or startup raw file for the docs."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, ".")
from spurquad import raw


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw_file")
    parser.add_argument("png_file")
    parser.add_argument("--from-ns", type=float, default=55.0)
    parser.add_argument("--to-ns", type=float, default=60.0)
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    try:
        data = raw.read(options.raw_file)
        time = data.vector("time") * 1e9
        i = data.vector("v(lo_ip)") - data.vector("v(lo_in)")
        q = data.vector("v(lo_qp)") - data.vector("v(lo_qn)")
    except raw.RawError as error:
        sys.exit(f"plot_waves: {error}")
    if time[0] > options.from_ns or time[-1] < options.to_ns:
        sys.exit(f"plot_waves: {options.raw_file} covers {time[0]:.1f} to {time[-1]:.1f} ns, "
                 f"short of {options.from_ns:g} to {options.to_ns:g} ns")
    shown = (time >= options.from_ns) & (time <= options.to_ns)

    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    axes.plot(time[shown], 1e3 * i[shown], label="I (lo_ip - lo_in)")
    axes.plot(time[shown], 1e3 * q[shown], label="Q (lo_qp - lo_qn)")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mV")
    axes.set_title(options.title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(options.png_file)


if __name__ == "__main__":
    main()
