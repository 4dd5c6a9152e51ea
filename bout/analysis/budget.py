"""Voltage budget of the mixer core, its tone level, and the R_E material and IREF law."""

import math
import numbers
import re
from pathlib import Path

import numpy as np

from bout import kit, spice
from bout.analysis import pair
from bout.measure import MeasureError, read_wrdata

MATERIALS = ("rppd", "rsil")
LAWS = ("ptat", "constant")
TAIL_REFERENCE_V = 0.5
TAIL_TOLERANCE = 0.01
BASE_CURRENT_TOLERANCE = 0.10
SWITCH_BASE_V = 1.2
NOMINAL_C = 27.0
COLD_C = -40.0
HOT_C = 85.0
SUPPLY_LIMIT_A = 7e-3
IM3_MARGIN_DB = 30.0
TONE_SPACING_DB = 3.0


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _device(nx, current_a, corner):
    if not isinstance(nx, numbers.Integral) or isinstance(nx, bool) or nx < 1:
        raise ValueError(f"Nx must be a whole number of emitters, got {nx!r}")
    spice.corner_temperature(corner)
    return _positive("current", current_a)


def _run(deck, folder, corner, temp_c, outputs=()):
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    figures = spice.run(deck, folder, corner=corner, temp_c=temp_c)
    for name in outputs:
        if not (folder / name).is_file():
            raise spice.SpiceError(f"{folder}: the run wrote no {name}")
    return figures


def _figure(figures, name, folder):
    if name not in figures:
        raise spice.SpiceError(f"{folder}: the run printed no {name}")
    return figures[name]


def _sweep(folder, name, vector, start, stop, step):
    """Scale and one vector of a DC sweep file, checked against the asked range and step."""
    try:
        scale, columns = read_wrdata(Path(folder) / name)
    except MeasureError as error:
        raise spice.SpiceError(str(error)) from None
    if vector not in columns:
        raise spice.SpiceError(f"{folder}/{name}: no column {vector}")
    points = round((stop - start) / step) + 1
    if len(scale) != points or abs(scale[0] - start) > step / 100 or abs(scale[-1] - stop) > step / 100:
        raise spice.SpiceError(f"{folder}/{name}: {len(scale)} points from {scale[0]:g} to {scale[-1]:g} V, "
                               f"asked for {points} from {start:g} to {stop:g} V")
    return scale, columns[vector]


def _band_edge(scale, values, reference_index, tolerance, direction):
    """Scale value where values first leave reference * (1 +- tolerance), walking from reference_index.

    The edge is interpolated linearly between the last point inside the band and the first one
    outside it. A walk that reaches the end of the sweep without leaving the band fails.
    """
    reference = values[reference_index]
    deviation = np.abs(values / reference - 1.0) - tolerance
    index = reference_index
    while 0 <= index + direction < len(values) and deviation[index + direction] <= 0:
        index += direction
    outside = index + direction
    if not 0 <= outside < len(values):
        raise spice.SpiceError("the sweep ends inside the band; widen it")
    fraction = deviation[index] / (deviation[index] - deviation[outside])
    return float(scale[index] + fraction * (scale[outside] - scale[index]))


def v_be(nx, current_a, corner, folder, v_cb=0.0, temp_c=None):
    """Base-emitter voltage of one npn13G2 at a collector current, with the collector v_cb over the base.

    The kit's self-heating stays on.
    """
    current = _device(nx, current_a, corner)
    v_cb = _finite("v_cb", v_cb)
    deck = f"""Vb b 0 0.8
Vcb c b {v_cb:.6g}
XQ c b e 0 npn13G2 Nx={nx}
Ve e 0 0
.control
set numdgt=12
dc vb 0.3 1.2 0.5m
let ic = -i(vcb)
meas dc vbe when ic={current:.9g} cross=1
alter vb dc = $&vbe
op
let ic_check = -i(vcb)
print ic_check
.endc
.end"""
    figures = _run(deck, folder, corner, temp_c)
    value = _figure(figures, "vbe", folder)
    check = _figure(figures, "ic_check", folder)
    if abs(check / current - 1) > 1e-3:
        raise spice.SpiceError(f"{folder}: collector current {check:.6g} A at V_BE {value:.4f} V, "
                               f"{current:.6g} A asked")
    return value


