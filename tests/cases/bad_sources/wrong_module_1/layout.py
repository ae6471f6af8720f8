"""A template cell with one input pin on an li1 pad."""

from detenta.template import LICON, CellLayout, track_x, track_y


def layout():
    cell = CellLayout("wrong_module_1", sites=2)
    x, y = track_x(0), track_y(5)
    cell.li(x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
    cell.signal_pin("A", x, y)
    return cell
