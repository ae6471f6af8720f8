========
Template
========

Every detenta cell is 4.08 um tall, which is 12 tracks of 0.34 um, and a whole
number of 0.46 um sites wide. VGND runs along the bottom edge and VPWR along the
top, and rows are mirrored so that neighbours share a rail. The nMOS devices sit
in a row near VGND, the pMOS devices in a taller row near VPWR, and the band
between them holds the gate contacts and the wiring. The template check (``detenta check``) reads each built
GDS and holds it to the numbers below.

We quote the kit's rule names as the KLayout deck and Magic's sky130A rules
print them.

Site, rails and pins
====================

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Item
     - Value
     - Rule that sets it
   * - Height
     - 4.08 um
     - 12 tracks of the 0.34 um horizontal li1 and met1 pitch
   * - Site
     - detenta_12t, 0.46 by 4.08 um, SYMMETRY Y, CLASS CORE
     - the 0.46 um vertical track pitch
   * - Rails
     - met1 0.48 um wide centred on each edge, li1 0.17 um under it, an mcon
       at x = 0.23 + 0.46 k
     - met1 and li1 of the neighbour row merge with ours
   * - Signal pins
     - li1, the pin shape centred on x = 0.23 + 0.46 i and y = 0.17 + 0.34 j
     - the routing tracks, so that every pin is reached on a track crossing
       (see Pin access below)
   * - Cell edge clearances
     - diffusion 0.135 um, poly 0.105 um, li1 0.085 um, met1 0.07 um (rails
       excepted)
     - half of difftap.3 (0.27), poly.2 (0.21), li.3 (0.17) and met1.2
       (0.14), so that any two cells abut in either flip

Pin access
==========

The block's router reaches an li1 pin with the kit's tech LEF vias, an
L1M1_PR at a crossing of the li1 tracks and then an M1M2_PR up to a vertical
met2 track. A pin is only as good as the crossings where that stack lands, so
every signal pin must have at least one access crossing, where

* the pin's li1 covers the li1 of L1M1_PR,
* the pin's li1 there is a bar centred on a track, which means its extent
  along the horizontal line through the crossing is symmetric about the
  crossing, or its extent along the vertical line is,
* the met1 of both vias keeps the tech LEF's met1 spacing from every met1
  shape of the cell, rails included, measured as DRC measures it, and stays
  half that spacing inside the cell sides,
* the met2 of M1M2_PR keeps the met2 spacing from any met2 of the cell.

A met2 track carries one pin, so a pin whose only access track is also an
access track of another pin needs an access crossing on a second track. The
template check takes the vias (L1M1_PR and M1M2_PR, the plain ones with each
metal along its preferred direction) and the spacings from the kit's tech LEF
when it runs. For example, the met1 of the two vias spans 0.32 by 0.26 um about
the crossing, so with the 0.14 um met1 spacing no other met1 may come within
0.30 um of a crossing sideways and within 0.27 um up or down. The rule came
from a routing probe of the first dlp_1 (Design review, R19).

``detenta build`` lists each cell's access crossings in its pin table, which
``make cells`` copies to doc/pins/ and the sign-off's rebuilt check compares
with a fresh build.

Device rows and gate contacts
=============================

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Item
     - Value
     - Rule that sets it
   * - nMOS row
     - y = 0.24 to 0.76 um
     - bottom: the 0.13 um poly endcap (poly.8) plus the 0.105 um poly
       clearance to the edge. An nMOS wider than the row's 0.52 um rises
       above it, up to y = 0.915 um, where a gate contact at y = 1.19 um
       still keeps 0.19 um (licon.14).
   * - pMOS row
     - y = 2.50 to 3.84 um
     - top: the same endcap and clearance below VPWR; bottom: a gate contact
       at y = 2.21 um keeps 0.19 um from diffusion (licon.14)
   * - Row ratio
     - 1.34 um of pMOS row to 0.52 um of nMOS row, 2.6 to 1
     - the pMOS width that balances a gate (Specification, section
       Devices)
   * - Gate contact rows
     - licon centres at y = 1.19, 1.53, 1.87 and 2.21 um
     - on the li1 track grid, 0.19 um from both rows (licon.14)
   * - npc stripe
     - y = 1.00 to 2.40 um, full width
     - encloses every gate contact by 0.1 um and stays 0.09 um from the
       diffusion contacts

