# Brown-out sweep table tests

from __future__ import annotations

import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT

BUILD = CASES / "supply_events"
LIMIT = 5.0

spec = importlib.util.spec_from_file_location("supply_events", ROOT / "benches" / "supply_events.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def case(temp, level, dip, fall="0.5u", corner="tt"):
    return sweep.Case(corner, temp, level, sweep.spice_number(dip), sweep.spice_number(fall))


def plan():
    points = ((0.3, "5u"), (0.7, "5u"), (0.7, "30u"))
    return {"tt": [case(temp, level, dip) for temp in (-40, 125) for level, dip in points],
            "drop": [case(-40, 0.0, "1u", "100u", corner) for corner in ("tt", "ss_1p08V_m40C_rlow")]}


# Logs of a known sweep

def test_known_table():
    results = sweep.read(plan(), BUILD)
    printed = sweep.table(sweep.summarize(results, LIMIT), LIMIT)
    print("supply_events: table of the case logs\n" + printed)
    assert printed + "\n" == (BUILD / "table.txt").read_text()


def test_values_must_match_the_logs():
    # change one locked figure, so values.csv lists a value that no log gives
    results = sweep.read({"drop": plan()["drop"]}, BUILD)
    results[0].figure += 0.5
    print(f"supply_events: {len(results)} drop results checked against values.csv")
    with pytest.raises(sweep.SweepError, match="values.csv"):
        sweep.check_values(BUILD / "drop", results)


def test_values_missing_while_every_log_has_a_figure(tmp_path):
    # empty values.csv beside logs that all give a figure
    shutil.copytree(BUILD / "drop", tmp_path / "drop")
    (tmp_path / "drop" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    print(f"supply_events: drop logs with an empty values.csv in {tmp_path}")
    with pytest.raises(sweep.SweepError, match="values.csv"):
        sweep.read({"drop": plan()["drop"]}, tmp_path)


# Worst case

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    results = [sweep.Result(case(-40, 0.3, "5u"), 3.0, 9.5), sweep.Result(case(-40, 0.7, "1u"), 7.25, 2.0)][::order]
    row, = sweep.summarize(results, LIMIT)
    print(f"supply_events: order {order}, worst {row['worst']} at {row['case']}")
    assert row["worst"] == 7.25
    assert row["case"] == "0.7 V for 1 us, fall 0.5 us"
    assert row["error_pct"] == 9.5
    assert row["over"] == 1
    assert row["no_lock"] == 0


# Missing and garbled figures

def test_missing_and_garbled_are_misses():
    results = {result.case: result for result in sweep.read(plan(), BUILD)}
    unlocked = results[case(125, 0.3, "5u")]
    garbled = results[case(125, 0.7, "5u")]
    missing = results[case(125, 0.7, "30u")]
    print(f"supply_events: {unlocked.problem}; {garbled.problem}; {missing.problem}")
    assert unlocked.figure is None and unlocked.problem == sweep.NO_LOCK
    assert garbled.figure is None and "1.2.3" in garbled.problem
    assert missing.figure is None and missing.error_pct is None
    row = sweep.summarize([unlocked, garbled, missing], LIMIT)[0]
    assert row["no_lock"] == 3 and row["worst"] is None


@pytest.mark.parametrize("text", [
    "brown_out_us = nan",
    "brown_out_us = -0.5",
    "brown_out_us = 2.0\nbrown_out_us = 3.0",
    "brown_out_us =",
    "late_brown_out_us = 1.0",
])
def test_odd_figure_lines(text):
    value, problem = sweep.figure(text, "brown_out_us")
    print(f"supply_events: {text!r} gives {value} ({problem})")
    assert value is None and problem


def test_figure_beside_no_lock_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("brown_out: the servo did not settle into lock\nbrown_out_us = 1.0\n")
    result = sweep.read_run(case(27, 0.7, "5u"), log)
    print(f"supply_events: {result.problem}")
    assert result.figure is None


# Levels and folder names

def test_levels_stop_below_the_supply():
    print("supply_events: levels at 1.08, 1.2 and 1.32 V")
    assert sweep.levels(1.08) == [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    assert sweep.levels(1.2)[-1] == 1.1
    assert sweep.levels(1.32)[-1] == 1.2


def test_corner_prefix_is_not_claimed():
    name = "ss_1p08V_m40C_rlow_dip_1u_fall_100u_level_0.0_temp_-40.0"
    print(f"supply_events: folder {name}")
    assert sweep.point_of(name, "ss_1p08V_m40C") is None
    assert sweep.point_of(name, "ss_1p08V_m40C_rlow") == case(-40, 0.0, "1u", "100u", "ss_1p08V_m40C_rlow")
