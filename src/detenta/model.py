"""Retention model of a latch, after "Analytical Stability Modeling for CMOS Latches in Low
Voltage Operation", sections 3 and 4."""

import math
from dataclasses import dataclass

from detenta.bvn import bvn_cdf

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c: float = 25.0) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Device:
    """Eq. (1) parameters of one device, or of an equivalent stack, and its threshold spread."""

    n: float
    k: float
    eta: float
    w: float
    l: float
    sigma_vth: float

    @property
    def strength(self) -> float:
        return self.k * self.w / self.l


@dataclass(frozen=True)
class Inverter:
    pmos: Device
    nmos: Device

    @property
    def n(self) -> float:
        # 1/n = (1/n_p + 1/n_n)/2, below Eq. (4)
        return 2.0 / (1.0 / self.pmos.n + 1.0 / self.nmos.n)


# unity-gain points, Eqs. (8) to (11)

def v_il(inv: Inverter, vdd: float, vt: float, shift: float = 0.0) -> float:
    """Eq. (8). shift is (n/2)(dVth_p/n_p - dVth_n/n_n), which moves V_IL and V_IH down."""
    n, p, m = inv.n, inv.pmos, inv.nmos
    return (n / 2 * (1 / p.n - m.eta / m.n) * vdd
            - n * vt / 2 * (math.log(2 / n + 1) + math.log(m.strength / p.strength))
            - shift)


def v_oh(inv: Inverter, vdd: float, vt: float) -> float:
    return vdd - vt * math.log(inv.n / 2 + 1)


def v_ih(inv: Inverter, vdd: float, vt: float, shift: float = 0.0) -> float:
    n, p, m = inv.n, inv.pmos, inv.nmos
    return (n / (2 * p.n) * (1 + p.eta) * vdd
            + n * vt / 2 * (math.log(2 / n + 1) + math.log(p.strength / m.strength))
            - shift)


def v_ol(inv: Inverter, vt: float) -> float:
    return vt * math.log(inv.n / 2 + 1)


def shift(inv: Inverter, dvth_p: float, dvth_n: float) -> float:
    return inv.n / 2 * (dvth_p / inv.pmos.n - dvth_n / inv.nmos.n)


# alpha-gain point, Eqs. (14), (16) and (17)

def alpha0(inv: Inverter, vdd: float, vt: float) -> float:
    """Minus the VTC gradient at Vin = 0.

    Eq. (17) as printed lacks the nMOS factor. With k_n W_n / L_n restored it is the exact
    gradient of the VTC under approximations (5) and (6). It is infinite where the pMOS can't
    hold the output up at all.
    """
    p, m = inv.pmos, inv.nmos
    ratio = p.strength / m.strength * math.exp((1 / p.n - m.eta / m.n) * vdd / vt)
    if ratio <= 1.0:
        return math.inf
    return 2 / inv.n / (ratio - 1)


def x_alpha(n: float, alpha: float) -> float:
    """Eq. (14), negative for 0 < alpha < 1."""
    if not 0.0 < alpha < 1.0:
        raise ValueError(f"alpha must lie between 0 and 1, got {alpha}")
    return 2 * math.log((n + 2) / (n * alpha + 2)) / (n * math.log(alpha * (n + 2) / (n * alpha + 2)))


def pair_alpha(inv1: Inverter, inv2: Inverter, vdd: float, vt: float) -> float:
    """Eq. (16) for the pair: the mean of the two inverters' alpha."""
    return ((alpha0(inv1, vdd, vt) + 1) / 2 + (alpha0(inv2, vdd, vt) + 1) / 2) / 2


def pair_n(inv1: Inverter, inv2: Inverter) -> float:
    return 2.0 / (1.0 / inv1.n + 1.0 / inv2.n)


# constant terms, Eqs. (21) and (22)

