import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

# equation numbers are those of 67 GHz three-spiral transformer CMOS oscillator (D. Pepe,
# I. Chlis, D. Zito), Section 3
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOMINAL_TEMP = 27.0

# the cross-coupled pair injects noise twice a period (Section 3.4, eq. 36)
PAIR_SOURCES = 2

OFFSETS = np.logspace(4, 8, 41)
REPORTED_OFFSETS = (1e5, 1e6, 1e7)
OFFSET = 1e6

COIL_NAMES = ("ld1", "ld2", "ls1", "ls2")
COIL_LOSS = {"ld1": "rd1", "ld2": "rd2", "ls1": "rs1", "ls2": "rs2"}

# the coil file's .ac tank Q and the model's own must agree this closely
COIL_Q_TOLERANCE = 0.02

# the tail runs 3.0 mA in ln and 2.1 mA in lp; the modes part halfway, at 2.55 mA
MODE_CURRENT = {"ln": (2.55e-3, 3.6e-3), "lp": (1.6e-3, 2.55e-3)}

LABEL = "estimate from .noise, the slow noise at the running bias"


class ModelError(Exception):
    pass


# coil file

@dataclasses.dataclass
class Coils:
    inductance: np.ndarray
    resistance: np.ndarray
    tc1: float
    tnom: float

    def resistance_at(self, temp):
        return self.resistance * (1 + self.tc1 * (temp - self.tnom))

    def spiral_q(self, frequency, temp, index=0):
        omega = 2 * math.pi * frequency
        return omega * self.inductance[index, index] / self.resistance_at(temp)[index]


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_coils(path):
    """Inductance matrix and series resistances of the coil file's lavco_coils."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the coil file {path} is missing")
    inductors, resistors, couplings, card = {}, {}, {}, {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name == ".model" and len(words) >= 3 and words[2].lower() == "r":
            for word in words[3:]:
                key, _, value = word.partition("=")
                card[key.lower()] = _value(value)
        elif name[0] == "l" and len(words) == 4:
            inductors[name] = _value(words[3])
        elif name[0] == "r" and len(words) >= 4:
            values = [word for word in words[3:] if word.lower().startswith("r=")]
            resistors[name] = _value(values[0][2:] if values else words[3])
        elif name[0] == "k" and len(words) == 4:
            couplings[(words[1].lower(), words[2].lower())] = _value(words[3])
        elif name not in (".subckt", ".ends"):
            raise ModelError(f"{path} holds {words[0]}, which the model does not describe")
    missing = [name for name in COIL_NAMES if name not in inductors] + \
              [name for name in COIL_LOSS.values() if name not in resistors]
    if missing or "tc1" not in card:
        raise ModelError(f"{path} lacks {' '.join(missing) or 'the loss card tc1'}")

    absent = [f"{first}-{second}" for i, first in enumerate(COIL_NAMES) for second in COIL_NAMES[i + 1:]
              if (first, second) not in couplings and (second, first) not in couplings]
    if absent:
        raise ModelError(f"{path} couples no {' '.join(absent)}")
    matrix = np.diag([inductors[name] for name in COIL_NAMES])
    for (first, second), k in couplings.items():
        if first not in COIL_NAMES or second not in COIL_NAMES:
            raise ModelError(f"{path} couples unknown spirals {first} and {second}")
        i, j = COIL_NAMES.index(first), COIL_NAMES.index(second)
        matrix[i, j] = matrix[j, i] = k * math.sqrt(inductors[first] * inductors[second])
    if np.min(np.linalg.eigvalsh(matrix)) <= 0:
        raise ModelError(f"the inductance matrix of {path} is not positive definite")
    resistance = np.array([resistors[COIL_LOSS[name]] for name in COIL_NAMES])
    return Coils(matrix, resistance, card["tc1"], card.get("tnom", NOMINAL_TEMP))


# coupled tank

def coil_branches(coils, temp, omega):
    """Half-circuit branch impedances (drain spiral, source spiral) in differential mode.

    The drains and sources swing in anti-phase, so each branch sees its own spiral less the
    mutual of its mirror image (Section 3.1, eq. 6 and 7 with k1 and k3
    taken as they are rather than as one).
    """
    mode = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]], dtype=float)
    impedance = np.diag(coils.resistance_at(temp)) + 1j * omega * coils.inductance
    return mode.T @ impedance @ mode / 2


def coil_admittance(coils, temp, omega):
    """Admittance of the spirals seen from the drain and source nodes, per side.

    A drain spiral's current flows from vdd into its drain and a source spiral's from its
    source into the centre tap, so the drain row changes sign.
    """
    branches = coil_branches(coils, temp, omega)
    sign = np.array([[1, -1], [-1, 1]])
    return np.linalg.inv(branches * sign)


def pair_impedance(admittance):
    """Drain voltage per unit of pair current drawn from the drain and returned into the source."""
    impedance = np.linalg.inv(admittance)
    return impedance[0, 0] - impedance[0, 1], impedance[1, 0] - impedance[1, 1]


@dataclasses.dataclass
class Tank:
    frequency: float
    resistance: float
    capacitance: float
    q: float
    source_ratio: float


def resonance(frequencies, impedances):
    """The tank at the zero of the phase of a sampled impedance, with Q from the phase slope.

    Q is eq. 25 on one stage, and C follows from Q = w0 R C.
    """
    phase = np.unwrap(np.angle(impedances))
    crossings = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(crossings) != 1:
        raise ModelError(f"the tank impedance has {len(crossings)} resonances in "
                         f"{frequencies[0] / 1e9:.3g} to {frequencies[-1] / 1e9:.3g} GHz, expected one")
    k = crossings[0]
    fraction = phase[k] / (phase[k] - phase[k + 1])
    f0 = frequencies[k] + fraction * (frequencies[k + 1] - frequencies[k])
    resistance = float(np.interp(f0, frequencies, impedances.real))
    slope = np.gradient(phase, 2 * math.pi * frequencies)
    q = abs(float(np.interp(f0, frequencies, slope))) * math.pi * f0
    capacitance = q / (2 * math.pi * f0 * resistance)
    return Tank(f0, resistance, capacitance, q, math.nan)


def coupled_tank(coils, temp, frequencies, extra):
    """The tank that the pair's current sees, and the tank at the drain alone.

    extra holds the admittance matrix of everything but the spirals (varactor, bank, pair,
    buffer) per side at the drain and source, one 2 x 2 matrix per frequency. The pair draws
    its current from the drain and returns it into the source (eq. 19 and 20).
    """
    pair, source, drain = [], [], []
    for frequency, other in zip(frequencies, extra):
        total = coil_admittance(coils, temp, 2 * math.pi * frequency) + other
        at_drain, at_source = pair_impedance(total)
        pair.append(at_drain)
        source.append(at_source)
        drain.append(np.linalg.inv(total)[0, 0])
    pair, source, drain = np.array(pair), np.array(source), np.array(drain)
    tank = resonance(frequencies, pair)
    ratio = np.interp(tank.frequency, frequencies, np.abs(source / pair))
    return dataclasses.replace(tank, source_ratio=float(ratio)), resonance(frequencies, drain)


def coil_tank(coils, temp, frequencies, capacitance):
    """The spirals alone with a capacitance per side on each drain, as the coil check's .ac run."""
    extra = [np.array([[2j * math.pi * f * capacitance, 0], [0, 0]]) for f in frequencies]
    drain = []
    for frequency, other in zip(frequencies, extra):
        total = coil_admittance(coils, temp, 2 * math.pi * frequency) + other
        drain.append(np.linalg.inv(total)[0, 0])
    return resonance(frequencies, np.array(drain)), np.array(drain)


