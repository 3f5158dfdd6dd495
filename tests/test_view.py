# Behavioural view tests

from __future__ import annotations

import importlib.util
import itertools
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from tools import fit_view

TEMPS = (-40.0, -7.0, 26.0, 59.0, 92.0, 125.0)
SUPPLIES = (1.08, 1.32)


def load_bench():
    spec = importlib.util.spec_from_file_location("view_bench", ROOT / "benches" / "view.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


view = load_bench()


def compile_view(folder):
    # Fail rather than skip without the compiler, because CI builds the view
    executable = shutil.which("openvaf")
    if executable is None:
        pytest.fail("openvaf is not on PATH: the behavioural view cannot be built")
    target = folder / "cgm_bias.osdi"
    print(f"view: compiling va/cgm_bias.va with {executable}")
    done = subprocess.run([executable, str(ROOT / "va" / "cgm_bias.va"), "-o", str(target)],
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or not target.is_file() or target.stat().st_size == 0:
        pytest.fail(f"openvaf failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return target


# Compilation

def test_view_compiles(tmp_path):
    target = compile_view(tmp_path)
    print(f"view: {target.name} is {target.stat().st_size} bytes")


# Terms of the compiled view against the fit's own formulas

def test_view_matches_fit_terms(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: these tests need it")
    target = compile_view(tmp_path)
    parameters = {f"id{i}{j}": 0.0 for i in range(4) for j in range(3)} | {f"iq{i}{j}": 0.0 for i in range(4) for j in range(3)}
    parameters |= dict(id00=82e-6, id01=-1.5e-6, id10=-2e-6, id20=3e-6, id31=1e-6,
                       iq00=0.5e-3, iq10=0.1e-3, iq01=0.05e-3,
                       von=0.9, vw=0.03, tau=0.5e-6, vsat=0.11, noise=5e-12, **{"lambda": 0.003})
    temp, supply, output = 60.0, 1.1, 0.45
    card = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    deck = tmp_path / "terms.sp"
    deck.write_text(f"""* Behavioural view terms
.model fitted cgm_bias_va {card}
.temp {temp}
Vsupply vdd 0 {supply}
Nview vdd 0 o1 o2 o3 o4 o5 o6 o7 o8 fitted
{chr(10).join(f"Vout{k} o{k} 0 {output}" for k in range(1, 9))}
.control
pre_osdi {target}
op
print i(vout1) i(vsupply)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^i\((\w+)\)\s*=\s*(\S+)", log))
    if done.returncode != 0 or set(found) != {"vout1", "vsupply"}:
        pytest.fail(f"ngspice failed (exit {done.returncode}):\n{log}")

    # the same terms in Python
    coefficients = lambda prefix: {(int(name[2]), int(name[3])): value for name, value in parameters.items()
                                   if name.startswith(prefix)}
    on = fit_view.turn_on(supply, parameters["von"], parameters["vw"])
    delivered = fit_view.polynomial(coefficients("id"), temp, supply) * on * fit_view.compliance(
        supply - output, parameters["vsat"], parameters["lambda"])
    quiescent = fit_view.polynomial(coefficients("iq"), temp, supply) * on
    print(f"view: output {float(found['vout1']):.9g} A against {delivered:.9g} A, "
          f"supply {-float(found['vsupply']):.9g} A against {quiescent + 8 * delivered:.9g} A")
    assert float(found["vout1"]) == pytest.approx(delivered, rel=1e-6)
    assert -float(found["vsupply"]) == pytest.approx(quiescent + 8 * delivered, rel=1e-6)


# Polynomial fit

@pytest.mark.parametrize("orders", [(3, 1), (2, 1), (1, 0)])
def test_fit_recovers_polynomial(orders):
    temperature_order, supply_order = orders
    rng = np.random.default_rng(7)
    known = {(i, j): float(rng.normal(0, 1e-6)) if i <= temperature_order and j <= supply_order else 0.0
             for i in range(fit_view.MAX_TEMPERATURE_ORDER + 1) for j in range(fit_view.MAX_SUPPLY_ORDER + 1)}
    known[(0, 0)] = 82e-6
    temps, supplies = zip(*itertools.product(TEMPS, SUPPLIES))
    values = fit_view.polynomial(known, temps, supplies)
    fitted = fit_view.fit_polynomial(temps, supplies, values, temperature_order, supply_order)
    worst = max(abs(fitted[term] - known[term]) for term in known)
    print(f"view: orders {orders}, largest coefficient error {worst:.3g} A")
    assert worst < 1e-15


def test_fit_recovers_quadratic_supply():
    known = {(i, j): 0.0 for i in range(4) for j in range(3)}
    known |= {(0, 0): 0.5e-3, (0, 1): 2e-5, (0, 2): -3e-5, (1, 0): 4e-5, (1, 2): 1e-6}
    temps, supplies = zip(*itertools.product(TEMPS, (1.08, 1.2, 1.32)))
    values = fit_view.polynomial(known, temps, supplies)
    fitted = fit_view.fit_polynomial(temps, supplies, values, 1, 2)
    worst = max(abs(fitted[term] - known[term]) for term in known)
    print(f"view: linear in temperature, quadratic in supply, largest coefficient error {worst:.3g} A")
    assert worst < 1e-15


def test_fit_refuses_too_few_points():
    print("view: a cubic in temperature from two temperatures is refused")
    with pytest.raises(fit_view.FitError):
        fit_view.fit_polynomial([-40, 125, -40, 125], [1.08, 1.08, 1.32, 1.32], [1, 2, 3, 4], 3, 1)


def test_fit_refuses_partial_grid():
    points = [dict(temp=temp, vdd=vdd) for temp in TEMPS for vdd in SUPPLIES][:-1]
    print(f"view: {len(points)} of {len(TEMPS) * len(SUPPLIES)} points are refused")
    with pytest.raises(fit_view.FitError, match="not at"):
        fit_view.check_grid("tt", "gmr", points)


# Missing view files

def test_missing_parameter_file_fails(tmp_path):
    library = tmp_path / "cgm_bias.lib"
    print(f"view: measuring with no {library}")
    with pytest.raises(view.ViewError, match="missing"):
        view.measure(CASES / "header_tt.spice", tmp_path / "run", "tt", library=library)


def test_missing_corner_section_fails(tmp_path):
    library = CASES / "view_tt_only.lib"
    print(f"view: measuring ff_1p32V_125C with {library.name}, which holds tt only")
    with pytest.raises(view.ViewError, match="no section ff_1p32V_125C"):
        view.measure(CASES / "header_tt.spice", tmp_path / "run", "ff_1p32V_125C", library=library)


def test_missing_osdi_fails(tmp_path):
    osdi = tmp_path / "cgm_bias.osdi"
    print(f"view: measuring with no {osdi}")
    with pytest.raises(view.ViewError, match="missing"):
        view.measure(CASES / "header_tt.spice", tmp_path / "run", "tt", library=CASES / "view_tt_only.lib", osdi=osdi)


# Committed parameter file

def test_parameter_file_covers_every_corner():
    text = (ROOT / "va" / "cgm_bias.lib").read_text()
    print(f"view: first line {text.splitlines()[0]!r}")
    assert text.startswith("* Generated by tools/fit_view.py")

    # corners of the configuration and its limits
    corners = set()
    for path in ("signoff/cgm_bias.limits.toml", "signoff/cgm_bias.toml"):
        corners |= {corner["name"] for corner in tomllib.loads((ROOT / path).read_text()).get("corner", [])}
    wanted = set(re.findall(r"\{(cgm_view_\w+)\}", (ROOT / "va" / "cgm_bias_view.sp").read_text()))
    print(f"view: {len(wanted)} parameters in each of {', '.join(sorted(corners))}")
    assert set(view.sections(ROOT / "va" / "cgm_bias.lib")) == corners

    # every parameter the wrapper reads, in every section
    for corner, body in re.findall(r"(?ms)^\.lib\s+(\S+)\s*$(.*?)^\.endl", text):
        defined = set(re.findall(r"(cgm_view_\w+)=", body))
        assert defined == wanted, f"section {corner}: {sorted(wanted ^ defined)}"
