"""tap_1: ties the nwell to VPWR and the substrate to VGND, one site wide."""

from detenta.layers import LAYER
from detenta.template import (
    HEIGHT,
    LI_LICON_ENCLOSURE_END,
    LICON,
    NMOS_ROW,
    PMOS_ROW,
    TAP_LICON_ENCLOSURE,
    CellLayout,
    track_x,
)

# tap diffusion is kept 0.135 um inside the cell sides so that two taps may abut
TAP_HALF_WIDTH = 0.095
TAP_HEIGHT = 0.56


def layout():
    cell = CellLayout("tap_1", sites=1, kind="tap")
    x = track_x(0)

    ptap = (NMOS_ROW[0], NMOS_ROW[0] + TAP_HEIGHT)
    ntap = (PMOS_ROW[1] - TAP_HEIGHT, PMOS_ROW[1])
    for y0, y1 in (ptap, ntap):
        cell.rect(LAYER.tap, x - TAP_HALF_WIDTH, y0, x + TAP_HALF_WIDTH, y1)

    low, high = cell.licons(x, *ptap, enclosure_end=TAP_LICON_ENCLOSURE)
    cell.li(x - LICON / 2, 0.0, x + LICON / 2, high + LI_LICON_ENCLOSURE_END)
    low, high = cell.licons(x, *ntap, enclosure_end=TAP_LICON_ENCLOSURE)
    cell.li(x - LICON / 2, low - LI_LICON_ENCLOSURE_END, x + LICON / 2, HEIGHT)
    return cell
