from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory):
    """Every cell's GDS, drawn fresh from its source."""
    from detenta import build

    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in build.cell_names(CELLS):
        cell = build.load_layout(CELLS, name)
        path = folder / f"{name}.gds"
        cell.write_gds(path)
        cells[name] = (path, cell.kind)
    return cells
