"""Template check of a built cell, read from its GDS."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from detenta import kit, techlef
from detenta import template as t
from detenta.layers import LAYER

# the router's first choice of via on each layer, with the metals along their preferred directions
LI_VIA = "L1M1_PR"
MET1_VIA = "M1M2_PR"


class CheckError(Exception):
    pass


# wells, implants, lvtn and npc by cell kind: (layer, boxes in cell coordinates, w = cell width)
def _expected(kind, w):
    h = t.HEIGHT
    rows = [
        ("standardc", (0, 0, w, h)),
        ("nwell", (-t.NWELL_SIDE, t.WELL_EDGE, w + t.NWELL_SIDE, t.NWELL_TOP)),
    ]
    if kind == "tap":
        band = t.IMPLANT_OVERHANG
        rows += [
            ("psdm", [(0, band, w, t.TAP_IMPLANT[0]), (0, t.WELL_EDGE, w, t.TAP_IMPLANT[1]),
                      (0, h - band, w, h + band)]),
            ("nsdm", [(0, -band, w, band), (0, t.TAP_IMPLANT[0], w, t.WELL_EDGE),
                      (0, t.TAP_IMPLANT[1], w, h - band)]),
            ("lvtn", []),
        ]
    else:
        rows += [
            ("nsdm", (0, -t.IMPLANT_OVERHANG, w, t.WELL_EDGE)),
            ("psdm", (0, t.WELL_EDGE, w, h + t.IMPLANT_OVERHANG)),
            ("lvtn", (0, t.LVTN_STRIPE[0], w, t.LVTN_STRIPE[1])),
            ("npc", (0, t.NPC_STRIPE[0], w, t.NPC_STRIPE[1])),
        ]
    return rows


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _dbu(layout, value):
    return round(value / layout.dbu)


def _box(layout, x0, y0, x1, y1):
    return kdb.Region(kdb.Box(*(_dbu(layout, v) for v in (x0, y0, x1, y1))))


def _spot(layout, x, y):
    px, py = _dbu(layout, x), _dbu(layout, y)
    return kdb.Region(kdb.Box(px - 1, py - 1, px + 1, py + 1))


def _via_region(layout, shapes, x, y):
    region = kdb.Region()
    for x0, y0, x1, y1 in shapes:
        region += _box(layout, x + x0, y + y0, x + x1, y + y1)
    return region.merged()


def _too_close(layout, pad, other, spacing):
    """Does pad touch other, or come nearer than spacing, measured as DRC measures it?"""
    if pad.is_empty() or other.is_empty():
        return False
    if not pad.interacting(other).is_empty():
        return True
    pairs = pad.separation_check(other, _dbu(layout, spacing), False, kdb.Metrics.Euclidian)
    return not pairs.is_empty()


def _centred(layout, pin_li, x, y):
    """Is the pin's li1 through (x, y) a bar centred on the vertical or the horizontal track?"""
    px, py = _dbu(layout, x), _dbu(layout, y)
    point = _spot(layout, x, y)
    far = 10 ** 9
    across = (pin_li & kdb.Region(kdb.Box(-far, py - 1, far, py + 1))).interacting(point)
    along = (pin_li & kdb.Region(kdb.Box(px - 1, -far, px + 1, far))).interacting(point)
    if across.is_empty() or along.is_empty():
        return False
    return (across.bbox().left + across.bbox().right == 2 * px
            or along.bbox().bottom + along.bbox().top == 2 * py)


def _shapes(tech, via, layer):
    shapes = tech.via(via).get(layer)
    if not shapes:
        raise techlef.TechLefError(f"{tech.path}: VIA {via} has no {layer} shape")
    return shapes


@dataclass
class Access:
    """Where the router can reach one signal pin."""

    name: str
    crossings: list = field(default_factory=list)

    @property
    def tracks(self):
        return sorted({x for x, _ in self.crossings})


def pin_access(layout, cell, labels, pins, tech, width):
    """The track crossings of each signal pin where the tech LEF's via stack lands, and the faults."""
    name = cell.name
    landing_shapes = _shapes(tech, LI_VIA, "li1")
    pad_shapes = _shapes(tech, LI_VIA, "met1") + _shapes(tech, MET1_VIA, "met1")
    met2_shapes = _shapes(tech, MET1_VIA, "met2")
    met1_spacing, met2_spacing = tech.spacing("met1"), tech.spacing("met2")
    li = _region(layout, cell, LAYER.li1)
    met1 = _region(layout, cell, LAYER.met1)
    met2 = _region(layout, cell, LAYER.met2)
    inside = _box(layout, met1_spacing / 2, -t.HEIGHT, width - met1_spacing / 2, 2 * t.HEIGHT)

    faults, found = [], {}
    for pin in pins:
        if pin not in labels:
            faults.append(f"{name}: pin {pin} is missing (no {pin} label on the li1 pin layer)")
            continue
        x_label, y_label = labels[pin]
        pin_li = li.interacting(_spot(layout, x_label, y_label))
        access = Access(pin)
        for i in range(round(width / t.TRACK_PITCH_X)):
            for j in range(round(t.HEIGHT / t.TRACK_PITCH_Y)):
                x, y = t.track_x(i), t.track_y(j)
                landing = _via_region(layout, landing_shapes, x, y)
                if not (landing - pin_li).is_empty() or not _centred(layout, pin_li, x, y):
                    continue
                pads = _via_region(layout, pad_shapes, x, y)
                if not (pads - inside).is_empty() or _too_close(layout, pads, met1, met1_spacing):
                    continue
                if _too_close(layout, _via_region(layout, met2_shapes, x, y), met2, met2_spacing):
                    continue
                access.crossings.append((x, y))
        if not access.crossings:
            faults.append(f"{name}: pin {pin} has no track crossing where {LI_VIA} and {MET1_VIA} land "
                          f"on li1 centred on a track, clear of the cell's met1 by {met1_spacing} um")
        found[pin] = access

    # a met2 track that two pins share can carry one of them only, so each needs a second
    for pin, access in found.items():
        if len(access.tracks) != 1:
            continue
        track = access.tracks[0]
        others = [other for other, theirs in found.items() if other != pin and track in theirs.tracks]
        if others:
            faults.append(f"{name}: pin {pin} shares its only met2 track (x = {track}) with "
                          f"{', '.join(others)} and needs a crossing on a second track")
    return found, faults


