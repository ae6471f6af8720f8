import pytest

from detenta import retain

from conftest import CELLS


def test_dlp_1_loop_is_found():
    _, transistors = retain.read_schematic(CELLS / "dlp_1" / "dlp_1.spice", "dlp_1")
    loop = retain.find_loop(transistors)
    assert (loop.x, loop.y) == ("x", "y")
    assert [t.name for t in loop.inverter] == ["XMsp", "XMsn"]
    assert [t.name for t in loop.pull_up] == ["XMfp1", "XMfp2"]
    assert [t.name for t in loop.pull_down] == ["XMfn1", "XMfn2"]
    assert (loop.inverter[0].w, loop.inverter[1].w) == (0.63, 0.42)
    assert [t.w for t in loop.pull_up + loop.pull_down] == [0.42, 0.42, 0.63, 0.63]


def _inverter(tmp_path, pmos, nmos):
    path = tmp_path / "inv.spice"
    path.write_text(f".subckt inv A Y VGND VNB VPB VPWR\nXM1 Y A VPWR VPB {pmos}\nXM2 Y A VGND VNB {nmos}\n.ends\n")
    return retain.read_schematic(path, "inv")[1]


def test_sizes_read_with_units_and_multipliers(tmp_path):
    transistors = _inverter(tmp_path, "sky130_fd_pr__pfet_01v8 w=1050n l=0.15u m=2",
                            "sky130_fd_pr__nfet_01v8_lvt\n+ w=0.42 l=0.15")
    assert [(t.w, t.l) for t in transistors] == [(2.1, 0.15), (0.42, 0.15)]


def test_a_schematic_without_a_loop_fails(tmp_path):
    transistors = _inverter(tmp_path, "sky130_fd_pr__pfet_01v8 w=1.05 l=0.15",
                            "sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    with pytest.raises(retain.RetainError, match="found 0"):
        retain.find_loop(transistors)


def test_an_element_other_than_a_transistor_fails(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(".subckt rc A Y VGND\nXM1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
                    "C1 Y VGND 1f\n.ends\n")
    with pytest.raises(retain.RetainError, match="holds C1"):
        retain.read_schematic(path, "rc")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad A Y\nXM1 Y A sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(retain.RetainError, match="can't read the device line"):
        retain.read_schematic(path, "bad")


@pytest.mark.parametrize("args,message", [
    (["nosuch_1"], "schematic"),
    (["dlp_1", "--vdd", "0.5:0.15:0.01"], "supply range 0.5:0.15 is reversed"),
    (["dlp_1", "--vdd", "0.3:0.3:0.01"], "supply range 0.3:0.3 is empty"),
    (["dlp_1", "--vdd", "0.15:0.5:0"], "must be positive"),
    (["dlp_1", "--vdd", "0.15:0.5"], "LOW:HIGH:STEP"),
    (["dlp_1", "--vdd", "0.15:2.5:0.1"], "at most 1.8 V"),
    (["dlp_1", "--vdd", "0.15:0.5:x"], "LO:HI or LO:HI:STEP"),
    (["dlp_1", "--corner", "nokit"], "nokit"),
    (["dlp_1", "--sizing", "1,1,1"], "four numbers"),
    (["dlp_1", "--sizing", "1,1,0.99,1"], "below the kit's 0.42 um"),
])
def test_bad_input_stops_with_a_message(args, message, capsys, tmp_path):
    code = retain.main(args + ["--cells-dir", str(CELLS), "--build-dir", str(tmp_path)])
    assert code == 2
    assert message in capsys.readouterr().err


def test_range_is_inclusive():
    assert retain.parse_range("0.15:0.5:0.01")[-1] == 0.5
    assert len(retain.parse_range("0.15:0.5:0.01")) == 36


# the latch without mismatch as a bound (Design review, R18)

def test_a_model_point_below_the_latch_without_mismatch_is_an_error(capsys):
    assert retain.check_bound(0.1689, 0.1700, resolution=0.001) == 1
    assert "lies below the retention VDD of the latch without mismatch" in capsys.readouterr().err
    assert retain.check_bound(0.1691, 0.1700, resolution=0.001) == 0
    assert retain.check_bound(0.1800, 0.1700, resolution=0.001) == 0
    assert retain.check_bound(None, 0.1700) == 0
    assert retain.check_bound(None, None) == 0
    capsys.readouterr()
    assert retain.check_bound(0.1600, None) == 1
    assert "never bistable" in capsys.readouterr().err


def test_retain_prints_the_butterfly_beside_the_model_and_fails_below_it(capsys, tmp_path):
    # the first sizing at tt: the model's point lies 2 mV below the butterfly's
    code = retain.main(["dlp_1", "--sizing", "2.5,1,2.5,1", "--cells-dir", str(CELLS),
                        "--build-dir", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out.splitlines()[-4:])
    assert "latch without mismatch (ngspice butterfly): bistable from 0.17" in captured.out
    assert "VDD at 99.9 %: 0.16" in captured.out
    assert code == 1 and "lies below" in captured.err


def test_sizing_is_read_back_in_unit_widths():
    _, _, loop = retain.latch(CELLS, "dlp_1", "2.5,1,2.5,1")
    assert retain.sizing_of(loop) == "2.5,1,2.5,1"
    _, _, loop = retain.latch(CELLS, "dlp_1", "1.5,1,1,1.5")
    assert retain.sizing_of(loop) == "1.5,1,1,1.5"
