"""The two-quad mixer in the harmonic-balance model over the locked corners, and its planted faults."""

import math
from dataclasses import replace
from pathlib import Path

from bout import spice
from bout.analysis import budget, quad_model

LOCKED = ("tt", "slow_hot", "fast_cold", "hbt_slow_res_fast", "hbt_fast_res_slow")
IIP3_LIMIT_DBM = 5.0
FAULTS = ("r_ea_doubled", "r_eb_doubled", "bias_swapped")


def cmim_farad(side_m, corner, folder):
    """Capacitance of one square cap_cmim of side_m at a corner, from an ngspice AC run at 1 GHz."""
    if not side_m > 0:
        raise ValueError(f"side must be positive, got {side_m!r}")
    deck = f"""XC a 0 cap_cmim w={side_m:.6g} l={side_m:.6g}
Va a 0 dc 0 ac 1
.control
ac lin 1 1e9 1e9
let farad = -imag(i(va)) / (2 * pi * 1e9)
echo farad = $&farad
.endc
.end"""
    figures = spice.run(deck, folder, corner=corner)
    if "farad" not in figures or not figures["farad"] > 0:
        raise spice.SpiceError(f"{folder}: no capacitance printed")
    return figures["farad"]


def corner_quads(quads, elements, corner, folder):
    """The quads with R_E and C_c scaled from their typical values to the kit's values at corner.

    elements holds, for each quad, the rppd (w, l) in metres of its R_E (None for a short) and the
    side of its square cap_cmim in metres.
    """
    if len(elements) != len(quads):
        raise ValueError(f"{len(quads)} quads but {len(elements)} element entries")
    scaled = []
    for index, (quad, (geometry, side)) in enumerate(zip(quads, elements)):
        place = Path(folder) / corner / f"quad{index}"
        r_e = quad.r_e_ohm
        if geometry is not None:
            typical = budget.resistor_ohm("rppd", *geometry, "tt", place / "r_tt")
            r_e *= budget.resistor_ohm("rppd", *geometry, corner, place / "r") / typical
        farad = quad.coupling_f * cmim_farad(side, corner, place / "c") / cmim_farad(side, "tt", place / "c_tt")
        scaled.append(replace(quad, r_e_ohm=r_e, coupling_f=farad))
    return scaled


def fault_row(quads, corner, p_tone_dbm=-20.0):
    """IIP3 (dBm, available power) of the point and of each planted fault at one corner."""
    if len(quads) != 2:
        raise ValueError("the faults are defined for two quads")
    cases = quad_model.fault_cases(quads, p_tone_dbm, corner)
    row = {"corner": corner, "nominal": cases["nominal"].iip3_dbm,
           "r_ea_doubled": cases["r_e_doubled_0"].iip3_dbm, "r_eb_doubled": cases["r_e_doubled_1"].iip3_dbm,
           "bias_swapped": cases["tails_swapped"].iip3_dbm}
    for fault in FAULTS:
        if not math.isfinite(row[fault]):
            raise ValueError(f"{corner}: {fault} gave no IIP3")
    return row


def degeneration_fault(rows):
    """The quad whose doubled R_E drops IIP3 furthest below the limit, over every corner given.

    Returns the fault name, its least IIP3 and the corner, and whether it fails the row anywhere.
    """
    rows = list(rows)
    if not rows:
        raise ValueError("no fault rows")
    worst = min(((row[fault], fault, row["corner"]) for row in rows for fault in ("r_ea_doubled", "r_eb_doubled")))
    return {"fault": worst[1], "iip3": worst[0], "corner": worst[2], "fails": worst[0] < IIP3_LIMIT_DBM}


def swap_fails(rows):
    rows = list(rows)
    if not rows:
        raise ValueError("no fault rows")
    worst = min(rows, key=lambda row: row["bias_swapped"])
    return {"iip3": worst["bias_swapped"], "corner": worst["corner"], "fails": worst["bias_swapped"] < IIP3_LIMIT_DBM}
