import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("hand_check", ROOT / "studies" / "held_time" / "hand_check.py")
hand_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand_check)

KEEPER = "X12 x xb b VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
OTHER = [
    "X1 y x b VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
    "X2 x y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
    "C1 x VGND 0.2f",
]


def netlist(*devices):
    return "\n".join([".subckt dftspc_1 D CLK VGND VNB VPB VPWR Q", *devices, ".ends"]) + "\n"


@pytest.mark.parametrize("keeper", [KEEPER, "X12 b xb x VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"])
def test_the_x_keeper_alone_is_taken_out(keeper):
    text = hand_check.without_x_keeper(netlist(OTHER[0], keeper, *OTHER[1:]))
    assert "X12" not in text
    assert all(line in text for line in OTHER)


@pytest.mark.parametrize("devices", [OTHER, OTHER + [KEEPER, KEEPER.replace("X12", "X13")]])
def test_no_keeper_or_two_fail(devices):
    with pytest.raises(hand_check.CheckError, match="not one"):
        hand_check.without_x_keeper(netlist(*devices))


def test_a_pmos_between_x_and_b_is_no_keeper():
    with pytest.raises(hand_check.CheckError):
        hand_check.without_x_keeper(netlist(*OTHER, KEEPER.replace("nfet_01v8_lvt", "pfet_01v8")))


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert hand_check.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "is missing" in capsys.readouterr().err
