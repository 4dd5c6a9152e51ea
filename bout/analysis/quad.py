"""Conversion gain of one modified switching quad in closed form."""

import math

from bout.analysis import pair


def emitter_path(r_e_ohm, tail_a, coupling_f, rf_hz, nx=4, source_ohm=50.0, temp_c=27.0, model=None):
    """Complex impedance (ohm) in series with one side's open-circuit RF source.

    The switching pair on an emitter node shows n V_T / I whatever the LO splits, because the
    two devices' conductances add to I / (n V_T), so only one device's ohmic emitter resistance
    is added to it.
    """
    if tail_a <= 0 or r_e_ohm < 0 or coupling_f <= 0 or rf_hz <= 0 or source_ohm < 0:
        raise ValueError("tail, capacitance and frequency must be positive, resistances not negative")
    ohmic = pair.npn13g2_ohmic(nx, model)
    intrinsic = ohmic["nf"] * pair.thermal_voltage(temp_c) / tail_a
    reactance = -1.0 / (2 * math.pi * rf_hz * coupling_f)
    return complex(source_ohm + r_e_ohm + intrinsic + ohmic["re"], reactance)


def conversion_gain_db(r_e_ohm, tail_a, coupling_f, rf_hz, load_ohm=470.0, **path):
    """Differential IF current into load_ohm over the open-circuit differential tone voltage, in dB.

    Each side carries half the tone voltage over emitter_path, and an ideal square-wave switch
    puts 2/pi of each side's RF current into the IF from both emitter nodes.
    """
    # left out: alpha, rb/(beta + 1), the finite LO slope, the two devices' ohmic resistances in
    # parallel during the LO transitions and every device capacitance. The result lies 0.4 dB
    # under the one-quad ngspice deck at 25 ohm, 1.5 mA and 0.2 V of LO.
    if load_ohm <= 0:
        raise ValueError("load must be positive")
    side = abs(emitter_path(r_e_ohm, tail_a, coupling_f, rf_hz, **path))
    return 20 * math.log10(2 / math.pi * load_ohm / side)
