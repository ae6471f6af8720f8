import json
import math

import numpy as np
import pytest

from detenta.characterise import bench, command, flop, plan, search
from detenta.characterise.bench import Stimulus, Waves

from test_characterise import FakeBench, VDD, latch_row, lib_main, write_project

NOMINAL = {"rise": 100e-9, "fall": 150e-9}
SLEWS = (20e-9, 200e-9, 2e-6)


# a behavioural flip-flop on the bench's stimulus

def edges_of(stimulus, pin, copy):
    """(50 % time, new level) of each ramp in a source's points."""
    points = stimulus.points(pin, copy)
    return [((start + end) / 2, int(high > low)) for (start, low), (end, high) in zip(points, points[1:])
            if low != high]


class FlopModel:
    """Q takes D a delay after each rising CLK edge, unless the edge breaks a limit, when Q keeps its value.

    setup and hold are keyed by D's new level; high, low and the delay by
    the level taken. A limit may be a pair (after a short rest, after a
    long one), where the rest is how long CLK was low before the edge, or
    for the low time, how long CLK was high before it fell.
    """

    def __init__(self, setup, hold, high=None, low=None, delay=None, long_rest=10e-6):
        self.setup, self.hold, self.long_rest = setup, hold, long_rest
        self.high, self.low = high or {0: 0.0, 1: 0.0}, low or {0: 0.0, 1: 0.0}
        self.delay = delay or {0: 80e-9, 1: 80e-9}

    def limit(self, table, level, rested):
        value = table[level]
        return value[rested] if isinstance(value, tuple) else value

    def q(self, stimulus, copy):
        clock, data = edges_of(stimulus, "CLK", copy), edges_of(stimulus, "D", copy)
        stored, points, fallen, raised, held = 0, [(0.0, 0.0)], -math.inf, -math.inf, math.inf
        for index, (moment, level) in enumerate(clock):
            if not level:
                fallen, held = moment, moment - raised
                continue
            raised = moment
            rested = moment - fallen >= self.long_rest
            # D's last edge that is early enough is the value taken
            at_edge = 0
            for when, new in data:
                if when <= moment - self.limit(self.setup, new, rested):
                    at_edge = new
            later = [when for when, new in clock[index + 1:] if not new]
            high = (later[0] if later else math.inf) - moment
            broken = any(moment - self.limit(self.setup, new, rested) < when < moment + self.limit(self.hold, new, rested)
                         for when, new in data)
            short = (high < self.limit(self.high, at_edge, rested)
                     or moment - fallen < self.limit(self.low, at_edge, held >= self.long_rest))
            if broken or short or at_edge == stored:
                continue
            start = moment + self.delay[at_edge]
            points += [(start, stored * VDD), (start + 1e-9, at_edge * VDD)]
            stored = at_edge
        return points


class ModelBench:
    copies = 8

    def __init__(self, model):
        self.model, self.transients = model, 0

    def stimulus(self):
        return Stimulus(flop.PINS, VDD, self.copies)

    def run(self, stimulus, stop, step=None):
        if stop <= stimulus.last_edge():
            raise bench.BenchError("the transient stops before the last edge ends")
        self.transients += 1
        shapes = [self.model.q(stimulus, copy) for copy in range(self.copies)]
        # a point every step, as ngspice's own, besides the corners of Q
        grid = np.arange(0.0, stop, step or stop / 1000)
        time = np.unique(np.concatenate([grid, [stop], *[[moment for moment, _ in shape] for shape in shapes]]))
        columns = {f"v(q_{copy})": np.interp(time, *zip(*shape)) for copy, shape in enumerate(shapes)}
        return Waves(time, columns, VDD)


def flop_plan():
    return plan.Plan("dftspc_1", "flop", None, "", flop.PINS, constraint_slews=SLEWS, loads=(0.5e-15,))


