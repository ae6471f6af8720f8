import json
import math
import re

import pytest

from detenta import cli, spice
from detenta.characterise import crosscheck

from test_characterise import write_project

VDD = 0.5
SLEWS = [20.0, 43.1, 92.8, 200.0, 431.0, 928.0, 2000.0]
LOADS = [0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047]
CONSTRAINT_SLEWS = [20.0, 200.0, 2000.0]
# the middle entries, [3][3] of the delay tables and [1][1] of the setup table, in ns
PULSE = {"cell_rise": 234.85, "cell_fall": 1172.0, "rise_transition": 78.598, "fall_transition": 63.376}
DATA = {"cell_rise": 300.09, "cell_fall": 310.63, "rise_transition": 135.95, "fall_transition": 126.11}
ENABLE = {"cell_rise": 272.99, "cell_fall": 355.25, "rise_transition": 136.33, "fall_transition": 126.07}
SETUP = 288.31
# GATE's min_pulse_width_high in ns, and the middle rise_power and fall_power of CLK to PCLK in pJ
WIDTH = 265.06
RISE_POWER, FALL_POWER = 0.0037973, 0.0035147
# dftspc_1: CLK to Q, the setup of D rising, the hold of D falling and CLK's min_pulse_width_high, in ns
CLOCK = {"cell_rise": 176.15, "cell_fall": 255.07, "rise_transition": 108.3, "fall_transition": 93.117}
FLOP_SETUP, FLOP_HOLD, FLOP_WIDTH = -25.9, -192.93, 233.58
# CLK to Q's delay at 200 ns on the light load, the middle load and max_capacitance, columns 0, 3 and 6 of table()
LIGHT = {True: 176.15e-9 / 1.2 ** 3, False: 255.07e-9 / 1.2 ** 3}
MIDDLE = {True: 176.15e-9, False: 255.07e-9}
HEAVY = {True: 176.15e-9 * 1.2 ** 3, False: 255.07e-9 * 1.2 ** 3}
# the checks of one corner: 12 delay figures, 2 setups, 3 GATE pulses, 1 energy, 4 flop setup and hold groups,
# and 7 CLK high groups (both values at the table's width on three loads, and 10 % short)
CHECKS = 29


def table(middle, digits=4):
    """A 7 x 7 table whose neighbours of the middle differ from it by a fifth or more."""
    return [[round(middle * 1.5 ** (i - 3) * 1.2 ** (j - 3), digits) for j in range(7)] for i in range(7)]


def arc(pin, related, figures):
    return {"pin": pin, "related_pin": related, "timing_type": "combinational", "timing_sense": "positive_unate",
            "when": None, **{name: table(value) for name, value in figures.items()}}


def characterisation(cell, corner="tt_0p50"):
    found = {"cell": cell, "corner": corner, "process": "tt", "vdd": VDD, "temp": 25,
             "netlist": f"build/extracted/{cell}.spice", "generator": f"detenta lib --corner {corner}",
             "templates": {"delay": {"index_1_ns": SLEWS, "index_2_pf": LOADS},
                           "constraint": {"index_1_ns": CONSTRAINT_SLEWS, "index_2_ns": CONSTRAINT_SLEWS}}}
    if cell == "pgen_1":
        energies = {"rise_power": table(RISE_POWER, 10), "fall_power": table(FALL_POWER, 10)}
        return found | {"kind": "pulse", "arcs": [arc("PCLK", "CLK", PULSE) | energies], "constraints": []}
    if cell == "dftspc_1":
        return found | {"kind": "flop", "inputs": {"CLK": {"clock": True, "min_pulse_width_high_ns": FLOP_WIDTH}},
                        "outputs": {"Q": {"function": "IQ", "max_capacitance_pf": LOADS[-1]}},
                        "arcs": [arc("Q", "CLK", CLOCK) | {"timing_type": "rising_edge", "timing_sense": "non_unate"}],
                        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "rise_constraint": [[-5.0, -79.0, -531.0], [56.0, FLOP_SETUP, -485.0], [414.0, 334.0, -182.0]],
             "fall_constraint": [[195.0] * 3] * 3},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "rise_constraint": [[29.0] * 3] * 3,
             "fall_constraint": [[-82.0, -132.0, -333.0], [-143.0, FLOP_HOLD, -382.0], [-460.0, -512.0, -587.0]]}]}
    setup = [[150.0, 210.0, 850.0], [230.0, SETUP, 900.0], [920.0, 960.0, 1500.0]]
    return found | {"kind": "latch", "inputs": {"GATE": {"clock": True, "min_pulse_width_high_ns": WIDTH}},
                    "arcs": [arc("Q", "GATE", ENABLE), arc("Q", "D", DATA)], "constraints": [
        {"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling",
         "rise_constraint": setup, "fall_constraint": [[500.0] * 3] * 3},
        {"pin": "D", "related_pin": "GATE", "timing_type": "hold_falling",
         "rise_constraint": [[-80.0] * 3] * 3, "fall_constraint": [[-70.0] * 3] * 3}]}


def ngspice_figures(figures, scale=1.0):
    """What ngspice measures for a table's figures, in s, with the transitions as 20 to 80 % times."""
    return {name: value * 1e-9 * scale * (0.6 if name.endswith("transition") else 1)
            for name, value in figures.items()}


ENERGY_RUN = "pgen_1 pulse energy"
SETUP_RUN, HOLD_RUN, HIGH_RUN = "dftspc_1 setup of D rising", "dftspc_1 hold of D falling", "dftspc_1 CLK high"
# Q at the deadline, at its worst after it and at the end, as shares of VDD
TAKES_1, MISSES_1, TAKES_0, MISSES_0 = (0.99, 0.98, 1.0), (0.01, 0.0, 0.0), (0.01, 0.02, 0.0), (0.99, 1.0, 1.0)


HIGH_PASSES = (TAKES_1, TAKES_1, TAKES_0, TAKES_0) * 4 + (TAKES_1, MISSES_1, TAKES_0, TAKES_0)
# 10 % short of the table's width, on the light load and then on max_capacitance, where nothing misses
NO_SHORT_MISS = (TAKES_1, TAKES_1, TAKES_0, TAKES_0) * 2


