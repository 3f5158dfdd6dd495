# Model block runs

from __future__ import annotations

import dataclasses
import pathlib
import re

import numpy as np

from tools import raw
from tools.spice import run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SLICES = 8
PROBE_HZ = 50e6
REFERENCE_CURRENT = 20e-6

# Gate and drain windows about the replica's own lock
GATE_HALF_SPAN = 0.04
GATE_STEP = 0.002
DRAIN_HALF_SPAN = 0.02
DRAIN_STEP = 0.005
AMPLIFIER_SWING = 0.01
DIODE_STEPS = (0.96, 0.98, 1.0, 1.02, 1.04)

PREAMBLE = """\
.include {header}
.include {netlist}
"""

# Sweep ga with the replica's own loads, to find where sa = sb
REPLICA_SWEEP = """\
* Replica open-loop sweep
{preamble}
Vdd vdd 0 dc {{vdd}}
Vga ga 0 dc 0
Xreplica vdd 0 ga gb vc da vbp vcasp db sa sb replica

* Start the sweep at 0.25 V. From ground, every device runs below 1 nA at
* ss, -40 C and the first points take a minute to converge.
.dc Vga 0.25 {{vdd}} 2m
.control
set num_threads=1
save v(ga) v(sa) v(sb) v(da) v(db) v(vbp) v(vcasp) v(vc) v(gb)
run
write sweep.raw v(ga) v(sa) v(sb) v(da) v(db) v(vbp) v(vcasp) v(vc) v(gb)
.endc
.end
"""

# Hold the trio drains at the lock and sweep each gate
# A drain source takes the load current less the trio device's current,
# so the device's own current is the source current with its gate at
# ground less the source current at the gate voltage.
REPLICA_CURVES = """\
* Replica trio curves at fixed drains
{preamble}
Vdd vdd 0 dc {{vdd}}
Vga ga 0 dc {ga:.9g}
Vvc vc 0 dc {vc:.9g}
Vgb gb 0 dc {gb:.9g}
Vda da 0 dc {da:.9g}
Vdb db 0 dc {db:.9g}
Vvbp vbp 0 dc {vbp:.9g}
Xreplica vdd 0 ga gb vc da vbp vcasp db sa sb replica
.options reltol=1e-7
.control
set num_threads=1
dc Vga {ga_low:.9g} {ga_high:.9g} {gate_step:g}
write curve_a.raw v(ga) i(vda)
dc Vvc {vc_low:.9g} {vc_high:.9g} {gate_step:g}
write curve_c.raw v(vc) i(vvbp)
dc Vgb {gb_low:.9g} {gb_high:.9g} {gate_step:g}
write curve_b.raw v(gb) i(vdb)
alter vga dc = 0
alter vvc dc = 0
alter vgb dc = 0
op
write loads.raw i(vda) i(vdb) i(vvbp) v(sa) v(sb) v(vcasp)
dc Vda {da_low:.9g} {da_high:.9g} {drain_step:g}
write load_a.raw v(da) i(vda)
dc Vdb {db_low:.9g} {db_high:.9g} {drain_step:g}
write load_b.raw v(db) i(vdb)
dc Vvbp {vbp_low:.9g} {vbp_high:.9g} {drain_step:g}
write load_c.raw v(vbp) i(vvbp)
.endc
.end
"""

# Hold the drains and ga, and let the string set vc and gb
REPLICA_STEP = """\
* Replica step at fixed drains
{preamble}
Vdd vdd 0 dc {{vdd}}
Vga ga 0 dc {ga:.9g}
Vda da 0 dc {da:.9g}
Vdb db 0 dc {db:.9g}
Vvbp vbp 0 dc {vbp:.9g}
Xreplica vdd 0 ga gb vc da vbp vcasp db sa sb replica
.options reltol=1e-7
.control
set num_threads=1
op
write step.raw v(vc) v(gb) i(vga)
.endc
.end
"""