def check_coil_q(coils, temp, frequencies, capacitance, measured_q, measured_frequency):
    """The model's coil tank against the coil file's .ac run, and eq. 48's (1 + k1) Q_D beside it."""
    tank, _ = coil_tank(coils, temp, frequencies, capacitance)
    error = abs(tank.q - measured_q) / measured_q
    if error > COIL_Q_TOLERANCE or abs(tank.frequency - measured_frequency) / measured_frequency > COIL_Q_TOLERANCE:
        raise ModelError(f"the model's coil tank has Q {tank.q:.3g} at {tank.frequency / 1e9:.4g} GHz, the coil file's "
                         f".ac run Q {measured_q:.3g} at {measured_frequency / 1e9:.4g} GHz; the coil input does not "
                         "describe the coil file")
    k1 = -coils.inductance[0, 1] / coils.inductance[0, 0]
    return tank, (1 + k1) * coils.spiral_q(tank.frequency, temp)


# amplitude

def hard_switched_amplitude(tail_current, resistance):
    """Drain amplitude per side when the pair's sum current is held at the tail's (eq. 19 to 24 and 46)."""
    return 2 / math.pi * tail_current * resistance


PHASES = np.linspace(0, 2 * math.pi, 2001)[:-1]


@dataclasses.dataclass
class Device:
    """One side of the pair: drain current on a grid of gate-to-source and drain-to-source voltages."""
    gate: np.ndarray
    drain: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.table = RegularGridInterpolator((self.gate, self.drain), self.current)

    def __call__(self, gate, drain):
        points = np.column_stack([np.clip(gate, self.gate[0], self.gate[-1]), np.clip(drain, self.drain[0], self.drain[-1])])
        return np.clip(self.table(points), 0, None)


