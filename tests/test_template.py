import klayout.db as kdb
import pytest

from detenta import build, kit, retain, techlef, templatecheck
from detenta import template as t
from detenta.layers import LAYER

from conftest import CASES, CELLS
from testcells import drawn_cell, edited


def test_every_cell_keeps_the_template(built_gds):
    assert set(built_gds) >= {"dlp_1", "tap_1"}
    for name, (path, kind) in built_gds.items():
        pins = build.signal_ports(CELLS, name)
        assert templatecheck.check(path, name, kind, pins) == [], name


def test_pmos_row_is_about_two_and_a_half_times_the_nmos_row():
    ratio = (t.PMOS_ROW[1] - t.PMOS_ROW[0]) / (t.NMOS_ROW[1] - t.NMOS_ROW[0])
    assert 2.3 <= ratio <= 2.7


def _drawn_gates(path, name):
    """(n or p, width) of every gate drawn in a cell, sorted."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(name)

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.find_layer(*layer))).merged()

    gates = region(LAYER.diff) & region(LAYER.poly)
    assert all(gate.is_box() for gate in gates.each())
    pmos = gates.inside(region(LAYER.nwell))
    return sorted([("n", round(g.bbox().height() * layout.dbu, 3)) for g in (gates - pmos).each()]
                  + [("p", round(g.bbox().height() * layout.dbu, 3)) for g in pmos.each()])


def _schematic_gates(name, fingers=None):
    """(n or p, width) of every schematic device, with the named ones split into equal fingers."""
    fingers = fingers or {}
    _, transistors = retain.read_schematic(CELLS / name / f"{name}.spice", name)
    gates = []
    for device in transistors:
        count = fingers.get(device.name, 1)
        gates += [("p" if "pfet" in device.device else "n", round(device.w / count, 3))] * count
    return sorted(gates)


def test_dlp_1_gates_have_the_schematic_widths(built_gds):
    path, _ = built_gds["dlp_1"]
    assert _drawn_gates(path, "dlp_1") == _schematic_gates("dlp_1")


def test_pgen_1_gates_have_the_schematic_widths_with_the_output_in_four_fingers(built_gds):
    path, _ = built_gds["pgen_1"]
    assert _drawn_gates(path, "pgen_1") == _schematic_gates("pgen_1", {"XMop": 4, "XMon": 4})


@pytest.mark.parametrize("wide,narrow,step", [
    (2.45, 2.95, 2.785),
    (2.95, 2.45, 2.61),
    (0.495, 0.97, 0.82),
])
def test_diffusion_step_keeps_poly_7_and_poly_4(wide, narrow, step):
    assert t.diffusion_step(wide, narrow) == pytest.approx(step)


def test_gates_too_close_for_a_diffusion_step_fail():
    with pytest.raises(ValueError, match="too close for a diffusion step"):
        t.diffusion_step(0.50, 0.96)


# gates 0.475 um apart leave exactly 0.25 um (poly.7) and 0.075 um (poly.4) about the step
@pytest.mark.parametrize("wide,narrow,step", [(0.50, 0.975, 0.825), (0.975, 0.50, 0.65)])
def test_a_diffusion_step_between_gates_exactly_far_enough_apart_meets_both_limits(wide, narrow, step):
    assert t.diffusion_step(wide, narrow) == pytest.approx(step)


@pytest.mark.parametrize("wide,narrow", [(0.50, 0.97), (0.97, 0.50)])
def test_gates_one_grid_step_too_close_for_a_diffusion_step_fail(wide, narrow):
    with pytest.raises(ValueError, match="too close for a diffusion step"):
        t.diffusion_step(wide, narrow)


# cell widths from the document Template, in um
CELL_WIDTHS = {"tap_1": 0.46, "dlp_1": 4.60, "pgen_1": 11.04}


def _document_boxes(name):
    w = CELL_WIDTHS[name]
    boxes = {
        "standardc": [(0, 0, w, 4.08)],
        "boundary": [(0, 0, w, 4.08)],
        "nwell": [(-0.19, 1.70, w + 0.19, 4.27)],
    }
    if name == "tap_1":
        boxes["psdm"] = [(0, 0.19, w, 1.00), (0, 1.70, w, 3.08), (0, 3.89, w, 4.27)]
        boxes["nsdm"] = [(0, -0.19, w, 0.19), (0, 1.00, w, 1.70), (0, 3.08, w, 3.89)]
        boxes["lvtn"] = []
    else:
        boxes["nsdm"] = [(0, -0.19, w, 1.70)]
        boxes["psdm"] = [(0, 1.70, w, 4.27)]
        boxes["lvtn"] = [(0, 0, w, 1.10)]
        boxes["npc"] = [(0, 1.00, w, 2.40)]
    return boxes


def _layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def _um_region(layout, boxes):
    region = kdb.Region()
    for box in boxes:
        region += kdb.Region(kdb.Box(*(round(value / layout.dbu) for value in box)))
    return region.merged()


@pytest.mark.parametrize("name", sorted(CELL_WIDTHS))
def test_outline_wells_implants_lvtn_and_npc_are_the_documents(built_gds, name):
    layout = kdb.Layout()
    layout.read(str(built_gds[name][0]))
    cell = layout.cell(name)
    for layer_name, boxes in _document_boxes(name).items():
        drawn = _layer_region(layout, cell, getattr(LAYER, layer_name))
        assert (drawn ^ _um_region(layout, boxes)).is_empty(), (name, layer_name, str(drawn))


@pytest.mark.parametrize("name", sorted(CELL_WIDTHS))
def test_rails_are_the_documents(built_gds, name):
    layout = kdb.Layout()
    layout.read(str(built_gds[name][0]))
    cell = layout.cell(name)
    w = CELL_WIDTHS[name]
    met1 = _layer_region(layout, cell, LAYER.met1)
    li = _layer_region(layout, cell, LAYER.li1)
    mcon = _layer_region(layout, cell, LAYER.mcon)
    for y in (0.0, 4.08):
        assert (_um_region(layout, [(0, y - 0.24, w, y + 0.24)]) - met1).is_empty(), (name, y)
        assert (_um_region(layout, [(0, y - 0.085, w, y + 0.085)]) - li).is_empty(), (name, y)
        for k in range(round(w / 0.46)):
            x = 0.23 + 0.46 * k
            assert not mcon.interacting(_um_region(layout, [(x - 0.001, y - 0.001, x + 0.001, y + 0.001)])).is_empty()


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
    target = edited(source, "dlp_1", _move_layer(layer, dx, dy), tmp_path / "dlp_1.gds")
    faults = templatecheck.check(target, "dlp_1", kind, build.signal_ports(CELLS, "dlp_1"))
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

    target = edited(source, "tap_1", cut, tmp_path / "tap_1.gds")
    faults = templatecheck.check(target, "tap_1", kind)
    assert any("VPWR rail on met1" in text for text in faults), faults


def test_a_boundary_off_the_site_width_fails(built_gds, tmp_path):
    source, kind = built_gds["tap_1"]

    def widen(layout, cell):
        index = layout.find_layer(*LAYER.boundary)
        for shape in list(cell.each_shape(index)):
            box = shape.box
            shape.box = kdb.Box(box.left, box.bottom, box.right + round(t.GRID / layout.dbu), box.top)

    target = edited(source, "tap_1", widen, tmp_path / "tap_1.gds")
    faults = templatecheck.check(target, "tap_1", kind)
    assert any("whole number" in text for text in faults), faults


def test_a_pin_without_a_label_fails(built_gds, tmp_path):
    source, kind = built_gds["dlp_1"]

    def unlabel(layout, cell):
        index = layout.find_layer(*LAYER.li1_pin)
        for shape in list(cell.each_shape(index)):
            if shape.is_text() and shape.text_string == "D":
                shape.delete()

    target = edited(source, "dlp_1", unlabel, tmp_path / "dlp_1.gds")
    faults = templatecheck.check(target, "dlp_1", kind, build.signal_ports(CELLS, "dlp_1"))
    assert any("has no label" in text for text in faults), faults
    assert any("pin D is missing" in text for text in faults), faults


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


# pin access: one crossing at (1.15, 1.87), whose via pads span x 0.99 to 1.31 and y 1.74 to 2.00
CROSSING = (t.track_x(2), t.track_y(5))
SPACING = 0.14


def _access_cell(tmp_path, name, pads=(("A", CROSSING),), li=(), met1=(), sites=4):
    return drawn_cell(tmp_path, name, pads=pads, li=li, met1=met1, sites=sites)


def _pad_edges():
    x, y = CROSSING
    return x - 0.16, x + 0.16, y - 0.13, y + 0.13


def _neighbour(side, gap):
    left, right, bottom, top = _pad_edges()
    if side == "left":
        return (0.30, 1.60, left - gap, 2.14)
    if side == "right":
        return (right + gap, 1.60, 1.70, 2.14)
    if side == "above":
        return (0.90, top + gap, 1.40, 2.40)
    return (right + gap, top + gap, 1.70, 2.40)


@pytest.mark.parametrize("side", ["left", "right", "above", "diagonal"])
def test_a_pin_just_clear_of_met1_passes(tmp_path, side):
    # diagonal: 0.10 um in x and in y is 0.141 um apart, as DRC measures it
    gap = 0.10 if side == "diagonal" else SPACING
    path = _access_cell(tmp_path, "clear_1", met1=[_neighbour(side, gap)])
    assert templatecheck.check(path, "clear_1", pins=["A"]) == []


@pytest.mark.parametrize("side", ["left", "right", "above", "diagonal"])
def test_a_pin_just_not_clear_of_met1_fails(tmp_path, side):
    gap = (0.10 if side == "diagonal" else SPACING) - t.GRID
    path = _access_cell(tmp_path, "near_1", met1=[_neighbour(side, gap)])
    faults = templatecheck.check(path, "near_1", pins=["A"])
    assert faults == ["near_1: pin A has no track crossing where L1M1_PR and M1M2_PR land on li1 centred "
                      "on a track, clear of the cell's met1 by 0.14 um"]


def test_a_missing_pin_fails(tmp_path):
    path = _access_cell(tmp_path, "missing_1")
    faults = templatecheck.check(path, "missing_1", pins=["A", "B"])
    assert faults == ["missing_1: pin B is missing (no B label on the li1 pin layer)"]


def test_a_pin_that_is_no_port_fails(tmp_path):
    path = _access_cell(tmp_path, "extra_1")
    assert templatecheck.check(path, "extra_1", pins=[]) == ["extra_1: li1 pin A is not a signal port of the cell"]


def test_an_off_track_bar_with_a_tab_has_no_access(tmp_path):
    x, y = t.track_x(0), t.track_y(4)
    bar = (0.185, 0.285, 0.355, 3.82)
    tab = (0.145, y - t.LICON / 2, 0.185, y + t.LICON / 2)
    path = _access_cell(tmp_path, "tab_1", pads=(("Q", (x, y)),), li=[bar, tab])
    faults = templatecheck.check(path, "tab_1", pins=["Q"])
    assert len(faults) == 1 and "pin Q has no track crossing" in faults[0]

    centred = (0.105, 0.285, 0.355, 3.82)
    path = _access_cell(tmp_path, "bar_1", pads=(("Q", (x, y)),), li=[centred])
    assert templatecheck.check(path, "bar_1", pins=["Q"]) == []
    crossings = templatecheck.access_points(path, "bar_1", ["Q"])["Q"].crossings
    assert (x, y) in crossings and (x, t.track_y(11)) not in crossings


def test_a_t_junction_is_no_access_point(tmp_path):
    x, y = t.track_x(1), t.track_y(5)
    bar = (x - 0.085, 0.50, x + 0.085, 3.50)
    branch = (x + 0.085, y - 0.085, 1.40, y + 0.085)
    path = _access_cell(tmp_path, "tee_1", pads=(("A", (x, t.track_y(3))),), li=[bar, branch])
    crossings = templatecheck.access_points(path, "tee_1", ["A"])["A"].crossings
    assert (x, y) not in crossings
    assert (t.track_x(2), y) in crossings
    assert (x, t.track_y(3)) in crossings


def test_pins_on_one_met2_track_need_a_second(tmp_path):
    x = t.track_x(2)
    a, b = (x, t.track_y(3)), (x, t.track_y(6))
    path = _access_cell(tmp_path, "shared_1", pads=(("A", a), ("B", b)))
    faults = templatecheck.check(path, "shared_1", pins=["A", "B"])
    assert faults == [f"shared_1: pin A shares its only met2 track (x = {x}) with B and needs a crossing on a second track",
                      f"shared_1: pin B shares its only met2 track (x = {x}) with A and needs a crossing on a second track"]

    # B reaches a second track, A still has only the shared one
    b_bar = (x - 0.085, b[1] - 0.085, t.track_x(3) + 0.085, b[1] + 0.085)
    path = _access_cell(tmp_path, "shared_2", pads=(("A", a), ("B", b)), li=[b_bar])
    faults = templatecheck.check(path, "shared_2", pins=["A", "B"])
    assert len(faults) == 1 and "pin A shares its only met2 track" in faults[0]

    # the same with the pins' roles exchanged
    a_bar = (x - 0.085, a[1] - 0.085, t.track_x(3) + 0.085, a[1] + 0.085)
    path = _access_cell(tmp_path, "shared_3", pads=(("A", a), ("B", b)), li=[a_bar])
    faults = templatecheck.check(path, "shared_3", pins=["A", "B"])
    assert len(faults) == 1 and "pin B shares its only met2 track" in faults[0]

    path = _access_cell(tmp_path, "shared_4", pads=(("A", a), ("B", b)), li=[a_bar, b_bar])
    assert templatecheck.check(path, "shared_4", pins=["A", "B"]) == []


def test_met1_within_half_the_spacing_of_a_side_fails(tmp_path):
    inside = (SPACING / 2, 0.60, 0.40, 0.90)
    path = _access_cell(tmp_path, "side_1", met1=[inside])
    assert templatecheck.check(path, "side_1", pins=["A"]) == []
    past = (SPACING / 2 - t.GRID, 0.60, 0.40, 0.90)
    path = _access_cell(tmp_path, "side_2", met1=[past])
    assert templatecheck.check(path, "side_2", pins=["A"]) == ["side_2: met1 comes within 0.07 um of a cell side"]
    width = 4 * t.SITE_WIDTH
    past = (width - 0.40, 0.60, width - SPACING / 2 + t.GRID, 0.90)
    path = _access_cell(tmp_path, "side_3", met1=[past])
    assert templatecheck.check(path, "side_3", pins=["A"]) == ["side_3: met1 comes within 0.07 um of a cell side"]


def test_the_kit_tech_lef_is_read():
    tech = techlef.read(kit.tech_lef())
    assert tech.spacing("met1") == 0.14 and tech.spacing("met2") == 0.14
    assert tech.via("L1M1_PR")["li1"] == [(-0.085, -0.085, 0.085, 0.085)]
    assert tech.via("M1M2_PR")["met1"] == [(-0.16, -0.13, 0.16, 0.13)]


@pytest.mark.parametrize("case,fault", [
    ("none.tlef", "No such file"),
    ("garbled_rect.tlef", "'zero' is not a number"),
    ("no_m1m2.tlef", "no VIA M1M2_PR"),
    ("not_a_lef.tlef", "no LAYER or VIA block"),
])
def test_a_missing_or_garbled_tech_lef_fails_the_check(tmp_path, case, fault):
    path = _access_cell(tmp_path, "lefless_1")
    faults = templatecheck.check(path, "lefless_1", pins=["A"], tech=CASES / "techlef" / case)
    assert len(faults) == 1 and fault in faults[0], faults


def test_no_kit_fails_the_check(tmp_path, monkeypatch):
    path = _access_cell(tmp_path, "nokit_1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    faults = templatecheck.check(path, "nokit_1", pins=["A"])
    assert len(faults) == 1 and "the kit's tech LEF" in faults[0] and "is missing" in faults[0]
