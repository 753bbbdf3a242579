#!/usr/bin/env python3
"""Plot the pulse bench's waveforms from its wrdata file."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# Order of the vectors in the bench's wrdata line
COLUMNS = ("out", "vsample", "tia_out", "sample", "i_ambient", "i_led",
           "en", "en_bias", "vcm_track", "en_amp", "fb_short", "ready")
SEQUENCER = ("en", "en_bias", "vcm_track", "en_amp", "fb_short", "ready")
PHASE_COLOURS = {"bias": "tab:orange", "reset": "tab:red", "settle": "tab:purple", "ready": "tab:green"}


def read_figure(log, name):
    """The last value that the bench printed as 'name = number'."""
    try:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log.read_text())
    except OSError as error:
        sys.exit(f"error: cannot read {log}: {error}")
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        sys.exit(f"error: {log} has no number for {name}")


def spans(time, flag):
    """(start, end) of each stretch where flag is true."""
    edges = np.flatnonzero(np.diff(flag.astype(int)))
    starts = [time[0]] * bool(flag[0]) + [time[k + 1] for k in edges if not flag[k]]
    ends = [time[k + 1] for k in edges if flag[k]] + [time[-1]] * bool(flag[-1])
    return list(zip(starts, ends))


def phases(time, logic):
    """The sequencer's phases from its outputs."""
    bias = logic["en_bias"] & logic["vcm_track"] & ~logic["en_amp"]
    reset = logic["en_amp"] & logic["vcm_track"]
    settle = logic["en_amp"] & ~logic["vcm_track"] & ~logic["ready"]
    flags = {"bias": bias, "reset": reset, "settle": settle, "ready": logic["ready"]}
    return {name: spans(time, flag) for name, flag in flags.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="pulse_wave.txt from the pulse bench")
    parser.add_argument("png")
    parser.add_argument("--log", help="the bench's run.log (default: beside the waves)")
    parser.add_argument("--title", default="pulse bench, tt")
    args = parser.parse_args()
    try:
        data = np.loadtxt(args.waves)
    except (OSError, ValueError) as error:
        sys.exit(f"error: cannot read {args.waves}: {error}")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        sys.exit(f"error: {args.waves} has {data.shape} values, expected {2 * len(COLUMNS)} columns")
    log = Path(args.log) if args.log else Path(args.waves).with_name("run.log")
    gain = read_figure(log, "gain_kohm")
    ready_us = read_figure(log, "ready_us")

    time = data[:, 0] * 1e6
    trace = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    high = trace["en"].max()
    logic = {name: trace[name] > high / 2 for name in (*SEQUENCER, "sample")}
    figure, (current, analog, digital) = plt.subplots(
        3, 1, sharex=True, figsize=(7, 6.2), gridspec_kw={"height_ratios": [1, 2.2, 1.6]})

    # PHASES
    for name, stretches in phases(time, logic).items():
        for start, end in stretches:
            for axis in (current, analog, digital):
                axis.axvspan(start, end, color=PHASE_COLOURS[name], alpha=0.12, lw=0)
            current.text((start + end) / 2, 1.02, name, transform=current.get_xaxis_transform(),
                         ha="center", va="bottom", fontsize=7, color=PHASE_COLOURS[name])

    # PHOTOCURRENT
    ambient = trace["i_ambient"] * 1e6
    photo = ambient + trace["i_led"] * 1e6
    current.plot(time, photo, color="black", lw=1, label="ambient and LED")
    current.plot(time, ambient, color="black", lw=0.8, ls="--", label="ambient")
    current.set_ylabel("photocurrent (uA)", fontsize=8)
    current.legend(loc="upper left", fontsize=7)
    current.set_ylim(0, photo.max() * 1.25)
    current.set_title(args.title, fontsize=10, pad=14)
    current.grid(alpha=0.3)

    # OUTPUT AND SAMPLES
    for name, (start, end) in zip(("ambient", "pulse"), spans(time, logic["sample"])):
        analog.axvspan(start, end, color="grey", alpha=0.3, lw=0)
        analog.text((start + end) / 2, 0.97, f"{name}\nsample", transform=analog.get_xaxis_transform(),
                    ha="center", va="top", fontsize=7)
    analog.plot(time, trace["tia_out"], label="tia_out", lw=1)
    analog.plot(time, trace["out"], label="out", lw=1)
    analog.plot(time, trace["vsample"], label="ADC capacitor", lw=1)
    analog.text(43, 0.05, f"gain {gain:.1f} kOhm\nready {ready_us:.2f} us after en",
                transform=analog.get_xaxis_transform(), ha="center", va="bottom", fontsize=8,
                bbox={"facecolor": "white", "edgecolor": "grey", "alpha": 0.9})
    analog.set_ylabel("V")
    analog.legend(loc="upper left", fontsize=7)
    analog.grid(alpha=0.3)

    # SEQUENCER
    for row, name in enumerate(reversed(SEQUENCER)):
        digital.plot(time, row + 0.8 * trace[name] / high, color="black", lw=0.8)
    digital.set_yticks(np.arange(len(SEQUENCER)) + 0.4, list(reversed(SEQUENCER)), fontsize=7)
    digital.set_ylim(-0.2, len(SEQUENCER))
    digital.set_xlabel("time (us)")

    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