def trial_figures(*trials):
    """What ngspice prints for the copies of a flip-flop deck, one tuple of shares per copy."""
    return {f"q_{figure}_{index}": share * VDD for index, shares in enumerate(trials)
            for figure, share in zip(("deadline", "worst", "end"), shares)}
INTEGRAL = re.compile(r"^meas tran supply_charge integ i\(vpwr\) from=(\S+) to=(\S+)$", re.MULTILINE)
# a standing supply current of 0.1 nA, far above the cell's own, so that a window left out of the sum shows
STANDING = 1e-10


def supply_figures(deck, joules):
    """The supply's charge and current at the end, as ngspice prints them, for a pulse of joules."""
    start, end = map(float, INTEGRAL.search(deck).groups())
    load = float(re.search(r"^cpclk pclk 0 (\S+)$", deck, re.MULTILINE).group(1))
    charge = (joules + load * VDD ** 2) / VDD + STANDING * (end - start)
    return {"supply_charge": -charge, "supply_rest": -STANDING}


class FakeNgspice:
    """Figures by run in place of ngspice, and every run it was given."""

    def __init__(self):
        self.runs = []
        self.figures = {"pgen_1 CLK to PCLK": ngspice_figures(PULSE), "dlp_1 D to Q": ngspice_figures(DATA),
                        "dlp_1 setup at the table's setup": {"q_end": 0.999 * VDD},
                        "dlp_1 setup 10 % short of it": {"q_end": 0.001 * VDD},
                        "dlp_1 GATE pulse writing 1 at the table's width": {"q_end": 0.999 * VDD},
                        "dlp_1 GATE pulse writing 0 at the table's width": {"q_end": 0.001 * VDD},
                        "dlp_1 GATE pulse writing 1 10 % short of it": {"q_end": 0.001 * VDD},
                        "dlp_1 GATE pulse writing 0 10 % short of it": {"q_end": 0.001 * VDD},
                        "dftspc_1 CLK to Q": ngspice_figures(CLOCK),
                        # at the table after each rest, then 10 % short after each rest
                        SETUP_RUN: trial_figures(TAKES_1, TAKES_1, MISSES_1, TAKES_1),
                        HOLD_RUN: trial_figures(TAKES_1, TAKES_1, TAKES_1, MISSES_1),
                        # taking 1 after each rest, then 0, at the table on the light load, the middle
                        # load and max_capacitance, and then 10 % short on the light load and on max_capacitance
                        HIGH_RUN: trial_figures(*HIGH_PASSES)}
        # the pulse's energy in J, from which the supply's figures are made
        self.energy = (RISE_POWER + FALL_POWER) * 1e-12
        self.failing = {}

    def __call__(self, run, folder):
        self.runs.append(run)
        if run.name in self.failing:
            raise self.failing[run.name]
        if run.name == ENERGY_RUN and run.name not in self.figures:
            return supply_figures(run.deck, self.energy)
        return dict(self.figures[run.name])

    def deck(self, name):
        return next(run.deck for run in self.runs if run.name == name)


@pytest.fixture
def project(tmp_path, monkeypatch):
    write_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    cells = tmp_path / "build" / "lib" / "tt_0p50" / "cells"
    cells.mkdir(parents=True)
    for cell in ("pgen_1", "dlp_1", "dftspc_1"):
        (cells / f"{cell}.json").write_text(json.dumps(characterisation(cell)))
    (tmp_path / "build" / "extracted" / "dftspc_1.spice").write_text(
        ".subckt dftspc_1 D CLK VGND VNB VPB VPWR Q\nX0 Q D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
        ".ends dftspc_1\n")
    return tmp_path


