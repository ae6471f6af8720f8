"""tap_1: ties the nwell to VPWR and the substrate to VGND, one site wide."""

from detenta.layers import LAYER
from detenta.template import (
    HEIGHT,
    IMPLANT_TAP_ENCLOSURE,
    LI_LICON_ENCLOSURE_END,
    LICON,
    TAP_HEIGHT,
    TAP_IMPLANT,
    TAP_LICON_ENCLOSURE,
    CellLayout,
    track_x,
)

# tap diffusion is kept 0.135 um inside the cell sides so that two taps may abut
TAP_HALF_WIDTH = 0.095


def layout():
    cell = CellLayout("tap_1", sites=1, kind="tap")
    x = track_x(0)

    ptap = (TAP_IMPLANT[0] - IMPLANT_TAP_ENCLOSURE - TAP_HEIGHT, TAP_IMPLANT[0] - IMPLANT_TAP_ENCLOSURE)
    ntap = (TAP_IMPLANT[1] + IMPLANT_TAP_ENCLOSURE, TAP_IMPLANT[1] + IMPLANT_TAP_ENCLOSURE + TAP_HEIGHT)
    for y0, y1 in (ptap, ntap):
        cell.rect(LAYER.tap, x - TAP_HALF_WIDTH, y0, x + TAP_HALF_WIDTH, y1)

    low, high = cell.licons(x, *ptap, enclosure_end=TAP_LICON_ENCLOSURE)
    cell.li(x - LICON / 2, 0.0, x + LICON / 2, high + LI_LICON_ENCLOSURE_END)
    low, high = cell.licons(x, *ntap, enclosure_end=TAP_LICON_ENCLOSURE)
    cell.li(x - LICON / 2, low - LI_LICON_ENCLOSURE_END, x + LICON / 2, HEIGHT)
    return cell
