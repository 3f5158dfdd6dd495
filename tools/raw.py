# ngspice raw files

import pathlib
import re

import numpy as np
from spicelib import RawRead


class RawError(ValueError):
    pass


class Plot(dict):
    names: list[str]
    plotname: str


def read(path, *, repeated: str = "error") -> Plot:
    # A noise run with a summary for each point writes some device
    # contributions under one name twice. repeated="drop" leaves those
    # names out, so that no ambiguous vector can be read.
    if repeated not in ("error", "drop"):
        raise ValueError(f"repeated={repeated!r} is not 'error' or 'drop'")

    # split header and data
    try:
        sections = re.split(rb"^(Binary|Values):\r?\n", pathlib.Path(path).read_bytes(), flags=re.MULTILINE)
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file: {error}") from error
    if len(sections) != 3:
        raise RawError(f"{path}: holds {len(sections) // 2} plots, expected exactly one")
    header, form, data = sections

    # Count the data against the header before spicelib sees it, because
    # spicelib 1.6 accepts a cut last value and hangs on text after ASCII data.
    counts = [re.search(rf"^No\. {key}: *(\d+) *\r?$".encode(), header, re.MULTILINE) for key in ("Variables", "Points")]
    variables, points = (int(found.group(1)) if found else 0 for found in counts)
    if form == b"Binary":
        complete = len(data) == points * variables * (16 if b"\nFlags: complex" in header else 8)
    else:
        complete = data.endswith(b"\n") and len(data.split()) == points * (variables + 1)
    if not complete:
        raise RawError(f"{path}: truncated or overlong, header promises {points} points of {variables} vectors")

    # parse with spicelib
    try:
        plot = RawRead(path, "*", dialect="ngspice", verbose=False).plots[0]
        originals, flags = plot.get_trace_names(), plot.get_raw_property("Flags").split()
        vectors = [np.array(plot.get_wave(index)) for index in range(len(originals))]
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file: {error}") from error
    names = [name.lower() for name in originals]
    if flags not in (["real"], ["complex"]) or len(names) != variables:
        raise RawError(f"{path}: garbled header, flags {flags}, {len(names)} of {variables} names")
    repeats = {name for name in names if names.count(name) > 1}
    if repeats and repeated == "error":
        raise RawError(f"{path}: {', '.join(sorted(repeats))} listed twice")

    # collect the vectors
    kept = [index for index, name in enumerate(names) if name not in repeats]
    names = [names[index] for index in kept]
    result = Plot((names[position], vectors[index]) for position, index in enumerate(kept))
    result.names, result.plotname = names, plot.get_plot_name()
    return result
