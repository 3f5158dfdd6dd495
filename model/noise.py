# Slice current noise from block runs

from __future__ import annotations

import dataclasses
import math
import pathlib
import re

import numpy as np

from model.blocks import ROOT, SLICES, BlockError, read, vector
from tools.spice import nodesets, run

START_HZ = 1e3
STOP_HZ = 100e6
POINTS_PER_DECADE = 10
PROBE_HZ = 1e6
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Small-signal probe for the device and part values
SMALL_SIGNAL_HZ = 1e6
RESISTOR_STEP = 0.005

# Limits on the handed point against the block runs' own bias
CURRENT_TOLERANCE = 0.03
SETTLED = 1e-3
AGREEMENT = 5e-3

DISTRIBUTION = ROOT / "circuits/distribution.sp"
LOCAL_DIODE = ROOT / "circuits/local_diode.sp"
WIRES = ROOT / "circuits/cgm_bias.sp"
SLICE = ROOT / "benches/slice.sp"
LOAD = ROOT / "benches/load.sp"

# Terms in the order of the chain, and the groups that the shares add up
TERMS = ("servo", "gate_filter", "cascode_filter", "output_mirror", "output_cascode", "wire", "diode",
         "gate_resistor", "rf_source", "slice")
SERVO_TERMS = TERMS[:1]
BIAS_TERMS = TERMS[:7]


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    vdd: float            # V
    temp: float           # C
    vbp: float            # core gate line, V
    vcasp: float          # core cascode line, V
    diode_current: float  # delivered to each local diode, A
    diode_voltage: float  # local diode V_GS, the slice's DC gate voltage, V
    slice_drain: float = 0.6


@dataclasses.dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    total: np.ndarray
    bias_share: np.ndarray
    servo_share: np.ndarray
    terms: dict = dataclasses.field(default_factory=dict)
    values: dict = dataclasses.field(default_factory=dict)

    def at(self, hertz: float, which: str = "total") -> float:
        values = self.terms[which] if which in self.terms else getattr(self, which)
        return float(np.exp(np.interp(np.log(hertz), np.log(self.frequency), np.log(values))))


# Circuit files

@dataclasses.dataclass(frozen=True)
class Component:
    name: str
    nodes: tuple
    model: str
    parameters: str


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SI_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"^([+-]?[\d.]+(?:e[+-]?\d+)?)(meg|[fpnumk]?)$", re.IGNORECASE)


def components(path: pathlib.Path) -> dict[str, Component]:
    # Read the subcircuit instances and plain resistors of one file
    found = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    for line in text.splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0][0].upper() not in "XR":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        parameters = " ".join(word for word in words[1:] if "=" in word)
        if words[0][0].upper() == "R":
            found[words[0].lower()] = Component(words[0], tuple(plain[:2]), "", " ".join(plain[2:]))
        else:
            found[words[0].lower()] = Component(words[0], tuple(plain[:-1]), plain[-1].lower(), parameters)
    return found


def si(text: str) -> float:
    match = VALUE.match(text.strip())
    if match is None:
        raise BlockError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SI_SCALE[match.group(2).lower()]


def one(found: list[Component], what: str, path: pathlib.Path) -> Component:
    if len(found) != 1:
        raise BlockError(f"{path}: {len(found)} {what}, expected one")
    return found[0]


@dataclasses.dataclass(frozen=True)
class Line:
    # filter resistor, capacitor units and the gates that a filtered line drives
    resistor: Component
    capacitors: tuple
    gates: tuple


@dataclasses.dataclass(frozen=True)
class Network:
    gate_line: Line
    cascode_line: Line
    mirror: Component
    cascode: Component
    outputs: int
    wire: Component
    wire_capacitor: Component
    diode: Component
    gate_resistor: Component
    coupling: Component
    slice: Component
    source_resistance: float


