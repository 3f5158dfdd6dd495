#!/usr/bin/env python3
# Model against transistors

import dataclasses
import json
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import view  # noqa: E402
from model import equations, montecarlo, noise, servo  # noqa: E402
from tools import header, stats  # noqa: E402

# Supply and temperature ends of the specification
ENDS = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (-40.0, 125.0)]


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def point_name(vdd, temp):
    return f"{vdd:g}V_{temp:g}C"


def evaluate(header_path, netlist_path, folder, vdd, temp, corner):
    # Run the blocks, the whole circuit and its behavioural view at one point
    log(f"block runs at {vdd:g} V, {temp:g} C")
    measured = servo.simulate(header_path, netlist_path, folder / "blocks", vdd, temp)
    prediction = servo.predict(measured)
    log(f"whole circuit at {vdd:g} V, {temp:g} C")
    transistors = view.transistors(header_path, netlist_path, folder / "whole")
    log(f"behavioural view at {vdd:g} V, {temp:g} C, section {corner}")
    behaviour = view.measure(header_path, folder / "view", corner)
    return prediction, transistors, behaviour


def speed(transistors, behaviour):
    # Time the two gm*R runs side by side
    print(f"transistor_s = {transistors['seconds']:.6g}")
    print(f"view_s = {behaviour['seconds']:.6g}")
    print(f"speedup = {transistors['seconds'] / behaviour['seconds']:.6g}")


def is_typical(vdd, temp):
    return os.environ.get("SIGNOFF_CORNER") == "tt" and vdd == 1.2 and temp == 27.0


def predict_point(folder, corner_header, netlist_path):
    # Predict gm*R at the point from block runs alone
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    log(f"block runs at {vdd:g} V, {temp:g} C")
    measured = servo.simulate(corner_header, netlist_path, folder / "blocks", vdd, temp)
    circuit = servo.circuit(measured)
    predicted = servo.predict(c=circuit)
    difference, gain = servo.amplifier_terms(circuit, predicted.lock)
    print(f"gmr = {predicted.gmr:.6g}")
    print(f"idiode_ua = {1e6 * predicted.diode_current:.6g}")
    print(f"lock_mv = {1e3 * (predicted.lock.sense_a - predicted.lock.sense_b):.6g}")
    print(f"amp_gain_db = {20 * math.log10(gain):.6g}")
    print(f"amp_input_uv = {1e6 * difference:.6g}")
    terms = servo.error_terms(circuit, predicted)
    for name, value in terms.items():
        print(f"{name} = {value:.6g}")
    record = {"vdd": vdd, "temp": temp, "gmr": predicted.gmr, "lock": dataclasses.asdict(predicted.lock),
              "terms": terms}

    # Rerun the blocks at tt, 27 C, 1.2 V for the deviation
    if is_typical(vdd, temp):
        typical = predicted
    else:
        typical_header = folder / "typical_header.spice"
        header.write_typical(corner_header, typical_header)
        log("block runs at the typical point")
        typical = servo.predict(servo.simulate(typical_header, netlist_path, folder / "typical", 1.2, 27.0))
    record["dev_pct"] = float(equations.deviation_pct(predicted.gmr, typical.gmr))
    print(f"dev_pct = {record['dev_pct']:.6g}")

    # Draw the mismatch and predict the noise at the typical point only
    if is_typical(vdd, temp):
        log(f"{montecarlo.DRAWS} mismatch draws over the device sensitivities")
        spread = montecarlo.run(circuit, measured.instances)
        low, high = (100 * value for value in stats.ratio_interval(spread.sigma_over_mean_pct / 100, montecarlo.DRAWS))
        print(f"mc_sigma_pct = {spread.sigma_over_mean_pct:.6g}")
        print(f"mc_sigma_low_pct = {low:.6g}")
        print(f"mc_sigma_high_pct = {high:.6g}")
        print(f"mc_idiode_var_pct2 = {spread.diode_variance_pct2.mean():.6g}")
        for group, sigma in spread.groups.items():
            print(f"mc_{group}_pct = {sigma:.6g}")
        log("noise block runs")
        point = noise.OperatingPoint(vdd=vdd, temp=temp, vbp=predicted.lock.vbp, vcasp=predicted.lock.vcasp,
                                     diode_current=predicted.diode_current, diode_voltage=predicted.diode_voltage)
        spectrum = noise.simulate(corner_header, netlist_path, folder / "noise", point)
        print(f"noise_pa = {1e12 * spectrum.at(noise.PROBE_HZ):.6g}")
        print(f"noise_bias_pa = {1e12 * spectrum.at(noise.PROBE_HZ, 'bias_share'):.6g}")
        print(f"noise_servo_pa = {1e12 * spectrum.at(noise.PROBE_HZ, 'servo_share'):.6g}")
        for name in noise.TERMS:
            print(f"noise_{name}_pa = {1e12 * spectrum.at(noise.PROBE_HZ, name):.6g}")
        record.update(mc_gmr=spread.gmr_mean.tolist(), mc_groups=spread.groups,
                      noise_hz=spectrum.frequency.tolist(), noise_total=spectrum.total.tolist(),
                      noise_bias=spectrum.bias_share.tolist(), noise_servo=spectrum.servo_share.tolist(),
                      noise_terms={name: values.tolist() for name, values in spectrum.terms.items()})
    (folder / "prediction.json").write_text(json.dumps(record, indent=1))
    return 0


