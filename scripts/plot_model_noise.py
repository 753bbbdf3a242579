#!/usr/bin/env python3
"""Plot the noise model's input-referred terms against the transistors' .noise at one corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from visnel.model import (TERMS, ModelError, Parameters, band_grid, integrated_noise, spectrum,  # noqa: E402
                          transistor_noise)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.json from the model bench")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        p = Parameters.from_json(args.parameters)
        frequency = band_grid(100.0, 100e3, 50)
        terms, total = spectrum(p, frequency)
        rms, model_rms = integrated_noise(p)
        transistor_rms = transistor_noise(p)
    except ModelError as error:
        parser.exit(2, f"error: {error}\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    transistors = np.asarray(p.transistors)
    inside = (transistors[:, 0] >= 100) & (transistors[:, 0] <= 100e3)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.loglog(transistors[inside, 0], transistors[inside, 1] * 1e12, color="black", linewidth=2.5, alpha=0.35,
                label=f"transistors, .noise ({transistor_rms * 1e12:.1f} pA)")
    axis.loglog(frequency, np.sqrt(total) * 1e12, color="black", linestyle="--",
                label=f"model total ({model_rms * 1e12:.1f} pA)")
    for key, (label, _) in TERMS.items():
        if rms[key] < 1e-12:
            continue
        axis.loglog(frequency, np.sqrt(terms[key]) * 1e12, label=f"{label} ({rms[key] * 1e12:.1f} pA)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/rtHz)")
    axis.set_title(f"noise model by term, {p.corner}, extracted core; rms over 100 Hz to 100 kHz", fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)
    plt.close(figure)
    print(f"plot: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
