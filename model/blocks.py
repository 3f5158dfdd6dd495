# Model block runs

from __future__ import annotations

import dataclasses
import pathlib

import numpy as np
from scipy import interpolate

from model import kit
from model.devices import CurveError, Table
from tools import raw
from tools.spice import run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SLICES = 8

# Circuit files that hold the devices of the servo, distribution, slice and amplifier
CIRCUITS = ("circuits/replica.sp", "circuits/distribution.sp", "circuits/local_diode.sp", "circuits/error_amp.sp")
SLICE_FILE = "benches/slice.sp"
REFERENCE_FILE = "benches/gmr.py"

# Device grids, |V| in V
GATE_GRID = (0.0, 1.40, 0.005)
DRAIN_GRID = (0.0, 1.40, 0.02)
BODY_GRID = (0.0, 1.4, 0.2)

# Amplifier grid: input common mode, output less input, load current
AMPLIFIER_INPUT = (0.06, 0.36, 0.03)
AMPLIFIER_SHIFT = (0.05, 0.85, 0.04)
AMPLIFIER_LOADS = (6e-6, 10e-6, 14e-6, 18e-6)

# Resistor currents near their operating points
RESISTOR_CURRENTS = {"rsil": 10e-6, "rppd": 2.5e-6}
REFERENCE_CURRENT = 20e-6

PREAMBLE = """\
.include {header}
"""

# One finger of each geometry on a shared gate and drain sweep, with the
# pMOS source and body at ground and their gate and drain below it
DEVICES = """\
* Device curves, {kind}
{preamble}
Vg g 0 0
Vd d 0 0
Vb b 0 0
{devices}
.options reltol=1e-6
.control
set num_threads=1
{sweeps}
.endc
.end
"""

SWEEP = """\
alter vb dc = {body:.6g}
dc Vg {gate_start:.6g} {gate_stop:.6g} {gate_step:.6g} Vd {drain_start:.6g} {drain_stop:.6g} {drain_step:.6g}
write {name}_{index}.raw {vectors}
"""

RESISTORS = """\
* Resistor values
{preamble}
{resistors}
.control
set num_threads=1
op
write resistors.raw
.endc
.end
"""

# Close the amplifier around a shifted follower, so that its output sits
# at the input plus the shift, and read the input difference it needs
AMPLIFIER = """\
* Error amplifier static transfer
{preamble}
.include {netlist}
Vdd vdd 0 dc {{vdd}}
Vin inp 0 dc 0.2
Xamp vdd 0 inp inn out error_amp
Efollow follow 0 out 0 1
Vshift follow inn dc 0.4
Iload out 0 dc 10u
.options reltol=1e-7 vntol=1e-10
.control
set num_threads=1
{sweeps}
.endc
.end
"""

AMPLIFIER_SWEEP = """\
alter iload dc = {load:.6g}
dc Vin {input_start:.6g} {input_stop:.6g} {input_step:.6g} Vshift {shift_start:.6g} {shift_stop:.6g} {shift_step:.6g}
let difference = v(inp) - v(inn)
write amplifier_{index}.raw difference v(out)
"""


class BlockError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Geometry:
    kind: str
    finger_width: float
    length: float
    body: bool

    @property
    def name(self) -> str:
        return f"{self.kind}_{1e9 * self.finger_width:.0f}_{1e9 * self.length:.0f}{'_body' if self.body else ''}"


@dataclasses.dataclass
class Amplifier:
    # sb - sa that holds the output, against input, output less input and load
    inputs: np.ndarray
    shifts: np.ndarray
    loads: np.ndarray
    difference: np.ndarray

    def __post_init__(self):
        self.interpolator = interpolate.RegularGridInterpolator((self.loads, self.shifts, self.inputs),
                                                                self.difference, method="cubic")

    def input_difference(self, common, output, load, strict=False) -> float:
        # out = inp + shift - (inp - inn), solved for the shift by fixed point.
        # A solver's trial point off the grid is held at its edge, and the
        # strict call for the final lock fails there.
        axes = (self.loads, self.shifts, self.inputs)
        shift = output - common
        for _ in range(4):
            point = [load, shift, common]
            if strict and not all(axis[0] <= value <= axis[-1] for value, axis in zip(point, axes)):
                raise CurveError(f"amplifier bias {point} is outside its measured grid")
            point = [min(max(value, axis[0]), axis[-1]) for value, axis in zip(point, axes)]
            difference = float(self.interpolator(point)[0])
            shift = output - common + difference
        return difference


