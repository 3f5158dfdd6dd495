# Lock window

from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path

NAMES = ("lock_offset", "lock_half_width", "lock_ib_min", "lock_ib_max", "lock_ga_shift")

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_PARAMETER = re.compile(rf"\.csparam\s+(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>{_NUMBER})", re.I)


class LockWindowError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Window:
    offset_v: float
    half_width_v: float
    ib_min_a: float
    ib_max_a: float
    ga_shift_v: float

    def holds(self, offset_v: float, ib_a: float, ga_shift_v: float) -> bool:
        return (abs(ga_shift_v) <= self.ga_shift_v
                and abs(offset_v - self.offset_v) <= self.half_width_v
                and self.ib_min_a <= ib_a <= self.ib_max_a)


def read(path: str | Path) -> Window:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LockWindowError(f"{path}: cannot be read ({error})") from None
    return parse(text, str(path))


def parse(text: str, source: str = "lock window") -> Window:
    lines = text.splitlines()

    # Take the first line as the deck's title, as ngspice does
    if not lines or not lines[0].startswith("*") or not lines[0].strip("* \t"):
        raise LockWindowError(f"{source}: the first line is not a title such as '* Lock window'")

    # read the parameters
    values: dict[str, float] = {}
    for number, line in enumerate(lines[1:], start=2):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        where = f"{source}, line {number}: {line!r}"
        match = _PARAMETER.fullmatch(stripped)
        if not match:
            raise LockWindowError(f"{where} is not '.csparam NAME = NUMBER'")
        name = match["name"].lower()
        if name not in NAMES:
            raise LockWindowError(f"{where} sets {name}, which is not one of {', '.join(NAMES)}")
        if name in values:
            raise LockWindowError(f"{where} sets {name} a second time")
        value = float(match["value"])
        if not math.isfinite(value):
            raise LockWindowError(f"{where} is not a finite number")
        values[name] = value
    if missing := [name for name in NAMES if name not in values]:
        raise LockWindowError(f"{source}: no value for {', '.join(missing)}")

    # check that the window can hold a point
    window = Window(*(values[name] for name in NAMES))
    if window.half_width_v <= 0 or window.ga_shift_v <= 0:
        raise LockWindowError(f"{source}: lock_half_width and lock_ga_shift must be above zero")
    if not 0 < window.ib_min_a < window.ib_max_a:
        raise LockWindowError(f"{source}: lock_ib_min must be above zero and below lock_ib_max")
    return window
