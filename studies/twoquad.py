"""Two-quad mixer core on the schematic, with the bench of the locked test conditions around it.

The core holds both quads, npn13G2 mirror tails, rppd R_E and cap_cmim coupling capacitors. The
switch bases and their LO are ideal sources, as are the tails' reference currents, which the
study takes from the 1.2 V supply so that the supply current counts them.
"""

import math
import shutil
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bout import spice  # noqa: E402
from bout.analysis.pair import vpk_to_dbm  # noqa: E402
from bout.measure import coherent_spectrum, iip3, iip3_two_levels, read_wrdata, v_peak_open  # noqa: E402

LO_HZ = 2.3e9
RF_HZ = (2.41e9, 2.42e9)
IF_HZ = (110e6, 120e6)
IM3_HZ = (100e6, 130e6)
HIGH_BAND = {"lo": 5.7e9, "rf": (5.81e9, 5.82e9)}
SETTLE_S = 220e-9
WINDOW_S = 200e-9
STEP_S = 5e-12
STEP_HIGH_S = 2.5e-12
LOAD_OHM = 470.0
CHOKE_H = 10e-6
IF_CAP_F = 0.2e-12
SOURCE_OHM = 50.0

# rppd at w = 10 um and 4 um: contacts 35 ohm um each end, 259.2 ohm per square (tt)
RPPD_CONTACT_OHM_UM = 70.0
RPPD_SHEET_OHM = 259.2
CMIM_F_PER_UM2 = 1.5e-15
# collector current of an npn13G2 of Nx emitters at the V_BE of one Nx = 1 reference (tt op)
NX_SCALE = {1: 1.0, 2: 1.97, 4: 3.91, 8: 7.83, 10: 9.80}


@dataclass(frozen=True)
class Point:
    """One candidate. Currents are each quad's total over its two emitter nodes."""

    name: str
    variant: str = "crossed"
    i_a: float = 6.1e-3
    i_b: float = 0.4e-3
    r_ea: float = 42.0
    r_eb: float = 400.0
    nx_a: int = 4
    nx_b: int = 1
    c_a: float = 20e-12
    c_b: float = 20e-12
    v_lo_a: float = 0.166
    v_lo_b: float = 0.166
    v_b: float = 1.0
    i_ref: float = 0.1e-3
    hold: str = "shared"
    bypass_f: float = 0.0
    r_ta: float = 0.0
    r_tb: float = 0.0
    i_b_trim: float = 0.0
    cut: str = ""
    cut_z: complex = 0j
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.variant not in ("in_phase", "crossed", "flipped"):
            raise ValueError(f"unknown variant {self.variant!r}")
        if self.hold not in ("shared", "split", "separate", "per_tail", "ideal", "resistive"):
            raise ValueError(f"unknown tail hold {self.hold!r}")
        if self.cut not in ("", "a", "b"):
            raise ValueError(f"cut must name quad a or b, not {self.cut!r}")
        if min(self.i_a, self.i_b, self.c_a, self.c_b, self.i_ref) <= 0 or min(self.r_ea, self.r_eb) < 0:
            raise ValueError("currents and capacitors must be positive, resistors not negative")


def rppd_instance(name, plus, minus, ohm):
    """One rppd of about ohm at tt, or a short where ohm is under the smallest body."""
    if ohm < 12.0:
        return [f"V{name} {plus} {minus} 0"] if ohm == 0 else [f"R{name} {plus} {minus} {ohm:.4g}"]
    for width in (10.0, 4.0, 2.0):
        length = (ohm * width - RPPD_CONTACT_OHM_UM) / RPPD_SHEET_OHM
        if length >= 0.5:
            return [f"X{name} {plus} {minus} 0 rppd w={width:g}e-6 l={length:.4f}e-6 m=1 b=0"]
    raise ValueError(f"rppd of {ohm} ohm is below the shortest body")


def cmim_instance(name, plus, minus, farad):
    side = math.sqrt(farad / CMIM_F_PER_UM2) * 1e-6
    return [f"X{name} {plus} {minus} cap_cmim w={side:.4e} l={side:.4e}"]


def tail_devices(name, node, base, ratio):
    """Mirror outputs of ratio times the Nx = 1 reference, as repeated npn13G2 instances."""
    lines, left, index = [], ratio, 0
    while left > 0.5:
        nx = max((n for n in NX_SCALE if NX_SCALE[n] <= left + 0.5), default=1)
        lines.append(f"XT{name}{index} {node} {base} 0 0 npn13G2 Nx={nx}")
        left -= NX_SCALE[nx]
        index += 1
    if not lines:
        raise ValueError(f"tail ratio {ratio:.3f} is below one unit")
    return lines


