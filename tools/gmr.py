# gm*R arithmetic

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence
from typing import Any

import numpy as np


def _single(value: Any, what: str) -> complex:
    # take exactly one finite value
    array = np.asarray(value)
    if array.size != 1:
        raise ValueError(f"{what}: expected one value, got {array.size}")
    number = complex(array.reshape(()).item())
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise ValueError(f"{what}: value {number} is not finite")
    return number


def _real(value: Any, what: str) -> float:
    number = _single(value, what)
    if number.imag != 0.0:
        raise ValueError(f"{what}: expected a real value, got {number}")
    return number.real


def transconductance(drain_current: Any, gate_voltage: Any, *,
                     into_drain: bool = True) -> float:
    current = _single(drain_current, "drain current")
    voltage = _single(gate_voltage, "gate voltage")
    if voltage == 0:
        raise ValueError("gate voltage phasor is zero: no AC drive")

    # Negate a current that flows out of the drain, as the current of the
    # source holding the drain does in ngspice.
    if not into_drain:
        current = -current

    # take the in-phase part
    gm = (current / voltage).real
    if not math.isfinite(gm):
        raise ValueError(f"transconductance {gm} is not finite")

    # Reject a gm that is not positive, because it means the current
    # direction does not match the testbench.
    if gm <= 0:
        raise ValueError(
            f"transconductance {gm:.6g} S is not positive: the drain current "
            f"sign convention (into_drain={into_drain}) does not match the bench"
        )
    return gm


def resistance(voltage: Any, current: Any) -> float:
    volts = _real(voltage, "voltage")
    amps = _real(current, "current")
    if amps == 0:
        raise ValueError("current is zero: resistance undefined")

    ohms = volts / amps
    if not math.isfinite(ohms) or ohms <= 0:
        raise ValueError(
            f"resistance {volts:.6g} V / {amps:.6g} A = {ohms:.6g} ohm is not positive"
        )
    return ohms


def deviation_pct(value: Any, typical: Any) -> float | np.ndarray:
    # check the reference
    reference = _real(typical, "typical")
    if reference == 0:
        raise ValueError("typical value is zero: deviation undefined")

    # check the values
    values = np.asarray(value, dtype=np.float64)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"value {value!r} is not finite")

    # return a float for a scalar input
    result = 100.0 * (values / reference - 1.0)
    if result.ndim == 0:
        return float(result)
    return result


def variance_pct2(currents: Iterable[float]) -> float:
    # check the currents
    if not isinstance(currents, np.ndarray):
        currents = list(currents)
    values = np.asarray(currents, dtype=np.float64).ravel()
    if values.size < 2:
        raise ValueError(f"need at least two currents, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a current is not finite")
    if not np.all(values > 0):
        raise ValueError("a current is not positive")

    # sample variance of the deviations from the mean
    deviations = 100.0 * (values / values.mean() - 1.0)
    return float(np.var(deviations, ddof=1))


def worst(points: Iterable[Sequence[Any]], low: float | None = None,
          high: float | None = None) -> tuple[Any, float]:
    # check the bounds
    if low is None and high is None:
        raise ValueError("no bound given: need low, high or both")
    for name, bound in (("low", low), ("high", high)):
        if bound is not None and not math.isfinite(bound):
            raise ValueError(f"{name} bound {bound} is not finite")
    if low is not None and high is not None and low > high:
        raise ValueError(f"low bound {low} is above high bound {high}")

    pairs = list(points)
    if not pairs:
        raise ValueError("no points to choose from")

    # Replace the best point only on a strictly smaller margin. A tie
    # then goes to the earlier point.
    best: tuple[Any, float] | None = None
    best_margin = math.inf
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"point {pair!r} is not a (label, value) pair")
        label, value = pair
        number = _real(value, f"value of {label!r}")

        # margin to the nearer bound
        margins = []
        if low is not None:
            margins.append(number - low)
        if high is not None:
            margins.append(high - number)
        margin = min(margins)

        if best is None or margin < best_margin:
            best, best_margin = (label, number), margin
    return best
