#!/usr/bin/env python3
# Intervals of sampled spreads

from __future__ import annotations

import argparse
import math
import re
import sys
from collections.abc import Iterable
from pathlib import Path

from scipy.stats import chi2, f

LEVEL = 0.95

# Above this sigma/mean the scatter of the mean itself would start to widen
# the interval, and the chi-square interval of sigma alone would be too narrow.
LARGEST_RATIO = 0.1


class StatsError(ValueError):
    pass


def _finite(value: float, what: str) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StatsError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise StatsError(f"{what} = {number} is not finite")
    return number


def _whole(value: int, least: int, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise StatsError(f"{what} = {value!r} is not a whole number")
    if value < least:
        raise StatsError(f"{what} = {value} is below {least}")
    return value


def variance_interval(variance: float, degrees: int, level: float = LEVEL) -> tuple[float, float]:
    variance = _finite(variance, "variance")
    degrees = _whole(degrees, 1, "degrees of freedom")
    level = _finite(level, "confidence level")
    if variance < 0:
        raise StatsError(f"variance = {variance} is negative")
    if not 0 < level < 1:
        raise StatsError(f"confidence level = {level} is not between 0 and 1")

    # degrees * s^2 / sigma^2 is chi-square with that many degrees of freedom
    tail = (1 - level) / 2
    return (float(degrees * variance / chi2.ppf(1 - tail, degrees)),
            float(degrees * variance / chi2.ppf(tail, degrees)))


def sigma_interval(sigma: float, samples: int, level: float = LEVEL) -> tuple[float, float]:
    sigma = _finite(sigma, "sigma")
    samples = _whole(samples, 2, "samples")
    if sigma < 0:
        raise StatsError(f"sigma = {sigma} is negative")
    low, high = variance_interval(sigma ** 2, samples - 1, level)
    return math.sqrt(low), math.sqrt(high)


def ratio_interval(ratio: float, samples: int, level: float = LEVEL) -> tuple[float, float]:
    # The mean of n samples scatters by ratio/sqrt(n) of itself, which at 1.5%
    # and 30 samples is 0.3% against about 13% for sigma. The interval of sigma
    # is therefore taken for sigma/mean, and large ratios are refused.
    ratio = _finite(ratio, "sigma/mean")
    if not 0 <= ratio <= LARGEST_RATIO:
        raise StatsError(f"sigma/mean = {ratio} is outside 0 to {LARGEST_RATIO}")
    return sigma_interval(ratio, samples, level)


def pooled_interval(variance: float, samples: int, members: int, level: float = LEVEL) -> tuple[float, float]:
    # Each sample's variance over its members has members - 1 degrees of freedom.
    samples = _whole(samples, 1, "samples")
    members = _whole(members, 2, "members of a sample")
    return variance_interval(variance, samples * (members - 1), level)


def variance_ratio_interval(ratio: float, degrees_above: int, degrees_below: int,
                            level: float = LEVEL) -> tuple[float, float]:
    ratio = _finite(ratio, "variance ratio")
    degrees_above = _whole(degrees_above, 1, "degrees of freedom above")
    degrees_below = _whole(degrees_below, 1, "degrees of freedom below")
    level = _finite(level, "confidence level")
    if ratio < 0:
        raise StatsError(f"variance ratio = {ratio} is negative")
    if not 0 < level < 1:
        raise StatsError(f"confidence level = {level} is not between 0 and 1")

    # the ratio of two independent variances over their true ratio is F-distributed
    tail = (1 - level) / 2
    return (float(ratio / f.ppf(1 - tail, degrees_above, degrees_below)),
            float(ratio / f.ppf(tail, degrees_above, degrees_below)))


def spread(values: Iterable[float]) -> tuple[float, float]:
    numbers = [_finite(value, "sample") for value in values]
    if len(numbers) < 2:
        raise StatsError(f"a spread needs two samples or more, got {len(numbers)}")
    mean = math.fsum(numbers) / len(numbers)
    sigma = math.sqrt(math.fsum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    return mean, sigma


def read_samples(folder: Path, figure: str) -> tuple[dict[int, float], list[int]]:
    # Return the figure of every sample that printed it once, and the seeds of
    # those that did not (an unlocked sample prints no gm*R). A command bench
    # writes command.log and a deck writes run.log.
    runs = {}
    for path in Path(folder).glob("*_sample_*"):
        if match := re.fullmatch(r".*_sample_(\d+)", path.name):
            runs[int(match[1])] = path
    if not runs:
        raise StatsError(f"{folder} holds no sample runs")
    if sorted(runs) != list(range(1, len(runs) + 1)):
        raise StatsError(f"{folder} holds samples {sorted(runs)}, not 1 to {len(runs)}")

    reported, silent = {}, []
    for seed in sorted(runs):
        logs = [runs[seed] / name for name in ("command.log", "run.log") if (runs[seed] / name).is_file()]
        if len(logs) != 1:
            raise StatsError(f"{runs[seed]} holds {len(logs)} of command.log and run.log, not one")
        log = logs[0]
        found = re.findall(rf"(?m)^{re.escape(figure)}\s*=\s*(.*?)\s*$", log.read_text(errors="replace"))
        if len(found) > 1:
            raise StatsError(f"{log} has {len(found)} lines '{figure} = number'")
        if found:
            reported[seed] = _finite(found[0], f"{log}: {figure}")
        else:
            silent.append(seed)
    return reported, silent


def main(arguments: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="tools/stats.py",
                                     description="spread of a figure over the samples of a signoff sim run")
    parser.add_argument("folder", type=Path, help="the bench's folder under spec/, holding *_sample_N")
    parser.add_argument("figure")
    parser.add_argument("--pooled", type=int, metavar="MEMBERS",
                        help="the figure is each sample's variance over this many members")
    options = parser.parse_args(arguments)

    # read the samples
    reported, silent = read_samples(options.folder, options.figure)
    count = len(reported)
    print(f"stats: {count} of {count + len(silent)} samples report {options.figure}")
    if silent:
        print(f"stats: no {options.figure} from samples {', '.join(map(str, silent))}")
    level = f"{100 * LEVEL:.0f}% interval"

    # pooled variance and its interval
    if options.pooled is not None:
        pooled = math.fsum(reported.values()) / count
        low, high = pooled_interval(pooled, count, options.pooled)
        print(f"stats: pooled variance {pooled:.4g} ({level} {low:.4g} to {high:.4g}), "
              f"{count * (options.pooled - 1)} degrees of freedom")
        return 1 if silent else 0

    # sigma, and sigma/mean where the mean is positive
    mean, sigma = spread(reported.values())
    low, high = sigma_interval(sigma, count)
    print(f"stats: mean {mean:.6g}, sigma {sigma:.4g} ({level} {low:.4g} to {high:.4g})")
    if mean > 0 and sigma / mean <= LARGEST_RATIO:
        low, high = ratio_interval(sigma / mean, count)
        print(f"stats: sigma/mean {100 * sigma / mean:.3f}% ({level} {100 * low:.3f} to {100 * high:.3f}%)")
    return 1 if silent else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except StatsError as error:
        print(f"stats: {error}", file=sys.stderr)
        sys.exit(1)
