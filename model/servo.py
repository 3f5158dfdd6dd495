# gm*R prediction from block runs

from __future__ import annotations

import dataclasses
import re

from model import equations as eq
from model import blocks as block_runs
from model.blocks import ROOT, Amplifier, Blocks, geometry
from model.devices import CurveError, Device

# Drain of the bench slice, V
SLICE_DRAIN = 0.6
WIRE = re.compile(r"^XW1\s+\S+\s+\S+\s+Rparasitic\s+r=([\d.]+)\s*$", re.MULTILINE | re.IGNORECASE)

# Devices of the solved circuit, each a list of instances that share a bias
GROUPS = {
    "ma": [f"xma{k}" for k in range(1, 7)],
    "mc": [f"xmc{k}" for k in range(1, 7)],
    "mb": [f"xmb{k}" for k in range(1, 5)],
    "pa": ["xpa"], "pac": ["xpac"], "pb": ["xpb"], "pbc": ["xpbc"], "pc": ["xpc"], "pcc": ["xpcc"],
    "pi": ["xpi"], "pic": ["xpic"], "nd": ["xnd"], "ns": ["xns"],
    "pj": ["xpj"], "pjc": ["xpjc"], "nj": ["xnj"],
    "pk1": ["xpk1"], "nk1": ["xnk1"], "nk01": ["xnk01"],
    "pk2": ["xpk2"], "nk2": ["xnk2"], "nk02": ["xnk02"],
    "sa": ["xsa"], "sac": ["xsac"], "sb": ["xsb"], "sbc": ["xsbc"],
    "out": ["xp1"], "out_cascode": ["xc1"],
    "diode": ["xmd"], "slice": ["slice_xm"],
}

# Resistor strings, walked from their first node to their last
STRINGS = {"step": ("xrs", "ga", "gb"), "centre": ("xrs", "ga", "vc"),
           "sense_a": ("xra", "sa", "vss"), "sense_b": ("xrb", "sb", "vss")}

ITERATIONS = 60
CONVERGED = 1e-10


class ServoError(eq.ModelError):
    pass


@dataclasses.dataclass(frozen=True)
class Circuit:
    vdd: float
    devices: dict[str, Device]
    units: dict[str, int]
    step_resistance: float
    centre_resistance: float
    sense_a: float
    sense_b: float
    cascode_resistance: float
    wire_resistance: float
    r_ref: float
    amplifier: Amplifier
    offset: float = 0.0

    def drawn(self, name: str, shift: float = 0.0, factor: float = 0.0, offset: float = 0.0) -> Circuit:
        # The circuit with one device shifted, or the amplifier's offset moved
        devices = dict(self.devices)
        if name != "amplifier":
            devices[name] = devices[name].drawn(shift, factor)
        return dataclasses.replace(self, devices=devices, offset=self.offset + offset)


@dataclasses.dataclass(frozen=True)
class State:
    ga: float
    vc: float
    gb: float
    step: float
    ia: float
    ic: float
    ib: float
    step_current: float
    da: float
    db: float
    vbp: float
    vcasa: float
    vcasp: float
    sense_a: float
    sense_b: float


@dataclasses.dataclass(frozen=True)
class Prediction:
    lock: State
    gm_secant: float
    gm_tangent: float
    diode_current: float
    diode_voltage: float
    gm_slice: float
    gmr: float


def simulate(header, netlist, folder, vdd: float, temp: float) -> Blocks:
    # Measure the curves of every device the model solves
    names = [name for group in GROUPS.values() for name in group]
    return block_runs.simulate(header, netlist, folder, vdd, temp, names)


def amplifier_terms(c: Circuit, state: State) -> tuple[float, float]:
    # The amplifier's input difference at the lock and its gain there
    load = state.step_current
    difference = c.amplifier.input_difference(state.sense_b, state.ga, load, strict=True)
    lower = c.amplifier.input_difference(state.sense_b, state.ga - 0.01, load, strict=True)
    upper = c.amplifier.input_difference(state.sense_b, state.ga + 0.01, load, strict=True)
    return difference, 0.02 / (upper - lower)