@pytest.fixture
def ngspice(monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(crosscheck, "simulate", fake)
    return fake


def crosscheck_main(*words):
    return crosscheck.main(["--corner", "tt_0p50", *words])


# comparison rule and setup verdict

@pytest.mark.parametrize("table, measured, passes", [
    (104.99e-9, 100e-9, True),
    (105.01e-9, 100e-9, False),
    (95.01e-9, 100e-9, True),
    (94.99e-9, 100e-9, False),
    (100e-9, 95.3e-9, True),
    (100e-9, 95.2e-9, False),
    (11.99e-12, 10e-12, True),
    (12.01e-12, 10e-12, False),
    (8.01e-12, 10e-12, True),
    (7.99e-12, 10e-12, False),
    (1.99e-12, 0.0, True),
    (-2.01e-12, 0.0, False),
    (math.nan, 100e-9, False),
    (100e-9, math.inf, False),
])
def test_a_table_value_passes_within_five_percent_of_ngspice_or_two_ps(table, measured, passes):
    assert crosscheck.within(table, measured) is passes


@pytest.mark.parametrize("share, outcome", [(0.901, "stores 1"), (0.899, "between"), (0.5, "between"),
                                            (0.101, "between"), (0.099, "keeps 0")])
def test_q_above_ninety_percent_stores_and_below_ten_percent_keeps(share, outcome):
    assert crosscheck.verdict(share) == outcome


@pytest.mark.parametrize("share, new, outcome", [(0.901, 1, "written"), (0.899, 1, "between"), (0.101, 1, "between"),
                                                 (0.099, 1, "kept"), (0.099, 0, "written"), (0.101, 0, "between"),
                                                 (0.899, 0, "between"), (0.901, 0, "kept")])
def test_a_pulse_writes_past_ninety_percent_toward_the_new_value_and_keeps_within_ten_of_the_old(share, new,
                                                                                                   outcome):
    assert crosscheck.written(share, new) == outcome


@pytest.mark.parametrize("table, measured, passes", [
    (10.99e-15, 10e-15, True),
    (11.01e-15, 10e-15, False),
    (9.01e-15, 10e-15, True),
    (8.99e-15, 10e-15, False),
    (10e-15, 9.1e-15, True),
    (10e-15, 9.0e-15, False),
    (20e-15, 10e-15, False),
    (5e-15, 10e-15, False),
    (10e-12, 10e-15, False),
    (0.0, 0.0, True),
    (1e-18, 0.0, False),
    (math.nan, 10e-15, False),
])
def test_an_energy_passes_within_ten_percent_of_ngspice(table, measured, passes):
    assert crosscheck.energy_within(table, measured) is passes


def test_the_short_setup_is_ten_percent_less_on_either_side_of_zero():
    assert crosscheck.shortened(288.31e-9) == pytest.approx(259.479e-9, rel=1e-12)
    assert crosscheck.shortened(-100e-9) == pytest.approx(-110e-9, rel=1e-12)


# the decks

MEASURE = re.compile(r"^meas tran (\w+) trig v\((\w+)\) val=(\S+) (rise|fall)=1 "
                     r"targ v\((\w+)\) val=(\S+) (rise|fall)=1$", re.MULTILINE)


def measures(deck):
    return {name: ((trigger, float(low), first), (target, float(high), second))
            for name, trigger, low, first, target, high, second in MEASURE.findall(deck)}


def edges(deck, pin):
    """The 50 % times and the full slews of a PWL source, from its points."""
    points = re.search(rf"^v{pin} {pin} 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
    pairs = [(float(moment), float(volts)) for moment, volts in zip(points[::2], points[1::2])]
    return [((start + end) / 2, end - start) for (start, low), (end, high) in zip(pairs, pairs[1:]) if low != high]


def test_the_pulse_deck_times_both_pclk_edges_from_clk_rising(project, ngspice):
    assert crosscheck_main() == 0
    deck = ngspice.deck("pgen_1 CLK to PCLK")
    assert measures(deck) == {
        "cell_rise": (("clk", 0.25, "rise"), ("pclk", 0.25, "rise")),
        "cell_fall": (("clk", 0.25, "rise"), ("pclk", 0.25, "fall")),
        "rise_transition": (("pclk", 0.1, "rise"), ("pclk", 0.4, "rise")),
        "fall_transition": (("pclk", 0.4, "fall"), ("pclk", 0.1, "fall")),
    }
    [(_, slew)] = edges(deck, "clk")
    assert slew == pytest.approx(200e-9)
    assert re.search(r"^cpclk pclk 0 4\.85e-15$", deck, re.MULTILINE)
    assert re.search(r"^x1 clk 0 0 pwr pwr pclk pgen_1$", deck, re.MULTILINE)


def test_the_latch_deck_moves_d_both_ways_with_gate_high(project, ngspice):
    assert crosscheck_main() == 0
    deck = ngspice.deck("dlp_1 D to Q")
    assert measures(deck) == {
        "cell_rise": (("d", 0.25, "rise"), ("q", 0.25, "rise")),
        "cell_fall": (("d", 0.25, "fall"), ("q", 0.25, "fall")),
        "rise_transition": (("q", 0.1, "rise"), ("q", 0.4, "rise")),
        "fall_transition": (("q", 0.4, "fall"), ("q", 0.1, "fall")),
    }
    assert [slew for _, slew in edges(deck, "d")] == pytest.approx([200e-9, 200e-9])
    assert re.search(r"^vgate gate 0 dc 0\.5$", deck, re.MULTILINE)
    assert re.search(r"^cq q 0 4\.85e-15$", deck, re.MULTILINE)


@pytest.mark.parametrize("name, lead", [("dlp_1 setup at the table's setup", 288.31e-9),
                                        ("dlp_1 setup 10 % short of it", 259.479e-9)])
def test_the_setup_decks_move_d_before_gate_falls_on_the_light_load(project, ngspice, name, lead):
    assert crosscheck_main() == 0
    deck = ngspice.deck(name)
    [(data, data_slew)] = edges(deck, "d")
    [(closing, enable_slew)] = edges(deck, "gate")
    assert closing - data == pytest.approx(lead, rel=1e-9)
    assert (data_slew, enable_slew) == pytest.approx((200e-9, 200e-9))
    assert re.search(r"^cq q 0 5e-16$", deck, re.MULTILINE)
    end = float(re.search(r"^meas tran q_end find v\(q\) at=(\S+)$", deck, re.MULTILINE).group(1))
    assert end > closing + 10e-6


@pytest.mark.parametrize("new, label, width", [(1, "at the table's width", 265.06e-9),
                                               (0, "at the table's width", 265.06e-9),
                                               (1, "10 % short of it", 238.554e-9),
                                               (0, "10 % short of it", 238.554e-9)])
def test_the_width_decks_move_d_with_gate_low_then_pulse_gate_on_the_light_load(project, ngspice, new, label, width):
    assert crosscheck_main() == 0
    deck = ngspice.deck(f"dlp_1 GATE pulse writing {new} {label}")
    [(moved, data_slew)] = edges(deck, "d")
    closed, opened, ended = edges(deck, "gate")
    assert re.search(rf"^vd d 0 pwl\(0 {0.5 * (1 - new):g} ", deck, re.MULTILINE)
    assert re.search(r"^vgate gate 0 pwl\(0 0\.5 ", deck, re.MULTILINE)
    assert closed[0] + closed[1] / 2 <= moved - data_slew / 2
    assert moved + data_slew / 2 <= opened[0] - opened[1] / 2
    assert ended[0] - opened[0] == pytest.approx(width, rel=1e-9)
    assert [slew for _, slew in (closed, opened, ended)] == pytest.approx([200e-9] * 3)
    assert data_slew == pytest.approx(20e-9)
    assert re.search(r"^cq q 0 5e-16$", deck, re.MULTILINE)
    end = float(re.search(r"^meas tran q_end find v\(q\) at=(\S+)$", deck, re.MULTILINE).group(1))
    assert end > ended[0] + 10e-6


def test_the_energy_deck_integrates_the_supply_from_before_clk_to_after_the_pulse(project, ngspice):
    assert crosscheck_main() == 0
    deck = ngspice.deck(ENERGY_RUN)
    [(rise, slew)] = edges(deck, "clk")
    start, end = map(float, INTEGRAL.search(deck).groups())
    assert slew == pytest.approx(200e-9)
    assert start <= rise - slew / 2
    # past the pulse's fall at 1172 ns and the characteriser's 20 us of settling after the edge
    assert end >= rise + slew / 2 + 20e-6 - 1e-12
    assert re.search(rf"^meas tran supply_rest find i\(vpwr\) at={re.escape(INTEGRAL.search(deck).group(2))}$",
                     deck, re.MULTILINE)
    assert re.search(r"^cpclk pclk 0 4\.85e-15$", deck, re.MULTILINE)


def test_the_drawn_energy_leaves_out_the_standing_current_and_the_load_once():
    energy = crosscheck.Energy(7.312e-15, 200e-9, 4.85e-15, 4.8e-6, 25.2e-6)
    found = {"supply_charge": -(16.0e-15 + 1e-10 * 20.4e-6), "supply_rest": -1e-10}
    assert crosscheck.drawn_energy(energy, found, 0.5) == pytest.approx(8.0e-15 - 1.2125e-15, rel=1e-9)


# the command

def test_figures_at_the_tables_pass_with_one_line_each(project, ngspice, capsys):
    assert crosscheck_main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 30
    assert lines[1].startswith("pgen_1 CLK to PCLK at 200 ns, 4.85 fF, cell_fall: table 1172.00 ns, "
                               "ngspice 1172.00 ns, difference +0.00 ns")
    assert lines[7].startswith("dlp_1 D to Q at 200 ns, 4.85 fF, fall_transition: table 126.11 ns, "
                               "ngspice 126.11 ns")
    assert "D 259.48 ns before GATE: Q ends at 0.001 of VDD, keeps 0" in lines[9]
    assert lines[10].startswith("dlp_1 GATE pulse at 200 ns, 0.5 fF (table 265.06 ns), writing 1 at the table's "
                                "width: Q ends at 0.999 of VDD, written")
    assert "238.55 ns: writing 1 Q ends at 0.001 of VDD, kept, writing 0 Q ends at 0.001 of VDD, written" in lines[12]
    assert lines[13].startswith("pgen_1 pulse energy at 200 ns, 4.85 fF, rise_power + fall_power: "
                                "table 0.007312 pJ, ngspice 0.007312 pJ, difference +0.00 %")
    assert lines[14].startswith("dftspc_1 CLK to Q at 200 ns, 4.85 fF, cell_rise: table 176.15 ns, ngspice 176.15 ns")
    assert lines[18] == ("dftspc_1 setup of D rising against CLK rising at D 200 ns, CLK 200 ns (table -25.90 ns), "
                         "at the table's value, D 25.90 ns after CLK: after CLK low for the settling time "
                         "Q 0.990, 0.980, 1.000 of VDD, taken; after CLK low for 15.26 us Q 0.990, 0.980, 1.000 of VDD, "
                         "taken, wanted taken in each, pass")
    assert "10 % short of it, D 28.49 ns after CLK: after CLK low for the settling time Q 0.010, 0.000, 0.000" in lines[19]
    assert "10 % short of it, D 212.22 ns before CLK: " in lines[21]
    high = "dftspc_1 CLK high at 200 ns (table 233.58 ns), "
    assert lines[22].startswith(high + "at the table's width on 0.5 fF, taking 1: ")
    assert lines[25].startswith(high + "at the table's width on 4.85 fF, taking 0: ")
    assert lines[27].startswith(high + "at the table's width on 47 fF, taking 0: ")
    assert lines[28].startswith(high + "210.22 ns: taking 1 on 0.5 fF after")
    assert "; taking 1 on 47 fF after CLK low for 15.26 us Q 0.010, 0.000, 0.000 of VDD, missed;" in lines[28]
    assert all(line.endswith("pass") for line in lines[:29])
    assert lines[29].startswith(f"tt_0p50: 0 of {CHECKS} checks fail")
    assert not list((project / "build" / "lib" / "tt_0p50" / "work").iterdir())


@pytest.mark.parametrize("run, name, scale, passes", [
    ("pgen_1 CLK to PCLK", "cell_fall", 1 / 1.049, True),
    ("pgen_1 CLK to PCLK", "cell_fall", 1 / 1.051, False),
    ("pgen_1 CLK to PCLK", "cell_rise", 1 / 0.951, True),
    ("pgen_1 CLK to PCLK", "cell_rise", 1 / 0.949, False),
    ("dlp_1 D to Q", "rise_transition", 1 / 1.051, False),
    ("dlp_1 D to Q", "fall_transition", 1 / 0.949, False),
])
def test_a_figure_past_the_bar_fails_the_command(project, ngspice, capsys, run, name, scale, passes):
    ngspice.figures[run][name] *= scale
    assert crosscheck_main() == (0 if passes else 1)
    out = capsys.readouterr().out
    assert out.splitlines()[-1].startswith(f"tt_0p50: {0 if passes else 1} of {CHECKS} checks fail")
    assert f"{name}: table" in out


@pytest.mark.parametrize("at_table, short, failures", [
    (0.901, 0.099, 0),
    (0.899, 0.099, 1),
    (0.901, 0.101, 1),
    (0.5, 0.5, 2),
    (0.001, 0.999, 2),
])
def test_setup_needs_q_stored_at_the_table_and_kept_ten_percent_short(project, ngspice, capsys, at_table, short,
                                                                       failures):
    ngspice.figures["dlp_1 setup at the table's setup"]["q_end"] = at_table * VDD
    ngspice.figures["dlp_1 setup 10 % short of it"]["q_end"] = short * VDD
    assert crosscheck_main() == (1 if failures else 0)
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"tt_0p50: {failures} of {CHECKS} checks fail")


@pytest.mark.parametrize("failing, figures", [
    (spice.SpiceError("ngspice reported errors on deck.sp (exit 0):\n  Error: measure  cell_fall  out of interval"),
     None),
    (None, {"cell_rise": 234.85e-9, "rise_transition": 47.16e-9, "fall_transition": 38.03e-9}),
    (None, {"cell_rise": 234.85e-9, "cell_fall": math.nan, "rise_transition": 47.16e-9, "fall_transition": 38.03e-9}),
])
def test_a_failed_simulation_fails_its_figures(project, ngspice, capsys, failing, figures):
    if failing:
        ngspice.failing["pgen_1 CLK to PCLK"] = failing
    else:
        ngspice.figures["pgen_1 CLK to PCLK"] = figures
    assert crosscheck_main() == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith(f"tt_0p50: 4 of {CHECKS} checks fail")
    assert captured.out.count("ngspice failed, FAIL") == 4
    error = captured.err.splitlines()
    assert len(error) == 1 and error[0].startswith("detenta crosscheck: pgen_1 CLK to PCLK: ")


@pytest.mark.parametrize("table_width, short, failures", [
    ((0.999, 0.001), (0.001, 0.001), 0),
    ((0.999, 0.001), (0.999, 0.999), 0),
    ((0.999, 0.001), (0.001, 0.999), 0),
    ((0.999, 0.001), (0.999, 0.5), 1),
    ((0.999, 0.001), (0.999, 0.001), 1),
    ((0.999, 0.001), (0.5, 0.001), 1),
    ((0.899, 0.001), (0.001, 0.001), 1),
    ((0.999, 0.101), (0.999, 0.001), 2),
    ((0.001, 0.999), (0.001, 0.999), 2),
])
def test_gate_pulse_must_write_both_values_at_the_table_and_miss_one_ten_percent_short(project, ngspice, capsys,
                                                                                       table_width, short, failures):
    for new, at_table, shorter in zip((1, 0), table_width, short):
        ngspice.figures[f"dlp_1 GATE pulse writing {new} at the table's width"]["q_end"] = at_table * VDD
        ngspice.figures[f"dlp_1 GATE pulse writing {new} 10 % short of it"]["q_end"] = shorter * VDD
    assert crosscheck_main() == (1 if failures else 0)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith(f"tt_0p50: {failures} of {CHECKS} checks fail")
    assert sum(line.endswith("FAIL") for line in lines[10:13]) == failures


@pytest.mark.parametrize("scale, passes", [(1 / 1.099, True), (1 / 1.101, False), (1 / 0.901, True),
                                           (1 / 0.899, False), (2.0, False), (0.5, False), (1e-3, False)])
def test_a_pulse_energy_past_ten_percent_fails_the_command(project, ngspice, capsys, scale, passes):
    ngspice.energy *= scale
    assert crosscheck_main() == (0 if passes else 1)
    lines = capsys.readouterr().out.splitlines()
    assert lines[13].startswith("pgen_1 pulse energy") and lines[13].endswith("pass" if passes else "FAIL")
    assert lines[-1].startswith(f"tt_0p50: {0 if passes else 1} of {CHECKS} checks fail")


@pytest.mark.parametrize("run, figures, failures", [
    ("dlp_1 GATE pulse writing 0 at the table's width", {}, 1),
    ("dlp_1 GATE pulse writing 1 10 % short of it", {"q_end": math.nan}, 1),
    (ENERGY_RUN, {"supply_charge": -8.5e-15 / VDD}, 1),
    (ENERGY_RUN, {"supply_rest": -STANDING}, 1),
])
def test_a_width_or_energy_figure_that_ngspice_leaves_out_fails(project, ngspice, capsys, run, figures, failures):
    ngspice.figures[run] = figures
    assert crosscheck_main() == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith(f"tt_0p50: {failures} of {CHECKS} checks fail")
    assert captured.out.count("ngspice failed, FAIL") == failures
    assert captured.err.startswith(f"detenta crosscheck: {run}: ngspice gave no ")


def test_a_failed_energy_run_is_no_pass(project, ngspice, capsys):
    ngspice.failing[ENERGY_RUN] = spice.SpiceError("ngspice is not on PATH")
    assert crosscheck_main() == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"tt_0p50: 1 of {CHECKS} checks fail")


