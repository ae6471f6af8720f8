import klayout.db as kdb
import pytest

from detenta import build, templatecheck
from detenta import template as t
from detenta.layers import LAYER

from conftest import CASES, CELLS
from testcells import drawn_cell, edited, replace_layer

# a four-site cell, 1.84 by 4.08 um, with pin A on the crossing (1.15, 1.87)
WIDTH = 1.84
HEIGHT = 4.08
A = (1.15, 1.87)


def _no_access(name, pin="A"):
    return (f"{name}: pin {pin} has no track crossing where L1M1_PR and M1M2_PR land on li1 centred "
            f"on a track, clear of the cell's met1 by 0.14 um")


# via landing on the pin's li1

def _bar_towards(direction, end):
    """Pin A one crossing away from (1.15, 1.87), its own crossing blocked by met1, and a bar to end."""
    if direction == "up":
        pin = (1.15, 1.53)
        return pin, (1.065, 1.53, 1.235, end), (0.90, 1.10, 1.40, 1.30)
    pin = (0.69, 1.87)
    return pin, (0.69, 1.785, end, 1.955), (0.10, 1.60, 0.43, 2.10)


@pytest.mark.parametrize("direction,end,reached", [
    ("up", 1.955, True),
    ("up", 1.95, False),
    ("up", 1.87, False),
    ("right", 1.235, True),
    ("right", 1.23, False),
    ("right", 1.15, False),
])
def test_a_bar_gives_access_only_where_it_covers_the_whole_via_landing(tmp_path, direction, end, reached):
    pin, bar, block = _bar_towards(direction, end)
    path = drawn_cell(tmp_path, "reach_1", pads=[("A", pin)], li=[bar], met1=[block])
    faults = templatecheck.check(path, "reach_1", pins=["A"])
    crossings = templatecheck.access_points(path, "reach_1", ["A"])["A"].crossings
    if reached:
        assert faults == [] and crossings == [A]
    else:
        assert faults == [_no_access("reach_1")] and crossings == []


# met2 near M1M2_PR, whose met2 spans 1.02 to 1.28 by 1.71 to 2.03 um at A

def _met2_neighbour(side, gap):
    if side == "left":
        return (0.30, 1.50, 1.02 - gap, 2.20)
    if side == "right":
        return (1.28 + gap, 1.50, 1.70, 2.20)
    if side == "above":
        return (0.90, 2.03 + gap, 1.40, 2.60)
    if side == "below":
        return (0.90, 1.00, 1.40, 1.71 - gap)
    return (1.28 + gap, 2.03 + gap, 1.70, 2.60)


@pytest.mark.parametrize("side", ["left", "right", "above", "below", "diagonal"])
def test_met2_just_clear_of_the_via_passes(tmp_path, side):
    # 0.10 um in x and in y is 0.141 um apart
    gap = 0.10 if side == "diagonal" else 0.14
    path = drawn_cell(tmp_path, "met2_1", pads=[("A", A)], met2=[_met2_neighbour(side, gap)])
    assert templatecheck.check(path, "met2_1", pins=["A"]) == []


@pytest.mark.parametrize("side", ["left", "right", "above", "below", "diagonal"])
def test_met2_one_grid_step_too_near_the_via_fails(tmp_path, side):
    gap = (0.10 if side == "diagonal" else 0.14) - 0.005
    path = drawn_cell(tmp_path, "met2_2", pads=[("A", A)], met2=[_met2_neighbour(side, gap)])
    assert templatecheck.check(path, "met2_2", pins=["A"]) == [_no_access("met2_2")]


def test_met2_over_the_crossing_fails(tmp_path):
    path = drawn_cell(tmp_path, "met2_3", pads=[("A", A)], met2=[(1.08, 0.50, 1.22, 3.50)])
    assert templatecheck.check(path, "met2_3", pins=["A"]) == [_no_access("met2_3")]


# via pads inside the cell sides

