# Noise breakdown tests

from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from model import noise as noise_model
from model.blocks import BlockError, read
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


# Noise model equations

FREQUENCY = np.array([1e3, 1e6])


def device(gm, gds=2e-5, gs=None, gamma=1.0, kelvin=KELVIN):
    noise = noise_model.channel(gm, gamma, kelvin) * np.ones_like(FREQUENCY)
    return noise_model.Device(current=1e-4, gm=gm, gds=gds, gs=gs or 1.2 * gm, cgg=1e-13, cgs=7e-14, cdd=1e-13,
                              css=1e-13, diode_conductance=gm + gds, diode_capacitance=3e-14, noise=noise)


def chain_values():
    return noise_model.Values(kelvin=KELVIN, gate_resistance=75e3, gate_capacitance=56e-12,
                              cascode_resistance=200e3, cascode_capacitance=6.5e-12,
                              mirror=device(0.7e-3), cascode=device(1.5e-3), wire_resistance=100,
                              wire_capacitance=0.2e-12, diode=device(0.75e-3), slice_resistance=20e3,
                              coupling=0.5e-12, source_resistance=50, slice=device(1.5e-3))


def test_resistor_thermal_noise():
    value = noise_model.thermal(1e3, KELVIN)
    print(f"noise model: 1 kOhm at 27 C gives {1e9 * value:.4f} nV/rtHz")
    assert value == pytest.approx(4.071e-9, rel=1e-3)
    assert noise_model.thermal(4e3, KELVIN) == pytest.approx(2 * value, rel=1e-12)


