"""Conversion gain at 2.4 and 5.8 GHz and the flatness from the runs of mixer_gain.sp."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bout.measure import coherent_spectrum, read_wrdata  # noqa: E402

IF_HZ = 100e6
RUNS = {"2g4": 2.4e9, "5g8": 5.8e9}


def gain_db(path, rf_hz):
    """Differential IF at 100 MHz over the differential RF at the pins, in dB."""
    time, columns = read_wrdata(path)
    for column in ("vif", "vpin"):
        if column not in columns:
            raise SystemExit(f"{path.name} has no {column}")
    output = coherent_spectrum(time, columns["vif"], (IF_HZ,)).amplitude(IF_HZ)
    pin = coherent_spectrum(time, columns["vpin"], (rf_hz,)).amplitude(rf_hz)
    if not (output > 0 and pin > 0):
        raise SystemExit(f"{path.name}: no tone at the pins or at the IF")
    return 20 * math.log10(output / pin)


def measure(folder):
    gains = {name: gain_db(folder / f"gain_{name}.txt", rf_hz) for name, rf_hz in RUNS.items()}
    return [f"cg_2g4_db = {gains['2g4']:.4f}", f"cg_5g8_db = {gains['5g8']:.4f}",
            f"flatness_db = {abs(gains['5g8'] - gains['2g4']):.4f}"]


if __name__ == "__main__":
    print("\n".join(measure(Path(os.environ.get("SIGNOFF_DIR", ".")))))
