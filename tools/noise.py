# Noise breakdown by device group

from __future__ import annotations

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass

from tools import raw

TOTAL = "onoise_spectrum"
PREFIX = "onoise_"

# Relative agreement between the sum of the devices and the total
CLOSURE = 1e-6


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    label: str
    pattern: str
    bias: bool

    def holds(self, instance: str) -> bool:
        return re.fullmatch(self.pattern, instance, re.I) is not None


# Groups by instance path in the testbench. The bias flag marks the groups
# that make up the bias generator's share, everything up to vbias1.
REPLICA = r"xdut\.xcore\.xreplica\."
GROUPS = (
    Group("step_mirror", "Step-current mirror and its compensation (PI, PIC, ND, NS, CD, RZ)", REPLICA + r"x(pi|pic|nd|ns|cd|rz)", True),
    Group("sense_copies", "Sense copies and their cascodes (SA, SB)", REPLICA + r"x(sa|sac|sb|sbc)", True),
    Group("sense_strings", "Sense strings (RA, RB)", REPLICA + r"x(ra|rb)\d+", True),
    Group("step_string", "Step string (RS)", REPLICA + r"xrs\d+", True),
    Group("amp_pair", "Amplifier input pair", r"xdut\.xcore\.xamp\.xin_(pos|neg)\d+", True),
    Group("amp_rest", "Amplifier bias core, load and output stage", r"xdut\.xcore\.xamp\.(?!xin_).+", True),
    Group("trio", "Replica trio (MA, MC, MB)", REPLICA + r"x(ma|mc|mb)\d+", True),
    Group("loads", "Loads and cascode bias (PA, PB, PC, PJ, NJ, PK, RK, NK)",
          REPLICA + r"x(pa|pac|pb|pbc|pc|pcc|pj|pjc|nj|pk\d|rk\d|nk\d+)", True),
    Group("startup", "Start-up", r"xdut\.xcore\.xstart\..+", True),
    Group("distribution", "Output mirrors and wires", r"xdut\.(xdist\.x[pc]\d+|xw\d+|xwc\d+)", True),
    Group("filters", "Gate filters, bypass and timer", r"xdut\.xdist\.(?!x[pc]\d+$).+", True),
    Group("diode", "Local diodes", r"xdut\.xd\d+\..+", True),
    Group("gate_resistor", "Slice gate resistor", r"xslice1\.xrg", False),
    Group("slice", "Slice device, coupling capacitor and RF source", r"xslice1\.(xm|xcc)|rrf1", False),
    Group("bench", "Other slices, supply and sense-copy resistors", r"xslice[2-8]\..+|rrf[2-8]|rsupply|xrc\d+", False),
)


def instance(name: str) -> str:
    # Drop the device letter and the kit's own device inside its
    # subcircuit, so onoise_n.xdut.xd1.xmd.nsg13_lv_nmos gives xdut.xd1.xmd.
    if not name.startswith(PREFIX):
        raise NoiseError(f"{name!r} is not a noise contribution")
    parts = name[len(PREFIX):].split(".")
    if len(parts) == 1:
        return parts[0]
    if len(parts) < 3:
        raise NoiseError(f"{name!r} has no instance path")
    return ".".join(parts[1:-1])


def device_totals(plot: raw.Plot) -> dict[str, float]:
    if TOTAL not in plot:
        raise NoiseError(f"plot {plot.plotname!r} has no {TOTAL}")
    if len(plot[TOTAL]) != 1:
        raise NoiseError(f"plot {plot.plotname!r} holds {len(plot[TOTAL])} frequencies, not one")

    # A device's total is a name that no other name extends. The sources
    # inside a device carry the total's name and a suffix.
    names = [name for name in plot.names if name.startswith(PREFIX) and name != TOTAL]
    if not names:
        raise NoiseError(f"plot {plot.plotname!r} holds no device contributions (one summary a point is needed)")
    stems = set(names)
    totals = [name for name in names
              if not any(name[:cut] in stems for cut in range(len(name)) if name[cut] == "_")]

    # sum by instance
    devices: dict[str, float] = {}
    for name in totals:
        value = _density(plot[name], name)
        path = instance(name)
        devices[path] = math.sqrt(devices.get(path, 0.0) ** 2 + value ** 2)

    # The devices must add up to the total, or a contribution was missed.
    total = _density(plot[TOTAL], TOTAL)
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(summed, total, rel_tol=CLOSURE):
        raise NoiseError(f"the devices add up to {summed:.6g}, the total is {total:.6g}")
    return devices


def _density(vector, name: str) -> float:
    value = complex(vector[0])
    if value.imag != 0 or not math.isfinite(value.real) or value.real < 0:
        raise NoiseError(f"{name} = {value} is not a noise density")
    return value.real


def assign(devices: Mapping[str, float]) -> dict[str, list[str]]:
    members: dict[str, list[str]] = {group.name: [] for group in GROUPS}
    for path in devices:
        owners = [group.name for group in GROUPS if group.holds(path)]
        if len(owners) != 1:
            where = ", ".join(owners) if owners else "no group"
            raise NoiseError(f"device {path} falls in {where}")
        members[owners[0]].append(path)
    return members


def breakdown(devices: Mapping[str, float]) -> dict[str, float]:
    # root sum of squares within each group, uncorrelated sources
    members = assign(devices)
    return {name: math.sqrt(sum(devices[path] ** 2 for path in paths)) for name, paths in members.items()}


def bias_share(groups: Mapping[str, float]) -> float:
    missing = [group.name for group in GROUPS if group.name not in groups]
    if missing:
        raise NoiseError(f"no figure for {', '.join(missing)}")
    return math.sqrt(sum(groups[group.name] ** 2 for group in GROUPS if group.bias))
