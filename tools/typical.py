# Typical-point results shared between runs

import fcntl
import hashlib
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "typical"

# Everything a typical run reads from the project
SOURCES = ("circuits", "benches", "tools", "model", "va", "layout")
SUFFIXES = {".sp", ".py", ".va", ".lib", ".tcl"}


class TypicalError(RuntimeError):
    pass


def key(kind, header_path, netlist_path, root=ROOT):
    # Hash the header, the netlist less its comments and the project's sources
    digest = hashlib.sha256(kind.encode())
    try:
        digest.update(pathlib.Path(header_path).read_bytes())
        netlist = pathlib.Path(netlist_path).read_text()
    except OSError as error:
        raise TypicalError(f"cannot read the typical run's inputs: {error}") from None
    digest.update("\n".join(line for line in netlist.splitlines() if not line.startswith("*")).encode())
    for folder in SOURCES:
        for path in sorted((root / folder).rglob("*")):
            if path.suffix in SUFFIXES and path.is_file():
                digest.update(str(path.relative_to(root)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def shared(kind, header_path, netlist_path, compute, folder=FOLDER, root=ROOT):
    # Run the typical point once for all runs that share its inputs.
    # Every corner and point of a bench reruns the same tt, 27 C, 1.2 V
    # circuit for its deviation, so the first run computes it under a lock
    # and the others read its record.
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{kind}_{key(kind, header_path, netlist_path, root)}"
    record = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if record.exists():
            try:
                result = json.loads(record.read_text())
            except ValueError as error:
                raise TypicalError(f"{record}: {error}") from None
            print(f"typical: {kind} point read from {record}", file=sys.stderr)
            return result
        result = compute()
        temporary = record.with_suffix(".partial")
        temporary.write_text(json.dumps(result))
        os.replace(temporary, record)
        print(f"typical: {kind} point simulated and kept in {record}", file=sys.stderr)
        return result
