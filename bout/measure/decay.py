"""The slow decay left in a record of a periodic steady state, taken out before its transform."""

import math
from dataclasses import dataclass

import numpy as np

from bout.measure import MeasureError


@dataclass(frozen=True)
class Decay:
    tau_s: float
    amplitude: float
    fitted: bool


def remove_decay(time, values, window, tail, fallback_tau_s):
    """The window of a record with one exponential decay taken out, and that decay.

    The record runs on a uniform step from the start of the window to tail past its end, and the
    steady state repeats with the window's length. The difference between the first tail of the
    record and the same stretch one window later is then the decay alone, a(1 - exp(-window/tau))
    exp(-t/tau). Its two halves give tau, and its mean gives a. Where the halves do not fall with
    one sign, fallback_tau_s is taken. Returns (time, values) of the window with both ends, as
    coherent_spectrum reads them, and the Decay.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time {time.shape} and values {values.shape} differ in shape")
    for name, number in (("window", window), ("tail", tail), ("fallback_tau_s", fallback_tau_s)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number >= 0):
            raise MeasureError(f"{name} {number!r} is not a time")
    if window <= 0 or fallback_tau_s <= 0:
        raise MeasureError("window and fallback_tau_s must be positive")
    if len(time) < 3:
        raise MeasureError(f"{len(time)} samples, at least 3 needed")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasureError("time not increasing")
    length = round(window / step)
    extra = round(tail / step)
    if abs(length * step - window) > 1e-6 * step or abs(extra * step - tail) > 1e-6 * step:
        raise MeasureError(f"window {window:g} s or tail {tail:g} s is no whole number of {step:g} s steps")
    if len(time) - 1 != length + extra:
        spans = f"{(time[-1] - time[0]) * 1e9:g} ns"
        raise MeasureError(f"the record spans {spans}, not the window and tail of {(window + tail) * 1e9:g} ns")
    if extra < 2:
        return time[:length + 1], values[:length + 1], Decay(fallback_tau_s, 0.0, False)

    difference = values[:extra] - values[length:length + extra]
    half = extra // 2
    first, second = float(np.mean(difference[:half])), float(np.mean(difference[half:2 * half]))
    fitted = first * second > 0 and abs(second) < abs(first)
    tau = half * step / math.log(first / second) if fitted else fallback_tau_s
    offsets = np.arange(extra) * step
    amplitude = float(np.mean(difference)) / float(np.mean(np.exp(-offsets / tau))) / (1.0 - math.exp(-window / tau))
    corrected = values[:length + 1] - amplitude * np.exp(-(time[:length + 1] - time[0]) / tau)
    return time[:length + 1], corrected, Decay(tau, amplitude, fitted)