def core(point):
    """Netlist lines of the core between rfp rfn, the base nodes and ifp ifn."""
    lines = []
    quads = (("A", point.i_a, point.r_ea, point.nx_a, point.c_a, "ifp", "ifn"),
             ("B", point.i_b, point.r_eb, point.nx_b, point.c_b,
              *(("ifn", "ifp") if point.variant == "crossed" else ("ifp", "ifn"))))
    for quad, current, r_e, nx, farad, plus, minus in quads:
        for side, pin in (("p", "rfp"), ("n", "rfn")):
            emitter = f"e{quad}{side}"
            if point.cut == quad.lower():
                # the path is replaced by its own input impedance, so the pin voltage holds
                resistance = max(point.cut_z.real, 1e-3)
                lines.append(f"Rcut{quad}{side} {pin} cut{quad}{side} {resistance:.6g}")
                if point.cut_z.imag < 0:
                    capacitance = -1.0 / (2 * math.pi * RF_HZ[0] * point.cut_z.imag)
                    lines.append(f"Ccut{quad}{side} cut{quad}{side} 0 {capacitance:.6g}")
                else:
                    lines.append(f"Lcut{quad}{side} cut{quad}{side} 0 {point.cut_z.imag / (2 * math.pi * RF_HZ[0]):.6g}")
            else:
                lines += cmim_instance(f"C{quad}{side}", pin, f"x{quad}{side}", farad)
                lines += rppd_instance(f"R{quad}{side}", f"x{quad}{side}", emitter, r_e)
        # switches: Q1 Q2 on the p node, Q3 Q4 on the n node
        lines += [f"XQ{quad}1 {plus} lop{quad} e{quad}p 0 npn13G2 Nx={nx}",
                  f"XQ{quad}2 {minus} lon{quad} e{quad}p 0 npn13G2 Nx={nx}",
                  f"XQ{quad}3 {plus} lon{quad} e{quad}n 0 npn13G2 Nx={nx}",
                  f"XQ{quad}4 {minus} lop{quad} e{quad}n 0 npn13G2 Nx={nx}"]

    # tails and their references
    ratios = {"A": point.i_a / 2 / point.i_ref, "B": point.i_b / 2 / point.i_ref}
    if point.hold == "ideal":
        # reference only: tails as ideal currents
        return lines + [f"I{quad}{side} e{quad}{side} 0 {current / 2:.6g}" for quad, current in
                        (("A", point.i_a), ("B", point.i_b)) for side in "pn"]
    if point.hold == "resistive":
        # rppd tails: the current follows V_B less V_BE over R_T
        for quad, r_t in (("A", point.r_ta), ("B", point.r_tb)):
            for side in "pn":
                lines += rppd_instance(f"T{quad}{side}", f"e{quad}{side}", "0", r_t)
        return lines
    if point.hold == "split":
        # A on the shared base by its ratio, B at its own reference of one unit
        bases = {("A", "p"): "mb", ("A", "n"): "mb", ("B", "p"): "mbB", ("B", "n"): "mbB"}
    elif point.hold == "shared":
        bases = {("A", "p"): "mb", ("A", "n"): "mb", ("B", "p"): "mb", ("B", "n"): "mb"}
    elif point.hold == "separate":
        bases = {("A", "p"): "mbA", ("A", "n"): "mbA", ("B", "p"): "mbB", ("B", "n"): "mbB"}
    else:
        bases = {key: f"mb{key[0]}{key[1]}" for key in (("A", "p"), ("A", "n"), ("B", "p"), ("B", "n"))}
    references = {base: point.i_ref for base in bases.values()}
    for quad in ("A", "B"):
        # a quad whose node current is under the reference gets its own unit reference
        if ratios[quad] < 0.75 or (point.hold == "split" and quad == "B"):
            for side in "pn":
                bases[(quad, side)] = f"mb{quad}" if point.hold != "per_tail" else f"mb{quad}{side}"
                references[bases[(quad, side)]] = ratios[quad] * point.i_ref
            ratios[quad] = 1.0
    for base in sorted(set(bases.values())):
        lines += [f"XQR{base} {base} {base} 0 0 npn13G2 Nx=1", f"Iref{base} vdd {base} {references[base]:.6g}"]
        if point.bypass_f > 0:
            lines += cmim_instance(f"Cby{base}", base, "0", point.bypass_f)
    for (quad, side), base in bases.items():
        lines += tail_devices(f"{quad}{side}", f"e{quad}{side}", base, ratios[quad])
    if point.i_b_trim:
        # a change of quad B's current that the tails' units cannot make
        lines += [f"Itrim{side} eB{side} 0 {point.i_b_trim / 2:.6g}" for side in "pn"]
    return lines