def string_units(blocks: Blocks, prefix: str, start: str, end: str) -> int:
    # Count the resistor units between two nodes of a string
    links = {}
    for name, device in blocks.instances.items():
        if name.startswith(prefix) and device.model in ("rsil", "rppd"):
            links[device.nodes[0]] = device.nodes[1]
    node, count = start, 0
    while node != end:
        if node not in links or count > len(links):
            raise ServoError(f"string {prefix} does not run from {start} to {end}")
        node, count = links[node], count + 1
    return count


def circuit(blocks: Blocks) -> Circuit:
    # Build each device from its geometry's curves and finger count
    devices, units = {}, {}
    for group, names in GROUPS.items():
        shapes = {geometry(blocks.instances[name]) for name in names}
        if len(shapes) != 1:
            raise ServoError(f"the instances of {group} differ in geometry")
        shape = shapes.pop()
        if shape.name not in blocks.tables:
            raise ServoError(f"no block curves for {shape.name}")
        fingers = sum(blocks.instances[name].fingers for name in names)
        devices[group] = Device(blocks.tables[shape.name], fingers)
        units[group] = fingers

    unit = blocks.resistance
    counts = {name: string_units(blocks, *string) for name, string in STRINGS.items()}
    wire = WIRE.search((ROOT / "circuits/cgm_bias.sp").read_text())
    if wire is None:
        raise ServoError("circuits/cgm_bias.sp has no wire XW1 with r=")
    return Circuit(vdd=blocks.vdd, devices=devices, units=units,
                   step_resistance=counts["step"] * unit["step"], centre_resistance=counts["centre"] * unit["step"],
                   sense_a=counts["sense_a"] * unit["sense"], sense_b=counts["sense_b"] * unit["sense"],
                   cascode_resistance=unit["cascode_bias"], wire_resistance=float(wire.group(1)),
                   r_ref=unit["reference"], amplifier=blocks.amplifier)


def lock(c: Circuit, da: float, db: float, ratio_a: float, ratio_b: float, share: float):
    # Solve sb - sa = the amplifier's input at ga for ga
    d = c.devices

    def point(ga):
        ib = eq.current_b(d["mb"], ga, db, share, c.step_resistance)
        ia = d["ma"].current(ga, da)
        sense_a = eq.sense_voltage(ia, ratio_a, c.sense_a)
        sense_b = eq.sense_voltage(ib, ratio_b, c.sense_b)
        return ia, ib, sense_a, sense_b

    def residual(ga):
        ia, ib, sense_a, sense_b = point(ga)
        needed = c.amplifier.input_difference(sense_b, ga, share * ib) + c.offset
        return (sense_b - sense_a) - needed

    ga = eq.root(residual, 0.3, min(c.vdd, 1.0), "servo lock")
    return (ga, *point(ga))


