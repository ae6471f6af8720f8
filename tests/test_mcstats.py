import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import beta, norm

from detenta import mcstats
from detenta.mcstats import StatsError, TailFit

MEAN = 0.15
SIGMA = 0.01
Z_999 = norm.isf(1e-3)


def normal(seed, count=20000, mean=MEAN, sigma=SIGMA):
    return np.random.default_rng(seed).normal(mean, sigma, count)


# tail fit of a known normal

def test_fit_recovers_normal():
    fit = mcstats.fit_tail(normal(8))
    assert fit.points == 2000 and fit.trials == 20000
    assert fit.mean == pytest.approx(MEAN, abs=0.001)
    assert fit.sigma == pytest.approx(SIGMA, rel=0.05)
    assert mcstats.point(fit) == pytest.approx(MEAN + Z_999 * SIGMA, abs=0.001)


def test_equal_values_share_the_budget():
    fits = [mcstats.fit_tail(normal(8)), mcstats.fit_tail(normal(9))]
    supply = mcstats.point(fits)
    assert fits[0].failure(supply) + fits[1].failure(supply) == pytest.approx(1e-3, rel=1e-9)
    for fit in fits:
        assert fit.failure(supply) == pytest.approx(5e-4, rel=0.3)


def test_same_fit_twice_gives_half_each():
    fit = mcstats.fit_tail(normal(8))
    supply = mcstats.point([fit, fit])
    assert fit.failure(supply) == pytest.approx(5e-4, rel=1e-9)
    assert supply == pytest.approx(fit.mean + norm.isf(5e-4) * fit.sigma, abs=1e-9)


@pytest.mark.parametrize("first_worse", [True, False])
def test_unequal_values_either_order(first_worse):
    rng = np.random.default_rng(8)
    weak = rng.normal(0.155, 0.011, 20000)
    strong = rng.normal(MEAN, SIGMA, 20000)
    first, second = (weak, strong) if first_worse else (strong, weak)
    fits = [mcstats.fit_tail(first), mcstats.fit_tail(second)]
    weak_fit = fits[0] if first_worse else fits[1]

    supply = mcstats.point(fits)
    assert mcstats.point(fits[::-1]) == pytest.approx(supply, abs=1e-9)
    assert supply > mcstats.point(weak_fit)

    def known(u):
        return norm.sf((u - 0.155) / 0.011) + norm.sf((u - MEAN) / SIGMA) - 1e-3

    assert supply == pytest.approx(brentq(known, 0.0, 1.0), abs=0.001)


def test_yield_at_point_is_target():
    fits = [mcstats.fit_tail(normal(8)), mcstats.fit_tail(normal(9, mean=0.155))]
    assert mcstats.yield_at(fits, mcstats.point(fits)) == pytest.approx(0.999, abs=1e-9)
    assert mcstats.yield_at(fits, 0.0) == 0.0


# censoring

def test_censored_top_matches_uncensored():
    values = normal(8, count=2000)
    censored = np.sort(values)
    censored[-5:] = math.inf
    plain = mcstats.fit_tail(values)
    fit = mcstats.fit_tail(censored)
    assert fit.points == plain.points - 5
    assert fit.mean == pytest.approx(plain.mean, abs=0.0005)
    assert fit.sigma == pytest.approx(plain.sigma, rel=0.05)


# fitted against counted yield

def test_fitted_yield_matches_count():
    rng = np.random.default_rng(8)
    first = rng.normal(MEAN, SIGMA, 2000)
    second = rng.normal(0.152, 0.011, 2000)
    fits = [mcstats.fit_tail(first), mcstats.fit_tail(second)]
    worse = mcstats.worse_of_two(first, second)
    supply = np.quantile(worse, 0.9)

    counted = mcstats.counted_yield(worse, supply)
    assert counted == pytest.approx(0.9, abs=0.001)
    assert mcstats.yield_at(fits, supply) == pytest.approx(counted, abs=0.02)

    wide = [TailFit(fit.mean, 2 * fit.sigma, fit.points, fit.trials) for fit in fits]
    assert abs(mcstats.yield_at(wide, supply) - counted) > 0.02


def test_counted_yield_by_hand():
    worse = [0.12, 0.2, math.inf, 0.3]
    assert mcstats.counted_yield(worse, 0.2) == 0.5
    assert mcstats.counted_yield(worse, 0.1) == 0.0
    assert mcstats.counted_yield(worse, 1.0) == 0.75


# worse of two

def test_worse_of_two_either_side():
    low = np.array([0.10, 0.11, 0.12])
    high = np.array([0.13, 0.14, 0.15])
    assert np.array_equal(mcstats.worse_of_two(high, low), high)
    assert np.array_equal(mcstats.worse_of_two(low, high), high)
    mixed = mcstats.worse_of_two([0.10, 0.14, 0.12], [0.13, 0.11, 0.15])
    assert np.array_equal(mixed, high)


def test_worse_of_two_keeps_inf():
    worse = mcstats.worse_of_two([0.10, math.inf, 0.12], [math.inf, 0.11, 0.13])
    assert np.array_equal(worse, [math.inf, math.inf, 0.13])


