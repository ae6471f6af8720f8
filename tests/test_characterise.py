import json
import math
import re
import shutil

import numpy as np
import pytest

from detenta import spice
from detenta.characterise import bench, command, latch, library, measure, plan, pulse, search
from detenta.characterise.bench import Pins, Stimulus, Waves

from conftest import CASES, ROOT

VDD = 0.5
NETLISTS = {
    "dlp_1": ".subckt dlp_1 D GATE VGND VNB VPB VPWR Q\n"
             "X0 Q D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
             "Cw0 D GATE 2e-16\n.ends dlp_1\n",
    "pgen_1": ".subckt pgen_1 CLK VGND VNB VPB VPWR PCLK\n"
              "X0 PCLK CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends pgen_1\n",
    "tap_1": ".subckt tap_1 VGND VPWR\nCw0 VGND VPWR 4e-16\n.ends tap_1\n",
}


# search

def threshold_trial(threshold, asked_log=None):
    def trial(running, asked):
        if asked_log is not None:
            asked_log.append([list(values) for values in asked])
        return [[value >= threshold for value in values] for values in asked]
    return trial


@pytest.mark.parametrize("threshold", [1.2345e-6, -0.4321e-6, 2.9999e-6])
def test_the_search_ends_at_a_passing_value_within_one_percent_of_the_least(threshold):
    found = search.Search(-1e-6, 3e-6)
    asked = []
    value, = search.run_together([found], threshold_trial(threshold, asked))
    assert threshold <= value <= threshold + max(0.01 * abs(value), 1e-9)
    assert all(len(values) == 8 for each in asked for values in each)
    assert len(asked) <= 6


def test_eight_values_narrow_the_bracket_ninefold_after_the_first_transient():
    found = search.Search(0.0, 7.0)
    assert found.points() == pytest.approx([0, 1, 2, 3, 4, 5, 6, 7])
    found.record([False, False, False, True, True, True, True, True])
    assert (found.low, found.high) == (2.0, 3.0)
    assert found.points() == pytest.approx([2 + k / 9 for k in range(1, 9)])


def test_a_pass_of_every_value_inside_the_bracket_keeps_its_low_end():
    found = search.Search(0.0, 7.0)
    found.points()
    found.record([False, False, False, True, True, True, True, True])
    found.points()
    found.record([True] * 8)
    assert (found.low, found.high) == (2.0, pytest.approx(2 + 1 / 9))


@pytest.mark.parametrize("width, done", [(0.0101, True), (0.0102, False)])
def test_the_search_stops_at_one_percent_of_the_value(width, done):
    # only the lowest value fails, so the bracket is the first seventh: [1, 1 + width]
    found = search.Search(1.0, 1.0 + 7 * width)
    found.points()
    found.record([False] + [True] * 7)
    assert found.high == pytest.approx(1.0 + width)
    assert found.done is done


@pytest.mark.parametrize("width, done", [(0.99e-9, True), (1.01e-9, False)])
def test_the_search_stops_at_a_nanosecond_near_zero(width, done):
    found = search.Search(-width, 6 * width)
    found.points()
    found.record([False] + [True] * 7)
    assert found.high == pytest.approx(0.0, abs=1e-21)
    assert found.done is done


def test_the_search_fails_past_its_count_of_transients():
    # from a 4 us bracket to 1 % of 1.2345 us takes three transients
    value, = search.run_together([search.Search(-1e-6, 3e-6, transients=3)], threshold_trial(1.2345e-6))
    assert value >= 1.2345e-6
    with pytest.raises(search.SearchError, match="no result within 2 transients"):
        search.run_together([search.Search(-1e-6, 3e-6, transients=2)], threshold_trial(1.2345e-6))


def test_the_bracket_moves_up_when_every_value_fails_and_down_when_every_value_passes():
    up = search.Search(0.0, 7.0)
    up.points()
    up.record([False] * 8)
    assert min(up.points()) >= 7.0
    down = search.Search(0.0, 7.0)
    down.points()
    down.record([True] * 8)
    assert max(down.points()) <= 0.0