# The reference writes these for two inverters that share n and eta. We keep each inverter's
# own n, eta and k, because inverter 2 is the equivalent inverter of the clocked one (section
# 4.1) and its fit differs. With equal inverters they reduce to the printed form.
def h_const(inv1: Inverter, inv2: Inverter, vdd: float, vt: float, x: float) -> float:
    n1, n2 = inv1.n, inv2.n
    p1, m1, p2, m2 = inv1.pmos, inv1.nmos, inv2.pmos, inv2.nmos
    return ((-x + x * n2 / (2 * p2.n) * (1 + p2.eta) + n1 / 2 * (1 / p1.n - m1.eta / m1.n)) * vdd
            + vt * (x * math.log(n1 / 2 + 1) - math.log(n2 / 2 + 1))
            + vt / 2 * (x * n2 * math.log(2 / n2 + 1) - n1 * math.log(2 / n1 + 1))
            + vt / 2 * (n1 * math.log(p1.strength / m1.strength) + x * n2 * math.log(p2.strength / m2.strength)))


def l_const(inv1: Inverter, inv2: Inverter, vdd: float, vt: float, x: float) -> float:
    n1, n2 = inv1.n, inv2.n
    p1, m1, p2, m2 = inv1.pmos, inv1.nmos, inv2.pmos, inv2.nmos
    return ((n2 / (2 * p2.n) * (1 + p2.eta) + x * n1 / 2 * (1 / p1.n - m1.eta / m1.n) - 1) * vdd
            + vt * (math.log(n1 / 2 + 1) - x * math.log(n2 / 2 + 1))
            + vt / 2 * (n2 * math.log(2 / n2 + 1) - x * n1 * math.log(2 / n1 + 1))
            + vt / 2 * (x * n1 * math.log(p1.strength / m1.strength) + n2 * math.log(p2.strength / m2.strength)))


@dataclass(frozen=True)
class Margins:
    """The terms of Eq. (19) at one supply: L' < du < H and L < dv < H'."""

    vdd: float
    alpha: float
    x: float
    h: float
    l: float
    h2: float
    l2: float
    sigma_u: float
    sigma_v: float
    rho: float


def shift_sigma(inv: Inverter) -> float:
    return inv.n / 2 * math.hypot(inv.pmos.sigma_vth / inv.pmos.n, inv.nmos.sigma_vth / inv.nmos.n)


def margins(inv1: Inverter, inv2: Inverter, vdd: float, vt: float) -> Margins | None:
    """The constants and the spread of du and dv, or None where the eye can't open."""
    alpha = pair_alpha(inv1, inv2, vdd, vt)
    if not alpha < 1.0:
        return None
    x = x_alpha(pair_n(inv1, inv2), alpha)

    # Eq. (20): du = s1 + x s2 and dv = x s1 + s2, with s1 and s2 independent
    s1, s2 = shift_sigma(inv1), shift_sigma(inv2)
    sigma_u = math.sqrt(s1 ** 2 + x ** 2 * s2 ** 2)
    sigma_v = math.sqrt(x ** 2 * s1 ** 2 + s2 ** 2)
    rho = x * (s1 ** 2 + s2 ** 2) / (sigma_u * sigma_v)
    return Margins(
        vdd=vdd, alpha=alpha, x=x,
        h=h_const(inv1, inv2, vdd, vt, x),
        l=l_const(inv1, inv2, vdd, vt, x),
        h2=h_const(inv2, inv1, vdd, vt, x),
        l2=l_const(inv2, inv1, vdd, vt, x),
        sigma_u=sigma_u, sigma_v=sigma_v, rho=rho,
    )


def eye_yield(m: Margins | None) -> float:
    """Eq. (26): the probability that both eyes open."""
    if m is None:
        return 0.0
    if m.h <= m.l2 or m.h2 <= m.l:
        return 0.0
    hu, lu = m.h / m.sigma_u, m.l2 / m.sigma_u
    hv, lv = m.h2 / m.sigma_v, m.l / m.sigma_v
    value = (bvn_cdf(hu, hv, m.rho) - bvn_cdf(hu, lv, m.rho)
             - bvn_cdf(lu, hv, m.rho) + bvn_cdf(lu, lv, m.rho))
    return min(1.0, max(0.0, value))


