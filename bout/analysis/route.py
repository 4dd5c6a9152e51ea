"""Hand calculation of the shielded route's capacitance and of the aggressor's coupling, from the ITF stack."""

import argparse
import math

import numpy as np

from bout import kit

EPSILON_0 = 8.854e-18  # F/um


def metal_geometry(stack, metal):
    """Thickness, gaps to the metals below and above, height over the substrate (um) and permittivity (F/um)."""
    metals = [item.name for item in reversed(stack.layers)
              if isinstance(item, kit.Conductor) and item.kind == "METAL"]
    if metal not in metals:
        raise kit.KitError(f"{metal} is not a metal of the stack")
    level = metals.index(metal)
    conductor = stack.conductor(metal)
    bottom = stack.bottom_of(metal)
    geometry = {"thickness": conductor.thickness, "height": bottom, "below": None, "above": None}
    if level > 0:
        lower = metals[level - 1]
        geometry["below"] = bottom - stack.bottom_of(lower) - stack.conductor(lower).thickness
    if level + 1 < len(metals):
        geometry["above"] = stack.bottom_of(metals[level + 1]) - bottom - conductor.thickness

    # a conductor is embedded in the dielectric listed just above it
    index = stack.layers.index(conductor)
    above = [item for item in stack.layers[:index] if isinstance(item, kit.Dielectric)]
    if not above:
        raise kit.KitError(f"no dielectric above {metal}")
    geometry["epsilon"] = EPSILON_0 * above[-1].er
    return geometry


def cohn_fringe(ratio):
    """Fringe of one edge of a thick strip centred between two planes, over epsilon; ratio is t / b.

    S. B. Cohn, "Problems in strip transmission lines", IRE Trans. MTT-3, 1955.
    """
    if not 0 <= ratio < 1:
        raise ValueError("t / b must lie in [0, 1)")
    inverse = 1 / (1 - ratio)
    return (2 * inverse * math.log(inverse + 1) - (inverse - 1) * math.log(inverse ** 2 - 1)) / math.pi \
        if ratio > 0 else 2 * math.log(2) / math.pi


def shield_capacitance(stack, metal, width, shield_space):
    """Capacitance per um (F/um) of one signal to planes above and below and to one side shield.

    The planes are taken as centred on the signal at their mean gap, and the pair's inner side
    carries no flux, as when both signals move together.
    """
    geometry = metal_geometry(stack, metal)
    if geometry["below"] is None or geometry["above"] is None:
        raise kit.KitError(f"{metal} has no metal below or above it")
    epsilon, thickness = geometry["epsilon"], geometry["thickness"]
    gap = (geometry["below"] + geometry["above"]) / 2
    plate = epsilon * width * (1 / geometry["below"] + 1 / geometry["above"])
    fringe = 4 * epsilon * cohn_fringe(thickness / (2 * gap + thickness))
    lateral = epsilon * thickness / shield_space
    return {"plate": plate, "fringe": fringe, "lateral": lateral, "total": plate + fringe + lateral}


def line_capacitances(stack, metal, width, positions):
    """Maxwell capacitance matrix (F/um) of parallel lines on one metal over the substrate.

    Each line is a round wire of radius (w + t) / 4, exact for a thin strip, at its mid-height,
    and the substrate is a ground plane (method of images).
    """
    geometry = metal_geometry(stack, metal)
    if len(set(positions)) != len(positions):
        raise ValueError("two lines at one position")
    radius = (width + geometry["thickness"]) / 4
    height = geometry["height"] + geometry["thickness"] / 2
    spacing = min((abs(a - b) for a in positions for b in positions if a != b), default=math.inf)
    if spacing < width:
        raise ValueError("lines overlap")
    count = len(positions)
    potential = np.empty((count, count))
    for i, a in enumerate(positions):
        for j, b in enumerate(positions):
            distance = abs(a - b)
            potential[i, j] = math.log(2 * height / radius) if i == j else \
                math.log(math.hypot(distance, 2 * height) / distance)
    return np.linalg.inv(potential) * 2 * math.pi * geometry["epsilon"]


def isolation(mutual_near, mutual_far, length, frequency, load_ohm):
    """Differential and common-mode isolation (dB) of a pair whose signals each see load_ohm.

    mutual_near and mutual_far are the aggressor's mutual capacitances (F/um) to the nearer and
    the farther signal; the pair's own capacitance is left out, being far above the load in impedance.
    """
    if length <= 0 or frequency <= 0 or load_ohm <= 0:
        raise ValueError("length, frequency and load must be positive")
    scale = 2 * math.pi * frequency * load_ohm * length
    differential = scale * abs(mutual_near - mutual_far)
    common = scale * (mutual_near + mutual_far) / 2
    return -20 * math.log10(differential), -20 * math.log10(common)


def test_structure_figures(stack=None, metal="Metal3", width=1.0, space=1.0, shield_space=1.0,
                           shield_width=1.0, aggressor_space=1.0, length=50.0, lead=2.0,
                           load_ohm=50.0 * 50.6 / 100.6):
    """Hand figures of ts_shielded_route_m3_* and ts_bare_route_m3_l50, as printed by benches/shielded_route.sp."""
    stack = stack or kit.read_itf()
    signal = (space + width) / 2
    aggressor = -(space / 2 + width + shield_space + shield_width + aggressor_space + width / 2)
    matrix = line_capacitances(stack, metal, width, [aggressor, -signal, signal])
    near, far = -matrix[0, 1], -matrix[0, 2]
    figures = {"shield_cap_ff_per_um": shield_capacitance(stack, metal, width, shield_space)["total"] * 1e15}
    # bare: the whole route and both leads; shielded: only the near-end lead lies open
    for name, exposed in (("bare", length + 2 * lead), ("shielded", lead)):
        for band, frequency in (("2g4", 2.4e9), ("5g8", 5.8e9)):
            differential, common = isolation(near, far, exposed, frequency, load_ohm)
            figures[f"{name}_dm_{band}_db"] = differential
            figures[f"{name}_cm_{band}_db"] = common
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--itf", help="ITF file (default: the kit's typical stack)")
    arguments = parser.parse_args(argv)
    stack = kit.read_itf(arguments.itf) if arguments.itf else kit.read_itf()
    for name, value in test_structure_figures(stack).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
