# Lock judgement of the gm*R testbench and the decks

from __future__ import annotations

import importlib.util
import re
import shutil

import pytest

from conftest import ROOT
from tools import lock
from tools.lock import LockWindowError

WINDOW_FILE = ROOT / "benches" / "lock_window.sp"
WINDOW_TEXT = WINDOW_FILE.read_text(encoding="utf-8")
window = lock.read(WINDOW_FILE)

# Steps past each edge, small against the window
STEP_MV = 0.05
STEP_UA = 0.1


def load_bench(path=ROOT / "benches" / "gmr.py"):
    spec = importlib.util.spec_from_file_location("gmr_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

CENTRE_MV = 1e3 * window.offset_v
HALF_WIDTH_MV = 1e3 * window.half_width_v
IB_MIN_UA = 1e6 * window.ib_min_a
IB_MAX_UA = 1e6 * window.ib_max_a
GA_SHIFT_MV = 1e3 * window.ga_shift_v


def point(lock_mv=CENTRE_MV, ib_ua=21.0, ga_shift_mv=0.0):
    return {"sense_a": 0.2 + 1e-3 * lock_mv, "sense_b": 0.2, "ib": 1e-6 * ib_ua, "ga_shift": 1e-3 * ga_shift_mv}


# The bench and the decks share one window

def test_bench_reads_the_shared_window():
    print(f"lock: bench window {bench.WINDOW}")
    assert bench.WINDOW == window


def locked_decks():
    # A deck that reads IB over the sense copy judges lock
    decks = sorted(path for path in (ROOT / "benches").glob("*.sp") if "v(copy)" in path.read_text())
    assert decks, "no deck under benches/ reads IB over the sense copy"
    return decks


@pytest.mark.parametrize("deck", locked_decks(), ids=lambda path: path.stem)
def test_deck_takes_the_shared_window(deck):
    text = deck.read_text()
    print(f"lock: checking {deck.name}")
    assert re.search(r"^\.include\s+lock_window\.sp\s*$", text, re.M), f"{deck.name} does not include lock_window.sp"
    tests = [line for line in text.splitlines() if line.lstrip().startswith("if ") and "lock_offset" in line]
    assert len(tests) == 1, f"{deck.name} has {len(tests)} lock tests, not one"
    for name in lock.NAMES:
        if name == "lock_ga_shift" and "ga_error" not in tests[0]:
            continue
        assert name in tests[0], f"the lock test of {deck.name} does not use {name}"


# sa - sb just inside and just outside both edges

def edges(*values):
    return [round(value, 6) for value in values]


@pytest.mark.parametrize("lock_mv", edges(CENTRE_MV, CENTRE_MV + HALF_WIDTH_MV - STEP_MV, CENTRE_MV - HALF_WIDTH_MV + STEP_MV))
def test_offset_inside_the_window_is_locked(lock_mv):
    print(f"lock: sa - sb = {lock_mv:.3f} mV, window {CENTRE_MV:.3f} +- {HALF_WIDTH_MV:.3f} mV")
    assert bench.locked(point(lock_mv=lock_mv))


@pytest.mark.parametrize("lock_mv", edges(CENTRE_MV + HALF_WIDTH_MV + STEP_MV, CENTRE_MV - HALF_WIDTH_MV - STEP_MV,
                                          CENTRE_MV + 3 * HALF_WIDTH_MV, CENTRE_MV - 3 * HALF_WIDTH_MV))
def test_offset_outside_the_window_is_not_locked(lock_mv):
    print(f"lock: sa - sb = {lock_mv:.3f} mV, window {CENTRE_MV:.3f} +- {HALF_WIDTH_MV:.3f} mV")
    assert not bench.locked(point(lock_mv=lock_mv))


# IB just inside and just outside both edges, and a ga that still moves

@pytest.mark.parametrize("ib_ua", edges(IB_MIN_UA + STEP_UA, IB_MAX_UA - STEP_UA))
def test_current_inside_the_window_is_locked(ib_ua):
    print(f"lock: IB = {ib_ua:.2f} uA")
    assert bench.locked(point(ib_ua=ib_ua))


@pytest.mark.parametrize("ib_ua", edges(IB_MIN_UA - STEP_UA, IB_MAX_UA + STEP_UA, 0.0))
def test_current_outside_the_window_is_not_locked(ib_ua):
    print(f"lock: IB = {ib_ua:.2f} uA")
    assert not bench.locked(point(ib_ua=ib_ua))


@pytest.mark.parametrize("ga_shift_mv", edges(GA_SHIFT_MV + STEP_MV, -GA_SHIFT_MV - STEP_MV))
def test_moving_ga_is_not_locked(ga_shift_mv):
    print(f"lock: ga moved {ga_shift_mv:.2f} mV")
    assert not bench.locked(point(ga_shift_mv=ga_shift_mv))


# A missing or garbled window fails

def test_missing_window_file_fails(tmp_path):
    print(f"lock: reading {tmp_path / 'lock_window.sp'}, which does not exist")
    with pytest.raises(LockWindowError):
        lock.read(tmp_path / "lock_window.sp")


def test_bench_without_window_file_fails(tmp_path):
    # Copy the bench and its helpers without the window file
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "gmr.py", tmp_path / "benches" / "gmr.py")
    shutil.copytree(ROOT / "tools", tmp_path / "tools", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"lock: loading the bench from {tmp_path}, which has no lock_window.sp")
    with pytest.raises(LockWindowError):
        load_bench(tmp_path / "benches" / "gmr.py")


def replace(old, new):
    assert old in WINDOW_TEXT, f"{old!r} is not in lock_window.sp"
    return WINDOW_TEXT.replace(old, new, 1)


GARBLED = {
    "empty": "",
    "no title": WINDOW_TEXT.split("\n", 1)[1],
    "value missing": re.sub(r"(\.csparam lock_offset =).*", r"\1", WINDOW_TEXT),
    "value with a suffix": re.sub(r"(\.csparam lock_offset =).*", r"\1 0.6m", WINDOW_TEXT),
    "value not a number": re.sub(r"(\.csparam lock_half_width =).*", r"\1 two", WINDOW_TEXT),
    "value not finite": re.sub(r"(\.csparam lock_half_width =).*", r"\1 1e999", WINDOW_TEXT),
    "name missing": re.sub(r"\.csparam lock_ib_max =.*\n", "", WINDOW_TEXT),
    "name twice": WINDOW_TEXT + ".csparam lock_offset = 0.6e-3\n",
    "unknown name": WINDOW_TEXT + ".csparam lock_centre = 0.6e-3\n",
    "stray line": WINDOW_TEXT + ".param lock_offset = 0.6e-3\n",
    "zero half width": re.sub(r"(\.csparam lock_half_width =).*", r"\1 0", WINDOW_TEXT),
    "IB limits swapped": replace("lock_ib_min", "lock_ib_swap").replace("lock_ib_max", "lock_ib_min")
    .replace("lock_ib_swap", "lock_ib_max"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_window_fails(case, tmp_path):
    path = tmp_path / "lock_window.sp"
    path.write_text(GARBLED[case], encoding="utf-8")
    print(f"lock: reading a window with {case}")
    with pytest.raises(LockWindowError):
        lock.read(path)
