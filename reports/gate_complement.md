# Complementary pulse for dlp_1

The decks, cells and run script are in studies/gate_complement, and the document Pulsed register summarises the result.

dlp_1 makes gate_n from GATE in its own inverter (XMgp, XMgn). The alternative moves that inverter into the pulse generator. pgenc_1 (studies/gate_complement/cells/pgenc_1.spice) keeps pgen_1's delay chain and pulse gate and drives PCLK and PCLK_N, and dlpc_1 (studies/gate_complement/cells/dlpc_1.spice) is dlp_1 without XMgp and XMgn, with gate_n on a GATE_N pin. Below, (a) is pgen_1 with dlp_1 and (b) is pgenc_1 with dlpc_1. PCLK_N is derived from pulse_n through an inverter (1.05/0.42 um) and a driver of three 1.05 um pMOS fingers and two 0.42 um nMOS. PCLK is derived from pulse_n through a transmission gate held on (1.05/0.42 um) and a driver of two pMOS fingers and one nMOS, so both outputs are two stages from the pulse gate. The driver widths were chosen in a few trial runs, not kept here, so that the edges meet at tt. The study's cells/pgen_1.spice and cells/dlp_1.spice are copies of the schematics at commit 4c718f3, where pgen_1 had five stage pairs. pgen_1 is now drawn with three. Both sides of the comparison share the chain, so the differences below stay, while the absolute pulse widths and energies are those of five pairs.

## Area (estimated, no layout drawn)

| Sites | (a) | (b) |
|---|---|---|
| Latch | 10 (drawn) | 9 |
| Generator | 27 (drawn, 4c718f3) | 32 or 33 |
| Eight latches and generator | 107 | 104 or 105, so 2 to 3 fewer |
| Six latches and generator | 87 | 86 or 87, so 0 to 1 fewer |

