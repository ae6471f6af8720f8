"""dlp_1: pulsed latch, transparent while GATE is high."""

from detenta.layers import LAYER, WIDTH
from detenta.template import (
    GATE_LENGTH,
    HEIGHT,
    LI_LICON_ENCLOSURE_END,
    LI_SPACE,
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
    snap,
    track_x,
    track_y,
)

NMOS_WIDTH = 0.42
PMOS_WIDTH = 1.05
GROUND_RAIL_Y = 0.0

# nMOS at the bottom of its row, pMOS at the top of its own
NMOS_DIFF = (NMOS_ROW[0], NMOS_ROW[0] + NMOS_WIDTH)
PMOS_DIFF = (PMOS_ROW[1] - PMOS_WIDTH, PMOS_ROW[1])
DIFF_END = LICON / 2 + LICON_DIFF_ENCLOSURE

# pin tracks
Q_TRACK = track_x(0)
D_TRACK = track_x(7)
GATE_TRACK = track_x(8)

# output and storage inverters
Q_CONTACT = 0.27
OUTPUT_GATE = 0.50
LEFT_SUPPLY = 0.73
STORAGE_GATE = 0.96
Y_CONTACT = 1.19

# feedback and input clocked inverters, then the GATE inverter
MIDDLE_SUPPLY = 1.71
FEEDBACK_GATE = 1.94
FEEDBACK_CLOCK = 2.45
X_CONTACT = 2.70
INPUT_CLOCK = 2.95
D_GATE = D_TRACK
RIGHT_SUPPLY = 3.70
INVERTER_GATE = 3.95
GATE_N_CONTACT = snap(GATE_TRACK + LICON + LI_SPACE)

ROW_1, ROW_2, ROW_3, ROW_4 = PAD_ROWS
PAD_HALF_HEIGHT = LICON / 2 + LICON_POLY_ENCLOSURE_END
HALF_LI = LICON / 2

# li under the pMOS contacts, free across the whole cell
PMOS_CHANNEL = track_y(7)

# poly link between the two gate_n stubs, midway between the pad rows it passes
JUMPER_Y = snap((ROW_2 + ROW_3) / 2)

# GATE's run lies between two track rows, so the router finds no GATE crossing on D's track
GATE_RUN_Y = snap((ROW_1 + ROW_2) / 2)

# pin bars, centred on their tracks
Q_BAR_HALF_WIDTH = Q_CONTACT + HALF_LI - Q_TRACK
GATE_BAR_BOTTOM = ROW_1 - HALF_LI - LI_LICON_ENCLOSURE_END
GATE_BAR_TOP = snap(2 * ROW_2 - GATE_BAR_BOTTOM)

# storage node on met1
X_NMOS_MCON_Y = 0.53
X_PMOS_MCON_Y = 3.06
X_ROUTE_Y = 0.85
X_ROUTE_WIDTH = MCON + 2 * MET1_MCON_ENCLOSURE
HALF_MET1 = WIDTH["met1"] / 2
LANDING_HALF_WIDTH = MCON / 2 + MET1_MCON_ENCLOSURE_END


