"""Transconductance and IIP3 of bipolar pairs and degenerated stages in closed form.

A pair with emitter resistance R per side and tail current I obeys
v_id = 2 n V_T atanh(x) + R I x, with x = (I_C1 - I_C2) / (alpha I). The
series inversion gives the linear and cubic terms used below.
"""

import math

from bout import kit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def vpk_to_dbm(v_peak, r_ohm=100.0):
    """Power of a sinusoid of peak v_peak across r_ohm (a matched 100 ohm differential input)."""
    if v_peak <= 0 or r_ohm <= 0:
        raise ValueError("amplitude and resistance must be positive")
    return 10 * math.log10(v_peak ** 2 / (2 * r_ohm) / 1e-3)


def dbm_to_vpk(p_dbm, r_ohm=100.0):
    return math.sqrt(2 * r_ohm * 1e-3 * 10 ** (p_dbm / 10))


def undegenerated_iip3_vpk(temp_c=27.0, ideality=1.0):
    """Peak differential input of the third-order intercept of a bare pair, 4 n V_T."""
    return 4 * ideality * thermal_voltage(temp_c)


def temperature_for_dbm(p_dbm, r_ohm=100.0, ideality=1.0):
    """Temperature in C at which 4 n V_T across r_ohm equals p_dbm."""
    v_t = dbm_to_vpk(p_dbm, r_ohm) / (4 * ideality)
    return v_t * CHARGE / BOLTZMANN - ZERO_CELSIUS


# at the intercept each collector's linear AC current is twice its DC current
UNDEGENERATED_AC_DC_RATIO = 2.0


def pair_linear_voltage(tail_a, r_ohm, temp_c=27.0, ideality=1.0):
    """The slope a of v_id = a x + b x^3 at balance."""
    if tail_a <= 0 or r_ohm < 0:
        raise ValueError("tail current must be positive and resistance not negative")
    return 2 * ideality * thermal_voltage(temp_c) + r_ohm * tail_a


def pair_gm(tail_a, r_ohm, temp_c=27.0, ideality=1.0, alpha=1.0):
    """Differential transconductance d(I_C1 - I_C2)/d(v_id) at balance, in siemens."""
    return alpha * tail_a / pair_linear_voltage(tail_a, r_ohm, temp_c, ideality)


def pair_iip3_vpk(tail_a, r_ohm, temp_c=27.0, ideality=1.0):
    """Peak differential input of the intercept: sqrt(2 a^3 / (n V_T)).

    With r_ohm = 0 this is 4 n V_T, and it grows as (1 + g_m R)^(3/2) with g_m = I / (2 n V_T).
    """
    slope = pair_linear_voltage(tail_a, r_ohm, temp_c, ideality)
    return math.sqrt(2 * slope ** 3 / (ideality * thermal_voltage(temp_c)))


def ce_im3_factor(gm_ohm_product, blocked_difference=False):
    """Relative third-order coefficient of a degenerated common-emitter stage.

    With a resistive emitter impedance at every frequency the coefficient goes
    as (1 - 2 g_m R) / (1 + g_m R) and vanishes at g_m R = 1/2. Where the
    emitter sees no path at the tones' difference frequency (a tail with a
    coupling capacitor), it goes as -(1 + 2 g_m R) / (1 + g_m R) and keeps its
    sign for every R.
    """
    product = gm_ohm_product
    if product < 0:
        raise ValueError("g_m R must not be negative")
    if blocked_difference:
        return -(1 + 2 * product) / (1 + product)
    return (1 - 2 * product) / (1 + product)


