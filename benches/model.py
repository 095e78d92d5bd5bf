"""Model bench: block runs at this corner, then the model's trimmed and untrimmed sine figures."""

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Optional

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dansar import model, trim  # noqa: E402
from dansar.session import SPICEINIT  # noqa: E402

SEEDS = range(1, 21)

# A larger fixed set of dies, trimmed without noise, of which the bench counts the trims
# that stop with an error: a few per cent can hide outside the 20 seeds
STOP_SEEDS = range(1, 201)

# Comparator offset, 2.1 mV sigma: the comparator_offset row holds three sigma to 6.3 mV
OFFSET_SIGMA = 2.1e-3

# Per-cell packet mismatch. The cells are sized for under 0.1 LSB sigma between P and N
# groups of 15 counts at 0.45 LSB a count, which is 0.1 / (0.45 sqrt(30)) per cell.
CELL_SIGMA = 0.1 / (0.45 * math.sqrt(30))

# A trim taken at 27 C and 1.8 V, held over the temperature and supply range. The held
# check costs four more sets of block runs, so it runs only with MODEL_HELD=1.
TRIM_POINT = (27.0, 1.8)
HELD_POINTS = [(-20.0, 1.8), (85.0, 1.8), (27.0, 1.62), (27.0, 1.98)]

PACKET_NAMES = [f"group{group}_fc" for group in range(5)] + ["half_fc"]
PLATE_NODES = 4


def compose(deck: Path, header: str, netlist: str, params: dict[str, float],
            point: Optional[tuple[float, float]] = None) -> str:
    """The deck with the kit, the cells and ci_dac included after its title line.

    A point (temperature, supply) replaces the corner's own, since the last .temp and
    .param of a name are the ones that ngspice keeps.
    """
    title, _, body = deck.read_text().partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'ci_dac.spice'}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    if point is not None:
        lines += [f".temp {point[0]:g}", f".param vdd={point[1]:g}"]
    return "\n".join(lines) + "\n" + body


def run_deck(workdir: Path, name: str, text: str) -> dict[str, list[str]]:
    """Runs one deck in batch mode and returns what it printed as 'name = value ...'."""
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    errors = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise model.ModelError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")
    return printed(output)


def printed(output: str) -> dict[str, list[str]]:
    values = {}
    for line in output.splitlines():
        name, equals, rest = line.strip().strip('"').partition(" = ")
        if equals and name and " " not in name:
            values[name] = rest.split()
    return values


def figure(values: dict[str, list[str]], name: str, count: int = 1) -> list[float]:
    """`count` finite numbers printed under `name`, or an error naming the figure."""
    if name not in values:
        raise model.ModelError(f"block figure {name} was not printed")
    try:
        numbers = [float(word) for word in values[name]]
    except ValueError:
        raise model.ModelError(f"block figure {name} is garbled: {' '.join(values[name])!r}") from None
    if len(numbers) != count or not all(math.isfinite(number) for number in numbers):
        raise model.ModelError(f"block figure {name} is garbled: {' '.join(values[name])!r}")
    return numbers


def packets_from(values: dict[str, list[str]], bank: str) -> np.ndarray:
    """Group charges in coulombs, each within a factor of 2 of its share of the cells.

    The half cell is let off further, from a fifth of a cell to two cells, because it
    read 1.2 cells on N at ss_cold. Outside that a figure is taken as garbled.
    """
    charges = np.array([figure(values, name)[0] for name in PACKET_NAMES]) * 1e-15
    unit = charges[0]
    ratio = charges / (np.array([1, 2, 4, 8, 16, 1]) * unit)
    if unit <= 0 or np.any(ratio[:5] < 0.5) or np.any(ratio[:5] > 2) or not 0.2 <= ratio[5] <= 2:
        raise model.ModelError(f"bank {bank} packets {charges * 1e15} fC do not scale with their groups")
    return charges


def plate_matrices(values: dict[str, list[str]], frequency: float = 1e6) -> np.ndarray:
    """Capacitance matrix of topmp, toplp, topmn and topln from the printed impedances."""
    impedance = np.zeros((PLATE_NODES, PLATE_NODES), dtype=complex)
    for row in range(PLATE_NODES):
        for column in range(PLATE_NODES):
            real, imaginary = figure(values, f"z_{row}_{column}", 2)
            impedance[row, column] = complex(real, imaginary)
    capacitance = np.linalg.inv(impedance).imag / (2 * math.pi * frequency)
    if np.any(np.diag(capacitance) <= 0):
        raise model.ModelError(f"plate capacitances {np.diag(capacitance)} are not positive")
    return capacitance


