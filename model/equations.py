# Servo equations

from __future__ import annotations

import dataclasses

import numpy as np
from scipy import interpolate, optimize

# Units of each trio device
N_A = 6
N_C = 6
N_B = 4

# Lock search about the replica's own lock
LOCK_SPAN = 0.03


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Trio:
    # currents of MA, MC and MB against gate voltage, with a threshold shift
    # and a relative current factor for each (zero in the nominal model)
    curve_a: interpolate.CubicSpline
    curve_c: interpolate.CubicSpline
    curve_b: interpolate.CubicSpline
    window_a: tuple[float, float]
    window_c: tuple[float, float]
    window_b: tuple[float, float]
    shift: tuple[float, float, float] = (0.0, 0.0, 0.0)
    factor: tuple[float, float, float] = (0.0, 0.0, 0.0)


@dataclasses.dataclass(frozen=True)
class Lock:
    ga: float
    vc: float
    gb: float
    step: float
    ia: float
    ic: float
    ib: float


def spline(voltage, current) -> interpolate.CubicSpline:
    return interpolate.CubicSpline(np.asarray(voltage, float), np.asarray(current, float))


def trio_from_curves(a, c, b) -> Trio:
    return Trio(spline(a.voltage, a.current), spline(c.voltage, c.current), spline(b.voltage, b.current),
                (a.voltage[0], a.voltage[-1]), (c.voltage[0], c.voltage[-1]), (b.voltage[0], b.voltage[-1]))


def device_current(curve, window, gate, shift=0.0, factor=0.0) -> float:
    # I(v) of a trio device, shifted in threshold and scaled in beta
    voltage = gate - shift
    if not window[0] <= voltage <= window[1]:
        raise ModelError(f"gate voltage {voltage:.4f} V is outside the measured {window[0]:.4f} to {window[1]:.4f} V")
    return float((1.0 + factor) * curve(voltage))


def current_a(trio: Trio, ga: float) -> float:
    return device_current(trio.curve_a, trio.window_a, ga, trio.shift[0], trio.factor[0])


def current_c(trio: Trio, vc: float) -> float:
    return device_current(trio.curve_c, trio.window_c, vc, trio.shift[1], trio.factor[1])


def current_b(trio: Trio, gb: float) -> float:
    return device_current(trio.curve_b, trio.window_b, gb, trio.shift[2], trio.factor[2])


def step_voltage(ib: float, step_lambda: float) -> float:
    # ΔV = Is·R_step = λ·IB, with λ = R_step·Is/IB
    return step_lambda * ib


def step_current_b(trio: Trio, ga: float, step_lambda: float) -> float:
    # IB = I_MB(ga - λ·IB), solved for IB
    low_gate = trio.window_b[0] + trio.shift[2] + 1e-9
    high_gate = trio.window_b[1] + trio.shift[2] - 1e-9
    low, high = max((ga - high_gate) / step_lambda, 0.0), (ga - low_gate) / step_lambda

    def residual(ib):
        return ib - current_b(trio, ga - step_voltage(ib, step_lambda))

    if not low < high or residual(low) * residual(high) > 0:
        raise ModelError(f"no IB for ga = {ga:.4f} V inside the measured MB window")
    return optimize.brentq(residual, low, high, xtol=1e-15, rtol=1e-12)


def sense_difference(ia: float, ib: float, rho_a: float, rho_b: float) -> float:
    # sa - sb = ρ_A·IA - ρ_B·IB
    return rho_a * ia - rho_b * ib


def amplifier_input(ga: float, ga_reference: float, gain: float, offset: float) -> float:
    # sb - sa that holds the output at ga: offset plus ga over the gain
    return offset + (ga - ga_reference) / gain


def trio_state(trio: Trio, ga: float, step_lambda: float, kappa: float) -> Lock:
    ib = step_current_b(trio, ga, step_lambda)
    step = step_voltage(ib, step_lambda)
    vc = ga - kappa * step
    return Lock(ga=ga, vc=vc, gb=ga - step, step=step, ia=current_a(trio, ga), ic=current_c(trio, vc), ib=ib)


def lock(trio: Trio, step_lambda: float, kappa: float, rho_a: float, rho_b: float,
         gain: float, offset: float, ga_reference: float) -> Lock:
    # Solve ρ_A·IA - ρ_B·IB + offset + (ga - ga0)/A = 0 for ga
    def residual(ga):
        state = trio_state(trio, ga, step_lambda, kappa)
        return sense_difference(state.ia, state.ib, rho_a, rho_b) + amplifier_input(ga, ga_reference, gain, offset)

    low, high = ga_reference - LOCK_SPAN, ga_reference + LOCK_SPAN
    if residual(low) * residual(high) > 0:
        raise ModelError("the servo has no lock within 30 mV of the replica's own")
    ga = optimize.brentq(residual, low, high, xtol=1e-12, rtol=1e-12)
    return trio_state(trio, ga, step_lambda, kappa)


def secant_gm(state: Lock) -> float:
    # gm_sec of one unit = (IA/N_A - IB/N_B)/ΔV
    return (state.ia / N_A - state.ib / N_B) / state.step


def tangent_gm(trio: Trio, vc: float) -> float:
    # slope of one MC unit at vc
    return float(trio.curve_c(vc - trio.shift[1], 1) * (1.0 + trio.factor[1])) / N_C


def delivered_current(ic: float, mu: float) -> float:
    # I_d = μ·Ic
    return mu * ic


def slice_gm(diode_current, currents, gms) -> float:
    # gm of the slice against its diode's current, a power law fitted in logs
    currents, gms = np.asarray(currents, float), np.asarray(gms, float)
    if np.any(currents <= 0) or np.any(gms <= 0):
        raise ModelError("slice table has a current or gm that is not positive")
    span = np.log(diode_current / currents)
    if span.max() < -0.1 or span.min() > 0.1:
        raise ModelError(f"diode current {diode_current:.4g} A is far outside the slice table")
    slope, intercept = np.polyfit(np.log(currents), np.log(gms), 1)
    return float(np.exp(intercept + slope * np.log(diode_current)))


def gm_exponent(currents, gms) -> float:
    # d ln gm / d ln I of the slice
    return float(np.polyfit(np.log(currents), np.log(gms), 1)[0])


def gm_r(gm: float, r_ref: float) -> float:
    return gm * r_ref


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