def deck(point, lo_hz=LO_HZ, rf_hz=RF_HZ, p_tone_dbm=-20.0, analysis="tran", tones=2):
    """A whole deck body for spice.run: bench, core and control."""
    v_tone = v_peak_open(p_tone_dbm, 2 * SOURCE_OHM)
    lines = [
        "Vdd vdd 0 1.2",
        f"Rlp vdd ifp {LOAD_OHM:g}", f"Llp vdd ifp {CHOKE_H:g}", f"Clp ifp 0 {IF_CAP_F:g}",
        f"Rln vdd ifn {LOAD_OHM:g}", f"Lln vdd ifn {CHOKE_H:g}", f"Cln ifn 0 {IF_CAP_F:g}",
        f"Vb vb 0 {point.v_b:g}",
    ]
    for quad, v_lo in (("A", point.v_lo_a), ("B", point.v_lo_b)):
        lines += [f"Vlp{quad} lop{quad} vb sin(0 {v_lo:g} {lo_hz:g})",
                  f"Vln{quad} lon{quad} vb sin(0 {-v_lo:g} {lo_hz:g})"]
    if analysis == "ac":
        lines += ["Vsp sp 0 dc 0 ac 0.5", "Vsn sn 0 dc 0 ac -0.5"]
    else:
        amplitudes = [v_tone / 2] * tones
        lines += [f"Vsp sp sp1 sin(0 {amplitudes[0]:.6g} {rf_hz[0]:g})",
                  f"Vsn sn sn1 sin(0 {-amplitudes[0]:.6g} {rf_hz[0]:g})"]
        if tones == 2:
            lines += [f"Vsp1 sp1 0 sin(0 {amplitudes[1]:.6g} {rf_hz[1]:g})",
                      f"Vsn1 sn1 0 sin(0 {-amplitudes[1]:.6g} {rf_hz[1]:g})"]
        else:
            lines += ["Vsp1 sp1 0 0", "Vsn1 sn1 0 0"]
    lines += [f"Rsp sp rfp {SOURCE_OHM:g}", f"Rsn sn rfn {SOURCE_OHM:g}"]
    lines += core(point)
    return "\n".join(lines)


def _tran_control(step):
    stop = SETTLE_S + WINDOW_S
    return f"""
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
tran {step:g} {stop:g} {SETTLE_S:g} {step:g}
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
let idd = -i(vdd)
wrdata out.txt vif vpin idd
.endc
.end
"""


def run_tone(point, folder, p_tone_dbm, corner="tt", seed=None):
    """Two-tone run at 2.41 and 2.42 GHz; fundamentals, IM3, floor, pin level and supply current."""
    body = deck(point, p_tone_dbm=p_tone_dbm) + _tran_control(STEP_S)
    return _measure_tran(body, folder, corner, seed, p_tone_dbm, IF_HZ, IM3_HZ, RF_HZ)


def run_high_band(point, folder, p_tone_dbm, corner="tt", seed=None):
    """The same two tones moved to 5.81 and 5.82 GHz with the LO at 5.7 GHz, for the gain only."""
    body = deck(point, lo_hz=HIGH_BAND["lo"], rf_hz=HIGH_BAND["rf"], p_tone_dbm=p_tone_dbm)
    body += _tran_control(STEP_HIGH_S)
    return _measure_tran(body, folder, corner, seed, p_tone_dbm, IF_HZ, IM3_HZ, HIGH_BAND["rf"])


def _measure_tran(body, folder, corner, seed, p_tone_dbm, if_hz, im3_hz, rf_hz):
    folder = Path(folder)
    spice.run(body, folder, corner=corner, seed=seed)
    time, columns = read_wrdata(folder / "out.txt")
    spectrum = coherent_spectrum(time, columns["vif"], if_hz + im3_hz)
    pin = coherent_spectrum(time, columns["vpin"], rf_hz)
    fundamentals = [spectrum.amplitude(f) for f in if_hz]
    products = [spectrum.amplitude(f) for f in im3_hz]
    floor = spectrum.odd_floor(1e9)
    result = iip3(p_tone_dbm, fundamentals, products, floor)
    pin_amplitude = pin.amplitude(rf_hz[0])
    pin_dbm = vpk_to_dbm(pin_amplitude, 2 * SOURCE_OHM)
    relative = spectrum.phase(im3_hz[0]) - (2 * spectrum.phase(if_hz[0]) - spectrum.phase(if_hz[1]))
    # whole LO periods: the window holds 460 (or 1140) of them
    idd = float(np.mean(columns["idd"][:-1]))
    (folder / "out.txt").unlink()
    return {
        "p_in": p_tone_dbm, "result": result, "gain_db": 20 * math.log10(min(fundamentals) / pin_amplitude),
        "pin_dbm": pin_dbm, "iip3_pin": pin_dbm + (result.value_dbm - p_tone_dbm),
        "im3_phase": (relative + 180) % 360 - 180, "idd_ma": idd * 1e3, "floor_dbc": result.floor_dbc,
    }


