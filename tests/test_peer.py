# Peer start-state tests

from __future__ import annotations

import importlib.util

import pytest

from conftest import ROOT


def load_bench():
    spec = importlib.util.spec_from_file_location("peer_bench", ROOT / "benches" / "peer" / "peer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


peer = load_bench()


def point(idiode=81e-6, vbn_shift=0.0):
    return {"idiode": idiode, "vbn_shift": vbn_shift}


# Accepted states

@pytest.mark.parametrize("idiode", [81e-6, 41e-6, 160e-6])
def test_started_state_is_accepted(idiode):
    print(f"peer: diode current {1e6 * idiode:g} uA")
    assert peer.started(point(idiode=idiode))


# Refused states

@pytest.mark.parametrize("idiode", [0.0, 1e-9, -81e-6, 30e-6, 170e-6, float("nan")])
def test_current_outside_the_window_is_refused(idiode):
    print(f"peer: diode current {1e6 * idiode:g} uA")
    assert not peer.started(point(idiode=idiode))


@pytest.mark.parametrize("vbn_shift", [2e-3, -2e-3, 0.3, float("nan")])
def test_operating_point_away_from_the_settled_one_is_refused(vbn_shift):
    print(f"peer: vbn shift {1e3 * vbn_shift:g} mV")
    assert not peer.started(point(vbn_shift=vbn_shift))


def test_missing_figure_fails():
    print("peer: result without the diode current")
    with pytest.raises(KeyError):
        peer.started({"vbn_shift": 0.0})