Without the inverter, dlpc_1's right diffusion strip ends at the supply contact at x = 3.70 um, which needs 3.96 um of cell, and GATE's access crossings on track 8 (x = 3.91 um) need 4.14 um, so the cell fits in 9 sites. D and GATE hold tracks 7 and 8, so 8 sites would need a new placement. GATE_N runs on li1 along the track row under the pMOS contacts (y = 2.55 um), from the input pMOS pad at x = 2.95 um to an access crossing at (2.07, 2.55) on track 4, which no other pin uses. The nearest met1 there (x's landing at 2.70 um) is 0.515 um away, and the rule asks for 0.30 um. The feedback pMOS pad of GATE at (2.45, 2.21) must take a horizontal li1 pad to keep 0.17 um from that run. pgenc_1 is counted in the column pitches of pgen_1's layout.py (0.43 um per gate and contact, 0.52 um per diffusion break, same tail devices). The PCLK driver loses two fingers (-0.86 um). The transmission gate (+0.43 um), the PCLK_N inverter (+0.43 um), three PCLK_N fingers (+1.29 um), a break before the inverter (+0.52 um) and a pMOS break where the transmission gate meets the NAND's VPWR contact (+0.35 to +0.52 um) are added, 2.16 to 2.33 um in all. pgen_1's last diffusion needs 12.40 um of its 12.42 um, and five more sites give 2.32 um, so pgenc_1 takes 32 or 33 sites before PCLK_N's pin and the route of pulse_late back to the PCLK fingers are drawn. The block must also route a second clock net along every bank, which no cell area shows.

## Energy per clock cycle (simulated)

The energy is taken from each bank's own supply over one 40 us cycle (CLK high for 20 us) with D held, less each clock phase's leakage from the last 4 us of that phase. Every clock net carries 0.2 fF/um over n + 1 pitches of 4.6 um (8.28 fF for eight latches, 6.44 fF for six), PCLK_N included. Figures are D low / D high, in fJ.

| Bank | (a) tt | (b) tt | (a) ss | (b) ss |
|---|---|---|---|---|
| Eight latches | 18.56 / 19.11 | 17.77 / 18.32 | 17.75 / 18.05 | 17.06 / 17.35 |
| Six latches | 16.32 / 16.74 | 15.98 / 16.40 | 15.58 / 15.80 | 15.31 / 15.52 |

(b) saves 0.79 fJ (4.1 to 4.3 %) at tt and 0.70 fJ (3.9 %) at ss with eight latches, and 0.34 fJ (2.0 %) and 0.27 fJ (1.7 %) with six. The saving with six equals 1.1 to 1.4 fF on PCLK_N at 0.5 V, so it is lost if PCLK_N's route is 5 to 7 um longer than PCLK's. The shorter row of 9-site dlpc_1 would shorten both of (b)'s nets by about 10 %, which is left out. The energy_tight decks repeat both runs with reltol=1e-4, abstol=1e-14 and vntol=1e-7, and no figure moves by more than 0.002 fJ.

## Hand check of the energy

Each latch adds (18.56 - 16.32) / 2 = 1.12 fJ per cycle to (a) at tt, D low. Its share of the wiring is 4.6 um at 0.2 fF/um, 0.92 fF or 0.23 fJ at 0.5 V, which leaves 0.89 fJ, or 3.56 fF switched once per cycle (C V^2 with V = 0.5 V). The gates that GATE and gate_n switch in one dlp_1 are 2.31 um on GATE (the inverter's 1.05 and 0.42 um, XMin2 and XMfp2) and 1.68 um on gate_n (XMip2 and XMfn2), 3.99 um at L = 0.15 um. With the oxide of the 1.8 V devices (about 8.4 fF/um^2, so 1.26 fF per um of width) as the upper end and two thirds of it for gates that switch near threshold as the lower end, that is 3.2 to 5.0 fF, before the inverter's drains. The simulated 3.56 fF lies inside, so the energy figures carry no factor of 2 or lost node.

## Side effects (simulated, no mismatch)

| Eight latches, ns | (a) tt | (b) tt | (a) ss | (b) ss |
|---|---|---|---|---|
| Generator's own pulse on GATE, second cycle | 736 | 813 | 3048 | 3443 |
| Shortest writing pulse on GATE, at half supply | 216 | 248 | 716 | 1026 |
| Source pulse that gives it | 290 | 256 | 1103 | 1037 |
| GATE rising to gate_n falling | 110 | 2.4 | 334 | -83 |
| GATE falling to gate_n rising | 46 | 1.8 | 133 | -128 |

The shortest pulse is found to 1.4 ns (tt) and 6 ns (ss). (b)'s GATE falls through a single 0.42 um nMOS, so its half-supply width overstates the time the input nMOS conducts, and the source pulses that write are close in (a) and (b). The generator's pulse is 3.4 and 4.3 times the shortest writing pulse in (a) and 3.3 and 3.4 times in (b). Both exceed the 2.5 of the pulse_write row in these benches, which differ from pulse_write (20 ns source edges, wiring capacitance). For the skew, PCLK_N's path is put behind its own pulse gate and source (stage_b_split) and shifted against PCLK. D takes the new value when GATE rises through half supply and the old value back when GATE falls through it. With each generator's own pulse width, dlp_1 passes this data timing at both corners.

| dlpc_1, skew of GATE_N after GATE, ns (leading / trailing edge) | tt | ss |
|---|---|---|
| Latest that writes and holds | +134 / +119 | +374 / +245 |
| Earliest that writes and holds | -668 / -670 | -3073 / -3136 |

The shift is bisected to 3 ns (tt) and 14 ns (ss). A late PCLK_N still leaves a write window far wider than the shortest writing pulse, so the late limit comes from the old D passing through the input pMOS after GATE has fallen. pgenc_1's own skew (table above) lies inside both limits at both corners. The latch tolerates PCLK_N about 120 ns (tt) and 245 ns (ss) late at the trailing edge, and early by most of the pulse.

## Runs

Every figure is a `result` line in the log of the named deck in studies/gate_complement, run from that folder with ngspice-45 on 2026-12-21, one thread per run. run.sh runs all eight decks, two at a time.

| Deck (body) | Figures | Command |
|---|---|---|
| energy_tt.sp, energy_ss.sp (energy.inc) | energy, own pulse, gate_n delays | `ngspice -b -o energy_tt.log energy_tt.sp` (ss likewise) |
| energy_tight_tt.sp, energy_tight_ss.sp (energy.inc) | convergence of the above | `ngspice -b -o energy_tight_tt.log energy_tight_tt.sp` (ss likewise) |
| pulse_tt.sp, pulse_ss.sp (pulse.inc) | shortest writing pulse | `ngspice -b -o pulse_tt.log pulse_tt.sp` (ss likewise) |
| skew_tt.sp, skew_ss.sp (skew.inc) | skew limits, dlp_1 reference | `ngspice -b -o skew_tt.log skew_tt.sp` (ss likewise) |

## Verdict

The local inverter stays unless this study shows that the complementary pulse saves both area and energy over eight latches. The energy saving is simulated: 0.70 to 0.79 fJ per cycle at tt and ss with eight latches (about 4 %), and 0.27 to 0.34 fJ with six. The area saving of 2 to 3 sites of 107 with eight latches is an estimate, and it rests on a 9-site dlpc_1 whose GATE_N pin and its access crossing are not drawn, and on a pgenc_1 counted to within a site. One site more per latch turns it into a loss, and with six latches, as in the block, the estimate is 0 or 1 site. The study therefore does not show an area saving, and the local inverter stays. The side effects point the same way: a second clock net to route along every bank, a pulse 10 to 13 % wider, which lengthens the hold time, and an energy lead that a few micrometres of extra PCLK_N wiring would remove.
