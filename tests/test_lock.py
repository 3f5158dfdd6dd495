# Lock judgement of the gm*R testbench

from __future__ import annotations

import importlib.util

import pytest

from conftest import ROOT


def load_bench():
    spec = importlib.util.spec_from_file_location("gmr_bench", ROOT / "benches" / "gmr.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def point(lock_mv=0.6, ib_ua=21.0, ga_shift_mv=0.0):
    return {"sense_a": 0.2 + 1e-3 * lock_mv, "sense_b": 0.2, "ib": 1e-6 * ib_ua, "ga_shift": 1e-3 * ga_shift_mv}


# Locked states, a sample at 2.05 mV among them

@pytest.mark.parametrize("lock_mv", [0.6, 2.05, 2.55, -1.35])
def test_offset_inside_the_window_is_locked(lock_mv):
    print(f"lock: sa - sb = {lock_mv} mV")
    assert bench.locked(point(lock_mv=lock_mv))


# Offsets outside the window, on both sides of the systematic offset

@pytest.mark.parametrize("lock_mv", [2.65, -1.45, 6.0, -6.0])
def test_offset_outside_the_window_is_not_locked(lock_mv):
    print(f"lock: sa - sb = {lock_mv} mV")
    assert not bench.locked(point(lock_mv=lock_mv))


# IB outside half to twice nominal, and a ga that still moves

@pytest.mark.parametrize("ib_ua", [10.4, 42.1, 0.0])
def test_current_outside_the_window_is_not_locked(ib_ua):
    print(f"lock: IB = {ib_ua} uA")
    assert not bench.locked(point(ib_ua=ib_ua))


@pytest.mark.parametrize("ga_shift_mv", [1.1, -1.1])
def test_moving_ga_is_not_locked(ga_shift_mv):
    print(f"lock: ga moved {ga_shift_mv} mV")
    assert not bench.locked(point(ga_shift_mv=ga_shift_mv))
