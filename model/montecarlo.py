# Mismatch by Monte Carlo over the block sensitivities

from __future__ import annotations

import dataclasses

import numpy as np

from model import equations as eq
from model import kit, servo
from model.blocks import Blocks, ROOT, SLICES

DRAWS = 500
SEED = 1


@dataclasses.dataclass(frozen=True)
class Spread:
    gmr_mean: np.ndarray
    diode_variance_pct2: np.ndarray
    groups: dict[str, float]

    @property
    def sigma_over_mean_pct(self) -> float:
        return float(100.0 * self.gmr_mean.std(ddof=1) / self.gmr_mean.mean())


class Draw:
    # Threshold and beta draws of the instances of one device group
    def __init__(self, generator, constants, devices):
        self.generator, self.constants, self.devices = generator, constants, devices

    def group(self, names, enabled=True):
        # mean ΔVT and Δβ/β over the unit instances of a group
        if not enabled:
            return 0.0, 0.0
        shifts = [self.generator.normal(0.0, kit.threshold_sigma(self.devices[name], self.constants)) for name in names]
        factors = [self.generator.normal(0.0, kit.beta_sigma(self.devices[name], self.constants)) for name in names]
        return float(np.mean(shifts)), float(np.mean(factors))

    def copy_error(self, copy, master, gm_ratio, enabled=True):
        # ΔI/I of a mirror copy against its master, (gm/I)·(ΔVT_m - ΔVT_c) + Δβ_c - Δβ_m
        if not enabled:
            return 0.0
        shift_copy, factor_copy = self.group([copy])
        shift_master, factor_master = master
        return gm_ratio * (shift_master - shift_copy) + factor_copy - factor_master


def geometry() -> dict[str, kit.Device]:
    found = {}
    for path in ("circuits/replica.sp", "circuits/distribution.sp", "circuits/local_diode.sp",
                 "circuits/error_amp.sp"):
        found.update(kit.devices(ROOT / path))
    found.update({f"slice_{name}": device for name, device in kit.devices(ROOT / "benches/slice.sp").items()})
    return found


def sample(blocks: Blocks, draw: Draw, only: str | None = None):
    # One draw of every group, or of one group alone
    def on(group):
        return only is None or only == group

    nominal = servo.nominal_trio(blocks)
    a = draw.group([f"xma{k}" for k in range(1, 7)], on("trio"))
    c = draw.group([f"xmc{k}" for k in range(1, 7)], on("trio"))
    b = draw.group([f"xmb{k}" for k in range(1, 5)], on("trio"))
    trio = dataclasses.replace(nominal, shift=(a[0], c[0], b[0]), factor=(a[1], c[1], b[1]))

    # Draw each master once, because XPB feeds both sense B and the step
    load_a = draw.group(["xpa"], on("sense"))
    load_b = draw.group(["xpb"], on("sense") or on("step"))
    step_diode = draw.group(["xnd"], on("step"))
    master = draw.group(["xpc"], on("distribution"))

    # sense and step ratios
    sense_a = draw.copy_error("xsa", load_a, blocks.load_a_gm_ratio, on("sense"))
    sense_b = draw.copy_error("xsb", load_b, blocks.load_b_gm_ratio, on("sense"))
    step = (draw.copy_error("xpi", load_b, blocks.load_b_gm_ratio, on("step"))
            + draw.copy_error("xns", step_diode, blocks.step_mirror_gm_ratio, on("step")))

    # Take the amplifier's offset from its input pair alone
    positive = draw.group([f"xin_pos{k}" for k in range(1, 5)], on("amplifier"))[0]
    negative = draw.group([f"xin_neg{k}" for k in range(1, 5)], on("amplifier"))[0]

    prediction = servo.predict(blocks, trio=trio, rho_a=blocks.rho_a * (1 + sense_a),
                               rho_b=blocks.rho_b * (1 + sense_b), step_lambda=blocks.step_lambda * (1 + step),
                               offset=blocks.amplifier_offset + positive - negative)

    # carry the master's current to each diode and slice
    exponent = eq.gm_exponent(blocks.slice_diode_current, blocks.slice_gm)
    diode_ratio = diode_gm_ratio(blocks)
    currents, products = [], []
    for k in range(1, SLICES + 1):
        current = prediction.diode_current * (1 + draw.copy_error(f"xp{k}", master, blocks.output_gm_ratio,
                                                                   on("distribution")))
        diode_shift, diode_factor = draw.group(["xmd"], on("slices"))
        slice_shift, slice_factor = draw.group(["slice_xm"], on("slices"))
        slice_error = slice_factor - diode_factor + diode_ratio * (diode_shift - slice_shift)
        gm = eq.slice_gm(current, blocks.slice_diode_current, blocks.slice_gm)
        gm *= np.exp(exponent * slice_error + (1 - exponent) * slice_factor)
        currents.append(current)
        products.append(eq.gm_r(gm, blocks.r_ref))
    return float(np.mean(products)), float(np.var(100.0 * (np.array(currents) / np.mean(currents) - 1), ddof=1))


def diode_gm_ratio(blocks: Blocks) -> float:
    # gm/I of the local diode, from its voltage against current
    return float(np.polyfit(blocks.slice_bias, np.log(blocks.slice_diode_current), 1)[0])


def run(blocks: Blocks, draws: int = DRAWS, seed: int = SEED) -> Spread:
    constants = kit.pelgrom_constants()
    devices = geometry()
    results = {}
    for group in (None, "trio", "sense", "step", "amplifier", "distribution", "slices"):
        draw = Draw(np.random.default_rng(seed), constants, devices)
        results[group] = np.array([sample(blocks, draw, group) for _ in range(draws)])
    whole = results[None]
    mean = whole[:, 0].mean()
    groups = {group: float(100.0 * values[:, 0].std(ddof=1) / mean) for group, values in results.items() if group}
    return Spread(gmr_mean=whole[:, 0], diode_variance_pct2=whole[:, 1], groups=groups)
