"""Input-referred noise of the Visnel front end, term by term.

Every density is in A^2/Hz at the photodiode input. The parameters come from
the block runs of the model bench at one corner (visnel/model_bench.py).
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from visnel.noise import SpectrumError, integrate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BAND = (100.0, 100e3)


class ModelError(ValueError):
    """A block run that is missing, garbled or out of range."""


# READING BLOCK RUNS

def read_table(path, columns):
    """Return the rows of a wrdata file as an array of the given column count."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: block run output is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} rows, at least 2 are needed")
    table = np.array(rows)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path}: frequency column is not positive and rising")
    return table


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: block run log is missing")
    return path.read_text()


def read_figures(text, names, source="log"):
    """Return {name: value} for lines 'name = number' of an ngspice log."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if name in names:
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ModelError(f"{source}: unreadable value in {line.strip()!r}") from None
            if not math.isfinite(found[name]):
                raise ModelError(f"{source}: non-finite value in {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure for {', '.join(missing)}")
    return found


# DEVICE NOISE

@dataclass
class DeviceNoise:
    """Drain-current noise S_id(f) = white + flicker / f^exponent, in A^2/Hz."""
    gm: float
    white: float
    flicker: float
    exponent: float

    def thermal(self, frequency):
        return np.full_like(np.asarray(frequency, dtype=float), self.white)

    def one_over_f(self, frequency):
        return self.flicker / np.asarray(frequency, dtype=float) ** self.exponent

    def density(self, frequency):
        return self.thermal(frequency) + self.one_over_f(frequency)


def fit_device_noise(frequency, density, gm):
    """Fit white + flicker / f^exponent to a drain-current noise density (A/rtHz).

    For each exponent on a fine grid the two amplitudes follow by least squares
    on the relative error, and the best exponent is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 4 or np.any(power <= 0):
        raise ModelError("device noise spectrum is too short or not positive")
    best = None
    for exponent in np.arange(0.6, 1.401, 0.002):
        basis = np.stack([np.ones_like(frequency), frequency ** -exponent], axis=1) / power[:, None]
        amplitudes, *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        if np.any(amplitudes < 0):
            continue
        error = np.sum((basis @ amplitudes - 1.0) ** 2)
        if best is None or error < best[0]:
            best = (error, amplitudes, exponent)
    if best is None:
        raise ModelError("device noise spectrum has no white-plus-flicker fit")
    error, (white, flicker), exponent = best
    worst = np.max(np.abs(white + flicker / frequency ** exponent - power) / power)
    if worst > 0.1:
        raise ModelError(f"white-plus-flicker fit misses the device spectrum by {worst:.0%}")
    return DeviceNoise(gm=float(gm), white=float(white), flicker=float(flicker), exponent=float(exponent))


# PARAMETERS

@dataclass
class Parameters:
    corner: str
    temp_c: float
    rf: float                 # feedback resistance, ohm
    cf: float                 # feedback capacitance, F
    ctot: float               # capacitance at iin seen by the OTA's input noise, F
    g_shunt: float            # photodiode shunt conductance, S
    pair: list                # DeviceNoise of the two input devices
    mirror: list              # DeviceNoise of the two mirror devices
    gds_pair: float
    gds_mirror: float
    follower: list            # [frequency, input-referred density V/rtHz] of the follower's block run
    follower_gain: list       # [frequency, real, imaginary] of the follower's block run
    held_vcm: list            # [frequency, density V/rtHz] of the held vcm node
    transistors: list         # [frequency, input-referred density A/rtHz] of the core's .noise
    transimpedance: list      # [frequency, real, imaginary] out over photocurrent, closed loop
    vcm_transfer: list        # [frequency, real, imaginary] out over vcm, closed loop
    sampling_gain: list       # [frequency, real, imaginary] ADC sample over out, switch closed
    supply_vdda: list         # [frequency, real, imaginary] vdda to out
    supply_vddd: list         # [frequency, real, imaginary] vddd to out
    reset_step: float         # out step that the reset switch injects at release, V
    release_tau: float        # settling time constant of the loop after release, s
    held_lines: dict = field(default_factory=dict)   # name: [capacitance F, gain to out]
    release_step: float = 0.0  # out step as the held lines are released, V

    @property
    def kelvin(self):
        return self.temp_c + 273.15

    @property
    def gm_pair(self):
        return sum(device.gm for device in self.pair) / len(self.pair)

    def to_json(self, path):
        data = asdict(self)
        Path(path).write_text(json.dumps(data, indent=1))

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: model parameters are missing")
        try:
            data = json.loads(path.read_text())
            data["pair"] = [DeviceNoise(**device) for device in data["pair"]]
            data["mirror"] = [DeviceNoise(**device) for device in data["mirror"]]
            return cls(**data)
        except (ValueError, TypeError, KeyError) as error:
            raise ModelError(f"{path}: garbled model parameters ({error})") from None