@pytest.mark.parametrize("x", [0.23, 1.61])
def test_pads_exactly_half_the_met1_spacing_inside_a_side_pass(tmp_path, x):
    # the kit's M1M2_PR met1 reaches 0.16 um from the crossing, so 0.07 um from the side
    path = drawn_cell(tmp_path, "edge_1", pads=[("A", (x, 1.87))])
    assert templatecheck.check(path, "edge_1", pins=["A"]) == []


@pytest.mark.parametrize("x,reached", [(0.23, False), (0.69, True), (1.15, True), (1.61, False)])
def test_pads_one_grid_step_wider_have_no_access_on_the_edge_tracks(tmp_path, x, reached):
    path = drawn_cell(tmp_path, "edge_2", pads=[("A", (x, 1.87))])
    faults = templatecheck.check(path, "edge_2", pins=["A"], tech=CASES / "techlef" / "wide_m1m2_pad.tlef")
    assert faults == ([] if reached else [_no_access("edge_2")])


# outline

@pytest.mark.parametrize("boxes", [
    [(0, 0, 0.90, HEIGHT), (0.94, 0, WIDTH, HEIGHT)],
    [(0, 0, WIDTH, 3.58), (0, 3.58, 1.38, HEIGHT)],
    [],
])
def test_a_boundary_that_is_not_one_rectangle_fails(tmp_path, boxes):
    path = edited(drawn_cell(tmp_path, "outline_1", pads=[("A", A)]), "outline_1",
                  replace_layer(LAYER.boundary, boxes))
    assert templatecheck.check(path, "outline_1", pins=["A"]) == ["outline_1: boundary (235/4) must be one rectangle"]


@pytest.mark.parametrize("box,fault", [
    ((0, 0, WIDTH, HEIGHT), None),
    ((0.005, 0, WIDTH + 0.005, HEIGHT), "outline_2: boundary starts at (0.005, 0.0), not the origin"),
    ((0, -0.005, WIDTH, HEIGHT - 0.005), "outline_2: boundary starts at (0.0, -0.005), not the origin"),
    ((0, 0, WIDTH, HEIGHT + 0.005), "outline_2: height 4.085 um, the template's is 4.08"),
    ((0, 0, WIDTH, HEIGHT - 0.005), "outline_2: height 4.075 um, the template's is 4.08"),
])
def test_a_boundary_off_the_origin_or_the_height_fails(tmp_path, box, fault):
    path = edited(drawn_cell(tmp_path, "outline_2", pads=[("A", A)]), "outline_2",
                  replace_layer(LAYER.boundary, [box]))
    assert templatecheck.check(path, "outline_2", pins=["A"]) == ([fault] if fault else [])


# li1 rails

def _replace_li1_rail(y, boxes):
    def edit(layout, cell):
        index = layout.find_layer(*LAYER.li1)
        rail = kdb.Box(0, round((y - 0.085) / layout.dbu), round(WIDTH / layout.dbu), round((y + 0.085) / layout.dbu))
        shapes = [shape for shape in cell.each_shape(index) if shape.bbox() == rail]
        assert len(shapes) == 1
        shapes[0].delete()
        for box in boxes:
            cell.shapes(index).insert(kdb.Box(*(round(value / layout.dbu) for value in box)))
    return edit


@pytest.mark.parametrize("y,boxes,fault", [
    (0.0, [(0, -0.085, 0.905, 0.085), (0.90, -0.085, WIDTH, 0.085)], None),
    (0.0, [(0, -0.085, 0.90, 0.085), (0.905, -0.085, WIDTH, 0.085)],
     "rails_1: VGND rail on li1 does not cover 0.17 um at y = 0.0"),
    (0.0, [(0, -0.085, WIDTH - 0.005, 0.085)], "rails_1: VGND rail on li1 does not cover 0.17 um at y = 0.0"),
    (HEIGHT, [(0, HEIGHT - 0.085, WIDTH, HEIGHT + 0.08)],
     "rails_1: VPWR rail on li1 does not cover 0.17 um at y = 4.08"),
    (HEIGHT, [(0.005, HEIGHT - 0.085, WIDTH, HEIGHT + 0.085)],
     "rails_1: VPWR rail on li1 does not cover 0.17 um at y = 4.08"),
])
def test_an_li1_rail_cut_or_narrowed_by_one_grid_step_fails(tmp_path, y, boxes, fault):
    path = edited(drawn_cell(tmp_path, "rails_1", pads=[("A", A)]), "rails_1", _replace_li1_rail(y, boxes))
    assert templatecheck.check(path, "rails_1", pins=["A"]) == ([fault] if fault else [])


