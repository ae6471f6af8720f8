import math

import numpy as np
import pytest
from scipy import integrate

from detenta import model, retain

from conftest import CASES

VT = model.thermal_voltage()
LATCH = CASES / "retain" / "first_tt.json"


@pytest.fixture(scope="module")
def latch():
    return retain.read_params(LATCH)


def test_case_is_unsymmetric(latch):
    plain, clocked = latch
    assert plain != clocked
    m = model.margins(plain, clocked, 0.2, VT)
    assert abs(m.h - m.h2) > 1e-3 and abs(m.l - m.l2) > 1e-3


@pytest.mark.parametrize("vdd", [0.08, 0.12, 0.16, 0.3])
def test_eq19_to_22_agree_with_eq18_on_random_draws(latch, vdd):
    plain, clocked = latch
    m = model.margins(plain, clocked, vdd, VT)
    assert m is not None
    rng = np.random.default_rng(20261220)
    sigmas = np.array([plain.pmos.sigma_vth, plain.nmos.sigma_vth, clocked.pmos.sigma_vth, clocked.nmos.sigma_vth])
    outcomes = []
    for draw in rng.standard_normal((400, 4)) * sigmas * 3:
        direct = model.eyes_open(plain, clocked, vdd, VT, m.x, tuple(draw))
        du, dv = model.variables(plain, clocked, m.x, tuple(draw))
        split = m.l2 < du < m.h and m.l < dv < m.h2
        assert direct == split, (vdd, draw)
        outcomes.append(direct)
    if vdd < 0.3:
        assert any(outcomes) and not all(outcomes)


def _integrated(m):
    cov = np.array([[m.sigma_u ** 2, m.rho * m.sigma_u * m.sigma_v],
                    [m.rho * m.sigma_u * m.sigma_v, m.sigma_v ** 2]])
    inverse = np.linalg.inv(cov)
    norm = 1 / (2 * math.pi * math.sqrt(np.linalg.det(cov)))

    def density(v, u):
        z = np.array([u, v])
        return norm * math.exp(-0.5 * z @ inverse @ z)

    value, _ = integrate.dblquad(density, m.l2, m.h, lambda u: m.l, lambda u: m.h2, epsabs=1e-11, epsrel=1e-10)
    return value


@pytest.mark.parametrize("vdd", [0.1, 0.13, 0.16])
def test_eq26_against_direct_integration(latch, vdd):
    plain, clocked = latch
    m = model.margins(plain, clocked, vdd, VT)
    expected = _integrated(m)
    assert 0.01 < expected < 0.999999
    assert model.eye_yield(m) == pytest.approx(expected, abs=1e-7)


@pytest.mark.parametrize("vdd", [0.1, 0.13, 0.16])
def test_exchanging_h_and_l_changes_this_case(latch, vdd):
    # Exchanging H with L (and H' with L') leaves Eq. (26) unchanged whenever du and dv have
    # equal spreads, not only for equal inverters. The small difference in spread here must
    # still move the yield well past the tolerance of the Eq. (26) test.
    plain, clocked = latch
    m = model.margins(plain, clocked, vdd, VT)
    su, sv = m.sigma_u, m.sigma_v
    exchanged = (model.bvn_cdf(m.l / su, m.l2 / sv, m.rho) - model.bvn_cdf(m.l / su, m.h / sv, m.rho)
                 - model.bvn_cdf(m.h2 / su, m.l2 / sv, m.rho) + model.bvn_cdf(m.h2 / su, m.h / sv, m.rho))
    change = exchanged - model.eye_yield(m)
    print(f"\nat {vdd:.2f} V: spread of dv over du {sv / su:.5f}, yield {model.eye_yield(m):.6f}, "
          f"exchanged {exchanged:.6f}, change {change:+.2e}")
    assert abs(change) > 1e-5


def test_identical_inverters_give_symmetric_constants(latch):
    plain, _ = latch
    m = model.margins(plain, plain, 0.2, VT)
    assert m.h == pytest.approx(m.h2, abs=1e-12)
    assert m.l == pytest.approx(m.l2, abs=1e-12)


def test_eq21_matches_the_printed_form_for_equal_n(latch):
    plain, clocked = latch
    vdd, x = 0.2, -0.4
    n, p, m1 = plain.n, plain.pmos, plain.nmos
    printed = ((-x + (x + 1) * n / (2 * p.n) + x * n / (2 * p.n) * p.eta - n / (2 * m1.n) * m1.eta) * vdd
               + VT * (x - 1) * (math.log(n / 2 + 1) + n / 2 * math.log(2 / n + 1))
               + n * VT / 2 * (math.log(p.strength / m1.strength) + x * math.log(p.strength / m1.strength)))
    assert model.h_const(plain, plain, vdd, VT, x) == pytest.approx(printed, rel=1e-12)


