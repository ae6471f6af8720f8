"""The library's cells, corners and views, as the sign-off configuration names them."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW_HEIGHT = 4.08


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Library:
    cells: tuple[str, ...]
    corners: dict
    lef: str


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple[str, ...]
    text: str
    path: Path


def _read_toml(path: Path) -> dict:
    if not path.is_file():
        raise InputError(f"the sign-off configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not TOML: {error}") from None


def read_library(path: Path) -> Library:
    """Cells, LEF pattern and corners from the configuration and the files it includes."""
    path = Path(path)
    config = _read_toml(path)
    tables = [config]
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        tables.append(_read_toml(Path(name) if Path(name).is_absolute() else Path.cwd() / name))
    library = config.get("library", {})
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise InputError(f"{path}: [library] cells is not a list of cell names")
    lefs = library.get("lef", [])
    lefs = [lefs] if isinstance(lefs, str) else lefs
    lef = next((pattern for pattern in lefs if "{cell}" in pattern), None)
    if lef is None:
        raise InputError(f"{path}: [library] lef has no per-cell pattern with {{cell}}")
    # entries of one name add up across the files, as in the sign-off (a corner's lib, say)
    merged = {}
    for table in tables:
        for entry in table.get("corner", []):
            if not isinstance(entry, dict) or "name" not in entry:
                raise InputError(f"{path}: a [[corner]] has no name: {entry}")
            merged.setdefault(str(entry["name"]), {}).update(entry)
    corners = {}
    for entry in merged.values():
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: a [[corner]] needs name, process, vdd and temp: {entry}") from None
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise InputError(f"{path}: corner {corner.name} has vdd {corner.vdd:g} V and temp {corner.temp:g} C")
        corners[corner.name] = corner
    if not corners:
        raise InputError(f"{path} and its includes name no [[corner]]")
    return Library(tuple(cells), corners, lef)


def corner(library: Library, name: str) -> Corner:
    if name not in library.corners:
        raise InputError(f"unknown corner {name!r} (the configuration has {', '.join(library.corners)})")
    return library.corners[name]


def read_netlist(path: Path, cell: str) -> Netlist:
    """The extracted subcircuit of a cell, checked for a readable shape."""
    path = Path(path)
    hint = f"(signoff extract signoff/detenta.toml {cell} writes it)"
    if not path.is_file():
        raise InputError(f"the extracted netlist {path} is missing {hint}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise InputError(f"{path} is not a text netlist") from None
    lines = [line.strip() for line in text.splitlines()]
    body = [line for line in lines if line and not line.startswith("*")]
    if not body:
        raise InputError(f"the extracted netlist {path} is empty {hint}")
    found, ports, inside = [], None, None
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None or len(words) < 2:
                raise InputError(f"{path}:{number}: a .subckt inside {inside} or without a name")
            inside = words[1]
            found.append(inside)
            if inside == cell:
                ports = tuple(words[2:])
        elif keyword.startswith(".ends"):
            if inside is None:
                raise InputError(f"{path}:{number}: .ends without .subckt")
            inside = None
        elif keyword == ".end":
            continue
        elif inside is None:
            raise InputError(f"{path}:{number}: {line[:40]!r} stands outside any subcircuit")
        elif not (line.startswith("+") or re.match(r"[xmcrd]\S*\s+\S+\s+\S+", line, re.IGNORECASE)):
            raise InputError(f"{path}:{number}: can't read {line[:40]!r}")
    if inside is not None:
        raise InputError(f"{path}: .subckt {inside} has no .ends")
    if ports is None:
        held = ", ".join(found) or "no subcircuit"
        raise InputError(f"{path} has no subcircuit {cell} (it holds {held})")
    if not ports:
        raise InputError(f"{path}: {cell} has no ports")
    return Netlist(cell, ports, text, path)


def area(path: Path, cell: str) -> float:
    """Width times the row height, from the SIZE of the cell's LEF macro, in um2."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"the LEF view {path} is missing")
    text = path.read_text(errors="replace")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if macro is None:
        raise InputError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if size is None:
        raise InputError(f"{path}: MACRO {cell} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if not width > 0 or abs(height - ROW_HEIGHT) > 1e-6:
        raise InputError(f"{path}: {cell} is {width:g} x {height:g} um, not one {ROW_HEIGHT:g} um row")
    return round(width * ROW_HEIGHT, 6)
