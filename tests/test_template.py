import klayout.db as kdb
import pytest

from detenta import template as t
from detenta import templatecheck
from detenta.layers import LAYER

from conftest import CELLS


def test_every_cell_keeps_the_template(built_gds):
    assert set(built_gds) >= {"dlp_1", "tap_1"}
    for name, (path, kind) in built_gds.items():
        assert templatecheck.check(path, name, kind) == [], name


def test_pmos_row_is_about_two_and_a_half_times_the_nmos_row():
    ratio = (t.PMOS_ROW[1] - t.PMOS_ROW[0]) / (t.NMOS_ROW[1] - t.NMOS_ROW[0])
    assert 2.3 <= ratio <= 2.7


def test_pin_grid_is_the_track_grid():
    assert t.on_pin_grid(0.23, 0.17)
    assert t.on_pin_grid(t.track_x(7), t.track_y(3))
    assert not t.on_pin_grid(0.235, 0.17)
    assert not t.on_pin_grid(0.23, 0.175)


def test_drawing_a_pin_just_off_the_grid_fails():
    cell = t.CellLayout("offgrid_1", sites=2)
    cell.li(0.1, 1.0, 0.4, 2.0)
    cell.signal_pin("A", t.track_x(0), t.track_y(4))
    with pytest.raises(ValueError, match="off the track grid"):
        cell.signal_pin("B", t.track_x(0) + t.GRID, t.track_y(4))
    with pytest.raises(ValueError, match="off the track grid"):
        cell.signal_pin("C", t.track_x(0), t.track_y(4) - t.GRID)


def test_width_must_be_whole_sites():
    with pytest.raises(ValueError, match="whole number of sites"):
        t.CellLayout("half_1", sites=1.5)
    with pytest.raises(ValueError, match="whole number of sites"):
        t.CellLayout("none_1", sites=0)


def _edited(source, name, target, edit):
    layout = kdb.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(name))
    layout.write(str(target))
    return target


def _move_layer(layer, dx=0.0, dy=0.0, only=None):
    def edit(layout, cell):
        index = layout.find_layer(*layer)
        shift = kdb.Trans(round(dx / layout.dbu), round(dy / layout.dbu))
        for shape in list(cell.each_shape(index)):
            if only is None or only(shape):
                shape.transform(shift)
    return edit


@pytest.mark.parametrize("layer,dx,dy,fault", [
    (LAYER.li1_pin, t.GRID, 0.0, "off the track grid"),
    (LAYER.li1_pin, 0.0, -t.GRID, "off the track grid"),
    (LAYER.nwell, 0.0, t.GRID, "nwell differs"),
    (LAYER.nwell, 0.0, -t.GRID, "nwell differs"),
    (LAYER.lvtn, 0.0, t.GRID, "lvtn differs"),
    (LAYER.nsdm, 0.0, -t.GRID, "nsdm differs"),
    (LAYER.psdm, t.GRID, 0.0, "psdm differs"),
])
def test_a_layer_moved_by_one_grid_step_fails(built_gds, tmp_path, layer, dx, dy, fault):
    source, kind = built_gds["dlp_1"]
    target = _edited(source, "dlp_1", tmp_path / "dlp_1.gds", _move_layer(layer, dx, dy))
    faults = templatecheck.check(target, "dlp_1", kind)
    assert any(fault in text for text in faults), faults


def test_a_rail_cut_short_fails(built_gds, tmp_path):
    source, kind = built_gds["tap_1"]

    def cut(layout, cell):
        index = layout.find_layer(*LAYER.met1)
        top = round(t.HEIGHT / layout.dbu)
        for shape in list(cell.each_shape(index)):
            box = shape.box
            if box.bottom < top < box.top:
                shape.box = kdb.Box(box.left + 1, box.bottom, box.right, box.top)

    target = _edited(source, "tap_1", tmp_path / "tap_1.gds", cut)
    faults = templatecheck.check(target, "tap_1", kind)
    assert any("VPWR rail on met1" in text for text in faults), faults


def test_a_boundary_off_the_site_width_fails(built_gds, tmp_path):
    source, kind = built_gds["tap_1"]

    def widen(layout, cell):
        index = layout.find_layer(*LAYER.boundary)
        for shape in list(cell.each_shape(index)):
            box = shape.box
            shape.box = kdb.Box(box.left, box.bottom, box.right + round(t.GRID / layout.dbu), box.top)

    target = _edited(source, "tap_1", tmp_path / "tap_1.gds", widen)
    faults = templatecheck.check(target, "tap_1", kind)
    assert any("whole number" in text for text in faults), faults


def test_a_pin_without_a_label_fails(built_gds, tmp_path):
    source, kind = built_gds["dlp_1"]

    def unlabel(layout, cell):
        index = layout.find_layer(*LAYER.li1_pin)
        for shape in list(cell.each_shape(index)):
            if shape.is_text() and shape.text_string == "D":
                shape.delete()

    target = _edited(source, "dlp_1", tmp_path / "dlp_1.gds", unlabel)
    faults = templatecheck.check(target, "dlp_1", kind)
    assert any("has no label" in text for text in faults), faults


def test_missing_and_garbled_gds_fail(tmp_path):
    assert "no such file" in templatecheck.check(tmp_path / "none.gds", "dlp_1")[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    faults = templatecheck.check(garbled, "dlp_1")
    assert faults and ("unreadable" in faults[0] or "no cell" in faults[0])


def test_wrong_cell_name_fails(built_gds):
    path, kind = built_gds["tap_1"]
    assert "no cell" in templatecheck.check(path, "dlp_1", kind)[0]


def test_wire_uses_the_layer_cross_section(tmp_path):
    cell = t.CellLayout("wire_1", sites=4)
    cell.wire("met1", [(0.5, 2.0), (1.5, 2.0), (1.5, 3.0)])
    path = tmp_path / "wire_1.gds"
    cell.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*LAYER.met1)
    met1 = kdb.Region(layout.cell("wire_1").begin_shapes_rec(index)).merged()
    route = met1 & kdb.Region(kdb.Box(0, 1000, 1840, 3500))
    assert route.bbox() == kdb.Box(500, 1930, 1570, 3000)
