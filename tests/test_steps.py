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


# The unity-gain points lie 18.18 mV either side of the centre, so V_IL reaches
# 0 V for a centre of 18.18 mV and V_IH reaches the supply for one of 181.82 mV.
@pytest.mark.parametrize("centre, flagged", [(0.0180, True), (0.0185, False), (0.1815, False), (0.1820, True)])
def test_a_unity_gain_point_at_either_end_of_the_sweep_is_flagged(centre, flagged):
    points = steps.unity_points(*tanh_vtc(centre=centre))
    assert points.at_edge is flagged
    if centre < SUPPLY / 2:
        assert (points.v_il == 0.0) is flagged
    else:
        assert (points.v_ih == SUPPLY) is flagged


def test_a_vtc_that_never_reaches_unity_gain_has_no_points():
    assert steps.unity_points(*tanh_vtc(slope=0.2)) is None
    assert steps.parallelogram(None, steps.unity_points(*tanh_vtc()), 1.5) is False


def test_lowest_supply_bisects_and_keeps_its_ends():
    from detenta import model

    found = model.lowest_supply(lambda v: v >= 0.1734, 0.1, 0.4, steps.RESOLUTION)
    assert 0.1734 <= found <= 0.1734 + steps.RESOLUTION
    assert model.lowest_supply(lambda v: True, 0.1, 0.4) == 0.1
    assert model.lowest_supply(lambda v: False, 0.1, 0.4) is None


def test_margins_from_the_models_points_are_those_of_eqs_21_and_22():
    from detenta import model, retain

    from conftest import CASES

    plain, clocked = retain.read_params(CASES / "retain" / "first_tt.json")
    vt = model.thermal_voltage()
    for supply in (0.12, 0.2, 0.3):
        found = steps.margins(*steps.modelled(plain, clocked, supply, vt), model.pair_n(plain, clocked))
        expected = model.margins(plain, clocked, supply, vt)
        for name in ("h", "l", "h2", "l2"):
            assert found[name] == pytest.approx(getattr(expected, name), abs=1e-12)


def test_chords_to_the_alpha_gain_points_of_a_known_vtc():
    # on the tanh VTC the gain is -alpha where cosh(u)^2 = V / (2 s alpha)
    vin, vout = tanh_vtc()
    alpha = 0.6
    unity = math.acosh(math.sqrt(SUPPLY / (2 * 0.01)))
    at_alpha = math.acosh(math.sqrt(SUPPLY / (2 * 0.01 * alpha)))
    expected = -math.tanh(at_alpha) + math.tanh(unity)
    expected = SUPPLY / 2 * expected / (0.01 * (at_alpha - unity))
    low, high = steps.chords(vin, vout, alpha)
    assert low == pytest.approx(expected, rel=0.02)
    assert high == pytest.approx(expected, rel=0.02)
    assert -1 < low < -alpha


def test_no_chord_where_the_vtc_has_no_alpha_gain_point():
    low, high = steps.chords(*tanh_vtc(centre=0.19), 0.6)
    assert low is not None and high is None
    assert steps.chords(*tanh_vtc(slope=0.2), 0.6) == (None, None)


@pytest.mark.parametrize("slope, crossings", [(0.01, 3), (0.2, 1)])
def test_a_loop_of_two_vtcs_is_bistable_where_they_cross_three_times(slope, crossings):
    vin, vout = tanh_vtc(slope=slope)
    assert steps.loop_bistable(vin, vout, vout) == (crossings == 3)


def test_a_loop_with_one_inverter_pulled_to_the_rail_is_not_bistable():
    vin, vout = tanh_vtc()
    # the second inverter's switching point past the rail leaves one crossing
    _, skewed = tanh_vtc(centre=0.26)
    assert steps.loop_bistable(vin, vout, vout)
    assert not steps.loop_bistable(vin, vout, skewed)


def test_the_shift_that_closes_a_loop_of_two_known_vtcs():
    # Two equal tanh VTCs: moving one by d shifts its curve along Vin, and the loop keeps three
    # crossings until the shifted curve passes the other's far unity-gain region.
    vin, vout = tanh_vtc()
    found = steps.closing_shifts(vin, vout, vout)
    assert found["1+"] > 0 and found["1-"] < 0
    assert found["1+"] == pytest.approx(-found["1-"], abs=2e-4)
    assert found["2+"] == pytest.approx(found["1+"], abs=2e-4)
    for name, shift in found.items():
        moved = np.interp(vin + shift * 1.01, vin, vout)
        kept = np.interp(vin + shift * 0.99, vin, vout)
        first, second = (moved, vout) if name[0] == "1" else (vout, moved)
        assert not steps.loop_bistable(vin, first, second)
        first, second = (kept, vout) if name[0] == "1" else (vout, kept)
        assert steps.loop_bistable(vin, first, second)


def test_model_shifts_follow_eq_20():
    found = {"x": -0.7, "h": 0.10, "l2": -0.05, "h2": 0.12, "l": -0.08}
    shifts = steps.model_shifts(found)
    # inverter 1 alone: du = d1 and dv = x d1
    assert shifts["1+"] == pytest.approx(min(0.10, -0.08 / -0.7))
    assert shifts["1-"] == pytest.approx(max(-0.05, 0.12 / -0.7))
    # inverter 2 alone: du = x d2 and dv = d2
    assert shifts["2+"] == pytest.approx(min(0.12, -0.05 / -0.7))
    assert shifts["2-"] == pytest.approx(max(-0.08, 0.10 / -0.7))
    assert steps.model_shifts(None) is None


def test_model_shifts_meet_eq_18_on_the_models_own_inverters():
    from detenta import model, retain

    from conftest import CASES

    plain, clocked = retain.read_params(CASES / "retain" / "first_tt.json")
    vt, supply = model.thermal_voltage(), 0.2
    found = steps.margins(*steps.modelled(plain, clocked, supply, vt), model.pair_n(plain, clocked))
    shifts = steps.model_shifts(found)

    def opens(name, shift):
        # a pMOS threshold shift alone that moves the inverter by shift
        inverter = plain if name[0] == "1" else clocked
        dvth = 2 * shift * inverter.pmos.n / inverter.n
        draw = (dvth, 0, 0, 0) if name[0] == "1" else (0, 0, dvth, 0)
        return model.eyes_open(plain, clocked, supply, vt, found["x"], draw)

    for name, shift in shifts.items():
        assert opens(name, 0.999 * shift) and not opens(name, 1.001 * shift), name