def test_a_pass_at_the_least_value_ends_the_search_there():
    found = search.Search(20e-9, 300e-9, least=20e-9)
    found.points()
    found.record([True] * 8)
    assert found.done and found.value == 20e-9
    above = search.Search(30e-9, 300e-9, least=20e-9)
    above.points()
    above.record([True] * 8)
    assert not above.done and min(above.points()) == pytest.approx(20e-9, rel=1e-9, abs=0)


def test_a_failure_above_a_pass_counts():
    found = search.Search(0.0, 7.0)
    found.points()
    found.record([False, True, False, True, True, True, True, True])
    assert (found.low, found.high) == (2.0, 3.0)


def test_searches_in_step_share_transients_until_each_ends():
    calls = []
    trial = threshold_trial(0.5, calls)
    values = search.run_together([search.Search(0, 7), search.Search(0, 1)], trial)
    assert values[0] >= 0.5 and values[1] >= 0.5
    assert len(calls[0]) == 2


# pass rules

def waves_of(time, volts, vdd=VDD, copies=1):
    columns = {}
    for copy in range(copies):
        columns[f"v(q_{copy})"] = np.asarray(volts, dtype=float)
        columns[f"v(d_{copy})"] = np.zeros(len(time))
        columns[f"v(gate_{copy})"] = np.zeros(len(time))
    return Waves(np.asarray(time, dtype=float), columns, vdd)


def setup_phase(nominal=100e-9):
    stimulus = Stimulus(latch.PINS, VDD, copies=1)
    return latch.constraint_phase(stimulus, 0.0, "setup", True, [50e-9], 20e-9, 20e-9, nominal)


@pytest.mark.parametrize("multiple, passes", [(2.99, True), (3.01, False)])
def test_setup_passes_when_q_crosses_half_within_three_nominal_delays_of_d(multiple, passes):
    nominal = 100e-9
    phase = setup_phase(nominal)
    crossing = phase.moves[0] + multiple * nominal
    time = [0, phase.moves[0], crossing - 10e-9, crossing + 10e-9, phase.end]
    waves = waves_of(time, [0, 0, 0.2, 0.3, VDD])
    assert latch.judge(waves, phase, [0]) == [passes]


def test_setup_fails_when_q_falls_back_past_half_before_the_end():
    phase = setup_phase()
    late = phase.end - 100e-9
    time = [0, phase.moves[0], phase.moves[0] + 100e-9, late, late + 10e-9, late + 20e-9, phase.end]
    assert latch.judge(waves_of(time, [0, 0, VDD, VDD, 0.24, VDD, VDD]), phase, [0]) == [False]
    assert latch.judge(waves_of(time, [0, 0, VDD, VDD, 0.26, VDD, VDD]), phase, [0]) == [True]


@pytest.mark.parametrize("end, passes", [(0.89, False), (0.91, True)])
def test_setup_needs_q_within_a_tenth_of_its_rail_at_the_end(end, passes):
    phase = setup_phase()
    time = [0, phase.moves[0], phase.moves[0] + 100e-9, phase.end]
    assert latch.judge(waves_of(time, [0, 0, end * VDD, end * VDD]), phase, [0]) == [passes]


@pytest.mark.parametrize("peak, passes", [(0.49, True), (0.51, False)])
def test_hold_passes_while_q_stays_short_of_half(peak, passes):
    stimulus = Stimulus(latch.PINS, VDD, copies=1)
    phase = latch.constraint_phase(stimulus, 0.0, "hold", True, [10e-9], 20e-9, 20e-9, 100e-9)
    time = [0, phase.ready, phase.moves[0], phase.moves[0] + 50e-9, phase.moves[0] + 100e-9, phase.end]
    waves = waves_of(time, [0, 0, 0, peak * VDD, 0, 0])
    assert latch.judge(waves, phase, [0]) == [passes]


def test_a_test_that_starts_from_the_wrong_value_is_an_error():
    phase = setup_phase()
    waves = waves_of([0, phase.end], [VDD, VDD])
    with pytest.raises(bench.BenchError, match="before the setup test"):
        latch.judge(waves, phase, [0])