# The parallelogram of Eq. (18) stands on the four unity-gain points of each inverter. A skewed
# inverter puts V_IH above VDD (or V_IL below 0) at low supply, where its VTC has no such point,
# so the model says nothing there.
def outside(inv1: Inverter, inv2: Inverter, vdd: float, vt: float) -> str:
    """Why the model does not hold at this supply, or "" where it does."""
    for label, inv in (("inverter 1", inv1), ("inverter 2", inv2)):
        low, high = v_il(inv, vdd, vt), v_ih(inv, vdd, vt)
        if low < 0.0:
            return f"V_IL of {label} is {low * 1e3:.1f} mV, below 0"
        if high > vdd:
            return f"V_IH of {label} is {high * 1e3:.1f} mV, above VDD"
        if low >= high:
            return f"V_IL of {label} is not below its V_IH"
    return ""


def retention_yield(inv1: Inverter, inv2: Inverter, vdd: float, vt: float) -> float | None:
    """Eq. (26) at one supply, or None outside the model's validity."""
    if outside(inv1, inv2, vdd, vt):
        return None
    return eye_yield(margins(inv1, inv2, vdd, vt))


def lowest_supply(passes, low: float, high: float, tolerance: float = 1e-5) -> float | None:
    """The lowest supply in [low, high] that passes, by bisection to tolerance, or None where high fails.

    A supply that passes must pass at every higher one.
    """
    if not passes(high):
        return None
    if passes(low):
        return low
    return bisect(passes, low, high, tolerance)


def bisect(passes, failing: float, passing: float, tolerance: float) -> float:
    """The passing end of a bracket narrowed to tolerance."""
    while passing - failing > tolerance:
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


def validity_edge(inv1: Inverter, inv2: Inverter, vt: float, low: float, high: float,
                  tolerance: float = 1e-5) -> float | None:
    """The lowest supply in [low, high] from which the model holds, or None where it never does."""
    return lowest_supply(lambda vdd: not outside(inv1, inv2, vdd, vt), low, high, tolerance)


def eyes_open(inv1: Inverter, inv2: Inverter, vdd: float, vt: float, x: float,
              dvth: tuple[float, float, float, float]) -> bool:
    """Eq. (18) evaluated directly for one draw (dVth_p1, dVth_n1, dVth_p2, dVth_n2)."""
    d1 = shift(inv1, dvth[0], dvth[1])
    d2 = shift(inv2, dvth[2], dvth[3])
    il1, ih1 = v_il(inv1, vdd, vt, d1), v_ih(inv1, vdd, vt, d1)
    il2, ih2 = v_il(inv2, vdd, vt, d2), v_ih(inv2, vdd, vt, d2)
    oh1, ol1, oh2, ol2 = v_oh(inv1, vdd, vt), v_ol(inv1, vt), v_oh(inv2, vdd, vt), v_ol(inv2, vt)
    return (x * ih2 + il1 - x * oh1 - ol2 > 0
            and ih2 + x * il1 - oh1 - x * ol2 < 0
            and x * ih1 + il2 - x * oh2 - ol1 > 0
            and ih1 + x * il2 - oh2 - x * ol1 < 0)


def variables(inv1: Inverter, inv2: Inverter, x: float, dvth) -> tuple[float, float]:
    """Eq. (20): du and dv for one draw."""
    d1 = shift(inv1, dvth[0], dvth[1])
    d2 = shift(inv2, dvth[2], dvth[3])
    return d1 + x * d2, x * d1 + d2


def nominal_supply(inv1: Inverter, inv2: Inverter, vt: float, low: float, high: float,
                   tolerance: float = 1e-5) -> float | None:
    """The lowest supply in [low, high] where the model holds and both eyes open without mismatch."""
    def holds(vdd):
        if outside(inv1, inv2, vdd, vt):
            return False
        m = margins(inv1, inv2, vdd, vt)
        return m is not None and m.l2 < 0 < m.h and m.l < 0 < m.h2

    return lowest_supply(holds, low, high, tolerance)


def supply_at_yield(inv1: Inverter, inv2: Inverter, target: float, vt: float,
                    low: float, high: float, tolerance: float = 1e-5) -> float | None:
    """The lowest supply in [low, high] where the model holds and its yield reaches target, or None.

    The model must hold from some supply upwards and its yield rise with the supply.
    """
    def reaches(vdd):
        value = retention_yield(inv1, inv2, vdd, vt)
        return value is not None and value >= target

    return lowest_supply(reaches, low, high, tolerance)
