"""Coherent-window spectra and two-tone intercept arithmetic for the testbenches."""


class MeasureError(ValueError):
    pass


from bout.measure.intercept import (  # noqa: E402
    IIP3Result,
    TwoLevelResult,
    choke_factor,
    iip2,
    iip3,
    iip3_two_levels,
)
from bout.measure.decay import Decay, remove_decay  # noqa: E402
from bout.measure.power import dbm_available, v_peak_open  # noqa: E402
from bout.measure.spectrum import Spectrum, coherent_spectrum  # noqa: E402
from bout.measure.wrdata import read_wrdata  # noqa: E402

__all__ = [
    "Decay",
    "IIP3Result",
    "MeasureError",
    "Spectrum",
    "TwoLevelResult",
    "choke_factor",
    "coherent_spectrum",
    "dbm_available",
    "iip2",
    "iip3",
    "iip3_two_levels",
    "read_wrdata",
    "remove_decay",
    "v_peak_open",
]