@pytest.mark.parametrize("first, second", [
    ([0.1, 0.2], [0.1, 0.2, 0.3]),
    ([0.1, math.nan], [0.1, 0.2]),
    ([0.1, 0.2], [0.1, math.nan]),
])
def test_worse_of_two_rejects(first, second):
    with pytest.raises(StatsError):
        mcstats.worse_of_two(first, second)


# empirical point

def test_empirical_point_is_third_largest():
    values = normal(8, count=2000)
    assert mcstats.empirical_point(values) == np.sort(values)[-3]


def test_empirical_point_lost_trial():
    values = np.sort(normal(8, count=2000))
    values[-2:] = math.inf
    assert mcstats.empirical_point(values) == values[-3]
    values[-3] = math.inf
    assert mcstats.empirical_point(values) == math.inf


@pytest.mark.parametrize("worse", [[], [0.1, math.nan]])
def test_empirical_point_rejects(worse):
    with pytest.raises(StatsError):
        mcstats.empirical_point(worse)


# extrapolation

def test_extrapolated():
    worse = [0.12, 0.15, 0.18]
    assert mcstats.extrapolated(worse, 0.18)
    assert not mcstats.extrapolated(worse, 0.179)
    assert not mcstats.extrapolated([0.12, math.inf], 10.0)


# Clopper-Pearson

def test_clopper_pearson_no_failures():
    low, high = mcstats.clopper_pearson(0, 2000)
    assert low == pytest.approx(0.025 ** (1 / 2000), abs=1e-12)
    assert low == pytest.approx(1 - 3.69 / 2000, abs=1e-5)
    assert high == 1.0


def test_clopper_pearson_ten_failures():
    low, high = mcstats.clopper_pearson(10, 2000)
    assert low == pytest.approx(beta.ppf(0.025, 1990, 11), abs=1e-12)
    assert high == pytest.approx(beta.ppf(0.975, 1991, 10), abs=1e-12)
    assert low < 0.995 < high


def test_clopper_pearson_all_failures():
    low, high = mcstats.clopper_pearson(2000, 2000)
    assert low == 0.0
    assert high == pytest.approx(1 - 0.025 ** (1 / 2000), abs=1e-12)


@pytest.mark.parametrize("failures, trials, confidence", [
    (0, 0, 0.95),
    (-1, 2000, 0.95),
    (2001, 2000, 0.95),
    (1.5, 2000, 0.95),
    (0, 2000, 1.0),
])
def test_clopper_pearson_rejects(failures, trials, confidence):
    with pytest.raises(StatsError):
        mcstats.clopper_pearson(failures, trials, confidence)


# bad input to the fit

@pytest.mark.parametrize("values", [
    [],
    np.zeros((20, 2)),
    ["0.1"] * 19 + ["volts"],
])
def test_fit_rejects_garbled(values):
    with pytest.raises(StatsError):
        mcstats.fit_tail(values)


@pytest.mark.parametrize("bad", [math.nan, -math.inf])
def test_fit_rejects_nan_and_minus_inf(bad):
    values = normal(8, count=100)
    values[40] = bad
    with pytest.raises(StatsError):
        mcstats.fit_tail(values)


def test_fit_trial_limit():
    values = normal(8, count=2 * mcstats.MIN_TAIL)
    assert mcstats.fit_tail(values).points == mcstats.MIN_TAIL
    with pytest.raises(StatsError):
        mcstats.fit_tail(values[:-1])


def test_fit_finite_tail_limit():
    values = np.sort(normal(8, count=100))
    values[-7:] = math.inf
    assert mcstats.fit_tail(values).points == 3
    values[-8] = math.inf
    with pytest.raises(StatsError):
        mcstats.fit_tail(values)


def test_fit_zero_spread():
    values = np.sort(normal(8, count=100))
    values[-10:-3] = 0.2
    values[-3:] = math.inf
    with pytest.raises(StatsError):
        mcstats.fit_tail(values)
    values[-10] = 0.19
    assert mcstats.fit_tail(values).sigma > 0


def test_fit_fraction_limits():
    values = normal(8, count=200)
    assert mcstats.fit_tail(values, fraction=1.0).points == 200
    assert mcstats.fit_tail(values, fraction=0.2).points == 40
    with pytest.raises(StatsError):
        mcstats.fit_tail(values, fraction=0.0)
    with pytest.raises(StatsError):
        mcstats.fit_tail(values, fraction=1.01)


# bad input to the yield point

def test_point_rejects():
    fit = mcstats.fit_tail(normal(8))
    with pytest.raises(StatsError):
        mcstats.point([])
    with pytest.raises(StatsError):
        mcstats.point(fit, target=1.0)
    assert mcstats.point(fit, target=0.999999) > mcstats.point(fit)


@pytest.mark.parametrize("mean, sigma", [(0.15, 0.0), (0.15, -0.01), (math.nan, 0.01)])
def test_tail_fit_rejects(mean, sigma):
    with pytest.raises(StatsError):
        TailFit(mean, sigma, 10, 100)