def filtered_line(parts: dict[str, Component], line: str, filtered: str) -> Line:
    resistor = one([part for part in parts.values() if part.model == "rppd" and set(part.nodes[:2]) == {line, filtered}],
                   f"rppd between {line} and {filtered}", DISTRIBUTION)
    capacitors = tuple(part for part in parts.values() if part.model == "cap_cmim" and filtered in part.nodes)
    gates = tuple(part for part in parts.values() if part.model in MOS and part.nodes[1] == filtered)
    if not capacitors or not gates:
        raise BlockError(f"{DISTRIBUTION}: {filtered} has {len(capacitors)} cmim units and {len(gates)} gates")
    return Line(resistor, capacitors, gates)


def network() -> Network:
    # Read the chain from vbp to the slice current out of the circuit files
    distribution = components(DISTRIBUTION)
    gate_line = filtered_line(distribution, "vbp", "vbpf")
    cascode_line = filtered_line(distribution, "vcasp", "vcaspf")
    cascodes = [part for part in cascode_line.gates if re.fullmatch(r"out\d+", part.nodes[0])]
    if len(cascodes) != SLICES:
        raise BlockError(f"{DISTRIBUTION}: {len(cascodes)} cascoded outputs, expected {SLICES}")
    cascode = one([part for part in cascodes if part.nodes[0] == "out1"], "cascode on out1", DISTRIBUTION)
    mirror = one([part for part in gate_line.gates if part.nodes[0] == cascode.nodes[2]],
                 f"mirror device on {cascode.nodes[2]}", DISTRIBUTION)

    wires = components(WIRES)
    wire = one([part for part in wires.values() if part.model == "rparasitic" and "out1" in part.nodes],
               "wire from out1", WIRES)
    wire_capacitor = one([part for part in wires.values() if part.model == "cparasitic" and "vbias1" in part.nodes],
                         "wire capacitance on vbias1", WIRES)
    diode = one([part for part in components(LOCAL_DIODE).values() if part.model in MOS], "diode device", LOCAL_DIODE)

    load = components(SLICE)
    gate_resistor = one([part for part in load.values() if part.model == "rppd"], "gate resistor", SLICE)
    coupling = one([part for part in load.values() if part.model == "cap_cmim"], "coupling capacitor", SLICE)
    device = one([part for part in load.values() if part.model in MOS], "slice device", SLICE)
    source = one([part for part in components(LOAD).values() if part.name.lower().startswith("r")
                  and "rf1" in part.nodes], "source resistor on rf1", LOAD)
    return Network(gate_line=gate_line, cascode_line=cascode_line, mirror=mirror, cascode=cascode,
                   outputs=len(cascodes), wire=wire, wire_capacitor=wire_capacitor, diode=diode,
                   gate_resistor=gate_resistor, coupling=coupling, slice=device,
                   source_resistance=si(source.parameters))


# Block runs

# Resistors held across a small step about their line's voltage, capacitors
# driven at the probe, and the cascode fed its current through the wire to
# find the voltage between the output devices
PARTS = """\
* Filter, wire and gate network parts
{preamble}
{parts}
Xcascode cascode_d cascode_g cascode_s cascode_b {cascode}
Vcascode_g cascode_g 0 dc {vcasp:.9g}
Vcascode_b cascode_b 0 dc {vdd:.9g}
Icascode 0 cascode_s dc {current:.9g}
Xcascode_wire cascode_d cascode_o {wire}
Vcascode_o cascode_o 0 dc {diode_voltage:.9g}
.options reltol=1e-7
.control
set num_threads=1
op
write parts_op.raw {currents} v(cascode_s) v(cascode_d)
ac lin 1 {probe:g} {probe:g}
write parts_ac.raw {currents}
.endc
.end
"""

RESISTOR = """\
X{tag} {tag}_a {tag}_b 0 {model} {parameters}
V{tag}a {tag}_a 0 dc {high:.9g} ac 0
V{tag}b {tag}_b 0 dc {low:.9g} ac 0
"""

WIRE = """\
X{tag} {tag}_a {tag}_b {model} {parameters}
V{tag}a {tag}_a 0 dc {high:.9g} ac 0
V{tag}b {tag}_b 0 dc {low:.9g} ac 0
"""

CAPACITOR = """\
X{tag} {tag}_a 0 {model} {parameters}
V{tag}a {tag}_a 0 dc 0 ac 1
"""

