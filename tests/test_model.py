# Model tests

from __future__ import annotations

import pathlib
import re

import numpy as np
import pytest

from model import blocks, devices, equations, kit, servo
from model.blocks import Amplifier, BlockError
from model.devices import CurveError, Device, Table
from model.equations import ModelError

# Ideal square-law unit, no output conductance
THRESHOLD = 0.2
BETA_UNIT = 2e-3
GATES = np.linspace(0.0, 1.4, 281)
DRAINS = np.linspace(0.0, 1.4, 71)

# Subcircuits that no block run of the gm*R model may hold
CLOSED = ("replica", "servo_core", "cgm_bias", "cgm_bias_view", "distribution", "local_diode", "slice", "startup")


class SquareLaw:
    # I = β/2·(V_GS - V_T)² for one unit, exactly, at any drain
    gate = GATES

    def value(self, gate, drain, body=0.0, slope=False):
        overdrive = max(gate - THRESHOLD, 0.0)
        return BETA_UNIT * overdrive if slope else 0.5 * BETA_UNIT * overdrive ** 2


def flat_amplifier(offset=0.0):
    # an amplifier of infinite gain, its input difference the offset alone
    inputs, shifts, loads = np.linspace(0.0, 0.5, 6), np.linspace(0.0, 1.0, 6), np.array([0.0, 1e-5, 2e-5, 3e-5])
    return Amplifier(inputs, shifts, loads, np.full((4, 6, 6), offset))


def square_circuit(offset=0.0):
    units = {"ma": 6, "mc": 6, "mb": 4}
    parts = {name: Device(SquareLaw(), count) for name, count in units.items()}
    return servo.Circuit(vdd=1.2, devices=parts, units=units, step_resistance=2e4, centre_resistance=1e4,
                         sense_a=2e4, sense_b=2e4, cascode_resistance=5e3, wire_resistance=100.0, r_ref=2.6e3,
                         amplifier=flat_amplifier(), offset=offset)


def test_lock_meets_the_constant_gm_law():
    print("model: lock of a square-law trio, IA/IB = 13.5 at r = 9")
    c = square_circuit()

    # Sense copies of 1/27 and 1/2 into equal strings ask for IA = 13.5 IB
    share = 0.5
    ga, ia, ib, sense_a, sense_b = servo.lock(c, 0.6, 0.6, 1 / 27, 1 / 2, share)
    assert ia / ib == pytest.approx(13.5, rel=1e-9)
    assert sense_a == pytest.approx(sense_b, abs=1e-12)
    ratio = equations.density_ratio(ia, ib, 6, 4)
    assert ratio == pytest.approx(9.0, rel=1e-9)

    # For square law the secant gm equals the tangent gm at vc exactly
    step = equations.step_voltage(share * ib, c.step_resistance)
    vc = ga - equations.step_voltage(share * ib, c.centre_resistance)
    secant = equations.secant_gm(ia, ib, 6, 4, step)
    tangent = c.devices["mc"].gm(vc, 0.6) / 6
    print(f"model: secant {secant:.6e} S, tangent {tangent:.6e} S, (r - 1)/(N_B·γ·R_step) "
          f"{equations.ideal_gm(ratio, 4, share, c.step_resistance):.6e} S")
    assert secant == pytest.approx(tangent, rel=1e-9)
    assert secant == pytest.approx(equations.ideal_gm(9.0, 4, share, c.step_resistance), rel=1e-9)

    # (√r - 1)·Vov_B = ΔV gives ga itself
    assert (3 - 1) * (ga - step - THRESHOLD) == pytest.approx(step, rel=1e-9)


def test_offset_moves_the_lock_by_its_sign():
    base = servo.lock(square_circuit(), 0.6, 0.6, 1 / 27, 1 / 2, 0.5)
    raised = servo.lock(square_circuit(offset=1e-3), 0.6, 0.6, 1 / 27, 1 / 2, 0.5)
    print(f"model: IA/IB {base[1] / base[2]:.5f} at no offset, {raised[1] / raised[2]:.5f} at +1 mV")

    # A positive sb - sa offset asks for sa below sb, so IA/IB falls
    assert raised[1] / raised[2] < base[1] / base[2]


def test_no_lock_outside_the_window():
    # Sense ratios that ask for IA below IB have no lock
    with pytest.raises(ModelError):
        servo.lock(square_circuit(), 0.6, 0.6, 1.0, 1e-3, 0.5)


