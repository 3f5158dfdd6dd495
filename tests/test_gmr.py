# gm*R arithmetic tests

from __future__ import annotations

import math

import numpy as np
import pytest

from tools import gmr, raw

# Replica slices (drain source, ammeter, resistor node, gm in S, R in ohm)
SLICES = {
    "a": ("i(vda)", "i(vama)", "v(ra)", 2.0e-3, 2.0e3),
    "b": ("i(vdb)", "i(vamb)", "v(rb)", 1.25e-3, 3.2e3),
}
REL = 1e-6

CORNERS = [
    ("tt", 0.0),
    ("ss_1p08V_m40C", -3.1),
    ("ff_1p32V_125C", 2.5),
    ("sf", 3.6),
    ("fs", -1.0),
]


def read_plots(files):
    op, ac = raw.read(files["op"]), raw.read(files["ac"])
    assert (op.plotname, ac.plotname) == ("Operating Point", "AC Analysis")
    return op, ac


def replica_gm_r(files, slice_name):
    op, ac = read_plots(files)
    drain, ammeter, node, _, _ = SLICES[slice_name]
    gm = gmr.transconductance(ac[drain], ac["v(g)"], into_drain=False)
    r = gmr.resistance(op[node], op[ammeter])
    return gm, r


# Replica circuits in ngspice

@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("slice_name", sorted(SLICES))
def test_replica_gm_r_is_exact(replica_raw, form, slice_name):
    _, _, _, gm_expected, r_expected = SLICES[slice_name]
    gm, r = replica_gm_r(replica_raw[form], slice_name)
    print(f"gmr: replica {slice_name} ({form}) gm={gm:.9g} S R={r:.9g} ohm gm*R={gm * r:.9g}")

    assert gm == pytest.approx(gm_expected, rel=REL)
    assert r == pytest.approx(r_expected, rel=REL)
    assert gm * r == pytest.approx(4.0, rel=REL)


def test_replica_slices_differ(replica_raw):
    # Cross the slices to get 6.4 instead of 4, because a swapped vector
    # must not pass.
    gm_a, _ = replica_gm_r(replica_raw["binary"], "a")
    _, r_b = replica_gm_r(replica_raw["binary"], "b")
    print(f"gmr: cross product gm_a*R_b = {gm_a * r_b:.6g}")
    assert gm_a * r_b == pytest.approx(6.4, rel=REL)


def test_replica_wrong_sign_fails(replica_raw):
    # Read the holding source current as into the drain, which gives a
    # negative gm that must raise.
    _, ac = read_plots(replica_raw["binary"])
    for drain in ("i(vda)", "i(vdb)"):
        with pytest.raises(ValueError, match="not positive"):
            gmr.transconductance(ac[drain], ac["v(g)"], into_drain=True)
        print(f"gmr: swapped sign on {drain} rejected")


def test_replica_binary_and_ascii_agree(replica_raw):
    for binary_plot, ascii_plot in zip(read_plots(replica_raw["binary"]), read_plots(replica_raw["ascii"])):
        print(f"gmr: replica {binary_plot.plotname}, {len(binary_plot)} vectors agree")
        assert binary_plot.names == ascii_plot.names
        for name in binary_plot.names:
            assert binary_plot[name].dtype == ascii_plot[name].dtype
            np.testing.assert_allclose(ascii_plot[name], binary_plot[name],
                                       rtol=1e-14, atol=1e-300)


# Transconductance and resistance

def test_transconductance_sign_and_phase():
    # drive 2 mS with 0.5 V at 30 degrees
    gate = 0.5 * np.exp(1j * math.radians(30))
    into = 2e-3 * gate
    print("gmr: transconductance into drain, out of drain and swapped")

    assert gmr.transconductance(into, gate) == pytest.approx(2e-3, rel=1e-12)
    assert gmr.transconductance(-into, gate, into_drain=False) == pytest.approx(
        2e-3, rel=1e-12)
    assert gmr.transconductance(np.array([into]), np.array([gate])) == pytest.approx(
        2e-3, rel=1e-12)

    with pytest.raises(ValueError):
        gmr.transconductance(-into, gate)
    with pytest.raises(ValueError):
        gmr.transconductance(into, gate, into_drain=False)


def test_transconductance_rejects_bad_input():
    print("gmr: transconductance with zero gate, non-finite values, several frequencies")
    with pytest.raises(ValueError, match="zero"):
        gmr.transconductance(1e-3, 0.0)
    with pytest.raises(ValueError):
        gmr.transconductance(complex(math.nan, 0), 1.0)
    with pytest.raises(ValueError):
        gmr.transconductance(1e-3, complex(math.inf, 0))
    with pytest.raises(ValueError):
        gmr.transconductance(np.array([1e-3, 2e-3]), np.array([1.0, 1.0]))
    with pytest.raises(ValueError):
        gmr.transconductance(0.0, 1.0)