def main(arguments):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner_header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if os.environ.get("SIGNOFF_SEED", ""):
        log("the model bench does not run in mismatch samples")
        return 1
    if "--prediction" in arguments:
        return predict_point(folder, corner_header, netlist_path)

    # Evaluate the typical point
    corner = os.environ["SIGNOFF_CORNER"]
    typical_header = folder / "typical_header.spice"
    header.write_typical(corner_header, typical_header)
    typical, whole_typical, view_typical = evaluate(typical_header, netlist_path, folder / "typical", 1.2, 27.0,
                                                    view.TYPICAL_CORNER)
    transistors_typical, behaviour_typical = view.mean(whole_typical["gmr"]), view.mean(view_typical["gmr"])
    print(f"gmr_typical = {typical.gmr:.6g}")
    print(f"transistor_gmr_typical = {transistors_typical:.6g}")
    print(f"view_gmr_typical = {behaviour_typical:.6g}")
    print(f"view_gmr_pct = {100 * (behaviour_typical / transistors_typical - 1):.6g}")
    speed(whole_typical, view_typical)

    # Evaluate the corner at each end
    record = {"typical": {"model": typical.gmr, "transistors": transistors_typical, "view": behaviour_typical},
              "points": []}
    for vdd, temp in ENDS:
        name = point_name(vdd, temp)
        point_header = folder / f"header_{name}.spice"
        header.write_point(corner_header, point_header, vdd, temp)
        prediction, whole_point, view_point = evaluate(point_header, netlist_path, folder / name, vdd, temp, corner)
        transistors, behaviour = view.mean(whole_point["gmr"]), view.mean(view_point["gmr"])
        model_pct = float(equations.deviation_pct(prediction.gmr, typical.gmr))
        transistor_pct = float(equations.deviation_pct(transistors, transistors_typical))
        view_pct = float(equations.deviation_pct(behaviour, behaviour_typical))
        agree, signed = equations.agreement_pp(model_pct, transistor_pct)
        print(f"agree_pp = {agree:.6g}")
        print(f"model_minus_transistor_pp = {signed:.6g}")
        print(f"model_dev_pct = {model_pct:.6g}")
        print(f"transistor_dev_pct = {transistor_pct:.6g}")
        print(f"view_dev_pct = {view_pct:.6g}")
        print(f"view_agree_pp = {equations.agreement_pp(view_pct, transistor_pct)[0]:.6g}")
        speed(whole_point, view_point)
        log(f"{name}: model {prediction.gmr:.5g} ({model_pct:+.3f}%), transistors {transistors:.5g} "
            f"({transistor_pct:+.3f}%), view {behaviour:.5g} ({view_pct:+.3f}%), model less transistors "
            f"{signed:+.3f} pp")
        record["points"].append({"vdd": vdd, "temp": temp, "model": prediction.gmr, "transistors": transistors,
                                 "view": behaviour, "model_pct": model_pct, "transistor_pct": transistor_pct,
                                 "view_pct": view_pct, "lock": dataclasses.asdict(prediction.lock)})

    # Name the end where model and transistors differ most
    differences = [(point_name(point["vdd"], point["temp"]), point["model_pct"] - point["transistor_pct"])
                   for point in record["points"]]
    label, signed = equations.worst(differences)
    log(f"largest difference {signed:+.4f} pp at {label}")
    record["worst"] = {"point": label, "difference_pp": signed}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