def test_x_alpha_is_negative_and_bounded():
    for n in (1.2, 1.5, 2.0):
        for alpha in (0.55, 0.75, 0.95):
            assert model.x_alpha(n, alpha) < 0
    with pytest.raises(ValueError):
        model.x_alpha(1.5, 1.0)
    with pytest.raises(ValueError):
        model.x_alpha(1.5, 0.0)


def test_alpha0_restored_differs_from_the_eq7_gradient(latch):
    plain, _ = latch
    vdd = 0.3
    t0 = plain.nmos.strength / plain.pmos.strength * math.exp(
        -(1 / plain.pmos.n - plain.nmos.eta / plain.nmos.n) * vdd / VT)
    eq7 = (plain.n + 2) / plain.n * t0
    exact = model.alpha0(plain, vdd, VT)
    assert exact == pytest.approx(2 / plain.n * t0 / (1 - t0), rel=1e-12)
    assert eq7 / exact == pytest.approx((plain.n + 2) / 2 * (1 - t0), rel=1e-9)


def test_yield_rises_with_supply_and_the_point_is_bracketed(latch):
    plain, clocked = latch
    supplies = np.arange(0.1, 0.5, 0.02)
    values = [model.retention_yield(plain, clocked, v, VT) for v in supplies]
    held = [value for value in values if value is not None]
    # the model holds from one supply upwards
    assert values[-len(held):] == held and 0 < len(held) < len(values)
    assert all(b >= a - 1e-12 for a, b in zip(held, held[1:]))
    point = model.supply_at_yield(plain, clocked, 0.999, VT, 0.1, 0.5)
    assert model.retention_yield(plain, clocked, point, VT) >= 0.999
    below = model.retention_yield(plain, clocked, point - 2e-4, VT)
    assert below is None or below < 0.999
    assert model.supply_at_yield(plain, clocked, 0.999, VT, 0.1, point - 0.01) is None


# validity of the unity-gain points

def _inverter(p_strength=1.0, n_strength=1.0, n_eta=0.1):
    return model.Inverter(model.Device(1.6, 1e-13 * p_strength, 0.1, 1.0, 0.15, 0.01),
                          model.Device(1.6, 1e-13 * n_strength, n_eta, 1.0, 0.15, 0.01))


EDGES = {
    # a strong pMOS lifts V_IH above VDD, a strong nMOS takes V_IL below 0, both at low supply
    "V_IH of inverter 1": (_inverter(p_strength=30), 1, lambda inv, v: model.v_ih(inv, v, VT) - v),
    "V_IL of inverter 1": (_inverter(n_strength=30), 1, lambda inv, v: model.v_il(inv, v, VT)),
    "V_IH of inverter 2": (_inverter(p_strength=30), 2, lambda inv, v: model.v_ih(inv, v, VT) - v),
    "V_IL of inverter 2": (_inverter(n_strength=30), 2, lambda inv, v: model.v_il(inv, v, VT)),
}


@pytest.mark.parametrize("edge", EDGES)
def test_the_model_holds_just_inside_each_edge_and_not_just_outside(edge):
    from scipy.optimize import brentq

    skewed, which, margin = EDGES[edge]
    balanced = _inverter()
    pair = (skewed, balanced) if which == 1 else (balanced, skewed)
    supply = brentq(lambda v: margin(skewed, v), 0.05, 1.0, xtol=1e-12)
    inside, outside = supply + 1e-4, supply - 1e-4
    assert model.outside(balanced, balanced, outside, VT) == ""
    assert model.outside(*pair, inside, VT) == ""
    assert isinstance(model.retention_yield(*pair, inside, VT), float)
    assert model.outside(*pair, outside, VT).startswith(edge)
    assert model.retention_yield(*pair, outside, VT) is None
    assert model.validity_edge(*pair, VT, 0.05, 1.0, tolerance=1e-6) == pytest.approx(supply, abs=2e-6)
    point = model.supply_at_yield(*pair, 0.5, VT, 0.05, 1.0)
    assert point is not None and point >= supply


def test_the_model_needs_v_il_below_v_ih():
    # a made-up nMOS whose drain lowers its current lifts V_IL faster than V_IH
    from scipy.optimize import brentq

    odd = _inverter(n_eta=-0.9)
    balanced = _inverter()
    supply = brentq(lambda v: model.v_ih(odd, v, VT) - model.v_il(odd, v, VT), 0.05, 2.0, xtol=1e-12)
    assert model.outside(odd, balanced, supply - 1e-4, VT) == ""
    assert model.outside(odd, balanced, supply + 1e-4, VT) == "V_IL of inverter 1 is not below its V_IH"
    assert model.retention_yield(odd, balanced, supply + 1e-4, VT) is None


def test_no_validity_edge_where_the_model_never_holds():
    skewed = _inverter(p_strength=1e6)
    assert model.validity_edge(skewed, skewed, VT, 0.05, 0.3) is None
    assert model.supply_at_yield(skewed, skewed, 0.5, VT, 0.05, 0.3) is None