def near(found, value):
    """A search's value: the least passing one, to 1 % of it or 1 ns."""
    return value <= found <= value + max(0.01 * abs(value), 1e-9) + 1e-15


# setup and hold

@pytest.mark.parametrize("setup, hold", [
    ({1: 40e-9, 0: 120e-9}, {1: -10e-9, 0: 30e-9}),
    ({1: 120e-9, 0: 40e-9}, {1: 30e-9, 0: -10e-9}),
    ({1: -30e-9, 0: 250e-9}, {1: 60e-9, 0: -200e-9}),
])
def test_setup_and_hold_of_both_d_edges_are_the_least_passing_values(setup, hold):
    found = flop.constraints(ModelBench(FlopModel(setup, hold)), flop_plan(), 1, 1, NOMINAL)
    assert near(found["setup_rise"], setup[1]) and near(found["setup_fall"], setup[0])
    assert near(found["hold_rise"], hold[1]) and near(found["hold_fall"], hold[0])


@pytest.mark.parametrize("short, long", [(40e-9, 60e-9), (60e-9, 40e-9)])
def test_setup_and_hold_are_the_worse_of_a_short_and_a_long_rest(short, long):
    model = FlopModel({1: (short, long), 0: (long, short)}, {1: (long - 50e-9, short - 50e-9), 0: 0.0})
    found = flop.constraints(ModelBench(model), flop_plan(), 1, 1, NOMINAL)
    assert near(found["setup_rise"], 60e-9) and near(found["setup_fall"], 60e-9)
    assert near(found["hold_rise"], 10e-9)


def test_each_test_waits_three_delays_of_its_own_q_edge():
    # Q rises in 250 ns and falls in 80 ns, so a deadline of three falling delays misses every rise
    model = FlopModel({1: 40e-9, 0: 120e-9}, {1: -10e-9, 0: 30e-9}, delay={1: 250e-9, 0: 80e-9})
    found = flop.constraints(ModelBench(model), flop_plan(), 1, 1, {"rise": 100e-9, "fall": 30e-9})
    assert near(found["setup_rise"], 40e-9) and near(found["hold_fall"], 30e-9)
    assert near(found["setup_fall"], 120e-9) and near(found["hold_rise"], -10e-9)


def test_clock_rests_low_for_half_the_slowest_period_before_the_long_test():
    assert flop.RESTS == (0.0, 15.26e-6)
    for kind in ("setup", "hold"):
        stimulus = Stimulus(flop.PINS, VDD, copies=1)
        phase = flop.constraint_phase(stimulus, 0.0, kind, True, [50e-9], 200e-9, 200e-9, 100e-9, 15.26e-6)
        falls = [moment for moment, level in edges_of(stimulus, "CLK", 0) if not level and moment < phase.clocks[0]]
        assert (phase.clocks[0] - 100e-9) - (falls[-1] + 100e-9) >= 15.26e-6 - 1e-15


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_clock_stays_high_twelve_delays_after_the_edge_under_test(kind):
    stimulus = Stimulus(flop.PINS, VDD, copies=1)
    phase = flop.constraint_phase(stimulus, 0.0, kind, True, [50e-9], 200e-9, 20e-9, 100e-9)
    falls = [moment for moment, level in edges_of(stimulus, "CLK", 0) if not level and moment > phase.clocks[0]]
    assert falls[0] - phase.clocks[0] >= 1.2e-6
    assert phase.end > falls[0]


@pytest.mark.parametrize("rising", [True, False])
def test_a_hold_rests_with_d_at_the_new_value_and_returns_it_just_before_the_edge(rising):
    stimulus = Stimulus(flop.PINS, VDD, copies=1)
    phase = flop.constraint_phase(stimulus, 0.0, "hold", rising, [50e-9], 200e-9, 200e-9, 100e-9, 15.26e-6)
    old = 0 if rising else 1
    edge = phase.clocks[0]
    falls = [moment for moment, level in edges_of(stimulus, "CLK", 0) if not level and moment < edge]
    returns = [moment for moment, level in edges_of(stimulus, "D", 0) if level == old and moment < edge]
    assert returns[-1] - falls[-1] >= 15.26e-6
    assert edge - returns[-1] < 1e-6


