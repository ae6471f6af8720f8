"""dlp_1: pulsed latch, transparent while GATE is high."""

from detenta.layers import LAYER
from detenta.template import (
    GATE_LENGTH,
    HEIGHT,
    LICON,
    NMOS_ROW,
    PAD_ROWS,
    PMOS_ROW,
    POLY_ENDCAP,
    CellLayout,
    track_x,
)

WN = 0.42
WP = 1.05

# nMOS at the bottom of its row, pMOS at the top of its own
N_DIFF = (NMOS_ROW[0], NMOS_ROW[0] + WN)
P_DIFF = (PMOS_ROW[1] - WP, PMOS_ROW[1])

# contact (c) and gate (g) columns, left to right
C_Q, G_X1, C_PWR1, G_X2, C_Y = 0.27, 0.50, 0.73, 0.96, 1.19
C_PWR2, G_Y, G_S2, C_X, G_S1, G_D, C_PWR3, G_GATE, C_GB = 1.71, 1.94, 2.45, 2.70, 2.95, 3.46, 3.70, 3.95, 4.18

R1, R2, R3, R4 = PAD_ROWS
DIFF_END = 0.125

# mcon heights on the contact columns
N_MCON_Y = 0.53
X_P_MCON_Y = 3.06
GB_MET1_Y = 3.57
X_MET1_Y = 0.85

HALF_LI = LICON / 2
HALF_M1 = 0.07


def layout():
    cell = CellLayout("dlp_1", sites=10)

    # diffusion: output and storage inverters, then the two clocked inverters and the gate inverter
    for x0, x1 in ((C_Q - DIFF_END, C_Y + DIFF_END), (C_PWR2 - DIFF_END, C_GB + DIFF_END)):
        cell.diffusion(x0, x1, *N_DIFF)
        cell.diffusion(x0, x1, *P_DIFF)

    n_bottom = N_DIFF[0] - POLY_ENDCAP
    p_top = P_DIFF[1] + POLY_ENDCAP

    # gates that run through both rows
    for x in (G_X1, G_X2, G_Y, G_D, G_GATE):
        cell.gate(x, n_bottom, p_top)

    # clocked devices: each column is cut between its nMOS and its pMOS pad
    cell.gate(G_S2, n_bottom, R2)
    cell.gate(G_S2, R4, p_top)
    cell.gate(G_S1, n_bottom, R1)
    cell.gate(G_S1, R3, p_top)

    # gate pads
    s2n = (2.36, R2)
    s1p = (3.04, R3)
    cell.poly_pad(0.73, R1, gate_x=G_X1)
    cell.rect(LAYER.poly, G_X1 - GATE_LENGTH / 2, R1 - 0.165, G_X2 + GATE_LENGTH / 2, R1 + 0.165)
    cell.poly_pad(1.81, R2, gate_x=G_Y)
    cell.poly_pad(*s2n, gate_x=G_S2)
    cell.poly_pad(G_S2, R4, gate_x=G_S2, li="horizontal")
    cell.poly_pad(G_S1, R1, gate_x=G_S1, li="horizontal")
    cell.poly_pad(*s1p, gate_x=G_S1)
    cell.poly_pad(3.52, R3, gate_x=G_D, li="horizontal")
    cell.poly_pad(3.89, R1, gate_x=G_GATE)

    # diffusion contacts, supply columns strapped to the rails
    for x in (C_PWR1, C_PWR2, C_PWR3):
        cell.diff_contact(x, *N_DIFF, li_to=0.0)
        cell.diff_contact(x, *P_DIFF, li_to=HEIGHT)
    contacts = {}
    for x in (C_Q, C_Y, C_X, C_GB):
        n_lo, n_hi = cell.diff_contact(x, *N_DIFF)
        p_lo, p_hi = cell.diff_contact(x, *P_DIFF)
        contacts[x] = (n_lo, n_hi, p_lo, p_hi)

    # Q and Y: li straps from the nMOS to the pMOS contact
    for x in (C_Q, C_Y):
        n_lo, n_hi, p_lo, p_hi = contacts[x]
        cell.li(x - HALF_LI, n_hi, x + HALF_LI, p_lo)
    cell.li(0.145, R2 - HALF_LI, C_Q + HALF_LI, R2 + HALF_LI)
    cell.li(C_Y - HALF_LI, R2 - HALF_LI, 1.81 + HALF_LI, R2 + HALF_LI)

    # GATE: li from its own pad along R1, up beside the X column and over to the S2 pMOS pad
    cell.li(C_X - HALF_LI, R1 - HALF_LI, 3.89 + HALF_LI, R1 + HALF_LI)
    cell.li(C_X - HALF_LI, R1 - HALF_LI, C_X + HALF_LI, R4 + HALF_LI)
    cell.li(G_S2 - HALF_LI, R4 - HALF_LI, C_X + HALF_LI, R4 + HALF_LI)

    # X: met1 from both contacts to the pad of the storage and output inverters
    cell.mcon(C_X, N_MCON_Y, met1="horizontal")
    cell.mcon(C_X, X_P_MCON_Y)
    cell.mcon(0.73, R1)
    cell.wire("met1", [(C_X, N_MCON_Y), (C_X, X_P_MCON_Y)])
    cell.wire("met1", [(C_X, X_MET1_Y), (0.73, X_MET1_Y), (0.73, R1)], width=0.23)

    # a notch narrower than the met1 spacing would open between the landing and the route
    cell.met1(C_X - 0.145, N_MCON_Y, C_X + 0.145, X_MET1_Y + HALF_M1)

    # GB: met1 over the pMOS row to the two clocked-device pads
    cell.mcon(C_GB, N_MCON_Y, met1="horizontal")
    cell.mcon(C_GB, GB_MET1_Y, met1="horizontal")
    cell.mcon(*s2n)
    cell.mcon(*s1p)
    cell.wire("met1", [(C_GB, N_MCON_Y), (C_GB, GB_MET1_Y), (s2n[0], GB_MET1_Y), (s2n[0], s2n[1])])
    cell.wire("met1", [(s1p[0], GB_MET1_Y), (s1p[0], s1p[1])])

    # pins
    cell.signal_pin("Q", track_x(0), R2)
    cell.signal_pin("D", track_x(7), R3)
    cell.signal_pin("GATE", track_x(7), R1)
    return cell