@dataclasses.dataclass
class Swing:
    """The pair over one period at a drain amplitude, phase zero at the first device's drain trough."""
    device: Device
    amplitude: float
    gate_ratio: float
    source_ratio: float
    vdd: float
    gate_bias: float

    def currents(self, gate_source):
        drive = (self.gate_ratio + self.source_ratio) * self.amplitude * np.cos(PHASES)
        drain_source = self.vdd - (self.gate_bias - gate_source) - (1 - self.source_ratio) * self.amplitude * np.cos(PHASES)
        first = self.device(gate_source + drive, drain_source)
        second = self.device(gate_source - drive, self.vdd - (self.gate_bias - gate_source)
                             + (1 - self.source_ratio) * self.amplitude * np.cos(PHASES))
        return first, second

    def bias(self, tail_current):
        """Gate-to-source bias at which the pair's mean current is the tail's.

        The centre tap is decoupled, so at twice the carrier the pair's sum current is free and
        only its mean is set by the tail.
        """
        low, high = self.device.gate[0], self.device.gate[-1]
        if sum(np.mean(side) for side in self.currents(high)) < tail_current:
            raise ModelError("the device table cannot carry the tail current; sweep the gate higher")
        for _ in range(50):
            middle = (low + high) / 2
            if sum(np.mean(side) for side in self.currents(middle)) > tail_current:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def fundamental(self, tail_current):
        """Fundamental of one device's current (I_w0 of eq. 19) and its bias."""
        bias = self.bias(tail_current)
        first, _ = self.currents(bias)
        return 2 * float(np.mean(first * np.cos(PHASES))), bias, first


def current_limited_amplitude(tank, device, tail_current, gate_ratio, vdd, gate_bias):
    """The drain amplitude at which the tank's voltage from the pair's fundamental is the drive's own.

    Each device is driven by the other drain through the gate coupling (gate_ratio) and by its
    own source in phase with its drain, so its gate-to-source drive is (a + n) times the drain's.
    Near its drain's trough a device leaves saturation, which bounds the fundamental.
    """
    def swing(amplitude):
        return Swing(device, amplitude, gate_ratio, tank.source_ratio, vdd, gate_bias)

    def excess(amplitude):
        return swing(amplitude).fundamental(tail_current)[0] * tank.resistance - amplitude

    low, high = 1e-3, 3.0
    if excess(low) <= 0:
        raise ModelError("the pair has no gain at a small swing, so the core does not start in the model")
    if excess(high) > 0:
        raise ModelError("the model finds no amplitude under 3 V per side")
    for _ in range(40):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    _, bias, current = swing(amplitude).fundamental(tail_current)
    return amplitude, bias, current


