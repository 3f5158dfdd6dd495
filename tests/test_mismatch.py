# Mismatch breakdown tests

from __future__ import annotations

import math

import pytest

from tools import mismatch
from tools.mismatch import Group, MismatchError

DRAWN = {"sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rppd", "cap_cmim"}
PLAIN = {"rparasitic", "cparasitic"}

# Made-up netlist, one unit more in MA than the design has
NETLIST = {
    "replica.sp": """\
* Replica
.subckt replica vdd vss ga gb
XMA1 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit
XMA5 da ga vss vss sg13_lv_nmos
+ w=2u l=0.6u ng=1 $ added unit
XMC1 vbp vc vss vss sg13_lv_nmos w=2u l=0.6u
XMB1 db gb vss vss sg13_lv_nmos w=2u l=0.6u
XRS1 ga vc vss rsil w=1u l=380u
XPI xi db vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XPIC ni vcasp xi vdd sg13_lv_pmos w=8u l=0.5u ng=2
XND ni ni vss vss sg13_lv_nmos w=16u l=4u ng=4
XNS gb ni vss vss sg13_lv_nmos w=16u l=4u ng=4
XSA sa da vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XRB1 sb vss vss rsil w=1u l=380u
XPAC da vcasp xa vdd sg13_lv_pmos w=144u l=0.5u ng=36
XNK0 vcasp vdd vss vss sg13_lv_nmos w=0.15u l=10u
XRK kx vcasp vss rppd w=0.5u l=40u
.ends replica
""",
    "error_amp.sp": """\
* Error amplifier
.subckt error_amp vdd vss inp inn out
Xtail tail pb vdd vdd sg13_lv_pmos w=35u l=2u ng=7
Xcomp n1 nz cap_cmim w=35u l=35u
.ends error_amp
""",
    "startup.sp": """\
* Start-up
.subckt startup vdd vss db sb
XND1 s vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1
.ends startup
""",
    "distribution.sp": """\
* Distribution
.subckt distribution vdd vss vbp out1
XP1 x1 vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=16
.ends distribution
""",
    "local_diode.sp": """\
* Local diode
.subckt local_diode bias vss
XMD bias bias vss vss sg13_lv_nmos w=8u l=0.6u ng=4
.ends local_diode
""",
    "top.sp": """\
* Top level
.subckt top vdd vss vbias1
Xreplica vdd vss ga gb replica
XW1 out1 vbias1 Rparasitic r=100
XWC1 vbias1 vss cparasitic c=0.2p
XD1 vbias1 vss local_diode
.ends top
""",
    "slice.sp": """\
* Slice
.subckt slice vbias rf drain vss
XRG vbias gate vss rppd w=0.5u l=40u
XCC rf gate cap_cmim w=18u l=18u
XM drain gate vss vss sg13_lv_nmos w=16u l=0.6u ng=8
.ends slice
""",
    "gmr.py": '''\
CIRCUIT = """\\
Xdut vdd 0 vbias1 top
Xslice{k} vbias{k} rf{k} drain{k} 0 slice
XRref ref 0 0 rsil w=1u l={length}
"""
''',
}

EXPECTED = {
    "trio": {"XMA1", "XMA5", "XMC1", "XMB1"},
    "step": {"XRS1", "XPI", "XPIC", "XND", "XNS"},
    "sense": {"XSA", "XRB1"},
    "loads": {"XPAC", "XNK0", "XRK"},
    "amplifier": {"Xtail", "Xcomp"},
    "startup": {"XND1"},
    "distribution": {"XP1"},
    "diodes": {"XMD"},
    "slices": {"XRG", "XCC", "XM", "XRref"},
}


def members(netlist):
    devices = mismatch.inventory(netlist, DRAWN, PLAIN)
    return devices, mismatch.assign(devices)


# Group assignment

