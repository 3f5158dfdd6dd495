#!/usr/bin/env python3
# gm*R mismatch by device group

import concurrent.futures
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import mismatch, stats  # noqa: E402
from tools.mismatch import MismatchError  # noqa: E402

CONFIG = pathlib.Path("signoff/cgm_bias.toml")
BENCH = "gmr"
FIGURE = "gmr_mean"
ROW = "gmr_mismatch"
CORNER = "tt"
SAMPLES = 30
BUILD = pathlib.Path("build/mismatch")
DOC = pathlib.Path("doc/mismatch.rst")
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
WHOLE = "whole"
INCLUDED = re.compile(r"\{root\}/([\w./-]+)")

# Each signoff sim below gets one core, and the gm*R bench runs its ngspice
# decks one after the other, so this is the number of ngspice processes.
# Two leave room for other jobs on a shared machine.
PARALLEL = 2


def bench_entry(config):
    for entry in config.get("bench", []):
        if entry.get("name") == BENCH and "command" in entry:
            return entry
    raise MismatchError(f"{CONFIG} has no command bench {BENCH}")


def sources(config):
    library = config["library"]
    files = [pathlib.Path(library["schematic"].replace("{cell}", cell)) for cell in library["cells"]]

    # add the bench script and the files it includes from the project
    scripts = [pathlib.Path(word) for word in bench_entry(config)["command"].split() if word.endswith(".py")]
    if len(scripts) != 1:
        raise MismatchError(f"the command of bench {BENCH} names {len(scripts)} Python scripts, not one")
    files.append(scripts[0])
    text = scripts[0].read_text()
    files += [pathlib.Path(name) for name in INCLUDED.findall(text)]

    files = list(dict.fromkeys(files))
    if missing := [str(path) for path in files if not path.is_file()]:
        raise MismatchError(f"missing files: {', '.join(missing)}")
    return scripts[0], files


def configuration(text, config, folder, script):
    # Point the schematics and the bench script at the copies. The limits
    # stay included from the project, so the row and its seeds are the same.
    schematic = config["library"]["schematic"]
    command = bench_entry(config)["command"]
    changes = {
        f'"{schematic}"': f'"{folder}/{schematic}"',
        f'"{command}"': '"' + command.replace(str(script), f"{folder}/{script}") + '"',
    }
    for old, new in changes.items():
        if text.count(old) != 1:
            raise MismatchError(f"{CONFIG} holds {old} {text.count(old)} times, not once")
        text = text.replace(old, new)

    # check the copy
    copied = tomllib.loads(text)
    if copied["library"]["schematic"] != f"{folder}/{schematic}" or str(folder) not in bench_entry(copied)["command"]:
        raise MismatchError(f"the copy of {CONFIG} does not point at {folder}")
    return text


def prepare(name, files, silenced, config_text, config, script):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)

    # copy the circuit with mm_ok=0 outside the group
    for path in files:
        targets = [(device.subcircuit, device.name) for device in silenced if device.source == str(path)]
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(mismatch.silence(path.read_text(), targets, str(path)))

    # copy the bench's helpers and the configuration
    shutil.copytree("tools", folder / "tools", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / CONFIG.name).write_text(configuration(config_text, config, folder, script))


def simulate(name):
    folder = BUILD / name
    command = ["signoff", "sim", str(folder / CONFIG.name), BENCH, "--corner", CORNER, "--samples", str(SAMPLES),
               "--schematic", "-j", "1", "--out", str(folder / "signoff")]
    print(f"mismatch: {name}: started {SAMPLES} samples at {CORNER}", flush=True)
    start = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})

    # signoff sim exits with 1 where a row is missed, so the figures decide
    if done.returncode not in (0, 1):
        raise MismatchError(f"{name}: signoff sim exited with {done.returncode}, see {folder}/sim.log")
    spec = folder / "signoff" / "spec"
    values = mismatch.read_samples(spec / BENCH, FIGURE, SAMPLES)
    spread = mismatch.resolved_spread(values)
    if spread is None:
        print(f"mismatch: {name}: every sample printed {FIGURE} = {values[0]:.6g}, a spread below the printed resolution",
              flush=True)
        return None
    reported = mismatch.read_statistic(spec / "values.csv", ROW, SAMPLES)
    if not math.isclose(spread, reported, rel_tol=1e-6):
        raise MismatchError(f"{name}: {FIGURE} gives sigma/mean {spread:.6g}, signoff reports {reported:.6g}")
    print(f"mismatch: {name}: sigma/mean {100 * spread:.3f}% after {time.monotonic() - start:.0f} s", flush=True)
    return spread


def percent(value):
    # Print a share below 0.1% as such, so that no figure reads as zero.
    return f"{100 * value:.1f}" if value >= 5e-4 else "below 0.1"


def interval(spread):
    low, high = stats.ratio_interval(spread, SAMPLES)
    return f"{100 * low:.3g} to {100 * high:.3g}"