# Each device alone with every terminal held. Gates, drains and sources are
# driven in turn for the admittances, and the drain current noise is read
# through a sense voltage of 1 V per A.
DEVICES = """\
* Single devices at the operating point
{preamble}
{devices}
.options reltol=1e-7
.control
set num_threads=1
op
write devices_op.raw {drain_currents}
{ac_runs}
{noise_runs}
.endc
.end
"""

DEVICE = """\
X{tag} {tag}_d {tag}_g {tag}_s {tag}_b {model} {parameters}
V{tag}d {tag}_d 0 dc {drain:.9g} ac 0
V{tag}g {tag}_g 0 dc {gate:.9g} ac 0
V{tag}s {tag}_s 0 dc {source:.9g} ac 0
V{tag}b {tag}_b 0 dc {bulk:.9g}
H{tag} {tag}_sense 0 V{tag}d 1
"""

AC_RUN = """\
{alters}
ac lin 1 {probe:g} {probe:g}
write devices_{terminal}.raw {currents}
"""

# After a noise run the current plot is the integrated noise, so step back
# to the spectrum with setplot previous
NOISE_RUN = """\
noise v({tag}_sense) V{tag}g dec {points} {start:g} {stop:g}
setplot previous
write {tag}_noise.raw onoise_spectrum
"""

# Servo core alone, settled from a supply ramp
CORE_CIRCUIT = """\
{preamble}
.include {root}/circuits/servo_core.sp
Vsupply vdd 0 dc {vdd:.9g} pwl(0 0 2u {vdd:.9g}) ac 1
Xcore vdd 0 vbp vcasp servo_core
"""

# Load each line with its filter as a noiseless conductance into the
# filter's capacitance. The loads carry no DC current, so they are left out
# of the settling run, where their 4 us lag would outlast the ramp at ss, -40 C.
CORE_LOADS = """\
Ggate_filter vbp vbpf vbp vbpf {gate_conductance:.9g}
Cgate_filter vbpf vdd {gate_capacitance:.9g}
Gcascode_filter vcasp vcaspf vcasp vcaspf {cascode_conductance:.9g}
Ccascode_filter vcaspf vdd {cascode_capacitance:.9g}
"""

CORE_SETTLE = """\
* Servo core settling
{circuit}
.control
set num_threads=1
tran 20n 10u 0 50n
write core_settle.raw
.endc
.end
"""

# The difference of the two lines gives the real part of their cross spectrum
CORE = """\
* Servo core noise at vbp and vcasp
{circuit}
{nodesets}
.control
set num_threads=1
op
write core_op.raw v(vbp) v(vcasp)
noise v(vbp) vsupply dec {points} {start:g} {stop:g}
setplot previous
write core_noise.raw onoise_spectrum
noise v(vcasp) vsupply dec {points} {start:g} {stop:g}
setplot previous
write cascode_noise.raw onoise_spectrum
noise v(vbp,vcasp) vsupply dec {points} {start:g} {stop:g}
setplot previous
write difference_noise.raw onoise_spectrum
.endc
.end
"""


@dataclasses.dataclass(frozen=True)
class Device:
    current: float
    gm: float
    gds: float
    gs: float
    cgg: float
    cgs: float
    cdd: float
    css: float
    diode_conductance: float
    diode_capacitance: float
    noise: np.ndarray

    def gamma(self, kelvin: float) -> np.ndarray:
        return self.noise ** 2 / (4 * BOLTZMANN * kelvin * self.gm)