@pytest.mark.parametrize("kind, rising, held, data_at_edge", [
    ("setup", True, 0, 0), ("setup", False, 1, 1), ("hold", True, 1, 0), ("hold", False, 0, 1)])
def test_a_phase_starts_from_the_value_that_its_test_must_change(kind, rising, held, data_at_edge):
    stimulus = Stimulus(flop.PINS, VDD, copies=2)
    phase = flop.constraint_phase(stimulus, 0.0, kind, rising, [100e-9, -50e-9], 20e-9, 20e-9, 100e-9)
    edge = phase.clocks[0]
    assert phase.held == held and phase.rising is (held == 0)
    sign = -1 if kind == "setup" else 1
    assert phase.moves == pytest.approx((edge + sign * 100e-9, edge - sign * 50e-9), rel=1e-12)
    for copy in range(2):
        data = edges_of(stimulus, "D", copy)
        before = [0] + [level for moment, level in data if moment < edge - 101e-9]
        assert before[-1] == data_at_edge
        assert data[-1] == (pytest.approx(phase.moves[copy], rel=1e-12), 1 - data_at_edge)
    assert phase.deadlines == (pytest.approx(edge + 3 * 100e-9, rel=1e-12),) * 2


def phase_waves(phase, crossing, rising, late=None):
    """Q from its held value, crossing half at crossing, and optionally back past half at late."""
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    time = [0.0, crossing - 0.1e-9, crossing + 0.1e-9, phase.end]
    volts = [old, old, new, new]
    if late is not None:
        time[3:3] = [late, late + 1e-9, late + 2e-9]
        volts[3:3] = [new, old, new]
    return Waves(np.array(time), {"v(q_0)": np.array(volts)}, VDD)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("multiple, passes", [(2.99, True), (3.01, False)])
def test_a_capture_counts_when_q_crosses_half_within_three_nominal_delays_of_clk(rising, multiple, passes):
    stimulus = Stimulus(flop.PINS, VDD, copies=1)
    phase = flop.constraint_phase(stimulus, 0.0, "setup", rising, [50e-9], 20e-9, 200e-9, 100e-9)
    waves = phase_waves(phase, phase.clocks[0] + multiple * 100e-9, rising)
    assert flop.judge(waves, phase, [0]) == [passes]


@pytest.mark.parametrize("rising", [True, False])
def test_a_capture_that_falls_back_before_the_end_fails(rising):
    stimulus = Stimulus(flop.PINS, VDD, copies=1)
    phase = flop.constraint_phase(stimulus, 0.0, "hold", rising, [50e-9], 20e-9, 200e-9, 100e-9)
    waves = phase_waves(phase, phase.clocks[0] + 100e-9, not rising, late=phase.end - 100e-9)
    assert flop.judge(waves, phase, [0]) == [False]


def test_a_test_that_starts_from_the_wrong_value_is_an_error():
    stimulus = Stimulus(flop.PINS, VDD, copies=1)
    phase = flop.constraint_phase(stimulus, 0.0, "setup", True, [50e-9], 20e-9, 200e-9, 100e-9)
    waves = Waves(np.array([0.0, phase.end]), {"v(q_0)": np.array([VDD, VDD])}, VDD)
    with pytest.raises(bench.BenchError, match="before the setup test"):
        flop.judge(waves, phase, [0])


# pulse width

@pytest.mark.parametrize("high, widths", [
    (True, {1: 300e-9, 0: 450e-9}), (True, {1: 450e-9, 0: 300e-9}),
    (False, {1: 250e-9, 0: 350e-9}), (False, {1: 350e-9, 0: 250e-9})])