# Hold the amplifier's output at two points about the lock by a shifted
# follower, and read the input difference that each needs
AMPLIFIER = """\
* Error amplifier static transfer
{preamble}
Vdd vdd 0 dc {{vdd}}
Vin inp 0 dc {sb:.9g}
Xamp vdd 0 inp inn out error_amp
Efollow follow 0 out 0 1
Vshift follow inn dc {shift_low:.9g}
Iload out 0 dc {step_current:.9g}
.options reltol=1e-7 vntol=1e-10
.control
set num_threads=1
op
write amp_low.raw v(out) v(inp) v(inn)
alter vshift dc = {shift_high:.9g}
op
write amp_high.raw v(out) v(inp) v(inn)
.endc
.end
"""

# Hold vbp and vcasp at the lock and feed the eight diodes over their wires
DISTRIBUTION = """\
* Distribution into the local diodes
{preamble}
Vdd vdd 0 dc {{vdd}}
Vvbp vbp 0 dc {vbp:.9g}
Vvcasp vcasp 0 dc {vcasp:.9g}
Xdist vdd 0 vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8 distribution
{diodes}
.options reltol=1e-7
.control
set num_threads=1
op
write dist.raw {currents} v(vbias1)
dc Vvbp {vbp_low:.9g} {vbp_high:.9g} {drain_step:g}
write dist_sweep.raw v(vbp) i(vmeter1)
.endc
.end
"""

DIODE = """\
XW{k} out{k} wire{k} Rparasitic r=100
Vmeter{k} wire{k} vbias{k} 0
XD{k} vbias{k} 0 local_diode
"""

# Feed one local diode from a current source and probe its slice
SLICE = """\
* Slice gm against diode current
{preamble}
.include {root}/benches/slice.sp
Id 0 bias dc {current:.9g}
XD bias 0 local_diode
Xslice bias rf drain 0 slice
Vdrain drain 0 0.6
Vrf source 0 dc 0 ac 1
Rrf source rf 50
Iref 0 ref {reference_current:g}
XRref ref 0 0 rsil w=1u l=376u
.options reltol=1e-7
.control
set num_threads=1
{steps}
.endc
.end
"""

SLICE_STEP = """\
alter id dc = {current:.9g}
op
let bias_voltage = v(bias)
write slice_op{index}.raw bias_voltage i(vdrain) v(ref)
ac lin 1 {probe:g} {probe:g}
write slice_ac{index}.raw i(vdrain) v(xslice.gate)
"""


# Feed the step mirror's diode alone at Is
STEP_MIRROR = """\
* Step mirror diode
{preamble}
Iin 0 ni dc {current:.9g}
{device}
.options reltol=1e-7
.control
set num_threads=1
dc Iin {low:.9g} {high:.9g} {step:.9g}
write step_mirror.raw v(ni)
.endc
.end
"""


class BlockError(RuntimeError):
    pass


@dataclasses.dataclass
class Curve:
    voltage: np.ndarray
    current: np.ndarray


@dataclasses.dataclass
class Blocks:
    vdd: float
    temp: float
    ga: float
    vc: float
    gb: float
    da: float
    db: float
    vbp: float
    vcasp: float
    sense_a: float
    sense_b: float
    trio_a: Curve
    trio_c: Curve
    trio_b: Curve
    load_a: float
    load_b: float
    load_c: float
    load_a_gm_ratio: float
    load_b_gm_ratio: float
    load_c_gm_ratio: float
    rho_a: float
    rho_b: float
    step_lambda: float
    step_kappa: float
    step_current: float
    amplifier_gain: float
    amplifier_offset: float
    diode_currents: np.ndarray
    output_gm_ratio: float
    step_mirror_gm_ratio: float
    mu: float
    slice_diode_current: np.ndarray
    slice_bias: np.ndarray
    slice_gm: np.ndarray
    slice_current: np.ndarray
    r_ref: float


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


def replica_lock(data) -> dict[str, float]:
    difference = (vector(data, "v(sa)") - vector(data, "v(sb)")).real

    # Skip differences under 1 mV. At low ga both strings carry almost no
    # current and sa - sb is solver residue that flips sign at random.
    usable = np.flatnonzero(np.abs(difference) > 1e-3)
    changes = [(usable[k], usable[k + 1]) for k in range(len(usable) - 1)
               if difference[usable[k]] * difference[usable[k + 1]] < 0]
    if len(changes) != 1:
        raise BlockError(f"replica sweep crosses sa = sb {len(changes)} times, expected once")
    low, high = changes[0]
    share = difference[low] / (difference[low] - difference[high])

    # interpolate every node at the crossing
    lock = {}
    for node in ("ga", "sa", "sb", "da", "db", "vbp", "vcasp", "vc", "gb"):
        values = vector(data, f"v({node})").real
        lock[node] = float(values[low] + share * (values[high] - values[low]))
    return lock


