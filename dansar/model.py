"""Behavioural model of the converter: gain, weight, offset and noise errors."""

from __future__ import annotations

import dataclasses
import math
import re
from typing import Optional, Sequence

import numpy as np

from dansar import sequencer
from dansar.measure import CODES, lsb_volts

BOLTZMANN = 1.380649e-23

# cap_mim_m3_1: capacitance and mismatch on the area grown by 0.15 um each way
MIM_GROWTH = 0.15
MIM_MISMATCH = 0.0047
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Bottom plates bp10 .. bp6 sit under the MSB-side top plate and bp5 .. bp0 under the
# LSB-side one. State bit s drives bp s, so bp(k + 1) is bit k and bp0 the redundant unit.
STATE_UNITS = {10: 16, 9: 8, 8: 4, 7: 2, 6: 1, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 1}
MSB_STATES = (10, 9, 8, 7, 6)
LSB_STATES = (5, 4, 3, 2, 1, 0)
SIDES = ("p", "n")
# top plates in the order of the parasitic matrix: topmp, toplp, topmn, topln
PLATES = 4
COMMON_MODE = 0.5

# ci groups of 1, 2, 4, 8 and 16 cells, then the half cell
GROUP_CELLS = (1, 2, 4, 8, 16)
BURST = 31

SINE_POINTS = 4096
SINE_CYCLES = 2039
SINE_BACKOFF_DB = -0.5


class ModelError(ValueError):
    """A block figure or netlist that the model cannot use."""


# Netlist capacitors

@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    width: float = math.nan
    length: float = math.nan
    value: float = math.nan

    @property
    def is_mim(self) -> bool:
        return not math.isnan(self.width)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (2.5f, 1e-15, 3meg)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ModelError(f"not a number: {text!r}")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_capacitors(text: str) -> dict[str, list[Capacitor]]:
    """Capacitors of every subcircuit: MIM instances with their size, and plain C elements."""
    found: dict[str, list[Capacitor]] = {}
    current: Optional[str] = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found.setdefault(current, [])
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword[0] == "x" and any(word.lower() == MIM_MODEL for word in words):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params or len(words) < 4:
                raise ModelError(f"MIM capacitor without its nodes or size: {line!r}")
            if float(params.get("m", 1)) != 1 or float(params.get("mult", 1)) != 1:
                raise ModelError(f"MIM capacitor with copies, whose mismatch the model cannot draw: {line!r}")
            found[current].append(Capacitor(words[0], words[1], words[2], width=spice_number(params["w"]),
                                            length=spice_number(params["l"])))
        elif keyword[0] == "c":
            if len(words) < 4:
                raise ModelError(f"capacitor without a value: {line!r}")
            found[current].append(Capacitor(words[0], words[1], words[2], value=spice_number(words[3])))
    return found


@dataclasses.dataclass
class Geometry:
    """MIM sizes in um: the units of each DAC state bit and the bridge."""

    units: dict[int, list[tuple[float, float]]]
    bridge: tuple[float, float]


def geometry_from_netlist(text: str) -> Geometry:
    """Unit sizes of the cdac and the P-side bridge, checked against the array's structure."""
    capacitors = read_capacitors(text)
    for cell in ("cdac", "bridge"):
        if cell not in capacitors:
            raise ModelError(f"no subcircuit {cell} in the netlist")

    units: dict[int, list[tuple[float, float]]] = {state: [] for state in STATE_UNITS}
    for capacitor in capacitors["cdac"]:
        if not capacitor.is_mim:
            continue
        found = re.fullmatch(r"bp(\d+)", capacitor.bottom.lower())
        if not found or int(found.group(1)) not in STATE_UNITS:
            continue
        state = int(found.group(1))
        top = "topm" if state in MSB_STATES else "topl"
        if capacitor.top.lower() != top:
            raise ModelError(f"{capacitor.name}: bp{state} unit on {capacitor.top}, expected {top}")
        units[state].append((capacitor.width, capacitor.length))
    for state, count in STATE_UNITS.items():
        if len(units[state]) != count:
            raise ModelError(f"bp{state} has {len(units[state])} units in the netlist, expected {count}")

    bridges = [c for c in capacitors["bridge"] if c.is_mim and {c.top.lower(), c.bottom.lower()} == {"toplp", "topmp"}]
    if len(bridges) != 1:
        raise ModelError(f"expected one MIM bridge between toplp and topmp, found {len(bridges)}")
    return Geometry(units=units, bridge=(bridges[0].width, bridges[0].length))


def mim_area(width: float, length: float) -> float:
    return (width + MIM_GROWTH) * (length + MIM_GROWTH)


