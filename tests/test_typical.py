# Shared typical-point tests

import pytest

from tools import typical
from tools.typical import TypicalError


def project(tmp_path):
    root = tmp_path / "project"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "cell.sp").write_text("* cell\n.subckt cell a b\n.ends cell\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench gmr\n.subckt cell a b\n.ends cell\n")
    return root, header, netlist


def test_first_run_computes_and_later_runs_read(tmp_path):
    print("typical: one simulation, then two reads of its record")
    root, header, netlist = project(tmp_path)
    calls = []

    def compute():
        calls.append(1)
        return {"gmr": [4.01, 4.02], "locked": True}

    for _ in range(3):
        result = typical.shared("gmr", header, netlist, compute, tmp_path / "cache", root)
        assert result == {"gmr": [4.01, 4.02], "locked": True}
    assert len(calls) == 1


def test_key_follows_every_input(tmp_path):
    root, header, netlist = project(tmp_path)
    base = typical.key("gmr", header, netlist, root)
    assert typical.key("peer", header, netlist, root) != base

    # A netlist comment leaves the key, a netlist line moves it
    netlist.write_text("* The cells of bench model\n.subckt cell a b\n.ends cell\n")
    assert typical.key("gmr", header, netlist, root) == base
    netlist.write_text("* The cells of bench gmr\n.subckt cell a b c\n.ends cell\n")
    moved = typical.key("gmr", header, netlist, root)
    assert moved != base

    # so do the header and the project's sources
    header.write_text("* tt\n.temp 28\n.param vdd=1.2\n")
    assert typical.key("gmr", header, netlist, root) != moved
    (root / "circuits" / "cell.sp").write_text("* cell\n.subckt cell a b\nR1 a b 1k\n.ends cell\n")
    assert typical.key("gmr", header, netlist, root) != moved


def test_garbled_record_or_missing_input_fails(tmp_path):
    root, header, netlist = project(tmp_path)
    folder = tmp_path / "cache"
    typical.shared("gmr", header, netlist, lambda: {"gmr": 4.0}, folder, root)
    record = next(folder.glob("gmr_*.json"))
    record.write_text('{"gmr": 4.')
    with pytest.raises(TypicalError):
        typical.shared("gmr", header, netlist, lambda: {"gmr": 4.0}, folder, root)
    with pytest.raises(TypicalError):
        typical.shared("gmr", tmp_path / "missing.spice", netlist, lambda: {"gmr": 4.0}, folder, root)