@dataclasses.dataclass
class Blocks:
    vdd: float
    temp: float
    tables: dict[str, Table]
    instances: dict[str, kit.Instance]
    resistance: dict[str, float]
    amplifier: Amplifier


def vector(data, name: str) -> np.ndarray:
    try:
        values = np.asarray(data[name])
    except KeyError:
        raise BlockError(f"block result has no vector {name}") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BlockError(f"vector {name} is empty or not finite")
    return values


def read(folder: pathlib.Path, name: str):
    try:
        return raw.read(folder / name)
    except (OSError, ValueError) as error:
        raise BlockError(f"{folder / name}: {error}") from None


def grid(span) -> np.ndarray:
    start, stop, step = span
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def circuit_instances(root: pathlib.Path = ROOT) -> dict[str, kit.Instance]:
    # Read the devices of every circuit the model solves
    found = {}
    for path in CIRCUITS:
        found.update(kit.instances(root / path))
    found.update({f"slice_{name}": device for name, device in kit.instances(root / SLICE_FILE).items()})
    reference = [device for device in kit.instances(root / REFERENCE_FILE).values() if device.model == "rsil"]
    if len(reference) != 1:
        raise BlockError(f"{REFERENCE_FILE} holds {len(reference)} rsil references, expected one")
    found["reference"] = reference[0]
    return found


def geometry(device: kit.Instance) -> Geometry:
    kind = device.model.rsplit("_", 1)[1]
    drain, gate, source, body = device.nodes
    return Geometry(kind, device.finger_width, device.length, body != source)


def geometries(devices, names) -> list[Geometry]:
    return sorted({geometry(devices[name]) for name in names}, key=lambda item: item.name)


def device_line(index: int, item: Geometry) -> str:
    # pMOS sit below ground, so that every voltage of the table is positive
    sign = "-" if item.kind == "pmos" else ""
    gate, drain = ("gn", "dn") if item.kind == "pmos" else ("g", "d")
    body = "b" if item.body else "0"
    lines = [f"Vm{index} {drain} d{index} 0",
             f"XM{index} d{index} {gate} 0 {body} sg13_lv_{item.kind} w={item.finger_width * 1e6:.6g}u "
             f"l={item.length * 1e6:.6g}u ng=1"]
    if sign and index == 0:
        lines = ["Egn gn 0 g 0 -1", "Edn dn 0 d 0 -1"] + lines
    return "\n".join(lines)


def measure_tables(folder: pathlib.Path, preamble: str, items: list[Geometry]) -> dict[str, Table]:
    gates, drains, bodies = grid(GATE_GRID), grid(DRAIN_GRID), grid(BODY_GRID)
    tables = {}
    for kind in ("nmos", "pmos"):
        for with_body in (False, True):
            group = [item for item in items if item.kind == kind and item.body == with_body]
            if not group:
                continue
            name = f"{kind}{'_body' if with_body else ''}"
            levels = bodies if with_body else np.array([0.0])
            currents = " ".join(f"i(vm{index})" for index in range(len(group)))
            slopes = " ".join(f"@n.xm{index}.nsg13_lv_{kind}[gm]" for index in range(len(group)))
            sweeps = "\n".join(
                f"save {currents} {slopes}\n" + SWEEP.format(
                    body=level, gate_start=gates[0], gate_stop=gates[-1] + GATE_GRID[2] / 2, gate_step=GATE_GRID[2],
                    drain_start=drains[0], drain_stop=drains[-1] + DRAIN_GRID[2] / 2, drain_step=DRAIN_GRID[2],
                    name=name, index=level_index, vectors=f"{currents} {slopes}")
                for level_index, level in enumerate(levels))
            devices = "\n".join(device_line(index, item) for index, item in enumerate(group))
            run(DEVICES.format(kind=name, preamble=preamble, devices=devices, sweeps=sweeps), folder, f"devices_{name}")

            # The sweep runs the drain outside and the gate inside
            for index, item in enumerate(group):
                current, slope = [], []
                for level_index in range(len(levels)):
                    data = read(folder, f"{name}_{level_index}.raw")
                    flow = np.abs(vector(data, f"i(vm{index})").real)
                    gm = np.abs(vector(data, f"@n.xm{index}.nsg13_lv_{kind}[gm]").real)
                    if flow.size != len(gates) * len(drains):
                        raise BlockError(f"{name}_{level_index}.raw has {flow.size} points, "
                                         f"expected {len(gates) * len(drains)}")
                    current.append(flow.reshape(len(drains), len(gates)).T)
                    slope.append(gm.reshape(len(drains), len(gates)).T)
                try:
                    tables[item.name] = Table(gates, drains, np.array(current), levels, np.array(slope))
                except CurveError as error:
                    raise BlockError(f"{item.name}: {error}") from None
    return tables


