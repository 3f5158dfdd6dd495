# ngspice raw-file reader

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list[str]
    types: dict[str, str]
    data: dict[str, np.ndarray] = field(repr=False)
    points: int

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise KeyError(
                f"plot {self.name!r} has no vector {name!r}; "
                f"it has {', '.join(self.variables)}"
            )
        return self.data[key]

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and name.lower() in self.data


# Header fields
_SINGLE_KEYS = {
    "title": "Title:",
    "date": "Date:",
    "plotname": "Plotname:",
    "flags": "Flags:",
    "no. variables": "No. Variables:",
    "no. points": "No. Points:",
    "dimensions": "Dimensions:",
}
_REPEATED_KEYS = {"command", "option"}
_REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")
_VARIABLE_PARAMETERS = ("min", "max", "color", "scale", "grid", "plot", "dims")

# Numbers as printf writes them
_NUMBER = re.compile(
    r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf(?:inity)?)",
    re.IGNORECASE,
)


def read(path: str | os.PathLike) -> list[Plot]:
    # load the whole file
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file: {error}") from error
    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    # read plots until the end
    plots: list[Plot] = []
    position = 0
    while True:
        position = _skip_blank_lines(content, position)
        if position >= len(content):
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def _skip_blank_lines(content: bytes, position: int) -> int:
    while position < len(content):
        end = content.find(b"\n", position)
        line_end = len(content) if end < 0 else end
        if content[position:line_end].strip():
            return position
        position = line_end + 1
    return len(content)


def _next_line(content: bytes, position: int, path) -> tuple[str, int]:
    # A header line without its newline counts as truncated.
    if position >= len(content):
        raise RawFileError(f"{path}: file ends inside a plot header (truncated)")
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: file ends inside a plot header (truncated)")

    # decode the line
    raw_line = content[position:end]
    try:
        line = raw_line.decode("utf-8")
    except UnicodeDecodeError as error:
        raise RawFileError(
            f"{path}: byte {position}: header line is not text: {raw_line[:40]!r}"
        ) from error
    return line.rstrip("\r"), end + 1


def _read_plot(content: bytes, position: int, path) -> tuple[Plot, int]:
    # read header fields up to Variables:
    header: dict[str, str] = {}
    while True:
        line_start = position
        line, position = _next_line(content, position, path)
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()

        if not separator:
            hint = ""
            if line.split() and line.split()[0].isdigit():
                hint = " (a variable line, but no Variables: line before it)"
            raise RawFileError(
                f"{path}: byte {line_start}: unparsed header line {line!r}{hint}"
            )
        if key == "variables":
            count, points = _check_header(header, path)
            variables, types, position = _read_variables(
                content, position, value, count, path
            )
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{path}: data section before Variables: in plot header")
        if key in _REPEATED_KEYS:
            continue
        if key not in _SINGLE_KEYS:
            raise RawFileError(
                f"{path}: byte {line_start}: unparsed header line {line!r}"
            )
        if key in header:
            raise RawFileError(
                f"{path}: {_SINGLE_KEYS[key]} given twice in one plot header"
            )
        header[key] = value

    # find the data marker
    line, position = _next_line(content, position, path)
    marker = line.strip().lower()
    if marker not in ("binary:", "values:"):
        raise RawFileError(
            f"{path}: expected Binary: or Values: after the variable list, "
            f"found {line!r}"
        )

    # read the data
    flags = header["flags"]
    is_complex = flags == "complex"
    if marker == "binary:":
        columns, position = _read_binary(content, position, points, len(variables),
                                         is_complex, path)
    else:
        columns, position = _read_ascii(content, position, points, len(variables),
                                        is_complex, path)

    # split into vectors
    data = {name: columns[:, index].copy() for index, name in enumerate(variables)}
    plot = Plot(
        title=header["title"],
        name=header["plotname"],
        flags=flags,
        variables=variables,
        types=types,
        data=data,
        points=points,
    )
    return plot, position


def _check_header(header: dict[str, str], path) -> tuple[int, int]:
    # check required fields
    for key in _REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{path}: plot header has no {_SINGLE_KEYS[key]} line")

    # check flags
    flags = header["flags"].lower().split()
    if flags not in (["real"], ["complex"]):
        raise RawFileError(
            f"{path}: Flags: {header['flags']!r} is not 'real' or 'complex'"
        )
    header["flags"] = flags[0]

    # check counts
    count = _parse_count(header["no. variables"], "No. Variables:", path)
    points = _parse_count(header["no. points"], "No. Points:", path)
    if "dimensions" in header:
        sizes = [_parse_count(text, "Dimensions:", path)
                 for text in header["dimensions"].split(",")]
        if math.prod(sizes) != points:
            raise RawFileError(
                f"{path}: Dimensions: {header['dimensions']} disagree with "
                f"No. Points: {points}"
            )
    return count, points


