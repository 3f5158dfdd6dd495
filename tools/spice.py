# ngspice runs

import re
import subprocess

from tools import raw

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small")


SETTLE = """\
* {title} settling run
{circuit}
.control
tran 20n 10u 0 50n
write settle.raw
.endc
.end
"""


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


def settle(circuit, folder, title):
    # Run the circuit through its supply ramp and read back the settled state
    run(SETTLE.format(title=title, circuit=circuit), folder, "settle")
    return raw.read(folder / "settle.raw")


def nodesets(plot):
    # hold every node near its settled value for the operating point
    return "\n".join(f".nodeset {name}={plot[name][-1].real:.9g}" for name in plot.names
                     if name.startswith("v(") and "#" not in name)
