"""Noise densities, transient noise sources and the double-sideband noise figure."""

import math

from bout.measure import MeasureError
from bout.measure.power import _number

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_K = 290.0


def thermal_current_density(resistance_ohm, temperature_k):
    """One-sided current density 4kT/R of a resistor, in A^2/Hz."""
    resistance = _number("resistance_ohm", resistance_ohm, positive=True)
    temperature = _number("temperature_k", temperature_k, positive=True)
    return 4.0 * BOLTZMANN * temperature / resistance


def thermal_voltage_density(resistance_ohm, temperature_k):
    """One-sided voltage density 4kTR of a resistor, in V^2/Hz."""
    resistance = _number("resistance_ohm", resistance_ohm)
    if resistance < 0:
        raise MeasureError(f"resistance_ohm must not be negative, got {resistance!r}")
    temperature = _number("temperature_k", temperature_k, positive=True)
    return 4.0 * BOLTZMANN * temperature * resistance


def shot_density(current_a):
    """One-sided current density 2q|I| of a junction current, in A^2/Hz."""
    return 2.0 * CHARGE * abs(_number("current_a", current_a))


def source_amplitude(density, step_s):
    """Rms per sample of a white trnoise or gaussian trrandom source of one-sided density at step.

    Both draw one sample per step. The one-sided density of the samples below 1/(2 step) is
    2 rms^2 step, measured on ngspice 45 transients (tests/test_noise.py).
    """
    density = _number("density", density)
    if density < 0:
        raise MeasureError(f"density must not be negative, got {density!r}")
    step = _number("step_s", step_s, positive=True)
    return math.sqrt(density / (2.0 * step))


def source_rolloff_db(frequency_hz, step_s, interpolated):
    """Density at frequency against the low-frequency density, in dB.

    trnoise interpolates linearly between its samples (sinc^4), trrandom holds them (sinc^2).
    """
    frequency = _number("frequency_hz", frequency_hz)
    step = _number("step_s", step_s, positive=True)
    if abs(frequency) * step >= 1.0:
        raise MeasureError(f"{frequency / 1e9:g} GHz lies at or past the first null of a {step * 1e12:g} ps step")
    x = math.pi * frequency * step
    sinc = 1.0 if x == 0 else math.sin(x) / x
    return 10.0 * math.log10(sinc ** (4 if interpolated else 2))


def band_density(spectrum, f_low, f_high, exclude=()):
    """Mean one-sided density over the bins from f_low to f_high inclusive, less the bins of exclude.

    Returns (density, bins). The spectrum is a coherent window with a rectangular window, so each
    bin holds the power of one bin width and the tones in exclude leak into no other bin.
    """
    low = spectrum.bin(f_low)
    high = spectrum.bin(f_high)
    if high < low or low == 0:
        raise MeasureError(f"band {f_low / 1e6:g} to {f_high / 1e6:g} MHz holds no bin above 0 Hz")
    skipped = {spectrum.bin(frequency) for frequency in exclude}
    powers = [spectrum.amplitude(index * spectrum.bin_hz) ** 2 / 2.0
              for index in range(low, high + 1) if index not in skipped]
    if not powers:
        raise MeasureError(f"band {f_low / 1e6:g} to {f_high / 1e6:g} MHz holds only excluded bins")
    density = sum(powers) / len(powers) / spectrum.bin_hz
    if not math.isfinite(density):
        raise MeasureError("band density is not finite")
    return density, len(powers)


def spread_db(bins):
    """One standard deviation, in dB, of a density averaged over bins of gaussian noise."""
    count = _number("bins", bins, positive=True)
    return 10.0 * math.log10(1.0 + 1.0 / math.sqrt(count))


def source_output_density(source_density, gains):
    """Output density due to the source's density in each sideband, with the voltage gains given."""
    density = _number("source_density", source_density, positive=True)
    gains = [_number("gain", gain, positive=True) for gain in gains]
    if not gains:
        raise MeasureError("no sideband gain")
    return density * sum(gain**2 for gain in gains)


def noise_figure_db(output_density, source_density):
    """Noise figure from the total output density and the share of it that the source makes."""
    total = _number("output_density", output_density, positive=True)
    source = _number("source_density", source_density, positive=True)
    if source > total:
        raise MeasureError(f"source share {source:.4g} exceeds the total output density {total:.4g}")
    return 10.0 * math.log10(total / source)


def nf_dsb_db(output_density, source_density, gain_usb, gain_lsb):
    """DSB noise figure: output density over the source's share through both sidebands."""
    return noise_figure_db(output_density, source_output_density(source_density, (gain_usb, gain_lsb)))


def contributors(densities, total=None):
    """Groups as (name, density, percent of total), largest first, names breaking ties.

    Without total, the percentages are of the groups' sum.
    """
    if not densities:
        raise MeasureError("no contributor")
    values = {}
    for name, density in densities.items():
        value = _number(f"density of {name}", density)
        if value < 0:
            raise MeasureError(f"density of {name} is negative: {value!r}")
        values[name] = value
    if total is None:
        total = sum(values.values())
        if total <= 0:
            raise MeasureError("contributors sum to zero")
    else:
        total = _number("total", total, positive=True)
    order = sorted(values, key=lambda name: (-values[name], name))
    return [(name, values[name], 100.0 * values[name] / total) for name in order]


def sum_against_total(densities, total, bins):
    """The groups' sum over the total in dB, one standard deviation of that ratio in dB, and whether
    the ratio lies within two of them.

    Each density is a mean over bins of gaussian noise from its own run, so the ratio's relative
    variance is (sum d^2 / (sum d)^2 + 1) / bins.
    """
    if not densities:
        raise MeasureError("no contributor")
    values = [_number("density", density, positive=True) for density in densities]
    total = _number("total", total, positive=True)
    count = _number("bins", bins, positive=True)
    ratio = sum(values) / total
    relative = math.sqrt((sum(value**2 for value in values) / sum(values) ** 2 + 1.0) / count)
    ratio_db = 10.0 * math.log10(ratio)
    sigma_db = 10.0 * math.log10(1.0 + relative)
    return ratio_db, sigma_db, abs(ratio_db) <= 2.0 * sigma_db