Wells, implants and lvtn
========================

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Item
     - Value
     - Rule that sets it
   * - nwell
     - y = 1.70 to 4.27 um, and 0.19 um past both sides
     - the edge lies between the nMOS row plus 0.34 um (nwell to ndiff) and
       the pMOS row less 0.18 um (nwell enclosure of pdiff); past the top it
       meets the mirrored row's nwell
   * - nsdm and psdm
     - nsdm below y = 1.70 um, psdm above it, full width, both running
       0.19 um past the rail
     - each encloses its diffusion by far more than 0.125 um, and past the
       rail it overlaps the mirrored row's, as in the kit's cells
   * - lvtn stripe
     - y = 0 to 1.10 um, full width
     - encloses every nMOS gate by 0.18 um (lvtn.4b) and merges with the
       mirrored row below
   * - Boundary
     - areaid.standardc (81/4) and the 235/4 outline over the whole cell
     - the kit's standard-cell area marker

The check also holds every nMOS gate inside lvtn, because every nMOS of the
library is an nfet_01v8_lvt. The 0.18 um margin of lvtn.4b around each gate is
left to the sign-off's DRC.

tap_1 and the tap interval
==========================

tap_1 is one site wide. It has a ptap near VGND and an ntap near VPWR, each
0.56 um tall. Each tap gets its own implant box, psdm from y = 0.19 to 1.00 um
and nsdm from y = 3.08 to 3.89 um, and the logic cells' stripes continue
between the boxes and over a 0.19 um band on either side of each rail.
tap_1 draws no lvtn, because it has no nMOS. The block's platform (``make block``, not built yet)
is to place a tap_1 every 27.6 um (60 sites) in each row, so no point lies more than 13.8 um plus half a tap
from a tap, inside the 15 um of LU.2 and LU.3.

Cells
=====

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Size
     - Area
     - Nearest kit cell
     - Its area
     - Retention VDD at 99.9 %, tt / ss
   * - tap_1
     - 1
     - 0.46 by 4.08 um
     - 1.877 um²
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 1.251 um²
     -
   * - dlp_1
     - 10
     - 4.60 by 4.08 um
     - 18.77 um²
     - sky130_fd_sc_hd__dlxtp_1
     - 15.01 um²
     - 0.2183 / 0.2386 V
   * - pgen_1
     - 24
     - 11.04 by 4.08 um
     - 45.04 um²
     -
     -
     -
   * - dftspc_1
     - 13
     - 5.98 by 4.08 um
     - 24.40 um²
     - sky130_fd_sc_hd__dfxtp_1
     - 20.02 um²
     -

Our areas are the figures tap_1.area_um2 and dlp_1.area_um2 that the whole
``signoff run signoff/detenta.toml`` reported on 2026-12-20 for dlp_1 drawn
with sizing A, and the kit's come from the SIZE lines of its sky130_fd_sc_hd
LEF. dlp_1 takes 1.25 times the area of the kit's latch, in ten sites where
the kit's uses twelve of a site two thirds as tall.

pgen_1's area is the figure pgen_1.area_um2 that the whole ``signoff run
signoff/detenta.toml`` reported on 2026-12-22 for the layout with four stage
pairs described below. The kit has no pulse generator to set beside it.
dftspc_1's is the figure dftspc_1.area_um2 of ``signoff run signoff/detenta.toml
--only drc,abutment,lvs,pex,lef,original`` on 2026-12-21, 1.22 times the kit's
flip-flop, which has 24 devices to our 20.

