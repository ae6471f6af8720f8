"""A cell source that fails while drawing."""


def layout():
    raise RuntimeError("poly pad lands on the X column")