def test_a_failed_setup_run_is_no_pass(project, ngspice, capsys):
    ngspice.failing["dlp_1 setup 10 % short of it"] = spice.SpiceError("ngspice is not on PATH")
    assert crosscheck_main() == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"tt_0p50: 1 of {CHECKS} checks fail")


def write_input(project, relative, text):
    path = project / relative
    if text is None:
        path.unlink()
    else:
        path.write_text(text)


PGEN = "build/lib/tt_0p50/cells/pgen_1.json"
DLP = "build/lib/tt_0p50/cells/dlp_1.json"
MISSHAPEN = characterisation("dlp_1")
MISSHAPEN["arcs"][1]["cell_fall"] = MISSHAPEN["arcs"][1]["cell_fall"][:6]
NO_WIDTH = characterisation("dlp_1") | {"inputs": {"GATE": {"clock": True}}}
NO_ENERGY = characterisation("pgen_1")
del NO_ENERGY["arcs"][0]["fall_power"]


@pytest.mark.parametrize("relative, text, message", [
    (PGEN, None, "pgen_1.json is missing (detenta lib --corner tt_0p50 writes it)"),
    (DLP, "", "dlp_1.json is empty"),
    (PGEN, '{"cell": "pgen_1", "arcs": [', "pgen_1.json is not JSON"),
    (PGEN, json.dumps(characterisation("pgen_1", "ss_0p50")), "was written for corner 'ss_0p50', not tt_0p50"),
    (DLP, json.dumps(characterisation("pgen_1")), "does not hold the characterisation of dlp_1"),
    (DLP, json.dumps(MISSHAPEN), "dlp_1 D to Q cell_fall is not a 7 x 7 table"),
    (DLP, json.dumps(characterisation("dlp_1") | {"constraints": []}), "0 setup_falling tables"),
    (DLP, json.dumps(NO_WIDTH), "inputs.GATE.min_pulse_width_high_ns is None, not a width"),
    (PGEN, json.dumps(NO_ENERGY), "pgen_1 CLK to PCLK fall_power is not a 7 x 7 table"),
    ("build/extracted/pgen_1.spice", None, "build/extracted/pgen_1.spice is missing"),
    ("build/extracted/dlp_1.spice", "", "build/extracted/dlp_1.spice is empty"),
    ("build/extracted/dlp_1.spice", "\x00\x01 garbage\n", "stands outside any subcircuit"),
])
def test_bad_input_stops_with_exit_2_before_any_simulation(project, ngspice, capsys, relative, text, message):
    write_input(project, relative, text)
    assert crosscheck_main() == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and captured.err.startswith("detenta crosscheck: ")
    assert message in captured.err
    assert ngspice.runs == []