def test_resistance():
    print("gmr: resistance 0.8 V / 0.4 mA = 2 kohm, and bad inputs")
    assert gmr.resistance(0.8, 0.4e-3) == pytest.approx(2000.0, rel=1e-12)
    assert gmr.resistance(np.array([0.8]), np.array([0.25e-3])) == pytest.approx(
        3200.0, rel=1e-12)

    with pytest.raises(ValueError):
        gmr.resistance(0.8, 0.0)
    with pytest.raises(ValueError):
        gmr.resistance(0.8, -0.4e-3)
    with pytest.raises(ValueError):
        gmr.resistance(0.8, math.nan)
    with pytest.raises(ValueError):
        gmr.resistance(math.inf, 1e-3)


# Deviation and spread

def test_deviation_pct_sign():
    print("gmr: deviation 4.4 against 4.0 is +10 %, 3.6 against 4.0 is -10 %")
    assert gmr.deviation_pct(4.4, 4.0) == pytest.approx(10.0, rel=1e-12)
    assert gmr.deviation_pct(3.6, 4.0) == pytest.approx(-10.0, rel=1e-12)
    assert isinstance(gmr.deviation_pct(4.4, 4.0), float)

    values = gmr.deviation_pct(np.array([4.4, 3.6, 4.0]), 4.0)
    np.testing.assert_allclose(values, [10.0, -10.0, 0.0], atol=1e-12)

    for typical in (0.0, math.nan, math.inf):
        with pytest.raises(ValueError):
            gmr.deviation_pct(4.4, typical)
    with pytest.raises(ValueError):
        gmr.deviation_pct(math.nan, 4.0)


def test_variance_pct2():
    print("gmr: variance of 99, 101 is 2 %^2, of 90, 100, 110 is 100 %^2")
    assert gmr.variance_pct2([99.0, 101.0]) == pytest.approx(2.0, rel=1e-12)
    # same spread in microamps
    assert gmr.variance_pct2(np.array([99e-6, 101e-6])) == pytest.approx(2.0, rel=1e-9)
    assert gmr.variance_pct2([90.0, 100.0, 110.0]) == pytest.approx(100.0, rel=1e-12)

    for bad in ([100.0], [], [100.0, math.nan], [100.0, -100.0], [100.0, 0.0]):
        with pytest.raises(ValueError):
            gmr.variance_pct2(bad)


# Worst corner

@pytest.mark.parametrize(
    "low, high, expected",
    [
        (-4.0, None, ("ss_1p08V_m40C", -3.1)),
        (None, 4.0, ("sf", 3.6)),
        # margins ss 0.9, sf 0.4
        (-4.0, 4.0, ("sf", 3.6)),
        # margins ss 0.4, sf 1.4
        (-3.5, 5.0, ("ss_1p08V_m40C", -3.1)),
    ],
)
def test_worst_in_both_orders(low, high, expected):
    forward = gmr.worst(CORNERS, low=low, high=high)
    backward = gmr.worst(list(reversed(CORNERS)), low=low, high=high)
    print(f"gmr: worst for low={low} high={high} is {forward} / {backward}")
    assert forward == expected
    assert backward == expected


def test_worst_ties_and_violations():
    print("gmr: worst takes the first of a tie, and a violation over every pass")
    assert gmr.worst([("a", 1.0), ("b", -1.0)], low=-2.0, high=2.0) == ("a", 1.0)
    assert gmr.worst([("b", -1.0), ("a", 1.0)], low=-2.0, high=2.0) == ("b", -1.0)
    assert gmr.worst([("ok", 3.9), ("bad", 4.5)], high=4.0) == ("bad", 4.5)
    assert gmr.worst([("bad", -5.0), ("ok", 3.9)], low=-4.0, high=4.0) == ("bad", -5.0)


def test_worst_rejects_bad_input():
    print("gmr: worst with no points, no bound, crossed bounds, non-finite value")
    with pytest.raises(ValueError):
        gmr.worst([], low=0.0)
    with pytest.raises(ValueError):
        gmr.worst([("a", 1.0)])
    with pytest.raises(ValueError):
        gmr.worst([("a", 1.0)], low=2.0, high=1.0)
    with pytest.raises(ValueError):
        gmr.worst([("a", math.nan), ("b", 1.0)], low=0.0)