def run_match(point, folder, corner="tt", seed=None):
    """Differential return loss at 2.4 and 5.8 GHz, and the RF input impedance, from AC with the LO at its bias."""
    quiet = replace(point, v_lo_a=0.0, v_lo_b=0.0)
    body = deck(quiet, analysis="ac") + """
.control
ac lin 1 2.4e9 2.4e9
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
let rl = -db((zin - 100) / (zin + 100))
let zr = real(zin)
let zi = imag(zin)
echo rl_2g4 = $&rl
echo zr_2g4 = $&zr
echo zi_2g4 = $&zi
ac lin 1 5.8e9 5.8e9
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
let rl = -db((zin - 100) / (zin + 100))
echo rl_5g8 = $&rl
.endc
.end
"""
    figures = spice.run(body, folder, corner=corner, seed=seed)
    for name in ("rl_2g4", "rl_5g8", "zr_2g4", "zi_2g4"):
        if name not in figures:
            raise spice.SpiceError(f"{folder}: match run printed no {name}")
    return figures


def run_path_impedance(point, quad, folder, corner="tt"):
    """Complex impedance of one quad's RF path at 2.41 GHz (side p), LO at its bias."""
    quiet = replace(point, v_lo_a=0.0, v_lo_b=0.0)
    body = deck(quiet, analysis="ac").replace(f"XC{quad}p rfp x{quad}p", f"XC{quad}p probe{quad} x{quad}p")
    body += f"\nVprobe rfp probe{quad} 0\n" + f"""
.control
ac lin 1 {RF_HZ[0]:g} {RF_HZ[0]:g}
let z = v(rfp) / i(vprobe)
let zr = real(z)
let zi = imag(z)
echo zr = $&zr
echo zi = $&zi
.endc
.end
"""
    figures = spice.run(body, folder, corner=corner)
    return complex(figures["zr"], figures["zi"])


def evaluate(point, folder, corner="tt", levels=(-20.0, -17.0), high_band=True, seed=None):
    """Every figure of the selection rule at one corner."""
    folder = Path(folder)
    low, high = (run_tone(point, folder / f"tone_{abs(level):g}", level, corner, seed) for level in levels)
    combined = iip3_two_levels(high["result"], low["result"])
    row = {
        "corner": corner, "iip3": combined.value_dbm, "bound": combined.bound, "spread": combined.spread_db,
        "gain_2g4": low["gain_db"], "idd_ma": low["idd_ma"], "im3_phase": low["im3_phase"],
        "floor_dbc": low["floor_dbc"], "im3_dbc": low["result"].im3_dbc,
        "iip3_pin": min(low["iip3_pin"], high["iip3_pin"]),
    }
    if high_band:
        upper = run_high_band(point, folder / "high", levels[0], corner, seed)
        row["gain_5g8"] = upper["gain_db"]
        row["flatness"] = abs(upper["gain_db"] - low["gain_db"])
    match = run_match(point, folder / "match", corner, seed)
    row.update(rl_2g4=match["rl_2g4"], rl_5g8=match["rl_5g8"], zin=complex(match["zr_2g4"], match["zi_2g4"]))
    shutil.rmtree(folder / "high", ignore_errors=True)
    return row


def resistive_tails(point, folder, corner="tt"):
    """The point with rppd tails that carry its node currents at this corner with the LO on."""
    ideal = replace(point, hold="ideal")
    body = deck(ideal, p_tone_dbm=-60.0) + """
.control
tran 5p 60n 40n 5p
meas tran vea avg v(eAp) from=40n to=60n
meas tran veb avg v(eBp) from=40n to=60n
echo vea = $&vea
echo veb = $&veb
.endc
.end
"""
    figures = spice.run(body, folder, corner=corner)
    return replace(point, hold="resistive", r_ta=figures["vea"] / (point.i_a / 2),
                   r_tb=figures["veb"] / (point.i_b / 2))
