#!/usr/bin/env python3
"""Group the per-device input-referred noise of a noise run into budget terms."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^inoise_total([._]\S+)\s*=\s*(\S+)\s*$")

# TERMS
# First match wins. Flicker of the OTA is split from its channel noise.
TERMS = [
    ("rf", "Rf, 4kT/R", re.compile(r"\.xfeedback\.xrf")),
    ("reset", "reset path, off", re.compile(r"\.xfeedback\.")),
    ("ota_flicker", "OTA flicker", re.compile(r"\.xota\..*\.1overf$")),
    ("ota_white", "OTA thermal and other", re.compile(r"\.xota\.")),
    ("fvf", "FVF, all devices", re.compile(r"\.xfvf\.")),
    ("bias", "bias and held lines", re.compile(r"\.xbias\.")),
    ("photodiode", "photodiode shunt", re.compile(r"\.xdiode\.")),
    ("bench", "ADC input, buffers, wiring", re.compile(r".")),
]

BLOCK = re.compile(r"\.xcore\.x(feedback|ota|fvf|bias)\.|\.xcore\.xtia\.x(feedback|ota)\.")
MOS_PART = re.compile(r"\.(1overf|id|igb|igd|igs|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|corl)$")
RESISTOR_PART = re.compile(r"_(thermal|1overf)$")


class NoiseLogError(ValueError):
    pass


def read_terms(text):
    """Return {key: variance in A^2} and the total variance from ngspice's print of noise2."""
    total = None
    parts = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if line.strip().startswith("inoise_total =") and total is None:
            try:
                total = float(line.split("=", 1)[1])
            except ValueError:
                raise NoiseLogError(f"unreadable total in {line.strip()!r}") from None
            continue
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        try:
            rms = float(value)
        except ValueError:
            raise NoiseLogError(f"unreadable value in {line.strip()!r}") from None
        parts.append((name, rms))
    if total is None:
        raise NoiseLogError("no inoise_total line, so the noise run did not finish")
    if not parts:
        raise NoiseLogError("no per-device lines, so the noise run kept no contributions")

    variance = {key: 0.0 for key, _, _ in TERMS}
    for name, rms in parts:
        flicker = name.endswith(".1overf")
        part = MOS_PART.search(name) if name.startswith(".m.") else RESISTOR_PART.search(name)
        if part and not flicker:
            continue
        if name.startswith(".m.") and ".xcore." in name and not BLOCK.search(name):
            # An extracted core names its devices by number, so no block can be told.
            raise NoiseLogError(f"device {name.lstrip('.')} of the core belongs to no block; split the noise on the schematic")
        for key, _, pattern in TERMS:
            if pattern.search(name):
                # a device total already holds its flicker, so a flicker line
                # counts only where it is a term of its own
                if flicker and key != "ota_flicker":
                    break
                variance[key] += rms * rms
                break
    flicker_ota = variance["ota_flicker"]
    variance["ota_white"] = max(variance["ota_white"] - flicker_ota, 0.0)
    return variance, total * total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("error: SIGNOFF_DIR is not set, so the run's log cannot be found")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"error: {log} is missing")
    try:
        variance, total = read_terms(log.read_text())
    except NoiseLogError as error:
        sys.exit(f"error: {log}: {error}")
    print(f"{'term':28s} {'pA rms':>8s} {'share':>7s}")
    for key, label, _ in TERMS:
        share = variance[key] / total * 100
        print(f"{label:28s} {math.sqrt(variance[key]) * 1e12:8.1f} {share:6.1f}%")
    print(f"{'sum of terms':28s} {math.sqrt(sum(variance.values())) * 1e12:8.1f}")
    print(f"{'noise run total':28s} {math.sqrt(total) * 1e12:8.1f}")
    for key, _, _ in TERMS:
        print(f"term_{key}_pa = {math.sqrt(variance[key]) * 1e12:.4g}")
    print(f"rf_share_pct = {variance['rf'] / total * 100:.4g}")


if __name__ == "__main__":
    main()
