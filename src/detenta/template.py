"""The 12-track template, in um on the 5 nm grid."""

import math

import gdsfactory as gf

from detenta.layers import LAYER, activate, li1_xs, met1_xs, met2_xs

GRID = 0.005
CROSS_SECTIONS = {"li1": li1_xs, "met1": met1_xs, "met2": met2_xs}

# site and rows
SITE_WIDTH = 0.46
HEIGHT = 4.08
TRACK_PITCH_Y = 0.34
TRACK_OFFSET_Y = 0.17
TRACK_PITCH_X = 0.46
TRACK_OFFSET_X = 0.23

# supply rails, centred on the bottom (VGND) and top (VPWR) edges
RAIL_MET1_WIDTH = 0.48
RAIL_LI1_WIDTH = 0.17
SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")

# device rows: the nMOS row and the pMOS row hold diffusion of at most these heights
NMOS_ROW = (0.24, 0.76)
PMOS_ROW = (2.50, 3.84)

# wells and implants
WELL_EDGE = 1.70
NWELL_TOP = HEIGHT + 0.19
NWELL_SIDE = 0.19
LVTN_STRIPE = (0.0, 1.10)
NPC_STRIPE = (1.00, 2.40)

# Implants run IMPLANT_OVERHANG past both rails, as in the kit's cells. A tap keeps the logic
# cells' implant on a band that wide either side of each rail, and its ptap's psdm ends and its
# ntap's nsdm starts at TAP_IMPLANT.
IMPLANT_OVERHANG = 0.19
TAP_HEIGHT = 0.56
IMPLANT_TAP_ENCLOSURE = 0.125
TAP_IMPLANT = (IMPLANT_OVERHANG + 2 * IMPLANT_TAP_ENCLOSURE + TAP_HEIGHT,
               HEIGHT - IMPLANT_OVERHANG - 2 * IMPLANT_TAP_ENCLOSURE - TAP_HEIGHT)

# gate contact rows between the device rows (licon centres, on the track grid)
PAD_ROWS = (1.19, 1.53, 1.87, 2.21)

# device and contact rules used by the drawing helpers (sky130 periphery rules)
GATE_LENGTH = 0.15
POLY_ENDCAP = 0.13
DIFF_EXTENSION = 0.25
POLY_DIFF_SPACE = 0.075
LICON = 0.17
LICON_SPACE = 0.17
LICON_DIFF_ENCLOSURE = 0.04
LICON_DIFF_ENCLOSURE_END = 0.06
LICON_POLY_ENCLOSURE = 0.05
LICON_POLY_ENCLOSURE_END = 0.08
LI_LICON_ENCLOSURE_END = 0.08
LI_SPACE = 0.17
MCON = 0.17
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_ENCLOSURE_END = 0.06
TAP_LICON_ENCLOSURE = 0.12


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def track_x(index: int) -> float:
    return snap(TRACK_OFFSET_X + index * TRACK_PITCH_X)


def track_y(index: int) -> float:
    return snap(TRACK_OFFSET_Y + index * TRACK_PITCH_Y)


def diffusion_step(wide_gate: float, narrow_gate: float) -> float:
    """Where a diffusion strip steps down between the gate columns of a wider and a narrower device.

    The wider device's diffusion must run DIFF_EXTENSION past its gate (poly.7), and the
    narrower device's gate, which leaves its own diffusion there, must keep POLY_DIFF_SPACE
    from the wider part (poly.4). The step is placed midway between the two limits.
    """
    half = GATE_LENGTH / 2
    if wide_gate < narrow_gate:
        low, high = wide_gate + half + DIFF_EXTENSION, narrow_gate - half - POLY_DIFF_SPACE
    else:
        low, high = narrow_gate + half + POLY_DIFF_SPACE, wide_gate - half - DIFF_EXTENSION
    low, high = snap(low), snap(high)
    if high < low:
        raise ValueError(f"gates at {wide_gate} and {narrow_gate} are too close for a diffusion step "
                         f"({DIFF_EXTENSION} um past one gate and {POLY_DIFF_SPACE} um from the other)")
    return snap((low + high) / 2)


def nmos(width: float) -> tuple[float, float]:
    """nMOS diffusion sits on the bottom of its row."""
    return (NMOS_ROW[0], snap(NMOS_ROW[0] + width))


def pmos(width: float) -> tuple[float, float]:
    """pMOS diffusion hangs from the top of its row."""
    return (snap(PMOS_ROW[1] - width), PMOS_ROW[1])


def one_licon(span) -> tuple[float, float]:
    """The middle of a diffusion span, long enough for a single licon."""
    middle = (span[0] + span[1]) / 2
    half = LICON / 2 + LICON_DIFF_ENCLOSURE_END
    return (snap(middle - half), snap(middle + half))


