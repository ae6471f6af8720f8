"""A cell source that draws only the template."""

from detenta.template import CellLayout


def layout():
    return CellLayout("ok_1", sites=2, kind="tap")
