#!/usr/bin/env python3
# Behavioural view fit

from __future__ import annotations

import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy import optimize, signal

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import raw  # noqa: E402

CORNERS = ("tt", "ss_1p08V_m40C", "ff_1p32V_125C", "ss_1p08V_m40C_rlow")
COMPLIANCE_CORNER = "tt"
SLICES = 8
PREFIX = "cgm_view_"

# Polynomial orders in temperature and supply
TEMPERATURE_ORDER = 3
SUPPLY_ORDER = 1
MAX_TEMPERATURE_ORDER = 3
MAX_SUPPLY_ORDER = 2
ORDER_WORDS = ("constant", "linear", "quadratic", "cubic")

# Points of the gm*R and supply runs, as make view-fit sets them
GRID_TEMPS = (-40.0, -7.0, 26.0, 59.0, 92.0, 125.0)
GRID_SUPPLIES = (1.08, 1.32)

# Start-up bench timing and levels
RAMP = 10e-6
STEP = 10e-9
RISE_FROM = 0.1
HALF = 0.5
SETTLE_BAND = 0.01
TAU_RANGE = (1e-9, 10e-6)

# Start of the compliance sweep in benches/output.sp
SWEEP_START = 30e-6
FLAT_FROM = 0.4

FIGURE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_.*|_vdd_.*)?$")


class FitError(RuntimeError):
    pass


def log(message):
    print(f"fit_view: {message}", file=sys.stderr, flush=True)


# Terms of the view, as in va/cgm_bias.va

def scaled(temp, vdd):
    return (np.asarray(temp, dtype=float) - 27.0) / 100.0, np.asarray(vdd, dtype=float) - 1.2


def turn_on(vdd, von, vw):
    return (1 + np.tanh((np.asarray(vdd) - von) / vw)) / 2


def compliance(headroom, vsat, slope):
    headroom = np.asarray(headroom)
    return np.tanh(headroom / vsat) * (1 + slope * headroom)


def design(temp, vdd, temperature_order, supply_order):
    t, v = scaled(temp, vdd)
    return np.column_stack([t**i * v**j for i in range(temperature_order + 1)
                            for j in range(supply_order + 1)])


def fit_polynomial(temp, vdd, values, temperature_order=TEMPERATURE_ORDER, supply_order=SUPPLY_ORDER):
    # Refuse a grid that cannot determine every coefficient
    matrix = design(temp, vdd, temperature_order, supply_order)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError(f"{len(values)} points cannot fix a polynomial of order "
                       f"{temperature_order} in temperature and {supply_order} in supply")
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(values, dtype=float), rcond=None)
    coefficients = {(i, j): 0.0 for i in range(MAX_TEMPERATURE_ORDER + 1) for j in range(MAX_SUPPLY_ORDER + 1)}
    terms = [(i, j) for i in range(temperature_order + 1) for j in range(supply_order + 1)]
    coefficients.update({term: float(value) for term, value in zip(terms, solution)})
    return coefficients


def polynomial(coefficients, temp, vdd):
    t, v = scaled(temp, vdd)
    return sum(value * t**i * v**j for (i, j), value in coefficients.items())


# Runs left by signoff sim

def figures(log_path):
    if not log_path.is_file():
        raise FitError(f"{log_path} is missing")
    found = {}
    for line in log_path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match["name"], []).append(float(match["value"]))
    return found


def point_of(folder, deck):
    match = FOLDER.match(folder.name)
    if not match or match["corner"] not in CORNERS:
        raise FitError(f"{folder}: not a run of a known corner ({', '.join(CORNERS)})")
    text = deck.read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text)
    if not temp or not vdd:
        raise FitError(f"{deck}: no .temp or .param vdd line")
    return match["corner"], float(vdd[1]), float(temp[1])


def runs(folder, bench):
    found = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if not found:
        raise FitError(f"no {bench} runs under {folder}")
    return found


def single(values, name, where):
    if not values or len(values.get(name, [])) != 1:
        raise FitError(f"{where}: expected one figure {name}")
    return values[name][0]


def read_delivered(folder):
    # Delivered current and output headroom of each gm*R point
    points = []
    for run in runs(folder, "gmr"):
        corner, vdd, temp = point_of(run, run / "header.spice")
        currents = figures(run / "command.log").get("idiode_ua", [])
        if len(currents) != SLICES:
            raise FitError(f"{run}: expected {SLICES} idiode_ua figures, found {len(currents)}; was the servo locked?")
        settled = raw.read(run / "point" / "settle.raw")
        supply = settled["v(vdd)"][-1].real
        headroom = [supply - settled[f"v(xdut.out{k})"][-1].real for k in range(1, SLICES + 1)]
        points.append(dict(corner=corner, vdd=vdd, temp=temp, supply=supply,
                           currents=np.array(currents) * 1e-6, headroom=np.array(headroom)))
    return points