def test_the_pulse_width_is_the_greater_of_the_two_values(high, widths):
    model = FlopModel({0: 0.0, 1: 0.0}, {0: 0.0, 1: 0.0}, high=widths if high else None, low=None if high else widths)
    found = flop.pulse_width(ModelBench(model), flop_plan(), NOMINAL, 200e-9, high, 0.5e-15)
    assert near(found, 450e-9 if high else 350e-9)


@pytest.mark.parametrize("short, long", [(300e-9, 330e-9), (330e-9, 300e-9)])
def test_the_high_width_is_the_worse_of_a_short_and_a_long_rest(short, long):
    model = FlopModel({0: 0.0, 1: 0.0}, {0: 0.0, 1: 0.0}, high={1: (short, long), 0: 250e-9})
    assert near(flop.pulse_width(ModelBench(model), flop_plan(), NOMINAL, 200e-9, True, 0.5e-15), 330e-9)


@pytest.mark.parametrize("short, long", [(300e-9, 330e-9), (330e-9, 300e-9)])
def test_the_low_width_is_the_worse_after_clk_high_for_a_short_and_a_long_time(short, long):
    model = FlopModel({0: 0.0, 1: 0.0}, {0: 0.0, 1: 0.0}, low={1: 250e-9, 0: (short, long)})
    assert near(flop.pulse_width(ModelBench(model), flop_plan(), NOMINAL, 200e-9, False, 0.5e-15), 330e-9)


def test_the_pulse_width_runs_with_the_given_load_on_q(monkeypatch):
    seen = []

    def phases(_bench, searches, place, load, step=None):
        seen.append(load)
        return [300e-9, 310e-9]

    monkeypatch.setattr(flop, "_run_phases", phases)
    assert flop.pulse_width(ModelBench(None), flop_plan(), NOMINAL, 200e-9, True, 4.7e-14) == 310e-9
    assert seen == [4.7e-14] * len(flop.RESTS)


def test_a_low_pulse_as_short_as_the_ramps_that_takes_both_values_gives_the_slew():
    model = FlopModel({0: 0.0, 1: 0.0}, {0: 0.0, 1: 0.0})
    assert flop.pulse_width(ModelBench(model), flop_plan(), NOMINAL, 200e-9, False, 0.5e-15) == 200e-9


# delay rows

