#!/usr/bin/env python3
# Brown-out sweep over the corners

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = pathlib.Path("signoff/cgm_bias.toml")
BENCH = "brown_out"
FIGURE = "brown_out_us"
ERROR = "error_pct"
BUILD = pathlib.Path("build/supply_events")
CORNERS = ["tt", "ss_1p08V_m40C", "ff_1p32V_125C", "ss_1p08V_m40C_rlow"]
TEMPERATURES = [-40, 125]
DIPS = ["1u", "5u", "30u"]
FALL = "0.5u"
DROP = {"level": 0.0, "dip": "1u", "fall": "100u"}
DROP_FOLDER = "drop"
NO_LOCK = "did not lock"
CORES = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SweepError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    corner: str
    temp: float
    level: float
    dip: float
    fall: float

    def label(self):
        return f"{self.level:.1f} V for {microseconds(self.dip)} us, fall {microseconds(self.fall)} us"


@dataclasses.dataclass
class Result:
    case: Case
    figure: float | None
    error_pct: float | None
    problem: str = ""


def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", str(word).strip())
    if not match:
        raise SweepError(f"{word!r} is not a time or a level")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def microseconds(value):
    return f"{value * 1e6:g}"


def levels(vdd):
    # Count in tens of millivolts, so that 1.2 - 0.1 gives exactly 1.1.
    top = round(vdd * 100) - 10
    return [step / 10 for step in range(1, top // 10 + 1)]


def configuration(path=CONFIG):
    config = tomllib.loads(path.read_text())
    limits = tomllib.loads(pathlib.Path(config["include"]).read_text()) if "include" in config else {}
    supplies = {corner["name"]: corner["vdd"] for corner in limits.get("corner", []) + config.get("corner", [])}
    rows = [row for row in limits.get("spec", []) + config.get("spec", []) if row.get("figure") == f"{BENCH}.{FIGURE}"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SweepError(f"{path} has {len(rows)} rows on {BENCH}.{FIGURE}, not one with a max")
    if missing := [name for name in CORNERS if name not in supplies]:
        raise SweepError(f"{path} defines no corner {', '.join(missing)}")
    return supplies, rows[0]["max"]


def plan(supplies):
    runs = {}
    for corner in CORNERS:
        runs[corner] = [Case(corner, temp, level, spice_number(dip), spice_number(FALL))
                        for temp in TEMPERATURES for level in levels(supplies[corner]) for dip in DIPS]
    runs[DROP_FOLDER] = [Case(corner, temp, DROP["level"], spice_number(DROP["dip"]), spice_number(DROP["fall"]))
                         for corner in CORNERS for temp in TEMPERATURES]
    return runs


def command(folder, supplies):
    if folder == DROP_FOLDER:
        corners, points = ",".join(CORNERS), {"level": [DROP["level"]], "dip": [DROP["dip"]], "fall": [DROP["fall"]]}
    else:
        corners, points = folder, {"level": levels(supplies[folder]), "dip": DIPS, "fall": [FALL]}
    points["temp"] = TEMPERATURES
    words = ["signoff", "sim", str(CONFIG), BENCH, "--corner", corners, "-j", str(CORES),
             "--out", str(BUILD / folder)]
    for name, values in points.items():
        words += ["--at", f"{name}=" + ",".join(f"{value:g}" if isinstance(value, float) else str(value) for value in values)]
    return words


def simulate(runs, supplies):
    for number, (folder, cases) in enumerate(runs.items(), 1):
        words = command(folder, supplies)
        print(f"supply_events: {number} of {len(runs)}: {len(cases)} runs into {BUILD / folder}", flush=True)
        print(f"supply_events: {' '.join(words)}", flush=True)
        start = time.monotonic()
        BUILD.mkdir(parents=True, exist_ok=True)
        with open(BUILD / f"{folder}.log", "w") as log:
            done = subprocess.run(words, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=os.environ | {"OMP_NUM_THREADS": "1"})

        # A missed row exits with 1, and the logs decide every case.
        if done.returncode not in (0, 1):
            raise SweepError(f"signoff sim exited with {done.returncode}, see {BUILD / folder}.log")
        print(f"supply_events: {folder} done in {(time.monotonic() - start) / 60:.1f} minutes", flush=True)


def point_of(name, corner):
    # The rest must be parameters only, or ss_1p08V_m40C would claim the
    # folders of ss_1p08V_m40C_rlow.
    rest = name.removeprefix(corner)
    if rest == name or not re.fullmatch(r"(?:_(?:level|dip|fall|temp)_[^_]+)+", rest):
        return None
    pairs = dict(re.findall(r"_(level|dip|fall|temp)_([^_]+)", rest))
    if set(pairs) != {"level", "dip", "fall", "temp"}:
        return None
    try:
        return Case(corner, float(pairs["temp"]), spice_number(pairs["level"]),
                    spice_number(pairs["dip"]), spice_number(pairs["fall"]))
    except (SweepError, ValueError):
        return None


def same(first, second):
    return all(math.isclose(getattr(first, field), getattr(second, field), rel_tol=1e-9, abs_tol=1e-12)
               for field in ("temp", "level", "dip", "fall")) and first.corner == second.corner


def figure(text, name):
    # Take a figure only from exactly one well-formed line. Anything else is
    # no figure, so a garbled log counts as a miss and never as a pass.
    lines = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", text)
    if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0]):
        return None, f"{len(lines)} lines '{name} = ...'" if len(lines) != 1 else f"'{name} = {lines[0]}'"
    value = float(lines[0])
    if not math.isfinite(value) or value < 0:
        return None, f"'{name} = {lines[0]}'"
    return value, ""


def read_run(case, log):
    if log is None or not log.is_file():
        return Result(case, None, None, "no run log")
    text = log.read_text(errors="replace")
    value, problem = figure(text, FIGURE)
    error_pct, _ = figure(text, ERROR)
    if "did not settle into lock" in text:
        problem = NO_LOCK if value is None else "a figure beside the no-lock line"
        value = None
    return Result(case, value, error_pct, problem)


def check_values(folder, results):
    # signoff lists a row's values only when every run gave one, and then
    # they must be the ones read from the logs.
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise SweepError(f"signoff left no {table}")
    with open(table, newline="") as stream:
        listed = sorted(float(line["value"]) for line in csv.DictReader(stream) if line["row"] == BENCH)
    found = sorted(result.figure for result in results if result.figure is not None)
    if not listed and len(found) < len(results):
        return
    agree = all(math.isclose(one, other, rel_tol=1e-6, abs_tol=1e-9) for one, other in zip(listed, found))
    if len(listed) != len(found) or not agree:
        raise SweepError(f"{table} lists {len(listed)} values of {BENCH}, the run logs give {len(found)} others")


def read(runs, build=BUILD):
    results = []
    for folder, cases in runs.items():
        where = build / folder / "spec" / BENCH
        found = {}
        if where.is_dir():
            for place in sorted(where.iterdir()):
                for case in cases:
                    point = point_of(place.name, case.corner)
                    if point and same(point, case):
                        found[case] = place / "run.log"
        batch = [read_run(case, found.get(case)) for case in cases]
        check_values(build / folder, batch)
        results += batch
    return results


def summarize(results, limit):
    groups = {}
    for result in results:
        groups.setdefault((result.case.corner, result.case.temp), []).append(result)
    rows = []
    for (corner, temp), group in groups.items():
        locked = [result for result in group if result.figure is not None]
        worst = max(locked, key=lambda result: result.figure, default=None)
        errors = [result.error_pct for result in group if result.error_pct is not None]
        rows.append({
            "corner": corner,
            "temp": temp,
            "cases": len(group),
            "worst": worst.figure if worst else None,
            "case": worst.case.label() if worst else "",
            "over": sum(result.figure > limit for result in locked),
            "no_lock": len(group) - len(locked),
            "error_pct": max(errors, default=None),
        })
    return rows


def table(rows, limit):
    head = ["Corner", "Temp (C)", "Cases", "Worst (us)", "Worst case", f"Over {limit:g} us", "No lock",
            "Worst error (%)"]
    lines = [head]
    for row in rows:
        lines.append([row["corner"], f"{row['temp']:g}", str(row["cases"]),
                      "none" if row["worst"] is None else f"{row['worst']:.2f}", row["case"] or "-",
                      str(row["over"]), str(row["no_lock"]),
                      "none" if row["error_pct"] is None else f"{row['error_pct']:.2f}"])
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="supply_events")
    parser.add_argument("--table", action="store_true", help="read the last runs, simulate nothing")
    args = parser.parse_args(argv)
    os.chdir(ROOT)

    # plan the cases
    supplies, limit = configuration()
    runs = plan(supplies)
    total = sum(len(cases) for cases in runs.values())
    print(f"supply_events: {total} cases in {len(runs)} runs of signoff sim", flush=True)

    if not args.table:
        simulate(runs, supplies)

    # read the logs and print the table
    results = read(runs)
    for result in results:
        if result.figure is None and result.problem != NO_LOCK:
            print(f"supply_events: {result.case.corner}, {result.case.temp:g} C, {result.case.label()}: "
                  f"no figure, {result.problem}", flush=True)
    print()
    print(table(summarize(results, limit), limit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"supply_events: {error}", file=sys.stderr)
        sys.exit(1)
