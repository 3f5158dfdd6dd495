# Raw-file reader tests

from __future__ import annotations

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from tools import rawfile
from tools.rawfile import RawFileError

SWEEP = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
GATE = 0.5 * np.exp(1j * np.radians(30.0))


def header_end(content: bytes, marker: bytes) -> int:
    # find the first data byte after the marker line
    index = content.index(marker + b"\n")
    return index + len(marker) + 1


@pytest.fixture(scope="module")
def batch_raw(tmp_path_factory):
    # run the sweep deck once in each format
    workdir = tmp_path_factory.mktemp("batch")
    files = {}
    for form in ("binary", "ascii"):
        path = workdir / f"sweep_{form}.raw"
        run_ngspice(CASES / "sweep_batch.sp", workdir, rawfile=path,
                    ascii_raw=form == "ascii")
        files[form] = path
    return files


# Real ngspice output

def test_write_command_plots(replica_raw):
    for form, path in replica_raw.items():
        plots = rawfile.read(path)
        print(f"rawfile: {form} write output, "
              f"{[(plot.name, plot.flags, plot.points) for plot in plots]}")

        # check the plots
        assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
        op, ac = plots
        # Expect the title in lower case, as ngspice writes it.
        assert op.title == "* gm*r resistor replica"
        assert op.flags == "real" and ac.flags == "complex"
        assert op.points == 1 and ac.points == 1

        # check the vectors
        assert op["v(g)"].dtype == np.float64
        assert ac["v(g)"].dtype == np.complex128
        assert ac.variables[0] == "frequency"
        assert op["v(g)"][0] == pytest.approx(0.5, rel=1e-15)
        assert op["V(G)"][0] == op["v(g)"][0]
        assert op["v(da)"][0] == pytest.approx(0.6, rel=1e-12)
        assert ac["v(g)"][0] == pytest.approx(GATE, rel=1e-12)
        assert ac["frequency"][0].real == pytest.approx(1e3, rel=1e-15)

        # check the names
        assert all(name == name.lower() for name in op.variables)
        assert len(set(op.variables)) == len(op.variables)
        with pytest.raises(KeyError):
            op["v(nokit)"]


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_batch_plots_point_layout(batch_raw, form):
    plots = rawfile.read(batch_raw[form])
    print(f"rawfile: {form} batch output, {[(plot.name, plot.points) for plot in plots]}")
    by_name = {plot.name: plot for plot in plots}
    assert set(by_name) == {"DC transfer characteristic", "AC Analysis"}

    # Compare the drain current with its own gate voltage at every point,
    # because a reader that swaps points and variables fails only there.
    dc = by_name["DC transfer characteristic"]
    assert dc.flags == "real" and dc.points == 5
    np.testing.assert_allclose(dc["v(g)"], SWEEP, rtol=0, atol=1e-15)
    np.testing.assert_allclose(dc["i(vd)"], -2e-3 * SWEEP, rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(dc["v(d)"], 0.6, rtol=1e-12)

    # check the ac plot
    ac = by_name["AC Analysis"]
    assert ac.flags == "complex" and ac.points == 3
    np.testing.assert_allclose(ac["frequency"].real, [1e3, 2e3, 3e3], rtol=1e-12)
    np.testing.assert_allclose(ac["i(vd)"], -2e-3 * GATE, rtol=1e-12)


def test_batch_binary_and_ascii_agree(batch_raw):
    binary = {plot.name: plot for plot in rawfile.read(batch_raw["binary"])}
    ascii_plots = {plot.name: plot for plot in rawfile.read(batch_raw["ascii"])}
    assert binary.keys() == ascii_plots.keys()

    for name, plot in binary.items():
        print(f"rawfile: batch {name} same in binary and ascii")
        assert plot.variables == ascii_plots[name].variables
        for vector in plot.variables:
            # Compare only the real part of the frequency, because ngspice
            # leaves its imaginary part unset in batch output.
            if vector == "frequency":
                np.testing.assert_allclose(ascii_plots[name][vector].real,
                                           plot[vector].real, rtol=1e-14)
                continue
            np.testing.assert_allclose(ascii_plots[name][vector], plot[vector],
                                       rtol=1e-14, atol=1e-300)


# Truncated files

def test_truncated_binary_fails(replica_raw, tmp_path):
    content = replica_raw["binary"].read_bytes()
    first_data = header_end(content, b"Binary:")
    second_header = content.index(b"Title:", first_data)
    last_data = content.rindex(b"Binary:\n") + len(b"Binary:\n")
    cuts = {
        "inside the first plot's data": first_data + 20,
        "one byte short of the first plot": second_header - 1,
        "inside the last plot's data": last_data + 100,
        "one byte short of the end": len(content) - 1,
        "inside a header": second_header + 30,
        "right after Binary:": last_data,
    }

    for label, cut in cuts.items():
        path = tmp_path / "cut.raw"
        path.write_bytes(content[:cut])
        with pytest.raises(RawFileError, match="truncated"):
            rawfile.read(path)
        print(f"rawfile: binary cut {label} (byte {cut} of {len(content)}) rejected")


def test_truncated_ascii_fails(replica_raw, tmp_path):
    content = replica_raw["ascii"].read_bytes()
    last_data = content.rindex(b"Values:\n") + len(b"Values:\n")
    lines_end = content.rstrip().rindex(b"\n")

    # A cut inside the last number still leaves a valid number
    # (...e+00,0.00000000000000), and only the missing newline shows it.
    cuts = {
        "inside the first plot's data": header_end(content, b"Values:") + 30,
        "before the last value": lines_end,
        "inside the last plot's data": last_data + 60,
        "inside the last number": len(content.rstrip(b"\n")) - 4,
    }

    for label, cut in cuts.items():
        path = tmp_path / "cut.raw"
        path.write_bytes(content[:cut])
        with pytest.raises(RawFileError, match="truncated"):
            rawfile.read(path)
        print(f"rawfile: ascii cut {label} (byte {cut} of {len(content)}) rejected")


def test_extra_data_fails(replica_raw, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes(replica_raw["binary"].read_bytes() + b"\x00" * 8)
    with pytest.raises(RawFileError):
        rawfile.read(path)
    print("rawfile: 8 bytes past the promised data rejected")


# Garbled files

@pytest.mark.parametrize(
    "label, old, new",
    [
        ("no Variables: line", b"Variables:\n", b""),
        ("no No. Points: line", b"No. Points: 1\n", b""),
        ("no No. Variables: line", b"No. Variables: 16\n", b""),
        ("no Flags: line", b"Flags: real\n", b""),
        ("no Plotname: line", b"Plotname: Operating Point\n", b""),
        ("variable count too high", b"No. Variables: 16\n", b"No. Variables: 17\n"),
        ("variable count too low", b"No. Variables: 16\n", b"No. Variables: 15\n"),
        ("point count not a number", b"No. Points: 1\n", b"No. Points: one\n"),
        ("zero points", b"No. Points: 1\n", b"No. Points: 0\n"),
        ("unknown flag", b"Flags: real\n", b"Flags: nokit\n"),
        ("unpadded data", b"Flags: real\n", b"Flags: real unpadded\n"),
        ("unknown header line", b"Plotname:", b"Nokit: 1\nPlotname:"),
        ("garbled variable line", b"\t1\tv(da)\tvoltage\n", b"\tv(da)\n"),
        ("misnumbered variable", b"\t1\tv(da)\tvoltage\n", b"\t7\tv(da)\tvoltage\n"),
        ("duplicate variable", b"\t1\tv(da)\tvoltage\n", b"\t1\tv(g)\tvoltage\n"),
        ("no data marker", b"Binary:\n", b"Data:\n"),
    ],
)
def test_garbled_binary_header_fails(replica_raw, tmp_path, label, old, new):
    content = replica_raw["binary"].read_bytes()
    assert old in content, f"case {label!r} does not match the ngspice output"

    # garble the first plot only
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)
    print(f"rawfile: binary header with {label} rejected")


@pytest.mark.parametrize(
    "label, old, new",
    [
        ("non-numeric value", b"\t8.000000000000000e-01\n", b"\t6.0e-01x\n"),
        ("word for a value", b"\t8.000000000000000e-01\n", b"\tnokit\n"),
        ("missing imaginary part", b"\t4.330127018922194e-01,2.500000000000000e-01\n",
         b"\t4.330127018922194e-01\n"),
        ("imaginary part in a real plot", b"\t8.000000000000000e-01\n",
         b"\t8.000000000000000e-01,0.0\n"),
        ("wrong point index", b"Values:\n 0\t", b"Values:\n 1\t"),
        ("value with an underscore", b"\t8.000000000000000e-01\n", b"\t6_0\n"),
    ],
)
def test_garbled_ascii_values_fail(replica_raw, tmp_path, label, old, new):
    content = replica_raw["ascii"].read_bytes()
    assert old in content, f"case {label!r} does not match the ngspice output"

    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError):
        rawfile.read(path)
    print(f"rawfile: ascii data with {label} rejected")


# Missing and empty files

def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    blank = tmp_path / "blank.raw"
    blank.write_bytes(b"\n\n")

    for path in (empty, blank, tmp_path / "missing.raw"):
        with pytest.raises(RawFileError):
            rawfile.read(path)
        print(f"rawfile: {path.name} rejected")


def test_raw_file_error_is_value_error():
    assert issubclass(RawFileError, ValueError)
    print("rawfile: RawFileError is a ValueError")