def table(spreads):
    whole = spreads[WHOLE]
    if whole is None:
        raise mismatch.MismatchError("the whole circuit gave no spread, so no share can be computed")
    parts = mismatch.shares({group.name: spreads[group.name] for group in mismatch.GROUPS
                             if spreads[group.name] is not None}, whole)
    rows = []
    for group in mismatch.GROUPS:
        spread = spreads[group.name]
        if spread is None:
            rows.append((group.label, "below resolution", "", "below 0.1"))
        else:
            rows.append((group.label, f"{100 * spread:.3g}", interval(spread), percent(parts[group.name])))
    rows.append(("Sum of groups", "", "", percent(sum(parts.values()))))
    rows.append(("Whole circuit, nothing silenced", f"{100 * whole:.3g}", interval(whole), ""))
    return rows


def document(rows, whole, minutes):
    today = datetime.date.today().isoformat()
    low, high = stats.ratio_interval(whole, SAMPLES)
    _, share_high = stats.variance_ratio_interval(1.0, SAMPLES - 1, SAMPLES - 1)
    title = "gm·R mismatch by device group"
    lines = [
        title,
        "=" * len(title),
        "",
        f"This page is generated by ``make mismatch`` (benches/mismatch.py), last run on {today}. It breaks the "
        f"servo's gm·R mismatch down by device group on the schematic. Every run takes {SAMPLES} fixed-seed Monte "
        f"Carlo samples of the gmr testbench at {CORNER} (seeds 1 to {SAMPLES}) with every cell simulated from its "
        f"schematic. With every device drawing mismatch, the whole circuit gives σ/mean = {100 * whole:.3g}% of "
        f"{FIGURE} ({100 * stats.LEVEL:.0f}% interval {100 * low:.3g} to {100 * high:.3g}%).",
        "",
        f"That whole-circuit figure is not the one that the {ROW} row judges. The row is judged by ``make signoff`` "
        f"with the same seeds on the extracted replica, error amplifier and start-up, and the README and the "
        "datasheet quote it from that run. The schematic and the extracted netlist hold different devices, so the "
        "same seeds give different draws, and the two figures can differ by as much as their intervals allow. Use "
        "this page for the shares of the groups, and the extracted figure for the row.",
        "",
        "For each group, the run simulates a copy of the circuit under build/mismatch in which mm_ok=0 is set on "
        "every device outside the group. Only the group's own devices then draw mismatch. Each run is an independent "
        f"set of {SAMPLES} samples, and its interval is the chi-square interval of σ at {SAMPLES - 1} degrees of "
        f"freedom. The scatter of the mean is left out, because at {100 * whole:.2g}% its standard error moves "
        f"σ/mean by {100 * whole / math.sqrt(SAMPLES):.1g}% of itself, against "
        f"{100 / math.sqrt(2 * (SAMPLES - 1)):.0f}% for σ. A share is the ratio of two independent variances, so "
        f"its {100 * stats.LEVEL:.0f}% interval spans a factor of {share_high:.1f} either way, and the shares add "
        "up to 100% only within that spread.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 12 18 16",
        "",
        "   * - Group",
        "     - σ/mean (%)",
        f"     - {100 * stats.LEVEL:.0f}% interval (%)",
        "     - Share of variance (%)",
    ]
    for row in rows:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" if cell else "     -" for cell in row[1:])]
    lines += [
        "",
        "The groups are chosen by subcircuit and instance name in tools/mismatch.py, and added units fall into "
        "their group. A device that falls in no group or in two stops the run, as does a sample that gives no "
        f"{FIGURE}. Rerun ``make mismatch`` after you resize a device. This run took {minutes:.0f} minutes with "
        f"{PARALLEL} ngspice processes at once.",
        "",
    ]
    DOC.write_text("\n".join(lines))


def main():
    os.chdir(ROOT)
    start = time.monotonic()

    # find the devices and their groups
    config_text = CONFIG.read_text()
    config = tomllib.loads(config_text)
    script, files = sources(config)
    drawn, plain = mismatch.kit_models(KIT)
    devices = mismatch.inventory({str(path): path.read_text() for path in files}, drawn, plain)
    members = mismatch.assign(devices)
    print(f"mismatch: {len(devices)} instance lines of devices with mismatch draws in {len(files)} files")
    for group in mismatch.GROUPS:
        count = len(members[group.name])
        print(f"mismatch: {group.name:<13} {count:3d} instance line{'s' * (count != 1)}  {group.label}")

    # make one copy a group and one of the whole circuit
    runs = {WHOLE: []} | {group.name: [device for device in devices if device not in members[group.name]]
                          for group in mismatch.GROUPS}
    for name, silenced in runs.items():
        prepare(name, files, silenced, config_text, config, script)
    print(f"mismatch: {len(runs)} copies under {BUILD}, running {PARALLEL} at a time")

    # run the samples
    spreads, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {pool.submit(simulate, name): name for name in runs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                spreads[name] = future.result()
            except (MismatchError, OSError) as error:
                print(f"mismatch: {name}: FAILED: {error}", flush=True)
                failures.append(name)
    if failures:
        print(f"mismatch: {len(failures)} of {len(runs)} runs failed ({', '.join(sorted(failures))}), no table written")
        return 1

    # print and keep the table
    rows = table(spreads)
    minutes = (time.monotonic() - start) / 60
    print(f"\n{'Group':<50} {'sigma/mean %':>12} {'95% interval':>16} {'share %':>9}")
    for row in rows:
        print(f"{row[0]:<50} {row[1]:>12} {row[2]:>16} {row[3]:>9}")
    document(rows, spreads[WHOLE], minutes)
    print(f"\nmismatch: wrote {DOC} after {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, stats.StatsError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
