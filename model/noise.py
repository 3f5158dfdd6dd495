# Slice current noise from block runs

from __future__ import annotations

import dataclasses
import pathlib

import numpy as np

from model.blocks import DIODE, PREAMBLE, ROOT, SLICES, Blocks, BlockError, read, vector
from tools.spice import nodesets, run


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
# After a noise run the current plot is the integrated noise, so each deck
# steps back to the spectrum with setplot previous.
CORE = """\
* Servo core noise at vbp
{circuit}
{nodesets}
.control
set num_threads=1
op
write core_op.raw v(vbp)
noise v(vbp) vsupply dec {points} {start:g} {stop:g}
setplot previous
write core_noise.raw onoise_spectrum
noise v(vcasp) vsupply dec {points} {start:g} {stop:g}
setplot previous
write cascode_noise.raw onoise_spectrum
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
Vvcasp vcasp 0 dc {vcasp:.9g} ac 0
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
alter @vvbp[acmag] = 0
alter @vvcasp[acmag] = 1
ac dec {points} {start:g} {stop:g}
write cascode_ac.raw i(vdrain) v(vbias1)
noise v(sense) vvbp dec {points} {start:g} {stop:g}
setplot previous
write local_noise.raw onoise_spectrum
noise v(vbias1) vvbp dec {points} {start:g} {stop:g}
setplot previous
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


def slice_current_noise(transfers, core_noises, local_noise):
    # S_i = Σ |T_k|²·S_k over the core's lines vbp and vcasp, plus S_local, in A/√Hz
    power = local_noise ** 2
    for transfer, core in zip(transfers, core_noises):
        power = power + np.abs(transfer) ** 2 * core ** 2
    return np.sqrt(power)


def bias_share(transfer_vbias, transfers_to_vbias, core_noises, bias_noise):
    # noise at vbias1 referred into the slice current, |T_vbias|·√(Σ |H_k|²·S_k + S_vbias)
    return np.abs(transfer_vbias) * slice_current_noise(transfers_to_vbias, core_noises, bias_noise)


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
    cascode = read(folder, "cascode_noise.raw")
    small = read(folder, "local_ac.raw")
    small_cascode = read(folder, "cascode_ac.raw")
    local = read(folder, "local_noise.raw")
    bias = read(folder, "bias_noise.raw")
    frequency = frequency_of(core)
    for data in (cascode, small, small_cascode, local, bias):
        if not np.allclose(frequency_of(data), frequency):
            raise BlockError("noise and transfer runs have different frequency grids")

    # The drain source's current flows out of the drain, so negate it
    transfers = (-vector(small, "i(vdrain)"), -vector(small_cascode, "i(vdrain)"))
    to_vbias = (vector(small, "v(vbias1)"), vector(small_cascode, "v(vbias1)"))
    transfer_vbias = transfers[0] / to_vbias[0]
    core_noises = (vector(core, "onoise_spectrum").real, vector(cascode, "onoise_spectrum").real)
    local_noise = vector(local, "onoise_spectrum").real
    bias_noise = vector(bias, "onoise_spectrum").real
    return Spectrum(frequency=frequency,
                    total=slice_current_noise(transfers, core_noises, local_noise),
                    bias_share=bias_share(transfer_vbias, to_vbias, core_noises, bias_noise),
                    servo_share=slice_current_noise(transfers, core_noises, 0.0))