dlp_1's retention VDD is the Monte-Carlo's at its sizing A, from
``detenta study --workers 6`` (2000 trials, seed 1). The model gives
0.1747 V at tt and 0.1953 V at ss for the same latch, 43 mV low at both
(Retention model, section Results).

Rules found with DRC
====================

Four template rules came out of DRC runs (Magic's full rules and the kit's
KLayout deck) on the first cells.

* The nwell also runs 0.19 um past the cell sides. With the nwell cut at the
  cell edge, a lone dlp_1 failed diff/tap.8 (nwell enclosure of pdiff) where
  its pMOS diffusion is 0.145 um from the side, and the one-site tap_1 failed
  nwell.1 (0.84 um width).
* The nsdm and psdm edge is not at one height in tap_1. With tap_1 drawn as
  a full psdm band under the ptap, the first sign-off run found nsdm.1, nsdm.2,
  psdm.1 and psdm.2 faults where the bands of tap_1 and dlp_1 met at a corner
  (drc and abutment, 24 faults in the row array). The implant boxes described
  above removed them.
* The lvtn stripe is drawn in every cell that has an nMOS row, which leaves a
  0.46 um gap at each tap_1. That is more than the 0.38 um lvtn spacing.
* The implants run 0.19 um past both rails. With pgen_1 in the library, the
  abutment check's array placed two tap_1 corner to corner across a rail, and
  the nsdm boxes of the two taps met at a point, as did the psdm of their
  neighbours (nsdm.1, nsdm.2, psdm.1 and psdm.2). tap_1 now keeps its boxes
  0.19 um clear of each rail, as the kit's tap cells do, which puts 0.38 um
  between such boxes. A band that narrow inside one cell would break the
  0.38 um implant width in a lone row, so every cell's implants overhang the
  rails by the same 0.19 um.

dlp_1
=====

dlp_1 is the latch of the reference "Analytical Stability Modeling for CMOS
Latches in Low Voltage Operation" (Fig. 2 and section 4): an inverter with a
clocked-inverter feedback and a clocked input, followed by an output inverter,
with a local inverter for the complement of GATE. It is transparent while GATE
is high. Its storage loop uses sizing A of the retention study (1.5, 1, 1 and
1.5 times 0.42 um for P1, N1, P2 and N2), the smallest sizing that keeps 99.9
% of latches down to 0.25 V at tt and ss (Retention model, section dlp_1's
sizing). The storage inverter has a 0.63 um pMOS and a 0.42 um nMOS, the
feedback clocked inverter has 0.42 um pMOS and 0.63 um nMOS, and every other
device is 0.42 um (nMOS) or 1.05 um (pMOS) wide. Where two devices of
different width share a contact, the diffusion steps between their gates at
least 0.25 um past the wider device's gate (poly.7) and 0.075 um from the
narrower one's (poly.4), and the contact's licons sit in the narrower
diffusion. The output and storage gates are 0.475 um apart to make room for
that step. The feedback nMOS reach y = 0.87 um, 0.11 um above the nMOS row,
which still leaves 0.235 um to the first gate contact row (licon.14) and 0.23
um of lvtn (lvtn.4b).

The pin table below is generated from the layout by ``detenta build``. The
router access column lists every crossing where the template's pin access
rule holds.

.. include:: pins/dlp_1.rst

The two clocked inverters share their output contact, and their clock gates
are split between the nMOS and pMOS rows, so GATE and its complement must
cross. We join the two gate_n stubs with a poly jumper between the middle pad
rows, which passes under GATE's li1, and bring gate_n from the GATE inverter
to the input pMOS pad on li1 along the track row just under the pMOS contacts.
The storage node is the only net on met1, from the shared contact to the gates
of the storage and output inverters, so the met1 stays clear of the pins.

GATE's horizontal li1 run lies between the first two pad rows, off the track
rows. On the first row it would give GATE an access crossing on D's track as
well, and D, which has one access crossing, would then share its only met2
track. Q's bar is wider than its contacts, so that it covers them and is still
centred on the first vertical track.

