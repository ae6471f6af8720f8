"""Vias and least spacings read from a technology LEF."""

import re
from dataclasses import dataclass
from pathlib import Path


class TechLefError(Exception):
    pass


# a block starts with its keyword and name alone on a line (a via's own LAYER lines end in ';')
LAYER_BLOCK = re.compile(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", re.MULTILINE | re.DOTALL)
VIA_BLOCK = re.compile(r"^[ \t]*VIA[ \t]+(\S+)(?:[ \t]+DEFAULT)?[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$",
                       re.MULTILINE | re.DOTALL)


def _number(path, word, where):
    try:
        return float(word)
    except ValueError:
        raise TechLefError(f"{path}: {where}: {word!r} is not a number") from None


def _statements(body):
    return [statement.split() for statement in body.split(";") if statement.split()]


@dataclass
class TechLef:
    path: Path
    vias: dict
    spacings: dict

    def via(self, name):
        """The via's shapes as {layer: [(x0, y0, x1, y1), ...]}, in um about its origin."""
        if name not in self.vias:
            raise TechLefError(f"{self.path}: no VIA {name}")
        return self.vias[name]

    def spacing(self, layer):
        """The least spacing of a routing layer, for the narrowest wires."""
        if layer not in self.spacings:
            raise TechLefError(f"{self.path}: LAYER {layer} gives no SPACING")
        return self.spacings[layer]


def read(path) -> TechLef:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TechLefError(f"{path}: {error.strerror}") from None
    text = re.sub(r"#[^\n]*", "", text)

    vias = {}
    for match in VIA_BLOCK.finditer(text):
        name, shapes, layer = match.group(1), {}, None
        for words in _statements(match.group(2)):
            if words[0] == "LAYER" and len(words) == 2:
                layer = words[1]
                shapes.setdefault(layer, [])
            elif words[0] == "RECT" and len(words) == 5 and layer is not None:
                x0, y0, x1, y1 = (_number(path, word, f"VIA {name}") for word in words[1:])
                shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            else:
                raise TechLefError(f"{path}: VIA {name}: can't read {' '.join(words)!r}")
        vias[name] = shapes

    spacings = {}
    for match in LAYER_BLOCK.finditer(text):
        name, found = match.group(1), []
        for words in _statements(match.group(2)):
            if words[0] == "SPACING" and len(words) == 2:
                found.append(_number(path, words[1], f"LAYER {name}"))
            elif words[0] == "SPACINGTABLE":
                # the first WIDTH row's first entry is the spacing of the narrowest wires
                if "WIDTH" not in words or len(words) < words.index("WIDTH") + 3:
                    raise TechLefError(f"{path}: LAYER {name}: can't read its SPACINGTABLE")
                found.append(_number(path, words[words.index("WIDTH") + 2], f"LAYER {name}"))
        if found:
            spacings[name] = min(found)

    if not vias and not spacings:
        raise TechLefError(f"{path}: no LAYER or VIA block, so this is no tech LEF")
    return TechLef(path, vias, spacings)
