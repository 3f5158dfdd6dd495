# Typical-point header tests

from __future__ import annotations

import pytest

from conftest import CASES
from tools import header
from tools.header import HeaderError

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def read_case(name: str) -> str:
    return (CASES / name).read_text(encoding="utf-8")


def ss_text() -> str:
    return read_case("header_ss.spice")


def replace(old: str, new: str) -> str:
    text = ss_text()
    assert old in text, f"{old!r} is not in the case header"
    return text.replace(old, new, 1)


# Accepted headers

def test_ss_header_to_typical():
    expected = read_case("header_ss_typical.spice")
    result = header.to_typical(ss_text())
    print("header: ss header rewritten to\n" + result)
    assert result == expected


def test_typical_header_is_a_fixed_point():
    expected = read_case("header_ss_typical.spice")
    print("header: typical header rewritten to itself")
    assert header.to_typical(expected) == expected


@pytest.mark.parametrize(
    "case",
    [
        # corner name alone
        "header_tt.spice",
        # corner name and changed conditions
        "header_ss_changed.spice",
    ],
)
def test_signoff_title_accepted(case):
    text = read_case(case)
    result = header.to_typical(text)
    print(f"header: {case} with title {text.splitlines()[0]!r} rewritten")
    assert result == read_case("header_ss_typical.spice")


def test_ff_header_and_kept_lines():
    text = "\n".join([
        "* ff_1p32V_125C vdd=1.32 temp=125",
        f".lib {MODELS}/cornerMOSlv.lib mos_ff",
        f".lib {MODELS}/cornerRES.lib res_bcs",
        f".lib {MODELS}/cornerDIO.lib dio_ff",
        "",
        ".param ibias=10u",
        ".options savecurrents",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".param vdd=1.32",
        ".temp 125",
    ]) + "\n"
    expected = "\n".join([
        "* tt vdd=1.2 temp=27",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        "",
        ".param ibias=10u",
        ".options savecurrents",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".param vdd=1.2",
        ".temp 27",
    ]) + "\n"
    print("header: ff header keeps the blank line, other .param and .options")
    assert header.to_typical(text) == expected


def test_every_corner_section_maps_to_typical():
    sections = {
        "cornerMOSlv.lib": ("mos", ["tt", "ss", "ff", "sf", "fs"], "mos_tt"),
        "cornerMOShv.lib": ("mos", ["tt", "ss", "ff", "sf", "fs"], "mos_tt"),
        "cornerRES.lib": ("res", ["typ", "bcs", "wcs"], "res_typ"),
        "cornerCAP.lib": ("cap", ["typ", "bcs", "wcs"], "cap_typ"),
        "cornerHBT.lib": ("hbt", ["typ", "bcs", "wcs"], "hbt_typ"),
        "cornerDIO.lib": ("dio", ["tt", "ss", "ff"], "dio_tt"),
    }
    for file_name, (family, corners, typical) in sections.items():
        for corner in corners:
            text = (f".lib {MODELS}/{file_name} {family}_{corner}\n"
                    ".temp 0\n.param vdd=1.1\n")
            result = header.to_typical(text).splitlines()
            print(f"header: {file_name} {family}_{corner} maps to {result[0].split()[-1]}")
            assert result == [f".lib {MODELS}/{file_name} {typical}",
                              ".temp 27", ".param vdd=1.2"]


def test_write_typical(tmp_path):
    target = tmp_path / "typical.spice"
    written = header.write_typical(CASES / "header_ss.spice", target)
    expected = read_case("header_ss_typical.spice")
    print(f"header: typical header written to {target}")
    assert target.read_text(encoding="utf-8") == expected
    assert written == expected

    with pytest.raises(ValueError):
        header.write_typical(target, target)
    with pytest.raises(OSError):
        header.write_typical(tmp_path / "missing.spice", tmp_path / "out.spice")


# Rejected headers

