# Mismatch breakdown by device group

from __future__ import annotations

import csv
import math
import re
import statistics
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    subcircuit: str
    name: str
    model: str
    first: int
    last: int


@dataclass(frozen=True)
class Device:
    source: str
    line: int
    subcircuit: str
    name: str
    model: str

    def __str__(self) -> str:
        return f"{self.subcircuit or 'top level'}/{self.name} ({self.model}, {self.source}:{self.line})"


@dataclass(frozen=True)
class Group:
    name: str
    label: str
    patterns: tuple[tuple[str, str], ...]

    def holds(self, subcircuit: str, instance: str) -> bool:
        return any(re.fullmatch(circuit, subcircuit, re.I) and re.fullmatch(name, instance, re.I)
                   for circuit, name in self.patterns)


# Groups by subcircuit and instance, "" for the testbench's top level.
# The patterns end in .* so that added units fall into their group.
GROUPS = (
    Group("trio", "Replica trio (MA, MC, MB)", (("replica", r"x(ma|mc|mb).*"),)),
    Group("step", "Step-current path (PI, ND, NS, step string, compensation CD and RZ)", (("replica", r"x(pi|nd|ns|rs|cd|rz).*"),)),
    Group("sense", "Sense copies and strings (SA, SB, RA, RB)", (("replica", r"x(sa|sb|ra|rb).*"),)),
    Group("loads", "Loads and cascode bias (PA, PB, PC, PJ, NJ, PK, RK, NK)", (("replica", r"x(pa|pb|pc|pj|nj|pk|rk|nk).*"),)),
    Group("amplifier", "Error amplifier", (("error_amp", r".*"),)),
    Group("startup", "Start-up", (("startup", r".*"),)),
    Group("distribution", "Distribution", (("distribution", r".*"),)),
    Group("diodes", "Local diodes", (("local_diode", r".*"),)),
    Group("slices", "Slices and bench resistors (reference, sense copy)", (("slice", r".*"), ("", r"xrref|xrc\d+"))),
)

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
COMMENT = re.compile(r"[ \t]+[$;]")
MM_OK = re.compile(r"(?<![\w.])mm_ok\s*=\s*(\{[^}]*\}|'[^']*'|[^\s$;]+)", re.I)
EXPRESSION = re.compile(r"\{[^}]*\}|'[^']*'")


def _split(line: str) -> tuple[str, str]:
    match = COMMENT.search(line)
    return (line[:match.start()], line[match.start():]) if match else (line, "")


def _model(words: str, where: str) -> tuple[str, str]:
    # drop expressions and parameters, keep nodes and model
    name = words.split()[0]
    plain = EXPRESSION.sub("0", words)
    plain = re.sub(r"\s*=\s*", "=", plain)
    positional = [word for word in plain.split() if "=" not in word]
    if len(positional) < 2:
        raise MismatchError(f"{where}: instance {name} names no model")
    return name, positional[-1].lower()


def instances(text: str, source: str = "netlist") -> list[Instance]:
    found: list[Instance] = []
    subcircuit = ""
    card: list | None = None

    def close() -> None:
        if card is not None:
            first, words, last, circuit = card
            name, model = _model(" ".join(words), f"{source}:{first + 1}")
            found.append(Instance(circuit, name, model, first, last))

    for index, line in enumerate(text.split("\n")):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # join continuation lines to their card
        if stripped.startswith("+"):
            if card is not None:
                card[1].append(_split(stripped[1:])[0])
                card[2] = index
            continue

        close()
        card = None
        if match := SUBCKT.match(line):
            subcircuit = match[1].lower()
        elif ENDS.match(line):
            subcircuit = ""
        elif stripped[0] in "xX":
            card = [index, [_split(stripped)[0]], index, subcircuit]
    close()
    return found


def kit_models(folder: Path) -> tuple[frozenset[str], frozenset[str]]:
    # Split the kit's subcircuits into those with mismatch draws (an mm_ok
    # parameter) and those without, such as Rparasitic and cparasitic.
    drawn: set[str] = set()
    every: set[str] = set()
    for path in sorted(Path(folder).glob("*.lib")):
        current = None
        for line in path.read_text(errors="replace").splitlines():
            if match := SUBCKT.match(line):
                current = match[1].lower()
                every.add(current)
            elif ENDS.match(line):
                current = None
                continue
            elif not re.match(r"\s*(\.param\b|\+)", line, re.I):
                continue
            if current and MM_OK.search(_split(line)[0]):
                drawn.add(current)
    if not drawn:
        raise MismatchError(f"no subcircuit in {folder} takes mm_ok")
    return frozenset(drawn), frozenset(every - drawn)


def inventory(sources: Mapping[str, str], drawn: Iterable[str], plain: Iterable[str]) -> list[Device]:
    drawn, plain = set(drawn), set(plain)
    defined = {name.lower() for text in sources.values() for name in SUBCKT.findall(text)}

    # keep the instances of kit devices with draws
    devices, unknown = [], []
    for source, text in sources.items():
        for instance in instances(text, source):
            if instance.model in defined or instance.model in plain:
                continue
            device = Device(source, instance.first + 1, instance.subcircuit, instance.name, instance.model)
            (devices if instance.model in drawn else unknown).append(device)
    if unknown:
        raise MismatchError("instances of unknown models: " + ", ".join(map(str, unknown)))
    return devices