def tail_v_min(nx, current_a, corner, folder, step_v=1e-3, temp_c=None, self_heating=True):
    """Least V_CE of a mirror output at which its current lies within 1 % of its value at 0.5 V.

    The base is held at the voltage that gives current_a at 0.5 V, as the mirror's reference
    holds it. The band is walked down from 0.5 V, so the edge is the start of the region that
    stays inside it. Without self_heating the kit's selft switch is off, so the edge is the
    electrical knee and not the thermal slope of the device's own dissipation.
    """
    current = _device(nx, current_a, corner)
    step = _positive("step", step_v)
    stop = 0.6
    deck = f"""Vb b 0 0.8
Vc c 0 {TAIL_REFERENCE_V}
XQ c b e 0 npn13G2 Nx={nx}{"" if self_heating else " selft=0"}
Ve e 0 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vb 0.3 1.2 0.5m
let ic = -i(vc)
meas dc vbe when ic={current:.9g} cross=1
alter vb dc = $&vbe
dc vc 0 {stop} {step:.6g}
let ic = -i(vc)
wrdata tail.txt ic
.endc
.end"""
    _figure(_run(deck, folder, corner, temp_c, ["tail.txt"]), "vbe", folder)
    scale, collector = _sweep(folder, "tail.txt", "ic", 0.0, stop, step)
    reference_index = int(np.argmin(np.abs(scale - TAIL_REFERENCE_V)))
    if abs(scale[reference_index] - TAIL_REFERENCE_V) > step / 100:
        raise ValueError(f"step {step:g} V puts no sweep point on {TAIL_REFERENCE_V} V")
    if abs(collector[reference_index] / current - 1) > 1e-3:
        raise spice.SpiceError(f"{folder}: {collector[reference_index]:.6g} A at {TAIL_REFERENCE_V} V, "
                               f"{current:.6g} A asked")
    return _band_edge(scale, collector, reference_index, TAIL_TOLERANCE, -1)


def v_bc_max(nx, current_a, corner, folder, step_v=1e-3, temp_c=None):
    """Forward base-collector bias at which the base current leaves 10 % of its value at V_BC = 0.

    The emitter is fed from a current source, as the tail feeds the switch that carries the
    whole node current at the LO peak, and the collector is swept under a fixed base.
    """
    current = _device(nx, current_a, corner)
    step = _positive("step", step_v)
    stop = 1.6
    deck = f"""Vb b 0 {SWITCH_BASE_V}
Vc c 0 {SWITCH_BASE_V}
XQ c b e 0 npn13G2 Nx={nx}
Ie e 0 {current:.9g}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vc 0 {stop} {step:.6g}
let ib = -i(vb)
wrdata base.txt ib
.endc
.end"""
    _run(deck, folder, corner, temp_c, ["base.txt"])
    scale, base = _sweep(folder, "base.txt", "ib", 0.0, stop, step)
    v_bc = SWITCH_BASE_V - scale
    reference_index = int(np.argmin(np.abs(v_bc)))
    if abs(v_bc[reference_index]) > step / 100:
        raise ValueError(f"step {step:g} V puts no sweep point on V_BC = 0")
    if not 0 < base[reference_index] < current:
        raise spice.SpiceError(f"{folder}: base current {base[reference_index]:.4g} A at V_BC = 0")
    return _band_edge(v_bc, base, reference_index, BASE_CURRENT_TOLERANCE, -1)


def budget_row(corner, v_be_v, v_tail_min_v, v_bc_max_v, v_b, v_lo_pk, if_peak_v, vcc=1.2):
    """The two bounds of one corner from its device figures; a margin of zero passes."""
    lower = v_be_v + v_tail_min_v
    tail_v_ce = v_b - v_be_v
    v_bc = v_b + v_lo_pk - (vcc - if_peak_v)
    return {
        "corner": corner, "v_be": v_be_v, "v_tail_min": v_tail_min_v, "lower_bound": lower, "v_b": v_b,
        "tail_v_ce": tail_v_ce, "lower_margin": tail_v_ce - v_tail_min_v, "lower_pass": v_b >= lower,
        "v_bc": v_bc, "v_bc_max": v_bc_max_v, "upper_margin": v_bc_max_v - v_bc, "upper_pass": v_bc <= v_bc_max_v,
        "v_lo_pk": v_lo_pk, "if_peak": if_peak_v, "vcc": vcc,
    }


