"""IIP3, its spread over the two levels, IIP2 and the odd-bin floor from the runs of mixer_tone.sp."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bout.measure import coherent_spectrum, dbm_available, iip2, iip3, iip3_two_levels, read_wrdata  # noqa: E402

RF_HZ = (2.41e9, 2.42e9)
IF_HZ = (110e6, 120e6)
IM3_HZ = (100e6, 130e6)
IM2_HZ = 10e6
# open-circuit peak of each tone across the 100 ohm differential source, at the higher level
TONE_V = 12.63e-3
LEVELS = {"high": 1.0, "low": 0.70795}
LOAD_OHM = 470.0
CHOKE_H = 10e-6
IIP3_OK_DBM = 0.0


def analysis_seconds(log):
    """Sum of ngspice's analysis times in a run log, which must hold at least one."""
    values = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)", log)]
    if not values:
        raise SystemExit("run.log holds no analysis time")
    return sum(values)


def measure(folder):
    results, lines = {}, []
    for level, scale in LEVELS.items():
        path = folder / f"tone_{level}.txt"
        time, columns = read_wrdata(path)
        for column in ("vif", "vpin"):
            if column not in columns:
                raise SystemExit(f"{path.name} has no {column}")
        spectrum = coherent_spectrum(time, columns["vif"], IF_HZ + IM3_HZ + (IM2_HZ,))
        p_in = dbm_available(TONE_V * scale, 100.0)
        fundamentals = [spectrum.amplitude(f) for f in IF_HZ]
        result = iip3(p_in, fundamentals, [spectrum.amplitude(f) for f in IM3_HZ], spectrum.odd_floor(1e9))
        results[level] = (result, p_in, fundamentals, spectrum.amplitude(IM2_HZ))
        lines += [f"im3_{level}_dbc = {result.im3_dbc:.3f}", f"floor_{level}_dbc = {result.floor_dbc:.3f}",
                  f"iip3_{level}_dbm = {result.value_dbm:.4f}"]
    combined = iip3_two_levels(results["high"][0], results["low"][0])
    _, p_low, fundamentals, im2 = results["low"]
    second = iip2(p_low, fundamentals, im2, im2_hz=IM2_HZ, load_ohm=LOAD_OHM, choke_h=CHOKE_H)
    lines += [
        f"iip3_dbm = {combined.value_dbm:.4f}",
        f"iip3_bound = {int(combined.bound)}",
        f"iip3_spread_db = {combined.spread_db:.4f}",
        f"iip3_levels_agree = {int(combined.agrees)}",
        f"iip3_ok = {int(combined.value_dbm >= IIP3_OK_DBM)}",
        f"iip2_dbm = {second:.4f}",
    ]
    return lines


def measure_sample(folder):
    """IIP3, its yield flag and IIP2 from the lower level alone."""
    path = folder / "tone_low.txt"
    time, columns = read_wrdata(path)
    for column in ("vif", "vpin"):
        if column not in columns:
            raise SystemExit(f"{path.name} has no {column}")
    spectrum = coherent_spectrum(time, columns["vif"], IF_HZ + IM3_HZ + (IM2_HZ,))
    p_in = dbm_available(TONE_V * LEVELS["low"], 100.0)
    fundamentals = [spectrum.amplitude(f) for f in IF_HZ]
    result = iip3(p_in, fundamentals, [spectrum.amplitude(f) for f in IM3_HZ], spectrum.odd_floor(1e9))
    second = iip2(p_in, fundamentals, spectrum.amplitude(IM2_HZ), im2_hz=IM2_HZ, load_ohm=LOAD_OHM, choke_h=CHOKE_H)
    return [f"im3_low_dbc = {result.im3_dbc:.3f}", f"floor_low_dbc = {result.floor_dbc:.3f}",
            f"iip3_dbm = {result.value_dbm:.4f}", f"iip3_bound = {int(result.bound)}",
            f"iip3_ok = {int(result.value_dbm >= IIP3_OK_DBM)}", f"iip2_dbm = {second:.4f}"]


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = measure(folder)
    log = folder / "run.log"
    if log.is_file():
        lines.append(f"analysis_s = {analysis_seconds(log.read_text()):.2f}")
    print("\n".join(lines))
