"""dftspc_1: TSPC D flip-flop with keepers, rising edge."""

from detenta.layers import LAYER, WIDTH
from detenta.template import (
    GATE_LENGTH,
    HEIGHT,
    LI_LICON_ENCLOSURE_END,
    LICON,
    LICON_DIFF_ENCLOSURE,
    LICON_POLY_ENCLOSURE_END,
    MCON,
    MET1_MCON_ENCLOSURE,
    MET1_MCON_ENCLOSURE_END,
    NMOS_ROW,
    PAD_ROWS,
    PMOS_ROW,
    POLY_ENDCAP,
    CellLayout,
    diffusion_step,
    nmos,
    pmos,
    track_x,
)

DIFF_END = LICON / 2 + LICON_DIFF_ENCLOSURE
HALF_LI = LICON / 2
HALF_GATE = GATE_LENGTH / 2
PAD_HALF_HEIGHT = LICON / 2 + LICON_POLY_ENCLOSURE_END
HALF_MET1 = WIDTH["met1"] / 2

# A bar that meets a pad's li from the side is flush with the pad's end, so that no notch narrower
# than the li spacing is left between them.
PAD_LI_END = LICON / 2 + LI_LICON_ENCLOSURE_END
LANDING_HALF_WIDTH = MCON / 2 + MET1_MCON_ENCLOSURE
LANDING_HALF_HEIGHT = MCON / 2 + MET1_MCON_ENCLOSURE_END

# device widths, as in dftspc_1.spice; the x inverter's pMOS is as narrow as the keepers
NMOS = 0.42
STACK_NMOS = 0.63             # Mn2 and Mn3, and Mnkx beside Mn2
PMOS = 1.05
KEEPER_PMOS = 0.42

ROW_1, ROW_2, ROW_3, ROW_4 = PAD_ROWS

# Columns, left to right. The x inverter sits at the left edge, the output inverter at the right,
# and Mn2, Mpkx, Mn3 and Mp3 fill the two breaks of the nMOS row between them. Mpky closes the
# break of the pMOS row over Mn3, so that row is one strip.
XB_CONTACT = 0.295
X_GATE = 0.51                 # Mnxb, Mpxb
LEFT_SUPPLY = 0.725
MNS_GATE = 0.94               # nMOS only
D_GATE = 1.36                 # Mn1, Mp1
X_CONTACT = 1.60              # x on the nMOS side, a on the pMOS side
SPLIT_GATE = 1.84             # Mnkx (xb) below, Mp2 (CLK) above
B_CONTACT = 2.055
MN2_GATE = 2.27               # nMOS only, under x's pMOS contact
Y_CONTACT = 2.485
MPKX_GATE = 2.70              # pMOS only
MPKX_SUPPLY = 2.915
MN3_B = 3.005
MN3_GATE = 3.22               # Mn3 (CLK) below, Mpky (x) above
MN3_SUPPLY = 3.435            # VGND below, y of Mpky and Mp3 above
MP3_GATE = 3.695              # pMOS only, a diffusion step past Mpky
MP3_SUPPLY = 3.91
C_LEFT = 3.955
CLK_GATE = 4.17               # Mn4, Mpkq1
QN_CONTACT = 4.385            # qn on the nMOS side, k on the pMOS side
Q_GATE = 4.60                 # Mnkq, Mpkq2
C_RIGHT = 4.84                # c on the nMOS side, qn on the pMOS side
Y_GATE = 5.075                # Mn5, Mp4
RIGHT_SUPPLY = 5.29
QN_GATE = 5.505               # Mon, Mop
Q_CONTACT = 5.72

# Mns and Mn1 share an uncontacted node, yet their gates are 0.42 um apart, not 0.36 um, so that
# Mns's pad keeps the poly spacing from the D gate. The split gate's two pads leave D's pad no row
# two rows away from both, so the split gate is 0.48 um from the D gate, where pads in neighbouring
# rows keep the poly spacing.

