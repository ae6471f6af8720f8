"""Does a built cell keep the template? Reads the GDS, so it judges what was written."""

from pathlib import Path

import klayout.db as kdb

from detenta import template as t
from detenta.layers import LAYER

# implants and wells by cell kind: (layer, box in cell coordinates, w = cell width)
def _expected(kind, w):
    h = t.HEIGHT
    rows = [
        ("standardc", (0, 0, w, h)),
        ("nwell", (-t.NWELL_SIDE, t.WELL_EDGE, w + t.NWELL_SIDE, t.NWELL_TOP)),
    ]
    if kind == "tap":
        rows += [
            ("psdm", [(0, 0, w, t.TAP_IMPLANT[0]), (0, t.WELL_EDGE, w, t.TAP_IMPLANT[1])]),
            ("nsdm", [(0, t.TAP_IMPLANT[0], w, t.WELL_EDGE), (0, t.TAP_IMPLANT[1], w, h)]),
        ]
    else:
        rows += [
            ("nsdm", (0, 0, w, t.WELL_EDGE)),
            ("psdm", (0, t.WELL_EDGE, w, h)),
            ("lvtn", (0, t.LVTN_STRIPE[0], w, t.LVTN_STRIPE[1])),
        ]
    return rows


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _box(layout, x0, y0, x1, y1):
    return kdb.Region(kdb.Box(*(round(v / layout.dbu) for v in (x0, y0, x1, y1))))


def check(gds: Path, name: str, kind: str = "logic"):
    """Return a list of faults (empty when the cell keeps the template)."""
    gds = Path(gds)
    if not gds.is_file():
        return [f"{gds}: no such file"]
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return [f"{gds}: unreadable GDS ({error})"]
    cell = layout.cell(name)
    if cell is None:
        return [f"{gds}: no cell {name}"]
    dbu = layout.dbu
    faults = []

    boundary = _region(layout, cell, LAYER.boundary)
    if boundary.count() != 1 or not boundary.is_box():
        return faults + [f"{name}: boundary (235/4) must be one rectangle"]
    box = boundary.bbox()
    w, h = box.width() * dbu, box.height() * dbu
    if box.left != 0 or box.bottom != 0:
        faults.append(f"{name}: boundary starts at ({box.left * dbu}, {box.bottom * dbu}), not the origin")
    if abs(h - t.HEIGHT) > dbu / 2:
        faults.append(f"{name}: height {h:.3f} um, the template's is {t.HEIGHT}")
    sites = w / t.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        faults.append(f"{name}: width {w:.3f} um is not a whole number of {t.SITE_WIDTH} um sites")

    # layers that must equal a fixed box
    for layer_name, boxes in _expected(kind, w):
        boxes = boxes if isinstance(boxes, list) else [boxes]
        drawn = _region(layout, cell, getattr(LAYER, layer_name))
        want = kdb.Region()
        for box_values in boxes:
            want += _box(layout, *box_values)
        if (drawn ^ want.merged()).area() != 0:
            where = ", ".join(f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})" for x0, y0, x1, y1 in boxes)
            faults.append(f"{name}: {layer_name} differs from the template's {where}")

    # rails cover the edges on met1 and li1
    for layer_name, half in (("met1", t.RAIL_MET1_WIDTH / 2), ("li1", t.RAIL_LI1_WIDTH / 2)):
        drawn = _region(layout, cell, getattr(LAYER, layer_name))
        for rail, y in (("VGND", 0.0), ("VPWR", t.HEIGHT)):
            want = _box(layout, 0, y - half, w, y + half)
            if not (want - drawn).is_empty():
                faults.append(f"{name}: {rail} rail on {layer_name} does not cover {2 * half:.2f} um at y = {y}")

    # signal pins: li1, on the track grid
    pin_index = layout.find_layer(*LAYER.li1_pin)
    li = _region(layout, cell, LAYER.li1)
    labels = {}
    if pin_index is not None:
        for shape in cell.each_shape(pin_index):
            if shape.is_text():
                labels[shape.text_string] = shape.text_trans.disp
        pins = kdb.Region(cell.begin_shapes_rec(pin_index))
        for polygon in pins.each():
            pbox = polygon.bbox()
            cx, cy = pbox.center().x * dbu, pbox.center().y * dbu
            if not t.on_pin_grid(cx, cy):
                faults.append(f"{name}: pin at ({cx:.3f}, {cy:.3f}) is off the track grid")
            if not (kdb.Region(pbox) - li).is_empty():
                faults.append(f"{name}: pin at ({cx:.3f}, {cy:.3f}) is not covered by li1")
            if not any(pbox.contains(point) for point in labels.values()):
                faults.append(f"{name}: pin at ({cx:.3f}, {cy:.3f}) has no label")
    return faults
