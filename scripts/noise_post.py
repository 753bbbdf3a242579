#!/usr/bin/env python3
"""Print the input-referred noise of the noise bench, integrated over the band."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from visnel.noise import SpectrumError, band_rms  # noqa: E402

BAND_HZ = (100.0, 100e3)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set, so the spectrum cannot be found")
    try:
        rms = band_rms(Path(folder) / "in_spectrum.txt", *BAND_HZ)
    except SpectrumError as error:
        sys.exit(f"error: {error}")
    print(f"in_rms_pa = {rms * 1e12:.4g}")


if __name__ == "__main__":
    main()
