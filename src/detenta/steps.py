"""The retention model's intermediate figures against simulated VTCs of the latch's two inverters."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from detenta import kit, model, spice

TEMPERATURE_C = 25.0
VTC_POINTS = 1000
RESOLUTION = 0.001


@dataclass(frozen=True)
class Points:
    """Unity-gain points of one VTC and minus its gradient at Vin = 0."""

    v_il: float
    v_oh: float
    v_ih: float
    v_ol: float
    alpha0: float
    at_edge: bool


def vtc_deck(loop, process: str) -> str:
    """Inverter 1 (storage) and inverter 2 (clocked, its clock devices fully on) on one input."""
    p1, n1 = loop.inverter
    (p2, p2_clock), (n2, n2_clock) = loop.pull_up, loop.pull_down

    def line(name, transistor, drain, gate, source, body):
        return (f"X{name} {drain} {gate} {source} {body} {kit.model(transistor.device)} "
                f"w={transistor.w:g} l={transistor.l:g}")

    return "\n".join([
        f"* detenta steps: VTCs of the latch's inverters at {process}",
        f'.lib "{kit.combined_lib()}" {kit.section(process)}',
        f".temp {TEMPERATURE_C:g}",
        ".option gmin=1e-15 abstol=1e-17 reltol=1e-6",
        "Vdd vdd 0 0.2",
        "Vin in 0 0",
        line("p1", p1, "out1", "in", "vdd", "vdd"),
        line("n1", n1, "out1", "in", "0", "0"),
        line("p2", p2, "up", "in", "vdd", "vdd"),
        line("p2c", p2_clock, "out2", "0", "up", "vdd"),
        line("n2c", n2_clock, "out2", "vdd", "down", "0"),
        line("n2", n2, "down", "in", "0", "0"),
        ".end",
    ]) + "\n"


def unity_points(vin, vout) -> Points | None:
    """None where the VTC never reaches a gain of -1, as at a very low supply."""
    gain = np.gradient(vout, vin)
    steep = np.flatnonzero(gain <= -1.0)
    if not len(steep):
        return None
    first, last = steep[0], steep[-1]
    return Points(float(vin[first]), float(vout[first]), float(vin[last]), float(vout[last]),
                  float(-(vout[1] - vout[0]) / (vin[1] - vin[0])),
                  bool(first == 0 or last == len(vin) - 1))


def curves(session, supply: float):
    """Vin and the two outputs of a DC sweep at one supply."""
    supply = float(supply)
    session.command("destroy all", f"alter Vdd dc = {supply!r}",
                    f"dc vin 0 {supply!r} {supply / VTC_POINTS!r}")
    # ngspice runs in the session's folder and splits a path at commas
    session.command("wrdata vtc.txt v(out1) v(out2)")
    data = spice.read_wrdata(session.folder / "vtc.txt", 4)
    if len(data) != VTC_POINTS + 1:
        raise spice.SpiceError(f"the VTC sweep gave {len(data)} points, not {VTC_POINTS + 1}")
    return data[:, 0], data[:, 1], data[:, 3]


def simulate(session, supply: float) -> tuple[Points, Points]:
    vin, first, second = curves(session, supply)
    return unity_points(vin, first), unity_points(vin, second)


def loop_bistable(vin, first, second) -> bool:
    """The two VTCs closed into a loop cross three times: both eyes open, with nothing else on x.

    Going once round the loop from x, through inverter 1 and then inverter 2, must come back to
    x at three points.
    """
    back = np.interp(first, vin, second) - vin
    signs = np.sign(back[back != 0])
    return int(np.sum(signs[1:] != signs[:-1])) >= 3


def closing_shifts(vin, first, second, resolution: float = 1e-4) -> dict:
    """The threshold shift of one inverter alone, each way, that leaves the loop with one state.

    A shift d moves an inverter's VTC as Eq. (20) does, V_IL and V_IH down by d for d > 0. Keys
    name the inverter and the sign (1+, 1-, 2+, 2-). None where no shift up to the supply does it.
    """
    supply = float(vin[-1])

    def moved(vout, shift):
        return np.interp(vin + shift, vin, vout)

    tests = {"1": lambda d: loop_bistable(vin, moved(first, d), second),
             "2": lambda d: loop_bistable(vin, first, moved(second, d))}
    found = {}
    for name, still_open in tests.items():
        for sign, label in ((1.0, "+"), (-1.0, "-")):
            closed = model.lowest_supply(lambda d: not still_open(sign * d), 0.0, supply, resolution)
            found[name + label] = None if closed is None else sign * closed
    return found


def model_shifts(found: dict | None) -> dict | None:
    """The same shifts where Eq. (19) gives out, from H, L', H' and L, with du = d1 + x d2 and dv = x d1 + d2."""
    if found is None:
        return None
    x, h, l2, h2, l = found["x"], found["h"], found["l2"], found["h2"], found["l"]
    return {"1+": min(h, l / x), "1-": max(l2, h2 / x), "2+": min(h2, l2 / x), "2-": max(l, h / x)}


def chords(vin, vout, alpha: float) -> tuple[float | None, float | None]:
    """Slopes from each unity-gain point to the alpha-gain point beyond it, on the V_IL and V_IH sides.

    These are the x_alpha of Eq. (14) read off a simulated VTC, or None where the curve has no
    such point.
    """
    gain = np.gradient(vout, vin)
    steep = np.flatnonzero(gain <= -1.0)
    if not len(steep):
        return None, None
    first, last = steep[0], steep[-1]
    below = np.flatnonzero(gain[:first] >= -alpha)
    above = last + 1 + np.flatnonzero(gain[last + 1:] >= -alpha)
    low = (vout[first] - vout[below[-1]]) / (vin[first] - vin[below[-1]]) if len(below) else None
    high = (vout[above[0]] - vout[last]) / (vin[above[0]] - vin[last]) if len(above) else None
    return (None if low is None else float(low)), (None if high is None else float(high))


def modelled(inv1, inv2, supply: float, vt: float) -> tuple[Points, Points]:
    def points(inv):
        return Points(model.v_il(inv, supply, vt), model.v_oh(inv, supply, vt), model.v_ih(inv, supply, vt),
                      model.v_ol(inv, vt), model.alpha0(inv, supply, vt), False)

    return points(inv1), points(inv2)


def pair_alpha(first: Points, second: Points) -> float:
    """Eq. (16) for each inverter, and the mean of the two, as the model takes it."""
    return ((first.alpha0 + 1) / 2 + (second.alpha0 + 1) / 2) / 2


def margins(first: Points, second: Points, n: float) -> dict | None:
    """H, L', H' and L of Eq. (19) from the two inverters' points, or None where alpha reaches 1.

    Each is the left side of one inequality of Eq. (18) at zero mismatch.
    """
    alpha = pair_alpha(first, second)
    if not alpha < 1.0:
        return None
    x = model.x_alpha(n, alpha)
    return {"x": x, "h": x * second.v_ih + first.v_il - x * first.v_oh - second.v_ol,
            "l2": first.v_ih + x * second.v_il - second.v_oh - x * first.v_ol,
            "h2": x * first.v_ih + second.v_il - x * second.v_oh - first.v_ol,
            "l": second.v_ih + x * first.v_il - first.v_oh - x * second.v_ol}


def parallelogram(first: Points | None, second: Points | None, n: float) -> bool:
    """Eq. (18) at zero mismatch: both eyes open, L' < 0 < H and L < 0 < H'."""
    if first is None or second is None:
        return False
    found = margins(first, second, n)
    return found is not None and found["l2"] < 0 < found["h"] and found["l"] < 0 < found["h2"]


def compare(loop, process: str, inv1, inv2, low: float, high: float, at: float, folder: Path) -> dict:
    """Supplies where each step first holds, and the points at one supply, model against simulation."""
    vt = model.thermal_voltage(TEMPERATURE_C)
    n = model.pair_n(inv1, inv2)
    with spice.Session(vtc_deck(loop, process), folder) as session:
        cache = {}

        def points(supply):
            if supply not in cache:
                cache[supply] = simulate(session, supply)
            return cache[supply]

        def inside(supply):
            return all(p is not None and not p.at_edge for p in points(supply))

        def alone(supply):
            return loop_bistable(*curves(session, supply))

        simulated_eq18 = model.lowest_supply(lambda v: parallelogram(*points(v), n), low, high, RESOLUTION)
        simulated_edge = model.lowest_supply(inside, low, high, RESOLUTION)
        loop_alone = model.lowest_supply(alone, low, high, RESOLUTION)
        vin, first, second = curves(session, at)
    here = unity_points(vin, first), unity_points(vin, second)
    if None in here:
        raise spice.SpiceError(f"a simulated VTC at {at:g} V never reaches a gain of -1")
    alpha = pair_alpha(*here)
    simulated_x = [chords(vin, first, alpha), chords(vin, second, alpha)]
    model_eq18 = model.lowest_supply(lambda v: parallelogram(*modelled(inv1, inv2, v, vt), n),
                                     low, high, RESOLUTION)
    model_edge = model.validity_edge(inv1, inv2, vt, low, high, RESOLUTION)
    there = modelled(inv1, inv2, at, vt)
    names = ("v_il", "v_oh", "v_ih", "v_ol", "alpha0")
    return {
        "low": low, "high": high,
        "loop_alone": loop_alone, "eq18_simulated": simulated_eq18, "eq18_model": model_eq18,
        "edge_simulated": simulated_edge, "edge_model": model_edge,
        "at": at,
        "simulated": [{name: getattr(p, name) for name in names} | {"at_edge": p.at_edge} for p in here],
        "model": [{name: getattr(p, name) for name in names} for p in there],
        "margins_simulated": margins(*here, n), "margins_model": margins(*there, n),
        "shifts_simulated": closing_shifts(vin, first, second),
        "shifts_model": model_shifts(margins(*there, n)),
        "x_model": model.x_alpha(n, model.pair_alpha(inv1, inv2, at, vt)),
        "x_from_simulated_alpha": model.x_alpha(n, alpha), "x_simulated": simulated_x,
    }

