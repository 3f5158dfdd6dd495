#!/usr/bin/env python3
# Slice current noise by device group

import datetime
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import noise, raw  # noqa: E402
from tools.noise import NoiseError  # noqa: E402

CONFIG = pathlib.Path("signoff/cgm_bias.toml")
BENCH = "noise_breakdown"
CORNER = "tt"
BUILD = pathlib.Path("build/noise_breakdown")
RUNS = BUILD / "runs"
DOC = pathlib.Path("doc/noise.rst")
TITLE = "Slice current noise"
SECTION = "Breakdown by device group"
PRINTED = re.compile(r"^in_pa\s*=\s*(\S+)\s*$", re.M)


def simulate():
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", CORNER, "--samples", "0", "--schematic",
               "-j", "1", "--out", str(RUNS)]
    print(f"noise: running {BENCH} at {CORNER} on the schematic", flush=True)
    # Keep the log outside the output folder, which signoff must find empty or its own
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "sim.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise NoiseError(f"signoff sim exited with {done.returncode}, see {BUILD}/sim.log")

    # The deck writes the raw file and prints the total only when locked.
    run = RUNS / "spec" / BENCH / CORNER
    printed = PRINTED.findall((run / "run.log").read_text())
    if len(printed) != 1:
        raise NoiseError(f"{run}/run.log holds {len(printed)} totals, not one (is the servo locked?)")
    return run / "breakdown.raw", float(printed[0]) * 1e-12


def rows(groups, total):
    table = [(group.label, groups[group.name]) for group in noise.GROUPS]
    table.append(("Bias generator, every group above the gate resistor", noise.bias_share(groups)))
    table.append(("Total in the slice current", total))
    return [(label, tenths(1e12 * value), tenths(100 * (value / total) ** 2)) for label, value in table]


def tenths(value):
    # Print a figure below 0.05 as such, so that no figure reads as zero.
    return f"{value:.1f}" if value >= 0.05 else "below 0.1"


def section(table, today):
    header = ("Group", "pA/√Hz", "Share of power (%)")
    widths = [max(len(row[index]) for row in [header, *table]) for index in range(3)]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    lines = [
        SECTION,
        "-" * len(SECTION),
        "",
        f"The table comes from ``make noise``, run on {today}, which simulates the noise_breakdown testbench on "
        f"the schematic at {CORNER} (27 C, 1.2 V) and groups each device's contribution to the drain current noise "
        "of slice 1 at 1 MHz. Contributions add as powers, so the groups combine as a root sum of squares.",
        "",
        rule,
        line(header),
        rule,
        *(line(row) for row in table),
        rule,
        "",
    ]
    return lines


def write_section(lines):
    # Replace this section and keep the rest of the document.
    if DOC.exists():
        old = DOC.read_text().splitlines()
    else:
        old = [TITLE, "=" * len(TITLE), ""]
    if SECTION in old:
        start = old.index(SECTION)
        end = next((index - 1 for index in range(start + 2, len(old))
                    if old[index].startswith("---") and old[index - 1].strip()), len(old))
        old[start:end] = lines
    else:
        old += lines
    DOC.write_text("\n".join(old).rstrip("\n") + "\n")


def main():
    os.chdir(ROOT)
    path, printed = simulate()

    # group the contributions
    plot = raw.read(path, repeated="drop")
    devices = noise.device_totals(plot)
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(total, printed, rel_tol=1e-6):
        raise NoiseError(f"the raw file gives {total:.6g} A/rtHz, the testbench printed {printed:.6g}")
    groups = noise.breakdown(devices)
    print(f"noise: {len(devices)} devices in {len(noise.GROUPS)} groups, total {1e12 * total:.2f} pA/rtHz")

    # print and keep the table
    table = rows(groups, total)
    print(f"\n{'Group':<56} {'pA/rtHz':>8} {'power %':>8}")
    for label, value, share in table:
        print(f"{label:<56} {value:>8} {share:>8}")
    write_section(section(table, datetime.date.today().isoformat()))
    print(f"\nnoise: wrote {DOC}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, raw.RawError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