def test_setup_and_hold_move_d_on_each_copy_by_its_own_value():
    stimulus = Stimulus(latch.PINS, VDD, copies=2)
    phase = latch.constraint_phase(stimulus, 0.0, "setup", True, [100e-9, -50e-9], 20e-9, 20e-9, 100e-9)
    assert phase.moves[0] == pytest.approx(phase.closing - 100e-9)
    assert phase.moves[1] == pytest.approx(phase.closing + 50e-9)
    held = latch.constraint_phase(Stimulus(latch.PINS, VDD, copies=2), 0.0, "hold", False, [100e-9, -50e-9],
                                  20e-9, 20e-9, 100e-9)
    assert held.moves[0] == pytest.approx(held.closing + 100e-9)
    assert held.moves[1] == pytest.approx(held.closing - 50e-9)


@pytest.mark.parametrize("kept, passes", [(0.949, False), (0.951, True)])
def test_a_clock_pulse_passes_while_the_output_pulse_keeps_95_percent(kept, passes):
    width = 1e-6
    phase = pulse.Phase(True, 0.0, 1e-6, 10e-6)
    time = [0, 1.2e-6, 1.21e-6, 1.2e-6 + kept * width, 1.21e-6 + kept * width, 10e-6]
    waves = Waves(np.array(time), {"v(pclk_0)": np.array([0, 0, VDD, VDD, 0, 0])}, VDD)
    assert pulse.judge(waves, phase, [0], width) == [passes]


# side states

@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_the_slowest_side_state_is_taken_in_either_order(order):
    tables = {"fast": {"delay": [[1.0, 2.0], [3.0, 4.0]]}, "slow": {"delay": [[1.0, 2.0], [3.0, 4.1]]}}
    assert search.slowest({state: tables[state] for state in order}, "delay") == "slow"


def test_equal_side_states_give_the_first():
    tables = {"first": {"delay": [[1.0]]}, "second": {"delay": [[1.0]]}}
    assert search.slowest(tables, "delay") == "first"


def test_a_side_state_without_a_number_is_refused():
    with pytest.raises(search.SearchError, match="not finite"):
        search.slowest({"a": {"delay": [[math.nan]]}}, "delay")


# stimulus and measurement

def test_an_edge_is_a_ramp_centred_on_its_time():
    stimulus = Stimulus(latch.PINS, VDD, copies=1)
    stimulus.edge("D", 1e-6, 1, 200e-9)
    stimulus.edge("D", 2e-6, 0, 100e-9)
    points = np.array(stimulus.points("D", 0))
    assert points == pytest.approx(np.array([(0, 0), (0.9e-6, 0), (1.1e-6, VDD), (1.95e-6, VDD), (2.05e-6, 0)]))


def test_overlapping_edges_are_refused_and_touching_ones_taken():
    stimulus = Stimulus(latch.PINS, VDD, copies=1)
    stimulus.edge("D", 1e-6, 1, 200e-9)
    stimulus.edge("D", 1.2e-6, 0, 200e-9)
    assert len(stimulus.points("D", 0)) == 4
    stimulus.edge("D", 1.39e-6, 1, 200e-9)
    with pytest.raises(bench.BenchError, match="overlap"):
        stimulus.points("D", 0)


def ramp_waves(start, end, vdd=VDD):
    time = np.linspace(0, 10e-6, 10001)
    volts = np.clip((time - start) / (end - start), 0, 1) * vdd
    return Waves(time, {"v(q_0)": volts}, vdd)


def test_delay_is_taken_at_half_and_transition_from_20_to_80_percent_over_0_6():
    waves = ramp_waves(2e-6, 3e-6)
    edge = measure.Edge("D", 1.5e-6, True, 100e-9, 9e-6)
    delay, transition = measure.output_edge(waves, "Q", 0, edge, True)
    assert delay == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert transition == pytest.approx(1e-6, rel=1e-6, abs=0)


def test_an_output_that_never_moves_is_an_error():
    waves = ramp_waves(2e-6, 3e-6)
    with pytest.raises(bench.BenchError, match="did not fall"):
        measure.output_edge(waves, "Q", 0, measure.Edge("D", 1.5e-6, False, 100e-9, 9e-6), False)