@pytest.mark.parametrize("words, message", [
    (["--corner", "nokit_0p50"], "unknown corner 'nokit_0p50'"),
    ([], "--corner"),
    (["--corner", "tt_0p50", "--workers", "0"], "--workers must be at least 1"),
])
def test_bad_arguments_stop_with_exit_2(project, ngspice, capsys, words, message):
    assert crosscheck.main(words) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error
    assert ngspice.runs == []


def test_another_lib_dir_is_read(project, ngspice, capsys):
    (project / "build" / "lib").rename(project / "elsewhere")
    assert crosscheck_main() == 2
    assert "build/lib/tt_0p50/cells/pgen_1.json is missing" in capsys.readouterr().err
    assert crosscheck_main("--lib-dir", "elsewhere") == 0


def test_the_command_is_known_to_detenta(project, ngspice, capsys):
    assert cli.main(["crosscheck", "--corner", "nokit_0p50"]) == 2
    assert "unknown corner 'nokit_0p50'" in capsys.readouterr().err


# the flip-flop

FLOP_MEASURE = re.compile(r"^meas tran (\w+) trig v\((\w+)\) val=(\S+) (rise|fall)=1 td=(\S+) "
                          r"targ v\((\w+)\) val=(\S+) (rise|fall)=1 td=(\S+)$", re.MULTILINE)