def device_values(tag: str, op, admittances: dict, noise_data, frequency: np.ndarray) -> Device:
    # Y[into, drive] from the current into each terminal, which is minus the
    # current into the source's positive node
    omega = 2 * math.pi * SMALL_SIGNAL_HZ
    y = {(into, drive): complex(-vector(admittances[drive], f"i(v{tag}{into})")[0])
         for into in "gds" for drive in "gds"}
    diode = y["g", "g"] + y["g", "d"] + y["d", "g"] + y["d", "d"]
    values = Device(current=abs(float(vector(op, f"i(v{tag}d)").real[0])),
                    gm=y["d", "g"].real, gds=y["d", "d"].real, gs=-y["d", "s"].real,
                    cgg=y["g", "g"].imag / omega, cgs=-y["g", "s"].imag / omega,
                    cdd=y["d", "d"].imag / omega, css=y["s", "s"].imag / omega,
                    diode_conductance=diode.real, diode_capacitance=diode.imag / omega,
                    noise=None if noise_data is None else vector(noise_data, "onoise_spectrum").real)
    if min(values.gm, values.gds, values.gs) <= 0 or min(values.cgg, values.cdd, values.css) <= 0:
        raise BlockError(f"device {tag}: gm {values.gm:.4g} S, gds {values.gds:.4g} S, gs {values.gs:.4g} S, "
                         f"cgg {values.cgg:.4g} F, cdd {values.cdd:.4g} F, css {values.css:.4g} F, not all positive")
    if noise_data is not None:
        if not same_grid(frequency_of(noise_data), frequency):
            raise BlockError(f"device {tag}: its noise run is on another frequency grid")
        if np.any(values.noise <= 0):
            raise BlockError(f"device {tag}: drain current noise is not positive")
    return values


def frequency_of(data) -> np.ndarray:
    return vector(data, "frequency").real


def same_grid(first: np.ndarray, second: np.ndarray) -> bool:
    return first.shape == second.shape and bool(np.allclose(first, second, rtol=1e-9))


def resistance(op, tag: str) -> float:
    current = -float(vector(op, f"i(v{tag}a)").real[0])
    if current <= 0:
        raise BlockError(f"resistor {tag} carries {current:.4g} A across {RESISTOR_STEP} V")
    return RESISTOR_STEP / current


def capacitance(ac, tag: str) -> float:
    value = -complex(vector(ac, f"i(v{tag}a)")[0]).imag / (2 * math.pi * SMALL_SIGNAL_HZ)
    if value <= 0:
        raise BlockError(f"capacitor {tag} reads {value:.4g} F")
    return value


def check_current(name: str, current: float, point: OperatingPoint):
    if abs(current / point.diode_current - 1) > CURRENT_TOLERANCE:
        raise BlockError(f"{name} carries {current * 1e6:.3f} uA at the handed bias, "
                         f"the point delivers {point.diode_current * 1e6:.3f} uA")


def key(part: Component) -> tuple:
    return part.model, part.parameters


def unique(parts) -> list[Component]:
    # one part of each geometry
    kept = {}
    for part in parts:
        kept.setdefault(key(part), part)
    return list(kept.values())


# Equations

@dataclasses.dataclass(frozen=True)
class Values:
    kelvin: float
    gate_resistance: float      # R_F
    gate_capacitance: float     # C_F with the gates on vbpf
    cascode_resistance: float   # R_CF
    cascode_capacitance: float  # C_CF with the gates on vcaspf
    mirror: Device              # XP_k
    cascode: Device             # XC_k
    wire_resistance: float      # R_W
    wire_capacitance: float     # C_W
    diode: Device               # local diode
    slice_resistance: float     # R_G
    coupling: float             # C_CC
    source_resistance: float    # R_S
    slice: Device


def thermal(resistance, kelvin):
    # open-circuit noise of a resistor, √(4kTR) in V/√Hz
    return np.sqrt(4 * BOLTZMANN * kelvin * resistance)


def channel(gm, gamma, kelvin):
    # drain current noise of a device, √(4kTγ·gm) in A/√Hz
    return np.sqrt(4 * BOLTZMANN * kelvin * gamma * gm)


def rc_filter(frequency, resistance, capacitance):
    # H = 1/(1 + jωRC), for the line's noise and for the resistor's own
    return 1 / (1 + 2j * np.pi * frequency * resistance * capacitance)


def node_x_admittance(frequency, mirror: Device, cascode: Device):
    # y_x = gds_P + jω(C_dd,P + C_ss,C) between XP_k and XC_k
    return mirror.gds + 2j * np.pi * frequency * (mirror.cdd + cascode.css)