# Mn2's gate is 0.43 um from Mnkx's, too close for a diffusion step at b, so Mnkx is as wide as Mn2
# and the first strip steps up between Mn1 and Mnkx, whose gates are 0.48 um apart. The wide nMOS
# reach y = 0.87 um. Every nMOS contact keeps the licon of a 0.42 um device.

# diffusion strips: (left contact, [(gate, width), ...], right contact)
NMOS_STRIPS = [
    (XB_CONTACT, [(X_GATE, NMOS), (MNS_GATE, NMOS), (D_GATE, NMOS), (SPLIT_GATE, STACK_NMOS),
                  (MN2_GATE, STACK_NMOS)], Y_CONTACT),
    (MN3_B, [(MN3_GATE, STACK_NMOS)], MN3_SUPPLY),
    (C_LEFT, [(CLK_GATE, NMOS), (Q_GATE, NMOS), (Y_GATE, NMOS), (QN_GATE, NMOS)], Q_CONTACT),
]
PMOS_STRIPS = [
    (XB_CONTACT, [(X_GATE, KEEPER_PMOS), (D_GATE, PMOS), (SPLIT_GATE, PMOS), (MPKX_GATE, KEEPER_PMOS),
                  (MN3_GATE, KEEPER_PMOS), (MP3_GATE, PMOS), (CLK_GATE, KEEPER_PMOS), (Q_GATE, KEEPER_PMOS),
                  (Y_GATE, PMOS), (QN_GATE, PMOS)], Q_CONTACT),
]

# contact columns; a pMOS contact takes the width of the narrower device beside it
NMOS_CONTACTS = [XB_CONTACT, X_CONTACT, B_CONTACT, Y_CONTACT, MN3_B, C_LEFT, QN_CONTACT, C_RIGHT, Q_CONTACT]
NMOS_SUPPLIES = [LEFT_SUPPLY, MN3_SUPPLY, RIGHT_SUPPLY]
PMOS_CONTACTS = [(XB_CONTACT, KEEPER_PMOS), (MN2_GATE, KEEPER_PMOS), (MN3_SUPPLY, KEEPER_PMOS),
                 (C_RIGHT, KEEPER_PMOS), (Q_CONTACT, PMOS)]
PMOS_SUPPLIES = [(LEFT_SUPPLY, KEEPER_PMOS), (MPKX_SUPPLY, KEEPER_PMOS), (MP3_SUPPLY, KEEPER_PMOS),
                 (RIGHT_SUPPLY, PMOS)]

# pin crossings
D_TRACK = track_x(2)
CLK_TRACK = track_x(8)
Q_TRACK = track_x(11)

# li and met1 off the track rows
XB_STRAP = (0.085, 0.255)     # along the left edge, clear of the x gate's pad
XB_LINK = (0.60, 1.45)        # xb's first mcon, low enough to keep the li spacing from the x gate's pad
X_ROUTE_Y = 0.68              # met1 over the nMOS row
X_MCON_X = 1.145
X_RAIL_X = 0.275
X_PAD_MCON_Y = 1.885          # above the row, to keep the met1 spacing from xb's landing
X_PMOS_Y = 3.21               # li under the pMOS contacts
Y_LINK_Y = 1.11
Y_MCONS = (1.50, 2.18)        # either side of the split gate's nMOS pad
Y_BEND_X = 2.825
Y_PMOS_Y = 2.895
Y_DROP_X = 4.87
X_LINK_Y = 2.59               # met1 from x's pMOS contact over y's li to Mpky's pad
CLK_ROUTE_Y = 1.97
CLK_BEND_X = 2.87             # clear of the met1 on Mpky's pad
QN_MCON_Y = 3.235
Q_MCON_Y = 0.85
NMOS_MCON_Y = 0.53


def draw_strip(cell, strip, span):
    """One row of a strip, stepping between gates of different width."""
    left, gates, right = strip
    start = left - DIFF_END
    for (gate, width), (next_gate, next_width) in zip(gates, gates[1:]):
        if width == next_width:
            continue
        step = diffusion_step(gate, next_gate) if width > next_width else diffusion_step(next_gate, gate)
        cell.diffusion(start, step, *span(width))
        start = step
    cell.diffusion(start, right + DIFF_END, *span(gates[-1][1]))