LEF view
--------

GATE is written with USE CLOCK, as the enable of a latch, and the rails with
SHAPE ABUTMENT. Magic writes NOWIREEXTENSIONATPIN in every LEF header, and
``detenta build`` drops it, because LEF 5.6 made it obsolete and OpenROAD warns
about it. Magic writes the VNB port as the p-substrate under the nMOS
diffusion, grown by 0.13 um, so it follows the devices and is not symmetric
about the cell. We leave it so, because VNB is a body
connection that tap_1 makes through the substrate and no router wires it.

pgen_1
======

pgen_1 gives one high pulse on PCLK for each rising edge of CLK, for the GATE
pins of up to eight dlp_1. CLK runs through four pairs of inverting delay
stages. The first stage of a pair pulls its output down through two 0.42 um
nMOS in series and up through one 1.05 um pMOS, and the second stage pulls up
through two 1.05 um pMOS in series and down through one 0.42 um nMOS. The
rising edge of CLK therefore passes through copies of dlp_1's input stacks
only, so that the delay tracks the latch's write path over corners, and the
chain resets through the single devices after CLK falls. An inverter turns the
delayed clock into late_n, and pulse_n, the NAND of CLK and late_n, is low from
the rising edge of CLK until late_n falls. The output inverter drives PCLK from
pulse_n. The NAND has 0.63 um nMOS in series with the CLK device next to
pulse_n, and the output inverter is drawn as four fingers of 1.05 and 0.42 um,
which LVS merges into the schematic's 4.2 and 1.68 um devices.

The pulse's width, its reasons and the benches that judge it are described in
the document Pulsed register.

.. include:: pins/pgen_1.rst

Each stage pair is one diffusion strip in each row. Each row has one supply
contact in the strip, and the columns are placed as follows, measured from the
first stage's output contact.

.. list-table::
   :header-rows: 1

   * - Column
     - nMOS row
     - pMOS row
   * - 0
     - first stage's output
     - first stage's output
   * - 0.215 um
     - first stage, gate at the output
     - first stage
   * - 0.43 um
     -
     - VPWR
   * - 0.575 um
     - first stage, gate at VGND
     -
   * - 0.645 um
     -
     - second stage, gate at VPWR
   * - 0.79 um
     - VGND
     -
   * - 1.005 um
     - second stage
     - second stage, gate at the output
   * - 1.22 um
     - second stage's output
     - second stage's output

The gates at 0.575 and 0.645 um cross one row each and lie 70 nm apart, so the
first stage's gates are joined on the second pad row and the second stage's on the
fourth, 0.35 um apart. The first output runs along the track at y = 0.85 um,
below the pad rows, to a pad between the second stage's gates on the fourth pad
row. The second output reaches the next pair's first gates through a poly pad
on the second pad row in the break between the strips, and the poly passes
under the next pair's first output strap. The break is 0.52 um, the diffusion
spacing, and the pad keeps the li spacing from the next strap, which leaves it
25 nm short of the poly spacing from the gate before the break. That gate
therefore steps back by 25 nm between the rows. Its two parts overlap by a gate
length, because a bare step failed poly.1a in both DRC decks. The pairs repeat
every 1.74 um. CLK enters the first pair on a pad between its first two gates on
the second pad row, under an li bar on the second track that holds the pin and
the mcon of CLK's met1.

late_n's inverter, the output fingers and the NAND share one strip in each
row, and the last stage's output (d7) reaches the inverter through the same
kind of pad. The supply contacts alternate with PCLK's, and the nMOS diffusion
steps up from the 0.42 um of the last finger to the NAND's 0.63 um at their
shared VGND contact, with the gates 0.475 um apart as in dlp_1. The first PCLK
column is strapped through the band, and the second is joined to it by li under
both rows of contacts, so that pulse_n passes the second column on the fourth
pad row on its way from the NAND to the fingers' pad. PCLK's pin lies on the
link under the pMOS contacts, whose ends are placed so that the link is centred
on a track. The NAND's last contact is 0.34 um from the CLK gate, because
pulse_n's strap passes beside the CLK pad.

