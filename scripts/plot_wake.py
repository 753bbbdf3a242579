#!/usr/bin/env python3
"""Plot the first wake of the wake bench against time from its enable edge."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["time", "out", "en", "ready"]
BAND_V = 3e-3
READY_TOLERANCE_US = 0.05


class WaveError(Exception):
    pass


def read_waves(path):
    """Time (s), out, en and ready (V) from the bench's wake_first.txt."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise WaveError(f"{path} is empty")
    if lines[0].split() != HEADER:
        raise WaveError(f"{path} does not begin with the header '{' '.join(HEADER)}'")
    try:
        data = np.loadtxt(lines[1:], ndmin=2) if len(lines) > 1 else np.empty((0, len(HEADER)))
    except ValueError as error:
        raise WaveError(f"{path} has a line that is not {len(HEADER)} numbers ({error})") from error
    if data.shape[1] != len(HEADER) or len(data) < 2:
        raise WaveError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {len(HEADER)} columns")
    if not np.isfinite(data).all() or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path} has a value that is not finite or a time that does not rise")
    return data.T


def first_rise(time, signal, level):
    """Time of the first upward crossing of level, interpolated linearly."""
    for k in range(len(time) - 1):
        if signal[k] < level <= signal[k + 1]:
            step = (level - signal[k]) / (signal[k + 1] - signal[k])
            return float(time[k] + step * (time[k + 1] - time[k]))
    raise WaveError(f"the signal never rises through {level:g} V")


def first_figure(log, name):
    """The first value that the bench printed as 'name = number', which belongs to the first wake."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise WaveError(f"cannot read {log}: {error.strerror}") from error
    found = re.search(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if not found:
        raise WaveError(f"{log} has no line '{name} = number'")
    try:
        return float(found.group(1))
    except ValueError as error:
        raise WaveError(f"{log} gives {name} as '{found.group(1)}', which is not a number") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wake_first.txt from the wake bench")
    parser.add_argument("png")
    parser.add_argument("--log", help="the bench's run.log (default: beside the waves)")
    parser.add_argument("--title", default="wake bench, first wake, extracted core")
    args = parser.parse_args()
    log = Path(args.log) if args.log else Path(args.waves).with_name("run.log")

    # WAVES AND FIGURES
    try:
        time, out, en, ready = read_waves(args.waves)
        high = en.max()
        en_edge = first_rise(time, en, high / 2)
        after_edge = time >= en_edge
        waves_ready_us = (first_rise(time[after_edge], ready[after_edge], high / 2) - en_edge) * 1e6
        final_v = first_figure(log, "final_v")
        settle_us = first_figure(log, "settle_us")
        ready_us = first_figure(log, "ready_us")
    except WaveError as error:
        sys.exit(f"error: {error}")
    if abs(waves_ready_us - ready_us) > READY_TOLERANCE_US:
        sys.exit(f"error: ready rises {waves_ready_us:.3f} us after en in {args.waves} but {log} gives "
                 f"{ready_us:.3f} us, so the two files are not from the same run")

    time_us = (time - en_edge) * 1e6
    figure, (analog, error_axis, digital) = plt.subplots(
        3, 1, sharex=True, figsize=(7, 6.2), gridspec_kw={"height_ratios": [2, 1.6, 1]})

    # OUTPUT
    analog.plot(time_us, out, color="tab:blue", lw=1, label="out")
    analog.axhspan(final_v - BAND_V, final_v + BAND_V, color="tab:green", alpha=0.3, lw=0,
                   label=f"final value {final_v:.4f} V, ±3 mV")
    analog.set_ylabel("out (V)")
    analog.set_title(args.title, fontsize=10)
    analog.legend(loc="lower right", fontsize=7)

    # ERROR AGAINST THE FINAL VALUE
    error_axis.plot(time_us, (out - final_v) * 1e3, color="tab:blue", lw=1)
    error_axis.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="tab:green", alpha=0.3, lw=0)
    error_axis.set_ylim(-15, 15)
    error_axis.set_ylabel("out - final (mV)")

    # MARKS
    for axis in (analog, error_axis, digital):
        axis.axvline(settle_us, color="tab:green", lw=0.9, ls="--")
        axis.axvline(ready_us, color="black", lw=0.9, ls=":")
        axis.grid(alpha=0.3)
    error_axis.text(settle_us, 13, f" settled to 3 mV\n {settle_us:.2f} us", fontsize=7, va="top",
                    color="tab:green")
    error_axis.text(ready_us, -13, f" ready\n {ready_us:.2f} us", fontsize=7, va="bottom")

    # SEQUENCER PORTS
    digital.plot(time_us, 1.2 + en / high, color="black", lw=0.9)
    digital.plot(time_us, ready / high, color="black", lw=0.9)
    digital.set_yticks([0.5, 1.7], ["ready", "en"], fontsize=8)
    digital.set_ylim(-0.2, 2.4)
    digital.set_xlabel("time from the enable edge (us)")
    digital.set_xlim(time_us[0], time_us[-1])

    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