def layout():
    cell = CellLayout("dftspc_1", sites=13)
    n_bottom = NMOS_ROW[0] - POLY_ENDCAP
    p_top = PMOS_ROW[1] + POLY_ENDCAP

    # diffusion
    for strip in NMOS_STRIPS:
        draw_strip(cell, strip, nmos)
    for strip in PMOS_STRIPS:
        draw_strip(cell, strip, pmos)

    # gates through both rows
    for x in (X_GATE, D_GATE, CLK_GATE, Q_GATE, Y_GATE, QN_GATE):
        cell.gate(x, n_bottom, p_top)

    # gates in one row, each up or down to its pad
    cell.gate(MNS_GATE, n_bottom, ROW_1)
    cell.gate(SPLIT_GATE, n_bottom, ROW_1)
    cell.gate(SPLIT_GATE, ROW_4, p_top)
    cell.gate(MN2_GATE, n_bottom, ROW_2)
    cell.gate(MPKX_GATE, ROW_4, p_top)
    cell.gate(MN3_GATE, n_bottom, ROW_1)
    cell.gate(MN3_GATE, ROW_4, p_top)

    # Mp3 and the CLK gate joined on the fourth pad row by a poly block as tall as the pad between
    # them, because a pad on the bare strip would leave notches narrower than the poly spacing
    cell.gate(MP3_GATE, ROW_4, p_top)
    cell.rect(LAYER.poly, MP3_GATE - HALF_GATE, ROW_4 - PAD_HALF_HEIGHT, CLK_GATE + HALF_GATE,
              ROW_4 + PAD_HALF_HEIGHT)
    cell.poly_pad(CLK_TRACK, ROW_4)

    # gate pads
    cell.poly_pad(X_GATE, ROW_3)
    cell.poly_pad(MNS_GATE, ROW_1)
    cell.poly_pad(D_GATE, ROW_3)
    cell.poly_pad(SPLIT_GATE, ROW_1)
    cell.poly_pad(SPLIT_GATE, ROW_4)
    cell.poly_pad(MPKX_GATE, ROW_4)
    cell.poly_pad(MN3_GATE, ROW_1)
    cell.poly_pad(MN3_GATE, ROW_4)
    cell.poly_pad(Q_GATE, ROW_2, li="horizontal")
    cell.poly_pad(Y_GATE, ROW_4)
    cell.poly_pad(QN_GATE, ROW_1, li="horizontal")

    # Mn2's pad sits over y's nMOS contact, because the split gate's pads leave no row free beside it
    cell.poly_pad(Y_CONTACT, ROW_2, gate_x=MN2_GATE)

    # diffusion contacts
    n_span = nmos(NMOS)
    for x in NMOS_SUPPLIES:
        cell.diff_contact(x, *n_span, li_to=0.0)
    for x, width in PMOS_SUPPLIES:
        cell.diff_contact(x, *pmos(width), li_to=HEIGHT)
    contacts = {x: cell.diff_contact(x, *n_span) for x in NMOS_CONTACTS}
    p_contacts = {x: cell.diff_contact(x, *pmos(width)) for x, width in PMOS_CONTACTS}
    n_top = contacts[XB_CONTACT][1] + LI_LICON_ENCLOSURE_END
    narrow_bottom = p_contacts[XB_CONTACT][0] - LI_LICON_ENCLOSURE_END
    wide_bottom = p_contacts[Q_CONTACT][0] - LI_LICON_ENCLOSURE_END

    # xb: a strap along the left edge, then met1 over the D and x columns to the split gate's nMOS pad
    cell.li(XB_STRAP[0], contacts[XB_CONTACT][0] - LI_LICON_ENCLOSURE_END,
            XB_STRAP[1], p_contacts[XB_CONTACT][1] + LI_LICON_ENCLOSURE_END)
    cell.li(XB_STRAP[0], XB_LINK[1] - HALF_LI, XB_LINK[0] + HALF_LI, XB_LINK[1] + HALF_LI)
    cell.li(SPLIT_GATE - HALF_LI, ROW_1, SPLIT_GATE + HALF_LI, ROW_2 + HALF_LI)
    cell.mcon(*XB_LINK)
    cell.mcon(SPLIT_GATE, ROW_2)
    cell.wire("met1", [XB_LINK, (XB_LINK[0], ROW_2), (SPLIT_GATE, ROW_2)])

    # x: nMOS contact by met1 along the nMOS row and the left edge to the x gate's pad, then li under
    # the pMOS contacts to its pMOS contact and down to Mn2's pad
    cell.li(X_CONTACT - HALF_LI, n_top, X_CONTACT + HALF_LI, X_ROUTE_Y + HALF_LI)
    cell.li(X_MCON_X - HALF_LI, X_ROUTE_Y - HALF_LI, X_CONTACT + HALF_LI, X_ROUTE_Y + HALF_LI)
    cell.mcon(X_MCON_X, X_ROUTE_Y)
    cell.mcon(X_GATE, X_PAD_MCON_Y)
    cell.wire("met1", [(X_MCON_X, X_ROUTE_Y), (X_RAIL_X, X_ROUTE_Y), (X_RAIL_X, X_PAD_MCON_Y)])
    cell.met1(X_RAIL_X - HALF_MET1, X_PAD_MCON_Y - LANDING_HALF_HEIGHT, X_GATE + LANDING_HALF_WIDTH,
              X_PAD_MCON_Y + LANDING_HALF_HEIGHT)
    cell.li(X_GATE - HALF_LI, ROW_3, X_GATE + HALF_LI, X_PMOS_Y + HALF_LI)
    cell.li(X_GATE - HALF_LI, X_PMOS_Y - HALF_LI, MN2_GATE + HALF_LI, X_PMOS_Y + HALF_LI)
    cell.li(MN2_GATE - HALF_LI, ROW_2 + PAD_LI_END - LICON, MN2_GATE + HALF_LI, narrow_bottom)
    cell.li(MN2_GATE - HALF_LI, ROW_2 + PAD_LI_END - LICON, Y_CONTACT + HALF_LI, ROW_2 + PAD_LI_END)

    # x on to Mpky's pad by met1, over y's li
    cell.mcon(MN2_GATE, X_LINK_Y)
    cell.mcon(MN3_GATE, ROW_4)
    cell.wire("met1", [(MN2_GATE, X_LINK_Y), (MN3_GATE, X_LINK_Y), (MN3_GATE, ROW_4)])

    # y: Mns's pad by met1 over the split gate to the nMOS contact, then li up past Mpkx's pad, along
    # the pMOS row past the contact of Mpky and Mp3 and down to the pad of Mn5 and Mp4
    y_left, y_right = Y_MCONS
    cell.li(MNS_GATE - HALF_LI, Y_LINK_Y - HALF_LI, y_left + HALF_LI, Y_LINK_Y + HALF_LI)
    cell.mcon(y_left, Y_LINK_Y)
    cell.mcon(y_right, Y_LINK_Y)
    cell.wire("met1", [(y_left, Y_LINK_Y), (y_right, Y_LINK_Y)])
    cell.li(y_right - HALF_LI, Y_LINK_Y - HALF_LI, Y_BEND_X + HALF_LI, Y_LINK_Y + HALF_LI)
    cell.li(Y_CONTACT - HALF_LI, n_top, Y_CONTACT + HALF_LI, Y_LINK_Y + HALF_LI)
    cell.li(Y_BEND_X - HALF_LI, Y_LINK_Y - HALF_LI, Y_BEND_X + HALF_LI, ROW_4 + HALF_LI)
    cell.li(MPKX_GATE - HALF_LI, ROW_4 - HALF_LI, Y_BEND_X + HALF_LI, ROW_4 + HALF_LI)
    cell.li(MPKX_GATE - HALF_LI, ROW_4, MPKX_GATE + HALF_LI, Y_PMOS_Y + HALF_LI)
    cell.li(MPKX_GATE - HALF_LI, Y_PMOS_Y - HALF_LI, Y_DROP_X + HALF_LI, Y_PMOS_Y + HALF_LI)
    cell.li(Y_DROP_X - HALF_LI, ROW_4 + PAD_LI_END - LICON, Y_DROP_X + HALF_LI, Y_PMOS_Y)
    cell.li(Y_DROP_X - HALF_LI, ROW_4 + PAD_LI_END - LICON, Y_GATE + HALF_LI, ROW_4 + PAD_LI_END)
    cell.li(MN3_SUPPLY - HALF_LI, Y_PMOS_Y, MN3_SUPPLY + HALF_LI, narrow_bottom)

    # b and c: met1 over the nMOS row
    for left, right in ((B_CONTACT, MN3_B), (C_LEFT, C_RIGHT)):
        cell.mcon(left, NMOS_MCON_Y, met1="horizontal")
        cell.mcon(right, NMOS_MCON_Y, met1="horizontal")
        cell.wire("met1", [(left, NMOS_MCON_Y), (right, NMOS_MCON_Y)])

    # qn: nMOS contact to the output gate's pad along the first pad row, met1 up to the pMOS contact
    cell.li(QN_CONTACT - HALF_LI, n_top, QN_CONTACT + HALF_LI, ROW_1 + HALF_LI)
    cell.li(QN_CONTACT - HALF_LI, ROW_1 - HALF_LI, QN_GATE, ROW_1 + HALF_LI)
    cell.li(C_RIGHT - HALF_LI, QN_MCON_Y - HALF_LI, C_RIGHT + HALF_LI, narrow_bottom)
    cell.mcon(C_RIGHT, ROW_1)
    cell.mcon(C_RIGHT, QN_MCON_Y)
    cell.wire("met1", [(C_RIGHT, ROW_1), (C_RIGHT, QN_MCON_Y)])

    # Q: pMOS contact down to a bar on the second pad row to Mnkq's and Mpkq2's pad, nMOS contact by met1
    cell.li(Q_GATE, ROW_2 - HALF_LI, Q_CONTACT + HALF_LI, ROW_2 + HALF_LI)
    cell.li(Q_CONTACT - HALF_LI, ROW_2, Q_CONTACT + HALF_LI, wide_bottom)
    cell.li(Q_CONTACT - HALF_LI, n_top, Q_CONTACT + HALF_LI, Q_MCON_Y + HALF_LI)
    cell.mcon(Q_CONTACT, Q_MCON_Y)
    cell.mcon(Q_CONTACT, ROW_2)
    cell.wire("met1", [(Q_CONTACT, Q_MCON_Y), (Q_CONTACT, ROW_2)])

    # CLK: Mp2's pad by met1 down to Mn3's pad, then li along the first pad row and up to the strip's pad
    cell.li(SPLIT_GATE - HALF_LI, CLK_ROUTE_Y - HALF_LI, SPLIT_GATE + HALF_LI, ROW_4)
    cell.mcon(SPLIT_GATE, CLK_ROUTE_Y)
    cell.mcon(MN3_GATE, ROW_1)
    cell.wire("met1", [(SPLIT_GATE, CLK_ROUTE_Y), (CLK_BEND_X, CLK_ROUTE_Y), (CLK_BEND_X, ROW_1),
                       (MN3_GATE, ROW_1)])
    bar_bottom = ROW_1 - PAD_LI_END
    cell.li(MN3_GATE, bar_bottom, CLK_TRACK + HALF_LI, bar_bottom + LICON)
    cell.li(CLK_TRACK - HALF_LI, bar_bottom, CLK_TRACK + HALF_LI, ROW_4)

    # D: a bar from its pad to the crossing on D's track
    cell.li(D_TRACK - HALF_LI, ROW_3 - HALF_LI, D_GATE, ROW_3 + HALF_LI)

    # pins
    cell.signal_pin("D", D_TRACK, ROW_3)
    cell.signal_pin("CLK", CLK_TRACK, ROW_4, use="clock")
    cell.signal_pin("Q", Q_TRACK, ROW_2)
    return cell