def slope_ratio(voltage: np.ndarray, current: np.ndarray) -> float:
    # gm/I of a load from its own current against its gate voltage
    fit = np.polyfit(voltage, np.log(np.abs(current)), 1)
    return float(abs(fit[0]))


def device_curve(data, gate: str, source: str, zero_current: float) -> Curve:
    voltage = vector(data, f"v({gate})").real
    current = zero_current - vector(data, f"i({source})").real
    if np.any(np.diff(current) <= 0):
        raise BlockError(f"trio current against {gate} is not rising")
    return Curve(voltage, current)


def simulate(header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path,
             vdd: float, temp: float) -> Blocks:
    folder.mkdir(parents=True, exist_ok=True)
    preamble = PREAMBLE.format(header=header, netlist=netlist)

    # Find the replica's own lock
    run(REPLICA_SWEEP.format(preamble=preamble), folder, "replica_sweep")
    lock = replica_lock(read(folder, "sweep.raw"))

    # Sweep each trio gate with the drains held
    windows = {}
    for node, span, step in (("ga", GATE_HALF_SPAN, GATE_STEP), ("vc", GATE_HALF_SPAN, GATE_STEP),
                             ("gb", GATE_HALF_SPAN, GATE_STEP), ("da", DRAIN_HALF_SPAN, DRAIN_STEP),
                             ("db", DRAIN_HALF_SPAN, DRAIN_STEP), ("vbp", DRAIN_HALF_SPAN, DRAIN_STEP)):
        windows[f"{node}_low"] = lock[node] - span
        windows[f"{node}_high"] = lock[node] + span + step / 2
    run(REPLICA_CURVES.format(preamble=preamble, gate_step=GATE_STEP, drain_step=DRAIN_STEP,
                              **lock, **windows), folder, "replica_curves")
    loads = read(folder, "loads.raw")
    load_a = float(vector(loads, "i(vda)").real[0])
    load_b = float(vector(loads, "i(vdb)").real[0])
    load_c = float(vector(loads, "i(vvbp)").real[0])
    trio_a = device_curve(read(folder, "curve_a.raw"), "ga", "vda", load_a)
    trio_c = device_curve(read(folder, "curve_c.raw"), "vc", "vvbp", load_c)
    trio_b = device_curve(read(folder, "curve_b.raw"), "gb", "vdb", load_b)
    gm_ratios = {}
    for name, node, source in (("a", "da", "vda"), ("b", "db", "vdb"), ("c", "vbp", "vvbp")):
        data = read(folder, f"load_{name}.raw")
        gm_ratios[name] = slope_ratio(vector(data, f"v({node})").real, vector(data, f"i({source})").real)

    # Measure the step at the lock
    run(REPLICA_STEP.format(preamble=preamble, **lock), folder, "replica_step")
    step = read(folder, "step.raw")
    step_current = float(-vector(step, "i(vga)").real[0])
    step_voltage = lock["ga"] - float(vector(step, "v(gb)").real[0])
    kappa = (lock["ga"] - float(vector(step, "v(vc)").real[0])) / step_voltage

    # Measure the amplifier's gain and offset at the lock
    run(AMPLIFIER.format(preamble=preamble, sb=lock["sb"], step_current=step_current,
                         shift_low=lock["ga"] - AMPLIFIER_SWING - lock["sb"],
                         shift_high=lock["ga"] + AMPLIFIER_SWING - lock["sb"]), folder, "amplifier")
    outputs, inputs = [], []
    for name in ("amp_low.raw", "amp_high.raw"):
        data = read(folder, name)
        outputs.append(float(vector(data, "v(out)").real[0]))
        inputs.append(float((vector(data, "v(inp)") - vector(data, "v(inn)")).real[0]))
    if outputs[1] <= outputs[0] or inputs[1] == inputs[0]:
        raise BlockError("amplifier output did not follow its shift")
    gain = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    offset = inputs[0] + (lock["ga"] - outputs[0]) / gain

    # Feed the step mirror's diode at Is
    device = re.search(r"^XND .*$", (ROOT / "circuits/replica.sp").read_text(), re.MULTILINE)
    if device is None:
        raise BlockError("circuits/replica.sp has no XND")
    run(STEP_MIRROR.format(preamble=preamble, current=step_current, device=device.group(0).replace(" vss", " 0"),
                           low=0.98 * step_current, high=1.0201 * step_current, step=0.01 * step_current),
        folder, "step_mirror")
    mirror = read(folder, "step_mirror.raw")
    gate = vector(mirror, "v(ni)").real
    if gate.size != 5:
        raise BlockError(f"step mirror sweep has {gate.size} points, expected 5")
    step_mirror_gm_ratio = slope_ratio(gate, np.linspace(0.98, 1.02, 5) * step_current)

    # Feed the diodes from the distribution at the lock
    diodes = "\n".join(DIODE.format(k=k) for k in range(1, SLICES + 1))
    currents = " ".join(f"i(vmeter{k})" for k in range(1, SLICES + 1))
    run(DISTRIBUTION.format(preamble=preamble, vbp=lock["vbp"], vcasp=lock["vcasp"], diodes=diodes,
                            currents=currents, vbp_low=windows["vbp_low"], vbp_high=windows["vbp_high"],
                            drain_step=DRAIN_STEP), folder, "distribution")
    dist = read(folder, "dist.raw")
    diode_currents = np.array([float(vector(dist, f"i(vmeter{k})").real[0]) for k in range(1, SLICES + 1)])
    sweep = read(folder, "dist_sweep.raw")
    output_gm_ratio = slope_ratio(vector(sweep, "v(vbp)").real, vector(sweep, "i(vmeter1)").real)

    # Probe the slice about the delivered current
    nominal = float(diode_currents.mean())
    steps = "\n".join(SLICE_STEP.format(current=nominal * share, index=index, probe=PROBE_HZ)
                      for index, share in enumerate(DIODE_STEPS))
    run(SLICE.format(preamble=preamble, root=ROOT, current=nominal, reference_current=REFERENCE_CURRENT,
                     steps=steps), folder, "slice")
    bias, drain, gm = [], [], []
    r_ref = None
    for index in range(len(DIODE_STEPS)):
        point = read(folder, f"slice_op{index}.raw")
        small = read(folder, f"slice_ac{index}.raw")
        bias.append(float(vector(point, "v(bias_voltage)").real[0]))
        drain.append(float(-vector(point, "i(vdrain)").real[0]))
        gm.append(float((-vector(small, "i(vdrain)") / vector(small, "v(xslice.gate)")).real[0]))
        r_ref = float(vector(point, "v(ref)").real[0]) / REFERENCE_CURRENT

    return Blocks(
        vdd=vdd, temp=temp,
        ga=lock["ga"], vc=lock["vc"], gb=lock["gb"], da=lock["da"], db=lock["db"],
        vbp=lock["vbp"], vcasp=lock["vcasp"], sense_a=lock["sa"], sense_b=lock["sb"],
        trio_a=trio_a, trio_c=trio_c, trio_b=trio_b,
        load_a=load_a, load_b=load_b, load_c=load_c,
        load_a_gm_ratio=gm_ratios["a"], load_b_gm_ratio=gm_ratios["b"], load_c_gm_ratio=gm_ratios["c"],
        rho_a=float(vector(loads, "v(sa)").real[0]) / load_a,
        rho_b=float(vector(loads, "v(sb)").real[0]) / load_b,
        step_lambda=step_voltage / load_b, step_kappa=kappa, step_current=step_current,
        amplifier_gain=gain, amplifier_offset=offset,
        diode_currents=diode_currents, output_gm_ratio=output_gm_ratio,
        step_mirror_gm_ratio=step_mirror_gm_ratio,
        mu=nominal / load_c,
        slice_diode_current=nominal * np.array(DIODE_STEPS), slice_bias=np.array(bias),
        slice_gm=np.array(gm), slice_current=np.array(drain), r_ref=r_ref,
    )