def solve(c: Circuit) -> State:
    # Iterate the lock against the loads and bias lines until both hold
    d, vdd = c.devices, c.vdd
    da = db = vbp = vdd - 0.55
    vcasa = vcasp = vdd - 0.8
    ga = gb = 0.6
    last = None
    for _ in range(ITERATIONS):
        # copy ratios against the loads at the present gates
        load_a = eq.copy_current(da, d["pa"], d["pac"], vcasa, vdd, lambda i: da)
        load_b = eq.copy_current(db, d["pb"], d["pbc"], vcasa, vdd, lambda i: db)
        copy_a = eq.copy_current(da, d["sa"], d["sac"], vcasa, vdd, lambda i: i * c.sense_a)
        copy_b = eq.copy_current(db, d["sb"], d["sbc"], vcasa, vdd, lambda i: i * c.sense_b)
        source = eq.copy_current(db, d["pi"], d["pic"], vcasa, vdd, lambda i: eq.diode_voltage(d["nd"], i))
        step_current = d["ns"].current(eq.diode_voltage(d["nd"], source), gb)
        ratio_a, ratio_b, share = copy_a / load_a, copy_b / load_b, step_current / load_b

        # lock, then the centre device
        ga, ia, ib, sense_a, sense_b = lock(c, da, db, ratio_a, ratio_b, share)
        step = eq.step_voltage(share * ib, c.step_resistance)
        gb = ga - step
        vc = ga - eq.step_voltage(share * ib, c.centre_resistance)
        ic = d["mc"].current(vc, vbp)

        # trio drains from the loads
        da, _ = eq.diode_stack(ia, d["pa"], d["pac"], vcasa, vdd)
        db, _ = eq.diode_stack(ib, d["pb"], d["pbc"], vcasa, vdd)
        vbp, _ = eq.diode_stack(ic, d["pc"], d["pcc"], vcasp, vdd)

        # cascode bias lines from the sink mirror
        sink = eq.copy_current(db, d["pj"], d["pjc"], vcasa, vdd, lambda i: eq.diode_voltage(d["nj"], i))
        nj = eq.diode_voltage(d["nj"], sink)
        vcasa = eq.bias_line(vdd, d["pk1"], [(d["nk1"], nj), (d["nk01"], vdd)])
        vcasp = eq.bias_line(vdd, d["pk2"], [(d["nk2"], nj)], c.cascode_resistance, [(d["nk02"], vdd)])

        now = (ga, da, db, vbp, vcasa, vcasp, gb)
        if last is not None and max(abs(x - y) for x, y in zip(now, last)) < CONVERGED:
            break
        last = now
    else:
        raise ServoError(f"the servo did not settle in {ITERATIONS} iterations")

    # Check the amplifier's bias inside its measured grid
    c.amplifier.input_difference(sense_b, ga, share * ib, strict=True)
    return State(ga=ga, vc=vc, gb=gb, step=step, ia=ia, ic=ic, ib=ib, step_current=share * ib, da=da, db=db,
                 vbp=vbp, vcasa=vcasa, vcasp=vcasp, sense_a=sense_a, sense_b=sense_b)


def deliver(c: Circuit, state: State):
    # Carry Ic through the output mirror to the local diode
    d = c.devices
    current = eq.copy_current(state.vbp, d["out"], d["out_cascode"], state.vcasp, c.vdd,
                              lambda i: eq.diode_voltage(d["diode"], i) + i * c.wire_resistance)
    return current, eq.diode_voltage(d["diode"], current)


def predict(blocks: Blocks | None = None, c: Circuit | None = None) -> Prediction:
    c = c or circuit(blocks)
    try:
        state = solve(c)
        diode_current, diode_voltage = deliver(c, state)
        gm = eq.slice_gm(c.devices["slice"], diode_voltage, SLICE_DRAIN)
        tangent = c.devices["mc"].gm(state.vc, state.vbp) / c.units["mc"]
    except CurveError as error:
        raise ServoError(str(error)) from None
    secant = eq.secant_gm(state.ia, state.ib, c.units["ma"], c.units["mb"], state.step)
    return Prediction(lock=state, gm_secant=secant, gm_tangent=tangent, diode_current=diode_current,
                      diode_voltage=diode_voltage, gm_slice=gm, gmr=eq.gm_r(gm, c.r_ref))


def error_terms(c: Circuit, prediction: Prediction) -> dict[str, float]:
    # Factor gm*R as (r - 1)/(N_B·γ) · R_ref/R_step · s · f_slice
    state = prediction.lock
    ratio = eq.density_ratio(state.ia, state.ib, c.units["ma"], c.units["mb"])
    share = state.step_current / state.ib
    return {
        "density_ratio": ratio,
        "step_ratio": share,
        "resistor_ratio": c.r_ref / c.step_resistance,
        "secant_ratio": prediction.gm_secant / prediction.gm_tangent,
        "slice_ratio": prediction.gm_slice / (c.units["slice"] * prediction.gm_tangent),
    }