def ce_im3_coefficient(gm, z_difference, z_double, temp_c=27.0):
    """Volterra third-order coefficient of an exponential device with emitter impedance.

    g1, g2, g3 are the device's expansion terms; z_difference and z_double are
    the emitter impedances at f2 - f1 and at 2 f1 (complex, ohm, None for an
    open path). The result is g3 - (2/3) g2^2 [2 Zt(df) + Zt(2f)] with
    Zt = Z / (1 + g1 Z).
    """
    v_t = thermal_voltage(temp_c)
    g1, g2, g3 = gm, gm / (2 * v_t), gm / (6 * v_t ** 2)

    def loaded(impedance):
        return 1 / g1 if impedance is None else impedance / (1 + g1 * impedance)

    return g3 - (2.0 / 3.0) * g2 ** 2 * (2 * loaded(z_difference) + loaded(z_double))


def _arithmetic(expression):
    """Value of a model expression made of numbers, + - * / ** and parentheses only."""
    import ast
    import operator

    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
                 ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.operand))
        raise ValueError(f"not arithmetic: {expression}")

    return float(value(ast.parse(expression, mode="eval").body))


def _model_path(model):
    path = model or kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
    if not path.is_file():
        raise kit.KitError(f"model file missing: {path}")
    return path


def _npn13g2_values(nx, names, model=None, multipliers=None):
    """Named parameters of the npn13G2 model card, evaluated at Nx.

    Without multipliers every vbic_* corner factor is dropped (1 at the typical corner);
    with them each factor takes its value from the dictionary.
    """
    import re

    path = _model_path(model)
    text = path.read_text(errors="replace")
    start = text.find(".subckt npn13G2 ")
    if start < 0:
        raise kit.KitError(f"{path}: no .subckt npn13G2")
    end = text.find(".ends", start)
    if end < 0:
        raise kit.KitError(f"{path}: npn13G2 has no .ends")
    body = text[start:end]
    values = {}
    for name in names:
        match = re.search(rf"^\+\s*{name}\s*=\s*'?([^'\n]+?)'?\s*$", body, re.MULTILINE)
        if not match:
            raise kit.KitError(f"{path}: npn13G2 has no {name}")
        expression = match.group(1)
        if multipliers is None:
            expression = re.sub(r"\*vbic_\w+", "", expression)
        else:
            for factor in re.findall(r"vbic_\w+", expression):
                if factor not in multipliers:
                    raise kit.KitError(f"{path}: no value for {factor} in {name}")
            expression = re.sub(r"vbic_\w+", lambda found: repr(float(multipliers[found.group(0)])), expression)
        expression = expression.replace("Nx", repr(float(nx)))
        try:
            values[name] = _arithmetic(expression)
        except (ValueError, SyntaxError) as error:
            raise kit.KitError(f"{path}: unparsed {name} = {match.group(1)}") from error
    return values


def npn13g2_ohmic(nx, model=None):
    """Emitter and base series resistance (ohm) and ideality of one npn13G2, kit typical model."""
    values = _npn13g2_values(nx, ("re", "rbx", "rbi", "nf"), model)
    return {"re": values["re"], "rb": values["rbx"] + values["rbi"], "nf": values["nf"]}


def hbt_corner(section, library=None):
    """The vbic_* multipliers of one section (hbt_typ, hbt_wcs, hbt_bcs) of the kit's cornerHBT.lib."""
    import re

    path = library or kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    if not path.is_file():
        raise kit.KitError(f"corner library missing: {path}")
    text = path.read_text(errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                      text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise kit.KitError(f"{path}: no section {section}")
    factors = {}
    for line in match.group(1).splitlines():
        found = re.match(r"^\.param\s+(vbic_\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if found:
            try:
                factors[found.group(1)] = float(found.group(2))
            except ValueError:
                raise kit.KitError(f"{path}: unparsed {line.strip()}") from None
    if not factors:
        raise kit.KitError(f"{path}: section {section} sets no vbic_* factor")
    return factors


def npn13g2_parameters(nx, names, section="hbt_typ", model=None, library=None):
    """Named npn13G2 parameters at Nx with the multipliers of one cornerHBT.lib section."""
    return _npn13g2_values(nx, names, model, hbt_corner(section, library))
