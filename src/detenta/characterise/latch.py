"""A latch that is transparent while its enable is high (dlp_1)."""

from dataclasses import dataclass

from detenta.characterise import result, search
from detenta.characterise.bench import BenchError, Pins
from detenta.characterise.measure import arc_samples, charge, energy, leakage_run, settled_run
from detenta.characterise.plan import FIRST_SETTLE, LOAD_LEAST, QUICK_SLEW, Timeline, at_slew

DATA, ENABLE, OUTPUT = "D", "GATE", "Q"
PINS = Pins((DATA, ENABLE), (OUTPUT,))

# copy of each leakage state in the inputs run: (D, GATE, Q)
STATES = {(0, 1, 0): 0, (1, 1, 1): 4, (0, 0, 0): 1, (1, 0, 1): 3, (0, 0, 1): 5, (1, 0, 0): 6}


def when(data: int, enable: int, stored: int) -> str:
    return " & ".join(("" if level else "!") + pin for pin, level in ((DATA, data), (ENABLE, enable), (OUTPUT, stored)))


# capacitance and leakage

def inputs(bench, plan) -> dict:
    """Charge over swing of D and GATE with Q moving and standing, and the supply current in every state."""
    slew = QUICK_SLEW

    def build(settle, dwell):
        stimulus = bench.stimulus()
        stimulus.set(ENABLE, 1)
        stimulus.set(DATA, 0)
        stimulus.load(OUTPUT, LOAD_LEAST)
        line = Timeline(stimulus, settle)
        line.together([(ENABLE, 0, [1, 3, 6]), (DATA, 1, [4, 5])], slew)
        data_rise, _ = line.together([(DATA, 1, [0, 1, 3, 6]), (ENABLE, 0, [5])], slew)
        data_fall, enable_fall, enable_rise = line.together([(DATA, 0, [0, 1, 5]), (ENABLE, 0, [2]),
                                                             (ENABLE, 1, [3])], slew)
        enable_quiet_rise, enable_quiet_fall = line.together([(ENABLE, 1, [2]), (ENABLE, 0, [3])], slew)
        edges = data_rise, data_fall, enable_fall, enable_rise, enable_quiet_rise, enable_quiet_fall
        return stimulus, line.cursor + dwell, line.checks(), edges

    waves, (edges,), currents = leakage_run(bench, build, FIRST_SETTLE, STATES.values())
    data_rise, data_fall, enable_fall, enable_rise, enable_quiet_rise, enable_quiet_fall = edges
    stop = waves.time[-1]
    for (data, enable, stored), copy in STATES.items():
        level = waves.at(waves.volts(OUTPUT, copy), stop) / waves.vdd
        if round(level) != stored:
            raise BenchError(f"copy {copy} ended with Q at {level:.2f} of the supply, "
                             f"not in state {when(data, enable, stored)}")

    def farads(pin, copy, edge):
        return abs(charge(waves, pin, copy, edge)) / waves.vdd

    # copy 0 moves D with GATE high and copy 1 with GATE low; copy 3 moves Q with GATE, copy 2 does not
    capacitance = {
        DATA: {"rise": max(farads(DATA, copy, data_rise) for copy in (0, 1)),
               "fall": max(farads(DATA, copy, data_fall) for copy in (0, 1))},
        ENABLE: {"rise": max(farads(ENABLE, 3, enable_rise), farads(ENABLE, 2, enable_quiet_rise)),
                 "fall": max(farads(ENABLE, 2, enable_fall), farads(ENABLE, 3, enable_quiet_fall))},
    }
    leakage = [{"when": when(*state), "watts": waves.vdd * currents[copy]} for state, copy in STATES.items()]
    return {"capacitance": capacitance, "leakage": leakage}


# delay, transition and energy

