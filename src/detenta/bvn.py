"""Bivariate normal CDF for the latch-stability model."""

import math

from numpy.polynomial.legendre import leggauss

TWO_PI = 2.0 * math.pi
SQRT_TWO_PI = math.sqrt(TWO_PI)

# Beyond 40 standard deviations the normal tail is below the smallest double,
# so clamping finite limits there changes nothing and keeps h * k finite.
LIMIT_CLAMP = 40.0


def _rule(count):
    nodes, weights = leggauss(count)
    return tuple(zip((float(x) for x in nodes), (float(w) for w in weights)))


RULE_6 = _rule(6)
RULE_12 = _rule(12)
RULE_20 = _rule(20)


def norm_cdf(x: float) -> float:
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def bvn_cdf(h: float, k: float, rho: float) -> float:
    """P(X <= h, Y <= k) for a standard bivariate normal with correlation rho."""
    h, k, rho = float(h), float(k), float(rho)
    if math.isnan(h) or math.isnan(k) or math.isnan(rho):
        raise ValueError(f"bvn_cdf got NaN: h={h}, k={k}, rho={rho}")
    if abs(rho) > 1.0:
        raise ValueError(f"bvn_cdf needs rho in [-1, 1], got {rho}")

    # Infinite limits
    if h == -math.inf or k == -math.inf:
        return 0.0
    if h == math.inf:
        return norm_cdf(k)
    if k == math.inf:
        return norm_cdf(h)
    h = min(max(h, -LIMIT_CLAMP), LIMIT_CLAMP)
    k = min(max(k, -LIMIT_CLAMP), LIMIT_CLAMP)

    # Perfect correlation
    if rho == 1.0:
        return norm_cdf(min(h, k))
    if rho == -1.0:
        return _opposite_limit(h, k)

    if abs(rho) < 0.925:
        value = _arcsine_form(h, k, rho)
    elif rho > 0.0:
        value = norm_cdf(min(h, k)) - _tail_to_one(h, k, rho)
    else:
        # Reflect Y: P(X <= h, Y <= k) = P(X <= h) - P(X <= h, -Y < -k)
        value = _opposite_limit(h, k) + _tail_to_one(h, -k, -rho)
    return min(max(value, 0.0), 1.0)


def _opposite_limit(h, k):
    # P(-k < X <= h), written from the smaller limit so swapping h and k gives
    # the identical float
    low, high = min(h, k), max(h, k)
    if low <= -high:
        return 0.0
    return norm_cdf(low) - norm_cdf(-high)


def _arcsine_form(h, k, rho):
    # Drezner and Wesolowsky, "On the computation of the bivariate normal
    # integral": Phi(h) Phi(k) plus the density integrated over the
    # correlation, with rho = sin(theta).
    if abs(rho) < 0.3:
        rule = RULE_6
    elif abs(rho) < 0.75:
        rule = RULE_12
    else:
        rule = RULE_20
    half_angle = 0.5 * math.asin(rho)
    hk = h * k
    half_sum_squares = 0.5 * (h * h + k * k)
    total = 0.0
    for x, w in rule:
        sine = math.sin(half_angle * (x + 1.0))
        total += w * math.exp((sine * hk - half_sum_squares) / (1.0 - sine * sine))
    return norm_cdf(h) * norm_cdf(k) + total * half_angle / TWO_PI


def _tail_to_one(h, k, rho):
    """Integral of the bivariate normal density over correlations rho..1, rho > 0.

    Genz, "Numerical computation of rectangular bivariate and trivariate normal
    and t probabilities": substituting x = sqrt(1 - s^2) leaves
    exp(-(h-k)^2 / 2x^2) exp(-hk / (1 + s)) / s over x in [0, a]. The second
    factor is exp(-hk/2) (1 + c x^2 + c d x^4 + O(x^6)); that polynomial part
    integrates in closed form and Gauss-Legendre picks up the remainder.
    """
    a = math.sqrt((1.0 - rho) * (1.0 + rho))
    a2 = a * a
    hk = h * k
    b2 = (h - k) ** 2
    b = abs(h - k)
    c = (4.0 - hk) / 8.0
    d = (12.0 - hk) / 16.0

    # Closed-form part
    total = a * math.exp(-0.5 * (b2 / a2 + hk)) * (
        1.0 - c * (b2 - a2) * (1.0 - d * b2 / 5.0) / 3.0 + c * d * a2 * a2 / 5.0
    )
    # When hk is very negative, exp(-hk/2) can overflow; the tail has then
    # already underflowed to zero, so test it first.
    tail = norm_cdf(-b / a)
    if tail > 0.0:
        total -= (
            math.exp(-0.5 * hk) * SQRT_TWO_PI * tail * b
            * (1.0 - c * b2 * (1.0 - d * b2 / 5.0) / 3.0)
        )

    # Remainder by quadrature
    half = 0.5 * a
    remainder = 0.0
    for x, w in RULE_20:
        u = half * (x + 1.0)
        u2 = u * u
        s = math.sqrt((1.0 - u) * (1.0 + u))
        gauss = -0.5 * b2 / u2
        exact = math.exp(gauss - hk / (1.0 + s)) / s
        series = math.exp(gauss - 0.5 * hk) * (1.0 + c * u2 * (1.0 + d * u2))
        remainder += w * (exact - series)
    total += half * remainder
    return total / TWO_PI
