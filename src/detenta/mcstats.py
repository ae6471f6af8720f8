"""Retention-VDD statistics of a Monte-Carlo latch run."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.stats import beta, norm

TAIL_FRACTION = 0.1
MIN_TAIL = 10
TARGET_YIELD = 0.999


class StatsError(Exception):
    pass


@dataclass(frozen=True)
class TailFit:
    mean: float
    sigma: float
    points: int
    trials: int

    def __post_init__(self):
        if not (math.isfinite(self.mean) and math.isfinite(self.sigma) and self.sigma > 0):
            raise StatsError(f"bad tail fit: mean {self.mean}, sigma {self.sigma}")

    def failure(self, u):
        """Fraction of trials losing this value at supply u."""
        return norm.sf((np.asarray(u, dtype=float) - self.mean) / self.sigma)


def _ceil(x):
    # Round first so that a product such as 0.1 * n landing a few ulps above an
    # integer does not take one order statistic too many.
    return math.ceil(round(x, 9))


def _sample(values, name="values"):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StatsError(f"{name} are not numbers: {error}") from None
    if array.ndim != 1:
        raise StatsError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise StatsError(f"{name} are empty")
    if np.isnan(array).any() or np.isneginf(array).any():
        raise StatsError(f"{name} hold NaN or -inf")
    return array


def _fits(fits):
    fits = (fits,) if isinstance(fits, TailFit) else tuple(fits)
    if not fits:
        raise StatsError("no tail fits given")
    return fits


def fit_tail(values, fraction=TAIL_FRACTION) -> TailFit:
    """Normal fit to the upper tail of one stored value's retention VDDs."""
    if not 0 < fraction <= 1:
        raise StatsError(f"tail fraction {fraction} is outside (0, 1]")
    ordered = np.sort(_sample(values))[::-1]
    trials = ordered.size
    if trials < 2 * MIN_TAIL:
        raise StatsError(f"{trials} trials, at least {2 * MIN_TAIL} are needed")

    # plotting positions
    count = max(MIN_TAIL, _ceil(fraction * trials))
    tail = ordered[:count]
    scores = norm.isf((np.arange(1, count + 1) - 0.5) / trials)

    # Values lost at the top of the range keep their positions but stay out
    # of the regression (type-I censoring).
    kept = np.isfinite(tail)
    x, y = tail[kept], scores[kept]
    if x.size < 3:
        raise StatsError(f"only {x.size} finite values in a tail of {count}")
    if x.max() == x.min():
        raise StatsError(f"every finite tail value is {x[0]}, no spread to fit")

    # least squares
    dy = y - y.mean()
    sigma = float(np.dot(dy, x - x.mean()) / np.dot(dy, dy))
    if not sigma > 0:
        raise StatsError(f"fitted sigma {sigma} is not positive")
    mean = float(x.mean() - sigma * y.mean())
    return TailFit(mean, sigma, int(x.size), trials)


def total_failure(fits, u):
    """Sum of the fitted failure rates at supply u."""
    return sum(fit.failure(u) for fit in _fits(fits))


def point(fits, target=TARGET_YIELD) -> float:
    """Supply at which the summed fitted failure rate is 1 - target."""
    fits = _fits(fits)
    widest = max(fit.sigma for fit in fits)
    low = min(fit.mean for fit in fits) - 10 * widest
    high = max(fit.mean for fit in fits) + 40 * widest

    def excess(u):
        return float(total_failure(fits, u)) - (1 - target)

    if not excess(low) > 0 > excess(high):
        raise StatsError(f"no yield point for target {target} between {low:.4g} and {high:.4g} V")
    return float(brentq(excess, low, high, xtol=1e-12))


def yield_at(fits, u) -> float:
    """Fitted yield at supply u, never below zero."""
    return max(0.0, 1.0 - float(total_failure(fits, u)))


def worse_of_two(first, second) -> np.ndarray:
    """Per-trial retention VDD, the larger of the two stored values."""
    first, second = _sample(first, "first values"), _sample(second, "second values")
    if first.size != second.size:
        raise StatsError(f"{first.size} first values against {second.size} second values")
    return np.maximum(first, second)


def empirical_point(worse, target=TARGET_YIELD) -> float:
    """Smallest trial value that at most a fraction 1 - target of trials exceed."""
    if not 0 < target <= 1:
        raise StatsError(f"target {target} is outside (0, 1]")
    ordered = np.sort(_sample(worse, "worse values"))
    return float(ordered[max(_ceil(target * ordered.size), 1) - 1])


def counted_yield(worse, u) -> float:
    """Fraction of trials retaining both values at supply u."""
    worse = _sample(worse, "worse values")
    return float(np.count_nonzero(worse <= u) / worse.size)


def clopper_pearson(failures, trials, confidence=0.95):
    """Exact two-sided confidence interval of the yield."""
    if trials != int(trials) or failures != int(failures):
        raise StatsError(f"counts must be whole numbers, got {failures} of {trials}")
    failures, trials = int(failures), int(trials)
    if trials <= 0 or not 0 <= failures <= trials:
        raise StatsError(f"{failures} failures of {trials} trials")
    if not 0 < confidence < 1:
        raise StatsError(f"confidence {confidence} is outside (0, 1)")

    alpha = 1 - confidence
    passes = trials - failures
    low = float(beta.ppf(alpha / 2, passes, failures + 1)) if passes else 0.0
    high = float(beta.ppf(1 - alpha / 2, passes + 1, failures)) if failures else 1.0
    return low, high


def extrapolated(worse, u) -> bool:
    """True when no trial fails at u, so the yield there rests on the fit alone."""
    return not bool((_sample(worse, "worse values") > u).any())
