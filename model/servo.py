# gm*R prediction from block runs

from __future__ import annotations

import dataclasses

from model import equations as eq
from model.blocks import Blocks

# Slice width in trio units (16 um against 2 um)
SLICE_UNITS = 8


@dataclasses.dataclass(frozen=True)
class Prediction:
    lock: eq.Lock
    gm_secant: float
    gm_tangent: float
    diode_current: float
    gm_slice: float
    gmr: float


def nominal_trio(blocks: Blocks) -> eq.Trio:
    return eq.trio_from_curves(blocks.trio_a, blocks.trio_c, blocks.trio_b)


def predict(blocks: Blocks, trio: eq.Trio | None = None, rho_a: float | None = None,
            rho_b: float | None = None, step_lambda: float | None = None,
            offset: float | None = None, mu: float | None = None) -> Prediction:
    # Lock the servo, then carry MC's current to the slice
    trio = trio or nominal_trio(blocks)
    state = eq.lock(trio, blocks.step_lambda if step_lambda is None else step_lambda, blocks.step_kappa,
                    blocks.rho_a if rho_a is None else rho_a, blocks.rho_b if rho_b is None else rho_b,
                    blocks.amplifier_gain, blocks.amplifier_offset if offset is None else offset, blocks.ga)
    diode = eq.delivered_current(state.ic, blocks.mu if mu is None else mu)
    gm = eq.slice_gm(diode, blocks.slice_diode_current, blocks.slice_gm)
    return Prediction(lock=state, gm_secant=eq.secant_gm(state), gm_tangent=eq.tangent_gm(trio, state.vc),
                      diode_current=diode, gm_slice=gm, gmr=eq.gm_r(gm, blocks.r_ref))


def error_terms(blocks: Blocks, prediction: Prediction) -> dict[str, float]:
    # Factor gm*R as (ρ - 1)/(N_B·γ) · R_ref/R_step · W_s/(W_u·s) · f_slice
    state = prediction.lock
    density_ratio = (state.ia / eq.N_A) / (state.ib / eq.N_B)
    step_resistance = blocks.step_lambda * blocks.load_b / blocks.step_current
    step_ratio = blocks.step_current / blocks.load_b
    secant_ratio = prediction.gm_secant / prediction.gm_tangent
    slice_ratio = prediction.gm_slice / (SLICE_UNITS * prediction.gm_tangent)
    return {
        "density_ratio": density_ratio,
        "step_ratio": step_ratio,
        "resistor_ratio": blocks.r_ref / step_resistance,
        "secant_ratio": secant_ratio,
        "slice_ratio": slice_ratio,
    }
