import numpy as np
import pytest

from detenta import kit, model, retain, spice

from conftest import CASES

VT = model.thermal_voltage()
VDD = 0.16
STEP = 0.00025


@pytest.fixture(scope="module")
def vtc(tmp_path_factory):
    """The storage inverter of dlp_1 at tt, simulated from 0 to VDD.

    VDD sits near the model's 99.9 % point. The pfet fit covers |VGS| up to about 0.16 V, so at
    0.3 V Eq. (1) overstates the pMOS current and alpha0 comes out 1.7 times low.
    """
    deck = "\n".join([
        "* dlp_1 storage inverter VTC",
        f'.lib "{kit.combined_lib()}" {kit.section("tt")}',
        ".temp 25",
        ".option gmin=1e-15 abstol=1e-17 reltol=1e-6",
        f"Vdd vdd 0 {VDD}",
        "Vin in 0 0",
        "XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15",
        "XMn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
        f"dc Vin 0 {VDD} {STEP}",
        "wrdata vtc.txt v(out)",
        ".endc",
        ".end",
    ])
    folder = tmp_path_factory.mktemp("vtc")
    spice.run(deck, folder, timeout=300)
    data = spice.read_wrdata(folder / "vtc.txt", 2)
    vin, vout = data[:, 0], data[:, 1]
    return vin, vout, np.gradient(vout, vin)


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
    # 8 mV is twice the largest error seen at this supply; V_IL and V_IH lie 42 mV apart
    assert modelled[0] == pytest.approx(il, abs=0.008)
    assert modelled[2] == pytest.approx(ih, abs=0.008)
    assert modelled[1] == pytest.approx(oh, abs=0.008)
    assert modelled[3] == pytest.approx(ol, abs=0.008)
    assert modelled[0] < modelled[2]


def test_alpha0_against_the_simulated_gradient_at_zero(vtc, inverter):
    vin, vout, gain = vtc
    simulated = -(vout[1] - vout[0]) / (vin[1] - vin[0])
    restored = model.alpha0(inverter, VDD, VT)
    n = inverter.n
    eq7 = restored * (n + 2) / 2
    print(f"alpha0 simulated {simulated:.4g}, Eq. (17) restored {restored:.4g}, Eq. (7) gradient {eq7:.4g}")
    # the Eq. (7) gradient is about 1.8 times the restored value, so the bound tells the two apart
    assert restored == pytest.approx(simulated, rel=0.3)
    assert abs(eq7 / simulated - 1) > 0.3