def on_pin_grid(x: float, y: float) -> bool:
    ix = (x - TRACK_OFFSET_X) / TRACK_PITCH_X
    iy = (y - TRACK_OFFSET_Y) / TRACK_PITCH_Y
    return abs(ix - round(ix)) < 1e-6 and abs(iy - round(iy)) < 1e-6


class CellLayout:
    """A cell being drawn: a gdsfactory component with the template around it."""

    def __init__(self, name: str, sites: int, kind: str = "logic"):
        if sites < 1 or int(sites) != sites:
            raise ValueError(f"{name}: width must be a whole number of sites, got {sites}")
        if kind not in ("logic", "tap", "fill"):
            raise ValueError(f"{name}: unknown cell kind {kind!r}")
        activate()
        self.name = name
        self.sites = int(sites)
        self.width = snap(self.sites * SITE_WIDTH)
        self.kind = kind
        # a cell drawn again in the same process replaces the earlier one
        existing = gf.kcl.layout.cell(name)
        if existing is not None:
            gf.kcl.layout.delete_cell(existing.cell_index())
        self.component = gf.Component(name)
        self.pins = []
        self._template()

    # drawing primitives

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"{self.name}: empty rectangle on {layer} at ({x0}, {y0})")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def wire(self, layer_name, points, width=None):
        """A route through points, drawn with the layer's own cross-section.

        The ends stop at the first and last point, so they should land on a pad.
        """
        xs = CROSS_SECTIONS[layer_name](width) if width else CROSS_SECTIONS[layer_name]()
        path = gf.Path([(snap(x), snap(y)) for x, y in points])
        self.component << gf.path.extrude(path, xs)

    # template

    def _template(self):
        w, h = self.width, HEIGHT
        self.rect(LAYER.standardc, 0, 0, w, h)
        self.rect(LAYER.boundary, 0, 0, w, h)

        # rails: met1 over li1, joined by mcons on the track positions
        half = RAIL_MET1_WIDTH / 2
        li_half = RAIL_LI1_WIDTH / 2
        for y in (0.0, h):
            self.rect(LAYER.met1, 0, y - half, w, y + half)
            self.rect(LAYER.li1, 0, y - li_half, w, y + li_half)
            for i in range(self.sites):
                x = track_x(i)
                self.rect(LAYER.mcon, x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        self.pin("VGND", 0, -half, w, half, layer="met1", check_grid=False)
        self.pin("VPWR", 0, h - half, w, h + half, layer="met1", check_grid=False)

        # wells and implants
        self.rect(LAYER.nwell, -NWELL_SIDE, WELL_EDGE, w + NWELL_SIDE, NWELL_TOP)
        if self.kind == "tap":
            # Each tap gets the opposite implant in a box of its own, and the stripes run on
            # between and across both rails, so that no two implant corners meet at a point,
            # not even where two taps meet corner to corner in neighbouring rows.
            band = IMPLANT_OVERHANG
            self.rect(LAYER.nsdm, 0, -band, w, band)
            self.rect(LAYER.psdm, 0, band, w, TAP_IMPLANT[0])
            self.rect(LAYER.nsdm, 0, TAP_IMPLANT[0], w, WELL_EDGE)
            self.rect(LAYER.psdm, 0, WELL_EDGE, w, TAP_IMPLANT[1])
            self.rect(LAYER.nsdm, 0, TAP_IMPLANT[1], w, h - band)
            self.rect(LAYER.psdm, 0, h - band, w, h + band)
        else:
            self.rect(LAYER.nsdm, 0, -IMPLANT_OVERHANG, w, WELL_EDGE)
            self.rect(LAYER.psdm, 0, WELL_EDGE, w, h + IMPLANT_OVERHANG)
            self.rect(LAYER.lvtn, 0, LVTN_STRIPE[0], w, LVTN_STRIPE[1])
            self.rect(LAYER.npc, 0, NPC_STRIPE[0], w, NPC_STRIPE[1])

            # body pins: VPB on the nwell and VNB on the substrate under the nMOS row
            x = track_x(0)
            self.pin("VPB", x - 0.085, 3.23 - 0.085, x + 0.085, 3.23 + 0.085, layer="nwell", check_grid=False)
            self.pin("VNB", x - 0.085, 0.51 - 0.085, x + 0.085, 0.51 + 0.085, layer="pwell", check_grid=False)

    # devices

    def gate(self, x, y0, y1):
        """A poly gate column of GATE_LENGTH centred on x from y0 to y1."""
        self.rect(LAYER.poly, x - GATE_LENGTH / 2, y0, x + GATE_LENGTH / 2, y1)

    def diffusion(self, x0, x1, y0, y1):
        self.rect(LAYER.diff, x0, y0, x1, y1)

    def licons(self, x, y0, y1, enclosure_end=LICON_DIFF_ENCLOSURE_END):
        """A column of licons inside [y0, y1], returning the li extent that covers them."""
        span = (y1 - y0) - 2 * enclosure_end
        count = max(1, int(math.floor((span - LICON) / (LICON + LICON_SPACE) + 1e-9)) + 1)
        used = count * LICON + (count - 1) * LICON_SPACE
        start = snap((y0 + y1) / 2 - used / 2)
        for k in range(count):
            yb = start + k * (LICON + LICON_SPACE)
            self.rect(LAYER.licon1, x - LICON / 2, yb, x + LICON / 2, yb + LICON)
        return start, snap(start + used)

    def diff_contact(self, x, y0, y1, li_to=None):
        """Licons on diffusion between y0 and y1, with li over them.

        li_to extends the li strip to a y value, such as a rail.
        """
        lo, hi = self.licons(x, y0, y1)
        top, bottom = hi + LI_LICON_ENCLOSURE_END, lo - LI_LICON_ENCLOSURE_END
        if li_to is not None:
            top, bottom = max(hi, li_to), min(lo, li_to)
        self.rect(LAYER.li1, x - LICON / 2, bottom, x + LICON / 2, top)
        if li_to is not None:
            # Magic's li.5 wants a strap to a rail to enclose its licons sideways too
            side = LICON / 2 + LI_LICON_ENCLOSURE_END
            self.rect(LAYER.li1, x - side, lo, x + side, hi)
        return lo, hi

    def poly_pad(self, x, y, gate_x=None, li="vertical"):
        """A licon on poly centred at (x, y), joined to the gate column at gate_x."""
        px = LICON / 2 + LICON_POLY_ENCLOSURE
        py = LICON / 2 + LICON_POLY_ENCLOSURE_END
        self.rect(LAYER.poly, x - px, y - py, x + px, y + py)
        if gate_x is not None and abs(gate_x - x) > 1e-9:
            self.rect(LAYER.poly, min(x, gate_x) - GATE_LENGTH / 2, y - py,
                      max(x, gate_x) + GATE_LENGTH / 2, y + py)
        self.rect(LAYER.licon1, x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        if li == "vertical":
            self.rect(LAYER.li1, x - LICON / 2, y - LICON / 2 - LI_LICON_ENCLOSURE_END,
                      x + LICON / 2, y + LICON / 2 + LI_LICON_ENCLOSURE_END)
        else:
            self.rect(LAYER.li1, x - LICON / 2 - LI_LICON_ENCLOSURE_END, y - LICON / 2,
                      x + LICON / 2 + LI_LICON_ENCLOSURE_END, y + LICON / 2)

    def mcon(self, x, y, met1="vertical"):
        """An mcon with its met1 landing; li must already cover it."""
        self.rect(LAYER.mcon, x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
        ex, ey = MET1_MCON_ENCLOSURE, MET1_MCON_ENCLOSURE_END
        if met1 != "vertical":
            ex, ey = ey, ex
        self.rect(LAYER.met1, x - MCON / 2 - ex, y - MCON / 2 - ey, x + MCON / 2 + ex, y + MCON / 2 + ey)

    def li(self, x0, y0, x1, y1):
        self.rect(LAYER.li1, x0, y0, x1, y1)

    def met1(self, x0, y0, x1, y1):
        self.rect(LAYER.met1, x0, y0, x1, y1)

    # pins

    def pin(self, name, x0, y0, x1, y1, layer="li1", check_grid=True, use="signal"):
        """A pin shape with its label at the centre.

        Signal pins sit on li1 and are centred on a crossing of the track grid.
        """
        if use not in ("signal", "clock"):
            raise ValueError(f"{self.name}: pin {name} has an unknown use {use!r}")
        cx, cy = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        if check_grid and not on_pin_grid(cx, cy):
            raise ValueError(f"{self.name}: pin {name} centre ({cx}, {cy}) is off the track grid")
        pin_layer = {"li1": LAYER.li1_pin, "met1": LAYER.met1_pin, "nwell": LAYER.nwell_pin,
                     "pwell": LAYER.pwell_pin}[layer]
        self.rect(pin_layer, x0, y0, x1, y1)
        self.component.add_label(name, position=(cx, cy), layer=pin_layer)
        self.pins.append({"name": name, "layer": layer, "use": use,
                          "box": (snap(x0), snap(y0), snap(x1), snap(y1))})

    def signal_pin(self, name, x, y, height=0.17, use="signal"):
        """A signal pin of li1 centred on the track crossing (x, y); li must cover it."""
        self.pin(name, x - LICON / 2, y - height / 2, x + LICON / 2, y + height / 2, use=use)

    def write_gds(self, path):
        """Write the cell flat and alone, without KLayout's context cell, which Magic can't read."""
        self.component.flatten()
        self.component.write_gds(path, with_metadata=False)