Two nets are on met1. CLK runs along the second pad row from its bar to the
NAND at the far end, and late_n along the third from its strap to the NAND,
over PCLK's strap. Both stay clear of the pins' access crossings.

Two stages can share only a supply contact, so each pair and the rest of the
cell are strips of their own, five in all, and the cell is 24 sites wide.

The chain is drawn in a loop over PAIRS in cells/pgen_1/layout.py. With fewer
pairs, the last pairs are removed from the schematic and late_n's inverter is
driven by the last remaining output. The rows below come from ``signoff run
signoff/detenta.toml --only drc,abutment,lvs,pex,lef,original``, each on a copy
of the cell with PAIRS and the schematic changed, before the pair count was
chosen. Every run passed all six checks. pgen_1 is drawn with four pairs.

.. list-table::
   :header-rows: 1

   * - PAIRS
     - Sites
     - Size
     - Area
     - lvs
   * - 5
     - 27
     - 12.42 by 4.08 um
     - 50.67 um²
     - 38 devices and 6 ports match
   * - 4
     - 24
     - 11.04 by 4.08 um
     - 45.04 um²
     - 32 devices and 6 ports match
   * - 3
     - 20
     - 9.20 by 4.08 um
     - 37.54 um²
     - 26 devices and 6 ports match
   * - 2
     - 16
     - 7.36 by 4.08 um
     - 30.03 um²
     - 20 devices and 6 ports match

dftspc_1
========

dftspc_1 is the TSPC flip-flop described in the document TSPC flip-flop. Its
20 devices sit in 13 sites. The nMOS devices form a graph with six nodes of
odd degree (VGND, b, c, xb, y and Q), so the nMOS row needs three strips and
two breaks. Ten nMOS gates at the 0.43 um contact pitch and two breaks of
0.95 um from gate to gate come to 5.86 um with the edge margins, so the cell
cannot fit in 12 sites.

.. list-table::
   :header-rows: 1

   * - Row
     - Strip, left to right
   * - nMOS
     - xb, Mnxb, VGND, Mns, s, Mn1, x, Mnkx, b, Mn2, y
   * - nMOS
     - b, Mn3, VGND
   * - nMOS
     - c, Mn4, qn, Mnkq, c, Mn5, VGND, Mon, Q
   * - pMOS
     - xb, Mpxb, VPWR, Mp1, a, Mp2, x, Mpkx, VPWR, Mpky, y, Mp3, VPWR,
       Mpkq1, k, Mpkq2, qn, Mp4, VPWR, Mop, Q

The nodes s, a and k have no contact. Six gate columns are shared by an nMOS
and a pMOS of the same input. Two columns are split in the band between the
rows: Mnkx (xb) lies under Mp2 (CLK), and Mn3 (CLK) under Mpky (x). Mns and
Mn2 are gates of the nMOS row alone, and Mpkx and Mp3 stand over the two
breaks of the nMOS row. Mn3, Mp3 and the gate of Mn4 and Mpkq1 are joined by
a poly strip on the fourth pad row.

b and c run on met1 over the nMOS row. x runs on met1 along the nMOS row and
up the left edge, then on li1 under the pMOS contacts, with a short met1 hop
over y's li1 to Mpky's pad. y runs on li1 under the pMOS contacts, and xb,
qn and Q on li1 with short met1 risers. CLK joins Mp2's pad to the strip's
pad on met1.

.. include:: pins/dftspc_1.rst

Magic writes CLK's LEF port as the met1 of its route inside the cell, and the
li1 bar that holds the access crossings above lies under the obstructions.
pgen_1's CLK is written the same way. The lef check passes, since the port is
on CLK's own net, but a router that reads the LEF does not see the crossings
of the table. Whether it reaches CLK on the met1 is left to ``make block``,
which is not built yet.