def pair_isf_dc(current):
    """dc value of the effective ISF of one device's flicker (eq. 35 and 37).

    The ISF of the drain charge is sin(phi) with phase zero at the drain's trough, and the
    flicker's modulating function follows the device's transconductance, taken here as the
    slope of its current over the period.
    """
    slope = np.gradient(current, PHASES)
    conductance = np.abs(slope) / max(float(np.max(np.abs(slope))), 1e-30)
    return float(np.mean(np.sin(PHASES) * conductance))


def voltage_limited_amplitude(vdd, centre_tap, source_ratio):
    """The swing at which a drain's low point meets its own source's, which swings in phase by the ratio n."""
    return (vdd - centre_tap) / (1 - source_ratio)


def check_mode(mode, tail_current):
    if mode not in MODE_CURRENT:
        raise ModelError(f"unknown mode {mode!r}")
    low, high = MODE_CURRENT[mode]
    if not low <= tail_current <= high:
        raise ModelError(f"a tail current of {tail_current * 1e3:.3g} mA is not the {mode} mode's "
                         f"{low * 1e3:.3g} to {high * 1e3:.3g} mA; the mode and its measured current disagree")


# local gains

# a step of the core current that reaches the drain spirals by less than this share of the
# current drawn from the centre tap is held by something else, and gives no pushing
SMALLEST_CURRENT_SHARE = 0.5


def current_pushing(first, second, drawn):
    """Carrier change per unit of core current (Hz/A) between two runs that differ in the core current alone.

    Each run gives its carrier frequency and its mean core current read in the same window, and
    drawn is the extra current that one of them draws from the centre tap.
    """
    change = second["current"] - first["current"]
    if not abs(change) >= SMALLEST_CURRENT_SHARE * abs(drawn) > 0:
        raise ModelError(f"the core current moved {change * 1e6:.3g} uA for {drawn * 1e6:.3g} uA drawn from the centre tap, "
                         "so the two runs give no current pushing")
    return (second["frequency"] - first["frequency"]) / change


# phase noise

def half_conduction_angle(tail_current, beta, amplitude):
    """Half the angle over which both devices conduct (eq. 38), 90 degrees when they never fully switch."""
    ratio = tail_current / (beta * amplitude ** 2)
    return math.asin(math.sqrt(ratio)) if ratio < 1 else math.pi / 2


def effective_isf_rms2(tail_current, beta, amplitude):
    """Square of the rms effective ISF of the pair's noise (eq. 36)."""
    return 2 * tail_current / (beta * math.pi * PAIR_SOURCES ** 2 * amplitude ** 2)


def isf_phase_noise(offset, charge, weighted_density, sources=PAIR_SOURCES):
    """Phase noise of white noise currents weighted by their ISF (eq. 42): N sum(G^2 i^2) / (2 q^2 dw^2)."""
    omega = 2 * math.pi * np.asarray(offset, dtype=float)
    return sources * weighted_density / (2 * charge ** 2 * omega ** 2)


def stationary_weight(sources=PAIR_SOURCES):
    """ISF weight of a stationary source at one side of the tank, 1 / (2 N^2) (eq. 42 and 44)."""
    return 1 / (2 * sources ** 2)


def pair_thermal(offset, temp, capacitance, amplitude, tail_current, gamma, sources=PAIR_SOURCES):
    """The pair's thermal share of eq. 45: 2kT / (N C^2 V^2 dw^2) 2 I_B gamma / (pi V)."""
    omega = 2 * math.pi * np.asarray(offset, dtype=float)
    kt = BOLTZMANN * (temp + KELVIN)
    return 2 * kt / (sources * capacitance ** 2 * amplitude ** 2 * omega ** 2) * 2 * tail_current * gamma / (math.pi * amplitude)