def test_diode_and_copy_equations():
    # A square-law diode at 2 uA sits at V_T + √(2I/β)
    diode = Device(SquareLaw(), 1)
    assert equations.diode_voltage(diode, 2e-6) == pytest.approx(THRESHOLD + np.sqrt(2 * 2e-6 / BETA_UNIT), rel=1e-9)
    assert equations.sense_voltage(10e-6, 0.5, 2e4) == pytest.approx(0.1, rel=1e-12)


def table(shape, nan=False):
    gate, drain = np.meshgrid(GATES, DRAINS, indexing="ij")
    current = 1e-4 * np.maximum(gate - 0.3, 0) ** 2 * (1 + 0.1 * drain) + 1e-12 * gate
    if nan:
        current[3, 3] = np.nan
    return Table(GATES, DRAINS, current.reshape(shape))


def test_device_table_reads_its_grid():
    print("model: device table against its own square law")
    unit = table((1, len(GATES), len(DRAINS)))
    assert unit.value(0.7, 0.6) == pytest.approx(1e-4 * 0.16 * 1.06 + 0.7e-12, rel=1e-6)
    assert Device(unit, 8).current(0.7, 0.6) == pytest.approx(8 * unit.value(0.7, 0.6), rel=1e-12)

    # A shifted and scaled copy, and a bias off the grid
    drawn = Device(unit, 1).drawn(0.01, 0.02)
    assert drawn.current(0.71, 0.6) == pytest.approx(1.02 * unit.value(0.7, 0.6), rel=1e-9)
    with pytest.raises(CurveError):
        unit.value(1.5, 0.6)
    with pytest.raises(CurveError):
        unit.value(0.7, 1.6)


def test_garbled_device_tables_fail():
    with pytest.raises(CurveError):
        table((1, len(GATES), len(DRAINS)), nan=True)
    falling = table((1, len(GATES), len(DRAINS)))
    with pytest.raises(CurveError):
        Table(GATES, DRAINS, falling.current[:, ::-1, :])


def test_block_decks_hold_no_servo_distribution_or_slice(monkeypatch, tmp_path):
    print("model: the block runs hold only devices, resistors and the amplifier alone")
    decks = []

    class Captured(Exception):
        pass

    def capture(deck, folder, name):
        decks.append(deck)
        raise Captured

    monkeypatch.setattr(blocks, "run", capture)
    found = blocks.circuit_instances()
    names = [name for group in servo.GROUPS.values() for name in group]
    for measure in (lambda: blocks.measure_tables(tmp_path, "", blocks.geometries(found, names)),
                    lambda: blocks.measure_resistors(tmp_path, "", found),
                    lambda: blocks.measure_amplifier(tmp_path, "", tmp_path / "cells.spice")):
        with pytest.raises(Captured):
            measure()
    assert len(decks) == 3

    # Every X line names a kit device, a kit resistor or the error amplifier
    for deck in decks:
        for line in deck.splitlines():
            if line[:1].upper() == "X":
                subcircuit = line.split("=")[0].split()[-2] if "=" in line else line.split()[-1]
                assert subcircuit not in CLOSED, line
                assert re.search(r"\b(sg13_lv_[np]mos|rsil|rppd|error_amp)\b", line), line
    assert sum("error_amp" in deck for deck in decks) == 1


def test_geometries_read_from_the_netlists():
    found = blocks.circuit_instances()
    c_units = {group: sum(found[name].fingers for name in names) for group, names in servo.GROUPS.items()}
    print(f"model: trio {c_units['ma']}/{c_units['mc']}/{c_units['mb']} units, output {c_units['out']} "
          f"fingers against XPC's {c_units['pc']}")
    assert (c_units["ma"], c_units["mc"], c_units["mb"]) == (6, 6, 4)
    assert c_units["out"] / c_units["pc"] == pytest.approx(2 / 3)
    assert c_units["slice"] == 2 * c_units["diode"]
    assert blocks.geometry(found["xpac"]).body and not blocks.geometry(found["xpa"]).body


