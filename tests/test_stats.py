# Interval tests

from __future__ import annotations

import math

import pytest

from tools import stats
from tools.stats import StatsError

# Chi-square quantiles at 2.5% and 97.5%, from the printed tables
QUANTILES = {
    1: (0.000982, 5.024),
    10: (3.247, 20.483),
    29: (16.047, 45.722),
    100: (74.222, 129.561),
}


# Variance

@pytest.mark.parametrize("degrees", sorted(QUANTILES))
def test_variance_interval_lower_tail(degrees):
    low, _ = stats.variance_interval(2.0, degrees)
    print(f"stats: {degrees} degrees, lower end {low:.6g}")
    assert low == pytest.approx(degrees * 2.0 / QUANTILES[degrees][1], rel=2e-4)


@pytest.mark.parametrize("degrees", sorted(QUANTILES))
def test_variance_interval_upper_tail(degrees):
    _, high = stats.variance_interval(2.0, degrees)
    print(f"stats: {degrees} degrees, upper end {high:.6g}")
    assert high == pytest.approx(degrees * 2.0 / QUANTILES[degrees][0], rel=5e-4)


def test_variance_interval_narrows_with_a_lower_level():
    wide = stats.variance_interval(1.0, 29)
    narrow = stats.variance_interval(1.0, 29, level=0.68)
    assert wide[0] < narrow[0] < 1.0 < narrow[1] < wide[1]


# sigma and sigma/mean

def test_sigma_interval_of_30_samples():
    low, high = stats.sigma_interval(0.0159, 30)
    print(f"stats: 1.59% over 30 samples gives {100 * low:.3f} to {100 * high:.3f}%")
    assert low == pytest.approx(0.0159 * math.sqrt(29 / 45.722), rel=1e-4)
    assert high == pytest.approx(0.0159 * math.sqrt(29 / 16.047), rel=1e-4)


def test_sigma_interval_is_about_13_percent_at_30_samples():
    low, high = stats.sigma_interval(1.0, 30)
    assert 0.78 < low < 0.81
    assert 1.33 < high < 1.36


def test_ratio_interval_equals_sigma_interval():
    assert stats.ratio_interval(0.015, 90) == stats.sigma_interval(0.015, 90)


def test_pooled_interval_counts_every_member():
    # 10 samples of 11 members give 100 degrees of freedom
    low, high = stats.pooled_interval(0.05, 10, 11)
    print(f"stats: pooled 0.05 over 100 degrees gives {low:.5f} to {high:.5f}")
    assert low == pytest.approx(100 * 0.05 / 129.561, rel=2e-4)
    assert high == pytest.approx(100 * 0.05 / 74.222, rel=2e-4)


# Ratio of two variances

# F quantiles at 97.5%, from the printed tables
F_UPPER = {(10, 10): 3.717, (20, 20): 2.464, (30, 30): 2.074, (10, 20): 2.774, (20, 10): 3.419}


@pytest.mark.parametrize("degrees", [(10, 10), (20, 20), (30, 30), (10, 20)])
def test_variance_ratio_interval_lower_tail(degrees):
    low, _ = stats.variance_ratio_interval(0.5, *degrees)
    print(f"stats: F{degrees}, lower end {low:.5g}")
    assert low == pytest.approx(0.5 / F_UPPER[degrees], rel=3e-4)


@pytest.mark.parametrize("degrees", [(10, 10), (20, 20), (30, 30), (10, 20)])
def test_variance_ratio_interval_upper_tail(degrees):
    # the lower F quantile is the inverse of the upper one with the degrees swapped
    _, high = stats.variance_ratio_interval(0.5, *degrees)
    print(f"stats: F{degrees}, upper end {high:.5g}")
    assert high == pytest.approx(0.5 * F_UPPER[degrees[::-1]], rel=3e-4)


@pytest.mark.parametrize("arguments", [(math.nan, 29, 29), (-0.1, 29, 29), (0.5, 0, 29), (0.5, 29, 1.5)])
def test_variance_ratio_interval_refuses(arguments):
    with pytest.raises(StatsError):
        stats.variance_ratio_interval(*arguments)