def cascode_pass(frequency, mirror: Device, cascode: Device):
    # XP_k's drain current through the cascode, gs_C/(gs_C + y_x)
    return cascode.gs / (cascode.gs + node_x_admittance(frequency, mirror, cascode))


def cascode_degeneration(frequency, mirror: Device, cascode: Device):
    # XC_k's gate voltage times gm_C and its own noise, at its drain, y_x/(gs_C + y_x)
    admittance = node_x_admittance(frequency, mirror, cascode)
    return admittance / (cascode.gs + admittance)


def output_impedance(frequency, mirror: Device, cascode: Device):
    # Z_o = 1/(gds_C·y_x/(gs_C + y_x) + jω·C_dd,C)
    admittance = cascode.gds * cascode_degeneration(frequency, mirror, cascode)
    return 1 / (admittance + 2j * np.pi * frequency * cascode.cdd)


def cascode_gate_capacitance(mirror: Device, cascode: Device):
    # C_gg,C - C_gs,C·gm_C/(gs_C + gds_P), because node x follows the cascode's gate
    return cascode.cgg - cascode.cgs * cascode.gm / (cascode.gs + mirror.gds)


def wire_pass(output, wire_resistance):
    # share of the output current that reaches the diode, Z_o/(Z_o + R_W)
    return output / (output + wire_resistance)


def wire_current(output, wire_resistance):
    # current that the wire's own noise voltage drives, 1/(Z_o + R_W)
    return 1 / (output + wire_resistance)


def diode_impedance(frequency, conductance, capacitance, branch=0.0):
    # Z_D = 1/(gm_D + gds_D + jωC + y_branch) at the diode, without the slice's gate branch
    return 1 / (conductance + 2j * np.pi * frequency * capacitance + branch)


def coupled_admittance(frequency, source_resistance, coupling):
    # the RF source through the coupling capacitor, 1/(R_S + 1/(jω·C_CC))
    return 1 / (source_resistance + 1 / (2j * np.pi * frequency * coupling))


def gate_divider(frequency, diode, gate_resistance, gate_capacitance, source_resistance, coupling):
    # D = Z_sh/(Z_D + R_G + Z_sh), Z_sh = 1/(jω·C_gS + y_CC), from the diode node to the slice gate
    shunt = 1 / (2j * np.pi * frequency * gate_capacitance + coupled_admittance(frequency, source_resistance, coupling))
    return shunt / (diode + gate_resistance + shunt)


def source_coupling(frequency, diode, gate_resistance, gate_capacitance, source_resistance, coupling):
    # from the RF source's own noise to the slice gate, y_CC/(y_CC + jω·C_gS + 1/(Z_D + R_G))
    coupled = coupled_admittance(frequency, source_resistance, coupling)
    return coupled / (coupled + 2j * np.pi * frequency * gate_capacitance + 1 / (diode + gate_resistance))


def correlated_sum(first, second, first_noise, second_noise, cross):
    # √(|T_a|²S_a + |T_b|²S_b + 2Re(T_a·T_b*)·Re(S_ab)), for two lines that share their sources
    power = (np.abs(first * first_noise) ** 2 + np.abs(second * second_noise) ** 2
             + 2 * (first * np.conj(second)).real * cross)
    if np.any(power < 0):
        raise BlockError("the two lines' cross spectrum exceeds their own")
    return np.sqrt(power)


