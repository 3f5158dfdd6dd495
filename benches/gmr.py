#!/usr/bin/env python3
# gm*R testbench

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import gmr, header, lock, raw  # noqa: E402
from tools.spice import nodesets, run, settle  # noqa: E402

SLICES = 8
PROBE_HZ = 50e6

# Devices that must stay in saturation
SATURATED = [
    *(f"xdut.xcore.xreplica.{name}.nsg13_lv_nmos" for name in ("xma1", "xmc1", "xmb1", "xns", "xnk1", "xnk2")),
    *(f"xdut.xcore.xreplica.{name}.nsg13_lv_pmos" for name in ("xpa", "xpac", "xpb", "xpbc", "xpc", "xpcc", "xpi", "xpic", "xsa", "xsb", "xsac", "xsbc", "xpj", "xpjc")),
    *(f"xdut.xdist.{name}{k}.nsg13_lv_pmos" for name in ("xp", "xc") for k in range(1, SLICES + 1)),
    *(f"xdut.xcore.xamp.{name}.nsg13_lv_pmos" for name in ("xtail", "xsource")),
    *(f"xdut.xcore.xamp.{name}{k}.nsg13_lv_pmos" for name in ("xin_pos", "xin_neg") for k in range(1, 5)),
    *(f"xdut.xcore.xamp.xload_out{k}.nsg13_lv_nmos" for k in range(1, 3)),
    "xdut.xcore.xamp.xdrive.nsg13_lv_nmos",
]

# Lock window, shared with the decks
# The path is written with {root} so that benches/mismatch.py finds the file
# and copies it with this script.
LOCK_WINDOW = "{root}/benches/lock_window.sp"
WINDOW = lock.read(LOCK_WINDOW.format(root=ROOT))

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/circuits/servo_core.sp
.include {root}/circuits/cgm_bias.sp
.include {root}/benches/slice.sp
.include {root}/benches/sense_copy.sp

Vsupply supply 0 {supply}
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias
{slices}
Iref 0 ref 20u
XRref ref 0 0 rsil w=1u l=376u
"""

SLICE = """\
Xslice{k} vbias{k} rf{k} drain{k} 0 slice
Vdrain{k} drain{k} 0 0.6
Vrf{k} source{k} 0 dc 0 ac 1
Rrf{k} source{k} rf{k} 50
"""

PROBE = """\
* gm*R probe run
{circuit}
{nodesets}
.control
op
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
{diodes}
{margins}
write op.raw v(xdut.xcore.ga) v(xdut.xcore.sa) v(xdut.xcore.sb) v(ref) ib {diode_vectors} {margin_vectors}
ac lin 1 {probe} {probe}
write ac.raw {ac_vectors}
.endc
.end
"""


def measure(header_path, netlist_path, folder, headroom=False):
    folder.mkdir(parents=True, exist_ok=True)
    slices = "\n".join(SLICE.format(k=k) for k in range(1, SLICES + 1))
    fields = dict(header=header_path, netlist=netlist_path, root=ROOT, slices=slices)

    # Settle from a supply ramp
    ramped = CIRCUIT.format(supply="pwl(0 0 2u {vdd})", **fields)
    settled = settle(ramped, folder, "gm*R")

    # Probe about the settled state
    steady = CIRCUIT.format(supply="dc {vdd}", **fields)
    diodes = "\n".join(f"let idiode{k} = @r.xdut.xw{k}.r1[i]" for k in range(1, SLICES + 1))
    ac_vectors = " ".join(f"i(vdrain{k}) v(xslice{k}.gate)" for k in range(1, SLICES + 1))
    # Probe device margins on the schematic only, because extraction renames devices
    saturated = SATURATED if headroom else []
    margins = "\n".join(f"let margin{index} = abs(@n.{device}[vds]) - abs(@n.{device}[vdss])"
                        for index, device in enumerate(saturated))
    deck = PROBE.format(circuit=steady, nodesets=nodesets(settled), probe=PROBE_HZ, diodes=diodes,
                        diode_vectors=" ".join(f"idiode{k}" for k in range(1, SLICES + 1)),
                        margins=margins, margin_vectors=" ".join(f"margin{index}" for index in range(len(saturated))),
                        ac_vectors=ac_vectors)
    run(deck, folder, "probe")
    point = raw.read(folder / "op.raw")
    small = raw.read(folder / "ac.raw")

    sense_a = point["v(xdut.xcore.sa)"][0].real
    sense_b = point["v(xdut.xcore.sb)"][0].real
    reference = gmr.resistance(point["v(ref)"][0].real, 20e-6)
    products = [gmr.transconductance(small[f"i(vdrain{k})"], small[f"v(xslice{k}.gate)"], into_drain=False) * reference
                for k in range(1, SLICES + 1)]
    margins = [(point[f"margin{index}"][0].real, device) for index, device in enumerate(saturated)]
    return {
        "ga_shift": point["v(xdut.xcore.ga)"][0].real - settled["v(xdut.xcore.ga)"][-1].real,
        "headroom": min(margins) if margins else None,
        "sense_a": sense_a,
        "sense_b": sense_b,
        "ib": point["ib"][0].real,
        "r_ref": reference,
        "gmr": products,
        "idiode": [point[f"idiode{k}"][0].real for k in range(1, SLICES + 1)],
    }


def locked(result):
    return WINDOW.holds(result["sense_a"] - result["sense_b"], result["ib"], result["ga_shift"])


def main(arguments):
    headroom = "--headroom" in arguments
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    sample = os.environ.get("SIGNOFF_SEED", "")

    print(f"gmr: simulating {header_path.read_text().splitlines()[0].lstrip('* ')}", file=sys.stderr)
    result = measure(header_path, netlist_path, folder / "point", headroom)
    print(f"sa_v = {result['sense_a']:.6g}")
    print(f"sb_v = {result['sense_b']:.6g}")
    print(f"sense_v = {max(result['sense_a'], result['sense_b']):.6g}")
    print(f"lock_mv = {1e3 * (result['sense_a'] - result['sense_b']):.6g}")
    print(f"ib_ua = {1e6 * result['ib']:.6g}")
    print(f"ga_shift_mv = {1e3 * result['ga_shift']:.6g}")
    print(f"r_ref = {result['r_ref']:.6g}")
    if headroom:
        margin, device = result["headroom"]
        print(f"headroom_mv = {1e3 * margin:.6g}")
        print(f"gmr: least saturation margin in {device.rsplit('.', 1)[0]}", file=sys.stderr)
        return 0
    if not locked(result):
        print("gmr: the operating point is not the locked, settled one, so no gm*R is reported", file=sys.stderr)
        return 0

    for value in result["gmr"]:
        print(f"gmr = {value:.6g}")
    print(f"gmr_mean = {sum(result['gmr']) / SLICES:.6g}")
    print(f"idiode_var_pct2 = {gmr.variance_pct2(result['idiode']):.6g}")
    for value in result["idiode"]:
        print(f"idiode_ua = {1e6 * value:.6g}")

    # Rerun at tt, 27 C, 1.2 V for the deviation
    if sample:
        return 0
    typical_header = folder / "typical_header.spice"
    header.write_typical(header_path, typical_header)
    print("gmr: simulating the typical point", file=sys.stderr)
    typical = measure(typical_header, netlist_path, folder / "typical")
    if not locked(typical):
        print("gmr: the servo is not locked at the typical point, so no deviation is reported", file=sys.stderr)
        return 0
    for value, reference in zip(result["gmr"], typical["gmr"]):
        print(f"dev_pct = {gmr.deviation_pct(value, reference):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