def mim_sigma(width: float, length: float) -> float:
    """Relative standard deviation of one cap_mim_m3_1."""
    return MIM_MISMATCH / math.sqrt(mim_area(width, length))


# Block parameters

@dataclasses.dataclass
class Parameters:
    """What the model takes from block runs at one corner.

    `parasitic` is the capacitance matrix of the four top plates (topmp, toplp, topmn,
    topln) less the nominal MIM units and bridges.
    `packets` holds, per side, the charge in coulombs that each group of 1, 2, 4, 8
    and 16 cells and the half cell draws from its top plate.
    """

    geometry: Geometry
    mim_density: float
    parasitic: np.ndarray
    packets: dict[str, np.ndarray]
    comparator_noise: float
    offset_sigma: float
    cell_sigma: float
    vref: float
    temperature: float

    def __post_init__(self) -> None:
        checks = {"mim_density": self.mim_density, "vref": self.vref, "comparator_noise": self.comparator_noise,
                  "offset_sigma": self.offset_sigma, "cell_sigma": self.cell_sigma}
        for name, value in checks.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"{name} = {value!r} is not a finite, non-negative number")
        if self.mim_density <= 0 or self.vref <= 0:
            raise ModelError("MIM density and vref must be positive")
        if not -273.15 < self.temperature < 500:
            raise ModelError(f"temperature {self.temperature!r} C is not a temperature")
        self.parasitic = np.asarray(self.parasitic, dtype=float)
        if self.parasitic.shape != (PLATES, PLATES) or not np.all(np.isfinite(self.parasitic)):
            raise ModelError("the parasitic matrix is not a finite 4 x 4 matrix")
        for side in SIDES:
            packets = np.asarray(self.packets.get(side, ()), dtype=float)
            if packets.shape != (6,) or not np.all(np.isfinite(packets)) or np.any(packets <= 0):
                raise ModelError(f"packets of side {side} must be six positive charges, not {packets!r}")
            self.packets[side] = packets


def ideal_parameters(vref: float = 1.0, unit: float = 9.25e-15, packet_lsb: float = 0.45) -> Parameters:
    """A noiseless array with no parasitics, exact bridge and ideal binary packets."""
    geometry = Geometry(units={state: [(2.0, 2.0)] * count for state, count in STATE_UNITS.items()}, bridge=(0, 0))
    density = unit / mim_area(2.0, 2.0)
    # 32 units on the LSB side make an exact bridge of 32/31 units
    side = math.sqrt(32 / 31 * mim_area(2.0, 2.0)) - MIM_GROWTH
    geometry.bridge = (side, side)
    packet = packet_lsb * lsb_charge(unit, vref)
    packets = np.array([packet * cells for cells in GROUP_CELLS] + [packet / 2])
    return Parameters(geometry=geometry, mim_density=density, parasitic=np.zeros((PLATES, PLATES)),
                      packets={s: packets.copy() for s in SIDES}, comparator_noise=0.0, offset_sigma=0.0,
                      cell_sigma=0.0, vref=vref, temperature=27.0)


def lsb_charge(unit: float, vref: float) -> float:
    """Charge on one side that moves the comparator by one LSB: a unit weighs 32 LSB
    differentially, so 16 LSB from one side."""
    return unit * vref / 16


def nominal_matrix(geometry: Geometry, density: float) -> np.ndarray:
    """Capacitance matrix of the two top plates from the MIM units and bridge alone."""
    msb = sum(density * mim_area(*size) for state in MSB_STATES for size in geometry.units[state])
    lsb = sum(density * mim_area(*size) for state in LSB_STATES for size in geometry.units[state])
    bridge = density * mim_area(*geometry.bridge)
    return np.array([[msb + bridge, -bridge], [-bridge, lsb + bridge]])


# The array, the comparator and the ci-cells of one mismatch seed

@dataclasses.dataclass
class Bank:
    """The ci-cells of one side: the charge that each group and the half cell draws."""

    group_packets: np.ndarray

    def packet(self, cells: np.ndarray, half: np.ndarray | int = 0) -> np.ndarray:
        """Charge of a firing of `cells` cells (0 .. 31) and, where half is 1, the half cell."""
        cells = np.asarray(cells)
        if np.any(cells < 0) or np.any(cells > BURST):
            raise ValueError(f"a firing takes 0 to {BURST} cells")
        bits = (cells[..., None] >> np.arange(5)) & 1
        return bits @ self.group_packets[:5] + np.asarray(half) * self.group_packets[5]

    def fire(self, half_counts: np.ndarray) -> np.ndarray:
        """Charge of a trim firing of any size in half counts, split in bursts of 31 cells."""
        half_counts = np.asarray(half_counts)
        cells = half_counts >> 1
        bursts, rest = np.divmod(cells, BURST)
        return bursts * self.packet(np.full_like(cells, BURST)) + self.packet(rest, half_counts & 1)