def _parse_count(text: str, label: str, path) -> int:
    try:
        number = int(text)
    except ValueError:
        raise RawFileError(f"{path}: {label} {text!r} is not an integer") from None
    if number <= 0:
        raise RawFileError(f"{path}: {label} {number} holds no data")
    return number


def _read_variables(content: bytes, position: int, rest: str, count: int, path):
    # collect the variable lines
    lines = []
    if rest:
        lines.append(rest)
    while len(lines) < count:
        line, position = _next_line(content, position, path)
        lines.append(line)

    # parse index, name and type
    names: list[str] = []
    types: dict[str, str] = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise RawFileError(
                f"{path}: variable line {index} {line!r} is not "
                f"'index name type' (variable count {count} disagrees with the list?)"
            )
        if int(fields[0]) != index:
            raise RawFileError(
                f"{path}: variable line {line!r} has index {fields[0]}, expected {index}"
            )
        for parameter in fields[3:]:
            key, separator, _ = parameter.partition("=")
            if not separator or key.lower() not in _VARIABLE_PARAMETERS:
                raise RawFileError(f"{path}: unparsed variable parameter {parameter!r}")
        name = fields[1].lower()
        if name in types:
            raise RawFileError(f"{path}: variable {name!r} listed twice")
        names.append(name)
        types[name] = fields[2]

    # Peek at the next line, because a count that is too small leaves
    # further variable lines where the data marker should be.
    peek, _ = _next_line(content, position, path)
    peek_fields = peek.split()
    if len(peek_fields) >= 3 and peek_fields[0].isdigit():
        raise RawFileError(
            f"{path}: No. Variables: {count} disagrees with a longer variable list"
        )
    return names, types, position


def _read_binary(content: bytes, position: int, points: int, count: int,
                 is_complex: bool, path) -> tuple[np.ndarray, int]:
    # check the length
    width = 2 if is_complex else 1
    needed = points * count * width * 8
    available = len(content) - position
    if available < needed:
        raise RawFileError(
            f"{path}: truncated binary data: header promises {needed} bytes "
            f"({points} points x {count} variables), file holds {available}"
        )

    # read little-endian doubles
    values = np.frombuffer(content, dtype="<f8", count=points * count * width,
                           offset=position).astype(np.float64)
    position += needed

    # Reject trailing bytes unless a new plot starts, because they mean
    # the header promises fewer points than were written.
    rest = content[position:]
    if rest and not rest.lstrip(b"\r\n").startswith(b"Title:"):
        raise RawFileError(
            f"{path}: {len(rest)} bytes after the binary data do not start a "
            f"new plot (more data than No. Points: promises?)"
        )

    # arrange points by variables
    if is_complex:
        pairs = values.reshape(points, count, 2)
        columns = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        columns = values.reshape(points, count)
    return columns, position


def _read_ascii(content: bytes, position: int, points: int, count: int,
                is_complex: bool, path) -> tuple[np.ndarray, int]:
    dtype = np.complex128 if is_complex else np.float64
    columns = np.empty((points, count), dtype=dtype)
    tokens_per_point = count + 1
    needed = points * tokens_per_point
    taken = 0

    while taken < needed:
        # Require the newline on the last data line, because a number cut
        # short still parses and only the missing newline shows the cut.
        position = _skip_blank_lines(content, position)
        if position >= len(content):
            raise RawFileError(
                f"{path}: truncated ascii data: header promises {points} points "
                f"x {count} variables, file ends after {taken} of {needed} fields"
            )
        if content.find(b"\n", position) < 0:
            raise RawFileError(
                f"{path}: truncated ascii data: the last data line has no newline"
            )

        # take the tokens of one line
        line, position = _next_line(content, position, path)
        tokens = line.split()
        if taken + len(tokens) > needed:
            raise RawFileError(
                f"{path}: ascii data line {line!r} holds more values than "
                f"the header promises"
            )

        # check point index, store values
        for token in tokens:
            point, slot = divmod(taken, tokens_per_point)
            if slot == 0:
                if token != str(point):
                    raise RawFileError(
                        f"{path}: ascii data: expected point index {point}, "
                        f"found {token!r} (truncated or garbled data)"
                    )
            else:
                columns[point, slot - 1] = _parse_value(token, is_complex, path)
            taken += 1
    return columns, position


def _parse_value(token: str, is_complex: bool, path) -> float | complex:
    # split real and imaginary parts
    parts = token.split(",")
    if len(parts) != (2 if is_complex else 1):
        kind = "re,im" if is_complex else "a single number"
        raise RawFileError(f"{path}: ascii value {token!r} is not {kind}")
    if not all(_NUMBER.fullmatch(part) for part in parts):
        raise RawFileError(f"{path}: ascii value {token!r} is not a number")

    # convert the parts
    numbers = [float(part) for part in parts]
    if is_complex:
        return complex(numbers[0], numbers[1])
    return numbers[0]
