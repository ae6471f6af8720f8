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
    diffusion_step,
    nmos,
    one_licon,
    pmos,
    snap,
    track_x,
    track_y,
)

GROUND_RAIL_Y = 0.0
DIFF_END = LICON / 2 + LICON_DIFF_ENCLOSURE

# device widths (nMOS, pMOS), as in dlp_1.spice
OUTPUT = (0.42, 1.05)
STORAGE = (0.42, 0.63)
FEEDBACK = (0.63, 0.42)
INPUT = (0.42, 1.05)
INVERTER = (0.42, 1.05)

# pin tracks
Q_TRACK = track_x(0)
D_TRACK = track_x(7)
GATE_TRACK = track_x(8)

# output and storage inverters, with the gates 0.475 um apart to leave room for the pMOS step at LEFT_SUPPLY
Q_CONTACT = 0.27
OUTPUT_GATE = 0.495
LEFT_SUPPLY = 0.73
STORAGE_GATE = 0.97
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

# diffusion strips, left to right: end contact, gate columns with their devices, end contact
LEFT_STRIP = (Q_CONTACT, [(OUTPUT_GATE, OUTPUT), (STORAGE_GATE, STORAGE)], Y_CONTACT)
RIGHT_STRIP = (MIDDLE_SUPPLY,
               [(FEEDBACK_GATE, FEEDBACK), (FEEDBACK_CLOCK, FEEDBACK), (INPUT_CLOCK, INPUT),
                (D_GATE, INPUT), (INVERTER_GATE, INVERTER)],
               GATE_N_CONTACT)

# devices on either side of each contact column
CONTACT_DEVICES = {
    Q_CONTACT: (OUTPUT,),
    LEFT_SUPPLY: (OUTPUT, STORAGE),
    Y_CONTACT: (STORAGE,),
    MIDDLE_SUPPLY: (FEEDBACK,),
    X_CONTACT: (FEEDBACK, INPUT),
    RIGHT_SUPPLY: (INPUT, INVERTER),
    GATE_N_CONTACT: (INVERTER,),
}

# storage node on met1
X_NMOS_MCON_Y = 0.53
X_PMOS_MCON_Y = 3.06
X_ROUTE_Y = 0.85
X_ROUTE_WIDTH = MCON + 2 * MET1_MCON_ENCLOSURE
HALF_MET1 = WIDTH["met1"] / 2
LANDING_HALF_WIDTH = MCON / 2 + MET1_MCON_ENCLOSURE_END


def contact_span(x, row):
    """Diffusion extent at a contact column: the narrower of its devices, so the licons sit inside both."""
    width = min(device[row] for device in CONTACT_DEVICES[x])
    return nmos(width) if row == 0 else pmos(width)


def draw_strip(cell, strip, row):
    """One row of a strip, stepping down or up between gates of different width."""
    left, gates, right = strip
    span = nmos if row == 0 else pmos
    start = left - DIFF_END
    for (gate, device), (next_gate, next_device) in zip(gates, gates[1:]):
        width, next_width = device[row], next_device[row]
        if width == next_width:
            continue
        if width > next_width:
            step = diffusion_step(gate, next_gate)
        else:
            step = diffusion_step(next_gate, gate)
        cell.diffusion(start, step, *span(width))
        start = step
    cell.diffusion(start, right + DIFF_END, *span(gates[-1][1][row]))


def layout():
    cell = CellLayout("dlp_1", sites=10)

    # diffusion strips
    for strip in (LEFT_STRIP, RIGHT_STRIP):
        draw_strip(cell, strip, 0)
        draw_strip(cell, strip, 1)

    n_bottom = NMOS_ROW[0] - POLY_ENDCAP
    p_top = PMOS_ROW[1] + POLY_ENDCAP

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
        cell.diff_contact(x, *contact_span(x, 0), li_to=GROUND_RAIL_Y)
        cell.diff_contact(x, *contact_span(x, 1), li_to=HEIGHT)
    contacts = {}
    for x in (Q_CONTACT, X_CONTACT, GATE_N_CONTACT):
        contacts[x] = cell.diff_contact(x, *contact_span(x, 0)) + cell.diff_contact(x, *contact_span(x, 1))

    # y's pMOS contact takes one licon. Two would fill the 0.63 um diffusion, and their li would end
    # 0.135 um from VPWR's li, inside the 0.17 um li spacing.
    contacts[Y_CONTACT] = (cell.diff_contact(Y_CONTACT, *contact_span(Y_CONTACT, 0))
                           + cell.diff_contact(Y_CONTACT, *one_licon(contact_span(Y_CONTACT, 1))))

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

    # x: li from the pMOS licon down to its mcon, met1 from both contacts to the output and storage gate pad
    _, _, p_low, _ = contacts[X_CONTACT]
    cell.li(X_CONTACT - HALF_LI, X_PMOS_MCON_Y - MCON / 2, X_CONTACT + HALF_LI, p_low)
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
