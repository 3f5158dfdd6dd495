# Mismatch by Monte Carlo over the device sensitivities

from __future__ import annotations

import dataclasses

import numpy as np

from model import equations as eq
from model import kit, servo
from model.blocks import SLICES

DRAWS = 500
SEED = 1

# Finite-difference steps for the sensitivities
SHIFT_STEP = 1e-3
FACTOR_STEP = 1e-2

# Device groups of the servo, each device with the instances it draws over
SERVO_GROUPS = {
    "trio": ["ma", "mc", "mb"],
    "sense": ["sa", "sac", "sb", "sbc"],
    "step": ["pi", "pic", "nd", "ns"],
    "loads": ["pa", "pac", "pb", "pbc", "pcc", "pj", "pjc", "nj", "pk1", "nk1", "nk01", "pk2", "nk2", "nk02"],
    "distribution": ["pc"],
}
OUTPUT_GROUPS = {"distribution": ["out", "out_cascode"], "slices": ["diode", "slice"]}
AMPLIFIER_PAIR = ([f"xin_pos{k}" for k in range(1, 5)], [f"xin_neg{k}" for k in range(1, 5)])


@dataclasses.dataclass(frozen=True)
class Spread:
    gmr_mean: np.ndarray
    diode_variance_pct2: np.ndarray
    groups: dict[str, float]

    @property
    def sigma_over_mean_pct(self) -> float:
        return float(100.0 * self.gmr_mean.std(ddof=1) / self.gmr_mean.mean())


@dataclasses.dataclass(frozen=True)
class Sensitivity:
    # d ln(gm*R) and d ln(I_d) per volt of threshold shift and per unit of β factor
    gmr_shift: float
    gmr_factor: float
    current_shift: float
    current_factor: float


def output_point(c: servo.Circuit, state: servo.State):
    # gm*R and delivered current of one output at a fixed servo state
    current, voltage = servo.deliver(c, state)
    return eq.gm_r(eq.slice_gm(c.devices["slice"], voltage, servo.SLICE_DRAIN), c.r_ref), current


def servo_point(c: servo.Circuit):
    prediction = servo.predict(c=c)
    return prediction.gmr, prediction.diode_current


def sensitivity(point, c: servo.Circuit, name: str, base) -> Sensitivity:
    # Step one device's threshold and β and read both figures again
    shifted = point(c.drawn(name, shift=SHIFT_STEP))
    scaled = point(c.drawn(name, factor=FACTOR_STEP))
    (gmr_shift, current_shift), (gmr_factor, current_factor) = (
        [np.log(value / reference) / step for value, reference in zip(moved, base)]
        for moved, step in ((shifted, SHIFT_STEP), (scaled, FACTOR_STEP)))
    return Sensitivity(gmr_shift, gmr_factor, current_shift, current_factor)


def instance_sigmas(names, instances, constants):
    # σ(ΔVT) and σ(Δβ/β) of each instance behind one model device
    return [(kit.threshold_sigma(instances[name], constants), kit.beta_sigma(instances[name], constants))
            for name in names]


def draw_device(generator, sigmas, draws, count=1):
    # mean shift and factor over a device's instances, for each draw and copy
    shift = np.zeros((draws, count))
    factor = np.zeros((draws, count))
    for threshold, beta in sigmas:
        shift += generator.normal(0.0, threshold, (draws, count))
        factor += generator.normal(0.0, beta, (draws, count))
    return shift / len(sigmas), factor / len(sigmas)


def run(c: servo.Circuit, instances, draws: int = DRAWS, seed: int = SEED) -> Spread:
    constants = kit.pelgrom_constants()
    generator = np.random.default_rng(seed)
    base_servo = servo_point(c)
    state = servo.solve(c)
    base_output = output_point(c, state)

    # Sum each group's part of ln(gm*R) and ln(I_d) for every draw and output
    parts = {group: np.zeros((draws, SLICES)) for group in (*SERVO_GROUPS, *OUTPUT_GROUPS, "amplifier")}
    currents = np.zeros((draws, SLICES))
    for group, names in SERVO_GROUPS.items():
        for name in names:
            slope = sensitivity(servo_point, c, name, base_servo)
            shift, factor = draw_device(generator, instance_sigmas(servo.GROUPS[name], instances, constants), draws)
            parts[group] += slope.gmr_shift * shift + slope.gmr_factor * factor
            currents += slope.current_shift * shift + slope.current_factor * factor

    # Draw every output's own devices apart
    for group, names in OUTPUT_GROUPS.items():
        for name in names:
            slope = sensitivity(lambda circuit: output_point(circuit, state), c, name, base_output)
            shift, factor = draw_device(generator, instance_sigmas(servo.GROUPS[name], instances, constants),
                                        draws, SLICES)
            parts[group] += slope.gmr_shift * shift + slope.gmr_factor * factor
            currents += slope.current_shift * shift + slope.current_factor * factor

    # Take the amplifier's offset from its input pair alone
    positive, negative = (instance_sigmas(names, instances, constants) for names in AMPLIFIER_PAIR)
    offset = draw_device(generator, positive, draws)[0] - draw_device(generator, negative, draws)[0]
    raised = servo_point(c.drawn("amplifier", offset=SHIFT_STEP))
    parts["amplifier"] += np.log(raised[0] / base_servo[0]) / SHIFT_STEP * offset
    currents += np.log(raised[1] / base_servo[1]) / SHIFT_STEP * offset

    # Each output's gm*R, the mean of the eight, and the diodes' spread
    total = sum(parts.values())
    gmr_mean = (base_servo[0] * np.exp(total)).mean(axis=1)
    delivered = np.exp(currents)
    variance = (100.0 * (delivered / delivered.mean(axis=1, keepdims=True) - 1)).var(axis=1, ddof=1)
    groups = {group: float(100.0 * np.exp(part).mean(axis=1).std(ddof=1)) for group, part in parts.items()}
    return Spread(gmr_mean=gmr_mean, diode_variance_pct2=variance, groups=groups)
