#!/usr/bin/env python3
# Datasheet curves

import csv
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import loopgain, raw, stats  # noqa: E402

RUN = ROOT / "build/signoff/cgm_bias/spec"
CORNERS = ["tt", "ss_1p08V_m40C", "ff_1p32V_125C", "ss_1p08V_m40C_rlow"]
WHERE = re.compile(r"^(?P<corner>\S+)(?: temp=(?P<temp>\S+))?(?: vdd=(?P<vdd>\S+))?$")
SOURCE = "make signoff"


def log(message):
    print(f"plots: {message}", flush=True)


def values():
    # Read every row's value at every point from the last sign-off run
    path = RUN / "values.csv"
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing, run make signoff first")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            match = WHERE.match(record["where"])
            if match is None or not record["value"]:
                continue
            temp = float(match["temp"]) if match["temp"] else None
            vdd = float(match["vdd"]) if match["vdd"] else None
            table.setdefault(record["row"], []).append((match["corner"], vdd, temp, float(record["value"])))
    return table


def folder(bench, corner, vdd=None, temp=None):
    # Find a run folder by its corner and point
    for path in sorted((RUN / bench).iterdir()):
        name = path.name
        if vdd is None and name == corner:
            return path
        found = re.fullmatch(rf"{re.escape(corner)}_temp_(\S+)_vdd_(\S+)", name)
        if found and float(found[1]) == temp and float(found[2]) == vdd:
            return path
    raise SystemExit(f"plots: no {bench} run at {corner} {vdd} V {temp} C")


def series(table, row, corner, vdd):
    points = sorted((temp, value) for name, supply, temp, value in table.get(row, [])
                    if name == corner and supply == vdd)
    if not points:
        raise SystemExit(f"plots: row {row} has no values at {corner}, {vdd} V")
    return np.array(points).T


def temperature(table):
    # Plot gm*R deviation against temperature, ours, the model's and the peer's
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        for vdd, style in ((1.08, "-"), (1.32, "--")):
            for row, colour, label in (("gmr_temperature", "C0", "servo, transistors"),
                                       ("model_temperature", "C1", "servo, model"),
                                       ("peer_temperature", "C3", "beta multiplier")):
                temps, devs = series(table, row, corner, vdd)
                marker = "o" if row == "gmr_temperature" else None
                axis.plot(temps, devs, style, color=colour, marker=marker, markersize=3,
                          label=f"{label}, {vdd:g} V")
        axis.axhspan(-4, 4, color="0.92", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("temperature (C)")
    for axis in axes[:, 0]:
        axis.set_ylabel("gm·R deviation (%)")
    axes[0, 0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"gm·R against temperature (extracted core, model from its block runs, {SOURCE})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/gmr_temperature.png", dpi=90)
    plt.close(figure)


def loop(table):
    # Plot both loop gains at the point of least phase margin
    corner, vdd, temp, margin = min(table["loop_pm"], key=lambda item: item[3])
    data = raw.read(folder("loop", corner, vdd, temp) / "loop_gain.raw")
    frequency = data["frequency"].real
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, label in (("ga", "amplifier loop, opened at ga"), ("step", "step-current loop, opened at XNS's drain")):
        loop_gain = loopgain.from_injections(data, name)
        gain.semilogx(frequency, loopgain.decibels(loop_gain), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))))
    gain.axhline(0, color="0.5", linewidth=0.5)
    phase.axhline(-180, color="0.5", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.set_title(f"Servo loop gains, {corner}, {vdd:g} V, {temp:g} C: least margin {margin:.1f} deg\n"
                   f"(extracted core, {SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/loop_gain.png", dpi=90)
    plt.close(figure)


def startup(table):
    # Plot the slice current after the ramp at the slowest start
    corner, vdd, temp, settle = max(table["startup"], key=lambda item: item[3])
    data = raw.read(folder("startup", corner, vdd, temp) / "startup.raw")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(1e6 * data["time"].real, data["slice_ua"].real)
    axis.axvline(10, color="0.5", linewidth=0.5)
    axis.set_xlabel("time (us), supply ramp from 0 to 10 us")
    axis.set_ylabel("slice 1 current (uA)")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Start-up, {corner}, {vdd:g} V, {temp:g} C: settled {settle:.2f} us after the ramp\n"
                   f"(extracted core, {SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/startup.png", dpi=90)
    plt.close(figure)


def mismatch():
    # Plot the sampled gm*R against the model's draws
    samples = []
    for path in sorted((RUN / "gmr").glob("tt_sample_*/command.log")):
        found = re.search(r"^gmr_mean = (\S+)$", path.read_text(), re.MULTILINE)
        if found is None:
            raise SystemExit(f"plots: {path} has no gmr_mean")
        samples.append(float(found[1]))
    if not samples:
        raise SystemExit("plots: no Monte Carlo samples of gmr")
    model = json.loads((folder("prediction", "tt") / "prediction.json").read_text())["mc_gmr"]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    bins = np.linspace(min(min(samples), min(model)), max(max(samples), max(model)), 30)
    axis.hist(model, bins=bins, density=True, alpha=0.5, label=f"model, {len(model)} draws")
    axis.hist(samples, bins=bins, density=True, alpha=0.7, label=f"transistors, {len(samples)} samples")
    axis.set_xlabel("gm·R, mean of eight slices")
    axis.set_ylabel("density")
    axis.legend(fontsize=7)
    # Label each sigma/mean with its 95% interval
    labels = []
    for values in (samples, model):
        ratio = np.std(values, ddof=1) / np.mean(values)
        low, high = stats.ratio_interval(ratio, len(values))
        labels.append(f"{100 * ratio:.2f}% ({100 * low:.2f} to {100 * high:.2f})")
    axis.set_title(f"Mismatch at tt, sigma/mean with its 95% interval\ntransistors {labels[0]}, model {labels[1]}\n"
                   f"(extracted core, model from its block runs, {SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/mismatch.png", dpi=90)
    plt.close(figure)


def noise():
    # Plot the slice current noise, .noise against the model
    data = raw.read(folder("noise", "tt") / "noise_spectrum.raw")
    model = json.loads((folder("prediction", "tt") / "prediction.json").read_text())
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.loglog(data["frequency"].real, 1e12 * data["onoise_spectrum"].real, label="transistors, .noise")
    axis.loglog(model["noise_hz"], 1e12 * np.array(model["noise_total"]), "--", label="model, total")
    axis.loglog(model["noise_hz"], 1e12 * np.array(model["noise_bias"]), ":", label="model, bias generator's share")
    axis.axhline(20, color="0.5", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("slice current noise (pA/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Slice current noise at tt, 27 C, 1.2 V\n"
                   f"(extracted core, model from its block runs, {SOURCE})", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise.png", dpi=90)
    plt.close(figure)


def main():
    table = values()
    for name, step in (("temperature curves", lambda: temperature(table)), ("loop gain", lambda: loop(table)),
                       ("start-up", lambda: startup(table)), ("mismatch", mismatch), ("noise", noise)):
        log(f"drawing the {name}")
        step()
    return 0


if __name__ == "__main__":
    sys.exit(main())
