"""Two-tone periodic steady state of modified switching quads that share one RF pin.

Every tone lies on one frequency grid, so the whole circuit is periodic in the grid's period.
The solver is harmonic balance on that period with plain FFTs: the devices are evaluated
sample by sample in time and the RF network bin by bin in frequency. Newton's method solves
for the emitter node voltages, with GMRES for each step and the time-averaged conductance as
preconditioner. Device charge, the collector side and self-heating are left out.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.special import wrightomega

from bout import spice
from bout.analysis import pair
from bout.measure import iip3 as measured_iip3
from bout.measure import v_peak_open

LOAD_OHM = 470.0
SOURCE_PAIR_OHM = 100.0
SAMPLES_PER_LO = 64
NEWTON_STEPS = 40
VOLTAGE_TOLERANCE = 1e-14
MODEL_NAMES = ("is", "nf", "ibei", "nei", "iben", "nen", "ikf", "re", "rbx", "rbi",
               "tnom", "xre", "xrb", "xis", "xii", "xin", "ea", "eaie", "eane", "tnf")


@dataclass(frozen=True)
class Device:
    """An exponential npn: i_C (1 + i_C / I_KF) = I_S exp(v' / (n V_T)), v' = v_BE - r_o i_C / alpha."""

    saturation_a: float
    ideality: float
    ohmic_ohm: float
    alpha: float
    knee_a: float = math.inf
    temp_c: float = 27.0

    def __post_init__(self):
        for name in ("saturation_a", "ideality", "knee_a"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        if not self.ohmic_ohm >= 0:
            raise ValueError(f"ohmic_ohm must not be negative, got {self.ohmic_ohm!r}")
        if not 0 < self.alpha <= 1:
            raise ValueError(f"alpha must lie in (0, 1], got {self.alpha!r}")
        if not self.temp_c > -pair.ZERO_CELSIUS:
            raise ValueError(f"temperature {self.temp_c!r} C is below absolute zero")

    def thermal_ideal(self):
        return self.ideality * pair.thermal_voltage(self.temp_c)

    def collector(self, v_be):
        """Collector current and its slope d i_C / d v_BE at external base-emitter voltages v_be."""
        v_be = np.asarray(v_be, dtype=float)
        nvt = self.thermal_ideal()
        series = self.ohmic_ohm / self.alpha
        log_is = math.log(self.saturation_a)

        # start above the root with the current the knee would not reduce
        if series > 0:
            start = nvt / series * wrightomega(math.log(series * self.saturation_a / nvt) + v_be / nvt)
            y = np.log(np.maximum(start, np.finfo(float).tiny))
        else:
            y = log_is + v_be / nvt

        # Newton on y = ln(i_C); the equation is convex and rising in y, so the steps fall monotonically
        for _ in range(60):
            current = np.exp(y)
            knee = current / self.knee_a
            error = nvt * (y + np.log1p(knee) - log_is) + series * current - v_be
            slope = nvt * (1 + knee / (1 + knee)) + series * current
            step = error / slope
            y = y - step
            if np.max(np.abs(step)) < 1e-13:
                break
        else:
            raise ArithmeticError("device current did not converge")
        current = np.exp(y)
        conductance = 1.0 / (nvt * (1.0 / current + 1.0 / (self.knee_a + current)) + series)
        return current, conductance


def _corner_section(corner):
    if corner not in spice.CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(spice.CORNERS)}")
    return f"hbt_{spice.CORNERS[corner][0][0]}", spice.corner_temperature(corner)


def npn13g2_device(nx, corner="tt", temp_c=None, collector_a=None, knee=True, model=None, library=None):
    """One npn13G2 of the kit's VBIC card at a corner, with the card's temperature mappings.

    The current gain (and so alpha) is taken at collector_a, by default 0.25 mA per unit of Nx.
    Without knee the high-injection roll-off (IKF) is left out. Near 1.5 mA per emitter node
    it moves the gain by 0.2 dB (Nx = 4) to 0.45 dB (Nx = 1) and IM3 by about 1 dB.
    """
    if not (isinstance(nx, int) and nx >= 1):
        raise ValueError(f"Nx must be a whole number of at least 1, got {nx!r}")
    section, corner_temp = _corner_section(corner)
    temp_c = corner_temp if temp_c is None else float(temp_c)
    if not temp_c > -pair.ZERO_CELSIUS:
        raise ValueError(f"temperature {temp_c!r} C is below absolute zero")
    collector_a = 0.25e-3 * nx if collector_a is None else collector_a
    if not collector_a > 0:
        raise ValueError(f"collector current must be positive, got {collector_a!r}")
    card = pair.npn13g2_parameters(nx, MODEL_NAMES, section, model, library)

    # VBIC temperature mappings, as ngspice applies them
    kelvin = temp_c + pair.ZERO_CELSIUS
    nominal = card["tnom"] + pair.ZERO_CELSIUS
    ratio = kelvin / nominal
    v_t = pair.thermal_voltage(temp_c)

    def saturation(value, exponent, energy, ideality):
        return value * (ratio ** exponent * math.exp(-energy * (1 - ratio) / v_t)) ** (1 / ideality)

    ideality = card["nf"] * (1 + (kelvin - nominal) * card["tnf"])
    i_s = saturation(card["is"], card["xis"], card["ea"], card["nf"])
    ibei = saturation(card["ibei"], card["xii"], card["eaie"], card["nei"])
    iben = saturation(card["iben"], card["xin"], card["eane"], card["nen"])
    emitter = card["re"] * ratio ** card["xre"]
    base = (card["rbx"] + card["rbi"]) * ratio ** card["xrb"]

    # base current at the chosen collector current, ideal and non-ideal parts
    normal = collector_a / i_s
    base_a = (ibei * normal ** (card["nf"] / card["nei"]) + iben * normal ** (card["nf"] / card["nen"]))
    beta = collector_a / base_a
    return Device(saturation_a=i_s, ideality=ideality, ohmic_ohm=emitter + base / (beta + 1),
                  alpha=beta / (beta + 1), knee_a=card["ikf"] if knee else math.inf, temp_c=temp_c)


@dataclass(frozen=True)
class Quad:
    """One modified quad: tail_a per emitter node and v_lo peak per side at the bases."""

    nx: int
    tail_a: float
    r_e_ohm: float
    coupling_f: float
    v_lo: float
    sign: int = +1

    def __post_init__(self):
        if not (isinstance(self.nx, int) and self.nx >= 1):
            raise ValueError(f"Nx must be a whole number of at least 1, got {self.nx!r}")
        if not (math.isfinite(self.tail_a) and self.tail_a > 0):
            raise ValueError(f"tail current must be positive, got {self.tail_a!r}")
        if not (math.isfinite(self.r_e_ohm) and self.r_e_ohm >= 0):
            raise ValueError(f"R_E must not be negative, got {self.r_e_ohm!r}")
        if not (math.isfinite(self.coupling_f) and self.coupling_f > 0):
            raise ValueError(f"coupling capacitance must be positive, got {self.coupling_f!r}")
        if not (math.isfinite(self.v_lo) and self.v_lo > 0):
            raise ValueError(f"LO amplitude must be positive, got {self.v_lo!r}")
        if self.sign not in (1, -1):
            raise ValueError(f"sign must be +1 or -1, got {self.sign!r}")


@dataclass(frozen=True)
class Result:
    """IF phasors (peak A, cosine phase at time zero) of the differential collector current.

    pin_v holds the first side's pin phasors at the two RF tones and z_in_ohm that pin's
    impedance to ground at the first tone, half the differential input impedance.
    """

    p_tone_dbm: float
    v_tone: float
    if_hz: tuple
    im3_hz: tuple
    fundamentals: tuple
    products: tuple
    quad_fundamentals: tuple
    quad_products: tuple
    pin_v: tuple
    z_in_ohm: complex
    floor_a: float
    samples: int
    newton_steps: int
    quads: tuple = field(repr=False)

    @property
    def iip3(self):
        return measured_iip3(self.p_tone_dbm, [abs(value) for value in self.fundamentals],
                             [abs(value) for value in self.products], self.floor_a)

    @property
    def iip3_dbm(self):
        return self.iip3.value_dbm

    @property
    def im3_dbc(self):
        return self.iip3.im3_dbc

    @property
    def gain_db(self):
        """110 MHz current into LOAD_OHM over the open-circuit differential peak of one tone."""
        return 20 * math.log10(abs(self.fundamentals[0]) * LOAD_OHM / self.v_tone)

    @property
    def pin_gain_db(self):
        """The same current over the differential peak of the first tone at the RF pin."""
        return 20 * math.log10(abs(self.fundamentals[0]) * LOAD_OHM / (2 * abs(self.pin_v[0])))

    @property
    def im3_phase_deg(self):
        """Phase of the lower product against 2 phi(f1) - phi(f2) of the IF tones."""
        return _relative_phase(self.products[0], self.fundamentals[0], self.fundamentals[1])

    @property
    def im3_upper_phase_deg(self):
        return _relative_phase(self.products[1], self.fundamentals[1], self.fundamentals[0])

    @property
    def iip3_pin_dbm(self):
        return iip3_pin_referred(self)


def _relative_phase(product, near, far):
    relative = np.angle(product, deg=True) - (2 * np.angle(near, deg=True) - np.angle(far, deg=True))
    return float((relative + 180) % 360 - 180)


def intercept_dbm(p_in_dbm, fundamentals, products):
    """p_in + (P_fund - P_IM3) / 2 with the weaker fundamental and the stronger product."""
    weaker = min(abs(value) for value in fundamentals)
    stronger = max(abs(value) for value in products)
    if len(fundamentals) != 2 or len(products) != 2 or not weaker > 0 or not stronger > 0:
        raise ValueError("two non-zero fundamentals and two non-zero products are needed")
    return p_in_dbm + 10 * math.log10(weaker / stronger)


def iip3_pin_referred(result):
    """IIP3 in dBm with the input taken as the weaker tone's differential peak at the RF pin across 100 ohm."""
    pin_dbm = pair.vpk_to_dbm(2 * min(abs(value) for value in result.pin_v), SOURCE_PAIR_OHM)
    return intercept_dbm(pin_dbm, result.fundamentals, result.products)


def _grid(lo_hz, rf_hz):
    values = [lo_hz, *rf_hz]
    if len(rf_hz) != 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("LO and both RF tones must be positive frequencies")
    whole = [round(value) for value in values]
    if any(abs(value - rounded) > 1e-6 for value, rounded in zip(values, whole)):
        raise ValueError("tones must be whole numbers of hertz")
    lo, first, second = whole
    if not lo < first < second:
        raise ValueError("the tones must rise and lie above the LO")
    step = math.gcd(math.gcd(lo, first), second)
    if_hz = (first - lo, second - lo)
    im3_hz = (2 * first - second - lo, 2 * second - first - lo)
    if im3_hz[0] <= 0:
        raise ValueError("the lower IM3 product falls at or below zero")
    return step, if_hz, im3_hz


def _samples(step, lo_hz, samples_per_lo):
    least = samples_per_lo * lo_hz / step
    return 1 << max(4, math.ceil(math.log2(least)))


def solve(quads, p_tone_dbm, corner="tt", temp_c=None, source_ohm=50.0, lo_hz=2.3e9,
          rf_hz=(2.41e9, 2.42e9), samples_per_lo=SAMPLES_PER_LO, knee=True, devices=None, held=False):
    """Both sides of every quad in periodic steady state with two tones of p_tone_dbm each.

    p_tone_dbm is the available power of each tone from the 100 ohm differential source.
    Each side's pin sees half the open-circuit voltage behind source_ohm. devices, one per quad,
    replace the kit's model where given.

    With held, every coupling capacitor keeps the voltage of the operating point without LO and
    RF, as in a transient far shorter than its time constant. The LO lifts the emitter nodes'
    mean, so a DC current then flows through R_E and the source and adds to the tail.
    """
    quads = tuple(quads)
    if not quads or not all(isinstance(quad, Quad) for quad in quads):
        raise ValueError("at least one Quad is needed")
    if not (math.isfinite(source_ohm) and source_ohm >= 0):
        raise ValueError(f"source resistance must not be negative, got {source_ohm!r}")
    if not (isinstance(samples_per_lo, int) and samples_per_lo >= 8):
        raise ValueError("at least 8 samples per LO period are needed")
    step, if_hz, im3_hz = _grid(lo_hz, rf_hz)
    if devices is None:
        devices = [npn13g2_device(quad.nx, corner, temp_c, collector_a=quad.tail_a / 2, knee=knee)
                   for quad in quads]
    devices = tuple(devices)
    if len(devices) != len(quads):
        raise ValueError("one device per quad")
    v_tone = v_peak_open(p_tone_dbm, SOURCE_PAIR_OHM)

    samples = _samples(step, lo_hz, samples_per_lo)
    time = np.arange(samples) / (samples * step)
    bins = np.arange(samples // 2 + 1)
    omega = 2 * np.pi * bins * step

    # branch admittances, zero at DC where the capacitors block unless they are held
    admittance = np.zeros((len(bins), len(quads)), dtype=complex)
    for index, quad in enumerate(quads):
        reactive = 1j * omega[1:] * quad.coupling_f
        admittance[1:, index] = reactive / (1 + reactive * quad.r_e_ohm)
        if held:
            if quad.r_e_ohm <= 0:
                raise ValueError("held capacitors need R_E above zero")
            admittance[0, index] = 1 / quad.r_e_ohm
    divisor = 1 + source_ohm * admittance.sum(axis=1)
    network = (source_ohm * admittance[:, :, None] * admittance[:, None, :] / divisor[:, None, None]
               - admittance[:, :, None] * np.eye(len(quads))[None])
    feed = admittance / divisor[:, None]

    lo_wave = np.array([quad.v_lo * np.sin(2 * np.pi * lo_hz * time) for quad in quads])
    tails = np.array([quad.tail_a for quad in quads])
    resting = _tail_balance(devices, tails, np.zeros((len(quads), 1)))[:, 0] if held else np.zeros(len(quads))

    sides = []
    steps = 0
    for side in (+1, -1):
        source = side * v_tone / 2 * (np.sin(2 * np.pi * rf_hz[0] * time) + np.sin(2 * np.pi * rf_hz[1] * time))
        solution = _solve_side(devices, tails, side * lo_wave, np.fft.rfft(source), network, feed, samples,
                               resting)
        steps = max(steps, solution["steps"])
        solution["source"] = np.fft.rfft(source)
        sides.append(solution)

    def phasor(wave, frequency):
        return 2 * np.fft.rfft(wave)[round(frequency / step)] / samples

    quad_fundamentals, quad_products = [], []
    for index, quad in enumerate(quads):
        output = quad.sign * sum(solution["output"][index] for solution in sides)
        quad_fundamentals.append(tuple(complex(phasor(output, frequency)) for frequency in if_hz))
        quad_products.append(tuple(complex(phasor(output, frequency)) for frequency in im3_hz))
    fundamentals = tuple(sum(values[tone] for values in quad_fundamentals) for tone in range(2))
    products = tuple(sum(values[tone] for values in quad_products) for tone in range(2))

    # pin of the first side at both RF tones
    first = sides[0]
    emitters = np.fft.rfft(first["emitter"], axis=1)
    pin_v, z_in = [], None
    for frequency in rf_hz:
        index = round(frequency / step)
        pin = (first["source"][index] + source_ohm * admittance[index] @ emitters[:, index]) / divisor[index]
        pin_v.append(complex(2 * pin / samples))
        if z_in is None:
            current = admittance[index] @ (pin - emitters[:, index])
            z_in = complex(pin / current)
    floor = max(solution["floor"] for solution in sides)
    return Result(float(p_tone_dbm), v_tone, if_hz, im3_hz, fundamentals, products, tuple(quad_fundamentals),
                  tuple(quad_products), tuple(pin_v), z_in, floor, samples, steps, quads)


def _solve_side(devices, tails, lo_wave, source, network, feed, samples, resting):
    """Emitter voltages (against the bases' mid level) of one side, and each quad's IF current.

    resting holds the capacitors' DC voltages, which act only where the network passes DC.
    """
    count = len(devices)
    injected = np.fft.irfft(feed.T * source[None, :], n=samples, axis=1)
    injected -= (network[0].real @ resting)[:, None]

    def linear(voltage):
        spectrum = np.fft.rfft(voltage, axis=1)
        return np.fft.irfft(np.einsum("fkj,jf->kf", network, spectrum), n=samples, axis=1)

    def devices_at(voltage):
        emitter = np.empty_like(voltage)
        slope = np.empty_like(voltage)
        output = np.empty_like(voltage)
        for index, device in enumerate(devices):
            plus, g_plus = device.collector(lo_wave[index] - voltage[index])
            minus, g_minus = device.collector(-lo_wave[index] - voltage[index])
            emitter[index] = (plus + minus) / device.alpha
            slope[index] = (g_plus + g_minus) / device.alpha
            output[index] = plus - minus
        return emitter, slope, output

    def residual(voltage):
        emitter, slope, output = devices_at(voltage)
        return emitter - tails[:, None] + linear(voltage) + injected, slope, output

    voltage = _tail_balance(devices, tails, lo_wave)
    error, slope, output = residual(voltage)
    for steps in range(1, NEWTON_STEPS + 1):
        average = slope.mean(axis=1)
        conditioner = _inverse(network - np.eye(count)[None] * average[None, None, :])

        def jacobian(vector, slope=slope):
            vector = vector.reshape(count, samples)
            return (linear(vector) - slope * vector).ravel()

        def precondition(vector, conditioner=conditioner):
            spectrum = np.fft.rfft(vector.reshape(count, samples), axis=1)
            return np.fft.irfft(np.einsum("fkj,jf->kf", conditioner, spectrum), n=samples, axis=1).ravel()

        # judge the residual as an emitter voltage, which is what sets the output whatever the network's admittance
        offset = precondition(error.ravel()).reshape(count, samples)
        if np.max(np.abs(offset)) <= VOLTAGE_TOLERANCE:
            break
        change = _gmres(jacobian, precondition, -error.ravel(), 1e-10).reshape(count, samples)

        # halve the step until the voltage error falls
        for _ in range(30):
            trial = voltage + change
            trial_error, trial_slope, trial_output = residual(trial)
            trial_offset = precondition(trial_error.ravel()).reshape(count, samples)
            if np.max(np.abs(trial_offset)) < np.max(np.abs(offset)):
                break
            change = change / 2
        else:
            break
        voltage, error, slope, output = trial, trial_error, trial_slope, trial_output
    worst = np.max(np.abs(offset))
    if worst > VOLTAGE_TOLERANCE:
        raise ArithmeticError(f"harmonic balance stopped {worst:.3g} V from the solution after {steps} steps")
    spread = 2 * np.abs(np.fft.rfft(offset, axis=1)) / samples
    floor = float(np.max(slope.max(axis=1) * spread.max(axis=1)))
    return {"emitter": voltage, "output": output, "floor": floor, "steps": steps}


def _inverse(matrices):
    if matrices.shape[1] == 1:
        return 1.0 / matrices
    return np.linalg.inv(matrices)


def _dot(first, second):
    return float(np.sum(first * second))


def _gmres(apply, precondition, rhs, relative, restart=40, cycles=20):
    """Right-preconditioned GMRES with restarts.

    Written out with elementwise products because scipy's gmres goes through BLAS, whose
    threads slow it by an order of magnitude or more on a loaded machine.
    """
    solution = np.zeros_like(rhs)
    target = relative * math.sqrt(_dot(rhs, rhs))
    residual = rhs.copy()
    for _ in range(cycles):
        norm = math.sqrt(_dot(residual, residual))
        if norm <= target:
            return solution
        basis = [residual / norm]
        directions = []
        hessenberg = np.zeros((restart + 1, restart))
        cosines, sines = np.zeros(restart), np.zeros(restart)
        projected = np.zeros(restart + 1)
        projected[0] = norm
        size = 0
        for column in range(restart):
            direction = precondition(basis[column])
            directions.append(direction)
            vector = apply(direction)

            # modified Gram-Schmidt
            for row in range(column + 1):
                hessenberg[row, column] = _dot(vector, basis[row])
                vector = vector - hessenberg[row, column] * basis[row]
            length = math.sqrt(_dot(vector, vector))
            hessenberg[column + 1, column] = length

            # Givens rotations
            for row in range(column):
                upper, lower = hessenberg[row, column], hessenberg[row + 1, column]
                hessenberg[row, column] = cosines[row] * upper + sines[row] * lower
                hessenberg[row + 1, column] = -sines[row] * upper + cosines[row] * lower
            radius = math.hypot(hessenberg[column, column], length)
            cosines[column] = hessenberg[column, column] / radius
            sines[column] = length / radius
            hessenberg[column, column] = radius
            hessenberg[column + 1, column] = 0.0
            projected[column + 1] = -sines[column] * projected[column]
            projected[column] = cosines[column] * projected[column]
            size = column + 1
            if abs(projected[column + 1]) <= target or length == 0:
                break
            basis.append(vector / length)

        # back substitution
        weights = np.zeros(size)
        for row in range(size - 1, -1, -1):
            weights[row] = (projected[row] - np.sum(hessenberg[row, row + 1:size] * weights[row + 1:size])) \
                / hessenberg[row, row]
        for weight, direction in zip(weights, directions):
            solution = solution + weight * direction
        residual = rhs - apply(solution)
    return solution


def _tail_balance(devices, tails, lo_wave):
    """Emitter voltages at which each pair carries its tail current alone, sample by sample."""
    voltage = np.empty_like(lo_wave)
    for index, device in enumerate(devices):
        nvt = device.thermal_ideal()
        drive = lo_wave[index] / nvt
        # ideal devices first, then Newton with the full device
        level = np.logaddexp(drive, -drive)
        guess = nvt * (level + math.log(device.saturation_a / device.alpha / tails[index]))
        for _ in range(100):
            plus, g_plus = device.collector(lo_wave[index] - guess)
            minus, g_minus = device.collector(-lo_wave[index] - guess)
            error = (plus + minus) / device.alpha - tails[index]
            step = np.clip(error / ((g_plus + g_minus) / device.alpha), -2 * nvt, 2 * nvt)
            guess = guess + step
            if np.max(np.abs(step)) < 1e-14:
                break
        else:
            raise ArithmeticError("tail balance did not converge")
        voltage[index] = guess
    return voltage


def fault_cases(quads, p_tone_dbm, corner="tt", **options):
    """Solutions with every quad's R_E doubled in turn and, for two quads, their tails swapped."""
    quads = tuple(quads)
    cases = {"nominal": solve(quads, p_tone_dbm, corner, **options)}
    for index, quad in enumerate(quads):
        doubled = list(quads)
        doubled[index] = replace(quad, r_e_ohm=2 * quad.r_e_ohm)
        cases[f"r_e_doubled_{index}"] = solve(doubled, p_tone_dbm, corner, **options)
    if len(quads) == 2:
        swapped = (replace(quads[0], tail_a=quads[1].tail_a), replace(quads[1], tail_a=quads[0].tail_a))
        cases["tails_swapped"] = solve(swapped, p_tone_dbm, corner, **options)
    return cases