def test_energy_leaves_out_the_standing_current():
    time = np.linspace(0, 10e-6, 1001)
    # a standing 10 nA and a 1 fC pulse between 2 and 3 us; the supply's own current is negative
    current = 10e-9 + np.where((time >= 2e-6) & (time <= 3e-6), 1e-15 / 1e-6, 0)
    waves = Waves(time, {"i(vpwr_0)": -current, "i(vd_0)": -current}, VDD)
    assert measure.energy(waves, 0, 1e-6, 9e-6) == pytest.approx(VDD * 1e-15, rel=0.02, abs=0)
    edge = measure.Edge("D", 2e-6, True, 0.0, 9e-6)
    assert measure.charge(waves, "D", 0, edge) == pytest.approx(1e-15, rel=0.02, abs=0)


@pytest.mark.parametrize("rising, expected", [(True, 3.0e-15 - 10e-15 * 0.25), (False, 3.0e-15)])
def test_only_a_rising_output_gives_up_the_loads_cv2(rising, expected):
    # 10 fF at 0.5 V holds 2.5 fJ, which a falling edge never draws from the supply
    assert measure.internal_energy(3.0e-15, 10e-15, 0.5, rising) == pytest.approx(expected, rel=1e-12, abs=0)


def test_the_table_axes_run_in_equal_ratios_over_the_planned_ranges():
    slews = (20e-9, 43.1e-9, 92.8e-9, 200e-9, 431e-9, 928e-9, 2e-6)
    assert plan.geometric(20e-9, 2e-6, 7) == pytest.approx(slews, rel=1e-9, abs=0)
    loads = plan.load_axis(5.9e-15)
    assert loads[0] == 0.5e-15 and loads[-1] == pytest.approx(47e-15, rel=1e-9, abs=0) and len(loads) == 7
    assert all(b / a == pytest.approx(loads[1] / loads[0], rel=0.02) for a, b in zip(loads, loads[1:]))


# library inputs

def write_project(folder, netlists=NETLISTS):
    (folder / "signoff").mkdir()
    for name in ("detenta.toml", "detenta.limits.toml"):
        shutil.copyfile(ROOT / "signoff" / name, folder / "signoff" / name)

    # the library holds exactly the cells that have a netlist here
    config = folder / "signoff" / "detenta.toml"
    cells = ", ".join(f'"{cell}"' for cell in sorted(netlists))
    text, count = re.subn(r"^cells = \[.*\]$", f"cells = [{cells}]", config.read_text(), count=1, flags=re.M)
    assert count == 1
    config.write_text(text)
    shutil.copytree(ROOT / "lef", folder / "lef")
    extracted = folder / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell, text in netlists.items():
        (extracted / f"{cell}.spice").write_text(text)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("* only a comment\n\n", "is empty"),
    ("\x00\x01garbage\n", "stands outside any subcircuit"),
    (".subckt dlp_1 D GATE VGND VNB VPB VPWR Q\nX0 Q D VGND VNB nfet w=1\n", "has no .ends"),
    (".subckt dlp_1 D GATE VGND VNB VPB VPWR Q\n@@ not spice\n.ends\n", "can't read"),
    (".subckt other A Y\nX0 A Y n\n.ends\n", "has no subcircuit dlp_1 \\(it holds other\\)"),
])
def test_a_bad_netlist_is_refused(tmp_path, text, message):
    path = tmp_path / "dlp_1.spice"
    path.write_text(text)
    with pytest.raises(library.InputError, match=message):
        library.read_netlist(path, "dlp_1")


def test_a_missing_netlist_names_the_command_that_writes_it(tmp_path):
    with pytest.raises(library.InputError, match="signoff extract signoff/detenta.toml dlp_1"):
        library.read_netlist(tmp_path / "dlp_1.spice", "dlp_1")


def test_corners_and_cells_come_from_the_configuration_and_its_include(tmp_path, monkeypatch):
    write_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    found = library.read_library(tmp_path / "signoff" / "detenta.toml")
    assert found.cells == ("dlp_1", "pgen_1", "tap_1")
    assert library.corner(found, "ss_0p50") == library.Corner("ss_0p50", "ss", 0.5, 25)
    with pytest.raises(library.InputError, match="unknown corner 'nokit_0p50'"):
        library.corner(found, "nokit_0p50")