def pair_flicker(offset, capacitance, amplitude, isf_dc2, density):
    """The pair's flicker through the dc value of its effective ISF (eq. 37), density in A^2/Hz at each offset."""
    charge = capacitance * amplitude
    return isf_phase_noise(offset, charge, isf_dc2 * np.asarray(density))


def modulation(offset, gain, density):
    """Single-sideband phase noise of a slow noise on a control with gain in Hz per unit: K^2 S / (2 f^2)."""
    offset = np.asarray(offset, dtype=float)
    return gain ** 2 * np.asarray(density) / (2 * offset ** 2)


def leeson(offset, frequency, q, power, temp, factor=1.0):
    """Leeson's expression without its flicker corner and floor: 2FkT/P (f0 / (2 Q df))^2."""
    kt = BOLTZMANN * (temp + KELVIN)
    return 2 * factor * kt / power * (frequency / (2 * q * np.asarray(offset, dtype=float))) ** 2


def dbc(value):
    return 10 * np.log10(np.maximum(value, 1e-30))


@dataclasses.dataclass
class Estimate:
    frequency: float
    amplitude: float
    current_limited: float
    voltage_limited: float
    centre_tap: float
    hard_switched: float
    tank: Tank
    drain: Tank
    coil: Tank
    coil_q: float
    half_angle: float
    isf_rms2: float
    isf_dc: float
    offsets: np.ndarray
    contributors: dict

    @property
    def total(self):
        return sum(self.contributors.values())

    def shares(self):
        """The contributors gathered as the datasheet lists them."""
        gathered = {}
        for name, values in self.contributors.items():
            if name.endswith("(control)"):
                key = "varactor control line"
            elif name.endswith("(core current)"):
                key = "core current"
            elif name.endswith("(gate bias)"):
                key = "pair gate bias"
            elif name.startswith("pair "):
                key = name
            else:
                key = "tank loss"
            gathered[key] = gathered.get(key, 0) + values
        return gathered

    def at(self, offset, values=None):
        values = self.total if values is None else values
        return float(10 ** np.interp(math.log10(offset), np.log10(self.offsets), np.log10(values)))


def estimate(inputs, coils, offsets=OFFSETS):
    """The model of one corner and mode from its measured inputs (see read_inputs)."""
    check_mode(inputs["mode"], inputs["tail_current"])
    temp = inputs["temp"]
    check = inputs["coil_check"]
    coil, coil_q = check_coil_q(coils, temp, np.asarray(check["frequencies"]), check["capacitance"], check["q"], check["frequency"])
    frequencies = np.asarray(inputs["tank_frequencies"])
    tank, drain = coupled_tank(coils, temp, frequencies, inputs["tank_extra"])

    table = inputs["device_table"]
    device = Device(np.asarray(table["gate"], dtype=float), np.asarray(table["drain"], dtype=float),
                    np.asarray(table["current"], dtype=float))
    limited, bias, current = current_limited_amplitude(tank, device, inputs["tail_current"], inputs["gate_ratio"],
                                                       inputs["vdd"], inputs["gate_bias"])
    isf_dc = pair_isf_dc(current)
    centre_tap = inputs["gate_bias"] - bias
    bound = voltage_limited_amplitude(inputs["vdd"], centre_tap, tank.source_ratio)
    amplitude = min(limited, bound)

    beta, gamma = inputs["beta"], inputs["gamma"]
    half_angle = half_conduction_angle(inputs["tail_current"], beta, amplitude)
    isf_rms2 = effective_isf_rms2(inputs["tail_current"], beta, amplitude)
    # the tank's own noise is measured at the drains, so its charge is that of the drain tank
    drain_charge = drain.capacitance * amplitude

    contributors = {}
    for name, density in inputs["tank_noise"].items():
        contributors[name] = isf_phase_noise(offsets, drain_charge, stationary_weight() * density)
    contributors["pair thermal"] = pair_thermal(offsets, temp, tank.capacitance, amplitude, inputs["tail_current"], gamma)
    flicker = np.interp(np.log10(offsets), np.log10(inputs["slow_frequencies"]), inputs["pair_flicker"])
    contributors["pair flicker"] = pair_flicker(offsets, tank.capacitance, amplitude, isf_dc ** 2, flicker)
    for name, (gain, density) in inputs["slow_noise"].items():
        values = np.interp(np.log10(offsets), np.log10(inputs["slow_frequencies"]), density)
        contributors[name] = modulation(offsets, gain, values)
    return Estimate(tank.frequency, amplitude, limited, bound, centre_tap,
                    hard_switched_amplitude(inputs["tail_current"], tank.resistance), tank, drain, coil, coil_q,
                    half_angle, isf_rms2, isf_dc, np.asarray(offsets), contributors)


