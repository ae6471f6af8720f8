import pytest

from detenta import techlef, templatecheck

from conftest import CASES
from testcells import drawn_cell

TECHLEF = CASES / "techlef"
A = (1.15, 1.87)


def _cell(tmp_path, name, **extra):
    return drawn_cell(tmp_path, name, pads=[("A", A)], **extra)


@pytest.mark.parametrize("case", ["spacing_least_first.tlef", "spacing_least_last.tlef"])
def test_the_least_of_several_spacings_is_the_layers(case):
    tech = techlef.read(TECHLEF / case)
    assert tech.spacing("met1") == 0.14 and tech.spacing("met2") == 0.14


@pytest.mark.parametrize("case", ["spacing_least_first.tlef", "spacing_least_last.tlef"])
def test_metal_at_the_least_spacing_from_the_vias_passes(tmp_path, case):
    # 0.14 um right of M1M2_PR's met1 and above its met2
    path = _cell(tmp_path, "least_1", met1=[(1.45, 1.60, 1.70, 2.14)], met2=[(0.90, 2.17, 1.40, 2.60)])
    assert templatecheck.check(path, "least_1", pins=["A"], tech=TECHLEF / case) == []


@pytest.mark.parametrize("case,layer", [("met1_without_spacing.tlef", "met1"), ("met2_without_spacing.tlef", "met2")])
def test_a_layer_without_a_spacing_fails(tmp_path, case, layer):
    fault = f"{TECHLEF / case}: LAYER {layer} gives no SPACING"
    with pytest.raises(techlef.TechLefError) as error:
        techlef.read(TECHLEF / case).spacing(layer)
    assert str(error.value) == fault
    path = _cell(tmp_path, "unspaced_1")
    assert templatecheck.check(path, "unspaced_1", pins=["A"], tech=TECHLEF / case) == [fault]


@pytest.mark.parametrize("case,via,layer", [
    ("m1m2_without_met2.tlef", "M1M2_PR", "met2"),
    ("m1m2_met2_without_rect.tlef", "M1M2_PR", "met2"),
    ("m1m2_without_met1.tlef", "M1M2_PR", "met1"),
    ("l1m1_without_li1.tlef", "L1M1_PR", "li1"),
])
def test_a_via_without_a_shape_on_a_layer_fails(tmp_path, case, via, layer):
    fault = f"{TECHLEF / case}: VIA {via} has no {layer} shape"
    path = _cell(tmp_path, "viashape_1")
    assert templatecheck.check(path, "viashape_1", pins=["A"], tech=TECHLEF / case) == [fault]
    with pytest.raises(templatecheck.CheckError, match=f"VIA {via} has no {layer} shape"):
        templatecheck.access_points(path, "viashape_1", ["A"], tech=TECHLEF / case)


@pytest.mark.parametrize("case,layer", [("table_without_width.tlef", "met2"), ("table_with_short_width.tlef", "met1")])
def test_a_spacing_table_without_a_width_row_fails(tmp_path, case, layer):
    fault = f"{TECHLEF / case}: LAYER {layer}: can't read its SPACINGTABLE"
    with pytest.raises(techlef.TechLefError) as error:
        techlef.read(TECHLEF / case)
    assert str(error.value) == fault
    path = _cell(tmp_path, "table_1")
    assert templatecheck.check(path, "table_1", pins=["A"], tech=TECHLEF / case) == [fault]