def budget_rows(v_b, v_lo_pk, switch_nx, switch_current_a, tail_nx, tail_current_a, if_peak_v, corners,
                folder, vcc=1.2):
    """One budget row per corner, from three device runs each under folder/CORNER.

    The switch's V_BE is taken at the whole node current and at V_CB = VCC - V_B, and the tail's
    V_CE is V_B less that V_BE. The LO only lifts the emitter node above this figure, because at
    its zero crossing each switch carries half the current. The RF swing of the node is left out.
    """
    v_b = _positive("V_B", v_b)
    v_lo_pk = _finite("V_LO peak", v_lo_pk)
    if_peak_v = _finite("IF peak", if_peak_v)
    if v_lo_pk < 0 or if_peak_v < 0:
        raise ValueError("LO and IF peaks must not be negative")
    corners = list(corners)
    if not corners:
        raise ValueError("no corner given")
    for corner in corners:
        spice.corner_temperature(corner)
    rows = []
    for corner in corners:
        base = Path(folder) / corner
        rows.append(budget_row(
            corner,
            v_be(switch_nx, switch_current_a, corner, base / "v_be", v_cb=vcc - v_b),
            tail_v_min(tail_nx, tail_current_a, corner, base / "tail"),
            v_bc_max(switch_nx, switch_current_a, corner, base / "v_bc"),
            v_b, v_lo_pk, if_peak_v, vcc))
    return rows


def least_margin(rows, bound):
    """The row of least margin on the lower (tail) or upper (V_BC) bound."""
    if bound not in ("lower", "upper"):
        raise ValueError(f"bound must be lower or upper, not {bound!r}")
    rows = list(rows)
    if not rows:
        raise ValueError("no rows")
    return min(rows, key=lambda row: row[f"{bound}_margin"])


def two_tone_if_peak(tone_dbm, gain_db, r_ohm=100.0):
    """Peak IF excursion of one collector under two equal tones.

    tone_dbm is the power per tone into the matched differential input r_ohm and gain_db the
    voltage gain from the differential RF pin to the differential IF. One collector carries half
    of each tone's differential IF amplitude, and the two tones add at their common peak, so the
    excursion equals one tone's differential IF amplitude.
    """
    tone = pair.dbm_to_vpk(_finite("tone level", tone_dbm), _positive("input resistance", r_ohm))
    return tone * 10 ** (_finite("gain", gain_db) / 20)


def im3_dbc(tone_dbm, iip3_dbm):
    """IM3 of a two-tone test relative to the fundamental, from the third-order intercept."""
    return 2.0 * (_finite("tone level", tone_dbm) - _finite("IIP3", iip3_dbm))


def tone_level_dbm(iip3_dbm, floor_dbc, gain_db, rows, margin_db=IM3_MARGIN_DB, spacing_db=TONE_SPACING_DB,
                   r_ohm=100.0):
    """The lower tone level of the two-level bench and the V_BC check of the upper one.

    floor_dbc is the numerical floor in dBc of the weaker IF fundamental, as bout.measure.iip3
    reports it, and not an absolute power. The lower level is the least one whose predicted IM3
    (from iip3_dbm) lies margin_db above that floor. The upper level, spacing_db higher, drives
    the largest IF swing, and its V_BC is checked against V_BC,max at every corner of rows.
    """
    floor = _finite("floor", floor_dbc)
    if floor >= 0:
        raise ValueError(f"a floor of {floor:g} dBc is not under the fundamental")
    iip3_dbm = _finite("IIP3", iip3_dbm)
    margin = _finite("margin", margin_db)
    spacing = _finite("spacing", spacing_db)
    if margin < 0 or spacing < 0:
        raise ValueError("margin and spacing must not be negative")
    rows = list(rows)
    if not rows:
        raise ValueError("no rows")

    level = iip3_dbm + (floor + margin) / 2.0
    top = level + spacing
    swing = two_tone_if_peak(top, gain_db, r_ohm)
    checked = [budget_row(row["corner"], row["v_be"], row["v_tail_min"], row["v_bc_max"], row["v_b"],
                          row["v_lo_pk"], swing, row["vcc"]) for row in rows]
    worst = least_margin(checked, "upper")

    # highest tone whose two-tone swing leaves V_BC at V_BC,max on the worst corner
    room = worst["v_bc_max"] - (worst["v_b"] + worst["v_lo_pk"] - worst["vcc"])
    allowed = None if room <= 0 else top + 20 * math.log10(room / swing)
    return {
        "level_dbm": level, "top_dbm": top, "im3_dbc": im3_dbc(level, iip3_dbm),
        "im3_dbc_top": im3_dbc(top, iip3_dbm), "if_peak_top": swing, "corner": worst["corner"],
        "v_bc_top": worst["v_bc"], "v_bc_max": worst["v_bc_max"], "upper_margin": worst["upper_margin"],
        "allowed_top_dbm": allowed, "passes": all(row["upper_pass"] for row in checked), "rows": checked,
    }


