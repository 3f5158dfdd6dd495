# Loop gain margins

import dataclasses

import numpy as np


class LoopGainError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    frequency: float
    margin_deg: float


def return_ratio(voltage_ratio, current_ratio):
    # Combine the voltage and current injections (Middlebrook's double injection)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def from_injections(plot, name):
    # Return ratio of the loop whose ratios a run wrote as NAME_tv and NAME_ti
    return return_ratio(plot[f"{name}_tv"], plot[f"{name}_ti"])


def decibels(value):
    return 20 * np.log10(np.abs(value))


def _wrapped(phase_deg):
    return (phase_deg + 180.0) % 360.0 - 180.0


def _check(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise LoopGainError("the loop gain needs matching frequency and gain vectors of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopGainError("the frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopGainError("the loop gain holds a zero, an infinity or a nan")
    return np.log10(frequency), decibels(gain), np.degrees(np.unwrap(np.angle(gain)))


def unity_crossings(frequency, gain):
    # Phase margin at every unity-gain crossing, interpolated in log frequency
    decades, magnitude_db, phase_deg = _check(frequency, gain)
    if magnitude_db[0] <= 0:
        raise LoopGainError(f"the loop gain is {magnitude_db[0]:.2f} dB at the first point, not above unity")
    found = []
    for index in np.nonzero(np.signbit(magnitude_db[:-1]) != np.signbit(magnitude_db[1:]))[0]:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        at = decades[index] + share * (decades[index + 1] - decades[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        found.append(Crossing(10 ** at, 180.0 - abs(_wrapped(phase))))
    if magnitude_db[-1] > 0:
        raise LoopGainError("the loop gain is above unity at the last point, so the sweep ends too early")
    return found


def gain_margin_db(frequency, gain):
    # Least gain margin where the phase passes -180 deg above the first unity-gain crossing
    # A loop whose phase starts at -180 deg would otherwise count its low-frequency gain.
    decades, magnitude_db, phase_deg = _check(frequency, gain)
    unity = np.log10(unity_crossings(frequency, gain)[0].frequency)
    turns = np.floor((phase_deg + 180.0) / 360.0)
    margins = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        if decades[index] < unity:
            continue
        edge = 360.0 * max(turns[index], turns[index + 1]) - 180.0
        share = (edge - phase_deg[index]) / (phase_deg[index + 1] - phase_deg[index])
        margins.append(-(magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])))
    return min(margins) if margins else None
