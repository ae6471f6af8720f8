import itertools
import math

import pytest
from scipy import stats

from detenta.bvn import bvn_cdf, norm_cdf

LIMITS = [-8, -5, -3, -1, -0.3, 0, 0.4, 1.5, 3, 5, 8]
CORRELATIONS = [-0.9999, -0.995, -0.95, -0.8, -0.5, -0.1, 0, 0.2, 0.6, 0.9, 0.93,
                0.99, 0.995, 0.9999]
TOLERANCE = 1e-7


# scipy hands the two-dimensional case to Genz's deterministic bivariate routine,
# so with tight tolerances it is good to about 1e-15 across this grid,
# including rho = +-0.9999; no separate quadrature reference is needed.
def reference(h, k, rho):
    return float(stats.multivariate_normal.cdf(
        [h, k], mean=[0.0, 0.0], cov=[[1.0, rho], [rho, 1.0]],
        abseps=1e-12, releps=1e-12))


@pytest.mark.parametrize("rho", CORRELATIONS)
def test_grid_matches_scipy(rho):
    errors = {(h, k): abs(bvn_cdf(h, k, rho) - reference(h, k, rho))
              for h, k in itertools.product(LIMITS, LIMITS)}
    worst = max(errors, key=errors.get)
    assert errors[worst] < TOLERANCE, f"rho={rho}, (h, k)={worst}: {errors[worst]:.3g}"


@pytest.mark.parametrize("threshold", [0.3, 0.75, 0.925])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step", [-1e-9, 1e-9])
def test_either_side_of_rule_switch(threshold, sign, step):
    rho = sign * (threshold + step)
    for h, k in [(0.5, -0.7), (1.2, 1.3), (-2.0, 0.1), (0.0, 0.0)]:
        assert bvn_cdf(h, k, rho) == pytest.approx(reference(h, k, rho), abs=TOLERANCE)


@pytest.mark.parametrize("rho", [-1.0, -0.95, 0.0, 0.6, 0.99, 1.0])
def test_infinite_limits(rho):
    inf = math.inf
    for x in [-3.0, 0.0, 1.5]:
        assert bvn_cdf(inf, x, rho) == norm_cdf(x)
        assert bvn_cdf(x, inf, rho) == norm_cdf(x)
        assert bvn_cdf(-inf, x, rho) == 0.0
        assert bvn_cdf(x, -inf, rho) == 0.0
    assert bvn_cdf(inf, inf, rho) == 1.0
    assert bvn_cdf(-inf, inf, rho) == 0.0


def test_perfect_correlation():
    for h, k in itertools.product([-2.0, -0.3, 0.0, 0.4, 3.0], repeat=2):
        assert bvn_cdf(h, k, 1.0) == pytest.approx(min(norm_cdf(h), norm_cdf(k)), abs=1e-15)
        expected = max(0.0, norm_cdf(h) + norm_cdf(k) - 1.0)
        assert bvn_cdf(h, k, -1.0) == pytest.approx(expected, abs=1e-15)


def test_symmetric_in_limits():
    for rho in CORRELATIONS + [-1.0, 1.0]:
        for h, k in itertools.product([-5, -1, -0.3, 0.4, 3], repeat=2):
            assert bvn_cdf(h, k, rho) == bvn_cdf(k, h, rho)


def test_huge_finite_limits():
    assert bvn_cdf(1e300, 1e300, -0.99) == 1.0
    assert bvn_cdf(-1e300, 3.0, 0.99) == 0.0
    assert bvn_cdf(1e300, 0.4, 0.5) == pytest.approx(norm_cdf(0.4), abs=1e-15)


@pytest.mark.parametrize("args", [
    (math.nan, 0.0, 0.5), (0.0, math.nan, 0.5), (0.0, 0.0, math.nan),
])
def test_nan_raises(args):
    with pytest.raises(ValueError, match="NaN"):
        bvn_cdf(*args)


@pytest.mark.parametrize("rho", [1.0000001, -1.0000001])
def test_correlation_out_of_range_raises(rho):
    with pytest.raises(ValueError, match=r"rho in \[-1, 1\]"):
        bvn_cdf(0.0, 0.0, rho)
