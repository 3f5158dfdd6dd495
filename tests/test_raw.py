# Raw-file reader tests

from __future__ import annotations

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from tools import raw
from tools.raw import RawError

SWEEP = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
GATE = 0.5 * np.exp(1j * np.radians(30.0))
FORMS = ["binary", "ascii"]


def data_start(content: bytes) -> int:
    # find the first data byte after the marker line
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in content:
            return content.index(marker) + len(marker)
    raise AssertionError("no data marker in the ngspice output")


@pytest.fixture(scope="module")
def sweep_raw(tmp_path_factory):
    # run the sweep deck once in each format
    files = {}
    for form in FORMS:
        workdir = tmp_path_factory.mktemp(f"sweep_{form}")
        run_ngspice(CASES / "sweep_batch.sp", workdir, raw_path=workdir / "batch.raw",
                    ascii_raw=form == "ascii", outputs=("sweep_dc.raw", "sweep_ac.raw"))
        files[form] = {name: workdir / f"{name}.raw" for name in ("batch", "sweep_dc", "sweep_ac")}
    return files


def write_copy(tmp_path, content: bytes):
    path = tmp_path / "copy.raw"
    path.write_bytes(content)
    return path


# Real ngspice output

@pytest.mark.parametrize("form", FORMS)
def test_replica_plots(replica_raw, form):
    op = raw.read(replica_raw[form]["op"])
    ac = raw.read(replica_raw[form]["ac"])
    print(f"raw: {form} replica, {op.plotname} with {len(op)} vectors, {ac.plotname} with {len(ac)}")

    # check the plots
    assert op.plotname == "Operating Point" and ac.plotname == "AC Analysis"
    assert op.names == list(op) and ac.names[0] == "frequency"
    assert all(name == name.lower() for name in op.names)

    # check the types and values
    assert op["v(g)"].dtype == np.float64 and op["v(g)"].shape == (1,)
    assert ac["v(g)"].dtype == np.complex128
    assert op["v(g)"][0] == pytest.approx(0.5, rel=1e-15)
    assert op["v(da)"][0] == pytest.approx(0.6, rel=1e-12)
    assert op["i(vama)"][0] == pytest.approx(0.4e-3, rel=1e-12)
    assert op["iref"][0] == pytest.approx(0.65e-3, rel=1e-12)
    assert ac["v(g)"][0] == pytest.approx(GATE, rel=1e-12)
    assert ac["i(vda)"][0] == pytest.approx(-2e-3 * GATE, rel=1e-12)
    assert ac["frequency"][0].real == pytest.approx(1e3, rel=1e-15)
    with pytest.raises(KeyError):
        op["v(nokit)"]


def test_upper_case_names_are_lowered(replica_raw, tmp_path):
    content = replica_raw["binary"]["op"].read_bytes()
    path = write_copy(tmp_path, content.replace(b"\tv(da)\t", b"\tV(DA)\t", 1))
    data = raw.read(path)
    print("raw: V(DA) in the file is read as v(da)")
    assert "V(DA)" not in data
    assert data["v(da)"][0] == pytest.approx(0.6, rel=1e-12)


@pytest.mark.parametrize("form", FORMS)
def test_sweep_point_layout(sweep_raw, form):
    dc = raw.read(sweep_raw[form]["sweep_dc"])
    ac = raw.read(sweep_raw[form]["sweep_ac"])
    print(f"raw: {form} sweep, {len(dc['v(g)'])} dc and {len(ac['frequency'])} ac points")

    # Compare the drain current with its own gate voltage at every point,
    # because a reader that swaps points and variables fails only there.
    assert dc.plotname == "DC transfer characteristic"
    np.testing.assert_allclose(dc["v(g)"], SWEEP, rtol=0, atol=1e-15)
    np.testing.assert_allclose(dc["i(vd)"], -2e-3 * SWEEP, rtol=1e-12, atol=1e-18)
    np.testing.assert_allclose(dc["v(d)"], 0.6, rtol=1e-12)

    # check the ac plot
    assert ac.plotname == "AC Analysis"
    np.testing.assert_allclose(ac["frequency"].real, [1e3, 2e3, 3e3], rtol=1e-12)
    np.testing.assert_allclose(ac["i(vd)"], -2e-3 * GATE, rtol=1e-12)