def test_q_follows_d_at_each_rising_clock_of_the_row():
    assert flop.stored_levels() == [0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    arcs = [what[1:3] for _, _, what in flop.SEQUENCE if what[0] == "arc"]
    assert arcs == [("CLK", "rise"), ("CLK", "fall")]


def test_a_q_that_leaves_its_value_in_the_row_is_an_error():
    waves = Waves(np.array([0.0, 1e-6, 2e-6]), {"v(q_0)": np.array([0.0, 0.0, VDD])}, VDD)
    flop.check_levels(waves, [0], [0.5e-6, 1.9e-6], [0, 1], "delay row")
    with pytest.raises(bench.BenchError, match="Q of copy 0 stood at 0.00 of the supply at 5e-07 s in the delay row, "
                                               "not at 1"):
        flop.check_levels(waves, [0], [0.5e-6], [1], "delay row")


def test_every_state_of_d_clk_and_q_has_its_own_copy():
    assert sorted(flop.STATES) == [(d, c, q) for d in (0, 1) for c in (0, 1) for q in (0, 1)]
    assert sorted(flop.STATES.values()) == list(range(8))
    assert flop.when(1, 0, 1) == "D & !CLK & Q"


# the command

NETLIST = (".subckt dftspc_1 D CLK VGND VNB VPB VPWR Q\n"
           "X0 Q D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends dftspc_1\n")


@pytest.fixture
def flop_project(tmp_path, monkeypatch):
    write_project(tmp_path)
    config = tmp_path / "signoff" / "detenta.toml"
    config.write_text(config.read_text().replace('cells = ["dlp_1", "pgen_1", "tap_1"]',
                                                 'cells = ["dlp_1", "pgen_1", "tap_1", "dftspc_1"]'))
    (tmp_path / "lef" / "dftspc_1.lef").write_text("MACRO dftspc_1\n  SIZE 5.980 BY 4.080 ;\nEND dftspc_1\n")
    (tmp_path / "build" / "extracted" / "dftspc_1.spice").write_text(NETLIST)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(command, "_bench", lambda job: FakeBench())
    from detenta.characterise import latch, pulse
    monkeypatch.setattr(latch, "inputs", lambda _b, _p: {
        "capacitance": {"D": {"rise": 1.8e-15, "fall": 1.7e-15}, "GATE": {"rise": 3.5e-15, "fall": 3.6e-15}},
        "leakage": [{"when": "x", "watts": 1e-11}]})
    monkeypatch.setattr(pulse, "inputs", lambda _b, _p: {
        "capacitance": {"CLK": {"rise": 5.9e-15, "fall": 5.8e-15}}, "leakage": [{"when": "CLK", "watts": 3e-11}]})
    monkeypatch.setattr(flop, "inputs", lambda _b, _p: {
        "capacitance": {"D": {"rise": 1.23e-15, "fall": 1.2e-15}, "CLK": {"rise": 2.37e-15, "fall": 2.38e-15}},
        "leakage": [{"when": flop.when(*state), "watts": (1 + copy) * 1e-12} for state, copy in flop.STATES.items()]})

    def row(_bench, each, index):
        found = latch_row(_bench, each, index)
        return {"arcs": {"CLK": {"rise": found["arcs"]["GATE"]["rise"], "fall": found["arcs"]["GATE"]["fall"]}},
                "quiet": {"CLK": {"rise": 2.7e-16, "fall": 7.9e-16}, "D": {"rise": 2.8e-16, "fall": 6.2e-16}}}

    asked = []

    def constraints(_bench, each, i, j, nominal):
        asked.append((i, j, nominal))
        return {"setup_rise": -26e-9 + i * 1e-9 + j * 1e-10, "setup_fall": 195e-9, "hold_rise": 29e-9,
                "hold_fall": -193e-9}

    monkeypatch.setattr(flop, "delays", row)
    monkeypatch.setattr(flop, "constraints", constraints)
    widths = []

    def pulse_width(_bench, each, nominal, slew, high, load):
        widths.append((high, load, nominal))
        # on the light load, then on max_capacitance
        return WIDTHS[high][load == each.loads[-1]]

    monkeypatch.setattr(flop, "pulse_width", pulse_width)
    return tmp_path, asked, widths


# the high and low widths that the flop's pulse width runs find on the light load and on max_capacitance
WIDTHS = {True: (233.6e-9, 250.1e-9), False: (200e-9, 190e-9)}


def test_the_command_writes_the_flop_in_the_schemas_units(flop_project):
    project, asked, widths = flop_project
    assert lib_main("--cells", "dftspc_1") == 0
    found = json.loads((project / "build" / "lib" / "tt_0p50" / "cells" / "dftspc_1.json").read_text())
    assert found["kind"] == "flop" and found["ff"] == {"clocked_on": "CLK", "next_state": "D"}
    assert found["area_um2"] == pytest.approx(5.98 * 4.08)
    assert found["inputs"]["CLK"] == {"capacitance_pf": 0.00238, "rise_capacitance_pf": 0.00237,
                                      "fall_capacitance_pf": 0.00238, "clock": True,
                                      "min_pulse_width_high_ns": 250.1, "min_pulse_width_low_ns": 200.0}
    assert found["inputs"]["D"]["clock"] is False and found["inputs"]["D"]["capacitance_pf"] == 0.00123
    assert found["outputs"]["Q"] == {"function": "IQ", "max_capacitance_pf": 0.047}
    assert [state["when"] for state in found["leakage"]][:2] == ["!D & !CLK & !Q", "!D & !CLK & Q"]
    assert len(found["leakage"]) == 8 and found["cell_leakage_nw"] == pytest.approx(0.0045)
    [arc] = found["arcs"]
    assert (arc["related_pin"], arc["pin"], arc["timing_type"]) == ("CLK", "Q", "rising_edge")
    assert np.shape(arc["cell_fall"]) == (7, 7)
    setup, hold = found["constraints"]
    assert (setup["timing_type"], hold["timing_type"]) == ("setup_rising", "hold_rising")
    assert setup["related_pin"] == hold["related_pin"] == "CLK"
    # rows follow D's slew and columns CLK's
    assert setup["rise_constraint"][2][1] == pytest.approx(-23.9)
    assert hold["fall_constraint"][0][0] == pytest.approx(-193.0)
    assert [power["pin"] for power in found["input_power"]] == ["CLK", "D"]
    # each point takes CLK to Q's delay at its own CLK slew, on the light load
    nominal = {j: each for i, j, each in asked}
    assert nominal[0]["rise"] < nominal[1]["rise"] < nominal[2]["rise"]
    assert nominal[1]["fall"] == pytest.approx(240e-9 + 100e-9 + 0.5e-15 * 1e7, rel=1e-6)
    # each width is found on the light load and on max_capacitance, with CLK to Q's delay on that load
    assert sorted((high, load) for high, load, _ in widths) == [(False, 0.5e-15), (False, 0.047e-12),
                                                                (True, 0.5e-15), (True, 0.047e-12)]
    for _, load, each in widths:
        assert each["fall"] == pytest.approx(240e-9 + 100e-9 + load * 1e7, rel=1e-6)


@pytest.mark.parametrize("high, low, written", [
    ((233.6e-9, 250.1e-9), (200e-9, 190e-9), (250.1, 200.0)),
    ((250.1e-9, 233.6e-9), (190e-9, 200e-9), (250.1, 200.0)),
])
def test_each_width_is_the_longer_of_the_light_load_and_max_capacitance(flop_project, monkeypatch, high, low, written):
    project, _, _ = flop_project
    monkeypatch.setitem(WIDTHS, True, high)
    monkeypatch.setitem(WIDTHS, False, low)
    assert lib_main("--cells", "dftspc_1") == 0
    found = json.loads((project / "build" / "lib" / "tt_0p50" / "cells" / "dftspc_1.json").read_text())
    clock = found["inputs"]["CLK"]
    assert (clock["min_pulse_width_high_ns"], clock["min_pulse_width_low_ns"]) == written


def test_a_flop_table_is_labelled_by_d_and_clk():
    assert command.label(flop_plan(), ("constraints", 0, 2), ()) == "setup and hold at D 20 ns, CLK 2000 ns"
    assert (command.label(flop_plan(), ("width", "low", "on 47 fF"), (NOMINAL, 200e-9, False, 4.7e-14))
            == "pulse width low on 47 fF at 200 ns")


def test_a_flop_search_without_a_result_stops_the_command_with_exit_1(flop_project, capsys, monkeypatch):
    project, _, _ = flop_project

    # only the high width on the light load fails, so that the first error does not depend on which job the
    # pool ends first
    def failing(_bench, each, nominal, slew, high, load):
        if not high or load != each.loads[0]:
            return 300e-9
        raise search.SearchError("CLK high time taking 0 after the settling time: no result within 6 transients "
                                 "(bracket 2e-07 to 1.2e-06)")

    monkeypatch.setattr(flop, "pulse_width", failing)
    assert lib_main("--cells", "dftspc_1") == 1
    error = capsys.readouterr().err.splitlines()[-1]
    assert error.startswith("detenta lib: dftspc_1 pulse width high on 0.5 fF at 200 ns: CLK high time taking 0 "
                            "after the "
                            "settling time: no result within 6 transients")
    assert not (project / "build" / "lib" / "tt_0p50" / "cells").exists()
