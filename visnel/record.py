"""Per-pulse SNR of long records of LED pulses, drawn from the noise model.

Each pulse is one wake. Its ambient and LED samples are taken at the times of
the pulse bench, and the pulse's figure is their difference.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from visnel.model import (BOLTZMANN, CHARGE, ModelError, Parameters, interpolate_density, offset_sigma,
                          ota_voltage_flicker, ota_voltage_thermal, reset_injection, rf_term, shunt_term)

# SAMPLE TIMES
# As the pulse bench takes them: the ambient sample ends at 34 us and the LED
# sample at 56 us, 16 us into a 20 us LED pulse. en rises at 5.02 us there.
AMBIENT_SAMPLE = 34e-6
LED_SAMPLE = 56e-6
ENABLE_EDGE = 5.02e-6
RELEASE_DELAY = 4.98e-6  # sequencer's release after the enable edge

ADC_CAPACITANCE = 2e-12
RECORD_SEED = 1
LOWEST_FREQUENCY = 10.0  # flicker below this is a slow drift that both samples share


@dataclass
class Ripple:
    rail: str         # vdda or vddd
    amplitude: float  # V peak
    frequency: float  # Hz

    @classmethod
    def parse(cls, text):
        try:
            rail, amplitude, frequency = text.split(":")
            ripple = cls(rail, float(amplitude), float(frequency))
        except ValueError:
            raise argparse.ArgumentTypeError(f"ripple {text!r} is not RAIL:VOLTS:HZ") from None
        if rail not in ("vdda", "vddd") or ripple.amplitude < 0 or ripple.frequency <= 0:
            raise argparse.ArgumentTypeError(f"ripple {text!r} needs vdda or vddd, a level of 0 or more and a frequency")
        return ripple


# A ripple at a whole number of cycles in the 22 us between the samples cancels
# in their difference, so the switching frequency is kept off 45.45 kHz steps.
DEFAULT_RIPPLE = [Ripple("vdda", 10e-3, 217.0), Ripple("vdda", 10e-3, 1.2e6),
                  Ripple("vddd", 100e-3, 217.0), Ripple("vddd", 100e-3, 1.2e6)]


@dataclass
class Settings:
    pulses: int = 10000
    ambient: float = 1e-6
    led: float = 2e-6
    ripple: list = field(default_factory=lambda: list(DEFAULT_RIPPLE))
    offsets: bool = True
    release: bool = True
    release_delay: float = RELEASE_DELAY
    adc_noise: bool = True
    seed: int = RECORD_SEED


# TRANSFERS

def transfer(table, frequency):
    """Complex H of a [frequency, real, imaginary] table, magnitude log-log and phase on log frequency."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise ModelError("a transfer table needs frequency, real and imaginary columns")
    phase = np.unwrap(np.arctan2(table[:, 2], table[:, 1]))
    angle = np.interp(np.log(frequency), np.log(table[:, 0]), phase)
    return magnitude(table, frequency) * np.exp(1j * angle)


def ripple_transfer(p, ripple):
    """From the ripple's rail to the ADC's sample at its frequency: supply gain to out, then sampling."""
    table = p.supply_vdda if ripple.rail == "vdda" else p.supply_vddd
    frequency = np.array([ripple.frequency])
    return complex(transfer(table, frequency)[0] * transfer(p.sampling_gain, frequency)[0])


# OUTPUT SPECTRA

def magnitude(table, frequency):
    """|H| of a [frequency, real, imaginary] or [frequency, magnitude] table, log-log."""
    table = np.asarray(table, dtype=float)
    values = np.hypot(table[:, 1], table[:, 2]) if table.shape[1] == 3 else np.abs(table[:, 1])
    if np.any(values <= 0):
        raise ModelError("a gain table holds a zero")
    if np.min(frequency) < table[0, 0] * (1 - 1e-9) or np.max(frequency) > table[-1, 0] * (1 + 1e-9):
        raise ModelError(f"frequency {np.min(frequency):g} to {np.max(frequency):g} Hz is outside the gain table")
    return np.exp(np.interp(np.log(frequency), np.log(table[:, 0]), np.log(values)))


def output_spectra(p, frequency, ambient, led):
    """{error: (density on the ADC's sampling capacitor in V^2/Hz, which samples it reaches)}.

    A current at iin reaches out through the closed loop's transimpedance, a
    voltage at the OTA input through the loop's gain from vcm, and the
    follower's own noise through the follower alone. The sampling switch and
    capacitor then filter each of them.
    """
    sampling = magnitude(p.sampling_gain, frequency) ** 2
    current = magnitude(p.transimpedance, frequency) ** 2 * sampling
    voltage = magnitude(p.vcm_transfer, frequency) ** 2 * sampling
    follower = magnitude(p.follower_gain, frequency) ** 2 * sampling
    return {
        "rf": (rf_term(p, frequency) * current, "both"),
        "shunt": (shunt_term(p, frequency) * current, "both"),
        "ota_thermal": (ota_voltage_thermal(p, frequency) * voltage, "both"),
        "ota_flicker": (ota_voltage_flicker(p, frequency) * voltage, "both"),
        "held": (interpolate_density(p.held_vcm, frequency) * voltage, "both"),
        "follower": (interpolate_density(p.follower, frequency) * follower, "both"),
        "shot_ambient": (2 * CHARGE * ambient * current, "both"),
        "shot_led": (2 * CHARGE * led * current, "led"),
    }