# the row's edges, in order: (pin, level, what it measures); Q starts at 0 with GATE high and D low
SEQUENCE = (
    (DATA, 1, ("arc", DATA, "rise", "after D")),
    (DATA, 0, ("arc", DATA, "fall", "after D")),
    (ENABLE, 0, ("quiet", ENABLE, "fall")),
    (DATA, 1, ("quiet", DATA, "rise")),
    (DATA, 0, ("quiet", DATA, "fall")),
    (DATA, 1, ("quiet", DATA, "rise")),
    (ENABLE, 1, ("arc", ENABLE, "rise", "D moved while closed")),
    (ENABLE, 0, ("quiet", ENABLE, "fall")),
    (DATA, 0, ("quiet", DATA, "fall")),
    (DATA, 1, ("quiet", DATA, "rise")),
    (DATA, 0, ("quiet", DATA, "fall")),
    (ENABLE, 1, ("arc", ENABLE, "fall", "D moved while closed")),
    (ENABLE, 0, ("quiet", ENABLE, "fall")),
    (ENABLE, 1, ("quiet", ENABLE, "rise")),
    (DATA, 1, ("arc", DATA, "rise", "after GATE")),
    (ENABLE, 0, ("quiet", ENABLE, "fall")),
    (ENABLE, 1, ("quiet", ENABLE, "rise")),
    (DATA, 0, ("arc", DATA, "fall", "after GATE")),
)


def delays(bench, plan, index: int) -> dict:
    """One row of every table at the slew of index: each arc's samples on each load, and quiet-edge energies."""
    slew = plan.slews[index]
    loaded = list(range(len(plan.loads)))
    if len(loaded) > bench.copies:
        raise BenchError(f"{len(loaded)} loads for {bench.copies} copies")

    def build(settle):
        stimulus = bench.stimulus()
        stimulus.set(ENABLE, 1)
        stimulus.set(DATA, 0)
        for copy in range(bench.copies):
            stimulus.load(OUTPUT, plan.loads[min(copy, len(loaded) - 1)], copy)
        line = Timeline(stimulus, settle)
        edges = [line.edge(pin, level, slew, loaded) for pin, level, _ in SEQUENCE]
        return stimulus, line.cursor, line.checks(), edges

    waves, _, _, (edges,) = settled_run(bench, build, FIRST_SETTLE)
    arcs, quiet = {}, {DATA: {"rise": [], "fall": []}, ENABLE: {"rise": [], "fall": []}}
    for edge, (_, _, (what, pin, direction, *state)) in zip(edges, SEQUENCE):
        if what == "quiet":
            quiet[pin][direction].append(energy(waves, 0, edge.start, edge.end))
            continue
        samples = arc_samples(waves, OUTPUT, loaded, edge, direction == "rise", plan.loads)
        arcs.setdefault(pin, {}).setdefault(direction, {})[state[0]] = samples
    return {"arcs": arcs, "quiet": {pin: {direction: max(values) for direction, values in edges_of.items()}
                                    for pin, edges_of in quiet.items()}}


# setup, hold and pulse width

@dataclass(frozen=True)
class Phase:
    kind: str
    rising: bool
    ready: float
    closing: float
    moves: tuple
    deadlines: tuple
    end: float


def _open(stimulus, start, old, data_slew, enable_slew, opened):
    """GATE opens with D at old; returns the time from which Q holds old."""
    stimulus.edge(ENABLE, start + enable_slew / 2, 1, enable_slew)
    moved = start + enable_slew + data_slew / 2
    stimulus.edge(DATA, moved, old, data_slew)
    return moved + data_slew / 2 + opened


def constraint_phase(stimulus, start, kind, rising, values, data_slew, enable_slew, nominal) -> Phase:
    """D moves to its new value values[k] before (setup) or after (hold) GATE falls, on copy k."""
    old, new = (0, 1) if rising else (1, 0)
    opened = 2 * search.SETTLE_MULTIPLE * nominal
    ready = _open(stimulus, start, old, data_slew, enable_slew, opened)
    offsets = [-value if kind == "setup" else value for value in values]
    closing = max(start + 1.5 * enable_slew + opened, ready + data_slew / 2 - min(offsets))
    stimulus.edge(ENABLE, closing, 0, enable_slew)
    moves = tuple(closing + offset for offset in offsets)
    for copy, moved in enumerate(moves):
        stimulus.edge(DATA, moved, new, data_slew, copy)
    deadlines = tuple(moved + search.SETTLE_MULTIPLE * nominal for moved in moves)
    end = max(closing + enable_slew / 2, max(moves) + data_slew / 2, max(deadlines)) + 2 * nominal
    return Phase(kind, rising, ready, closing, moves, deadlines, end)