def test_every_device_in_exactly_one_group():
    devices, groups = members(NETLIST)
    found = {name: {device.name for device in held} for name, held in groups.items()}
    print(f"mismatch: {len(devices)} devices in {len(groups)} groups")
    assert found == EXPECTED
    assert sum(len(held) for held in groups.values()) == len(devices)


def test_unknown_instance_fails():
    netlist = dict(NETLIST)
    netlist["replica.sp"] = netlist["replica.sp"].replace(".ends", "XQ1 q ga vss vss sg13_lv_nmos w=1u l=1u\n.ends")
    with pytest.raises(MismatchError, match="XQ1.*no group"):
        members(netlist)


def test_unknown_model_fails():
    netlist = dict(NETLIST)
    netlist["slice.sp"] = netlist["slice.sp"].replace(".ends", "XL gate vss ind_made_up l=1n\n.ends")
    with pytest.raises(MismatchError, match="unknown models.*XL"):
        members(netlist)


def test_device_in_two_groups_fails():
    groups = (*mismatch.GROUPS, Group("units", "Unit devices", (("replica", r"xma.*"),)))
    devices = mismatch.inventory(NETLIST, DRAWN, PLAIN)
    with pytest.raises(MismatchError, match="XMA1.*2 groups"):
        mismatch.assign(devices, groups)


def test_empty_group_fails():
    netlist = {name: text for name, text in NETLIST.items() if name != "startup.sp"}
    with pytest.raises(MismatchError, match="startup holds no device"):
        members(netlist)


# mm_ok insertion

def test_mm_ok_after_parameters_and_before_comment():
    line = "XMA1 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 $ unit"
    result = mismatch.silence_card([line])
    print(f"mismatch: {result[0]}")
    assert result == ["XMA1 da ga vss vss sg13_lv_nmos w=2u l=0.6u ng=1 mm_ok=0 $ unit"]


def test_mm_ok_on_continuation_line():
    card = ["XMA5 da ga vss vss sg13_lv_nmos", "+ w=2u l=0.6u ng=1 $ added unit"]
    result = mismatch.silence_card(card)
    print("mismatch: " + " / ".join(result))
    assert result == ["XMA5 da ga vss vss sg13_lv_nmos", "+ w=2u l=0.6u ng=1 mm_ok=0 $ added unit"]


def test_mm_ok_already_given_is_overwritten():
    result = mismatch.silence_card(["XM1 d g s b sg13_lv_nmos mm_ok=1 w=1u", "+ l=1u"])
    assert result == ["XM1 d g s b sg13_lv_nmos mm_ok=0 w=1u", "+ l=1u"]


def test_silence_changes_only_the_targets():
    text = NETLIST["replica.sp"]
    result = mismatch.silence(text, [("replica", "xma5"), ("replica", "XRK")], "replica.sp")
    changed = [(old, new) for old, new in zip(text.split("\n"), result.split("\n")) if old != new]
    print(f"mismatch: {len(changed)} lines changed")
    assert [new for _, new in changed] == ["+ w=2u l=0.6u ng=1 mm_ok=0 $ added unit",
                                           "XRK kx vcasp vss rppd w=0.5u l=40u mm_ok=0"]


def test_silence_of_a_missing_instance_fails():
    with pytest.raises(MismatchError, match="no instance replica/xma9"):
        mismatch.silence(NETLIST["replica.sp"], [("replica", "XMA9")], "replica.sp")


def test_silence_in_the_bench_script():
    result = mismatch.silence(NETLIST["gmr.py"], [("", "XRref")], "gmr.py")
    assert "XRref ref 0 0 rsil w=1u l={length} mm_ok=0\n" in result
    assert "Xslice{k} vbias{k} rf{k} drain{k} 0 slice\n" in result


# sigma/mean and shares