def variance_and_covariance(frequency, density, delay):
    """Variance of a stationary noise and its covariance between two samples delay apart.

    The covariance's integrand oscillates with a period of 1/delay in frequency,
    so it is summed on a linear grid fine against that period. Above
    100/delay it averages to nothing and is dropped.
    """
    variance = np.trapezoid(density, frequency)
    top = min(frequency[-1], 100 / delay)
    low = np.logspace(math.log10(frequency[0]), math.log10(min(0.05 / delay, top)), 400)
    high = np.arange(low[-1], top, 0.02 / delay)
    grid = np.unique(np.concatenate([low, high]))
    density_grid = np.interp(np.log(grid), np.log(frequency), density)
    covariance = np.trapezoid(density_grid * np.cos(2 * math.pi * grid * delay), grid)
    return variance, covariance


# RECORD

@dataclass
class Record:
    corner: str
    signal: float             # LED step at out, V
    errors: dict              # {error: per-pulse error of the difference, V}
    ambient_samples: np.ndarray  # per pulse, V from the ambient level at zero error
    led_samples: np.ndarray      # per pulse, V from the same level

    @property
    def total(self):
        return sum(self.errors.values())

    def snr_mean_db(self):
        return 20 * math.log10(self.signal / math.sqrt(np.mean(self.total ** 2)))

    def snr_worst_db(self, share=0.001):
        """SNR that all but the given share of pulses beat."""
        return 20 * math.log10(self.signal / np.quantile(np.abs(self.total), 1 - share))

    def per_pulse_snr_db(self):
        return 20 * np.log10(self.signal / np.maximum(np.abs(self.total), 1e-30))

    def shares(self):
        power = np.mean(self.total ** 2)
        return {key: np.mean(values ** 2) / power for key, values in self.errors.items()}


def simulate(p, settings):
    """Draw a record of pulses at one corner."""
    if settings.pulses < 2:
        raise ModelError("a record needs at least 2 pulses")
    random = np.random.default_rng(settings.seed)
    delay = LED_SAMPLE - AMBIENT_SAMPLE
    tables = [p.transimpedance, p.vcm_transfer, p.sampling_gain, p.follower, p.follower_gain, p.held_vcm]
    top = min(np.asarray(table)[-1, 0] for table in tables)
    frequency = np.logspace(math.log10(LOWEST_FREQUENCY), math.log10(top), 2000)
    count = settings.pulses

    ambient_samples = np.zeros(count)
    led_samples = np.zeros(count)
    errors = {}

    # NOISE
    for key, (density, reaches) in output_spectra(p, frequency, settings.ambient, settings.led).items():
        variance, covariance = variance_and_covariance(frequency, density, delay)
        sigma = math.sqrt(max(variance, 0.0))
        if sigma == 0:
            first = second = np.zeros(count)
        elif reaches == "led":
            first = np.zeros(count)
            second = sigma * random.standard_normal(count)
        else:
            rho = covariance / variance
            common = random.standard_normal(count)
            first = sigma * common
            second = sigma * (rho * common + math.sqrt(max(1 - rho * rho, 0.0)) * random.standard_normal(count))
        ambient_samples += first
        led_samples += second
        errors[key] = second - first

    # ADC SAMPLING
    if settings.adc_noise:
        sigma = math.sqrt(BOLTZMANN * p.kelvin / ADC_CAPACITANCE)
        first = sigma * random.standard_normal(count)
        second = sigma * random.standard_normal(count)
        ambient_samples += first
        led_samples += second
        errors["adc_sampling"] = second - first

    # SUPPLY RIPPLE
    for ripple in settings.ripple:
        gain = ripple_transfer(p, ripple)
        phase = random.uniform(0, 2 * math.pi, count) + np.angle(gain)
        omega = 2 * math.pi * ripple.frequency
        first = ripple.amplitude * abs(gain) * np.sin(omega * AMBIENT_SAMPLE + phase)
        second = ripple.amplitude * abs(gain) * np.sin(omega * LED_SAMPLE + phase)
        ambient_samples += first
        led_samples += second
        errors[f"ripple_{ripple.rail}_{ripple.frequency:g}hz"] = second - first

    # PER-WAKE OFFSET
    # Sampled once at release, so both samples of a wake carry the same value.
    if settings.offsets:
        offset = p.release_step + offset_sigma(p) * random.standard_normal(count)
        ambient_samples += offset
        led_samples += offset
        errors["wake_offset"] = offset - offset

    # RESET INJECTION
    # The same in every wake, and smaller in the later sample since it
    # settles with the loop from the release edge.
    if settings.release:
        release = ENABLE_EDGE + settings.release_delay
        first, second = reset_injection(p, np.array([AMBIENT_SAMPLE, LED_SAMPLE]) - release)
        ambient_samples += first
        led_samples += second
        errors["reset_injection"] = np.full(count, second - first)

    # SIGNAL
    signal = settings.led * magnitude(p.transimpedance, np.array([frequency[0]]))[0]
    led_samples += signal
    difference = led_samples - ambient_samples
    residual = difference - signal - sum(errors.values())
    if np.max(np.abs(residual)) > 1e-12:
        raise ModelError("the errors do not add up to the per-pulse difference")
    return Record(p.corner, signal, errors, ambient_samples, led_samples)


