# Loop gain margin tests

from __future__ import annotations

import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from tools import loopgain
from tools.loopgain import LoopGainError

FREQUENCY = np.logspace(3, 9, 6 * 200 + 1)
S = 2j * math.pi * FREQUENCY


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_pole(gain=1000.0, first=1e3, second=2e6):
    return gain / ((1 + S / (2 * math.pi * first)) * (1 + S / (2 * math.pi * second)))


def test_two_pole_margin_matches_the_closed_form():
    # Solve |T| = 1 for the two-pole loop and compare the phase there
    gain, first, second = 1000.0, 1e3, 2e6
    found = loopgain.unity_crossings(FREQUENCY, two_pole(gain, first, second))
    assert len(found) == 1
    squared = np.roots([1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2])
    unity = math.sqrt(max(squared.real))
    expected = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    print(f"two-pole loop: {found[0].margin_deg:.3f} deg against {expected:.3f} deg")
    assert found[0].frequency == pytest.approx(unity, rel=2e-3)
    assert found[0].margin_deg == pytest.approx(expected, abs=0.05)


def test_resonance_after_the_first_crossing_sets_the_least_margin():
    # A sharp peak at 20 MHz lifts the gain through unity twice more
    resonance, damping = 2 * math.pi * 20e6, 0.01
    peak = resonance ** 2 / (S ** 2 + 2 * damping * resonance * S + resonance ** 2)
    found = loopgain.unity_crossings(FREQUENCY, two_pole(1000.0, 1e3, 20e6) * peak)
    margins = [crossing.margin_deg for crossing in found]
    print(f"resonant loop: crossings at {[round(crossing.frequency / 1e6, 2) for crossing in found]} MHz, "
          f"margins {[round(margin, 1) for margin in margins]} deg")
    assert len(found) == 3
    assert min(margins) < margins[0]
    assert found[0].frequency < 20e6 / 2


def test_three_equal_poles_give_the_known_gain_margin():
    # Phase reaches -180 deg at sqrt(3) times the pole, where |T| = A/8
    gain, pole = 2.5, 1e7
    loop = gain / (1 + S / (2 * math.pi * pole)) ** 3
    margin = loopgain.gain_margin_db(FREQUENCY, loop)
    print(f"three-pole loop: gain margin {margin:.3f} dB")
    assert margin == pytest.approx(20 * math.log10(8 / gain), abs=0.01)


def test_a_phase_that_starts_at_minus_180_counts_only_above_unity():
    # A return ratio of about -2.5 whose phase leads, then lags back through -180 deg near 5.5 MHz
    megahertz = FREQUENCY / 1e6
    magnitude_db = 8 - 20 * np.log10(1 + (megahertz / 2) ** 2)
    phase_deg = -180.5 + 70 * megahertz / (1 + megahertz) - 250 * (megahertz / 10) ** 2 / (1 + (megahertz / 10) ** 2)
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    margin = loopgain.gain_margin_db(FREQUENCY, loop)
    print(f"loop from -180 deg: gain margin {margin:.2f} dB")
    assert 9 < margin < 12


def test_a_loop_that_starts_below_unity_fails():
    with pytest.raises(LoopGainError, match="first point"):
        loopgain.unity_crossings(FREQUENCY, 0.5 * two_pole() / 1000.0)


def test_a_sweep_that_ends_above_unity_fails():
    with pytest.raises(LoopGainError, match="ends too early"):
        loopgain.unity_crossings(FREQUENCY[:400], two_pole()[:400])


def test_mismatched_or_broken_vectors_fail():
    with pytest.raises(LoopGainError):
        loopgain.unity_crossings(FREQUENCY, two_pole()[:-1])
    broken = two_pole()
    broken[10] = np.nan
    with pytest.raises(LoopGainError):
        loopgain.unity_crossings(FREQUENCY, broken)


def test_double_injection_recovers_the_return_ratio():
    # A driver of open-circuit gain A and impedance Zs into a load Zl has
    # Tv = A + Zs/Zl and Ti = (1 + A) Zl/Zs, and its return ratio is A Zl/(Zs + Zl)
    drive = 40.0 * np.exp(-2j)
    source, load = 300.0 + 20j, 5e3 - 400j
    voltage_ratio = drive + source / load
    current_ratio = (1 + drive) * load / source
    assert loopgain.return_ratio(voltage_ratio, current_ratio) == pytest.approx(drive * load / (source + load))
    ratios = {"x_tv": np.array([voltage_ratio]), "x_ti": np.array([current_ratio])}
    assert loopgain.from_injections(ratios, "x")[0] == pytest.approx(drive * load / (source + load))


NETLIST = """\
* cells
.subckt replica vdd vss ga gb vc da vbp vcasp db sa sb
X1 gb ni vss vss sg13_lv_nmos w=4u l=8u
X2 vss ni gb vss sg13_lv_nmos w=4u l=8u
X3 ni ni vss vss sg13_lv_nmos w=4u l=8u
X4 vss gb db vss sg13_lv_nmos w=2u l=0.6u
.ends
.subckt error_amp vdd vss inp inn out
X1 gb ni vss vss sg13_lv_nmos w=4u l=8u
.ends
"""


def test_step_loop_is_opened_at_every_xns_finger_only():
    bench = load_bench()
    opened, moved = bench.open_step_loop(NETLIST)
    print(opened)
    assert moved == 2
    assert "X1 nsd ni vss vss" in opened and "X2 vss ni nsd vss" in opened
    assert "X4 vss gb db vss" in opened and "X3 ni ni vss vss" in opened
    replica = opened.split(".ends")[0]
    assert "Vstep gb nsd dc 0 ac 0" in replica
    assert opened.count("nsd") == 3
    assert "X1 gb ni vss vss sg13_lv_nmos w=4u l=8u" in opened.split(".ends")[1]


def test_a_netlist_without_xns_fails():
    bench = load_bench()
    with pytest.raises(bench.BreakError, match="XNS"):
        bench.open_step_loop(NETLIST.replace("gb ni", "gb nj").replace("ni gb", "nj gb"))
    with pytest.raises(bench.BreakError, match="no replica"):
        bench.open_step_loop(NETLIST.replace(".subckt replica", ".subckt other"))