def resistors_model(model=None):
    path = Path(model) if model else kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib"
    if not path.is_file():
        raise kit.KitError(f"model file missing: {path}")
    return path


def _material(material):
    if material not in MATERIALS:
        raise ValueError(f"material must be one of {', '.join(MATERIALS)}, not {material!r}")
    return material


def _model_card(text, material, path):
    """Parameters of the r3_cmc model card inside .subckt material, comments removed."""
    start = re.search(rf"^\.subckt\s+{material}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise kit.KitError(f"{path}: no .subckt {material}")
    end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    if not end:
        raise kit.KitError(f"{path}: {material} has no .ends")
    lines = text[start.end():end.start()].splitlines()
    header = next((index for index, line in enumerate(lines)
                   if re.match(r"^\.model\s+\S+\s+r3_cmc\b", line, re.IGNORECASE)), None)
    if header is None:
        raise kit.KitError(f"{path}: {material} has no r3_cmc model card")
    card = [re.sub(r"^\.model\s+\S+\s+r3_cmc", "", lines[header], flags=re.IGNORECASE)]
    for line in lines[header + 1:]:
        stripped = line.strip()
        if stripped.startswith("*") or not stripped:
            continue
        if not stripped.startswith("+"):
            break
        card.append(stripped[1:])
    body = " ".join(part.split(";")[0] for part in card)
    return {name.lower(): value for name, value in
            re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", body)}


def resistor_tc(material, model=None):
    """tc1 (1/K) and tc2 (1/K^2) of the body, and of the contacts where the card sets them.

    A contact coefficient that the card leaves out is None, and the model's own default then
    applies to it; resistor_ohm takes that from the simulator.
    """
    path = resistors_model(model)
    parameters = _model_card(path.read_text(errors="replace"), _material(material), path)

    def value(name):
        text = parameters[name].strip("'{}")
        try:
            return pair._arithmetic(text)
        except (ValueError, SyntaxError) as error:
            raise kit.KitError(f"{path}: {material} has an unparsed {name} = {parameters[name]}") from error

    for name in ("tc1", "tc2"):
        if name not in parameters:
            raise kit.KitError(f"{path}: {material} has no {name}")
    return {name: value(name) if name in parameters else None for name in ("tc1", "tc2", "tc1rc", "tc2rc")}


def resistor_ohm(material, w, l, corner, folder, temp_c=None):
    """Resistance of one kit rppd or rsil of w by l (metres) from an ngspice op at 10 mV."""
    material = _material(material)
    width, length = _positive("w", w), _positive("l", l)
    spice.corner_temperature(corner)
    deck = f"""Va a 0 10m
XR a b 0 {material} w={width:.6g} l={length:.6g} m=1 b=0
Vb b 0 0
.control
set numdgt=12
op
let r_ohm = v(a) / i(vb)
let r_return = -v(a) / i(va)
print r_ohm r_return
.endc
.end"""
    figures = _run(deck, folder, corner, temp_c)
    value = _figure(figures, "r_ohm", folder)
    if not (math.isfinite(value) and value > 0) or abs(_figure(figures, "r_return", folder) / value - 1) > 1e-6:
        raise spice.SpiceError(f"{folder}: resistance {value!r} ohm, or the two terminal currents differ")
    return value


def gm_re_drift(geometries, folder, corner="tt", cold_c=COLD_C, hot_c=HOT_C):
    """Change of g_m R_E from cold_c to hot_c for each material of geometries and each IREF law.

    geometries maps a material to its (w, l) in metres. The resistances come from resistor_ohm
    at the corner's section and the two temperatures. g_m = I / (n V_T) goes as 1/T under a
    constant current and holds under a PTAT current.
    """
    if not geometries:
        raise ValueError("no geometry given")
    cold_k, hot_k = cold_c + pair.ZERO_CELSIUS, hot_c + pair.ZERO_CELSIUS
    rows = []
    for material, (w, l) in geometries.items():
        resistance = {}
        for temperature in (cold_c, NOMINAL_C, hot_c):
            place = Path(folder) / f"{material}_{temperature:g}"
            resistance[temperature] = resistor_ohm(material, w, l, corner, place, temp_c=temperature)
        ratio = resistance[hot_c] / resistance[cold_c]
        tc = (resistance[hot_c] - resistance[cold_c]) / (hot_c - cold_c) / resistance[NOMINAL_C]
        for law in LAWS:
            gm_ratio = 1.0 if law == "ptat" else cold_k / hot_k
            rows.append({"material": material, "law": law, "w": w, "l": l, "r_cold": resistance[cold_c],
                         "r_nominal": resistance[NOMINAL_C], "r_hot": resistance[hot_c], "tc_ppm": tc * 1e6,
                         "gm_ratio": gm_ratio, "change": gm_ratio * ratio - 1.0,
                         "cold_c": cold_c, "hot_c": hot_c})
    return rows


def best_pair(drift):
    """The material and law whose g_m R_E changes least in magnitude."""
    drift = list(drift)
    if not drift:
        raise ValueError("no drift rows")
    return min(drift, key=lambda row: abs(row["change"]))


def _describe(row):
    return (f"{row['material']} under a {'PTAT' if row['law'] == 'ptat' else 'constant'} current "
            f"moves g_m R_E by {100 * row['change']:+.2f} %")


def r_e_material(drift, law=None):
    """The R_E material of least g_m R_E change, under law or over both laws, with its reason."""
    drift = list(drift)
    if law is not None:
        if law not in LAWS:
            raise ValueError(f"law must be one of {', '.join(LAWS)}, not {law!r}")
        drift = [row for row in drift if row["law"] == law]
    chosen = best_pair(drift)
    others = [row for row in drift if row is not chosen]
    span = f"from {chosen['cold_c']:g} to {chosen['hot_c']:g} C"
    reason = (f"{_describe(chosen)} {span} (R_E {chosen['r_cold']:.2f} to {chosen['r_hot']:.2f} ohm, "
              f"{chosen['tc_ppm']:+.0f} ppm/K at {NOMINAL_C:g} C), the least of {len(drift)} pairs. "
              "Against it, " + ", ".join(_describe(row) for row in others) + ".")
    return {"choice": chosen["material"], "law": chosen["law"], "change": chosen["change"], "reason": reason,
            "rows": drift}


def iref_law(drift, supply_a, limit_a=SUPPLY_LIMIT_A, nominal_c=NOMINAL_C, hot_c=HOT_C):
    """The IREF law of the least g_m R_E change, with the hot supply current of each law.

    supply_a is the total supply current at nominal_c. A PTAT current is largest at the hot
    corner, where the supply limit applies, so its value at nominal_c may be at most
    limit_a * T_nominal / T_hot.
    """
    drift = list(drift)
    supply = _positive("supply current", supply_a)
    limit = _positive("supply limit", limit_a)
    chosen = best_pair(drift)
    scale = (hot_c + pair.ZERO_CELSIUS) / (nominal_c + pair.ZERO_CELSIUS)
    hot = {"ptat": supply * scale, "constant": supply}
    within = {law: current <= limit for law, current in hot.items()}
    largest = {"ptat": limit / scale, "constant": limit}
    reason = (f"{_describe(chosen)} from {chosen['cold_c']:g} to {chosen['hot_c']:g} C, the least of "
              f"{len(drift)} pairs. At {supply * 1e3:.2f} mA and {nominal_c:g} C it draws "
              f"{hot[chosen['law']] * 1e3:.2f} mA at {hot_c:g} C against the {limit * 1e3:g} mA limit"
              + ("" if within[chosen["law"]] else
                 f", so its {nominal_c:g} C value must come down to {largest[chosen['law']] * 1e3:.2f} mA")
              + ".")
    return {"choice": chosen["law"], "material": chosen["material"], "change": chosen["change"],
            "reason": reason, "supply_hot_a": hot, "within_limit": within, "largest_nominal_a": largest}
