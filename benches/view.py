#!/usr/bin/env python3
# Behavioural view against transistors

import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import gmr as whole  # noqa: E402
from tools import gmr, header, raw  # noqa: E402
from tools.spice import nodesets, run  # noqa: E402

SLICES = whole.SLICES
LIBRARY = ROOT / "va" / "cgm_bias.lib"
OSDI = ROOT / "build" / "va" / "cgm_bias.osdi"
WRAPPER = ROOT / "va" / "cgm_bias_view.sp"
TYPICAL_CORNER = "tt"

CIRCUIT = """\
.include {header}
.lib {library} {corner}
.include {root}/circuits/local_diode.sp
.include {wrapper}
.include {root}/benches/slice.sp

Vsupply supply 0 {supply}
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias_view
{slices}
Iref 0 ref 20u
XRref ref 0 0 rsil w=1u l=376u
"""

SETTLE = """\
* Behavioural view settling run
{circuit}
.control
pre_osdi {osdi}
set num_threads=1
tran 20n 10u 0 50n
write settle.raw
.endc
.end
"""

PROBE = """\
* Behavioural view probe run
{circuit}
{nodesets}
.control
pre_osdi {osdi}
set num_threads=1
op
{diodes}
write op.raw v(ref) {diode_vectors}
ac lin 1 {probe} {probe}
write ac.raw {ac_vectors}
.endc
.end
"""


class ViewError(RuntimeError):
    pass


def log(message):
    print(f"view: {message}", file=sys.stderr, flush=True)


def sections(library):
    return re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", library.read_text())


def check(corner, library=LIBRARY, osdi=OSDI):
    # Refuse to run without the view's own files
    if not library.is_file():
        raise ViewError(f"parameter file {library} is missing")
    if corner not in sections(library):
        raise ViewError(f"parameter file {library} has no section {corner}")
    if not osdi.is_file():
        raise ViewError(f"compiled view {osdi} is missing: run make view")


def measure(header_path, folder, corner, library=LIBRARY, osdi=OSDI):
    check(corner, library, osdi)
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    slices = "\n".join(whole.SLICE.format(k=k) for k in range(1, SLICES + 1))
    fields = dict(header=header_path, library=library, corner=corner, wrapper=WRAPPER, root=ROOT, slices=slices)

    # Settle from a supply ramp
    ramped = CIRCUIT.format(supply="pwl(0 0 2u {vdd})", **fields)
    run(SETTLE.format(circuit=ramped, osdi=osdi), folder, "settle")
    settled = raw.read(folder / "settle.raw")

    # Probe about the settled state
    steady = CIRCUIT.format(supply="dc {vdd}", **fields)
    diodes = "\n".join(f"let idiode{k} = @r.xdut.xw{k}.r1[i]" for k in range(1, SLICES + 1))
    ac_vectors = " ".join(f"i(vdrain{k}) v(xslice{k}.gate)" for k in range(1, SLICES + 1))
    deck = PROBE.format(circuit=steady, nodesets=nodesets(settled), osdi=osdi, probe=whole.PROBE_HZ,
                        diodes=diodes, diode_vectors=" ".join(f"idiode{k}" for k in range(1, SLICES + 1)),
                        ac_vectors=ac_vectors)
    run(deck, folder, "probe")
    point = raw.read(folder / "op.raw")
    small = raw.read(folder / "ac.raw")

    reference = gmr.resistance(point["v(ref)"][0].real, 20e-6)
    products = [gmr.transconductance(small[f"i(vdrain{k})"], small[f"v(xslice{k}.gate)"], into_drain=False) * reference
                for k in range(1, SLICES + 1)]
    return {
        "r_ref": reference,
        "gmr": products,
        "idiode": [point[f"idiode{k}"][0].real for k in range(1, SLICES + 1)],
        "seconds": time.monotonic() - started,
    }


def transistors(header_path, netlist_path, folder):
    started = time.monotonic()
    result = whole.measure(header_path, netlist_path, folder)
    result["seconds"] = time.monotonic() - started
    if not whole.locked(result):
        raise ViewError(f"the transistor circuit in {folder} is not locked")
    return result


def mean(values):
    return sum(values) / len(values)


def main(arguments):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]

    # Run both at the point
    log(f"transistors at {header_path.read_text().splitlines()[0].lstrip('* ')}")
    circuit = transistors(header_path, netlist_path, folder / "transistors")
    log(f"view at section {corner}")
    view = measure(header_path, folder / "view", corner)

    # Run both at tt, 27 C, 1.2 V
    typical_header = folder / "typical_header.spice"
    header.write_typical(header_path, typical_header)
    log("transistors at the typical point")
    circuit_typical = transistors(typical_header, netlist_path, folder / "transistors_typical")
    log("view at the typical point")
    view_typical = measure(typical_header, folder / "view_typical", TYPICAL_CORNER)

    # Compare the means of the eight slices
    view_gmr, transistor_gmr = mean(view["gmr"]), mean(circuit["gmr"])
    view_dev = float(gmr.deviation_pct(view_gmr, mean(view_typical["gmr"])))
    transistor_dev = float(gmr.deviation_pct(transistor_gmr, mean(circuit_typical["gmr"])))
    print(f"view_gmr = {view_gmr:.6g}")
    print(f"transistor_gmr = {transistor_gmr:.6g}")
    print(f"view_gmr_pct = {100 * (view_gmr / transistor_gmr - 1):.6g}")
    print(f"view_idiode_pct = {100 * (mean(view['idiode']) / mean(circuit['idiode']) - 1):.6g}")
    print(f"view_dev_pct = {view_dev:.6g}")
    print(f"transistor_dev_pct = {transistor_dev:.6g}")
    print(f"view_agree_pp = {abs(view_dev - transistor_dev):.6g}")
    print(f"view_s = {view['seconds']:.6g}")
    print(f"transistor_s = {circuit['seconds']:.6g}")
    print(f"speedup = {circuit['seconds'] / view['seconds']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