@pytest.mark.parametrize(
    "case, reason",
    [
        # mismatch sample, title and sections
        ("header_tt_sample.spice", None),
        ("header_tt_sample_title.spice", "comment line"),
        ("header_tt_mismatch.spice", "mismatch section"),
        # title conditions against the cards
        ("header_ss_changed_temp.spice", "temp=125"),
        ("header_ss_changed_vdd.spice", "vdd=1.32"),
    ],
)
def test_signoff_title_rejected(case, reason):
    text = read_case(case)
    with pytest.raises(HeaderError, match=reason):
        header.to_typical(text)
    print(f"header: {case} with title {text.splitlines()[0]!r} rejected")


@pytest.mark.parametrize(
    "label, text",
    [
        ("unknown card", ss_text() + "R1 a b 1k\n"),
        ("unknown dot card", ss_text() + ".nokit 1\n"),
        ("continuation line", ss_text() + "+ reltol=1e-3\n"),
        ("lib of another file",
         replace("cornerRES.lib res_wcs", "nokit.lib res_wcs")),
        ("lib of a statistics file",
         replace("cornerRES.lib res_wcs", "resistors_stat.lib res_wcs")),
        ("unknown corner name", replace("mos_ss\n", "mos_nokit\n")),
        ("stat section", replace("mos_ss\n", "mos_tt_stat\n")),
        ("corner of another family", replace("res_wcs", "res_ss")),
        ("prefix of another family", replace("cap_wcs", "res_wcs")),
        ("lib without section",
         replace(f"{MODELS}/cornerHBT.lib hbt_wcs", f"{MODELS}/cornerHBT.lib")),
        ("corner file loaded twice",
         ss_text() + f".lib {MODELS}/cornerMOSlv.lib mos_ss\n"),
        ("no .temp", replace(".temp -40\n", "")),
        ("no .param vdd", replace(".param vdd=1.08\n", "")),
        ("two .temp lines", ss_text() + ".temp 27\n"),
        ("two vdd lines", ss_text() + ".param vdd=1.2\n"),
        (".temp not a number", replace(".temp -40", ".temp cold")),
        ("vdd not a number", replace("vdd=1.08\n", "vdd={nokit}\n")),
        (".param not NAME=VALUE", ss_text() + ".param ibias\n"),
        ("second comment line", ss_text() + "* nokit\n"),
        ("garbled comment line", replace("* ss_1p08V_m40C", "* ss_1p08V_m40C nokit")),
        ("comment vdd disagrees", replace(".param vdd=1.08", ".param vdd=1.32")),
        ("comment temp disagrees", replace(".temp -40", ".temp 125")),
        ("empty header", ""),
    ],
)
def test_bad_header_fails(label, text):
    with pytest.raises(HeaderError):
        header.to_typical(text)
    print(f"header: {label} rejected")


@pytest.mark.parametrize(
    "old, new",
    [
        ("mos_ss\n", "mos_ss_mismatch\n"),
        ("res_wcs", "res_typ_mismatch"),
        ("cap_wcs", "cap_wcs_mismatch"),
        ("hbt_wcs", "hbt_bcs_mismatch"),
    ],
)
def test_mismatch_section_fails(old, new):
    with pytest.raises(HeaderError, match="mismatch section"):
        header.to_typical(replace(old, new))
    print(f"header: mismatch section {new.strip()} rejected")


def test_header_error_is_value_error():
    assert issubclass(HeaderError, ValueError)
    print("header: HeaderError is a ValueError")


# Point rewrite

def test_ss_header_to_another_point(tmp_path):
    print("header: ss header moved to 1.32 V, 125 C with its sections kept")
    result = header.to_point(ss_text(), "1.32", "125")
    lines = result.splitlines()
    assert ".temp 125" in lines
    assert ".param vdd=1.32" in lines
    assert any(line.endswith("mos_ss") for line in lines)
    assert not any(line.endswith("mos_tt") for line in lines)
    assert lines[0].startswith("* ") and "vdd=1.32 temp=125" in lines[0]

    # write it, and refuse to write over the source
    source = tmp_path / "corner.spice"
    source.write_text(ss_text())
    target = tmp_path / "point.spice"
    assert header.write_point(source, target, 1.08, -40.0) == target.read_text()
    assert ".temp -40" in target.read_text().splitlines()
    with pytest.raises(ValueError):
        header.write_point(source, source, 1.08, -40.0)
