"""sky130A layer map and routing cross-sections for the detenta cells."""

import gdsfactory as gf
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer


class Sky130Layers(LayerMap):
    nwell: Layer = (64, 20)
    nwell_label: Layer = (64, 5)
    nwell_pin: Layer = (64, 16)
    pwell_label: Layer = (64, 59)
    pwell_pin: Layer = (122, 16)
    diff: Layer = (65, 20)
    tap: Layer = (65, 44)
    poly: Layer = (66, 20)
    licon1: Layer = (66, 44)
    npc: Layer = (95, 20)
    li1: Layer = (67, 20)
    li1_label: Layer = (67, 5)
    li1_pin: Layer = (67, 16)
    mcon: Layer = (67, 44)
    met1: Layer = (68, 20)
    met1_label: Layer = (68, 5)
    met1_pin: Layer = (68, 16)
    via: Layer = (68, 44)
    met2: Layer = (69, 20)
    met2_label: Layer = (69, 5)
    met2_pin: Layer = (69, 16)
    nsdm: Layer = (93, 44)
    psdm: Layer = (94, 20)
    lvtn: Layer = (125, 44)
    standardc: Layer = (81, 4)
    boundary: Layer = (235, 4)


LAYER = Sky130Layers

# metal drawn width and the layer's minimum
WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14}


def li1_xs(width: float = WIDTH["li1"]):
    return gf.cross_section.cross_section(width=width, layer=LAYER.li1)


def met1_xs(width: float = WIDTH["met1"]):
    return gf.cross_section.cross_section(width=width, layer=LAYER.met1)


def met2_xs(width: float = WIDTH["met2"]):
    return gf.cross_section.cross_section(width=width, layer=LAYER.met2)


_pdk = None


def activate():
    """Activate our own gdsfactory PDK.

    The machine exports PDK=sky130A for the kit's tools, and gdsfactory takes
    that variable as a Python module to import unless a PDK is already active.
    """
    global _pdk
    if _pdk is None:
        _pdk = gf.Pdk(
            name="detenta",
            layers=LAYER,
            cross_sections={"li1": li1_xs, "met1": met1_xs, "met2": met2_xs},
        )
        _pdk.activate()
    return _pdk
