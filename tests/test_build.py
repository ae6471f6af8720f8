import shutil

import pytest

from detenta import build

from conftest import CASES, CELLS, ROOT


def test_unknown_cell_stops_and_writes_nothing(tmp_path):
    lef = tmp_path / "lef"
    with pytest.raises(build.BuildError, match="unknown cell 'nosuch_1'"):
        build.build(CELLS, tmp_path / "build", ["tap_1", "nosuch_1"], install_dir=lef)
    assert not lef.exists()
    assert not (tmp_path / "build" / "gds" / "tap_1.gds").exists()


def test_a_raising_source_stops_and_writes_nothing_into_lef(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "ok_1.lef").write_text("stale\n")
    cases = CASES / "raising_cell"
    with pytest.raises(build.BuildError, match="poly pad lands on the X column"):
        build.build(cases, tmp_path / "build", None, install_dir=lef)
    assert sorted(p.name for p in lef.iterdir()) == ["ok_1.lef"]
    assert (lef / "ok_1.lef").read_text() == "stale\n"


def test_command_reports_a_raising_source(tmp_path, capsys):
    code = build.main(["raising_1", "--cells-dir", str(CASES / "raising_cell"),
                       "--build-dir", str(tmp_path), "--install", str(tmp_path / "lef")])
    assert code == 1
    assert "RuntimeError: poly pad lands on the X column" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_schematic_and_verilog_ports():
    assert build.schematic_ports(CELLS, "dlp_1") == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert build.verilog_directions(CELLS, "dlp_1") == (["D", "GATE"], ["Q"])
    assert build.verilog_directions(CELLS, "tap_1") == ([], [])


def test_missing_schematic_fails(tmp_path):
    shutil.copytree(CASES / "raising_cell" / "ok_1", tmp_path / "ok_1")
    (tmp_path / "ok_1" / "ok_1.spice").unlink()
    with pytest.raises(build.BuildError, match="schematic .* is missing"):
        build.schematic_ports(tmp_path, "ok_1")


def test_site_lef_matches_the_committed_one():
    assert (ROOT / "lef" / "site.lef").read_text() == build.site_lef()


def test_magic_writes_the_lef_of_a_template_cell(tmp_path):
    assert shutil.which("magic"), "Magic is not on PATH"
    lef = tmp_path / "lef"
    build.build(CASES / "raising_cell", tmp_path / "build", ["ok_1"], install_dir=lef)
    text = (lef / "ok_1.lef").read_text()
    assert "SIZE 0.920 BY 4.080 ;" in text
    assert f"SITE {build.SITE_NAME} ;" in text
    assert "CLASS CORE WELLTAP ;" in text
    assert (lef / "site.lef").is_file()
