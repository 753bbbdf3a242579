#!/usr/bin/env python3
"""Plot the ac bench's transimpedance against frequency at each corner."""

import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
AMBIENT = "transimpedance_1u.txt"
FULL_SCALE = "transimpedance_3u.txt"
HEADER = ["frequency", "zt_curve"]
REFERENCE_HZ = 1e3
HALF_POWER = 0.70711  # the bench's own f3db level


class CurveError(Exception):
    pass


def read_curve(path):
    """Frequency (Hz) and transimpedance (kOhm) from one wrdata file of the bench."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise CurveError(f"{path} is empty")
    if lines[0].split() != HEADER:
        raise CurveError(f"{path} does not begin with the header '{' '.join(HEADER)}'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2) if len(lines) > 1 else np.empty((0, 2))
    except ValueError as error:
        raise CurveError(f"{path} has a line that is not two numbers ({error})") from error
    if data.shape[1] != 2 or len(data) < 2:
        raise CurveError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected two columns")
    frequency, transimpedance = data.T
    if not np.isfinite(data).all() or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path} has a value that is not finite or a frequency that does not rise from above 0")
    return frequency, transimpedance


def value_at(frequency, transimpedance, at):
    """Transimpedance at one frequency, interpolated linearly as ngspice's find at does."""
    if not frequency[0] <= at <= frequency[-1]:
        raise CurveError(f"{at:g} Hz is outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(at, frequency, transimpedance))


def bandwidth(frequency, transimpedance):
    """First frequency above 1 kHz where the response falls through 0.70711 of its 1 kHz value."""
    ratio = transimpedance / value_at(frequency, transimpedance, REFERENCE_HZ)
    start = int(np.searchsorted(frequency, REFERENCE_HZ))
    for k in range(start, len(frequency) - 1):
        if ratio[k] >= HALF_POWER > ratio[k + 1]:
            step = (HALF_POWER - ratio[k]) / (ratio[k + 1] - ratio[k])
            return float(frequency[k] + step * (frequency[k + 1] - frequency[k]))
    raise CurveError("the response never falls to -3 dB of its 1 kHz value within the sweep")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the bench's run folder, which holds one folder a corner (spec/ac)")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--title", default="ac bench, extracted core")
    args = parser.parse_args()

    # CURVES
    curves = {}
    try:
        for corner in args.corners:
            folder = Path(args.runs) / corner
            frequency, ambient = read_curve(folder / AMBIENT)
            full_frequency, full_scale = read_curve(folder / FULL_SCALE)
            at_reference = value_at(frequency, ambient, REFERENCE_HZ)
            curves[corner] = (frequency, ambient, full_frequency, full_scale, at_reference,
                              bandwidth(frequency, ambient))
    except CurveError as error:
        sys.exit(f"error: {error}")

    # PLOT
    figure, axis = plt.subplots(figsize=(7, 4.6))
    for corner, (frequency, ambient, full_frequency, full_scale, at_reference, f3db) in curves.items():
        colour = COLOURS.get(corner)
        label = f"{corner}: {at_reference:.1f} kOhm at 1 kHz, -3 dB at {f3db / 1e3:.1f} kHz"
        line, = axis.loglog(frequency, ambient, color=colour, lw=1.2, label=label)
        axis.loglog(full_frequency, full_scale, color=line.get_color(), lw=0.8, ls="--")
        axis.plot(REFERENCE_HZ, at_reference, "o", color=line.get_color(), ms=5)
        axis.plot(f3db, HALF_POWER * at_reference, "v", color=line.get_color(), ms=6)
    axis.plot([], [], color="grey", lw=1.2, label="1 uA ambient")
    axis.plot([], [], color="grey", lw=0.8, ls="--", label="3 uA full scale")
    axis.plot([], [], "o", color="grey", ms=5, label="1 kHz value")
    axis.plot([], [], "v", color="grey", ms=6, label="-3 dB point")

    axis.set_ylim(0.1, 300)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance, iin to out (kOhm)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(which="major", alpha=0.4)
    axis.grid(which="minor", alpha=0.12)
    axis.legend(loc="lower left", fontsize=7, title="figures at 1 uA ambient", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
