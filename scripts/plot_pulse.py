#!/usr/bin/env python3
"""Plot the pulse bench's waveforms from its wrdata file."""

import argparse
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("out", "vsample", "tia_out", "en", "ready")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="pulse_wave.txt from the pulse bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="pulse bench, tt, schematic")
    args = parser.parse_args()
    try:
        data = np.loadtxt(args.waves)
    except (OSError, ValueError) as error:
        sys.exit(f"error: cannot read {args.waves}: {error}")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        sys.exit(f"error: {args.waves} has {data.shape} values, expected {2 * len(COLUMNS)} columns")
    time_us = data[:, 0] * 1e6
    trace = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}

    figure, (analog, digital) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                             gridspec_kw={"height_ratios": [3, 1]})
    analog.plot(time_us, trace["tia_out"], label="tia_out")
    analog.plot(time_us, trace["out"], label="out")
    analog.plot(time_us, trace["vsample"], label="ADC capacitor")
    analog.set_ylabel("V")
    analog.legend(loc="upper left", fontsize=8)
    analog.grid(alpha=0.3)
    analog.set_title(args.title, fontsize=10)
    digital.plot(time_us, trace["en"], label="en")
    digital.plot(time_us, trace["ready"], label="ready")
    digital.set_xlabel("time (us)")
    digital.set_ylabel("V")
    digital.legend(loc="upper left", fontsize=8)
    digital.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