def slice_terms(frequency, values: Values, vbp_noise, vcasp_noise, cross) -> dict[str, np.ndarray]:
    # Refer every source into the slice drain current, in A/√Hz
    kelvin = values.kelvin
    output = output_impedance(frequency, values.mirror, values.cascode)
    diode = diode_impedance(frequency, values.diode.diode_conductance,
                            values.diode.diode_capacitance + values.wire_capacitance,
                            wire_current(output, values.wire_resistance))
    network = (diode, values.slice_resistance, values.slice.cgg, values.source_resistance, values.coupling)

    # Transfers into the slice current. Both lines lower the output current
    # as they rise, so their common sign is left out.
    gate = values.slice.gm * gate_divider(frequency, *network)
    node = gate * diode
    delivered = node * wire_pass(output, values.wire_resistance)
    mirror = delivered * cascode_pass(frequency, values.mirror, values.cascode)
    cascode = delivered * cascode_degeneration(frequency, values.mirror, values.cascode)
    gate_line = mirror * values.mirror.gm * rc_filter(frequency, values.gate_resistance, values.gate_capacitance)
    cascode_line = cascode * values.cascode.gm * rc_filter(frequency, values.cascode_resistance,
                                                           values.cascode_capacitance)

    # sources
    return {
        "servo": correlated_sum(gate_line, cascode_line, vbp_noise, vcasp_noise, cross),
        "gate_filter": np.abs(gate_line) * thermal(values.gate_resistance, kelvin),
        "cascode_filter": np.abs(cascode_line) * thermal(values.cascode_resistance, kelvin),
        "output_mirror": np.abs(mirror) * channel(values.mirror.gm, values.mirror.gamma(kelvin), kelvin),
        "output_cascode": np.abs(cascode) * channel(values.cascode.gm, values.cascode.gamma(kelvin), kelvin),
        "wire": np.abs(node * wire_current(output, values.wire_resistance)) * thermal(values.wire_resistance, kelvin),
        "diode": np.abs(node) * channel(values.diode.gm, values.diode.gamma(kelvin), kelvin),
        "gate_resistor": np.abs(gate) * thermal(values.slice_resistance, kelvin),
        "rf_source": np.abs(values.slice.gm * source_coupling(frequency, *network))
        * thermal(values.source_resistance, kelvin),
        "slice": channel(values.slice.gm, values.slice.gamma(kelvin), kelvin),
    }


def power_sum(terms: dict[str, np.ndarray], names) -> np.ndarray:
    # uncorrelated sources add as powers
    missing = [name for name in names if name not in terms]
    if missing:
        raise BlockError(f"no noise term {', '.join(missing)}")
    return np.sqrt(sum(np.asarray(terms[name]) ** 2 for name in names))


def spectrum(frequency, terms: dict[str, np.ndarray], values: dict | None = None) -> Spectrum:
    for name, density in terms.items():
        if np.shape(density) != np.shape(frequency) or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise BlockError(f"noise term {name} is not a finite density on the frequency grid")
    return Spectrum(frequency=frequency, total=power_sum(terms, TERMS), bias_share=power_sum(terms, BIAS_TERMS),
                    servo_share=power_sum(terms, SERVO_TERMS), terms=dict(terms), values=dict(values or {}))


# Block runs to values

def line_capacitance(line: Line, prefix: str, units: dict, farads: dict, gates: dict) -> float:
    # C = n·C_unit + Σ C_gg of the gates on the filtered line
    total = 0.0
    for part in line.capacitors:
        tag = next(tag for tag, unit in units.items() if tag.startswith(prefix) and key(unit) == key(part))
        total += farads[tag]
    for part in line.gates:
        total += gates[key(part)]
    return total