def measure_resistors(folder: pathlib.Path, preamble: str, devices) -> dict[str, float]:
    # Drive each resistor geometry with its operating current
    chosen = {"step": devices["xrs1"], "sense": devices["xra1"], "reference": devices["reference"],
              "cascode_bias": devices["xrk2"], "gate": devices["slice_xrg"]}
    lines = []
    for name, device in chosen.items():
        current = REFERENCE_CURRENT if name == "reference" else RESISTOR_CURRENTS[device.model]
        lines.append(f"I{name} 0 r{name} dc {current:.6g}")
        lines.append(f"XR{name} r{name} 0 0 {device.model} w={device.width * 1e6:.6g}u l={device.length * 1e6:.6g}u")
    run(RESISTORS.format(preamble=preamble, resistors="\n".join(lines)), folder, "resistors")
    data = read(folder, "resistors.raw")
    values = {}
    for name, device in chosen.items():
        current = REFERENCE_CURRENT if name == "reference" else RESISTOR_CURRENTS[device.model]
        values[name] = float(vector(data, f"v(r{name})").real[0]) / current
        if values[name] <= 0:
            raise BlockError(f"resistor {name} reads {values[name]} ohm")
    return values


def measure_amplifier(folder: pathlib.Path, preamble: str, netlist: pathlib.Path) -> Amplifier:
    inputs, shifts = grid(AMPLIFIER_INPUT), grid(AMPLIFIER_SHIFT)
    sweeps = "\n".join(AMPLIFIER_SWEEP.format(
        load=load, index=index, input_start=inputs[0], input_stop=inputs[-1] + AMPLIFIER_INPUT[2] / 2,
        input_step=AMPLIFIER_INPUT[2], shift_start=shifts[0], shift_stop=shifts[-1] + AMPLIFIER_SHIFT[2] / 2,
        shift_step=AMPLIFIER_SHIFT[2]) for index, load in enumerate(AMPLIFIER_LOADS))
    run(AMPLIFIER.format(preamble=preamble, netlist=netlist, sweeps=sweeps), folder, "amplifier")
    planes = []
    for index in range(len(AMPLIFIER_LOADS)):
        data = read(folder, f"amplifier_{index}.raw")
        difference = vector(data, "difference").real
        if difference.size != len(inputs) * len(shifts):
            raise BlockError(f"amplifier_{index}.raw has {difference.size} points, expected {len(inputs) * len(shifts)}")
        planes.append(difference.reshape(len(shifts), len(inputs)))
    return Amplifier(inputs, shifts, np.array(AMPLIFIER_LOADS), np.array(planes))


def simulate(header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path, vdd: float, temp: float,
             names) -> Blocks:
    folder.mkdir(parents=True, exist_ok=True)
    preamble = PREAMBLE.format(header=header)
    devices = circuit_instances()
    tables = measure_tables(folder, preamble, geometries(devices, names))
    resistance = measure_resistors(folder, preamble, devices)
    amplifier = measure_amplifier(folder, preamble, netlist)
    return Blocks(vdd=vdd, temp=temp, tables=tables, instances=devices, resistance=resistance, amplifier=amplifier)
