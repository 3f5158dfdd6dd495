#!/usr/bin/env python3
# Beta-multiplier peer testbench

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tools import gmr, header, raw  # noqa: E402
from tools.spice import nodesets, run  # noqa: E402

PROBE_HZ = 50e6

# Started window, half to twice the nominal diode current (81 uA at tt, 27 C, 1.2 V)
IDIODE_NOMINAL = 81e-6
SETTLED_MAX_V = 1e-3

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/benches/peer/beta_multiplier.sp
.include {root}/benches/slice.sp

Vsupply supply 0 {supply}
Rsupply supply vdd 0.5
Xpeer vdd 0 out beta_multiplier
Vdiode out bias 0
Xdiode bias 0 local_diode
Xslice bias rf drain 0 slice
Vdrain drain 0 0.6
Vrf source 0 dc 0 ac 1
Rrf source rf 50
Iref 0 ref 20u
XRref ref 0 0 rsil w=1u l=376u
"""

SETTLE = """\
* Peer settling run
{circuit}
.control
set num_threads=1
tran 20n 10u 0 50n
write settle.raw
.endc
.end
"""

PROBE = """\
* Peer probe run
{circuit}
{nodesets}
.control
set num_threads=1
op
write op.raw v(xpeer.vbn) v(ref) i(vdiode)
ac lin 1 {probe} {probe}
write ac.raw i(vdrain) v(xslice.gate)
.endc
.end
"""


def measure(header_path, netlist_path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    fields = dict(header=header_path, netlist=netlist_path, root=ROOT)

    # Settle from a supply ramp
    ramped = CIRCUIT.format(supply="pwl(0 0 2u {vdd})", **fields)
    run(SETTLE.format(circuit=ramped), folder, "settle")
    settled = raw.read(folder / "settle.raw")

    # Probe about the settled state
    steady = CIRCUIT.format(supply="dc {vdd}", **fields)
    run(PROBE.format(circuit=steady, nodesets=nodesets(settled), probe=PROBE_HZ), folder, "probe")
    point = raw.read(folder / "op.raw")
    small = raw.read(folder / "ac.raw")

    reference = gmr.resistance(point["v(ref)"][0].real, 20e-6)
    return {
        "vbn_shift": point["v(xpeer.vbn)"][0].real - settled["v(xpeer.vbn)"][-1].real,
        "idiode": point["i(vdiode)"][0].real,
        "r_ref": reference,
        "gmr": gmr.transconductance(small["i(vdrain)"], small["v(xslice.gate)"], into_drain=False) * reference,
    }


def started(result):
    settled = abs(result["vbn_shift"]) <= SETTLED_MAX_V
    return settled and 0.5 * IDIODE_NOMINAL <= result["idiode"] <= 2 * IDIODE_NOMINAL


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    sample = os.environ.get("SIGNOFF_SEED", "")

    print(f"peer: simulating {header_path.read_text().splitlines()[0].lstrip('* ')}", file=sys.stderr)
    result = measure(header_path, netlist_path, folder / "point")
    print(f"idiode_ua = {1e6 * result['idiode']:.6g}")
    print(f"vbn_shift_mv = {1e3 * result['vbn_shift']:.6g}")
    print(f"r_ref = {result['r_ref']:.6g}")
    if not started(result):
        print("peer: the beta multiplier is not in its started, settled state, so no gm*R is reported", file=sys.stderr)
        return 0
    print(f"peer_gmr = {result['gmr']:.6g}")

    # Rerun at tt, 27 C, 1.2 V for the deviation
    if sample:
        return 0
    typical_header = folder / "typical_header.spice"
    header.write_typical(header_path, typical_header)
    print("peer: simulating the typical point", file=sys.stderr)
    typical = measure(typical_header, netlist_path, folder / "typical")
    if not started(typical):
        print("peer: the beta multiplier is not started at the typical point, so no deviation is reported", file=sys.stderr)
        return 0
    print(f"peer_dev_pct = {gmr.deviation_pct(result['gmr'], typical['gmr']):.6g}")
    print(f"idiode_dev_pct = {gmr.deviation_pct(result['idiode'], typical['idiode']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