def width_phase(stimulus, start, rising, widths, data_slew, enable_slew, nominal) -> Phase:
    """GATE goes high for widths[k] on copy k, with D already at the new value."""
    old, new = (0, 1) if rising else (1, 0)
    opened = 2 * search.SETTLE_MULTIPLE * nominal
    ready = _open(stimulus, start, old, data_slew, enable_slew, opened)
    closed = ready + enable_slew / 2
    stimulus.edge(ENABLE, closed, 0, enable_slew)
    moved = closed + enable_slew / 2 + data_slew / 2
    stimulus.edge(DATA, moved, new, data_slew)
    rise = moved + data_slew / 2 + enable_slew / 2 + nominal
    stimulus.edge(ENABLE, rise, 1, enable_slew)
    for copy, width in enumerate(widths):
        stimulus.edge(ENABLE, rise + width, 0, enable_slew, copy)
    deadline = rise + search.SETTLE_MULTIPLE * nominal
    end = max(rise + max(widths) + enable_slew / 2, deadline) + 2 * nominal
    return Phase("width", rising, ready, rise, (rise,) * len(widths), (deadline,) * len(widths), end)


def judge(waves, phase: Phase, copies) -> list[bool]:
    """Pass or fail of each copy in a phase; Q must hold the old value when the phase's test starts."""
    passes = []
    for copy in copies:
        volts = waves.volts(OUTPUT, copy)
        share = waves.at(volts, phase.ready) / waves.vdd
        if abs(share - (0 if phase.rising else 1)) > search.SETTLED:
            raise BenchError(f"Q of copy {copy} stood at {share:.2f} of the supply before the {phase.kind} test, "
                             f"not at the value written while GATE was high")
        if phase.kind == "hold":
            passes.append(search.keeps(waves.time, volts, waves.vdd, not phase.rising, phase.ready, phase.end))
        else:
            passes.append(search.settles(waves.time, volts, waves.vdd, phase.rising, phase.deadlines[copy],
                                         phase.end))
    return passes


def _run_phases(bench, searches, place, load: float):
    """Run searches in step, one phase per running search in each transient."""
    def trial(running, asked):
        # GATE starts high, so the first operating point has one solution
        stimulus = bench.stimulus()
        stimulus.set(ENABLE, 1)
        stimulus.set(DATA, 0)
        stimulus.load(OUTPUT, load)
        phases, start = [], 0.0
        for found, values in zip(running, asked):
            phase = place(stimulus, start, found, values)
            phases.append(phase)
            start = phase.end
        step = min(phase.end - phase.ready for phase in phases) / 100
        waves = bench.run(stimulus, start, step)
        return [judge(waves, phase, range(len(values))) for phase, values in zip(phases, asked)]

    return search.run_together(searches, trial)


def constraints(bench, plan, data_index: int, enable_index: int, nominal: dict) -> dict:
    """Setup and hold of D against GATE falling, for D rising and falling, at one point of the table.

    nominal holds D to Q's delay at this D slew on the light load, by Q's direction.
    """
    data_slew, enable_slew = plan.constraint_slews[data_index], plan.constraint_slews[enable_index]
    keys = [(kind, rising) for kind in ("setup", "hold") for rising in (True, False)]
    searches = []
    for kind, rising in keys:
        reach = nominal["rise" if rising else "fall"] + (data_slew + enable_slew) / 2
        searches.append(search.Search(-reach, reach, bench.copies,
                                      name=f"{kind} of D {'rising' if rising else 'falling'} at D slew "
                                           f"{data_slew * 1e9:g} ns, GATE slew {enable_slew * 1e9:g} ns"))
    plans = dict(zip(map(id, searches), keys))

    def place(stimulus, start, found, values):
        kind, rising = plans[id(found)]
        return constraint_phase(stimulus, start, kind, rising, values, data_slew, enable_slew,
                                nominal["rise" if rising else "fall"])

    values = _run_phases(bench, searches, place, plan.loads[0])
    return {f"{kind}_{'rise' if rising else 'fall'}": value for (kind, rising), value in zip(keys, values)}