def assign(devices: Iterable[Device], groups: Sequence[Group] = GROUPS) -> dict[str, list[Device]]:
    members: dict[str, list[Device]] = {group.name: [] for group in groups}
    problems = []
    for device in devices:
        holders = [group.name for group in groups if group.holds(device.subcircuit, device.name)]
        if len(holders) == 1:
            members[holders[0]].append(device)
        elif holders:
            problems.append(f"{device} falls in {len(holders)} groups: {', '.join(holders)}")
        else:
            problems.append(f"{device} falls in no group")

    # An empty group would silence the whole circuit and report nothing.
    problems += [f"group {name} holds no device" for name, held in members.items() if not held]
    if problems:
        raise MismatchError("\n".join(problems))
    return members


def silence_card(lines: Sequence[str]) -> list[str]:
    lines = list(lines)

    # overwrite an mm_ok that is already given
    for index, line in enumerate(lines):
        code, comment = _split(line)
        if MM_OK.search(code):
            lines[index] = MM_OK.sub("mm_ok=0", code) + comment
            return lines

    # append to the card's last line, before its comment
    code, comment = _split(lines[-1])
    lines[-1] = f"{code.rstrip()} mm_ok=0{comment}"
    return lines


def silence(text: str, targets: Iterable[tuple[str, str]], source: str = "netlist") -> str:
    wanted = {(circuit.lower(), name.lower()) for circuit, name in targets}
    lines = text.split("\n")
    done = set()
    for instance in instances(text, source):
        key = (instance.subcircuit, instance.name.lower())
        if key in wanted:
            lines[instance.first:instance.last + 1] = silence_card(lines[instance.first:instance.last + 1])
            done.add(key)
    if missing := wanted - done:
        raise MismatchError(f"{source}: no instance {', '.join('/'.join(key) for key in sorted(missing))}")
    return "\n".join(lines)


def sigma_over_mean(values: Iterable[float]) -> float:
    numbers = [float(value) for value in values]
    if len(numbers) < 2:
        raise MismatchError(f"sigma/mean needs two values or more, got {len(numbers)}")
    if not all(math.isfinite(number) for number in numbers):
        raise MismatchError("a value is not finite")
    mean = statistics.fmean(numbers)
    if mean <= 0:
        raise MismatchError(f"the mean {mean:.6g} is not positive")
    return statistics.stdev(numbers) / mean


def resolved_spread(values: Sequence[float]) -> float | None:
    # Return None where every sample printed the same figure, because the
    # spread is then below the printed resolution rather than zero.
    numbers = [float(value) for value in values]
    if len(numbers) >= 2 and len(set(numbers)) == 1:
        return None
    return sigma_over_mean(numbers)


def shares(spreads: Mapping[str, float], whole: float) -> dict[str, float]:
    # The relative variances add up, so each group's share is its squared ratio.
    if not (math.isfinite(whole) and whole > 0):
        raise MismatchError(f"the whole circuit's sigma/mean {whole!r} is not positive")
    for name, spread in spreads.items():
        if not (math.isfinite(spread) and spread > 0):
            raise MismatchError(f"the sigma/mean of {name} ({spread!r}) is not positive")
    return {name: (spread / whole) ** 2 for name, spread in spreads.items()}


def read_samples(folder: Path, figure: str, count: int) -> list[float]:
    folder = Path(folder)
    runs = {}
    for path in folder.glob("*_sample_*"):
        if match := re.fullmatch(r".*_sample_(\d+)", path.name):
            runs[int(match[1])] = path
    if sorted(runs) != list(range(1, count + 1)):
        raise MismatchError(f"{folder} holds {len(runs)} sample runs, not samples 1 to {count}")

    # take exactly one finite figure from each sample
    values = []
    for seed in sorted(runs):
        log = runs[seed] / "command.log"
        if not log.is_file():
            raise MismatchError(f"{log} is missing")
        found = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(.*?)\s*$", log.read_text(errors="replace"))
        if len(found) != 1:
            raise MismatchError(f"{log} has {len(found)} lines '{figure} = number', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise MismatchError(f"{log}: {figure} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MismatchError(f"{log}: {figure} = {found[0]} is not finite")
        values.append(value)
    return values


def read_statistic(path: Path, row: str, count: int) -> float:
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            records = list(reader)
            fields = reader.fieldnames or []
    except (csv.Error, UnicodeDecodeError) as error:
        raise MismatchError(f"{path} cannot be read: {error}") from None
    if not {"row", "where", "value"} <= set(fields):
        raise MismatchError(f"{path} has no row, where and value columns")

    # take the row's one statistic over all samples
    matching = [record for record in records if record["row"] == row]
    if len(matching) != 1:
        raise MismatchError(f"{path} has {len(matching)} entries for {row}, not one")
    where, text = matching[0]["where"] or "", matching[0]["value"] or ""
    if f"sigma/mean of {count} samples" not in where:
        raise MismatchError(f"{path}: {row} is given at {where!r}, not as sigma/mean of {count} samples")
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{path}: {row} = {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MismatchError(f"{path}: {row} = {text} is not a positive number")
    return value