@pytest.mark.parametrize("values", [[3.9, 4.0, 4.1], [4.1, 4.0, 3.9]])
def test_sigma_over_mean(values):
    result = mismatch.sigma_over_mean(values)
    print(f"mismatch: sigma/mean of {values} = {result:.9g}")
    assert result == pytest.approx(0.1 / 4.0, rel=1e-12)


@pytest.mark.parametrize("values", [[4.0], [4.0, math.nan, 4.1], [-1.0, 1.0]])
def test_sigma_over_mean_refuses(values):
    with pytest.raises(MismatchError):
        mismatch.sigma_over_mean(values)


@pytest.mark.parametrize("spreads", [{"trio": 0.03, "step": 0.04}, {"step": 0.04, "trio": 0.03}])
def test_shares(spreads):
    result = mismatch.shares(spreads, 0.05)
    print(f"mismatch: shares {result}")
    assert result == pytest.approx({"trio": 0.36, "step": 0.64}, rel=1e-12)
    assert sum(result.values()) == pytest.approx(1.0, rel=1e-12)


def test_shares_refuse_a_zero():
    with pytest.raises(MismatchError):
        mismatch.shares({"trio": 0.03}, 0.0)
    with pytest.raises(MismatchError):
        mismatch.shares({"trio": 0.0}, 0.05)


# Result files

VALUES = "row,where,value,unit,netlist\n"


def write_samples(folder, values):
    for seed, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"gmr = {value}\ngmr_mean = {value}\nidiode_ua = 81.2\n")


def test_samples_are_read(tmp_path):
    write_samples(tmp_path, [4.0, 4.1, 3.9])
    assert mismatch.read_samples(tmp_path, "gmr_mean", 3) == [4.0, 4.1, 3.9]


@pytest.mark.parametrize("log", ["gmr = 4.0\n", "gmr_mean = 4.0x\n", "gmr_mean = nan\n", "gmr_mean = 4\ngmr_mean = 4\n"])
def test_bad_sample_fails(tmp_path, log):
    write_samples(tmp_path, [4.0, 4.1, 3.9])
    (tmp_path / "tt_sample_2" / "command.log").write_text(log)
    with pytest.raises(MismatchError, match="tt_sample_2"):
        mismatch.read_samples(tmp_path, "gmr_mean", 3)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [4.0, 4.1])
    with pytest.raises(MismatchError, match="not samples 1 to 3"):
        mismatch.read_samples(tmp_path, "gmr_mean", 3)


def test_statistic_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + 'gmr_mismatch,"tt, sigma/mean of 30 samples",0.0211,,schematic\n'
                    + "function_tt,tt,4.00364,,schematic\n")
    assert mismatch.read_statistic(path, "gmr_mismatch", 30) == pytest.approx(0.0211)


@pytest.mark.parametrize("text", [
    "",
    "\x00\x01 garbled\n",
    VALUES + 'gmr_mismatch,"tt, sigma/mean of 30 samples",abc,,schematic\n',
    VALUES + 'gmr_mismatch,"tt, sigma/mean of 30 samples",,,schematic\n',
    VALUES + 'gmr_mismatch,"tt, sigma/mean of 30 samples",0,,schematic\n',
    VALUES + 'gmr_mismatch,"tt, sigma/mean of 29 samples",0.02,,schematic\n',
    VALUES + "function_tt,tt,4.00364,,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mismatch.read_statistic(path, "gmr_mismatch", 30)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read_statistic(tmp_path / "values.csv", "gmr_mismatch", 30)


# Spread below the printed resolution

def test_resolved_spread_of_identical_samples_is_none():
    print("mismatch: 30 equal samples give no resolved spread")
    assert mismatch.resolved_spread([3.94652] * 30) is None


@pytest.mark.parametrize("values", [[3.9, 4.1], [4.1, 3.9]])
def test_resolved_spread_of_unequal_samples(values):
    print(f"mismatch: spread of {values}")
    assert mismatch.resolved_spread(values) == pytest.approx(0.2 / 2 ** 0.5 / 4.0)