def block_parameters(workdir: Path, header: str, netlist: str, vref: float, temperature: float,
                     point: Optional[tuple[float, float]] = None):
    geometry = model.geometry_from_netlist(Path(netlist).read_text())
    if point is not None:
        temperature = point[0]
        workdir = workdir / f"held_{point[0]:g}C_{point[1]:g}V"

    # packet decks of the two banks, then the plates and comparator noise, two at a time
    packet_deck = ROOT / "benches" / "model_packet.sp"
    noise_deck = ROOT / "benches" / "comparator_noise.sp"
    with ThreadPoolExecutor(max_workers=2) as pool:
        banks = {side: pool.submit(run_deck, workdir, f"packet_{side}",
                                   compose(packet_deck, header, netlist, {"bank": bank}, point))
                 for bank, side in enumerate(model.SIDES)}
        banks = {side: future.result() for side, future in banks.items()}
        plates = pool.submit(run_deck, workdir, "plates",
                             compose(ROOT / "benches" / "model_plates.sp", header, netlist, {}, point))
        noise = pool.submit(run_deck, workdir, "comparator_noise", compose(noise_deck, header, netlist, {}, point))
        plates, noise = plates.result(), noise.result()

    blocks = {}
    for side, values in banks.items():
        blocks[f"vb_{side}_v"] = figure(values, "vb_v")[0]
        if not 0.1 < blocks[f"vb_{side}_v"] < 1.0:
            raise model.ModelError(f"ci bias vb = {blocks[f'vb_{side}_v']:.3f} V: the core did not start")
    unit = figure(plates, "unit_ff")[0] * 1e-15
    density = unit / model.mim_area(2.0, 2.0)
    capacitance = plate_matrices(plates)
    nominal = model.nominal_matrix(geometry, density)
    parasitic = capacitance.copy()
    parasitic[:2, :2] -= nominal
    parasitic[2:, 2:] -= nominal
    if np.any(np.diag(parasitic) < 0):
        raise model.ModelError(f"plates hold less than their MIM units: {np.diag(parasitic)} F")
    packets = {side: packets_from(values, side) for side, values in banks.items()}
    noise_uv = figure(noise, "noise_uv")[0]
    if noise_uv <= 0:
        raise model.ModelError(f"comparator noise {noise_uv} uV is not positive")

    parameters = model.Parameters(geometry=geometry, mim_density=density, parasitic=parasitic, packets=packets,
                                  comparator_noise=noise_uv * 1e-6, offset_sigma=OFFSET_SIGMA,
                                  cell_sigma=CELL_SIGMA, vref=vref, temperature=temperature)
    blocks.update({
        "unit_ff": unit * 1e15,
        "plate_msb_p_ff": capacitance[0, 0] * 1e15,
        "plate_lsb_p_ff": capacitance[1, 1] * 1e15,
        "parasitic_msb_p_ff": parasitic[0, 0] * 1e15,
        "parasitic_lsb_p_ff": parasitic[1, 1] * 1e15,
        "parasitic_msb_n_ff": parasitic[2, 2] * 1e15,
        "parasitic_lsb_n_ff": parasitic[3, 3] * 1e15,
        "plate_coupling_ff": -capacitance[0, 2] * 1e15,
        "comparator_noise_uv": noise_uv,
    })
    lsb = model.lsb_charge(unit, vref)
    for side in model.SIDES:
        for name, charge in zip(PACKET_NAMES, packets[side]):
            blocks[f"packet_{side}_{name[:-3]}_lsb"] = charge / lsb
        blocks[f"half_ratio_{side}"] = packets[side][5] / packets[side][0]
    return parameters, blocks


def seed_figures(parameters, seed: int, inputs: np.ndarray) -> dict:
    """Trim one seed on the model without noise, then its sine figures with noise, trimmed and not."""
    converter = model.Model(parameters, seed=seed, noise=False)
    result = trim.trim(converter.measure, converter.write)
    residual = max(abs(converter.residual_lsb(bit)) for bit in trim.BITS)
    converter.noise = True
    trimmed_codes = converter.convert(inputs)
    trimmed = model.sine_figures(trimmed_codes)
    converter.write([0, 0, 0, 0, 0])
    untrimmed_codes = converter.convert(inputs)
    untrimmed = model.sine_figures(untrimmed_codes)

    # the same seed trimmed with noise on, each point the majority of three decisions
    noisy = model.Model(parameters, seed=seed, noise=True)
    try:
        trim.trim(noisy.measure, noisy.write, repeats=3)
        noisy_residual = max(abs(noisy.residual_lsb(bit)) for bit in trim.BITS)
    except trim.TrimError:
        noisy_residual = math.nan
    return {"sndr_trimmed_db": trimmed[0], "sfdr_trimmed_db": trimmed[1], "sndr_untrimmed_db": untrimmed[0],
            "sfdr_untrimmed_db": untrimmed[1], "counts": result.pins, "gain": converter.gain,
            "offset_lsb": converter.offset / (converter.gain * model.lsb_volts(parameters.vref)),
            "residual_lsb": residual, "noisy_residual_lsb": noisy_residual,
            "trimmed_codes": trimmed_codes, "untrimmed_codes": untrimmed_codes}


def trim_stops(parameters) -> tuple[int, float, list[str]]:
    """Trims of STOP_SEEDS that stop with an error, the largest residual of the others, and the errors."""
    stops, worst = [], 0.0
    for seed in STOP_SEEDS:
        converter = model.Model(parameters, seed=seed, noise=False)
        try:
            trim.trim(converter.measure, converter.write)
        except trim.TrimError as error:
            stops.append(f"seed {seed}: {error}")
            continue
        worst = max(worst, max(abs(converter.residual_lsb(bit)) for bit in trim.BITS))
    return len(stops), worst, stops