def test_rc_filter_at_its_corner():
    resistance, capacitance = 75e3, 48e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    transfer = noise_model.rc_filter(np.array([corner, 10 * corner]), resistance, capacitance)
    print(f"noise model: RC filter at {corner:.4g} Hz, |H| = {abs(transfer[0]):.6f}, "
          f"{math.degrees(np.angle(transfer[0])):.3f} deg")
    assert abs(transfer[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert math.degrees(np.angle(transfer[0])) == pytest.approx(-45, abs=1e-9)
    assert abs(transfer[1]) == pytest.approx(1 / math.sqrt(101), rel=1e-12)


def test_current_into_diode():
    # 2 uA into 0.8 mS far below the node's pole gives 2.5 mV
    impedance = noise_model.diode_impedance(np.array([1e3]), 0.8e-3, 25e-15)
    print(f"noise model: 2 uA into 1/gm of 0.8 mS gives {1e3 * abs(2e-6 * impedance[0]):.6f} mV")
    assert abs(2e-6 * impedance[0]) == pytest.approx(2.5e-3, rel=1e-6)


def test_chain_at_low_frequency():
    # At 1 kHz every capacitor is open, so each term has its resistive value
    values = chain_values()
    terms = noise_model.slice_terms(FREQUENCY, values, np.full(2, 80e-9), np.full(2, 90e-9), np.zeros(2))
    gain = values.slice.gm / values.diode.diode_conductance
    passed = values.cascode.gs / (values.cascode.gs + values.mirror.gds)
    expected = {
        "gate_resistor": values.slice.gm * noise_model.thermal(values.slice_resistance, KELVIN),
        "diode": gain * values.diode.noise[0],
        "output_mirror": gain * passed * values.mirror.noise[0],
        "gate_filter": gain * passed * values.mirror.gm * noise_model.thermal(values.gate_resistance, KELVIN),
        "slice": values.slice.noise[0],
    }
    for name, value in expected.items():
        print(f"noise model: {name} at 1 kHz {1e12 * terms[name][0]:.4f} pA/rtHz, expected {1e12 * value:.4f}")
        assert terms[name][0] == pytest.approx(value, rel=2e-3)

    # the gate filter's corner is at 38 kHz, so 1 MHz is 26 times down
    assert terms["gate_filter"][1] / terms["gate_filter"][0] == pytest.approx(
        abs(noise_model.rc_filter(1e6, values.gate_resistance, values.gate_capacitance)), rel=0.02)


def test_terms_add_in_power():
    values = dict.fromkeys(noise_model.TERMS, 0.0) | {"servo": 3e-12, "output_mirror": 4e-12, "gate_resistor": 12e-12}
    terms = {name: np.full(2, value) for name, value in values.items()}
    result = noise_model.spectrum(FREQUENCY, terms)
    print(f"noise model: total {1e12 * result.total[0]:.3f}, bias {1e12 * result.bias_share[0]:.3f}, "
          f"servo {1e12 * result.servo_share[0]:.3f} pA/rtHz")
    assert result.total == pytest.approx(np.full(2, 13e-12), rel=1e-12)
    assert result.bias_share == pytest.approx(np.full(2, 5e-12), rel=1e-12)
    assert result.servo_share == pytest.approx(np.full(2, 3e-12), rel=1e-12)
    assert result.at(1e6, "output_mirror") == pytest.approx(4e-12, rel=1e-9)


def test_correlated_lines():
    # coherent lines add as amplitudes, independent ones as powers
    one = np.array([1.0])
    print("noise model: two lines of 3 and 4 units, coherent, independent and garbled")
    assert noise_model.correlated_sum(one, one, 3.0, 4.0, np.array([12.0]))[0] == pytest.approx(7.0)
    assert noise_model.correlated_sum(one, one, 3.0, 4.0, np.array([0.0]))[0] == pytest.approx(5.0)
    with pytest.raises(BlockError, match="cross spectrum"):
        noise_model.correlated_sum(one, one, 3.0, 4.0, np.array([-20.0]))


def test_missing_or_bad_term_fails():
    terms = {name: np.full(2, 1e-12) for name in noise_model.TERMS}
    print("noise model: a term left out, and a term that is not finite")
    with pytest.raises(BlockError, match="no noise term"):
        noise_model.spectrum(FREQUENCY, {name: value for name, value in terms.items() if name != "diode"})
    with pytest.raises(BlockError, match="not a finite density"):
        noise_model.spectrum(FREQUENCY, terms | {"diode": np.array([1e-12, np.nan])})


def admittance_runs(gm=1e-3):
    # ngspice's source currents for a device with its gate, drain and source driven in turn
    omega = 2j * math.pi * noise_model.SMALL_SIGNAL_HZ
    into = {"g": {"g": omega * 1e-13, "d": -omega * 2e-14, "s": -omega * 7e-14},
            "d": {"g": gm - omega * 1e-14, "d": 2e-5 + omega * 1e-13, "s": -1.2 * gm},
            "s": {"g": -gm, "d": -2e-5, "s": 1.2 * gm + omega * 1e-13}}
    return {drive: {f"i(vm{terminal})": np.array([-into[terminal][drive]]) for terminal in "gds"} for drive in "gds"}


def test_device_values_from_block_results():
    op = {"i(vmd)": np.array([-1e-4])}
    noise_data = {"frequency": FREQUENCY, "onoise_spectrum": np.full(2, 5e-12)}
    found = noise_model.device_values("m", op, admittance_runs(), noise_data, FREQUENCY)
    print(f"noise model: device gm {found.gm:.4g} S, gs {found.gs:.4g} S, cgg {found.cgg:.4g} F, "
          f"cgs {found.cgs:.4g} F, gamma {found.gamma(KELVIN)[0]:.4f}")
    assert found.gm == pytest.approx(1e-3) and found.gs == pytest.approx(1.2e-3)
    assert found.cgg == pytest.approx(1e-13) and found.cgs == pytest.approx(7e-14)
    assert found.gamma(KELVIN)[0] == pytest.approx(25e-24 / (4 * BOLTZMANN * KELVIN * 1e-3))


def test_missing_or_garbled_block_result_fails(tmp_path):
    op = {"i(vmd)": np.array([-1e-4])}
    noise_data = {"frequency": FREQUENCY, "onoise_spectrum": np.full(2, 5e-12)}

    print("noise model: a vector left out of a block result")
    runs = admittance_runs()
    del runs["s"]["i(vmg)"]
    with pytest.raises(BlockError, match="no vector"):
        noise_model.device_values("m", op, runs, noise_data, FREQUENCY)

    print("noise model: a transconductance of the wrong sign")
    with pytest.raises(BlockError, match="not all positive"):
        noise_model.device_values("m", op, admittance_runs(gm=-1e-3), noise_data, FREQUENCY)

    print("noise model: a noise run on another frequency grid")
    with pytest.raises(BlockError, match="another frequency grid"):
        noise_model.device_values("m", op, admittance_runs(), noise_data | {"frequency": 2 * FREQUENCY}, FREQUENCY)

    print("noise model: a raw file that is not one")
    (tmp_path / "devices_g.raw").write_text("Title: cut short\nBinary:\n")
    with pytest.raises(BlockError):
        read(tmp_path, "devices_g.raw")
    with pytest.raises(BlockError):
        read(tmp_path, "devices_d.raw")


def test_chain_read_from_the_circuit_files():
    chain = noise_model.network()
    units = len(chain.gate_line.capacitors), len(chain.cascode_line.capacitors)
    print(f"noise model: {chain.outputs} outputs, {units[0]} and {units[1]} cmim units, "
          f"{len(chain.gate_line.gates)} gates on the filtered gate line, slice {chain.slice.parameters}")
    assert chain.outputs == 8
    assert chain.mirror.nodes[2] == "vdd" and chain.cascode.nodes[2] == chain.mirror.nodes[0]
    assert chain.source_resistance == 50


def test_circuit_without_filter_resistor_fails(tmp_path, monkeypatch):
    text = noise_model.DISTRIBUTION.read_text()
    cut = tmp_path / "distribution.sp"
    cut.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XRF ")))
    monkeypatch.setattr(noise_model, "DISTRIBUTION", cut)
    print("noise model: a distribution without its gate filter resistor")
    with pytest.raises(BlockError, match="rppd between vbp and vbpf"):
        noise_model.network()
