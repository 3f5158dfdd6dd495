# ngspice runs

import re
import subprocess

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name):
    # Write the deck, run it in batch and keep its log beside it
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed in {path}, see {name}.log")


def nodesets(plot):
    # hold every node near its settled value for the operating point
    return "\n".join(f".nodeset {name}={plot[name][-1].real:.9g}" for name in plot.names
                     if name.startswith("v(") and "#" not in name)