def interpolate_density(table, frequency):
    """Power density of a [frequency, density] table, interpolated on log frequency."""
    table = np.asarray(table, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < table[0, 0] * (1 - 1e-9) or frequency.max() > table[-1, 0] * (1 + 1e-9):
        raise ModelError(f"frequency {frequency.min():g} to {frequency.max():g} Hz is outside the block run")
    return np.interp(np.log(frequency), np.log(table[:, 0]), table[:, 1] ** 2)


def offset_sigma(p):
    """rms of the output offset that the hold capacitors sample at each release, V."""
    return math.sqrt(sum(gain ** 2 * BOLTZMANN * p.kelvin / capacitance
                         for capacitance, gain in p.held_lines.values()))


def reset_injection(p, time_after_release):
    """What is left at out of the reset switch's injection, V."""
    time_after_release = np.asarray(time_after_release, dtype=float)
    if np.any(time_after_release < 0):
        raise ModelError("a sample is taken before the release")
    if not p.release_tau > 0:
        raise ModelError(f"release settling time constant is {p.release_tau:g} s, not positive")
    return p.reset_step * np.exp(-time_after_release / p.release_tau)


# TERMS

def admittance_squared(p, frequency):
    """|Y|^2 of iin to ground, which refers an OTA input voltage to a current."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return (1 / p.rf + p.g_shunt) ** 2 + (omega * p.ctot) ** 2


def feedback_impedance_squared(p, frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return p.rf ** 2 / (1 + (omega * p.rf * p.cf) ** 2)


def rf_term(p, frequency):
    return np.full_like(np.asarray(frequency, dtype=float), 4 * BOLTZMANN * p.kelvin / p.rf)


def ota_voltage_thermal(p, frequency):
    """Channel thermal noise of the pair and mirror at the OTA input, V^2/Hz."""
    return sum(device.thermal(frequency) for device in p.pair + p.mirror) / p.gm_pair ** 2


def ota_voltage_flicker(p, frequency):
    """Flicker noise of the pair and mirror at the OTA input, V^2/Hz."""
    return sum(device.one_over_f(frequency) for device in p.pair + p.mirror) / p.gm_pair ** 2


def ota_thermal_term(p, frequency):
    return ota_voltage_thermal(p, frequency) * admittance_squared(p, frequency)


def ota_flicker_term(p, frequency):
    return ota_voltage_flicker(p, frequency) * admittance_squared(p, frequency)


def follower_term(p, frequency):
    return interpolate_density(p.follower, frequency) / feedback_impedance_squared(p, frequency)


def held_term(p, frequency):
    return interpolate_density(p.held_vcm, frequency) * admittance_squared(p, frequency)


def shunt_term(p, frequency):
    return np.full_like(np.asarray(frequency, dtype=float), 4 * BOLTZMANN * p.kelvin * p.g_shunt)


TERMS = {
    "rf": ("Rf, 4kT/Rf", rf_term),
    "ota_thermal": ("OTA channel thermal", ota_thermal_term),
    "ota_flicker": ("OTA flicker", ota_flicker_term),
    "follower": ("follower and its held lines", follower_term),
    "held": ("held vcm", held_term),
    "shunt": ("photodiode shunt", shunt_term),
}


def spectrum(p, frequency):
    """Return {term: density in A^2/Hz} and the total."""
    terms = {key: function(p, frequency) for key, (_, function) in TERMS.items()}
    return terms, sum(terms.values())


def band_grid(f_low, f_high, points_per_decade=200):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(decades * points_per_decade) + 1)


def integrated_noise(p, f_low=BAND[0], f_high=BAND[1]):
    """Return {term: rms A} and the total rms over the band."""
    frequency = band_grid(f_low, f_high)
    terms, total = spectrum(p, frequency)
    rms = {key: integrate(list(frequency), list(np.sqrt(density)), f_low, f_high) for key, density in terms.items()}
    return rms, integrate(list(frequency), list(np.sqrt(total)), f_low, f_high)


def transistor_noise(p, f_low=BAND[0], f_high=BAND[1]):
    table = np.asarray(p.transistors, dtype=float)
    try:
        return integrate(list(table[:, 0]), list(table[:, 1]), f_low, f_high)
    except SpectrumError as error:
        raise ModelError(f"transistor noise spectrum: {error}") from None


def error_db(model_rms, transistor_rms):
    """|model - transistors| in dB of rms noise."""
    if model_rms <= 0 or transistor_rms <= 0:
        raise ModelError("integrated noise is not positive")
    return abs(20 * math.log10(model_rms / transistor_rms))