def test_the_flop_deck_times_q_from_the_second_and_third_rising_clock(project, ngspice):
    assert crosscheck_main() == 0
    deck = ngspice.deck("dftspc_1 CLK to Q")
    clock, data = edges(deck, "clk"), edges(deck, "d")
    rises = [moment for moment, _ in clock[::2]]
    assert len(clock) == 5 and len(rises) == 3 and len(data) == 2
    assert rises[0] < data[0][0] < rises[1] < data[1][0] < rises[2]
    assert all(slew == pytest.approx(200e-9) for _, slew in clock + data)
    found = {name: (trigger, float(level), edge, float(start), target, float(at), direction, float(until))
             for name, trigger, level, edge, start, target, at, direction, until in FLOP_MEASURE.findall(deck)}
    assert sorted(found) == sorted(crosscheck.FIGURES)
    for name, rise in (("cell_rise", rises[1]), ("cell_fall", rises[2])):
        trigger, level, edge, start, target, at, direction, until = found[name]
        assert (trigger, level, edge, target, at, direction) == ("clk", 0.25, "rise", "q", 0.25, name[5:])
        assert rises[rises.index(rise) - 1] < start == until < rise - 100e-9
    assert found["rise_transition"][:3] == ("q", 0.1, "rise") and found["rise_transition"][5] == 0.4
    assert found["fall_transition"][3] == found["cell_fall"][3]
    assert re.search(r"^cq q 0 4\.85e-15$", deck, re.MULTILINE)
    assert re.search(r"^x1 d clk 0 0 pwr pwr q dftspc_1$", deck, re.MULTILINE)


def deck_measure(deck, name):
    return float(re.search(rf"^meas tran {name} .*?(?:at|to)=(\S+)$", deck, re.MULTILINE).group(1))


# Q rises in both: the setup takes D's new 1, and the hold keeps the 1 that D held at the edge
@pytest.mark.parametrize("run, rising, offsets", [
    (SETUP_RUN, True, [25.9e-9, 25.9e-9, 28.49e-9, 28.49e-9]),
    (HOLD_RUN, True, [-192.93e-9, -192.93e-9, -212.223e-9, -212.223e-9]),
])
def test_the_flop_setup_and_hold_decks_move_d_as_the_characteriser_does(project, ngspice, run, rising, offsets):
    assert crosscheck_main() == 0
    deck = ngspice.deck(run)
    for index, offset in enumerate(offsets):
        clock, data = edges(deck, f"clk_{index}"), edges(deck, f"d_{index}")
        edge = clock[-2][0]
        falls = [moment for moment, _ in clock[1:-2:2]]
        assert data[-1][0] - edge == pytest.approx(offset, rel=1e-9)
        # every other copy rests with CLK low for half the slowest clock period before the edge
        low = edge - falls[-1] - 200e-9
        assert (low >= 15.26e-6 - 1e-12) is (index % 2 == 1)
        assert deck_measure(deck, f"q_deadline_{index}") == pytest.approx(edge + 3 * LIGHT[True], rel=1e-9)
        assert deck_measure(deck, f"q_end_{index}") > clock[-1][0]
        worst = re.search(rf"^meas tran q_worst_{index} (min|max) v\(q_{index}\) from=(\S+) to=(\S+)$", deck,
                          re.MULTILINE)
        assert float(worst.group(3)) == deck_measure(deck, f"q_end_{index}")
        assert re.search(rf"^cq_{index} q_{index} 0 5e-16$", deck, re.MULTILINE)
        assert re.search(rf"^x{index} d_{index} clk_{index} 0 0 pwr pwr q_{index} dftspc_1$", deck, re.MULTILINE)
        assert data[-1][1] == pytest.approx(200e-9)
        assert worst.group(1) == ("min" if rising else "max")


# the table's width on the light load, the middle load and max_capacitance, then 10 % short on the light load
# and on max_capacitance
HIGH_CASES = [(1.0, 5e-16, LIGHT), (1.0, 4.85e-15, MIDDLE), (1.0, 4.7e-14, HEAVY), (0.9, 5e-16, LIGHT),
              (0.9, 4.7e-14, HEAVY)]