def simulate(header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path, point: OperatingPoint) -> Spectrum:
    folder.mkdir(parents=True, exist_ok=True)
    preamble = f".include {header}\n.include {netlist}\n"
    chain = network()
    grid = dict(points=POINTS_PER_DECADE, start=START_HZ, stop=STOP_HZ)

    # Measure the resistors, the capacitor units and the voltage between the output devices
    resistors = {"gate_filter": (chain.gate_line.resistor, point.vbp),
                 "cascode_filter": (chain.cascode_line.resistor, point.vcasp),
                 "gate_resistor": (chain.gate_resistor, point.diode_voltage)}
    units = {f"gate_unit{index}": part for index, part in enumerate(unique(chain.gate_line.capacitors))}
    units |= {f"cascode_unit{index}": part for index, part in enumerate(unique(chain.cascode_line.capacitors))}
    capacitors = units | {"coupling": chain.coupling, "wire_capacitor": chain.wire_capacitor}
    texts = [RESISTOR.format(tag=tag, model=part.model, parameters=part.parameters,
                             high=voltage + RESISTOR_STEP, low=voltage) for tag, (part, voltage) in resistors.items()]
    texts.append(WIRE.format(tag="wire", model=chain.wire.model, parameters=chain.wire.parameters,
                             high=point.diode_voltage + RESISTOR_STEP, low=point.diode_voltage))
    texts += [CAPACITOR.format(tag=tag, model=part.model, parameters=part.parameters)
              for tag, part in capacitors.items()]
    currents = " ".join(f"i(v{tag}a)" for tag in [*resistors, "wire", *capacitors])
    run(PARTS.format(preamble=preamble, parts="".join(texts), currents=currents, vdd=point.vdd, vcasp=point.vcasp,
                     current=point.diode_current, diode_voltage=point.diode_voltage,
                     cascode=f"{chain.cascode.model} {chain.cascode.parameters}",
                     wire=f"{chain.wire.model} {chain.wire.parameters}", probe=SMALL_SIGNAL_HZ), folder, "parts")
    parts_op = read(folder, "parts_op.raw")
    parts_ac = read(folder, "parts_ac.raw")
    ohms = {tag: resistance(parts_op, tag) for tag in [*resistors, "wire"]}
    farads = {tag: capacitance(parts_ac, tag) for tag in capacitors}
    between = float(vector(parts_op, "v(cascode_s)").real[0])
    output = float(vector(parts_op, "v(cascode_d)").real[0])

    # Bias each device alone, the gate-only ones with the drain at the far rail
    biases = {"mirror": (chain.mirror, between, point.vbp, point.vdd, point.vdd),
              "cascode": (chain.cascode, output, point.vcasp, between, point.vdd),
              "diode": (chain.diode, point.diode_voltage, point.diode_voltage, 0.0, 0.0),
              "slice": (chain.slice, point.slice_drain, point.diode_voltage, 0.0, 0.0)}
    owners = {key(chain.mirror): "mirror", key(chain.cascode): "cascode"}
    for line, voltage in ((chain.gate_line, point.vbp), (chain.cascode_line, point.vcasp)):
        for part in unique(line.gates):
            if key(part) not in owners:
                tag = f"gate{len(owners) - 1}"
                owners[key(part)] = tag
                rail = (0.0, point.vdd) if part.model.endswith("pmos") else (point.vdd, 0.0)
                biases[tag] = (part, rail[0], voltage, rail[1], rail[1])

    # Drive gates, drains and sources in turn, and take four devices' noise
    noisy = ("mirror", "cascode", "diode", "slice")
    devices = "".join(DEVICE.format(tag=tag, model=part.model, parameters=part.parameters, drain=drain, gate=gate,
                                    source=source, bulk=bulk)
                      for tag, (part, drain, gate, source, bulk) in biases.items())
    terminal_currents = " ".join(f"i(v{tag}{terminal})" for tag in biases for terminal in "gds")
    ac_runs = "".join(AC_RUN.format(alters="\n".join(f"alter @v{tag}{other}[acmag] = {int(other == terminal)}"
                                                     for tag in biases for other in "gds"),
                                    probe=SMALL_SIGNAL_HZ, terminal=terminal, currents=terminal_currents)
                      for terminal in "gds")
    noise_runs = "".join(NOISE_RUN.format(tag=tag, **grid) for tag in noisy)
    run(DEVICES.format(preamble=preamble, devices=devices, ac_runs=ac_runs, noise_runs=noise_runs,
                       drain_currents=" ".join(f"i(v{tag}d)" for tag in biases)), folder, "devices")
    op = read(folder, "devices_op.raw")
    admittances = {terminal: read(folder, f"devices_{terminal}.raw") for terminal in "gds"}
    frequency = frequency_of(read(folder, "mirror_noise.raw"))
    found = {tag: device_values(tag, op, admittances, read(folder, f"{tag}_noise.raw") if tag in noisy else None,
                                frequency) for tag in biases}
    check_current("the output mirror device", found["mirror"].current, point)
    check_current("the local diode", found["diode"].current, point)
    gates = {part_key: found[tag].cgg for part_key, tag in owners.items()}
    gates[key(chain.cascode)] = cascode_gate_capacitance(found["mirror"], found["cascode"])
    gate_capacitance = line_capacitance(chain.gate_line, "gate_unit", units, farads, gates)
    cascode_capacitance = line_capacitance(chain.cascode_line, "cascode_unit", units, farads, gates)

    # Settle the core alone, then load its lines and take their noise
    circuit = CORE_CIRCUIT.format(preamble=preamble, root=ROOT, vdd=point.vdd)
    loads = CORE_LOADS.format(gate_conductance=1 / ohms["gate_filter"], gate_capacitance=gate_capacitance,
                              cascode_conductance=1 / ohms["cascode_filter"], cascode_capacitance=cascode_capacitance)
    run(CORE_SETTLE.format(circuit=circuit), folder, "core_settle")
    settle = read(folder, "core_settle.raw")
    run(CORE.format(circuit=circuit + loads, nodesets=nodesets(settle), **grid), folder, "core_noise")
    settled = read(folder, "core_op.raw")
    core_lines = {line: float(vector(settled, f"v({line})").real[0]) for line in ("vbp", "vcasp")}
    for line, handed in (("vbp", point.vbp), ("vcasp", point.vcasp)):
        if abs(core_lines[line] - float(vector(settle, f"v({line})").real[-1])) > SETTLED:
            raise BlockError(f"the servo core's operating point is not the settled one at {line}")
        if abs(core_lines[line] - handed) > AGREEMENT:
            raise BlockError(f"the servo core settles {line} at {core_lines[line]:.4f} V, "
                             f"the point hands in {handed:.4f} V")
    lines = {}
    for name in ("core", "cascode", "difference"):
        data = read(folder, f"{name}_noise.raw")
        if not same_grid(frequency_of(data), frequency):
            raise BlockError("the core's noise runs and the device runs have different frequency grids")
        lines[name] = vector(data, "onoise_spectrum").real
    cross = (lines["core"] ** 2 + lines["cascode"] ** 2 - lines["difference"] ** 2) / 2

    values = Values(kelvin=point.temp + ZERO_CELSIUS,
                    gate_resistance=ohms["gate_filter"], gate_capacitance=gate_capacitance,
                    cascode_resistance=ohms["cascode_filter"], cascode_capacitance=cascode_capacitance,
                    mirror=found["mirror"], cascode=found["cascode"], wire_resistance=ohms["wire"],
                    wire_capacitance=farads["wire_capacitor"], diode=found["diode"],
                    slice_resistance=ohms["gate_resistor"], coupling=farads["coupling"],
                    source_resistance=chain.source_resistance, slice=found["slice"])
    terms = slice_terms(frequency, values, lines["core"], lines["cascode"], cross)
    return spectrum(frequency, terms, summary(values, frequency, between, core_lines, lines, cross))