# inputs

REQUIRED = {"corner": str, "mode": str, "temp": float, "vdd": float, "gate_bias": float, "gate_ratio": float,
            "tail_current": float, "device_table": dict, "beta": float, "gamma": float, "tank_frequencies": list, "tank_extra": list,
            "tank_noise": dict, "slow_frequencies": list, "pair_flicker": list, "slow_noise": dict,
            "coil_check": dict}


def read_inputs(path):
    """The model's inputs for one corner and mode, as the model bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model input {path} is missing")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"the model input {path} is garbled: {error}") from None
    if not isinstance(raw, dict):
        raise ModelError(f"the model input {path} is not a table of inputs")
    for key, kind in REQUIRED.items():
        if key not in raw:
            raise ModelError(f"the model input {path} has no {key}")
        value = raw[key]
        if kind is float:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"the model input {path} gives {key} as {str(value)[:40]}, not a number")
            raw[key] = float(value)
        elif not isinstance(value, kind):
            raise ModelError(f"the model input {path} gives {key} as {type(value).__name__}, not {kind.__name__}")
    try:
        pairs = np.asarray(raw["tank_extra"], dtype=float)
        if pairs.ndim != 4 or pairs.shape[1:] != (2, 2, 2):
            raise ValueError("tank_extra must hold one 2 x 2 complex matrix per frequency")
        raw["tank_extra"] = pairs[..., 0] + 1j * pairs[..., 1]
        raw["tank_noise"] = {name: float(value) for name, value in raw["tank_noise"].items()}
        raw["slow_noise"] = {name: (float(gain), np.asarray(density, dtype=float))
                             for name, (gain, density) in raw["slow_noise"].items()}
        raw["pair_flicker"] = np.asarray(raw["pair_flicker"], dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the model input {path} is garbled: {error}") from None
    table = raw["device_table"]
    try:
        gate, drain = np.asarray(table["gate"], dtype=float), np.asarray(table["drain"], dtype=float)
        current = np.asarray(table["current"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"the model input {path} gives no device table of gate, drain and current") from None
    if (gate.ndim != 1 or drain.ndim != 1 or current.shape != (len(gate), len(drain)) or len(gate) < 10
            or len(drain) < 10 or np.any(np.diff(gate) <= 0) or np.any(np.diff(drain) <= 0)):
        raise ModelError(f"the model input {path} gives a device table whose axes do not rise or fit its currents")
    missing = [key for key in ("capacitance", "q", "frequency", "frequencies") if key not in raw["coil_check"]]
    if missing:
        raise ModelError(f"the model input {path} gives no coil check {' '.join(missing)}")
    if len(raw["tank_extra"]) != len(raw["tank_frequencies"]):
        raise ModelError(f"the model input {path} gives {len(raw['tank_extra'])} tank matrices for "
                         f"{len(raw['tank_frequencies'])} frequencies")
    if len(raw["pair_flicker"]) != len(raw["slow_frequencies"]):
        raise ModelError(f"the model input {path} gives the pair's flicker at the wrong number of frequencies")
    return raw


def write_inputs(path, inputs):
    def plain(value):
        if isinstance(value, np.ndarray):
            if np.iscomplexobj(value):
                return np.stack([value.real, value.imag], axis=-1).tolist()
            return value.tolist()
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    Path(path).write_text(json.dumps(plain(inputs), indent=1) + "\n")
