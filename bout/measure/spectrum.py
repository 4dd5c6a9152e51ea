"""Spectrum of a record that holds a whole number of periods of every tone."""

import math

import numpy as np

from bout.measure import MeasureError

STEP_TOLERANCE = 1e-6
BIN_TOLERANCE = 1e-6


class Spectrum:
    """Single-sided spectrum of one coherent window with a rectangular window."""

    def __init__(self, start, window, values):
        self.start = start
        self.window = window
        self.bin_hz = 1.0 / window
        self._samples = len(values)
        self._transform = np.fft.rfft(values)

    def bin(self, frequency):
        """Index of the bin of frequency, which must lie exactly on it."""
        try:
            frequency = float(frequency)
        except (TypeError, ValueError):
            raise MeasureError(f"frequency {frequency!r} is not a number") from None
        if not math.isfinite(frequency) or frequency < 0:
            raise MeasureError(f"frequency {frequency!r} Hz is not a frequency")
        cycles = frequency * self.window
        index = round(cycles)
        if abs(cycles - index) > BIN_TOLERANCE:
            periods = f"{cycles:.6f} periods in the {self.window * 1e9:g} ns window"
            raise MeasureError(f"{frequency / 1e6:g} MHz is off its bin: {periods}")
        if index > 0 and 2 * index >= self._samples:
            raise MeasureError(f"{frequency / 1e6:g} MHz is at or above the Nyquist frequency")
        return index

    def amplitude(self, frequency):
        """Peak amplitude of the cosine at frequency (the mean at 0 Hz)."""
        index = self.bin(frequency)
        scale = 1.0 if index == 0 else 2.0
        return scale * abs(self._transform[index]) / self._samples

    def phase(self, frequency):
        """Phase in degrees of the cosine at frequency, referred to time zero of the scale."""
        index = self.bin(frequency)
        rotation = np.exp(-2j * math.pi * index * self.bin_hz * self.start)
        return math.degrees(np.angle(self._transform[index] * rotation))

    def largest(self, frequencies):
        """Largest amplitude over the bins of frequencies, each of which must lie on its bin."""
        frequencies = list(frequencies)
        if not frequencies:
            raise MeasureError("no bin given")
        return max(self.amplitude(frequency) for frequency in frequencies)

    def odd_floor(self, f_max):
        """Largest amplitude over the odd bins from bin 1 up to f_max inclusive."""
        try:
            f_max = float(f_max)
        except (TypeError, ValueError):
            raise MeasureError(f"f_max {f_max!r} is not a number") from None
        if not math.isfinite(f_max):
            raise MeasureError(f"f_max {f_max!r} Hz is not a frequency")
        last = min(math.floor(f_max * self.window + BIN_TOLERANCE), (self._samples - 1) // 2)
        if last < 1:
            raise MeasureError(f"no odd bin between {self.bin_hz / 1e6:g} MHz and {f_max / 1e6:g} MHz")
        return 2.0 * float(np.max(np.abs(self._transform[1 : last + 1 : 2]))) / self._samples


def coherent_spectrum(time, values, frequencies):
    """Spectrum of a record sampled at both ends of its window.

    The record must run from the start of the window to its end inclusive, as
    ngspice tran followed by linearize writes it. The last sample repeats the
    phase of the first, so it is dropped and the window is T = t[-1] - t[0]
    over the remaining N samples. The step must be uniform, and every one of
    frequencies must make a whole number of periods in T.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time {time.shape} and values {values.shape} differ in shape")
    if len(time) < 3:
        raise MeasureError(f"{len(time)} samples, at least 3 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("record holds a value that is not finite")

    # uniform step
    steps = np.diff(time)
    window = time[-1] - time[0]
    mean_step = window / len(steps)
    if mean_step <= 0:
        raise MeasureError("time not increasing")
    deviation = float(np.max(np.abs(steps - mean_step))) / mean_step
    if deviation >= STEP_TOLERANCE:
        raise MeasureError(f"time step not uniform: deviation {deviation:.3g} of the mean step")

    spectrum = Spectrum(time[0], window, values[:-1])
    for frequency in frequencies:
        spectrum.bin(frequency)
    return spectrum