def test_agreement_is_absolute():
    # A model at -1.92% against transistors at -1.72% is 0.20 pp apart
    agree, signed = equations.agreement_pp(-1.92, -1.72)
    assert agree == pytest.approx(0.20, abs=1e-12)
    assert signed == pytest.approx(-0.20, abs=1e-12)
    assert equations.agreement_pp(-1.72, -1.92)[0] == pytest.approx(0.20, abs=1e-12)


def test_worst_in_both_orders():
    points = [("1.08 V, -40 C", -1.9), ("1.32 V, 125 C", 1.2), ("1.2 V, 27 C", 0.0)]
    assert equations.worst(points) == ("1.08 V, -40 C", -1.9)
    assert equations.worst(list(reversed(points))) == ("1.08 V, -40 C", -1.9)
    assert equations.worst([("a", 1.0), ("b", -1.0)]) == ("a", 1.0)
    assert equations.worst([("b", -1.0), ("a", 1.0)]) == ("b", -1.0)
    with pytest.raises(ModelError):
        equations.worst([("a", float("nan"))])
    with pytest.raises(ModelError):
        equations.worst([])


def test_deviation():
    assert float(equations.deviation_pct(4.04, 4.0)) == pytest.approx(1.0, rel=1e-9)
    assert float(equations.deviation_pct(3.96, 4.0)) == pytest.approx(-1.0, rel=1e-9)
    with pytest.raises(ModelError):
        equations.deviation_pct(4.0, 0.0)




def test_missing_or_garbled_block_results(tmp_path):
    with pytest.raises(BlockError):
        blocks.read(tmp_path, "missing.raw")
    (tmp_path / "garbled.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nValues:\n0 1\n")
    with pytest.raises(BlockError):
        blocks.read(tmp_path, "garbled.raw")
    with pytest.raises(BlockError):
        blocks.vector({"v(ga)": np.array([0.1])}, "v(sa)")
    with pytest.raises(BlockError):
        blocks.vector({"v(sa)": np.array([np.nan])}, "v(sa)")


def test_amplifier_grid_is_strict_at_the_lock():
    amplifier = flat_amplifier(offset=-0.4e-3)
    assert amplifier.input_difference(0.2, 0.6, 1e-5) == pytest.approx(-0.4e-3, rel=1e-9)
    assert amplifier.input_difference(0.7, 0.6, 1e-5) == pytest.approx(-0.4e-3, rel=1e-9)
    with pytest.raises(CurveError):
        amplifier.input_difference(0.7, 0.6, 1e-5, strict=True)


def test_kit_constants_and_geometry(tmp_path):
    constants = kit.pelgrom_constants()
    print(f"model: kit threshold constants {constants['nmos'].threshold:.3g} and {constants['pmos'].threshold:.3g} V m")
    assert constants["nmos"].threshold == pytest.approx(3.9e-9, rel=1e-9)
    assert constants["pmos"].threshold == pytest.approx(2.2e-9, rel=1e-9)

    # A 2/0.6 um instance
    unit = kit.Instance("xm", ("d", "g", "s", "b"), "sg13_lv_nmos", 2e-6, 0.6e-6, 1)
    assert kit.threshold_sigma(unit, constants) == pytest.approx(3.9e-9 / np.sqrt(1.2e-12), rel=1e-9)
    assert kit.beta_sigma(unit, constants) > 2e-9 / 0.6e-6

    # read a circuit file, and refuse a kit without the library
    circuit = tmp_path / "pair.sp"
    circuit.write_text("* pair\nXM1 d g s b sg13_lv_nmos w=16u l=0.6u ng=8 $ unit of w=2u\n"
                       "XP1 d g s b sg13_lv_pmos w=9u l=2u\nXR1 a b vss rsil w=1u l=380u $ unit\n")
    devices = kit.instances(circuit)
    assert devices["xm1"] == kit.Instance("xm1", ("d", "g", "s", "b"), "sg13_lv_nmos", 16e-6, 0.6e-6, 8)
    assert devices["xm1"].finger_width == pytest.approx(2e-6) and devices["xm1"].kind == "nmos"
    assert devices["xp1"] == kit.Instance("xp1", ("d", "g", "s", "b"), "sg13_lv_pmos", 9e-6, 2e-6, 1)
    assert devices["xr1"].nodes == ("a", "b", "vss") and devices["xr1"].length == pytest.approx(380e-6)
    with pytest.raises(kit.KitError):
        kit.pelgrom_constants(str(tmp_path / "nokit"))


