# Test helpers

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_ngspice(deck: Path, workdir: Path, *, raw_path: Path | None = None,
                ascii_raw: bool = False, outputs: tuple[str, ...] = ()) -> None:
    # Fail rather than skip when ngspice is missing, because a skipped
    # reader test would pass on a machine without a simulator.
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH: these tests need it")

    # build the command
    command = [executable, "-b"]
    if raw_path is not None:
        command += ["-r", str(raw_path)]
    command.append(str(deck))
    environment = dict(os.environ)
    environment["SPICE_ASCIIRAWFILE"] = "1" if ascii_raw else "0"
    environment["OMP_NUM_THREADS"] = "1"

    # run in batch mode
    print(f"run: {' '.join(command)} (in {workdir})")
    result = subprocess.run(command, cwd=workdir, env=environment, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)

    # check the log
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{log}")

    # check the output files
    expected = [workdir / name for name in outputs]
    if raw_path is not None:
        expected.append(raw_path)
    for path in expected:
        if not path.is_file():
            pytest.fail(f"ngspice left no {path}:\n{log}")


@pytest.fixture(scope="session")
def replica_raw(tmp_path_factory) -> dict[str, dict[str, Path]]:
    # run the replica once
    workdir = tmp_path_factory.mktemp("replica")
    files = {form: {plot: workdir / f"replica_{plot}_{form}.raw" for plot in ("op", "ac")}
             for form in ("binary", "ascii")}
    run_ngspice(CASES / "resistor_replica.sp", workdir,
                outputs=tuple(path.name for plots in files.values() for path in plots.values()))
    return files