class Model:
    """The converter with one mismatch seed. Seed None draws no mismatch and no offset.

    The comparator sees topmn less topmp. Every figure below is that difference per volt
    on a bottom plate or per coulomb drawn from a top plate, from the inverse of the
    four plates' capacitance matrix.
    """

    def __init__(self, parameters: Parameters, seed: Optional[int] = None, noise: bool = True):
        self.parameters = parameters
        self.noise = noise
        self.counts = [0, 0, 0, 0, 0]
        self.random = np.random.default_rng(seed)
        draw = np.random.default_rng(seed) if seed is not None else None

        # units and bridges, P side first
        units, bridges = {}, {}
        for side in SIDES:
            units[side] = {state: sum(self._capacitor(size, draw) for size in parameters.geometry.units[state])
                           for state in STATE_UNITS}
            bridges[side] = self._capacitor(parameters.geometry.bridge, draw)
        matrix = parameters.parasitic.copy()
        for offset, side in ((0, "p"), (2, "n")):
            msb = sum(units[side][state] for state in MSB_STATES)
            lsb = sum(units[side][state] for state in LSB_STATES)
            bridge = bridges[side]
            matrix[offset:offset + 2, offset:offset + 2] += [[msb + bridge, -bridge], [-bridge, lsb + bridge]]
        inverse = np.linalg.inv(matrix)
        to_comparator = inverse[2] - inverse[0]

        # difference per volt on each bottom plate, by state bit
        self.weights = {}
        for offset, side in ((0, "p"), (2, "n")):
            self.weights[side] = np.array([units[side][state] * to_comparator[offset + (state in LSB_STATES)]
                                           for state in range(11)])

        # difference per coulomb drawn from each MSB-side plate
        self.charge_gain = {"p": -to_comparator[0], "n": -to_comparator[2]}
        self.sampled_sigma = math.sqrt(BOLTZMANN * (parameters.temperature + 273.15)
                                       * (inverse[0, 0] + inverse[2, 2] - 2 * inverse[0, 2]))

        self.banks = {}
        for side in SIDES:
            groups = parameters.packets[side].copy()
            if draw is not None:
                cells = np.array(GROUP_CELLS + (1,), dtype=float)
                groups *= 1 + draw.normal(0.0, parameters.cell_sigma / np.sqrt(cells))
            self.banks[side] = Bank(groups)
        self.offset = float(draw.normal(0.0, parameters.offset_sigma)) if draw is not None else 0.0

        # attenuation of the differential input at the comparator
        self.gain = float((self.weights["n"].sum() - self.weights["p"].sum()) / 2)

    def _capacitor(self, size: tuple[float, float], draw: Optional[np.random.Generator]) -> float:
        error = draw.normal(0.0, mim_sigma(*size)) if draw is not None else 0.0
        return self.parameters.mim_density * mim_area(*size) * (1 + error)

    # pins and comparator
    def write(self, counts: Sequence[int]) -> None:
        if len(counts) != 5 or any(not -16 <= int(count) <= 15 for count in counts):
            raise ValueError(f"five counts of -16 to 15 expected, not {counts!r}")
        self.counts = [int(count) for count in counts]

    def _decide(self, difference: np.ndarray) -> np.ndarray:
        """Comparator on (N plate - P plate); a positive offset raises every threshold."""
        if self.noise and self.parameters.comparator_noise > 0:
            difference = difference + self.random.normal(0.0, self.parameters.comparator_noise, difference.shape)
        return (difference > self.offset).astype(np.int64)

    def _sampled_noise(self, shape: tuple[int, ...]) -> np.ndarray:
        if not self.noise:
            return np.zeros(shape)
        return self.random.normal(0.0, self.sampled_sigma, shape)

    def _plates(self, state: np.ndarray, charge: dict[str, np.ndarray]) -> np.ndarray:
        """Comparator input from the bottom plates and the drawn charge, input excluded."""
        bits = (state[..., None] >> np.arange(11)) & 1
        vref = self.parameters.vref
        return (bits @ self.weights["p"] * vref + (1 - bits) @ self.weights["n"] * vref
                + self.charge_gain["p"] * charge["p"] + self.charge_gain["n"] * charge["n"])

    # trim frames
    def _frame_step(self, bit: Optional[int], direction: int, half_counts: int) -> float:
        """Comparator input step of a noiseless trim frame, from S0 to S1 with its firing."""
        select = sequencer.select_of(bit)
        before, after = sequencer.trim_states(select, direction)
        difference = sequencer.trim_half_counts(self.counts, select, direction, half_counts)
        charge = {"p": self.banks["p"].fire(max(difference, 0)), "n": self.banks["n"].fire(max(-difference, 0))}
        return self._plates(np.array(after), charge) - self._plates(np.array(before), {"p": 0.0, "n": 0.0})

    def measure(self, bit: Optional[int], direction: int, half_counts: int) -> int:
        """One trim frame, as dansar.trim.trim asks for it: returns cal_out."""
        step = self._frame_step(bit, direction, half_counts)
        return int(self._decide(np.asarray(step + self._sampled_noise(()))))

    def residual_lsb(self, bit: int) -> float:
        """Weight error of `bit` against all smaller bits with the written counts, in input
        LSB, positive for a heavy bit: the step of a direction-0 frame at cal_count 0."""
        step = self._frame_step(bit, 0, 0)
        return float(-step / (self.gain * lsb_volts(self.parameters.vref)))

    # conversions
    def convert(self, inputs: Sequence[float]) -> np.ndarray:
        """Codes of differential inputs in volts, all converted at once."""
        vdiff = np.asarray(inputs, dtype=float)
        if vdiff.ndim != 1 or not np.all(np.isfinite(vdiff)):
            raise ValueError("inputs must be a finite one-dimensional array")

        # sampled: bottom plates on the common mode plus and minus half the input, top
        # plates on vref
        vinp, vinn = COMMON_MODE + vdiff / 2, COMMON_MODE - vdiff / 2
        sampled = -vinp * self.weights["p"].sum() - vinn * self.weights["n"].sum() + self._sampled_noise(vdiff.shape)

        counts = np.array(self.counts)
        state = np.full(vdiff.shape, 1 << 10, dtype=np.int64)
        fired = np.zeros(vdiff.shape, dtype=np.int64)
        charge = {"p": np.zeros(vdiff.shape), "n": np.zeros(vdiff.shape)}
        for index in range(10):
            target = sequencer.total_counts(counts, state)
            step = target - fired
            if np.any(np.abs(step) > BURST):
                raise ValueError("a conversion update fired more than one burst")
            charge["p"] = charge["p"] + self.banks["p"].packet(np.maximum(step, 0))
            charge["n"] = charge["n"] + self.banks["n"].packet(np.maximum(-step, 0))
            fired = target
            decision = self._decide(sampled + self._plates(state, charge))
            position = 10 - index
            state = np.where(decision == 1, state, state & ~(1 << position))
            if position > 1:
                state = state | (1 << (position - 1))
        return (state >> 1) & (CODES - 1)