def read_quiescent(folder):
    points = []
    for run in runs(folder, "supply"):
        corner, vdd, temp = point_of(run, run / "run.sp")
        current = single(figures(run / "run.log"), "iq_ma", run) * 1e-3
        points.append(dict(corner=corner, vdd=vdd, temp=temp, current=current))
    return points


# Fits

def fit_compliance(folder):
    run = folder / "spec" / "output" / COMPLIANCE_CORNER
    sweep = raw.read(run / "compliance.raw")
    time = sweep["time"].real
    headroom = sweep["headroom"].real
    current = sweep["i(current)"].real
    chosen = (time > SWEEP_START) & (headroom > 0)
    if chosen.sum() < 50:
        raise FitError(f"{run}: the compliance sweep has {chosen.sum()} points")

    # Take the slope from the flat part, then the knee with the slope held
    flat = chosen & (headroom > FLAT_FROM)
    line = np.polyfit(headroom[flat], current[flat], 1)
    slope = line[0] / line[1]

    def shape(x, level, vsat):
        return level * compliance(x, vsat, slope)

    (level, vsat), _ = optimize.curve_fit(shape, headroom[chosen], current[chosen], p0=(line[1], 0.1))
    error = shape(headroom[chosen], level, vsat) - current[chosen]
    log(f"compliance at {COMPLIANCE_CORNER}: vsat = {1e3 * vsat:.1f} mV, lambda = {slope:.4g} /V, "
        f"largest error {100 * np.abs(error).max() / level:.2f}% of the output current")
    return vsat, slope


def crossing(time, level, value):
    # first rising crossing, interpolated
    above = np.nonzero(level >= value)[0]
    if len(above) == 0 or above[0] == 0:
        raise FitError(f"the start-up current never rises through {value:g} of its final value")
    k = above[0]
    return time[k - 1] + (value - level[k - 1]) * (time[k] - time[k - 1]) / (level[k] - level[k - 1])


def view_settling(vdd, von, vw, tau, end):
    # last time the view's lagged turn-on is outside the 1% band
    grid = np.arange(0, end + STEP / 2, STEP)
    target = turn_on(vdd * np.minimum(grid / RAMP, 1.0), von, vw)
    decay = math.exp(-STEP / tau)
    level = signal.lfilter([0.0, 1.0 - decay], [1.0, -decay], target)
    outside = np.nonzero(np.abs(level / level[-1] - 1) > SETTLE_BAND)[0]
    return grid[outside[-1] + 1]


def fit_startup(folder, corner):
    # Take turn-on from the rise of the slice current during the ramp.
    # A first-order lag cannot follow the overshoot that hot corners show
    # during the ramp, so the lag is set to give the view the settling
    # time of the transistors instead of their waveform.
    cases = []
    for run in runs(folder, "startup"):
        corner_of, vdd, temp = point_of(run, run / "run.sp")
        if corner_of != corner:
            continue
        if "settle_us" not in figures(run / "run.log"):
            raise FitError(f"{run}: the servo did not settle into lock")
        wave = raw.read(run / "startup.raw")
        time, current = wave["time"].real, wave["slice_ua"].real
        level = current / current[-1]
        half = crossing(time, level, HALF)
        start = crossing(time, level, RISE_FROM)
        outside = np.nonzero(np.abs(level - 1) > SETTLE_BAND)[0]
        settled = time[outside[-1] + 1]
        von = vdd * half / RAMP
        vw = (von - vdd * start / RAMP) / math.atanh(1 - 2 * RISE_FROM)
        log(f"start-up at {corner}, {temp:g} C, {vdd:g} V: half current at {1e6 * half:.2f} us ({von:.3f} V), "
            f"within 1% at {1e6 * settled:.2f} us")
        cases.append(dict(vdd=vdd, von=von, vw=vw, settled=settled, end=time[-1]))
    if not cases:
        raise FitError(f"no startup runs at {corner}")
    von = float(np.mean([case["von"] for case in cases]))
    vw = float(np.mean([case["vw"] for case in cases]))

    # Match each run's settling time and keep the slower lag
    taus = []
    for case in cases:
        def late(tau):
            return view_settling(case["vdd"], von, vw, tau, case["end"]) - case["settled"]
        if late(TAU_RANGE[0]) >= 0:
            taus.append(TAU_RANGE[0])
        elif late(TAU_RANGE[1]) <= 0:
            raise FitError(f"start-up at {corner}: the transistors settle later than a lag of {TAU_RANGE[1]:g} s gives")
        else:
            taus.append(optimize.brentq(late, *TAU_RANGE, xtol=1e-9))
    tau = max(taus)
    log(f"start-up at {corner}: von = {von:.3f} V, vw = {1e3 * vw:.1f} mV, tau = {1e9 * tau:.0f} ns "
        f"(runs give {', '.join(f'{1e9 * value:.0f}' for value in taus)} ns)")
    return von, vw, tau