def pulse_width(bench, plan, nominal: dict, slew: float) -> float:
    """The shortest GATE pulse that writes either value; nominal holds GATE to Q's delay by Q's direction."""
    searches = []
    for rising in (True, False):
        delay = nominal["rise" if rising else "fall"]
        searches.append(search.Search(slew, 4 * delay + slew, bench.copies, least=slew,
                                      name=f"GATE pulse width writing {int(rising)}"))
    directions = dict(zip(map(id, searches), (True, False)))

    def place(stimulus, start, found, values):
        rising = directions[id(found)]
        return width_phase(stimulus, start, rising, values, QUICK_SLEW, slew, nominal["rise" if rising else "fall"])

    return max(_run_phases(bench, searches, place, plan.loads[0]))


def nominal_delays(tables: dict, plan, slew: float) -> dict:
    """An arc's delay on the light load at any slew, by Q's direction, from its chosen tables."""
    return {direction: at_slew(plan.slews, [row[0] for row in tables[direction]["delay"]], slew)
            for direction in ("rise", "fall")}


# jobs after the delay tables, and the cell's result

def later(plan, rows) -> list:
    """(key, task, arguments) of the constraint and pulse width runs, which take nominal delays from the tables."""
    data = result.arc_tables(rows, DATA)
    enable = result.arc_tables(rows, ENABLE)
    count = len(plan.constraint_slews)
    jobs = [(("constraints", i, j), "constraints", (i, j, nominal_delays(data, plan, plan.constraint_slews[i])))
            for i in range(count) for j in range(count)]
    slew = plan.constraint_slews[count // 2]
    return jobs + [(("width",), "pulse_width", (nominal_delays(enable, plan, slew), slew))]


def assemble(plan, data: dict, found: dict) -> dict:
    pins = result.capacitances(found["inputs"]["capacitance"])
    pins[DATA]["clock"] = False
    pins[ENABLE]["clock"] = True
    pins[ENABLE]["min_pulse_width_high_ns"] = result.rounded(found["later"][("width",)], result.NS)
    states, mean = result.leakage(found["inputs"]["leakage"])
    rows = found["rows"]
    count = len(plan.constraint_slews)

    def grid(key):
        return result.rounded([[found["later"][("constraints", i, j)][key] for j in range(count)]
                               for i in range(count)], result.NS)

    return data | {
        "inputs": pins,
        "outputs": {OUTPUT: {"function": "IQ", "max_capacitance_pf": result.rounded(plan.loads[-1], result.PF)}},
        "latch": {"enable": ENABLE, "data_in": DATA},
        "leakage": states,
        "cell_leakage_nw": mean,
        "templates": result.templates(plan),
        "arcs": [result.arc(OUTPUT, ENABLE, "rising_edge", "non_unate", result.arc_tables(rows, ENABLE)),
                 result.arc(OUTPUT, DATA, "combinational", "positive_unate", result.arc_tables(rows, DATA))],
        "input_power": [result.input_power(rows, ENABLE), result.input_power(rows, DATA)],
        "constraints": [
            {"pin": DATA, "related_pin": ENABLE, "timing_type": "setup_falling",
             "rise_constraint": grid("setup_rise"), "fall_constraint": grid("setup_fall")},
            {"pin": DATA, "related_pin": ENABLE, "timing_type": "hold_falling",
             "rise_constraint": grid("hold_rise"), "fall_constraint": grid("hold_fall")},
        ],
    }