def worst(records):
    """The record with the lowest mean SNR."""
    if not records:
        raise ModelError("no record to pick from")
    return min(records, key=lambda record: record.snr_mean_db())


# PLOT

def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    low = math.floor(min(record.snr_worst_db() for record in records) - 10)
    high = math.ceil(max(record.snr_mean_db() for record in records) + 30)
    for record, colour in zip(records, ["tab:blue", "tab:red", "tab:green"]):
        snr = record.per_pulse_snr_db()
        axis.hist(snr, bins=np.linspace(low, high, 2 * (high - low) + 1), histtype="step", color=colour,
                  label=f"{record.corner}: mean {record.snr_mean_db():.1f} dB, worst 0.1% {record.snr_worst_db():.1f} dB")
        axis.axvline(record.snr_worst_db(), color=colour, linestyle=":")
    axis.set_xlabel("per-pulse SNR, 2 uA LED over 1 uA ambient (dB)")
    axis.set_ylabel("pulses")
    axis.set_title(f"noise model, {len(records[0].total)} pulses a corner, extracted core", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="per-pulse SNR of long records from the noise model")
    parser.add_argument("parameters", nargs="+", help="model_parameters.json of each corner, from the model bench")
    parser.add_argument("--pulses", type=int, default=Settings.pulses)
    parser.add_argument("--seed", type=int, default=RECORD_SEED)
    parser.add_argument("--ripple", type=Ripple.parse, action="append",
                        help="RAIL:VOLTS:HZ, peak ripple on vdda or vddd; repeat for more (default: the four of DEFAULT_RIPPLE)")
    parser.add_argument("--release-delay-us", type=float, default=RELEASE_DELAY * 1e6,
                        help="sequencer's release after the enable edge (default: %(default)g)")
    parser.add_argument("--png", help="write the per-pulse SNR histogram here")
    args = parser.parse_args(argv)

    settings = Settings(pulses=args.pulses, seed=args.seed, release_delay=args.release_delay_us * 1e-6,
                        ripple=args.ripple if args.ripple else list(DEFAULT_RIPPLE))
    try:
        corners = [Parameters.from_json(path) for path in args.parameters]
        records = [simulate(p, settings) for p in corners]
    except ModelError as error:
        parser.exit(2, f"error: {error}\n")

    release = ENABLE_EDGE + settings.release_delay
    print(f"release at {settings.release_delay * 1e6:g} us after the enable edge, samples "
          f"{(AMBIENT_SAMPLE - release) * 1e6:g} and {(LED_SAMPLE - release) * 1e6:g} us after it")
    for ripple in settings.ripple:
        print(f"ripple on {ripple.rail}: {ripple.amplitude * 1e3:g} mV peak at {ripple.frequency:g} Hz")
    for p, record in zip(corners, records):
        print(f"\n{record.corner}: {settings.pulses} pulses, LED step {record.signal * 1e3:.2f} mV at out")
        left = reset_injection(p, np.array([AMBIENT_SAMPLE, LED_SAMPLE]) - release)
        print(f"reset injection {p.reset_step * 1e6:.4g} uV at release, tau {p.release_tau * 1e6:.4g} us, "
              f"{left[0]:.3g} V and {left[1]:.3g} V left at the samples")
        for ripple in settings.ripple:
            gain = ripple_transfer(p, ripple)
            print(f"{ripple.rail} at {ripple.frequency:g} Hz to the sample: {20 * math.log10(abs(gain)):.2f} dB, "
                  f"{math.degrees(np.angle(gain)):.1f} deg")
        print(f"{'error':28s} {'rms uV':>9s} {'share':>7s}")
        for key, share in sorted(record.shares().items(), key=lambda item: -item[1]):
            rms = math.sqrt(np.mean(record.errors[key] ** 2))
            print(f"{key:28s} {rms * 1e6:9.2f} {share * 100:6.2f}%")
        print(f"snr_mean_db_{record.corner} = {record.snr_mean_db():.4g}")
        print(f"snr_worst_0p1_db_{record.corner} = {record.snr_worst_db():.4g}")
    low = worst(records)
    print(f"\nworst corner: {low.corner}, mean {low.snr_mean_db():.2f} dB, worst 0.1% {low.snr_worst_db():.2f} dB")
    if args.png:
        chosen = [record for record in records if record.corner == "tt"]
        chosen += [low] if low.corner != "tt" else []
        plot(chosen or [low], args.png)
        print(f"plot: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
