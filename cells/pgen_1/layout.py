"""pgen_1: one high pulse on PCLK for each rising edge of CLK."""

import math

from detenta.layers import LAYER
from detenta.template import (
    DIFF_EXTENSION,
    GATE_LENGTH,
    HEIGHT,
    LI_LICON_ENCLOSURE_END,
    LI_SPACE,
    LICON,
    LICON_DIFF_ENCLOSURE,
    LICON_POLY_ENCLOSURE,
    LICON_POLY_ENCLOSURE_END,
    NMOS_ROW,
    PAD_ROWS,
    PMOS_ROW,
    POLY_DIFF_SPACE,
    POLY_ENDCAP,
    SITE_WIDTH,
    TRACK_OFFSET_X,
    TRACK_PITCH_X,
    CellLayout,
    diffusion_step,
    nmos,
    one_licon,
    pmos,
    snap,
    track_x,
    track_y,
)

# delay stage pairs
PAIRS = 4

# device widths (nMOS, pMOS), as in pgen_1.spice, with the output stage in FINGERS fingers
STAGE = (0.42, 1.05)
LATE = (0.42, 1.05)
FINGER = (0.42, 1.05)
NAND = (0.63, 1.05)
FINGERS = 4

# rules the template leaves out
LICON_GATE_SPACE = 0.055
POLY_SPACE = 0.21
DIFF_SPACE = 0.27
EDGE_DIFF_CLEARANCE = 0.135

HALF_LI = LICON / 2
HALF_GATE = GATE_LENGTH / 2
DIFF_END = LICON / 2 + LICON_DIFF_ENCLOSURE
PAD_HALF_WIDTH = LICON / 2 + LICON_POLY_ENCLOSURE
PAD_HALF_HEIGHT = LICON / 2 + LICON_POLY_ENCLOSURE_END
PAD_LI_HALF_LENGTH = LICON / 2 + LI_LICON_ENCLOSURE_END
LI_PITCH = LICON + LI_SPACE

# column pitches along a strip
CONTACT_TO_GATE = snap(LICON / 2 + LICON_GATE_SPACE + HALF_GATE)
STACK_PITCH = snap(GATE_LENGTH + POLY_SPACE)
PAIR_SPAN = snap(4 * CONTACT_TO_GATE + STACK_PITCH)
FIRST_CONTACT = snap(EDGE_DIFF_CLEARANCE + DIFF_END)
STEP_SPREAD = snap(GATE_LENGTH + DIFF_EXTENSION + POLY_DIFF_SPACE)

# Each strip's output reaches the next strip's first gates through a poly pad in the break,
# under the next output's strap. The break is the diffusion spacing and the pad's li keeps the
# li spacing from the next contact. That leaves the pad 25 nm short of the poly spacing from the
# last gate before it, so the last gate of every pair steps back by LAST_GATE_STEP between the rows.
BREAK = snap(2 * DIFF_END + DIFF_SPACE)
INPUT_PAD_OFFSET = snap(BREAK - LI_PITCH)
LAST_GATE_STEP = snap(HALF_GATE + POLY_SPACE + PAD_HALF_WIDTH - INPUT_PAD_OFFSET - CONTACT_TO_GATE)
PAIR_PITCH = snap(PAIR_SPAN + BREAK)

# band rows
ROW_1, ROW_2, ROW_3, ROW_4 = PAD_ROWS
PMOS_CHANNEL = track_y(7)
FEED_Y = track_y(2)
CLK_ROUTE_Y = ROW_2
LATE_ROUTE_Y = ROW_3

# CLK bar on the second track, from its pad on the second pad row up to the pMOS contacts
CLK_TRACK = track_x(1)
CLK_PIN_Y = ROW_4
CLK_BAR = (ROW_2, snap(PMOS_CHANNEL + HALF_LI))

# The last contact sits one li pitch from the NAND's CLK gate instead of the usual contact
# spacing, because pulse_n's strap from it passes the CLK pad.
CLK_GATE_TO_END = LI_PITCH


