import math

import numpy as np
import pytest

from detenta import steps

SUPPLY = 0.2


def tanh_vtc(centre=0.1, slope=0.01):
    vin = np.linspace(0, SUPPLY, steps.VTC_POINTS + 1)
    return vin, SUPPLY / 2 * (1 - np.tanh((vin - centre) / slope))


def test_unity_gain_points_of_a_known_vtc():
    # gain -(V/2s) sech^2(u) meets -1 at cosh(u) = sqrt(V/2s)
    offset = 0.01 * math.acosh(math.sqrt(SUPPLY / (2 * 0.01)))
    points = steps.unity_points(*tanh_vtc())
    step = SUPPLY / steps.VTC_POINTS
    assert points.v_il == pytest.approx(0.1 - offset, abs=step)
    assert points.v_ih == pytest.approx(0.1 + offset, abs=step)
    assert points.v_oh == pytest.approx(SUPPLY / 2 * (1 + math.tanh(offset / 0.01)), abs=1e-3)
    assert not points.at_edge
    assert points.alpha0 == pytest.approx(SUPPLY / 0.02 / math.cosh(10) ** 2, rel=0.05)


def test_a_unity_gain_point_past_the_rail_is_flagged():
    points = steps.unity_points(*tanh_vtc(centre=0.19))
    assert points.at_edge and points.v_ih == SUPPLY


def test_a_vtc_that_never_reaches_unity_gain_has_no_points():
    assert steps.unity_points(*tanh_vtc(slope=0.2)) is None
    assert steps.parallelogram(None, steps.unity_points(*tanh_vtc()), 1.5) is False


def test_lowest_bisects_and_keeps_its_ends():
    assert steps.lowest(lambda v: v >= 0.1734, 0.1, 0.4) == pytest.approx(0.1734, abs=steps.RESOLUTION)
    assert steps.lowest(lambda v: v >= 0.1734, 0.1, 0.4) >= 0.1734
    assert steps.lowest(lambda v: True, 0.1, 0.4) == 0.1
    assert steps.lowest(lambda v: False, 0.1, 0.4) is None


@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_point_error_is_the_largest_in_either_order(swap):
    simulated = [{"v_il": 0.13, "v_ih": 0.18}, {"v_il": 0.14, "v_ih": 0.19}]
    modelled = [{"v_il": 0.131, "v_ih": 0.176}, {"v_il": 0.134, "v_ih": 0.191}]
    if swap:
        simulated, modelled = simulated[::-1], modelled[::-1]
    assert steps.worst_point_error({"simulated": simulated, "model": modelled}) == pytest.approx(0.006)
