# Typical-point model header

from __future__ import annotations

import os
import re

TYPICAL_NAME = "tt"
TYPICAL_TEMP = "27"
TYPICAL_VDD = "1.2"

# Corner files and their model families
CORNER_FILES = {
    "cornerMOSlv.lib": "mos",
    "cornerMOShv.lib": "mos",
    "cornerRES.lib": "res",
    "cornerCAP.lib": "cap",
    "cornerHBT.lib": "hbt",
    "cornerDIO.lib": "dio",
}

# Corners of each family
FAMILY_CORNERS = {
    "mos": ("tt", "ss", "ff", "sf", "fs"),
    "res": ("typ", "bcs", "wcs"),
    "cap": ("typ", "bcs", "wcs"),
    "hbt": ("typ", "bcs", "wcs"),
    "dio": ("tt", "ss", "ff"),
}

# Typical corner of each family
FAMILY_TYPICAL = {
    "mos": "tt",
    "res": "typ",
    "cap": "typ",
    "hbt": "typ",
    "dio": "tt",
}

# Line patterns
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_TITLE = re.compile(r"\*\s*(?P<name>[\w.+-]+)(?P<changes>(?:\s+[A-Za-z_]\w*=\S+)*)\s*")
_ASSIGNMENT = re.compile(r"(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>[^\s=]+)")
_ASSIGNMENTS = re.compile(
    r"[A-Za-z_]\w*\s*=\s*[^\s=]+(?:\s+[A-Za-z_]\w*\s*=\s*[^\s=]+)*"
)


class HeaderError(ValueError):
    pass


def to_typical(text: str) -> str:
    output: list[str] = []
    title_values: dict[str, float] | None = None
    found: dict[str, float] = {}
    files_seen: set[str] = set()

    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        where = f"line {number}: {line!r}"

        # keep blank lines
        if not stripped:
            output.append("")
            continue

        # Accept one title line only, and keep its vdd and temp to compare
        # with the cards at the end.
        if stripped.startswith("*"):
            if title_values is not None:
                raise HeaderError(f"{where}: a second comment line is not expected")
            match = _TITLE.fullmatch(stripped)
            if not match:
                raise HeaderError(
                    f"{where}: comment line is not '* NAME [KEY=VALUE ...]'"
                )
            changes = dict(_ASSIGNMENT.findall(match["changes"]))
            try:
                title_values = {key: float(changes[key])
                                for key in ("vdd", "temp") if key in changes}
            except ValueError:
                raise HeaderError(f"{where}: vdd or temp is not a number") from None
            output.append(
                f"* {TYPICAL_NAME} vdd={TYPICAL_VDD} temp={TYPICAL_TEMP}"
            )
            continue

        # rewrite the cards
        fields = stripped.split()
        card = fields[0].lower()
        if card == ".lib":
            output.append(_typical_lib(fields, where, files_seen))
        elif card in (".include", ".inc", ".option", ".options"):
            output.append(line)
        elif card == ".temp":
            if "temp" in found:
                raise HeaderError(f"{where}: a second .temp line")
            if len(fields) != 2 or not re.fullmatch(_NUMBER, fields[1]):
                raise HeaderError(f"{where}: .temp needs one number")
            found["temp"] = float(fields[1])
            output.append(f"{fields[0]} {TYPICAL_TEMP}")
        elif card == ".param":
            new_line, vdd = _typical_param(line, fields[0], where)
            if vdd is not None:
                if "vdd" in found:
                    raise HeaderError(f"{where}: vdd is set twice")
                found["vdd"] = vdd
            output.append(new_line)
        else:
            raise HeaderError(f"{where}: unknown header line")

    # check the cards against the title
    if "temp" not in found:
        raise HeaderError("header has no .temp line")
    if "vdd" not in found:
        raise HeaderError("header has no .param vdd line")
    for key in ("vdd", "temp"):
        if title_values is not None and key in title_values and title_values[key] != found[key]:
            raise HeaderError(
                f"comment line says {key}={title_values[key]:g}, "
                f"the cards say {key}={found[key]:g}"
            )
    return "\n".join(output) + "\n"


def _typical_lib(fields: list[str], where: str, files_seen: set[str]) -> str:
    if len(fields) != 3:
        raise HeaderError(f"{where}: .lib needs a file and a section")
    card, path, section = fields

    # check the corner file
    file_name = os.path.basename(path.strip("\"'"))
    family = CORNER_FILES.get(file_name)
    if family is None:
        raise HeaderError(
            f"{where}: {file_name} is not a corner file "
            f"({', '.join(CORNER_FILES)})"
        )
    if file_name in files_seen:
        raise HeaderError(f"{where}: {file_name} is loaded twice")
    files_seen.add(file_name)

    # Reject a mismatch section, because a mismatch sample has no typical
    # point to rerun.
    section = section.lower()
    if section.endswith("_mismatch"):
        raise HeaderError(
            f"{where}: mismatch section {section}: a mismatch sample has no "
            f"typical rerun"
        )

    # check the section
    prefix, _, corner = section.partition("_")
    if prefix != family or corner not in FAMILY_CORNERS[family]:
        allowed = ", ".join(f"{family}_{name}" for name in FAMILY_CORNERS[family])
        raise HeaderError(
            f"{where}: section {section} is not a corner of {file_name} ({allowed})"
        )
    return f"{card} {path} {family}_{FAMILY_TYPICAL[family]}"


def _typical_param(line: str, card: str, where: str) -> tuple[str, float | None]:
    body = line.strip()[len(card):].strip()
    if not _ASSIGNMENTS.fullmatch(body):
        raise HeaderError(f"{where}: .param is not a list of NAME=VALUE")

    # replace vdd, keep the others
    vdd: float | None = None
    parts = []
    for match in _ASSIGNMENT.finditer(body):
        name, value = match["name"], match["value"]
        if name.lower() == "vdd":
            if vdd is not None:
                raise HeaderError(f"{where}: vdd is set twice")
            if not re.fullmatch(_NUMBER, value):
                raise HeaderError(f"{where}: vdd={value} is not a number")
            vdd = float(value)
            value = TYPICAL_VDD
        parts.append(f"{name}={value}")

    # return a line without vdd unchanged
    if vdd is None:
        return line, None
    return f"{card} {' '.join(parts)}", vdd


def write_typical(source_path: str | os.PathLike,
                  target_path: str | os.PathLike) -> str:
    # Refuse to write over the source, because the corner header would
    # be lost.
    if os.path.exists(target_path) and os.path.samefile(source_path, target_path):
        raise ValueError(f"{target_path}: would overwrite the corner header it reads")

    # write the typical header
    with open(source_path, encoding="utf-8") as handle:
        text = handle.read()
    typical = to_typical(text)
    with open(target_path, "w", encoding="utf-8") as handle:
        handle.write(typical)
    return typical