def li_above(contact):
    return snap(contact[1] + LI_LICON_ENCLOSURE_END)


def li_below(contact):
    return snap(contact[0] - LI_LICON_ENCLOSURE_END)


def pair_columns(origin):
    """Output, the first stage's gates, the pMOS and nMOS supplies, the second stage's gates, output."""
    pmos_supply = snap(origin + 2 * CONTACT_TO_GATE)
    nmos_supply = snap(pmos_supply + STACK_PITCH)
    return {
        "first_output": origin,
        "first_gates": (snap(origin + CONTACT_TO_GATE), snap(origin + CONTACT_TO_GATE + STACK_PITCH)),
        "pmos_supply": pmos_supply,
        "nmos_supply": nmos_supply,
        "second_gates": (snap(pmos_supply + CONTACT_TO_GATE), snap(nmos_supply + CONTACT_TO_GATE)),
        "second_output": snap(origin + PAIR_SPAN),
    }


def tail_columns(origin):
    """late_n's inverter, the output fingers and the NAND, on one strip in each row."""
    inverter = snap(origin + CONTACT_TO_GATE)
    x = snap(inverter + CONTACT_TO_GATE)
    supplies, outputs, fingers = [x], [], []
    for finger in range(FINGERS):
        fingers.append(snap(x + CONTACT_TO_GATE))
        x = snap(x + 2 * CONTACT_TO_GATE)
        (outputs if finger % 2 == 0 else supplies).append(x)
    late_gate = snap(fingers[-1] + STEP_SPREAD)
    pulse_n = snap(late_gate + CONTACT_TO_GATE)
    clk_gate = snap(pulse_n + CONTACT_TO_GATE)
    return {
        "late_n": origin, "inverter": inverter, "supplies": supplies, "outputs": outputs,
        "fingers": fingers, "late_gate": late_gate, "pulse_n": pulse_n, "clk_gate": clk_gate,
        "end": snap(clk_gate + CLK_GATE_TO_END),
    }


def pclk_link(tail):
    """Ends of PCLK's link under the pMOS contacts, centred on a vertical track."""
    leftmost, left_limit = tail["late_n"] + HALF_LI + LI_SPACE, tail["outputs"][0] - HALF_LI
    right_limit, rightmost = tail["outputs"][-1] + HALF_LI, tail["pulse_n"] - HALF_LI - LI_SPACE
    index = math.ceil(((leftmost + right_limit) / 2 - TRACK_OFFSET_X) / TRACK_PITCH_X - 1e-6)
    track = track_x(index)
    if track > (left_limit + rightmost) / 2:
        raise ValueError(f"no track between {leftmost} and {rightmost} for PCLK's pin")
    right = max(right_limit, 2 * track - left_limit)
    return track, snap(2 * track - right), snap(right)


