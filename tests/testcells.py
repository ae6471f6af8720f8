"""Small cells drawn on the template, and edits of a written GDS, for the template check's tests."""

import klayout.db as kdb

from detenta import template as t
from detenta.layers import LAYER


def drawn_cell(tmp_path, name, pads=(), li=(), met1=(), met2=(), diff=(), poly=(), sites=4):
    """A cell with an li1 pad and pin on each (pin, (x, y)) of pads, and any extra boxes."""
    cell = t.CellLayout(name, sites=sites)
    for pin, (x, y) in pads:
        cell.li(x - t.LICON / 2, y - t.LICON / 2, x + t.LICON / 2, y + t.LICON / 2)
        cell.signal_pin(pin, x, y)
    for layer, boxes in ((LAYER.li1, li), (LAYER.met1, met1), (LAYER.met2, met2),
                         (LAYER.diff, diff), (LAYER.poly, poly)):
        for box in boxes:
            cell.rect(layer, *box)
    path = tmp_path / f"{name}.gds"
    cell.write_gds(path)
    return path


def edited(source, name, edit, target=None):
    """The GDS at source after edit(layout, cell), written to target (by default over source)."""
    layout = kdb.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(name))
    target = target or source
    layout.write(str(target))
    return target


def replace_layer(layer, boxes):
    """An edit that puts boxes (in um) in place of every shape on layer."""
    def edit(layout, cell):
        index = layout.layer(*layer)
        cell.shapes(index).clear()
        for box in boxes:
            cell.shapes(index).insert(kdb.Box(*(round(value / layout.dbu) for value in box)))
    return edit