def check_grid(corner, bench, points):
    found = sorted((point["temp"], point["vdd"]) for point in points)
    wanted = sorted((temp, vdd) for temp in GRID_TEMPS for vdd in GRID_SUPPLIES)
    if found != wanted:
        raise FitError(f"{bench} runs at {corner} are at {found}, not at {wanted}")


def fit_corner(corner, delivered, quiescent, startup, vsat, slope, noise):
    von, vw, tau = startup

    # Remove turn-on and compliance so the polynomial carries the rest
    chosen = [point for point in delivered if point["corner"] == corner]
    check_grid(corner, "gmr", chosen)
    temp = [point["temp"] for point in chosen]
    vdd = [point["supply"] for point in chosen]
    inner = [np.mean(point["currents"] / compliance(point["headroom"], vsat, slope)) / turn_on(point["supply"], von, vw)
             for point in chosen]
    id_coefficients = fit_polynomial(temp, vdd, inner)
    fitted = polynomial(id_coefficients, temp, vdd)
    id_error = 100 * np.abs(fitted / np.array(inner) - 1).max()

    # supply current
    points = [point for point in quiescent if point["corner"] == corner]
    check_grid(corner, "supply", points)
    q_temp = [point["temp"] for point in points]
    q_vdd = [point["vdd"] for point in points]
    q_value = [point["current"] / turn_on(point["vdd"], von, vw) for point in points]
    iq_coefficients = fit_polynomial(q_temp, q_vdd, q_value)
    iq_error = 100 * np.abs(polynomial(iq_coefficients, q_temp, q_vdd) / np.array(q_value) - 1).max()
    log(f"{corner}: delivered current from {len(chosen)} points, largest residual {id_error:.3f}%; "
        f"supply current from {len(points)} points, largest residual {iq_error:.3f}%")

    parameters = {f"id{i}{j}": value for (i, j), value in id_coefficients.items()}
    parameters |= {f"iq{i}{j}": value for (i, j), value in iq_coefficients.items()}
    parameters |= dict(von=von, vw=vw, tau=tau, vsat=vsat, **{"lambda": slope}, noise=noise)
    return parameters, id_error, iq_error


def write_library(path, sections):
    lines = ["* Generated by tools/fit_view.py (make view-fit) from transistor runs of cgm_bias; do not edit"]
    for corner, (parameters, id_error, iq_error) in sections.items():
        lines.append("")
        lines.append(f".lib {corner}")
        lines.append(f"* {ORDER_WORDS[TEMPERATURE_ORDER]} in temperature and {ORDER_WORDS[SUPPLY_ORDER]} in supply, "
                     f"largest residual {id_error:.3f}% on the delivered current and {iq_error:.3f}% on the supply current")
        names = list(parameters)
        for start in range(0, len(names), 4):
            lines.append(".param " + " ".join(f"{PREFIX}{name}={parameters[name]:.10g}" for name in names[start:start + 4]))
        lines.append(f".endl {corner}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="fit the behavioural view's parameters to transistor runs")
    parser.add_argument("--points", type=pathlib.Path, required=True, help="signoff sim folder with gmr and supply runs")
    parser.add_argument("--corners", type=pathlib.Path, required=True, help="signoff sim folder with startup and output runs")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    options = parser.parse_args(arguments)

    log("reading the gm*R and supply runs")
    delivered = read_delivered(options.points)
    quiescent = read_quiescent(options.points)
    vsat, slope = fit_compliance(options.corners)

    # fit every corner
    sections = {}
    for corner in CORNERS:
        output = options.corners / "spec" / "output" / corner
        noise = single(figures(output / "run.log"), "out_pa", output) * 1e-12
        log(f"output noise at {corner}: {1e12 * noise:.2f} pA/rtHz")
        startup = fit_startup(options.corners, corner)
        sections[corner] = fit_corner(corner, delivered, quiescent, startup, vsat, slope, noise)

    write_library(options.out, sections)
    log(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