# Refused inputs

@pytest.mark.parametrize("samples", [0, 1, -3, 2.5, True])
def test_too_few_samples_fail(samples):
    with pytest.raises(StatsError):
        stats.sigma_interval(0.015, samples)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, -0.01, "abc", None])
def test_bad_sigma_fails(value):
    with pytest.raises(StatsError):
        stats.sigma_interval(value, 30)


@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0])
def test_bad_variance_fails(value):
    with pytest.raises(StatsError):
        stats.variance_interval(value, 29)


@pytest.mark.parametrize("level", [0.0, 1.0, 1.5, math.nan])
def test_bad_level_fails(level):
    with pytest.raises(StatsError):
        stats.variance_interval(1.0, 29, level=level)


def test_large_ratio_fails():
    with pytest.raises(StatsError, match="outside"):
        stats.ratio_interval(0.2, 30)


@pytest.mark.parametrize("samples, members", [(0, 8), (30, 1)])
def test_pooled_interval_refuses_small_counts(samples, members):
    with pytest.raises(StatsError):
        stats.pooled_interval(0.05, samples, members)


# Spread of samples

def test_spread():
    mean, sigma = stats.spread([3.9, 4.0, 4.1])
    assert mean == pytest.approx(4.0)
    assert sigma == pytest.approx(0.1)


@pytest.mark.parametrize("values", [[4.0], [], [4.0, math.nan], [4.0, math.inf]])
def test_spread_refuses(values):
    with pytest.raises(StatsError):
        stats.spread(values)


# Sample folders

def write_samples(folder, logs):
    for seed, log in enumerate(logs, start=1):
        run = folder / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(log)


def test_silent_samples_are_counted(tmp_path):
    write_samples(tmp_path, ["gmr_mean = 4.0\n", "ib_ua = 20\n", "gmr_mean = 4.1\n"])
    reported, silent = stats.read_samples(tmp_path, "gmr_mean")
    print(f"stats: reported {reported}, silent {silent}")
    assert reported == {1: 4.0, 3: 4.1}
    assert silent == [2]


@pytest.mark.parametrize("log", ["gmr_mean = nan\n", "gmr_mean = 4.0x\n", "gmr_mean = 4\ngmr_mean = 4\n"])
def test_bad_sample_fails(tmp_path, log):
    write_samples(tmp_path, ["gmr_mean = 4.0\n", log])
    with pytest.raises(StatsError, match="tt_sample_2"):
        stats.read_samples(tmp_path, "gmr_mean")


def test_deck_logs_are_read(tmp_path):
    for seed, value in enumerate(["-7.663043154e-01", "3.1e-01"], start=1):
        run = tmp_path / f"tt_sample_{seed}"
        run.mkdir()
        (run / "run.log").write_text(f"amp_offset: operating point\noffset_mv = {value}\n")
    reported, silent = stats.read_samples(tmp_path, "offset_mv")
    assert reported == {1: -0.7663043154, 2: 0.31}
    assert silent == []


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, ["gmr_mean = 4.0\n"] * 2)
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(StatsError, match="tt_sample_2 holds 0"):
        stats.read_samples(tmp_path, "gmr_mean")


def test_gap_in_samples_fails(tmp_path):
    write_samples(tmp_path, ["gmr_mean = 4.0\n"] * 3)
    (tmp_path / "tt_sample_2" / "command.log").unlink()
    (tmp_path / "tt_sample_2").rmdir()
    with pytest.raises(StatsError, match="not 1 to 2"):
        stats.read_samples(tmp_path, "gmr_mean")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(StatsError, match="no sample runs"):
        stats.read_samples(tmp_path, "gmr_mean")


def test_command_line_fails_on_a_silent_sample(tmp_path, capsys):
    write_samples(tmp_path, ["gmr_mean = 4.0\n", "ib_ua = 20\n", "gmr_mean = 4.1\n"])
    assert stats.main([str(tmp_path), "gmr_mean"]) == 1
    assert "2 of 3 samples" in capsys.readouterr().out