def held_figures(trimmed_at, held: dict, inputs: np.ndarray) -> dict[str, float]:
    """Each seed trimmed with the parameters of the trim point, then converted with those
    of every held point: worst SNDR, SFDR and residual over seeds and points."""
    worst = {"held_sndr_db": math.inf, "held_sfdr_db": math.inf, "held_residual_lsb": 0.0}
    for seed in SEEDS:
        converter = model.Model(trimmed_at, seed=seed, noise=False)
        counts = trim.trim(converter.measure, converter.write).pins
        for parameters in held.values():
            point = model.Model(parameters, seed=seed, noise=True)
            point.write(counts)
            sndr, sfdr = model.sine_figures(point.convert(inputs))
            residual = max(abs(point.residual_lsb(bit)) for bit in trim.BITS)
            worst["held_sndr_db"] = min(worst["held_sndr_db"], sndr)
            worst["held_sfdr_db"] = min(worst["held_sfdr_db"], sfdr)
            worst["held_residual_lsb"] = max(worst["held_residual_lsb"], residual)
    return worst


def main() -> int:
    began = time.monotonic()
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"model: not run by signoff: {', '.join(missing)} unset", file=sys.stderr)
        return 1
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
        parameters, blocks = block_parameters(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                                              os.environ["SIGNOFF_NETLIST"], vref,
                                              float(os.environ["SIGNOFF_TEMP"]))
        inputs = model.sine_inputs(vref)
        figures = [seed_figures(parameters, seed, inputs) for seed in SEEDS]
        stopped, stop_set_residual, stop_errors = trim_stops(parameters)

        held = {}
        if os.environ.get("MODEL_HELD") == "1":
            arguments = (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"], vref, float(os.environ["SIGNOFF_TEMP"]))
            corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ.get("SIGNOFF_VDD", "nan")))
            trimmed_at = parameters if corner == TRIM_POINT else block_parameters(*arguments, TRIM_POINT)[0]
            points = {point: block_parameters(*arguments, point) for point in HELD_POINTS}
            held = held_figures(trimmed_at, {point: values[0] for point, values in points.items()}, inputs)
            for point, (_, point_blocks) in points.items():
                print(f"held {point[0]:g} C {point[1]:g} V: packet P {point_blocks['packet_p_group0_lsb']:.4f} LSB, "
                      f"N {point_blocks['packet_n_group0_lsb']:.4f} LSB, "
                      f"noise {point_blocks['comparator_noise_uv']:.1f} uV")
    except (model.ModelError, trim.TrimError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in blocks.items():
        print(f"block_{name} = {value:.5g}")
    print(f"offset_sigma_mv = {OFFSET_SIGMA * 1e3:g}")
    print(f"cell_sigma_pct = {CELL_SIGMA * 100:.3g}")
    print(f"array_gain = {figures[0]['gain']:.5g}")
    for seed, values in zip(SEEDS, figures):
        counts = " ".join(str(count) for count in values["counts"])
        print(f"seed {seed}: counts {counts}, offset {values['offset_lsb']:.2f} LSB, "
              f"SNDR {values['sndr_trimmed_db']:.2f} dB trimmed and {values['sndr_untrimmed_db']:.2f} dB not, "
              f"SFDR {values['sfdr_trimmed_db']:.2f} dB trimmed, residual {values['residual_lsb']:.3f} LSB, "
              f"{values['noisy_residual_lsb']:.3f} LSB trimmed with noise")
    worst_index = {}
    for name in ("sndr_trimmed_db", "sfdr_trimmed_db", "sndr_untrimmed_db", "sfdr_untrimmed_db"):
        worst_index[name], value = model.worst(values[name] for values in figures)
        print(f"{name} = {value:.2f}")
        print(f"{name[:-3]}_worst_seed = {SEEDS[worst_index[name]]}")

    # records of the worst trimmed seed, for the datasheet's spectrum
    index = worst_index["sndr_trimmed_db"]
    np.savez(Path(os.environ["SIGNOFF_DIR"]) / "worst_seed_codes.npz", seed=SEEDS[index],
             trimmed=figures[index]["trimmed_codes"], untrimmed=figures[index]["untrimmed_codes"])
    print(f"residual_lsb = {max(values['residual_lsb'] for values in figures):.3f}")
    noisy = [values["noisy_residual_lsb"] for values in figures]
    failed = sum(math.isnan(value) for value in noisy)
    print(f"noisy_trim_failures = {failed}")
    if failed < len(noisy):
        print(f"noisy_residual_lsb = {max(value for value in noisy if not math.isnan(value)):.3f}")
    for line in stop_errors:
        print(f"trim stopped, {line}")
    print(f"trim_stops = {stopped}")
    print(f"trim_stops_residual_lsb = {stop_set_residual:.3f}")
    for name, value in held.items():
        print(f"{name} = {value:.3f}")
    print(f"bench_minutes = {(time.monotonic() - began) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