def test_the_area_is_the_lef_width_times_the_row(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO x_1\n  SIZE 4.600 BY 4.080 ;\nEND x_1\n")
    assert library.area(path, "x_1") == pytest.approx(18.768)
    path.write_text("MACRO x_1\n  SIZE 4.600 BY 2.720 ;\nEND x_1\n")
    with pytest.raises(library.InputError, match="not one 4.08 um row"):
        library.area(path, "x_1")


# the command, with the simulation replaced

class FakeBench:
    transients = 0
    copies = 8


def latch_row(_bench, each, index):
    loads = np.array(each.loads)
    slew = each.slews[index]

    def samples(base):
        return {"delay": list(base + slew / 2 + loads * 1e7), "transition": list(2 * slew + loads * 2e7),
                "energy": list(1e-15 + loads * 0)}

    return {"arcs": {"D": {"rise": {"after D": samples(200e-9), "after GATE": samples(210e-9)},
                           "fall": {"after D": samples(220e-9), "after GATE": samples(215e-9)}},
                     "GATE": {"rise": {"closed": samples(180e-9)}, "fall": {"closed": samples(240e-9)}}},
            "quiet": {"D": {"rise": -2e-16, "fall": 2.5e-16}, "GATE": {"rise": 1e-16, "fall": 9e-16}}}


def pulse_row(_bench, each, index):
    row = latch_row(_bench, each, index)
    return {"arcs": {"CLK": row["arcs"]["GATE"]}, "quiet": {"CLK": {"rise": 0.0, "fall": 4.7e-15}}}


@pytest.fixture
def fake_simulation(monkeypatch):
    monkeypatch.setattr(command, "_bench", lambda job: FakeBench())
    monkeypatch.setattr(latch, "inputs", lambda _b, _p: {
        "capacitance": {"D": {"rise": 1.8e-15, "fall": 1.7e-15}, "GATE": {"rise": 3.5e-15, "fall": 3.6e-15}},
        "leakage": [{"when": latch.when(d, g, q), "watts": watts} for (d, g, q), watts
                    in zip(latch.STATES, (1e-11, 2e-11, 3e-11, 4e-11, 5e-11, 6e-11))]})
    monkeypatch.setattr(latch, "delays", latch_row)
    monkeypatch.setattr(latch, "constraints", lambda _b, each, i, j, nominal: {
        "setup_rise": 100e-9 * (1 + i) + j * 1e-9, "setup_fall": 90e-9, "hold_rise": -80e-9, "hold_fall": -70e-9})
    monkeypatch.setattr(latch, "pulse_width", lambda _b, each, nominal, slew: 250e-9)
    monkeypatch.setattr(pulse, "inputs", lambda _b, _p: {
        "capacitance": {"CLK": {"rise": 5.9e-15, "fall": 5.8e-15}},
        "leakage": [{"when": "!CLK", "watts": 2e-11}, {"when": "CLK", "watts": 3e-11}]})
    monkeypatch.setattr(pulse, "delays", pulse_row)
    monkeypatch.setattr(pulse, "pulse_width", lambda _b, each, nominal, slew, high: 1e-6 if high else 0.5e-6)


@pytest.fixture
def project(tmp_path, monkeypatch):
    write_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def lib_main(*words):
    return command.main(["--corner", "tt_0p50", "--workers", "1", *words])


SCHEMA_KEYS = ["cell", "corner", "process", "vdd", "temp", "netlist", "generator", "area_um2", "kind", "inputs",
               "outputs"]


def test_the_command_writes_each_cell_in_the_schemas_units(project, fake_simulation, capsys):
    assert lib_main() == 0
    cells = project / "build" / "lib" / "tt_0p50" / "cells"
    assert sorted(path.name for path in cells.iterdir()) == ["dlp_1.json", "pgen_1.json", "tap_1.json"]
    found = json.loads((cells / "dlp_1.json").read_text())
    assert list(found) == SCHEMA_KEYS + ["latch", "leakage", "cell_leakage_nw", "templates", "arcs",
                                         "input_power", "constraints"]
    assert found["generator"] == "detenta lib --corner tt_0p50"
    assert found["netlist"] == "build/extracted/dlp_1.spice"
    assert found["area_um2"] == pytest.approx(4.6 * 4.08)
    assert found["inputs"]["GATE"] == {"capacitance_pf": 0.0036, "rise_capacitance_pf": 0.0035,
                                       "fall_capacitance_pf": 0.0036, "clock": True, "min_pulse_width_high_ns": 250.0}
    assert found["inputs"]["D"]["clock"] is False
    # the load axis reaches eight times CLK's 5.9 fF, the largest input of the library
    assert found["templates"]["delay"]["index_2_pf"][-1] == pytest.approx(0.047)
    assert found["outputs"]["Q"] == {"function": "IQ", "max_capacitance_pf": 0.047}
    assert found["cell_leakage_nw"] == pytest.approx(0.035)
    assert found["leakage"][0] == {"when": "!D & GATE & !Q", "power_nw": 0.01}
    gate, data = found["arcs"]
    assert (gate["related_pin"], gate["timing_type"], gate["timing_sense"]) == ("GATE", "rising_edge", "non_unate")
    assert (data["related_pin"], data["timing_type"], data["timing_sense"]) == ("D", "combinational", "positive_unate")
    # D rising is slower after GATE, D falling after D
    assert data["cell_rise"][0][0] == pytest.approx(210 + 10 + 5, rel=1e-4)
    assert data["cell_fall"][0][0] == pytest.approx(220 + 10 + 5, rel=1e-4)
    assert np.shape(data["rise_power"]) == (7, 7) and data["rise_power"][0][0] == pytest.approx(0.001)
    setup, hold = found["constraints"]
    assert (setup["timing_type"], hold["timing_type"]) == ("setup_falling", "hold_falling")
    assert setup["rise_constraint"][2][1] == pytest.approx(301.0)
    assert found["input_power"][1] == {"pin": "D", "rise_power_pj": [-0.0002] * 7, "fall_power_pj": [0.00025] * 7}
    made = json.loads((cells / "pgen_1.json").read_text())
    assert made["pulse_clock"] == {"pin": "PCLK", "type": "rise_triggered_high_pulse"}
    assert made["inputs"]["CLK"]["min_pulse_width_low_ns"] == 500.0
    assert [arc["timing_type"] for arc in made["arcs"]] == ["rising_edge"]
    tap = json.loads((cells / "tap_1.json").read_text())
    assert tap["kind"] == "tap" and tap["area_um2"] == pytest.approx(0.46 * 4.08)
    assert tap["arcs"] == [] and tap["inputs"] == {} and "templates" not in tap
    assert not [path for path in cells.iterdir() if path.name.startswith(".")]


def test_a_subset_of_cells_is_written_on_the_librarys_load_axis(project, fake_simulation):
    assert lib_main("--cells", "dlp_1") == 0
    cells = project / "build" / "lib" / "tt_0p50" / "cells"
    assert [path.name for path in cells.iterdir()] == ["dlp_1.json"]
    assert json.loads((cells / "dlp_1.json").read_text())["templates"]["delay"]["index_2_pf"][-1] == 0.047


def one_error_line(capsys, message):
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("detenta lib: ")
    assert message in error
    return error


@pytest.mark.parametrize("words, message", [
    (["--corner", "nokit_0p50"], "unknown corner 'nokit_0p50'"),
    (["--corner", "tt_0p50", "--cells", "inv_1"], "inv_1 is not a cell of the library"),
    (["--corner", "tt_0p50", "--workers", "0"], "--workers must be at least 1"),
    ([], "--corner"),
])
def test_bad_arguments_stop_with_exit_2(project, fake_simulation, capsys, words, message):
    assert command.main(words) == 2
    one_error_line(capsys, message)
    assert not (project / "build" / "lib").exists()


@pytest.mark.parametrize("cell, text, message", [
    ("dlp_1", None, "build/extracted/dlp_1.spice is missing"),
    ("pgen_1", "", "is empty"),
    ("dlp_1", "\x00\x01\x02 not a netlist\n", "stands outside any subcircuit"),
    ("pgen_1", NETLISTS["dlp_1"], "has no subcircuit pgen_1 (it holds dlp_1)"),
    ("dlp_1", NETLISTS["dlp_1"].replace(" GATE VGND", " EN VGND"), "ports that are neither supplies nor pins: EN"),
])
def test_a_bad_netlist_stops_the_command_with_exit_2(project, fake_simulation, capsys, cell, text, message):
    path = project / "build" / "extracted" / f"{cell}.spice"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert lib_main() == 2
    one_error_line(capsys, message)
    assert not (project / "build" / "lib" / "tt_0p50" / "cells").exists()


def test_an_ngspice_failure_stops_the_command_with_exit_1_and_writes_nothing(project, fake_simulation, capsys,
                                                                           monkeypatch):
    cells = project / "build" / "lib" / "tt_0p50" / "cells"
    cells.mkdir(parents=True)
    (cells / "dlp_1.json").write_text("{}\n")

    def failing(_bench, each, index):
        if index == 3:
            raise spice.SpiceError("ngspice reported errors in x on tran:\n  doAnalyses: TRAN: Timestep too small")
        return latch_row(_bench, each, index)

    monkeypatch.setattr(latch, "delays", failing)
    assert lib_main() == 1
    one_error_line(capsys, "dlp_1 delay row at 200 ns: ngspice reported errors in x on tran:")
    assert [path.name for path in cells.iterdir()] == ["dlp_1.json"]
    assert (cells / "dlp_1.json").read_text() == "{}\n"


# ngspice itself

RC_CELL = """.subckt rc_1 A VGND VNB VPB VPWR Y
R1 A Y 100meg
C1 Y VGND 10f
R2 VPWR VGND 1G
.ends rc_1
"""


def test_a_bench_of_copies_runs_in_one_ngspice_session(tmp_path):
    pins = Pins(("A",), ("Y",))
    text = bench.deck("* rc", [], RC_CELL, "rc_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), pins, VDD, 25, copies=2)
    with_bench = bench.Bench(text, tmp_path, pins, VDD, copies=2)
    try:
        stimulus = with_bench.stimulus()
        stimulus.load("Y", 0.0, 0)
        stimulus.load("Y", 10e-15, 1)
        stimulus.edge("A", 1e-6, 1, 20e-9)
        waves = with_bench.run(stimulus, 20e-6, 20e-9)
    finally:
        with_bench.close()
    # a 20 ns ramp into RC: half way at RC ln 2 after the ramp's middle, to a few parts in a thousand
    edge = measure.Edge("A", 1e-6, True, 20e-9, 20e-6)
    for copy, farads in ((0, 10e-15), (1, 20e-15)):
        delay, _ = measure.output_edge(waves, "Y", copy, edge, True)
        assert delay == pytest.approx(100e6 * farads * math.log(2), rel=0.01, abs=0)
        assert abs(measure.charge(waves, "A", copy, edge)) / VDD == pytest.approx(farads, rel=0.01, abs=0)
        # the supply feeds only its 1 G resistor, which is standing current
        assert measure.energy(waves, copy, edge.start, edge.end) == pytest.approx(0, abs=1e-21)
        assert waves.at(waves.drawn(copy), 20e-6) == pytest.approx(VDD / 1e9, rel=1e-3, abs=0)


def test_a_kit_without_a_device_stops_the_command_with_exit_1(project, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "characterise" / "kit"))
    for cell in ("dlp_1", "pgen_1", "tap_1"):
        shutil.copyfile(ROOT / "cells" / cell / f"{cell}.spice", project / "build" / "extracted" / f"{cell}.spice")
    assert lib_main("--cells", "tap_1") == 1
    error = one_error_line(capsys, "capacitance and leakage: ngspice reported errors")
    assert "Error: unknown subckt" in error and "sky130_fd_pr__pfet_01v8" in error
    assert not (project / "build" / "lib" / "tt_0p50" / "cells").exists()
