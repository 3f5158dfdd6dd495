# Model tests

from __future__ import annotations

import numpy as np
import pytest

from model import blocks, equations, kit
from model.blocks import BlockError, Curve
from model.equations import ModelError

# Ideal square-law replica
THRESHOLD = 0.4
BETA_UNIT = 2e-3
STEP_LAMBDA = 1e4
KAPPA = 0.5


def square_law(units, gate):
    return units * 0.5 * BETA_UNIT * (gate - THRESHOLD) ** 2


def square_trio(lock_ga=0.62):
    gates = np.linspace(THRESHOLD + 0.01, lock_ga + 0.05, 351)
    curves = [Curve(gates, square_law(units, gates)) for units in (equations.N_A, equations.N_C, equations.N_B)]
    return equations.trio_from_curves(*curves)


def test_secant_equals_tangent_for_square_law():
    print("model: square-law replica, secant against tangent gm at vc")
    trio = square_trio()
    state = equations.trio_state(trio, 0.62, STEP_LAMBDA, KAPPA)
    assert equations.secant_gm(state) == pytest.approx(equations.tangent_gm(trio, state.vc), rel=1e-6)

    # check the step against its own equation
    assert state.step == pytest.approx(STEP_LAMBDA * state.ib, rel=1e-12)
    assert state.vc == pytest.approx(0.62 - 0.5 * state.step, rel=1e-12)


def test_lock_meets_the_ratio():
    print("model: lock of a square-law replica at r = 9")
    trio = square_trio(0.55)

    # Sense ratios with ρ_B/ρ_A = 13.5 set IA = 13.5 IB, so r = 9, which
    # a square law meets at Vov_B = 50 mV and ga = 0.55 V
    rho_a, rho_b = 100.0, 1350.0
    reference = 0.55
    state = equations.lock(trio, STEP_LAMBDA, KAPPA, rho_a, rho_b, 1e12, 0.0, reference)
    assert state.ia / state.ib == pytest.approx(13.5, rel=1e-6)

    # For square law, (√r - 1)·Vov_B = ΔV gives IB and hence gm exactly
    overdrive_b = state.gb - THRESHOLD
    assert (3 - 1) * overdrive_b == pytest.approx(state.step, rel=1e-6)
    expected_gm = (9 - 1) * (state.ib / equations.N_B) / state.step
    assert equations.secant_gm(state) == pytest.approx(expected_gm, rel=1e-9)
    assert state.ga == pytest.approx(0.55, rel=1e-6)


def test_offset_moves_the_lock_by_its_sign():
    trio = square_trio(0.55)
    base = equations.lock(trio, STEP_LAMBDA, KAPPA, 100.0, 1350.0, 1e12, 0.0, 0.55)
    raised = equations.lock(trio, STEP_LAMBDA, KAPPA, 100.0, 1350.0, 1e12, 1e-3, 0.55)
    print(f"model: IA/IB {base.ia / base.ib:.5f} at no offset, {raised.ia / raised.ib:.5f} at +1 mV")

    # A positive sb - sa offset asks for sa below sb, so IA/IB falls
    assert raised.ia / raised.ib < base.ia / base.ib


def test_no_lock_outside_the_window():
    trio = square_trio(0.55)
    with pytest.raises(ModelError):
        equations.lock(trio, STEP_LAMBDA, KAPPA, 1.0, 1e6, 1e12, 0.0, 0.55)


def test_slice_gm_power_law():
    currents = np.array([80e-6, 90e-6, 100e-6])
    gms = 1e-3 * np.sqrt(currents / 100e-6)
    assert equations.slice_gm(81e-6, currents, gms) == pytest.approx(1e-3 * np.sqrt(0.81), rel=1e-9)
    assert equations.gm_exponent(currents, gms) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ModelError):
        equations.slice_gm(200e-6, currents, gms)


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


def sweep(difference):
    gate = np.linspace(0.3, 1.2, len(difference))
    data = {"v(ga)": gate, "v(sa)": 0.2 + np.asarray(difference), "v(sb)": np.full(len(difference), 0.2)}
    for node in ("da", "db", "vbp", "vcasp", "vc", "gb"):
        data[f"v({node})"] = gate
    return data


def test_replica_lock_interpolates_the_crossing():
    data = sweep([-0.02, -0.01, 0.01, 0.03])
    lock = blocks.replica_lock(data)
    assert lock["ga"] == pytest.approx(0.75, rel=1e-9)


def test_replica_lock_refuses_no_or_two_crossings():
    with pytest.raises(BlockError):
        blocks.replica_lock(sweep([-0.02, -0.01, -0.01, -0.03]))
    with pytest.raises(BlockError):
        blocks.replica_lock(sweep([-0.02, 0.01, -0.01, 0.03]))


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


def test_device_curve_must_rise():
    data = {"v(ga)": np.array([0.5, 0.51, 0.52]), "i(vda)": np.array([1e-5, 0.0, -1e-5])}
    curve = blocks.device_curve(data, "ga", "vda", 2e-5)
    assert curve.current == pytest.approx([1e-5, 2e-5, 3e-5])
    with pytest.raises(BlockError):
        blocks.device_curve({"v(ga)": data["v(ga)"], "i(vda)": -data["i(vda)"]}, "ga", "vda", 2e-5)


def test_kit_constants_and_geometry(tmp_path):
    constants = kit.pelgrom_constants()
    print(f"model: kit threshold constants {constants['nmos'].threshold:.3g} and {constants['pmos'].threshold:.3g} V m")
    assert constants["nmos"].threshold == pytest.approx(3.9e-9, rel=1e-9)
    assert constants["pmos"].threshold == pytest.approx(2.2e-9, rel=1e-9)

    # A 2/0.6 um instance
    unit = kit.Device("nmos", 2e-6, 0.6e-6)
    assert kit.threshold_sigma(unit, constants) == pytest.approx(3.9e-9 / np.sqrt(1.2e-12), rel=1e-9)
    assert kit.beta_sigma(unit, constants) > 2e-9 / 0.6e-6

    # read a circuit file, and refuse a kit without the library
    circuit = tmp_path / "pair.sp"
    circuit.write_text("* pair\nXM1 d g s b sg13_lv_nmos w=2u l=0.6u ng=1 $ unit\nXP1 d g s b sg13_lv_pmos w=9u l=2u\n")
    devices = kit.devices(circuit)
    assert devices["xm1"] == kit.Device("nmos", 2e-6, 0.6e-6)
    assert devices["xp1"] == kit.Device("pmos", 9e-6, 2e-6)
    with pytest.raises(kit.KitError):
        kit.pelgrom_constants(str(tmp_path / "nokit"))