def layout():
    pairs = [pair_columns(snap(FIRST_CONTACT + pair * PAIR_PITCH)) for pair in range(PAIRS)]
    last_output = pairs[-1]["second_output"]
    tail = tail_columns(snap(last_output + BREAK))
    right = tail["end"] + DIFF_END + EDGE_DIFF_CLEARANCE
    cell = CellLayout("pgen_1", sites=math.ceil(right / SITE_WIDTH - 1e-6))

    n_bottom = snap(NMOS_ROW[0] - POLY_ENDCAP)
    p_top = snap(PMOS_ROW[1] + POLY_ENDCAP)
    n_stage, p_stage = nmos(STAGE[0]), pmos(STAGE[1])

    def gate_strip(left_gate, right_gate, y):
        cell.rect(LAYER.poly, left_gate - HALF_GATE, y - PAD_HALF_HEIGHT,
                  right_gate + HALF_GATE, y + PAD_HALF_HEIGHT)

    def input_pad(previous_output, last_gate):
        """The previous strip's output into the gates up to last_gate, under the next contact's strap."""
        pad = snap(previous_output + INPUT_PAD_OFFSET)
        cell.poly_pad(pad, ROW_2, gate_x=last_gate)
        cell.li(previous_output, ROW_2 - PAD_LI_HALF_LENGTH, pad, ROW_2 + PAD_LI_HALF_LENGTH)

    def strap(x, contact_n, contact_p):
        cell.li(x - HALF_LI, li_above(contact_n), x + HALF_LI, li_below(contact_p))

    # delay chain
    previous_output = None
    for pair in pairs:
        first, second = pair["first_output"], pair["second_output"]
        first_gate, nmos_stack_gate = pair["first_gates"]
        pmos_stack_gate, last_gate = pair["second_gates"]
        for span in (n_stage, p_stage):
            cell.diffusion(first - DIFF_END, second + DIFF_END, *span)

        # The gates that cross one row only are 70 nm apart, so each ends on a pad row of its
        # own, the second and the fourth, to keep the poly spacing between them.
        cell.gate(first_gate, n_bottom, p_top)
        cell.gate(nmos_stack_gate, n_bottom, ROW_2)
        cell.gate(pmos_stack_gate, ROW_4, p_top)

        # The last gate steps back from the break above the nMOS endcap. Its parts overlap by a
        # gate length, because a bare step narrows the poly below its width across the corner.
        step_y = snap(n_stage[1] + POLY_ENDCAP)
        cell.gate(last_gate, n_bottom, snap(step_y + GATE_LENGTH))
        cell.gate(snap(last_gate - LAST_GATE_STEP), step_y, ROW_4)
        cell.gate(last_gate, ROW_4, p_top)

        cell.diff_contact(pair["nmos_supply"], *n_stage, li_to=0.0)
        cell.diff_contact(pair["pmos_supply"], *p_stage, li_to=HEIGHT)
        strap(first, cell.diff_contact(first, *n_stage), cell.diff_contact(first, *p_stage))
        strap(second, cell.diff_contact(second, *n_stage), cell.diff_contact(second, *p_stage))

        # first stage: CLK's pad on the first pair, the previous pair's output after it
        if previous_output is None:
            cell.poly_pad(CLK_TRACK, ROW_2)
            gate_strip(first_gate, nmos_stack_gate, ROW_2)
            cell.li(CLK_TRACK - HALF_LI, CLK_BAR[0], CLK_TRACK + HALF_LI, CLK_BAR[1])
        else:
            input_pad(previous_output, nmos_stack_gate)

        # second stage: pad between its gates on the fourth pad row, fed from the first output
        # along a track below the pad rows, which passes under CLK's pad on the first pair
        pad = snap((pmos_stack_gate + last_gate) / 2)
        cell.poly_pad(pad, ROW_4)
        gate_strip(pmos_stack_gate, last_gate, ROW_4)
        cell.li(first - HALF_LI, FEED_Y - HALF_LI, pad + HALF_LI, FEED_Y + HALF_LI)
        cell.li(pad - HALF_LI, FEED_Y, pad + HALF_LI, ROW_4)
        previous_output = second

    # tail diffusion: the nMOS strip steps up between the last finger and the NAND
    late_n, inverter, late_gate = tail["late_n"], tail["inverter"], tail["late_gate"]
    pulse_n, clk_gate, end = tail["pulse_n"], tail["clk_gate"], tail["end"]
    step = diffusion_step(late_gate, tail["fingers"][-1])
    cell.diffusion(late_n - DIFF_END, step, *nmos(FINGER[0]))
    cell.diffusion(step, end + DIFF_END, *nmos(NAND[0]))
    cell.diffusion(late_n - DIFF_END, end + DIFF_END, *pmos(FINGER[1]))
    for x in [inverter, *tail["fingers"], late_gate, clk_gate]:
        cell.gate(x, n_bottom, p_top)

    # tail contacts
    for x in tail["supplies"]:
        cell.diff_contact(x, *nmos(FINGER[0]), li_to=0.0)
        cell.diff_contact(x, *pmos(FINGER[1]), li_to=HEIGHT)
    cell.diff_contact(end, *pmos(NAND[1]), li_to=HEIGHT)
    strap(late_n, cell.diff_contact(late_n, *nmos(LATE[0])), cell.diff_contact(late_n, *pmos(LATE[1])))
    pclk = [(cell.diff_contact(x, *nmos(FINGER[0])), cell.diff_contact(x, *pmos(FINGER[1])))
            for x in tail["outputs"]]
    pulse_n_p = cell.diff_contact(pulse_n, *pmos(NAND[1]))

    # pulse_n's nMOS contact takes one licon. Two would fill the 0.63 um diffusion, and their li
    # would end 0.135 um from VGND's li, inside the li spacing.
    pulse_n_n = cell.diff_contact(end, *one_licon(nmos(NAND[0])))

    # the last stage's output into late_n's inverter
    input_pad(last_output, inverter)

    # output fingers: gates joined along the fourth pad row, with pulse_n's pad between the PCLK columns
    fingers = tail["fingers"]
    pulse_n_pad = tail["supplies"][len(tail["supplies"]) // 2]
    gate_strip(fingers[0], fingers[-1], ROW_4)
    cell.poly_pad(pulse_n_pad, ROW_4, li="horizontal")

    # PCLK: the first output column strapped through the band, the others joined to it under
    # both rows of contacts, so that pulse_n passes them in the middle
    first_pclk, last_pclk = tail["outputs"][0], tail["outputs"][-1]
    low_link = snap(li_above(pclk[0][0]) + LI_SPACE + HALF_LI)
    strap(first_pclk, *pclk[0])
    cell.li(first_pclk - HALF_LI, low_link - HALF_LI, last_pclk + HALF_LI, low_link + HALF_LI)
    pclk_track, link_left, link_right = pclk_link(tail)
    cell.li(link_left, PMOS_CHANNEL - HALF_LI, link_right, PMOS_CHANNEL + HALF_LI)
    for x, (contact_n, contact_p) in zip(tail["outputs"][1:], pclk[1:]):
        cell.li(x - HALF_LI, li_above(contact_n), x + HALF_LI, low_link)
        cell.li(x - HALF_LI, PMOS_CHANNEL, x + HALF_LI, li_below(contact_p))

    # pulse_n along the fourth pad row, from both NAND contacts to the fingers' pad
    cell.li(pulse_n_pad, ROW_4 - HALF_LI, end + HALF_LI, ROW_4 + HALF_LI)
    cell.li(pulse_n - HALF_LI, ROW_4, pulse_n + HALF_LI, li_below(pulse_n_p))
    cell.li(end - HALF_LI, li_above(pulse_n_n), end + HALF_LI, ROW_4)

    # NAND pads: late_n on the third row, CLK on the first with an li bar up to its mcon
    cell.poly_pad(late_gate, ROW_3, li="horizontal")
    cell.poly_pad(clk_gate, ROW_1)
    cell.li(clk_gate - HALF_LI, ROW_1, clk_gate + HALF_LI, CLK_ROUTE_Y + HALF_LI)

    # met1: CLK from its bar to the NAND, late_n from its strap to the NAND
    cell.mcon(CLK_TRACK, CLK_ROUTE_Y)
    cell.mcon(clk_gate, CLK_ROUTE_Y)
    cell.wire("met1", [(CLK_TRACK, CLK_ROUTE_Y), (clk_gate, CLK_ROUTE_Y)])
    cell.mcon(late_n, LATE_ROUTE_Y, met1="horizontal")
    cell.mcon(late_gate, LATE_ROUTE_Y, met1="horizontal")
    cell.wire("met1", [(late_n, LATE_ROUTE_Y), (late_gate, LATE_ROUTE_Y)])

    # pins
    cell.signal_pin("CLK", CLK_TRACK, CLK_PIN_Y, use="clock")
    cell.signal_pin("PCLK", pclk_track, PMOS_CHANNEL, use="clock")
    return cell
