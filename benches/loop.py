#!/usr/bin/env python3
# Servo loop gains

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import lock, loopgain, raw  # noqa: E402
from tools.spice import nodesets, run, settle  # noqa: E402

POINTS_PER_DECADE = 200
WINDOW = lock.read(ROOT / "benches/lock_window.sp")

# The step-current loop runs inside the drawn replica, so the bench opens
# it in its own copy of the netlist, between XNS's drain and gb.
STEP_BREAK = """\
Vstep gb nsd dc 0 ac 0
Istep vss gb dc 0 ac 0
"""

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/circuits/cgm_bias.sp
.include {root}/benches/load.sp
.include {root}/benches/sense_copy.sp

* servo core opened at ga
.subckt servo_core vdd vss vbp vcasp
Xreplica vdd vss ga gb vc da vbp vcasp db sa sb replica
Xamp vdd vss sb sa drive error_amp
Xstart vdd vss db sb startup
Vinject ga drive dc 0 ac 0
Iinject vss ga dc 0 ac 0
.ends servo_core

Vsupply supply 0 {supply}
Rsupply supply vdd 0.5
Xdut vdd 0 vbias1 vbias2 vbias3 vbias4 vbias5 vbias6 vbias7 vbias8 cgm_bias
"""

PROBE = """\
* Servo loop gains
{circuit}
{nodesets}
.control
* operating point about the settled state
op
let lock_v = v(xdut.xcore.sa) - v(xdut.xcore.sb)
let ib = 2e-5*v(xdut.xcore.sb)/v(copy)
let ga_shift = v(xdut.xcore.ga) - {ga_settled:.9g}
write op.raw ga_shift lock_v ib

* amplifier loop, voltage then current injection at ga
alter @v.xdut.xcore.vinject[acmag] = 1
ac dec {points} 1k 1g
let tv = -v(xdut.xcore.drive)/v(xdut.xcore.ga)
alter @v.xdut.xcore.vinject[acmag] = 0
alter @i.xdut.xcore.iinject[acmag] = 1
ac dec {points} 1k 1g
let ti = i(v.xdut.xcore.vinject)/(1 - i(v.xdut.xcore.vinject))
alter @i.xdut.xcore.iinject[acmag] = 0

* step-current loop, voltage then current injection at gb
alter @v.xdut.xcore.xreplica.vstep[acmag] = 1
ac dec {points} 1k 1g
let tv = -v(xdut.xcore.xreplica.nsd)/v(xdut.xcore.gb)
alter @v.xdut.xcore.xreplica.vstep[acmag] = 0
alter @i.xdut.xcore.xreplica.istep[acmag] = 1
ac dec {points} 1k 1g
let ti = i(v.xdut.xcore.xreplica.vstep)/(1 - i(v.xdut.xcore.xreplica.vstep))

* keep the four injection ratios in one file
let ga_tv = ac1.tv
let ga_ti = ac2.ti
let step_tv = ac3.tv
let step_ti = ti
write loop_gain.raw ga_tv ga_ti step_tv step_ti
.endc
.end
"""


class BreakError(RuntimeError):
    pass


def open_step_loop(netlist):
    # Move every XNS finger's drain from gb to nsd inside the replica
    lines = netlist.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+replica\s", line))
        end = next(index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index]))
    except StopIteration:
        raise BreakError("the netlist holds no replica subcircuit") from None
    moved = 0
    for index in range(start + 1, end):
        fields = lines[index].split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() != "sg13_lv_nmos":
            continue
        drain, gate, source = (name.lower() for name in fields[1:4])
        if gate != "ni" or "gb" not in (drain, source):
            continue
        terminal = 1 if drain == "gb" else 3
        fields[terminal] = "nsd"
        lines[index] = " ".join(fields)
        moved += 1
    if not moved:
        raise BreakError("no nMOS in the replica has gate ni and a terminal on gb, so XNS was not found")
    lines[end:end] = STEP_BREAK.splitlines()
    return "\n".join(lines) + "\n", moved


def report(name, frequency, gain):
    # Print the least margin over every unity-gain crossing of one loop
    crossings = loopgain.unity_crossings(frequency, gain)
    least = min(crossings, key=lambda crossing: crossing.margin_deg)
    print(f"pm_deg = {least.margin_deg:.4g}")
    print(f"{name}_pm_deg = {least.margin_deg:.4g}")
    print(f"{name}_pm_mhz = {least.frequency / 1e6:.4g}")
    print(f"{name}_ugf_mhz = {crossings[0].frequency / 1e6:.4g}")
    print(f"{name}_crossings = {len(crossings)}")
    margin = loopgain.gain_margin_db(frequency, gain)
    if margin is not None:
        print(f"{name}_gm_db = {margin:.4g}")
    print(f"{name}_dc_gain_db = {loopgain.decibels(gain[0]):.4g}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    folder.mkdir(parents=True, exist_ok=True)

    # Open the step-current loop in a copy of the netlist
    netlist, moved = open_step_loop(netlist_path.read_text())
    opened = folder / "loop_cells.spice"
    opened.write_text(netlist)
    print(f"loop: opened the step-current loop at the drains of {moved} XNS devices", file=sys.stderr)

    # Settle from a supply ramp
    print(f"loop: simulating {header_path.read_text().splitlines()[0].lstrip('* ')}", file=sys.stderr)
    fields = dict(header=header_path, netlist=opened, root=ROOT)
    settled = settle(CIRCUIT.format(supply="pwl(0 0 2u {vdd})", **fields), folder, "Servo loop")

    # Break each loop in turn about the settled state
    steady = CIRCUIT.format(supply="dc {vdd}", **fields)
    probe = PROBE.format(circuit=steady, nodesets=nodesets(settled), points=POINTS_PER_DECADE,
                         ga_settled=settled["v(xdut.xcore.ga)"][-1].real)
    run(probe, folder, "loop")
    point = raw.read(folder / "op.raw")
    ga_shift, lock_v, ib = (point[name][0].real for name in ("ga_shift", "lock_v", "ib"))
    print(f"lock_mv = {1e3 * lock_v:.6g}")
    print(f"ib_ua = {1e6 * ib:.6g}")
    if not WINDOW.holds(lock_v, ib, ga_shift):
        print("loop: the operating point is not the locked, settled one, so no margin is reported", file=sys.stderr)
        return 0

    gains = raw.read(folder / "loop_gain.raw")
    frequency = gains["frequency"].real
    report("ga", frequency, loopgain.from_injections(gains, "ga"))
    report("step", frequency, loopgain.from_injections(gains, "step"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
