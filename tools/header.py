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
    return to_point(text, TYPICAL_VDD, TYPICAL_TEMP, name=TYPICAL_NAME, typical=True)


def to_point(text: str, vdd: str, temp: str, *, name: str | None = None,
             typical: bool = False) -> str:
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
            output.append(f"* {name or match['name']} vdd={vdd} temp={temp}")
            continue

        # rewrite the cards
        fields = stripped.split()
        card = fields[0].lower()
        if card == ".lib":
            output.append(_corner_lib(fields, where, files_seen, typical))
        elif card in (".include", ".inc", ".option", ".options"):
            output.append(line)
        elif card == ".temp":
            if "temp" in found:
                raise HeaderError(f"{where}: a second .temp line")
            if len(fields) != 2 or not re.fullmatch(_NUMBER, fields[1]):
                raise HeaderError(f"{where}: .temp needs one number")
            found["temp"] = float(fields[1])
            output.append(f"{fields[0]} {temp}")
        elif card == ".param":
            new_line, old_vdd = _point_param(line, fields[0], where, vdd)
            if old_vdd is not None:
                if "vdd" in found:
                    raise HeaderError(f"{where}: vdd is set twice")
                found["vdd"] = old_vdd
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


def _corner_lib(fields: list[str], where: str, files_seen: set[str],
                typical: bool) -> str:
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
    if not typical:
        return f"{card} {path} {section}"
    return f"{card} {path} {family}_{FAMILY_TYPICAL[family]}"


def _point_param(line: str, card: str, where: str, new_vdd: str) -> tuple[str, float | None]:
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
            value = new_vdd
        parts.append(f"{name}={value}")

    # return a line without vdd unchanged
    if vdd is None:
        return line, None
    return f"{card} {' '.join(parts)}", vdd


def write_typical(source_path: str | os.PathLike,
                  target_path: str | os.PathLike) -> str:
    return write_point(source_path, target_path)


def write_point(source_path: str | os.PathLike, target_path: str | os.PathLike,
                vdd: float | None = None, temp: float | None = None) -> str:
    # Refuse to write over the source, because the corner header would
    # be lost.
    if os.path.exists(target_path) and os.path.samefile(source_path, target_path):
        raise ValueError(f"{target_path}: would overwrite the corner header it reads")

    # write the typical header
    with open(source_path, encoding="utf-8") as handle:
        text = handle.read()
    if vdd is None and temp is None:
        rewritten = to_typical(text)
    else:
        rewritten = to_point(text, f"{vdd:g}", f"{temp:g}")
    with open(target_path, "w", encoding="utf-8") as handle:
        handle.write(rewritten)
    return rewritten
