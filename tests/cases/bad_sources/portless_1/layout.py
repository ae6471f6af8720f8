"""A cell source that draws only the template."""

from detenta.template import CellLayout


def layout():
    return CellLayout("portless_1", sites=2)
