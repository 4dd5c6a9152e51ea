"""IIP3, its spread over the two levels, IIP2 and the numerical floor from the runs of mixer_tone.sp."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bout.measure import (  # noqa: E402
    IIP3Result,
    coherent_spectrum,
    dbm_available,
    iip2,
    iip3,
    iip3_two_levels,
    read_wrdata,
    remove_decay,
)

RF_HZ = (2.41e9, 2.42e9)
IF_HZ = (110e6, 120e6)
IM3_HZ = (100e6, 130e6)
IM2_HZ = 10e6
# the 10 MHz bins where only products of fifth order and above fall: what they hold at these levels
# is the run's own error, settling or solver, so they serve as the floor of the bound rule; 200 MHz
# is left out, because a sixth-order product of the tones with twice the LO falls there and a
# mismatch sample carries it 20 dB over the others (doc/studies/tone_window.rst)
FLOOR_HZ = tuple(frequency * 1e6 for frequency in (50, 60, 70, 80, 90, 140, 150, 160, 170, 180, 190))
# open-circuit peak of each tone across the 100 ohm differential source, at the higher level
TONE_V = 12.63e-3
LEVELS = {"high": 1.0, "low": 0.70795}
LOAD_OHM = 470.0
CHOKE_H = 10e-6
IIP3_OK_DBM = 0.0
# the record of each level: the window, and the stretch after it that shows the chokes' decay
START_S = 130e-9
WINDOW_S = 100e-9
TAIL_S = 10e-9


@dataclass(frozen=True)
class Level:
    third: IIP3Result
    iip2_dbm: float
    tau_s: float
    decay_v: float


def level(path, scale, start=START_S, window=WINDOW_S, tail=TAIL_S, column="vif"):
    """IIP3 and IIP2 of one tone level from the column of its wrdata record that holds the IF.

    The record runs from start through the window and tail past it. The chokes' decay is taken out
    of the window before its transform, and the largest of the FLOOR_HZ bins is the floor.
    """
    time, columns = read_wrdata(path)
    if column not in columns:
        raise SystemExit(f"{Path(path).name} has no {column}")
    if abs(time[0] - start) > 1e-3 * (time[1] - time[0]):
        raise SystemExit(f"{Path(path).name} starts at {time[0] * 1e9:g} ns, not at {start * 1e9:g} ns")
    window_time, vif, decay = remove_decay(time, columns[column], window, tail, CHOKE_H / LOAD_OHM)
    spectrum = coherent_spectrum(window_time, vif, IF_HZ + IM3_HZ + (IM2_HZ,) + FLOOR_HZ)
    p_in = dbm_available(TONE_V * scale, 100.0)
    fundamentals = [spectrum.amplitude(f) for f in IF_HZ]
    third = iip3(p_in, fundamentals, [spectrum.amplitude(f) for f in IM3_HZ], spectrum.largest(FLOOR_HZ))
    second = iip2(p_in, fundamentals, spectrum.amplitude(IM2_HZ), im2_hz=IM2_HZ, load_ohm=LOAD_OHM,
                  choke_h=CHOKE_H)
    return Level(third, second, decay.tau_s, decay.amplitude)


def level_lines(name, result):
    return [f"im3_{name}_dbc = {result.third.im3_dbc:.3f}", f"floor_{name}_dbc = {result.third.floor_dbc:.3f}",
            f"iip3_{name}_dbm = {result.third.value_dbm:.4f}", f"decay_{name}_tau_ns = {result.tau_s * 1e9:.2f}"]


def measure(folder):
    results = {name: level(folder / f"tone_{name}.txt", scale) for name, scale in LEVELS.items()}
    lines = level_lines("high", results["high"]) + level_lines("low", results["low"])
    combined = iip3_two_levels(results["high"].third, results["low"].third)
    return lines + [
        f"iip3_dbm = {combined.value_dbm:.4f}",
        f"iip3_bound = {int(combined.bound)}",
        f"iip3_spread_db = {combined.spread_db:.4f}",
        f"iip3_levels_agree = {int(combined.agrees)}",
        f"iip3_ok = {int(combined.value_dbm >= IIP3_OK_DBM)}",
        f"iip2_dbm = {results['low'].iip2_dbm:.4f}",
    ]


def measure_sample(folder):
    """IIP3, its yield flag and IIP2 from the lower level alone."""
    result = level(folder / "tone_low.txt", LEVELS["low"])
    return level_lines("low", result) + [
        f"iip3_dbm = {result.third.value_dbm:.4f}", f"iip3_bound = {int(result.third.bound)}",
        f"iip3_ok = {int(result.third.value_dbm >= IIP3_OK_DBM)}", f"iip2_dbm = {result.iip2_dbm:.4f}"]


if __name__ == "__main__":
    print("\n".join(measure(Path(os.environ.get("SIGNOFF_DIR", ".")))))
