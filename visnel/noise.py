"""Integrated noise from an ngspice noise spectrum.

The spectrum is the text that ngspice's wrdata writes for one noise vector:
a frequency column followed by the density (V/sqrt(Hz) or A/sqrt(Hz)), with
no header line (wr_vecnames unset). The band integral of the power density is
taken piecewise as a power law between samples, which is exact for white and
1/f segments and close to exact for the roll-off of a single pole.
"""

import math
from pathlib import Path


class SpectrumError(ValueError):
    """A spectrum that is missing, garbled or does not cover the band."""


def read_wrdata(path, column=1):
    """Return (frequencies, densities) from a wrdata file.

    column counts from zero after the frequency column is taken as column 0,
    so the default reads the first vector that wrdata wrote.
    """
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such spectrum file")
    frequencies = []
    densities = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) <= column:
                raise SpectrumError(f"{path}:{number}: expected at least {column + 1} columns, found {len(fields)}")
            try:
                frequency = float(fields[0])
                density = float(fields[column])
            except ValueError:
                raise SpectrumError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not (math.isfinite(frequency) and math.isfinite(density)):
                raise SpectrumError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            if frequency <= 0:
                raise SpectrumError(f"{path}:{number}: frequency {frequency} is not positive")
            if density < 0:
                raise SpectrumError(f"{path}:{number}: negative density {density}")
            if frequencies and frequency <= frequencies[-1]:
                raise SpectrumError(
                    f"{path}:{number}: frequency {frequency} does not rise above {frequencies[-1]}")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 2:
        raise SpectrumError(f"{path}: spectrum has {len(frequencies)} points, at least 2 are needed")
    return frequencies, densities


def _segment_power(f1, f2, p1, p2):
    # Power-law segment p = p1 (f / f1)^k, integrated from f1 to f2
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (f2 - f1)
    k = math.log(p2 / p1) / math.log(f2 / f1)
    if abs(k + 1) < 1e-9:
        return p1 * f1 * math.log(f2 / f1)
    return p1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)


def _power_at(f, fa, fb, pa, pb):
    # Power-law interpolation of the power density inside one segment
    if pa <= 0 or pb <= 0:
        return pa + (pb - pa) * (f - fa) / (fb - fa)
    k = math.log(pb / pa) / math.log(fb / fa)
    return pa * (f / fa) ** k


def integrate(frequencies, densities, f_low, f_high):
    """Return the rms value of a density spectrum over a band.

    The band may be given in either order. It must lie inside the spectrum.
    """
    if len(frequencies) != len(densities):
        raise SpectrumError("frequency and density columns differ in length")
    if len(frequencies) < 2:
        raise SpectrumError("spectrum has fewer than 2 points")
    for a, b in zip(frequencies, frequencies[1:]):
        if b <= a:
            raise SpectrumError(f"frequency column is not rising at {b}")
    f_low, f_high = sorted((float(f_low), float(f_high)))
    if f_low == f_high:
        raise SpectrumError(f"band {f_low} to {f_high} Hz is empty")
    first, last = frequencies[0], frequencies[-1]
    tolerance = 1e-9
    if f_low < first * (1 - tolerance) or f_high > last * (1 + tolerance):
        raise SpectrumError(
            f"band {f_low:g} to {f_high:g} Hz is not covered by the spectrum ({first:g} to {last:g} Hz)")
    f_low = max(f_low, first)
    f_high = min(f_high, last)

    power = [d * d for d in densities]
    total = 0.0
    for i in range(len(frequencies) - 1):
        fa, fb = frequencies[i], frequencies[i + 1]
        if fb <= f_low or fa >= f_high:
            continue
        lo, hi = max(fa, f_low), min(fb, f_high)
        plo = _power_at(lo, fa, fb, power[i], power[i + 1])
        phi = _power_at(hi, fa, fb, power[i], power[i + 1])
        total += _segment_power(lo, hi, plo, phi)
    return math.sqrt(total)


def band_rms(path, f_low, f_high, column=1):
    """Read a wrdata spectrum and return its rms over the band."""
    frequencies, densities = read_wrdata(path, column)
    return integrate(frequencies, densities, f_low, f_high)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="rms of an ngspice noise spectrum over a band")
    parser.add_argument("spectrum", help="wrdata output: frequency and density columns")
    parser.add_argument("--band", nargs=2, type=float, default=(100.0, 100e3), metavar=("F1", "F2"))
    parser.add_argument("--scale", type=float, default=1.0, help="multiply the rms by this before printing")
    parser.add_argument("--name", default="rms", help="figure name to print")
    args = parser.parse_args(argv)
    try:
        rms = band_rms(args.spectrum, *args.band)
    except SpectrumError as error:
        parser.exit(2, f"error: {error}\n")
    print(f"{args.name} = {rms * args.scale:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