def predict_codes(parameters: Parameters, inputs: Sequence[float], counts: Sequence[int], offset_lsb: float,
                  seed: Optional[int] = None) -> list[int]:
    """Noiseless codes of DC inputs for given trim counts and comparator offset.

    The offset is input-referred in LSB, positive raising every threshold, as the trim
    bench prints it. Seed None takes the nominal array.
    """
    if not math.isfinite(offset_lsb):
        raise ValueError(f"offset {offset_lsb!r} is not a number")
    model = Model(parameters, seed=seed, noise=False)
    model.offset = offset_lsb * model.gain * lsb_volts(parameters.vref)
    model.write(counts)
    return [int(code) for code in model.convert(inputs)]


# Sine figures

def sine_inputs(vref: float, points: int = SINE_POINTS, cycles: int = SINE_CYCLES,
                backoff_db: float = SINE_BACKOFF_DB, phase: float = 0.3) -> np.ndarray:
    """Coherent sine in volts differential, `backoff_db` below full scale (vref peak)."""
    if math.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent with unique codes")
    amplitude = vref * 10 ** (backoff_db / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def power_spectrum(codes: Sequence[float]) -> np.ndarray:
    """Power of each FFT bin of a code record, mean removed, no window."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise ValueError("codes must be a finite record of at least 16 points")
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def sine_figures(codes: Sequence[float], cycles: int = SINE_CYCLES) -> tuple[float, float]:
    """SNDR and SFDR in dB of a coherent sine record, DC excluded, no window."""
    power = power_spectrum(codes)
    if not 0 < cycles < np.size(codes) / 2:
        raise ValueError(f"signal bin {cycles} is outside the first Nyquist zone")
    power[0] = 0.0
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("record has no signal or no noise")
    return 10 * math.log10(signal / rest.sum()), 10 * math.log10(signal / rest.max())


def worst(values: Sequence[float]) -> tuple[int, float]:
    """Index and value of the smallest figure."""
    items = [float(value) for value in values]
    if not items or not all(math.isfinite(value) for value in items):
        raise ValueError(f"no finite figures in {items!r}")
    index = min(range(len(items)), key=items.__getitem__)
    return index, items[index]
