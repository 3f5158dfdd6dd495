# Servo equations

from __future__ import annotations

from typing import Callable

import numpy as np
from scipy import optimize

from model.devices import CurveError, Device

SOLVE_TOLERANCE = 1e-12


class ModelError(ValueError):
    pass


def root(function: Callable[[float], float], low: float, high: float, what: str) -> float:
    # Bracketed root, with grid and bracket failures as model errors
    try:
        low_value, high_value = function(low), function(high)
        if low_value * high_value > 0:
            raise ModelError(f"{what}: no solution between {low:.4g} and {high:.4g}")
        return optimize.brentq(function, low, high, xtol=SOLVE_TOLERANCE, rtol=1e-13)
    except CurveError as error:
        raise ModelError(f"{what}: {error}") from None


# Constant-gm law

def step_voltage(step_current: float, step_resistance: float) -> float:
    # ΔV = Is·R_step
    return step_current * step_resistance


def sense_voltage(current: float, copy_ratio: float, sense_resistance: float) -> float:
    # s = ρ·I·R_s for a copy of ratio ρ into a ground-referred string
    return copy_ratio * current * sense_resistance


def secant_gm(ia: float, ib: float, units_a: float, units_b: float, step: float) -> float:
    # gm_sec of one unit = (IA/N_A - IB/N_B)/ΔV
    return (ia / units_a - ib / units_b) / step


def density_ratio(ia: float, ib: float, units_a: float, units_b: float) -> float:
    # r = (IA/N_A)/(IB/N_B)
    return (ia / units_a) / (ib / units_b)


def ideal_gm(ratio: float, units_b: float, step_share: float, step_resistance: float) -> float:
    # gm of one unit under square law, (r - 1)·(IB/N_B)/ΔV = (r - 1)/(N_B·γ·R_step)
    return (ratio - 1.0) / (units_b * step_share * step_resistance)


# Replica trio

def current_b(device_b: Device, ga: float, drain_b: float, step_share: float, step_resistance: float) -> float:
    # IB = I_MB(ga - γ·IB·R_step, db), solved for IB
    def residual(ib):
        return ib - device_b.current(ga - step_voltage(step_share * ib, step_resistance), drain_b)

    high = (ga - device_b.table.gate[0] - device_b.shift) / (step_share * step_resistance)
    return root(residual, 0.0, high * (1 - 1e-9), "IB at ga")


# Loads and copies

def diode_stack(current: float, main: Device, cascode: Device, cascode_gate: float, vdd: float):
    # Gate of a cascoded pMOS diode (gate on the cascode's drain) carrying
    # current, and the node between the two devices
    def between(gate):
        def excess(node):
            return main.current(vdd - gate, vdd - node) - current

        if excess(cascode_gate) <= 0:
            return cascode_gate
        return root(excess, cascode_gate, vdd, "main device drain")

    def residual(gate):
        node = between(gate)
        return cascode.current(node - cascode_gate, node - gate, vdd - node) - current

    gate = root(residual, max(cascode_gate - 0.5, vdd - main.table.gate[-1]), vdd, "diode stack gate")
    return gate, between(gate)


def copy_current(gate: float, main: Device, cascode: Device, cascode_gate: float, vdd: float,
                 load: Callable[[float], float]) -> float:
    # Current of a cascoded pMOS copy at V_SG = vdd - gate into a load that
    # sets its drain at load(current)
    def residual(node):
        current = main.current(vdd - gate, vdd - node)
        return cascode.current(node - cascode_gate, node - load(current), vdd - node) - current

    node = root(residual, cascode_gate, vdd, "copy node")
    return main.current(vdd - gate, vdd - node)


def diode_voltage(device: Device, current: float) -> float:
    # V_GS of an nMOS diode (gate on drain) at current
    return root(lambda gate: device.current(gate, gate) - current, 0.0, device.table.gate[-1], "diode voltage")


def bias_line(vdd: float, diode: Device, sinks, resistance: float = 0.0, top_sinks=()):
    # Line below a pMOS diode that the sinks pull down, through a resistor
    # from the diode when one is given. Each sink is (device, gate).
    def line_current(top):
        if resistance == 0.0:
            return sum(device.current(gate, top) for device, gate in sinks)
        return root(lambda flow: flow - sum(device.current(gate, top - flow * resistance) for device, gate in sinks),
                    0.0, top / resistance, "bias line current")

    def residual(top):
        pulled = sum(device.current(gate, top) for device, gate in top_sinks) + line_current(top)
        return diode.current(vdd - top, vdd - top) - pulled

    top = root(residual, 1e-3, vdd, "bias line")
    return top - line_current(top) * resistance


# Slice

def slice_gm(device: Device, gate: float, drain: float) -> float:
    # gm of the slice at its own V_DS
    return device.gm(gate, drain)


def gm_r(gm: float, r_ref: float) -> float:
    return gm * r_ref


# Comparison with the transistors

def deviation_pct(value, typical: float):
    if typical == 0:
        raise ModelError("typical gm*R is zero")
    return 100.0 * (np.asarray(value, float) / typical - 1.0)


def agreement_pp(model_pct: float, transistor_pct: float) -> tuple[float, float]:
    # absolute and signed difference in percentage points
    signed = float(model_pct - transistor_pct)
    return abs(signed), signed


def worst(points):
    # the point of largest magnitude, the earlier one on a tie
    best = None
    for label, value in points:
        if not np.isfinite(value):
            raise ModelError(f"{label}: value {value} is not finite")
        if best is None or abs(value) > abs(best[1]):
            best = (label, float(value))
    if best is None:
        raise ModelError("no points to choose from")
    return best
