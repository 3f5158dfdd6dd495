# Device curves on fixed grids

from __future__ import annotations

import dataclasses

import numpy as np
from scipy import interpolate


LEAKAGE_FLOOR = 1e-7


class CurveError(ValueError):
    pass


class Table:
    # Drain current of one finger against |V_GS| and |V_DS| at each |V_BS|,
    # bicubic in the two voltages and linear between body voltages
    def __init__(self, gate, drain, current, body=(0.0,), gm=None):
        self.gate = np.asarray(gate, float)
        self.drain = np.asarray(drain, float)
        self.body = np.asarray(body, float)
        current = np.asarray(current, float).reshape(len(self.body), len(self.gate), len(self.drain))
        if not np.all(np.isfinite(current)):
            raise CurveError("device table holds a value that is not finite")
        # Check above the leakage floor, where the curve carries the model
        edge = current[:, :, -1]
        if np.any((np.diff(edge, axis=1) <= 0) & (edge[:, 1:] > LEAKAGE_FLOOR)):
            raise CurveError("device current does not rise with gate voltage")
        self.current = current
        self.splines = [self._spline(plane) for plane in current]

        # Take gm from the simulator's own where it is given
        self.gm_splines = None
        if gm is not None:
            gm = np.asarray(gm, float).reshape(current.shape)
            if not np.all(np.isfinite(gm)):
                raise CurveError("device gm table holds a value that is not finite")
            self.gm_splines = [self._spline(plane) for plane in gm]

    def _spline(self, plane):
        return interpolate.RectBivariateSpline(self.gate, self.drain, plane, kx=3, ky=3, s=0)

    def _inside(self, gate, drain, body):
        if not (gate <= self.gate[-1] and drain <= self.drain[-1] and self.body[0] <= body <= self.body[-1]):
            raise CurveError(f"bias ({gate:.4f}, {drain:.4f}, {body:.4f}) V is outside the measured grid")

    def _planes(self, body):
        if len(self.body) == 1:
            return 0, 0, 0.0
        upper = int(np.clip(np.searchsorted(self.body, body), 1, len(self.body) - 1))
        share = (body - self.body[upper - 1]) / (self.body[upper] - self.body[upper - 1])
        return upper - 1, upper, share

    def value(self, gate, drain, body=0.0, slope=False):
        # I_D, or gm where slope is set, at one bias
        self._inside(gate, drain, body)

        # Hold a device that a solver drives off at its grid's edge
        gate, drain = max(gate, self.gate[0]), max(drain, self.drain[0])
        lower, upper, share = self._planes(body)
        splines, dx = self.splines, 0
        if slope:
            splines, dx = (self.gm_splines, 0) if self.gm_splines else (self.splines, 1)
        low = float(splines[lower](gate, drain, dx=dx, grid=False))
        if share == 0.0:
            return low
        high = float(splines[upper](gate, drain, dx=dx, grid=False))
        return low + share * (high - low)


@dataclasses.dataclass(frozen=True)
class Device:
    # Instance of `fingers` fingers, shifted in threshold and scaled in β
    table: Table
    fingers: float
    shift: float = 0.0
    factor: float = 0.0

    def current(self, gate, drain, body=0.0):
        return self.fingers * (1.0 + self.factor) * self.table.value(gate - self.shift, drain, body)

    def gm(self, gate, drain, body=0.0):
        return self.fingers * (1.0 + self.factor) * self.table.value(gate - self.shift, drain, body, slope=True)

    def drawn(self, shift, factor):
        return dataclasses.replace(self, shift=self.shift + shift, factor=(1 + self.factor) * (1 + factor) - 1)