def layout():
    cell = CellLayout("dlp_1", sites=10)

    # diffusion strips
    for left, right in ((Q_CONTACT, Y_CONTACT), (MIDDLE_SUPPLY, GATE_N_CONTACT)):
        cell.diffusion(left - DIFF_END, right + DIFF_END, *NMOS_DIFF)
        cell.diffusion(left - DIFF_END, right + DIFF_END, *PMOS_DIFF)

    n_bottom = NMOS_DIFF[0] - POLY_ENDCAP
    p_top = PMOS_DIFF[1] + POLY_ENDCAP

    # gates through both rows
    for x in (OUTPUT_GATE, STORAGE_GATE, FEEDBACK_GATE, D_GATE, INVERTER_GATE):
        cell.gate(x, n_bottom, p_top)

    # GATE stubs of the clocked inverters
    cell.gate(FEEDBACK_CLOCK, ROW_4, p_top)
    cell.gate(INPUT_CLOCK, n_bottom, ROW_1)

    # gate_n stubs, joined by a poly jumper that passes under GATE's li
    jumper_low = JUMPER_Y - GATE_LENGTH / 2
    jumper_high = JUMPER_Y + GATE_LENGTH / 2
    cell.gate(FEEDBACK_CLOCK, n_bottom, jumper_high)
    cell.gate(INPUT_CLOCK, jumper_low, p_top)
    cell.rect(LAYER.poly, FEEDBACK_CLOCK - GATE_LENGTH / 2, jumper_low,
              INPUT_CLOCK + GATE_LENGTH / 2, jumper_high)

    # gate pads
    cell.poly_pad(LEFT_SUPPLY, ROW_1, gate_x=OUTPUT_GATE)
    cell.rect(LAYER.poly, OUTPUT_GATE - GATE_LENGTH / 2, ROW_1 - PAD_HALF_HEIGHT,
              STORAGE_GATE + GATE_LENGTH / 2, ROW_1 + PAD_HALF_HEIGHT)
    cell.poly_pad(FEEDBACK_GATE, ROW_2)
    cell.poly_pad(FEEDBACK_CLOCK, ROW_4)
    cell.poly_pad(INPUT_CLOCK, ROW_1, li="horizontal")
    cell.poly_pad(INPUT_CLOCK, ROW_4)
    cell.poly_pad(D_GATE, ROW_3, li="horizontal")
    cell.poly_pad(GATE_TRACK, ROW_1, gate_x=INVERTER_GATE)

    # diffusion contacts, supply columns strapped to the rails
    for x in (LEFT_SUPPLY, MIDDLE_SUPPLY, RIGHT_SUPPLY):
        cell.diff_contact(x, *NMOS_DIFF, li_to=GROUND_RAIL_Y)
        cell.diff_contact(x, *PMOS_DIFF, li_to=HEIGHT)
    contacts = {}
    for x in (Q_CONTACT, Y_CONTACT, X_CONTACT, GATE_N_CONTACT):
        contacts[x] = cell.diff_contact(x, *NMOS_DIFF) + cell.diff_contact(x, *PMOS_DIFF)

    # Q bar
    n_low, _, _, p_high = contacts[Q_CONTACT]
    cell.li(Q_TRACK - Q_BAR_HALF_WIDTH, n_low - LI_LICON_ENCLOSURE_END,
            Q_TRACK + Q_BAR_HALF_WIDTH, p_high + LI_LICON_ENCLOSURE_END)

    # y strap to the feedback gate
    _, n_high, p_low, _ = contacts[Y_CONTACT]
    cell.li(Y_CONTACT - HALF_LI, n_high, Y_CONTACT + HALF_LI, p_low)
    cell.li(Y_CONTACT - HALF_LI, ROW_2 - HALF_LI, FEEDBACK_GATE + HALF_LI, ROW_2 + HALF_LI)

    # GATE: pin bar, run over the input nMOS pad and up to the feedback pMOS pad
    cell.li(GATE_TRACK - HALF_LI, GATE_BAR_BOTTOM, GATE_TRACK + HALF_LI, GATE_BAR_TOP)
    cell.li(FEEDBACK_CLOCK - HALF_LI, GATE_RUN_Y - HALF_LI, GATE_TRACK + HALF_LI, GATE_RUN_Y + HALF_LI)
    cell.li(FEEDBACK_CLOCK - HALF_LI, GATE_RUN_Y - HALF_LI, FEEDBACK_CLOCK + HALF_LI, ROW_4)

    # gate_n: strap, channel under the pMOS contacts, input pMOS pad
    _, n_high, p_low, _ = contacts[GATE_N_CONTACT]
    cell.li(GATE_N_CONTACT - HALF_LI, n_high, GATE_N_CONTACT + HALF_LI, p_low)
    cell.li(INPUT_CLOCK - HALF_LI, PMOS_CHANNEL - HALF_LI, GATE_N_CONTACT + HALF_LI, PMOS_CHANNEL + HALF_LI)
    cell.li(INPUT_CLOCK - HALF_LI, ROW_4, INPUT_CLOCK + HALF_LI, PMOS_CHANNEL)

    # x: met1 from both contacts to the output and storage gate pad
    cell.mcon(X_CONTACT, X_NMOS_MCON_Y, met1="horizontal")
    cell.mcon(X_CONTACT, X_PMOS_MCON_Y)
    cell.mcon(LEFT_SUPPLY, ROW_1)
    cell.wire("met1", [(X_CONTACT, X_NMOS_MCON_Y), (X_CONTACT, X_PMOS_MCON_Y)])
    cell.wire("met1", [(X_CONTACT, X_ROUTE_Y), (LEFT_SUPPLY, X_ROUTE_Y), (LEFT_SUPPLY, ROW_1)],
              width=X_ROUTE_WIDTH)

    # fill the landing up to the route, because the notch between them is narrower than the met1 spacing
    cell.met1(X_CONTACT - LANDING_HALF_WIDTH, X_NMOS_MCON_Y,
              X_CONTACT + LANDING_HALF_WIDTH, X_ROUTE_Y + HALF_MET1)

    # pins
    cell.signal_pin("Q", Q_TRACK, ROW_2)
    cell.signal_pin("D", D_TRACK, ROW_3)
    cell.signal_pin("GATE", GATE_TRACK, ROW_2, use="clock")
    return cell