# pin shapes covered by li1

@pytest.mark.parametrize("li_half,pin_half,fault", [
    ((0.085, 0.09), (0.085, 0.09), False),
    ((0.085, 0.085), (0.085, 0.09), True),
    ((0.085, 0.085), (0.09, 0.085), True),
])
def test_a_pin_partly_off_its_li1_fails(tmp_path, li_half, pin_half, fault):
    cell = t.CellLayout("cover_1", sites=4)
    x, y = A
    cell.li(x - li_half[0], y - li_half[1], x + li_half[0], y + li_half[1])
    cell.pin("A", x - pin_half[0], y - pin_half[1], x + pin_half[0], y + pin_half[1])
    path = tmp_path / "cover_1.gds"
    cell.write_gds(path)
    faults = templatecheck.check(path, "cover_1", pins=["A"])
    assert faults == (["cover_1: pin at (1.150, 1.870) is not covered by li1"] if fault else [])


# nMOS gates in lvtn

@pytest.mark.parametrize("top,fault", [
    (1.10, None),
    (1.105, "lvt_1: nfet_01v8_lvt gate at (0.825, 0.240) to (0.975, 1.105) is not inside lvtn"),
])
def test_an_nmos_gate_must_lie_inside_lvtn(tmp_path, top, fault):
    # a pMOS gate above the lvtn stripe is no fault
    diff = [(0.50, 0.24, 1.30, top), (0.50, 2.50, 1.30, 3.84)]
    poly = [(0.825, 0.11, 0.975, top + 0.13), (0.825, 2.37, 0.975, 3.97)]
    path = drawn_cell(tmp_path, "lvt_1", pads=[("A", A)], diff=diff, poly=poly)
    assert templatecheck.check(path, "lvt_1", pins=["A"]) == ([fault] if fault else [])


# layers off the document Template's boxes

@pytest.mark.parametrize("name,layer,boxes,fault", [
    ("dlp_1", LAYER.lvtn, [(0, 0, 4.60, 0.70)], "lvtn differs"),
    ("dlp_1", LAYER.nwell, [(0, 1.70, 4.60, 4.27)], "nwell differs"),
    ("dlp_1", LAYER.nsdm, [(0, 0, 4.60, 1.70)], "nsdm differs"),
    ("dlp_1", LAYER.npc, [(0, 1.005, 4.60, 2.40)], "npc differs"),
    ("dlp_1", LAYER.npc, [(0, 1.00, 4.60, 2.405)], "npc differs"),
    ("dlp_1", LAYER.npc, [], "npc differs"),
    ("tap_1", LAYER.psdm, [(0, 0.19, 0.46, 0.75), (0, 1.70, 0.46, 3.33), (0, 3.89, 0.46, 4.27)], "psdm differs"),
    ("tap_1", LAYER.nsdm, [(0, -0.19, 0.46, 0.19), (0, 0.75, 0.46, 1.70), (0, 3.33, 0.46, 3.89)], "nsdm differs"),
    ("tap_1", LAYER.lvtn, [(0, 0, 0.46, 1.10)], "tap_1: lvtn differs from the template's none"),
])
def test_a_layer_off_the_document_numbers_fails(built_gds, tmp_path, name, layer, boxes, fault):
    source, kind = built_gds[name]
    path = edited(source, name, replace_layer(layer, boxes), tmp_path / f"{name}.gds")
    faults = templatecheck.check(path, name, kind, build.signal_ports(CELLS, name))
    assert any(fault in text for text in faults), faults
