"""A template cell with an input pad and an output bar over three track crossings."""

from detenta.template import LICON, CellLayout, track_x, track_y


def layout():
    cell = CellLayout("buf_1", sites=3)

    # input A: one pad on the third vertical track
    x, y = track_x(2), track_y(5)
    cell.li(x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
    cell.signal_pin("A", x, y)

    # output Y: a bar on the first vertical track from the first pad row to the third
    x, bottom, top = track_x(0), track_y(3), track_y(5)
    cell.li(x - LICON / 2, bottom - LICON / 2, x + LICON / 2, top + LICON / 2)
    cell.signal_pin("Y", x, track_y(4), height=top - bottom + LICON)
    return cell
