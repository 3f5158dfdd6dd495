# Slice current noise from block runs

from __future__ import annotations

import dataclasses
import pathlib

import numpy as np

from model.blocks import DIODE, PREAMBLE, ROOT, SLICES, Blocks, BlockError, read, run, vector


START_HZ = 1e3
STOP_HZ = 100e6
POINTS_PER_DECADE = 10
PROBE_HZ = 1e6

# Servo core loaded by the distribution, settled from a supply ramp
CORE_CIRCUIT = """\
{preamble}
.include {root}/circuits/servo_core.sp
Vsupply vdd 0 dc {{vdd}} pwl(0 0 2u {{vdd}}) ac 1
Xcore vdd 0 vbp vcasp servo_core
Xdist vdd 0 vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8 distribution
{diodes}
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

# Take the noise at vbp with the loop closed, about the settled state
CORE = """\
* Servo core noise at vbp
{circuit}
{nodesets}
.control
set num_threads=1
op
write core_op.raw v(vbp)
noise v(vbp) vsupply dec {points} {start:g} {stop:g}
setplot noise1
write core_noise.raw onoise_spectrum
.endc
.end
"""

# Distribution, diodes and one slice with vbp driven, for the transfer
# from vbp and vbias1 to the slice current and for their own noise
LOCAL = """\
* Distribution, diode and slice noise
{preamble}
.include {root}/benches/slice.sp
Vdd vdd 0 dc {{vdd}}
Vvbp vbp 0 dc {vbp:.9g} ac 1
Vvcasp vcasp 0 dc {vcasp:.9g}
Xdist vdd 0 vbp vcasp out1 out2 out3 out4 out5 out6 out7 out8 distribution
{diodes}
Xslice vbias1 rf drain 0 slice
Vdrain drain 0 0.6
Rrf rf 0 50
Hsense sense 0 vdrain 1
.control
set num_threads=1
op
ac dec {points} {start:g} {stop:g}
write local_ac.raw i(vdrain) v(vbias1)
noise v(sense) vvbp dec {points} {start:g} {stop:g}
setplot noise1
write local_noise.raw onoise_spectrum
noise v(vbias1) vvbp dec {points} {start:g} {stop:g}
setplot noise3
write bias_noise.raw onoise_spectrum
.endc
.end
"""


@dataclasses.dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray
    total: np.ndarray
    bias_share: np.ndarray
    servo_share: np.ndarray

    def at(self, hertz: float, which: str = "total") -> float:
        values = getattr(self, which)
        return float(np.exp(np.interp(np.log(hertz), np.log(self.frequency), np.log(values))))


def nodesets(plot) -> str:
    # hold every node near its settled value for the operating point
    return "\n".join(f".nodeset {name}={plot[name][-1].real:.9g}" for name in plot.names
                     if name.startswith("v(") and "#" not in name)


def slice_current_noise(transfer_vbp, core_noise, local_noise):
    # S_i = |T_vbp|²·S_vbp + S_local, in A/√Hz
    return np.sqrt(np.abs(transfer_vbp) ** 2 * core_noise ** 2 + local_noise ** 2)


def bias_share(transfer_vbias, transfer_vbp_to_vbias, core_noise, bias_noise):
    # noise at vbias1 referred into the slice current, |T_vbias|·√(|H|²·S_vbp + S_vbias)
    return np.abs(transfer_vbias) * np.sqrt(np.abs(transfer_vbp_to_vbias) ** 2 * core_noise ** 2 + bias_noise ** 2)


def frequency_of(data) -> np.ndarray:
    return vector(data, "frequency").real


def simulate(header: pathlib.Path, netlist: pathlib.Path, folder: pathlib.Path, blocks: Blocks) -> Spectrum:
    folder.mkdir(parents=True, exist_ok=True)
    preamble = PREAMBLE.format(header=header, netlist=netlist)
    diodes = "\n".join(DIODE.format(k=k) for k in range(1, SLICES + 1))
    common = dict(preamble=preamble, diodes=diodes, points=POINTS_PER_DECADE, start=START_HZ, stop=STOP_HZ)

    circuit = CORE_CIRCUIT.format(root=ROOT, **common)
    run(CORE_SETTLE.format(circuit=circuit), folder, "core_settle")
    settle = read(folder, "core_settle.raw")
    run(CORE.format(circuit=circuit, nodesets=nodesets(settle), **common), folder, "core_noise")
    run(LOCAL.format(root=ROOT, vbp=blocks.vbp, vcasp=blocks.vcasp, **common), folder, "local_noise")
    # Check that the operating point is the state the ramp settled in
    settled = read(folder, "core_op.raw")
    if abs(float(vector(settled, "v(vbp)").real[0]) - float(vector(settle, "v(vbp)").real[-1])) > 1e-3:
        raise BlockError("the servo core's operating point is not the settled one")
    core = read(folder, "core_noise.raw")
    small = read(folder, "local_ac.raw")
    local = read(folder, "local_noise.raw")
    bias = read(folder, "bias_noise.raw")
    frequency = frequency_of(core)
    for data in (small, local, bias):
        if not np.allclose(frequency_of(data), frequency):
            raise BlockError("noise and transfer runs have different frequency grids")

    # The drain source's current flows out of the drain, so negate it
    transfer_vbp = -vector(small, "i(vdrain)")
    transfer_vbias = transfer_vbp / vector(small, "v(vbias1)")
    core_noise = vector(core, "onoise_spectrum").real
    local_noise = vector(local, "onoise_spectrum").real
    bias_noise = vector(bias, "onoise_spectrum").real
    return Spectrum(frequency=frequency,
                    total=slice_current_noise(transfer_vbp, core_noise, local_noise),
                    bias_share=bias_share(transfer_vbias, vector(small, "v(vbias1)"), core_noise, bias_noise),
                    servo_share=np.abs(transfer_vbp) * core_noise)