def summary(values: Values, frequency, between: float, core_lines: dict, lines: dict, cross) -> dict[str, float]:
    # Values that the equations used at the probe, for the bench and the datasheet
    probe = int(np.argmin(np.abs(np.log(frequency / PROBE_HZ))))
    record = {"r_f": values.gate_resistance, "c_f": values.gate_capacitance, "r_cf": values.cascode_resistance,
              "c_cf": values.cascode_capacitance, "r_w": values.wire_resistance, "c_w": values.wire_capacitance,
              "r_g": values.slice_resistance, "c_cc": values.coupling, "r_s": values.source_resistance,
              "v_x": between, "core_vbp": core_lines["vbp"], "core_vcasp": core_lines["vcasp"]}
    for name in ("mirror", "cascode", "diode", "slice"):
        device = getattr(values, name)
        record |= {f"{name}_current": device.current, f"{name}_gm": device.gm, f"{name}_gds": device.gds,
                   f"{name}_cgg": device.cgg, f"{name}_cgs": device.cgs,
                   f"{name}_gamma": float(device.gamma(values.kelvin)[probe])}
    record |= {"cascode_gs": values.cascode.gs, "diode_g": values.diode.diode_conductance,
               "diode_c": values.diode.diode_capacitance, "vbp_noise": lines["core"][probe],
               "vcasp_noise": lines["cascode"][probe],
               "coherence": cross[probe] / (lines["core"][probe] * lines["cascode"][probe])}
    return record
