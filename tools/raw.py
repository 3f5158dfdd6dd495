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


def read(path) -> Plot:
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
        vectors = [np.array(plot.get_wave(name)) for name in originals]
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file: {error}") from error
    names = [name.lower() for name in originals]
    if flags not in (["real"], ["complex"]) or not len(names) == len(set(names)) == variables:
        raise RawError(f"{path}: garbled header, flags {flags}, {len(set(names))} of {variables} names")

    # collect the vectors
    result = Plot(zip(names, vectors))
    result.names, result.plotname = names, plot.get_plot_name()
    return result