def test_the_flop_high_width_deck_pulses_clk_for_the_table_on_each_load_and_ten_percent_less(project, ngspice):
    assert crosscheck_main() == 0
    deck = ngspice.deck(HIGH_RUN)
    assert not re.search(r"^x20 ", deck, re.MULTILINE)
    for index in range(20):
        share, load, nominal = HIGH_CASES[index // 4]
        clock = edges(deck, f"clk_{index}")
        assert clock[-1][0] - clock[-2][0] == pytest.approx(FLOP_WIDTH * 1e-9 * share, rel=1e-9)
        taking = 1 if index % 4 < 2 else 0
        assert deck_measure(deck, f"q_deadline_{index}") == pytest.approx(clock[-2][0] + 3 * nominal[bool(taking)],
                                                                          rel=1e-9)
        assert re.search(rf"^meas tran q_worst_{index} {'min' if taking else 'max'} ", deck, re.MULTILINE)
        assert re.search(rf"^cq_{index} q_{index} 0 {load:g}$", deck, re.MULTILINE)
        assert edges(deck, f"d_{index}")[-1][1] == pytest.approx(20e-9)


@pytest.mark.parametrize("shares, rising, taken", [
    ((0.501, 0.501, 0.901), True, True),
    ((0.499, 0.6, 0.95), True, False),
    ((0.6, 0.499, 0.95), True, False),
    ((0.6, 0.6, 0.899), True, False),
    ((0.499, 0.499, 0.099), False, True),
    ((0.501, 0.4, 0.05), False, False),
    ((0.4, 0.501, 0.05), False, False),
    ((0.4, 0.4, 0.101), False, False),
    ((math.nan, 0.9, 1.0), True, False),
])
def test_q_takes_the_new_value_past_half_from_the_deadline_and_near_its_rail_at_the_end(shares, rising, taken):
    assert crosscheck.takes(shares, rising) is taken


@pytest.mark.parametrize("run, trials, failures", [
    (SETUP_RUN, (TAKES_1, MISSES_1, MISSES_1, MISSES_1), 1),
    (SETUP_RUN, (MISSES_1, TAKES_1, MISSES_1, TAKES_1), 1),
    (SETUP_RUN, (TAKES_1, TAKES_1, TAKES_1, TAKES_1), 1),
    (SETUP_RUN, (TAKES_1, TAKES_1, (0.3, 0.3, 1.0), TAKES_1), 0),
    (HOLD_RUN, (TAKES_1, (0.99, 0.49, 1.0), TAKES_1, TAKES_1), 2),
    (HIGH_RUN, (TAKES_1, TAKES_1, TAKES_0, MISSES_0) + HIGH_PASSES[4:], 1),
    (HIGH_RUN, HIGH_PASSES[:12] + NO_SHORT_MISS, 1),
    (HIGH_RUN, HIGH_PASSES[:12] + (MISSES_1, TAKES_1, TAKES_0, TAKES_0) + NO_SHORT_MISS[4:], 0),
    (HIGH_RUN, HIGH_PASSES[:12] + NO_SHORT_MISS[:4] + (TAKES_1, TAKES_1, TAKES_0, MISSES_0), 0),
    (HIGH_RUN, (MISSES_1, TAKES_1, TAKES_0, MISSES_0) + HIGH_PASSES[4:12] + NO_SHORT_MISS, 3),
    # a miss on the middle load, or on max_capacitance, in either value
    (HIGH_RUN, HIGH_PASSES[:4] + (TAKES_1, MISSES_1, TAKES_0, TAKES_0) + HIGH_PASSES[8:], 1),
    (HIGH_RUN, HIGH_PASSES[:8] + (TAKES_1, TAKES_1, TAKES_0, MISSES_0) + HIGH_PASSES[12:], 1),
    (HIGH_RUN, HIGH_PASSES[:8] + (MISSES_1, TAKES_1, MISSES_0, TAKES_0) + HIGH_PASSES[12:], 2),
])
def test_the_flop_takes_the_value_at_the_table_after_each_rest_and_misses_it_ten_percent_short(
        project, ngspice, capsys, run, trials, failures):
    ngspice.figures[run] = trial_figures(*trials)
    assert crosscheck_main() == (1 if failures else 0)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith(f"tt_0p50: {failures} of {CHECKS} checks fail")
    assert sum(line.endswith("FAIL") for line in lines[18:29]) == failures


@pytest.mark.parametrize("run, failures", [("dftspc_1 CLK to Q", 4), (SETUP_RUN, 2), (HIGH_RUN, 7)])
def test_a_failed_flop_run_fails_each_of_its_checks(project, ngspice, capsys, run, failures):
    ngspice.failing[run] = spice.SpiceError("ngspice reported errors on deck.sp (exit 1):\n  Error: no such vector")
    assert crosscheck_main() == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith(f"tt_0p50: {failures} of {CHECKS} checks fail")
    assert captured.out.count("ngspice failed, FAIL") == failures
    assert captured.err == f"detenta crosscheck: {run}: ngspice reported errors on deck.sp (exit 1): Error: no such vector\n"


def test_a_flop_figure_that_ngspice_leaves_out_fails(project, ngspice, capsys):
    figures = trial_figures(TAKES_1, TAKES_1, TAKES_1, MISSES_1)
    del figures["q_worst_2"]
    ngspice.figures[HOLD_RUN] = figures
    assert crosscheck_main() == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith(f"tt_0p50: 2 of {CHECKS} checks fail")
    assert captured.err.startswith(f"detenta crosscheck: {HOLD_RUN}: ngspice gave no q_worst_2 ")


FLOP = "build/lib/tt_0p50/cells/dftspc_1.json"
NO_HOLD = characterisation("dftspc_1")
NO_HOLD["constraints"] = NO_HOLD["constraints"][:1]
NO_CLOCK_WIDTH = characterisation("dftspc_1") | {"inputs": {"CLK": {"clock": True}}}
SHORT_SETUP = characterisation("dftspc_1")
SHORT_SETUP["constraints"][0]["rise_constraint"] = SHORT_SETUP["constraints"][0]["rise_constraint"][:2]
NO_CLOCK_ARC = characterisation("dftspc_1") | {"arcs": []}
NO_MAX_LOAD = characterisation("dftspc_1") | {"outputs": {"Q": {"function": "IQ"}}}
OFF_AXIS_MAX_LOAD = characterisation("dftspc_1") | {"outputs": {"Q": {"function": "IQ", "max_capacitance_pf": 0.0471}}}


@pytest.mark.parametrize("relative, text, message", [
    (FLOP, None, "dftspc_1.json is missing (detenta lib --corner tt_0p50 writes it)"),
    (FLOP, '{"cell": "dftspc_1", "constraints": [', "dftspc_1.json is not JSON"),
    (FLOP, json.dumps(characterisation("dlp_1")), "does not hold the characterisation of dftspc_1"),
    (FLOP, json.dumps(NO_HOLD), "dftspc_1 has 0 hold_rising tables of D against CLK, not one"),
    (FLOP, json.dumps(SHORT_SETUP), "dftspc_1 setup_rising rise_constraint is not a 3 x 3 table"),
    (FLOP, json.dumps(NO_CLOCK_WIDTH), "dftspc_1: inputs.CLK.min_pulse_width_high_ns is None, not a width"),
    (FLOP, json.dumps(NO_CLOCK_ARC), "dftspc_1 has 0 arcs from CLK to Q, not one"),
    (FLOP, json.dumps(NO_MAX_LOAD), "dftspc_1: outputs.Q.max_capacitance_pf is None, not a load"),
    (FLOP, json.dumps(OFF_AXIS_MAX_LOAD),
     "dftspc_1: max_capacitance of 0.0471 pF is not the delay table's last load, 0.047 pF"),
    ("build/extracted/dftspc_1.spice", None, "build/extracted/dftspc_1.spice is missing"),
])
def test_a_bad_flop_input_stops_with_exit_2_before_any_simulation(project, ngspice, capsys, relative, text, message):
    write_input(project, relative, text)
    assert crosscheck_main() == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and message in captured.err
    assert ngspice.runs == []


# known misses that signoff/pending lists

MAX_KEY = "release:crosscheck:dftspc_1_clk_high_max_capacitance:tt_0p50"
MIDDLE_KEY = "release:crosscheck:dftspc_1_clk_high_middle_load:tt_0p50"
# Q misses 1 on max_capacitance after the long rest, or 0 on the middle load after the short one
HEAVY_MISS = HIGH_PASSES[:8] + (TAKES_1, MISSES_1, TAKES_0, TAKES_0) + HIGH_PASSES[12:]
MIDDLE_MISS = HIGH_PASSES[:4] + (TAKES_1, TAKES_1, MISSES_0, TAKES_0) + HIGH_PASSES[8:]


def write_pending(project, *rows):
    text = "# what is not met\n\n" + "".join(f"{row}\n" for row in rows)
    (project / "pending").write_text(text)
    return ["--pending", "pending"]


@pytest.mark.parametrize("rows, trials, status, marked, summary", [
    ([f"{MAX_KEY}  misses 1"], HEAVY_MISS, 0, 1, "0 of 29 checks fail (1 more fails as listed in pending)"),
    ([f"{MAX_KEY}  misses 1", f"{MIDDLE_KEY} misses 0"], HEAVY_MISS, 1, 1,
     "1 of 29 checks fail (1 more fails as listed in pending)"),
    ([f"{MIDDLE_KEY} misses 0", f"{MAX_KEY} misses 1"], MIDDLE_MISS, 1, 1,
     "1 of 29 checks fail (1 more fails as listed in pending)"),
    ([f"{MAX_KEY} misses 1", f"{MIDDLE_KEY} misses 0"], HIGH_PASSES[:4] + (TAKES_1, TAKES_1, MISSES_0, TAKES_0)
     + (TAKES_1, MISSES_1, TAKES_0, TAKES_0) + HIGH_PASSES[12:], 0, 2,
     "0 of 29 checks fail (2 more fail as listed in pending)"),
    ([MAX_KEY.replace("tt_0p50", "ss_0p50") + " misses 1"], HEAVY_MISS, 1, 0, "1 of 29 checks fail"),
    ([f"{MAX_KEY} misses 1"], HIGH_PASSES, 1, 0, "1 of 29 checks fail"),
    ([], HEAVY_MISS, 1, 0, "1 of 29 checks fail"),
])
def test_a_listed_miss_is_printed_but_does_not_fail_and_a_listed_pass_does(project, ngspice, capsys, rows, trials,
                                                                          status, marked, summary):
    ngspice.figures[HIGH_RUN] = trial_figures(*trials)
    assert crosscheck_main(*write_pending(project, *rows)) == status
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith(f"tt_0p50: {summary}, in ")
    assert sum(", FAIL, listed as release:crosscheck:" in line for line in lines) == marked
    if trials == HIGH_PASSES:
        assert lines[-2] == f"{MAX_KEY}: listed in pending, yet every check under it passes, FAIL"


def test_a_listing_with_one_of_its_groups_failing_stands(project, ngspice, capsys):
    # on max_capacitance Q takes 1 after both rests, and misses 0 after the long one
    ngspice.figures[HIGH_RUN] = trial_figures(*HIGH_PASSES[:8], TAKES_1, TAKES_1, TAKES_0, MISSES_0, *HIGH_PASSES[12:])
    assert crosscheck_main(*write_pending(project, f"{MAX_KEY} misses 0")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[26].endswith("taking 1 after CLK low for 15.26 us Q 0.990, 0.980, 1.000 of VDD, taken, "
                              "wanted taken in each, pass")
    assert lines[27].endswith(f"FAIL, listed as {MAX_KEY}")


@pytest.mark.parametrize("rows, message", [
    (["release:crosscheck:dftspc_1_clk_high_light:tt_0p50 misses"], "names no check of detenta crosscheck"),
    (["release:crosscheck:dftspc_1_clk_high_max_capacitance misses"], "is not release:crosscheck:LISTING:CORNER"),
    (["release:crosscheck:dftspc_1_clk_high_max_capacitance:tt_0p50:x misses"],
     "is not release:crosscheck:LISTING:CORNER"),
    ([MAX_KEY], "is not release:crosscheck:LISTING:CORNER with a reason"),
    (None, "pending is missing"),
])
def test_a_garbled_or_missing_pending_list_stops_before_any_simulation(project, ngspice, capsys, rows, message):
    words = write_pending(project, *(rows or []))
    if rows is None:
        (project / "pending").unlink()
    assert crosscheck_main(*words) == 2
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""
    assert ngspice.runs == []


def test_rows_of_other_keys_are_not_the_crosschecks(project, ngspice, capsys):
    rows = ["detenta:spec:pulse_write  margin", "release:cell:inv_1 not built yet", "release:crosscheckx:a:b c"]
    assert crosscheck_main(*write_pending(project, *rows)) == 0
