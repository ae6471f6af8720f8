"""Cell views: GDS from each cell's gdsfactory source, then .mag and LEF from Magic."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from detenta import kit, template

SITE_NAME = "detenta_12t"
LEF_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
TCL = Path(__file__).with_name("tcl") / "gds_to_views.tcl"


class BuildError(Exception):
    pass


def cell_names(cells_dir: Path):
    return sorted(p.parent.name for p in Path(cells_dir).glob("*/layout.py"))


def load_layout(cells_dir: Path, name: str):
    """Run cells/NAME/layout.py and return its CellLayout."""
    source = Path(cells_dir) / name / "layout.py"
    if not source.is_file():
        known = ", ".join(cell_names(cells_dir)) or "none"
        raise BuildError(f"unknown cell {name!r}: there is no {source} (cells: {known})")
    spec = importlib.util.spec_from_file_location(f"detenta_cells_{name}", source)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        cell = module.layout()
    except Exception as error:
        raise BuildError(f"{source} failed: {type(error).__name__}: {error}") from error
    if not isinstance(cell, template.CellLayout) or cell.name != name:
        raise BuildError(f"{source}: layout() must return the CellLayout of {name}")
    return cell


def schematic_ports(cells_dir: Path, name: str):
    path = Path(cells_dir) / name / f"{name}.spice"
    if not path.is_file():
        raise BuildError(f"{name}: schematic {path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise BuildError(f"{path}: no .subckt {name}")


def verilog_directions(cells_dir: Path, name: str):
    path = Path(cells_dir) / name / f"{name}.v"
    if not path.is_file():
        raise BuildError(f"{name}: Verilog model {path} is missing")
    text = re.sub(r"//.*", "", path.read_text())
    inputs = re.findall(r"\binput\s+(?:wire\s+)?(\w+)", text)
    outputs = re.findall(r"\boutput\s+(?:reg\s+|wire\s+)?(\w+)", text)
    return inputs, outputs


def site_lef():
    return (
        "VERSION 5.7 ;\n"
        'BUSBITCHARS "[]" ;\n'
        'DIVIDERCHAR "/" ;\n'
        "\n"
        f"SITE {SITE_NAME}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {template.SITE_WIDTH:.2f} BY {template.HEIGHT:.2f} ;\n"
        f"END {SITE_NAME}\n"
        "\n"
        "END LIBRARY\n"
    )


def magic_rcfile():
    try:
        return kit.libs_tech("magic", "sky130A.magicrc", what="Magic's startup file")
    except kit.KitError as error:
        raise BuildError(str(error)) from error


def write_views(cells_dir: Path, name: str, build_dir: Path):
    """Write build/gds/NAME.gds, build/mag/NAME.mag and build/lef/NAME.lef."""
    cell = load_layout(cells_dir, name)
    ports = schematic_ports(cells_dir, name)
    inputs, outputs = verilog_directions(cells_dir, name)
    missing = [p for p in inputs + outputs if p not in ports]
    if missing:
        raise BuildError(f"{name}: Verilog ports {missing} are not in the schematic")

    gds_dir, mag_dir, lef_dir = (build_dir / sub for sub in ("gds", "mag", "lef"))
    for folder in (gds_dir, mag_dir, lef_dir):
        folder.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{name}.gds"
    cell.write_gds(gds)

    units = 1 / template.GRID
    env = dict(os.environ)
    env.update(
        CELL=name,
        GDS=str(gds.resolve()),
        MAG_DIR=str(mag_dir.resolve()),
        LEF_DIR=str(lef_dir.resolve()),
        WIDTH=str(round(cell.width * units)),
        HEIGHT=str(round(template.HEIGHT * units)),
        CLASS=LEF_CLASS[cell.kind],
        SITE=SITE_NAME,
        INPUTS=" ".join(inputs),
        OUTPUTS=" ".join(outputs),
        PORTS=" ".join(ports),
    )
    lef = lef_dir / f"{name}.lef"
    lef.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), str(TCL)]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise BuildError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"{name}: Magic took more than 300 s") from error
    (build_dir / "log").mkdir(exist_ok=True)
    (build_dir / "log" / f"magic_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not lef.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BuildError(f"{name}: Magic failed (exit {result.returncode})\n{tail}")
    return cell


def build(cells_dir: Path, build_dir: Path, names=None, install_dir: Path | None = None):
    """Build the named cells (default: all) and, when every one succeeded, copy the LEF views."""
    cells_dir, build_dir = Path(cells_dir), Path(build_dir)
    names = list(names) if names else cell_names(cells_dir)
    if not names:
        raise BuildError(f"no cell sources under {cells_dir}")
    for name in names:
        if not (cells_dir / name / "layout.py").is_file():
            load_layout(cells_dir, name)

    built = [write_views(cells_dir, name, build_dir) for name in names]
    (build_dir / "lef").mkdir(parents=True, exist_ok=True)
    (build_dir / "lef" / "site.lef").write_text(site_lef())

    if install_dir is not None:
        install_dir = Path(install_dir)
        install_dir.mkdir(parents=True, exist_ok=True)
        for name in names + ["site"]:
            shutil.copyfile(build_dir / "lef" / f"{name}.lef", install_dir / f"{name}.lef")
    return built


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="detenta build", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every cells/*/layout.py)")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--install", metavar="DIR", help="copy the LEF views here after a clean build")
    args = parser.parse_args(argv)
    try:
        built = build(Path(args.cells_dir), Path(args.build_dir), args.cells,
                      Path(args.install) if args.install else None)
    except BuildError as error:
        print(f"detenta build: {error}", file=sys.stderr)
        return 1
    for cell in built:
        print(f"{cell.name}: {cell.sites} sites, {cell.width:.2f} x {template.HEIGHT:.2f} um")
    return 0
