# Kit mismatch constants and device geometry

from __future__ import annotations

import dataclasses
import math
import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
SI_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
PARAMETER = re.compile(r"^\.param\s+(sg13g2_lv_[np]mos_\w+_mm)\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
SIZE = re.compile(r"\b(w|l)=([\d.]+)([munp]?)", re.IGNORECASE)
INSTANCE = re.compile(r"^(X\w+)[ \t]+([^$\n]*?)[ \t]+(sg13_[lh]v_[np]mos|rsil|rppd)[ \t]+([^$\n]*)", re.MULTILINE | re.IGNORECASE)
FINGERS = re.compile(r"\bng=(\d+)", re.IGNORECASE)


class KitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Pelgrom:
    # threshold in V·m, mobility in relative·m, width and length draws in m
    threshold: float
    mobility: float
    width: float
    length: float


@dataclasses.dataclass(frozen=True)
class Instance:
    # one MOS or resistor line of a circuit file, sizes in m
    name: str
    nodes: tuple[str, ...]
    model: str
    width: float
    length: float
    fingers: int

    @property
    def kind(self) -> str:
        return self.model.rsplit("_", 1)[1]

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


def instances(path: str | os.PathLike) -> dict[str, Instance]:
    # Read every MOS and resistor line of one circuit file
    text = pathlib.Path(path).read_text()
    found = {}
    for name, nodes, model, rest in INSTANCE.findall(text):
        sizes = {key.lower(): float(number) * SI_SCALE[scale.lower()] for key, number, scale in SIZE.findall(rest)}
        if set(sizes) != {"w", "l"}:
            raise KitError(f"{path}: {name} has no w and l")
        fingers = FINGERS.search(rest)
        found[name.lower()] = Instance(name.lower(), tuple(nodes.split()), model.lower(), sizes["w"], sizes["l"],
                                       int(fingers.group(1)) if fingers else 1)
    if not found:
        raise KitError(f"{path}: no devices")
    return found


def pelgrom_constants(pdk_root: str | None = None) -> dict[str, Pelgrom]:
    # Read the lv MOS mismatch parameters from the kit's own library
    path = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT", "")) / MISMATCH_LIBRARY
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's mismatch library: {error}") from None
    values = {name.lower(): float(value) for name, value in PARAMETER.findall(text)}
    constants = {}
    for kind in ("nmos", "pmos"):
        try:
            # delvto and factuo are given per square root of area in um^2
            constants[kind] = Pelgrom(threshold=values[f"sg13g2_lv_{kind}_delvto_mm"] * 1e-6,
                                      mobility=values[f"sg13g2_lv_{kind}_factuo_mm"] * 1e-6,
                                      width=values[f"sg13g2_lv_{kind}_dw_mm"],
                                      length=values[f"sg13g2_lv_{kind}_dl_mm"])
        except KeyError as missing:
            raise KitError(f"{path}: no {missing} parameter") from None
    return constants


def threshold_sigma(device: Instance, constants: dict[str, Pelgrom]) -> float:
    # σ(ΔVT) of one instance
    return constants[device.kind].threshold / math.sqrt(device.width * device.length)


def beta_sigma(device: Instance, constants: dict[str, Pelgrom]) -> float:
    # σ(Δβ/β) of one instance, from mobility, width and length draws
    kit = constants[device.kind]
    return math.sqrt((kit.mobility / math.sqrt(device.width * device.length)) ** 2
                     + (kit.width / device.width) ** 2 + (kit.length / device.length) ** 2)
