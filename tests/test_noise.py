# Noise breakdown tests

from __future__ import annotations

import math

import pytest

from conftest import CASES, run_ngspice
from tools import noise, raw
from tools.noise import NoiseError

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SOURCES = CASES / "noise_sources.txt"


def thermal(ohms):
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms)


# Contributions written by ngspice

def test_divider_contributions(tmp_path):
    run_ngspice(CASES / "noise_divider.sp", tmp_path, outputs=("noise_divider.raw",))
    plot = raw.read(tmp_path / "noise_divider.raw", repeated="drop")
    devices = noise.device_totals(plot)
    print(f"noise: divider contributions {devices}")

    # R1 = 1k sees the 3k divider, R2 = 3k the 1k one
    assert set(devices) == {"r1", "r2"}
    assert devices["r1"] == pytest.approx(thermal(1e3) * 3 / 4, rel=1e-3)
    assert devices["r2"] == pytest.approx(thermal(3e3) * 1 / 4, rel=1e-3)
    assert devices["r1"] > devices["r2"]


def test_sources_inside_devices():
    with pytest.raises(raw.RawError, match="listed twice"):
        raw.read(SOURCES)
    plot = raw.read(SOURCES, repeated="drop")

    # A repeated name is left out, a name with spaces is kept whole.
    with pytest.raises(KeyError):
        plot["onoise_n.xdut.xd1.xmd.nsg13_lv_nmos_flicker"]
    assert plot["onoise_n.xslice1.xrg.nr1_body thermal noise"][0] == pytest.approx(4e-12)

    devices = noise.device_totals(plot)
    print(f"noise: device totals {devices}")
    assert devices == pytest.approx({"xdut.xd1.xmd": 3e-12, "xslice1.xrg": 4e-12}, rel=1e-12)


def test_missing_contribution_fails(tmp_path):
    # raise the total so that the devices no longer add up to it
    text = SOURCES.read_text().replace("\t5.000000000000000e-12", "\t6.000000000000000e-12")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text)
    with pytest.raises(NoiseError, match="add up"):
        noise.device_totals(raw.read(garbled, repeated="drop"))


def test_repeated_option_is_checked():
    with pytest.raises(ValueError, match="repeated"):
        raw.read(SOURCES, repeated="keep")


# Names and groups

@pytest.mark.parametrize("name, path", [
    ("onoise_n.xdut.xcore.xreplica.xpi.nsg13_lv_pmos", "xdut.xcore.xreplica.xpi"),
    ("onoise_n.xslice1.xrg.nr1", "xslice1.xrg"),
    ("onoise_r.xdut.xw1.r1", "xdut.xw1"),
    ("onoise_rrf1", "rrf1"),
])
def test_instance_path(name, path):
    assert noise.instance(name) == path


def test_instance_needs_a_contribution():
    with pytest.raises(NoiseError):
        noise.instance("v(vbias1)")
    with pytest.raises(NoiseError):
        noise.instance("onoise_n.r1")


@pytest.mark.parametrize("path, group", [
    ("xdut.xcore.xreplica.xpi", "step_mirror"),
    ("xdut.xcore.xreplica.xpic", "step_mirror"),
    ("xdut.xcore.xreplica.xsbc", "sense_copies"),
    ("xdut.xcore.xreplica.xra7", "sense_strings"),
    ("xdut.xcore.xreplica.xrs8", "step_string"),
    ("xdut.xcore.xreplica.xpc", "loads"),
    ("xdut.xcore.xreplica.xnk02", "loads"),
    ("xdut.xcore.xreplica.xmc6", "trio"),
    ("xdut.xcore.xamp.xin_neg3", "amp_pair"),
    ("xdut.xcore.xamp.xbias_diode", "amp_rest"),
    ("xdut.xcore.xstart.xnu", "startup"),
    ("xdut.xdist.xp1", "distribution"),
    ("xdut.xdist.xc8", "distribution"),
    ("xdut.xdist.xrf", "filters"),
    ("xdut.xdist.xcc4", "filters"),
    ("xdut.xdist.xsn", "filters"),
    ("xdut.xw1", "distribution"),
    ("xdut.xd1.xmd", "diode"),
    ("xslice1.xrg", "gate_resistor"),
    ("xslice1.xm", "slice"),
    ("xslice2.xrg", "bench"),
])
def test_groups(path, group):
    assert noise.assign({path: 1e-12})[group] == [path]


def test_unknown_device_fails():
    with pytest.raises(NoiseError, match="no group"):
        noise.assign({"xdut.xcore.xreplica.xnew": 1e-12})


def test_breakdown_adds_powers():
    devices = {
        "xdut.xcore.xreplica.xnd": 3e-12,
        "xdut.xcore.xreplica.xns": 4e-12,
        "xdut.xd1.xmd": 12e-12,
        "xslice1.xrg": 28e-12,
    }
    groups = noise.breakdown(devices)
    assert groups["step_mirror"] == pytest.approx(5e-12)
    assert groups["trio"] == 0

    # the gate resistor is not part of the bias generator's share
    assert noise.bias_share(groups) == pytest.approx(13e-12)


def test_bias_share_needs_every_group():
    with pytest.raises(NoiseError, match="no figure"):
        noise.bias_share({"step_mirror": 1e-12})
