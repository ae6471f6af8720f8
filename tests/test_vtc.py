import numpy as np
import pytest

from detenta import kit, model, retain, spice

from conftest import CASES

VT = model.thermal_voltage()
# near the model's 99.9 % point, inside the range of the pfet fit
VDD = 0.16
# above the range of the pfet fit
HIGH_VDD = 0.3
STEP = 0.00025


def simulate(folder, vdd):
    """The storage inverter of dlp_1 at tt, swept from 0 to vdd."""
    deck = "\n".join([
        "* dlp_1 storage inverter VTC",
        f'.lib "{kit.combined_lib()}" {kit.section("tt")}',
        ".temp 25",
        ".option gmin=1e-15 abstol=1e-17 reltol=1e-6",
        f"Vdd vdd 0 {vdd}",
        "Vin in 0 0",
        "XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15",
        "XMn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
        f"dc Vin 0 {vdd} {STEP}",
        "wrdata vtc.txt v(out)",
        ".endc",
        ".end",
    ])
    spice.run(deck, folder, timeout=300)
    data = spice.read_wrdata(folder / "vtc.txt", 2)
    vin, vout = data[:, 0], data[:, 1]
    return vin, vout, np.gradient(vout, vin)


def gradient_at_zero(vin, vout):
    return -(vout[1] - vout[0]) / (vin[1] - vin[0])


@pytest.fixture(scope="module")
def vtc(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("vtc"), VDD)


@pytest.fixture(scope="module")
def inverter():
    plain, _ = retain.read_params(CASES / "retain" / "dlp_1_tt.json")
    return plain


def _unity_points(vin, vout, gain):
    steep = np.nonzero(gain <= -1.0)[0]
    assert len(steep), "the simulated VTC never reaches a gain of -1"
    first, last = steep[0], steep[-1]
    return (vin[first], vout[first]), (vin[last], vout[last])


def test_unity_gain_points_eqs_8_to_11(vtc, inverter):
    vin, vout, gain = vtc
    (il, oh), (ih, ol) = _unity_points(vin, vout, gain)
    modelled = (model.v_il(inverter, VDD, VT), model.v_oh(inverter, VDD, VT),
                model.v_ih(inverter, VDD, VT), model.v_ol(inverter, VT))
    print(f"simulated V_IL {il:.4f} V_OH {oh:.4f} V_IH {ih:.4f} V_OL {ol:.4f}")
    print("modelled  V_IL {:.4f} V_OH {:.4f} V_IH {:.4f} V_OL {:.4f}".format(*modelled))
    # 8 mV is twice the largest error seen at this supply, and V_IL and V_IH lie 42 mV apart
    assert modelled[0] == pytest.approx(il, abs=0.008)
    assert modelled[2] == pytest.approx(ih, abs=0.008)
    assert modelled[1] == pytest.approx(oh, abs=0.008)
    assert modelled[3] == pytest.approx(ol, abs=0.008)
    assert modelled[0] < modelled[2]


def test_alpha0_against_the_simulated_gradient_at_zero(vtc, inverter):
    vin, vout, gain = vtc
    simulated = gradient_at_zero(vin, vout)
    restored = model.alpha0(inverter, VDD, VT)
    n = inverter.n
    eq7 = restored * (n + 2) / 2
    print(f"alpha0 simulated {simulated:.4g}, Eq. (17) restored {restored:.4g}, Eq. (7) gradient {eq7:.4g}")
    print(f"restored over simulated {restored / simulated:.3f}, Eq. (7) over simulated {eq7 / simulated:.3f}")
    # the bound lets the restored form pass and the Eq. (7) gradient fail
    assert restored == pytest.approx(simulated, rel=0.3)
    assert abs(eq7 / simulated - 1) > 0.3


def test_alpha0_is_low_above_the_range_of_the_pfet_fit(tmp_path, inverter):
    # Above that range Eq. (1) overstates the pMOS current, so the model's gradient comes out low.
    vin, vout, _ = simulate(tmp_path, HIGH_VDD)
    simulated = gradient_at_zero(vin, vout)
    restored = model.alpha0(inverter, HIGH_VDD, VT)
    print(f"alpha0 at {HIGH_VDD} V simulated {simulated:.4g}, Eq. (17) restored {restored:.4g}, "
          f"simulated over restored {simulated / restored:.3f}")
    assert simulated / restored > 1.3
