"""Available power of a source given by its open-circuit peak voltage."""

import math

from bout.measure import MeasureError


def dbm_available(v_peak_open, r_source_ohm):
    """Available power in dBm of a source of open-circuit peak voltage and resistance."""
    voltage = _number("v_peak_open", v_peak_open, positive=True)
    resistance = _number("r_source_ohm", r_source_ohm, positive=True)
    return 10.0 * math.log10(voltage**2 / (8.0 * resistance) / 1e-3)


def v_peak_open(p_dbm, r_source_ohm):
    """Open-circuit peak voltage of a source that makes p_dbm available."""
    power = _number("p_dbm", p_dbm)
    resistance = _number("r_source_ohm", r_source_ohm, positive=True)
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power / 10.0))


def _number(name, value, positive=False):
    if isinstance(value, bool):
        raise MeasureError(f"{name} {value!r} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise MeasureError(f"{name} must be {'positive and ' if positive else ''}finite, got {value!r}")
    return value
