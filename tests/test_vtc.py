import numpy as np
import pytest

from detenta import model, retain, steps

from conftest import CASES, CELLS

VT = model.thermal_voltage()
FIRST = "2.5,1,2.5,1"
# above the model's validity edge for this sizing at tt (0.168 V), inside the fit's supply range
VDD = 0.20
# above the fit's supply range
HIGH_VDD = 0.3


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    from detenta import spice

    _, _, loop = retain.latch(CELLS, "dlp_1", FIRST)
    with spice.Session(steps.vtc_deck(loop, "tt"), tmp_path_factory.mktemp("vtc")) as running:
        yield running


@pytest.fixture(scope="module")
def vtc(session):
    return steps.simulate(session, VDD)


@pytest.fixture(scope="module")
def inverters():
    return retain.read_params(CASES / "retain" / "first_tt.json")


@pytest.mark.parametrize("index, name", [(0, "storage"), (1, "clocked")])
def test_unity_gain_points_eqs_8_to_11(vtc, inverters, index, name):
    simulated, inverter = vtc[index], inverters[index]
    modelled = (model.v_il(inverter, VDD, VT), model.v_oh(inverter, VDD, VT),
                model.v_ih(inverter, VDD, VT), model.v_ol(inverter, VT))
    print(f"\n{name} inverter at {VDD} V, simulated V_IL {simulated.v_il:.4f} V_OH {simulated.v_oh:.4f} "
          f"V_IH {simulated.v_ih:.4f} V_OL {simulated.v_ol:.4f}")
    print("modelled V_IL {:.4f} V_OH {:.4f} V_IH {:.4f} V_OL {:.4f}".format(*modelled))
    assert not simulated.at_edge
    # 8 mV is about 1.4 times the largest error at this supply (the clocked inverter's V_IL),
    # and V_IL and V_IH lie 45 mV apart
    assert modelled[0] == pytest.approx(simulated.v_il, abs=0.008)
    assert modelled[1] == pytest.approx(simulated.v_oh, abs=0.008)
    assert modelled[2] == pytest.approx(simulated.v_ih, abs=0.008)
    assert modelled[3] == pytest.approx(simulated.v_ol, abs=0.008)
    assert modelled[0] < modelled[2]


def test_alpha0_against_the_simulated_gradient_at_zero(vtc, inverters):
    simulated = vtc[0].alpha0
    restored = model.alpha0(inverters[0], VDD, VT)
    n = inverters[0].n
    eq7 = restored * (n + 2) / 2
    print(f"\nalpha0 simulated {simulated:.4g}, Eq. (17) restored {restored:.4g}, Eq. (7) gradient {eq7:.4g}")
    print(f"restored over simulated {restored / simulated:.3f}, Eq. (7) over simulated {eq7 / simulated:.3f}")
    # the bound lets the restored form pass and the Eq. (7) gradient fail
    assert restored == pytest.approx(simulated, rel=0.3)
    assert abs(eq7 / simulated - 1) > 0.3


def test_alpha0_is_low_above_the_range_of_the_fit(session, inverters):
    # Above that range Eq. (1) overstates the pMOS current, so the model's gradient comes out low.
    simulated = steps.simulate(session, HIGH_VDD)[0].alpha0
    restored = model.alpha0(inverters[0], HIGH_VDD, VT)
    print(f"\nalpha0 at {HIGH_VDD} V simulated {simulated:.4g}, Eq. (17) restored {restored:.4g}, "
          f"simulated over restored {simulated / restored:.3f}")
    assert simulated / restored > 1.3


def test_the_clocked_inverter_reaches_the_rail_at_low_supply(session):
    # at 0.16 V the clocked inverter's gain stays below -1 up to VDD, so V_IH is the rail
    _, clocked = steps.simulate(session, 0.16)
    assert clocked.at_edge and clocked.v_ih == pytest.approx(0.16)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    """The model's and the simulated latch's retention VDD without mismatch, first sizing, tt and ss."""
    from detenta import mc

    found = {}
    for corner in ("tt", "ss"):
        folder = tmp_path_factory.mktemp(corner)
        ports, transistors, loop = retain.latch(CELLS, "dlp_1", FIRST)
        plain, clocked = retain.inverters(loop, corner, folder)
        found[corner] = (model.nominal_supply(plain, clocked, VT, 0.1, 0.4),
                         mc.nominal_retention("dlp_1", ports, transistors, loop, corner, 0.1, 0.4, folder / "bf"))
    return found


def test_the_model_moves_with_the_latch_from_tt_to_ss(nominal):
    (model_tt, latch_tt), (model_ss, latch_ss) = nominal["tt"], nominal["ss"]
    print(f"\nwithout mismatch, model {model_tt:.4f} V at tt and {model_ss:.4f} V at ss, "
          f"latch {latch_tt:.4f} V and {latch_ss:.4f} V")
    # Before the repair the model moved 1 mV where the latch moves 20 mV.
    assert (model_ss - model_tt) == pytest.approx(latch_ss - latch_tt, abs=0.010)
    assert model_ss - model_tt > 0.010