def _read(gds, name):
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{gds}: no cell {name}")
    return layout, cell


def _labels(layout, cell):
    labels = {}
    index = layout.find_layer(*LAYER.li1_pin)
    if index is not None:
        for shape in cell.each_shape(index):
            if shape.is_text():
                point = shape.text_trans.disp
                labels[shape.text_string] = (point.x * layout.dbu, point.y * layout.dbu)
    return labels


def _tech(tech):
    if isinstance(tech, techlef.TechLef):
        return tech
    try:
        return techlef.read(tech if tech is not None else kit.tech_lef())
    except (techlef.TechLefError, kit.KitError) as error:
        raise CheckError(str(error)) from None


def access_points(gds: Path, name: str, pins, tech=None):
    """Each signal pin's Access, for the datasheet; a pin that has none gets an empty one."""
    layout, cell = _read(gds, name)
    width = _region(layout, cell, LAYER.boundary).bbox().width() * layout.dbu
    try:
        found = pin_access(layout, cell, _labels(layout, cell), pins, _tech(tech), width)[0]
    except techlef.TechLefError as error:
        raise CheckError(str(error)) from None
    return {pin: found.get(pin, Access(pin)) for pin in pins}


def check(gds: Path, name: str, kind: str = "logic", pins=(), tech=None):
    """Return a list of faults (empty when the cell keeps the template).

    pins names the cell's signal ports, and tech is the tech LEF (a path or a TechLef; by
    default the kit's).
    """
    try:
        layout, cell = _read(gds, name)
        tech = _tech(tech)
        margin = tech.spacing("met1") / 2
    except (CheckError, techlef.TechLefError) as error:
        return [str(error)]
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
            faults.append(f"{name}: {layer_name} differs from the template's {where or 'none'}")

    # every nMOS is an nfet_01v8_lvt, so its whole gate needs lvtn
    gates = _region(layout, cell, LAYER.poly) & _region(layout, cell, LAYER.diff)
    lvtn = _region(layout, cell, LAYER.lvtn)
    for gate in gates.not_inside(_region(layout, cell, LAYER.nwell)).each():
        if not (kdb.Region(gate) - lvtn).is_empty():
            gbox = gate.bbox()
            faults.append(f"{name}: nfet_01v8_lvt gate at ({gbox.left * dbu:.3f}, {gbox.bottom * dbu:.3f}) to "
                          f"({gbox.right * dbu:.3f}, {gbox.top * dbu:.3f}) is not inside lvtn")

    # rails cover the edges on met1 and li1
    rails = {}
    for layer_name, half in (("met1", t.RAIL_MET1_WIDTH / 2), ("li1", t.RAIL_LI1_WIDTH / 2)):
        drawn = _region(layout, cell, getattr(LAYER, layer_name))
        rails[layer_name] = kdb.Region()
        for rail, y in (("VGND", 0.0), ("VPWR", t.HEIGHT)):
            want = _box(layout, 0, y - half, w, y + half)
            rails[layer_name] += want
            if not (want - drawn).is_empty():
                faults.append(f"{name}: {rail} rail on {layer_name} does not cover {2 * half:.2f} um at y = {y}")

    # met1 off the rails keeps half the met1 spacing from both sides
    wiring = _region(layout, cell, LAYER.met1) - rails["met1"]
    if not (wiring - _box(layout, margin, -h, w - margin, 2 * h)).is_empty():
        faults.append(f"{name}: met1 comes within {margin} um of a cell side")

    # pin shapes: li1, on the track grid, labelled
    pin_index = layout.find_layer(*LAYER.li1_pin)
    li = _region(layout, cell, LAYER.li1)
    labels = _labels(layout, cell)
    if pin_index is not None:
        pins_drawn = kdb.Region(cell.begin_shapes_rec(pin_index))
        for polygon in pins_drawn.each():
            pbox = polygon.bbox()
            cx, cy = pbox.center().x * dbu, pbox.center().y * dbu
            if not t.on_pin_grid(cx, cy):
                faults.append(f"{name}: pin at ({cx:.3f}, {cy:.3f}) is off the track grid")
            if not (kdb.Region(pbox) - li).is_empty():
                faults.append(f"{name}: pin at ({cx:.3f}, {cy:.3f}) is not covered by li1")
            if not any(pbox.contains(kdb.Point(_dbu(layout, x), _dbu(layout, y))) for x, y in labels.values()):
                faults.append(f"{name}: pin at ({cx:.3f}, {cy:.3f}) has no label")
    for label in sorted(set(labels) - set(pins)):
        faults.append(f"{name}: li1 pin {label} is not a signal port of the cell")

    # access for the router
    try:
        faults += pin_access(layout, cell, labels, pins, tech, w)[1]
    except techlef.TechLefError as error:
        faults.append(str(error))
    return faults