def test_sweep_binary_and_ascii_agree(sweep_raw):
    for name in ("sweep_dc", "sweep_ac"):
        binary = raw.read(sweep_raw["binary"][name])
        ascii_data = raw.read(sweep_raw["ascii"][name])
        print(f"raw: {name} same in binary and ascii")
        assert binary.names == ascii_data.names
        for vector in binary.names:
            assert binary[vector].dtype == ascii_data[vector].dtype
            np.testing.assert_allclose(ascii_data[vector], binary[vector], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("form", FORMS)
def test_several_plots_fail(sweep_raw, form):
    with pytest.raises(RawError, match="2 plots"):
        raw.read(sweep_raw[form]["batch"])
    print(f"raw: {form} batch output with a dc and an ac plot rejected")


# Truncated and overlong files

@pytest.mark.parametrize("plot, points", [("sweep_dc", 5), ("sweep_ac", 3)])
def test_truncated_binary_fails(sweep_raw, tmp_path, plot, points):
    content = sweep_raw["binary"][plot].read_bytes()
    first_data = data_start(content)
    cuts = {
        "inside the header": content.index(b"Variables:") + 5,
        "right after Binary:": first_data,
        "inside the data": first_data + 20,
        "one point short": len(content) - (len(content) - first_data) // points,
        "one byte short of the end": len(content) - 1,
    }

    for label, cut in cuts.items():
        with pytest.raises(RawError) as error:
            raw.read(write_copy(tmp_path, content[:cut]))
        print(f"raw: binary {plot} cut {label} (byte {cut} of {len(content)}) rejected, {error.value}")


@pytest.mark.parametrize("plot", ["sweep_dc", "sweep_ac"])
def test_truncated_ascii_fails(sweep_raw, tmp_path, plot):
    content = sweep_raw["ascii"][plot].read_bytes()
    first_data = data_start(content)

    # A cut inside the last number still leaves a valid number
    # (...e+00,0.00000000000000), and only the missing newline shows it.
    cuts = {
        "inside the header": content.index(b"Variables:") + 5,
        "right after Values:": first_data,
        "inside the data": first_data + 30,
        "before the last value": content.rstrip().rindex(b"\n") + 1,
        "inside the last number": len(content.rstrip(b"\n")) - 4,
    }

    for label, cut in cuts.items():
        with pytest.raises(RawError) as error:
            raw.read(write_copy(tmp_path, content[:cut]))
        print(f"raw: ascii {plot} cut {label} (byte {cut} of {len(content)}) rejected, {error.value}")


@pytest.mark.parametrize("form, tail", [("binary", b"\x00" * 8), ("binary", b"\x00" * 64),
                                        ("ascii", b"\t1.0\n")])
def test_extra_data_fails(replica_raw, tmp_path, form, tail):
    content = replica_raw[form]["op"].read_bytes()
    with pytest.raises(RawError) as error:
        raw.read(write_copy(tmp_path, content + tail))
    print(f"raw: {form} file with {len(tail)} bytes past the promised data rejected, {error.value}")


# Garbled files

@pytest.mark.parametrize(
    "label, old, new",
    [
        ("no Variables: line", b"Variables:\n", b""),
        ("no No. Points: line", b"No. Points: 1\n", b""),
        ("no No. Variables: line", b"No. Variables: 17\n", b""),
        ("no Flags: line", b"Flags: real\n", b""),
        ("no Plotname: line", b"Plotname: Operating Point\n", b""),
        ("variable count too high", b"No. Variables: 17\n", b"No. Variables: 18\n"),
        ("variable count too low", b"No. Variables: 17\n", b"No. Variables: 16\n"),
        ("point count not a number", b"No. Points: 1\n", b"No. Points: one\n"),
        ("zero points", b"No. Points: 1\n", b"No. Points: 0\n"),
        ("two points", b"No. Points: 1\n", b"No. Points: 2\n"),
        ("unknown flag", b"Flags: real\n", b"Flags: nokit\n"),
        ("unpadded data", b"Flags: real\n", b"Flags: real unpadded\n"),
        ("complex flag", b"Flags: real\n", b"Flags: complex\n"),
        ("garbled variable line", b"\t1\tv(da)\tvoltage\n", b"\tv(da)\n"),
        ("duplicate variable", b"\t1\tv(da)\tvoltage\n", b"\t1\tv(g)\tvoltage\n"),
        ("duplicate in upper case", b"\t1\tv(da)\tvoltage\n", b"\t1\tV(G)\tvoltage\n"),
        ("no data marker", b"Binary:\n", b"Data:\n"),
        ("no title", b"Title:", b"Name:"),
    ],
)
def test_garbled_binary_header_fails(replica_raw, tmp_path, label, old, new):
    content = replica_raw["binary"]["op"].read_bytes()
    assert old in content, f"case {label!r} does not match the ngspice output"
    with pytest.raises(RawError) as error:
        raw.read(write_copy(tmp_path, content.replace(old, new, 1)))
    print(f"raw: binary header with {label} rejected, {error.value}")


@pytest.mark.parametrize(
    "label, plot, old, new",
    [
        ("non-numeric value", "op", b"\t8.000000000000000e-01\n", b"\t6.0e-01x\n"),
        ("word for a value", "op", b"\t8.000000000000000e-01\n", b"\tnokit\n"),
        ("missing imaginary part", "ac", b"\t4.330127018922194e-01,2.500000000000000e-01\n",
         b"\t4.330127018922194e-01\n"),
        ("imaginary part in a real plot", "op", b"\t8.000000000000000e-01\n",
         b"\t8.000000000000000e-01,0.0\n"),
        ("wrong point index", "op", b"Values:\n 0\t", b"Values:\n 1\t"),
        ("value split over two lines", "op", b"\t8.000000000000000e-01\n", b"\t8.0000\n00e-01\n"),
    ],
)
def test_garbled_ascii_values_fail(replica_raw, tmp_path, label, plot, old, new):
    content = replica_raw["ascii"][plot].read_bytes()
    assert old in content, f"case {label!r} does not match the ngspice output"
    with pytest.raises(RawError) as error:
        raw.read(write_copy(tmp_path, content.replace(old, new, 1)))
    print(f"raw: ascii data with {label} rejected, {error.value}")


# Missing and empty files

def test_empty_and_missing_files_fail(tmp_path):
    empty = write_copy(tmp_path, b"")
    blank = tmp_path / "blank.raw"
    blank.write_bytes(b"\n\n")

    for path in (empty, blank, tmp_path / "missing.raw", tmp_path):
        with pytest.raises(RawError) as error:
            raw.read(path)
        print(f"raw: {path.name} rejected, {error.value}")


def test_raw_error_is_value_error():
    assert issubclass(RawError, ValueError)
    print("raw: RawError is a ValueError")
