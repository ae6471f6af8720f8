"""The SKY130 kit's device models."""

import functools
import os
import re
from pathlib import Path

DEVICES = ("nfet_01v8_lvt", "pfet_01v8")
MODEL_PREFIX = "sky130_fd_pr__"
PMOS = ("pfet_01v8",)

# In the combined models the section named sf holds the fast nMOS and the
# slow pMOS, against the comment at the top of the library file. Our process
# names say what the devices do, nMOS letter first.
SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "fs": "sf", "sf": "fs"}


class KitError(Exception):
    pass


def _kit_file(folder: str, parts, what: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so {what} can't be found")
    path = Path(root, "sky130A", folder, *parts)
    if not path.is_file():
        raise KitError(f"{what} {path} is missing")
    return path


def libs_tech(*parts: str, what: str) -> Path:
    """A file of the kit's tool set-up, $PDK_ROOT/sky130A/libs.tech/..."""
    return _kit_file("libs.tech", parts, what)


def tech_lef() -> Path:
    """The routing rules and vias that the block's router uses (the sky130hd nom tech LEF)."""
    return _kit_file("libs.ref", ("sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef"),
                     "the kit's tech LEF")


def combined_lib() -> Path:
    return libs_tech("combined", "sky130.lib.spice", what="the kit's combined model library")


def section(process: str) -> str:
    """The library section that holds our process corner."""
    if process not in SECTIONS:
        raise KitError(f"unknown corner {process!r} (known: {', '.join(SECTIONS)})")
    return SECTIONS[process]


def device(name: str) -> str:
    """Our device name for a short or a full kit model name."""
    short = name[len(MODEL_PREFIX):] if name.startswith(MODEL_PREFIX) else name
    if short not in DEVICES:
        raise KitError(f"unknown device {name!r} (the library uses {', '.join(DEVICES)})")
    return short


def model(name: str) -> str:
    return MODEL_PREFIX + device(name)


def is_pmos(name: str) -> bool:
    return device(name) in PMOS


def pelgrom(name: str) -> float:
    """Mismatch coefficient A in V um of the kit: sigma(dVth) = A / sqrt(W L mult)."""
    parameter = "sw_mm_vth0_" + model(name)
    path = combined_lib().parent / "continuous" / "models_global.spice"
    if not path.is_file():
        raise KitError(f"the kit's global model parameters {path} are missing")
    pattern = re.compile(rf"^\+?\s*{re.escape(parameter)}\s*=\s*([^\s;]+)", re.MULTILINE | re.IGNORECASE)
    match = pattern.search(path.read_text(errors="replace"))
    if match is None:
        raise KitError(f"{path} does not set {parameter}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise KitError(f"{path}: {parameter} = {match.group(1)} is not a plain number") from None
    if not value > 0:
        raise KitError(f"{path}: {parameter} = {match.group(1)} is not positive")
    return value


def min_width(name: str) -> float:
    """The narrowest width in um that the kit's model bins of a device cover."""
    path = combined_lib().parent / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise KitError(f"the kit's device models {path} are missing")
    return _min_width(path, model(name))


# the model file is 4 MB, and a resized latch asks for six widths
@functools.lru_cache(maxsize=None)
def _min_width(path: Path, subckt: str) -> float:
    text = path.read_text(errors="replace")
    start = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise KitError(f"{path} has no subcircuit {subckt}")
    end = re.compile(r"^\.ends", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    block = text[start.end():end.start() if end else len(text)]
    widths = [float(value) for value in re.findall(r"\bwmin\s*=\s*([0-9.eE+-]+)", block, re.IGNORECASE)]
    if not widths:
        raise KitError(f"{path}: {subckt} has no wmin in its bins")
    return round(min(widths) * 1e6, 6)
