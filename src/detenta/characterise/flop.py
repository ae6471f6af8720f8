"""A flip-flop that takes D on the rising edge of its clock (dftspc_1)."""

import itertools
from dataclasses import dataclass

from detenta.characterise import result, search
from detenta.characterise.bench import BenchError, Pins
from detenta.characterise.measure import arc_samples, charge, energy, leakage_run, settled_run
from detenta.characterise.plan import FIRST_SETTLE, LOAD_LEAST, QUICK_SLEW, Timeline, at_slew

DATA, CLOCK, OUTPUT = "D", "CLK", "Q"
PINS = Pins((DATA, CLOCK), (OUTPUT,))

# How long CLK rests ahead of the edge under test: the phase's own settling time, and half the slowest clock
# period of the specification. Charge left on the inner nodes of the stages moves setup, hold and pulse width
# by a few ns between the two, not always the same way, so each figure is the worse of the two.
RESTS = (0.0, 15.26e-6)

# CLK stays high this many nominal delays after a constraint's edge. A capture near the limit can leave x
# half risen, and the keepers then settle it, which at tt took 2.1 us from the edge to flip Q back, so a
# CLK that falls early would keep a value that a whole high phase loses.
RESOLVE = 12

# copy of each leakage state in the inputs run: (D, CLK, Q)
STATES = {state: copy for copy, state in enumerate(itertools.product((0, 1), repeat=3))}


def when(data: int, clock: int, stored: int) -> str:
    return " & ".join(("" if level else "!") + pin for pin, level in ((DATA, data), (CLOCK, clock), (OUTPUT, stored)))


def check_levels(waves, copies, times, levels, what: str):
    """Q of each copy at each time, against the level that the stimulus leaves it at."""
    for copy in copies:
        volts = waves.volts(OUTPUT, copy)
        for time, level in zip(times, levels):
            share = waves.at(volts, time) / waves.vdd
            if round(share) != level:
                raise BenchError(f"Q of copy {copy} stood at {share:.2f} of the supply at {time:.4g} s "
                                 f"in the {what}, not at {level}")


# capacitance and leakage

def inputs(bench, plan) -> dict:
    """Charge over swing of D and CLK with Q moving and standing, and the supply current in every state."""
    slew = QUICK_SLEW

    def build(settle, dwell):
        stimulus = bench.stimulus()
        stimulus.set(CLOCK, 0)
        stimulus.set(DATA, 0)
        stimulus.load(OUTPUT, LOAD_LEAST)
        line = Timeline(stimulus, settle)
        # every copy takes a 0 first, since Q has no one value before the first rising edge
        line.edge(CLOCK, 1, slew)
        clock_fall = line.edge(CLOCK, 0, slew)
        data_rise = line.edge(DATA, 1, slew, [1, 3, 4, 5, 7])
        clock_rise = line.edge(CLOCK, 1, slew, [1, 2, 3, 5, 6, 7])
        data_rise_high, data_fall_high, clock_fall_stored = line.together(
            [(DATA, 1, [6]), (DATA, 0, [3]), (CLOCK, 0, [1, 5])], slew)
        data_fall = line.edge(DATA, 0, slew, [1])
        edges = data_rise, data_rise_high, data_fall, data_fall_high, clock_rise, clock_fall, clock_fall_stored
        return stimulus, line.cursor + dwell, line.checks(), edges

    waves, (edges,), currents = leakage_run(bench, build, FIRST_SETTLE, STATES.values())
    data_rise, data_rise_high, data_fall, data_fall_high, clock_rise, clock_fall, clock_fall_stored = edges
    stop = waves.time[-1]
    for (data, clock, stored), copy in STATES.items():
        level = waves.at(waves.volts(OUTPUT, copy), stop) / waves.vdd
        if round(level) != stored:
            raise BenchError(f"copy {copy} ended with Q at {level:.2f} of the supply, "
                             f"not in state {when(data, clock, stored)}")

    def farads(pin, copy, edge):
        return abs(charge(waves, pin, copy, edge)) / waves.vdd

    # D moves with CLK low on copies 4 and 1 and with CLK high on 6 and 3; CLK rising moves Q on copy 1 only
    capacitance = {
        DATA: {"rise": max(farads(DATA, 4, data_rise), farads(DATA, 6, data_rise_high)),
               "fall": max(farads(DATA, 1, data_fall), farads(DATA, 3, data_fall_high))},
        CLOCK: {"rise": max(farads(CLOCK, 1, clock_rise), farads(CLOCK, 2, clock_rise)),
                "fall": max(farads(CLOCK, 0, clock_fall), farads(CLOCK, 5, clock_fall_stored))},
    }
    leakage = [{"when": when(*state), "watts": waves.vdd * currents[copy]} for state, copy in STATES.items()]
    return {"capacitance": capacitance, "leakage": leakage}


# delay, transition and energy

# the row's edges, in order: (pin, level, what it measures); D and CLK start low
SEQUENCE = (
    (CLOCK, 1, ("first",)),
    (CLOCK, 0, ("quiet", CLOCK, "fall")),
    (DATA, 1, ("quiet", DATA, "rise")),
    (CLOCK, 1, ("arc", CLOCK, "rise", "D settled")),
    (DATA, 0, ("quiet", DATA, "fall")),
    (DATA, 1, ("quiet", DATA, "rise")),
    (CLOCK, 0, ("quiet", CLOCK, "fall")),
    (CLOCK, 1, ("quiet", CLOCK, "rise")),
    (CLOCK, 0, ("quiet", CLOCK, "fall")),
    (DATA, 0, ("quiet", DATA, "fall")),
    (CLOCK, 1, ("arc", CLOCK, "fall", "D settled")),
    (DATA, 1, ("quiet", DATA, "rise")),
    (DATA, 0, ("quiet", DATA, "fall")),
    (CLOCK, 0, ("quiet", CLOCK, "fall")),
    (CLOCK, 1, ("quiet", CLOCK, "rise")),
)


def stored_levels(sequence=SEQUENCE) -> list[int]:
    """Q after each edge of a sequence that starts with D and CLK low."""
    data, clock, stored, levels = 0, 0, None, []
    for pin, level, _ in sequence:
        if pin == DATA:
            data = level
        else:
            if level and not clock:
                stored = data
            clock = level
        levels.append(stored)
    return levels


def delays(bench, plan, index: int) -> dict:
    """One row of every table at the slew of index: CLK to Q on each load, and quiet-edge energies."""
    slew = plan.slews[index]
    loaded = list(range(len(plan.loads)))
    if len(loaded) > bench.copies:
        raise BenchError(f"{len(loaded)} loads for {bench.copies} copies")

    # every copy gets the edges, so that none is left with Q between the rails
    def build(settle):
        stimulus = bench.stimulus()
        stimulus.set(CLOCK, 0)
        stimulus.set(DATA, 0)
        for copy in range(bench.copies):
            stimulus.load(OUTPUT, plan.loads[min(copy, len(loaded) - 1)], copy)
        line = Timeline(stimulus, settle)
        edges = [line.edge(pin, level, slew) for pin, level, _ in SEQUENCE]
        return stimulus, line.cursor, line.checks(), edges

    waves, _, _, (edges,) = settled_run(bench, build, FIRST_SETTLE)
    check_levels(waves, range(bench.copies), [edge.end for edge in edges], stored_levels(), "delay row")
    arcs, quiet = {}, {DATA: {"rise": [], "fall": []}, CLOCK: {"rise": [], "fall": []}}
    for edge, (_, _, (what, *measured)) in zip(edges, SEQUENCE):
        if what == "first":
            continue
        pin, direction, *state = measured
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
    """One test on every copy: Q holds a value at ready, and must take the other by each copy's deadline.

    The test is judged up to end, and the next phase starts at finish, with CLK low.
    """
    kind: str
    held: int
    ready: float
    clocks: tuple
    moves: tuple
    deadlines: tuple
    end: float
    finish: float

    @property
    def rising(self) -> bool:
        return not self.held


def _write(stimulus, start, level, data_slew, clock_slew, settle):
    """D goes to level and one CLK pulse takes it; returns when CLK is low again."""
    moved = start + data_slew / 2
    stimulus.edge(DATA, moved, level, data_slew)
    rise = moved + data_slew / 2 + settle + clock_slew / 2
    stimulus.edge(CLOCK, rise, 1, clock_slew)
    fall = rise + clock_slew + settle
    stimulus.edge(CLOCK, fall, 0, clock_slew)
    return fall + clock_slew / 2


def _close(stimulus, end, clock_slew, nominal):
    """CLK falls after the judged window, so that the next phase starts from CLK low."""
    stimulus.edge(CLOCK, end + clock_slew / 2, 0, clock_slew)
    return end + clock_slew + nominal


def constraint_phase(stimulus, start, kind, rising, values, data_slew, clock_slew, nominal, rest=0.0) -> Phase:
    """D moves to its new value values[k] before (setup) or after (hold) CLK rises, on copy k.

    rising is D's edge. A setup starts from Q at D's old value and must take
    the new one; a hold starts from Q at the new value and must take the old
    one, which D held at the clock edge. CLK stays low for at least rest
    ahead of the edge under test, and in a hold the rest ends when D returns
    to the old value.
    """
    old, new = (0, 1) if rising else (1, 0)
    settle = 2 * search.SETTLE_MULTIPLE * nominal
    taken = new if kind == "setup" else old
    ready = _write(stimulus, start, 1 - taken, data_slew, clock_slew, settle)
    if kind == "hold":
        # The rest comes before D returns to the old value, while D still holds the new one: with D low, x
        # is high and b charges through Mn2, and a charged b lets x rise sooner after D falls.
        stimulus.edge(DATA, ready + rest + data_slew / 2, old, data_slew)
        ready += rest + data_slew
        rest = 0.0
    offsets = [-value if kind == "setup" else value for value in values]
    edge = max(ready + max(settle, rest) + clock_slew / 2, ready + data_slew / 2 - min(offsets))
    stimulus.edge(CLOCK, edge, 1, clock_slew)
    moves = tuple(edge + offset for offset in offsets)
    for copy, moved in enumerate(moves):
        stimulus.edge(DATA, moved, new, data_slew, copy)
    deadline = edge + search.SETTLE_MULTIPLE * nominal
    fall = max(deadline, max(moves) + data_slew / 2, edge + clock_slew / 2 + RESOLVE * nominal) + nominal + clock_slew / 2
    stimulus.edge(CLOCK, fall, 0, clock_slew)
    end = fall + clock_slew / 2 + 2 * nominal
    count = len(values)
    return Phase(kind, 1 - taken, ready, (edge,) * count, moves, (deadline,) * count, end, end)


def width_phase(stimulus, start, high, rising, widths, data_slew, clock_slew, nominal, rest=0.0) -> Phase:
    """CLK high for widths[k] on copy k, or low for widths[k] between two high times, to take a new value.

    D moves to the new value long before the pulse: with CLK low ahead of a
    high pulse, and with CLK high ahead of a low one. CLK stays in that
    state for at least rest.
    """
    old, new = (0, 1) if rising else (1, 0)
    settle = 2 * search.SETTLE_MULTIPLE * nominal
    if high:
        ready = _write(stimulus, start, old, data_slew, clock_slew, settle)
        stimulus.edge(DATA, ready + data_slew / 2, new, data_slew)
        rise = ready + max(data_slew + settle, rest) + clock_slew / 2
        stimulus.edge(CLOCK, rise, 1, clock_slew)
        for copy, width in enumerate(widths):
            stimulus.edge(CLOCK, rise + width, 0, clock_slew, copy)
        deadline = rise + search.SETTLE_MULTIPLE * nominal
        end = max(rise + max(widths) + clock_slew / 2, deadline) + 2 * nominal
        count = len(widths)
        return Phase("width high", old, ready, (rise,) * count, (rise,) * count, (deadline,) * count, end, end)

    moved = start + data_slew / 2
    stimulus.edge(DATA, moved, old, data_slew)
    first = moved + data_slew / 2 + settle + clock_slew / 2
    stimulus.edge(CLOCK, first, 1, clock_slew)
    changed = first + clock_slew / 2 + settle + data_slew / 2
    stimulus.edge(DATA, changed, new, data_slew)
    ready = changed + data_slew / 2
    fall = max(ready + settle, first + clock_slew / 2 + rest) + clock_slew / 2
    stimulus.edge(CLOCK, fall, 0, clock_slew)
    rises = tuple(fall + width for width in widths)
    for copy, rise in enumerate(rises):
        stimulus.edge(CLOCK, rise, 1, clock_slew, copy)
    deadlines = tuple(rise + search.SETTLE_MULTIPLE * nominal for rise in rises)
    end = max(max(rises) + clock_slew / 2, max(deadlines)) + 2 * nominal
    return Phase("width low", old, ready, rises, rises, deadlines, end, _close(stimulus, end, clock_slew, nominal))


def judge(waves, phase: Phase, copies) -> list[bool]:
    """Pass or fail of each copy in a phase; Q must hold the phase's old value when its test starts."""
    passes = []
    for copy in copies:
        volts = waves.volts(OUTPUT, copy)
        share = waves.at(volts, phase.ready) / waves.vdd
        if abs(share - phase.held) > search.SETTLED:
            raise BenchError(f"Q of copy {copy} stood at {share:.2f} of the supply before the {phase.kind} test, "
                             f"not at the value that the clock pulse before it wrote")
        passes.append(search.settles(waves.time, volts, waves.vdd, phase.rising, phase.deadlines[copy], phase.end))
    return passes


def _run_phases(bench, searches, place, load: float, step: float | None = None):
    """Run searches in step, one phase per running search in each transient.

    The step is a hundredth of the shortest phase unless given.
    """
    def trial(running, asked):
        stimulus = bench.stimulus()
        stimulus.set(CLOCK, 0)
        stimulus.set(DATA, 0)
        stimulus.load(OUTPUT, load)
        phases, start = [], 0.0
        for found, values in zip(running, asked):
            phase = place(stimulus, start, found, values)
            phases.append(phase)
            start = phase.finish
        waves = bench.run(stimulus, start, step or min(phase.end - phase.ready for phase in phases) / 100)
        return [judge(waves, phase, range(len(values))) for phase, values in zip(phases, asked)]

    return search.run_together(searches, trial)


def _direction(rising: bool) -> str:
    return "rise" if rising else "fall"


def rest_text(rest: float) -> str:
    return f"{rest * 1e6:g} us" if rest else "the settling time"


def constraints(bench, plan, data_index: int, clock_index: int, nominal: dict) -> dict:
    """Setup and hold of D against CLK rising, for D rising and falling, at one point of the table.

    nominal holds CLK to Q's delay at this CLK slew on the light load, by Q's direction.
    """
    data_slew, clock_slew = plan.constraint_slews[data_index], plan.constraint_slews[clock_index]
    keys = [(kind, rising) for kind in ("setup", "hold") for rising in (True, False)]
    worst = {}
    for rest in RESTS:
        searches, plans = [], {}
        for kind, rising in keys:
            # Q follows D's edge in a setup and goes against it in a hold
            delay = nominal[_direction(rising == (kind == "setup"))]
            reach = delay + (data_slew + clock_slew) / 2
            found = search.Search(-reach, reach, bench.copies,
                                  name=f"{kind} of D {'rising' if rising else 'falling'} at D slew "
                                       f"{data_slew * 1e9:g} ns, CLK slew {clock_slew * 1e9:g} ns, "
                                       f"CLK low {rest_text(rest)}")
            searches.append(found)
            plans[id(found)] = (kind, rising, delay)

        def place(stimulus, start, found, values):
            kind, rising, delay = plans[id(found)]
            return constraint_phase(stimulus, start, kind, rising, values, data_slew, clock_slew, delay, rest)

        # the step that the phases had before CLK stayed high for RESOLVE delays
        step = min(delay for _, _, delay in plans.values()) / 10
        for key, value in zip(keys, _run_phases(bench, searches, place, plan.loads[0], step)):
            worst[key] = max(worst.get(key, value), value)
    return {f"{kind}_{_direction(rising)}": worst[kind, rising] for kind, rising in keys}


def pulse_width(bench, plan, nominal: dict, slew: float, high: bool, load: float) -> float:
    """The shortest CLK high (or low) time that takes either value with load on Q; nominal holds CLK to Q's delay
    on that load by Q's direction."""
    widths = []
    for rest in RESTS:
        searches, directions = [], {}
        for rising in (True, False):
            delay = nominal[_direction(rising)]
            found = search.Search(slew, 4 * delay + slew, bench.copies, least=slew,
                                  name=f"CLK {'high' if high else 'low'} time taking {int(rising)} "
                                       f"after {rest_text(rest)}")
            searches.append(found)
            directions[id(found)] = rising

        def place(stimulus, start, found, values):
            rising = directions[id(found)]
            return width_phase(stimulus, start, high, rising, values, QUICK_SLEW, slew, nominal[_direction(rising)],
                               rest)

        # At the shortest high time after a long rest, Q crosses half the supply slowly, and a step of a
        # hundredth of the phase moved the width by about 1 %, so the step follows the clock's slew instead.
        widths += _run_phases(bench, searches, place, load, step=slew / 20)
    return max(widths)


def nominal_delays(tables: dict, plan, slew: float, column: int = 0) -> dict:
    """CLK to Q's delay at any slew on one load of the table, the light load unless given, by Q's direction."""
    return {direction: at_slew(plan.slews, [row[column] for row in tables[direction]["delay"]], slew)
            for direction in ("rise", "fall")}


def load_text(load: float) -> str:
    return f"on {load * 1e15:.3g} fF"


# jobs after the delay tables, and the cell's result

def later(plan, rows) -> list:
    """(key, task, arguments) of the constraint and pulse width runs, which take CLK to Q's delay from the tables."""
    clock = result.arc_tables(rows, CLOCK)
    count = len(plan.constraint_slews)
    slew = plan.constraint_slews[count // 2]
    # The pulse widths go first, since they are the longest jobs at a slow corner. Each is found on the light
    # load and on max_capacitance, because once CLK falls qn's keepers are chosen by Q, and a loaded Q that has
    # not yet switched lets them pull qn back; the Liberty's one width is the longer of the two.
    jobs = [(("width", level, load_text(plan.loads[column])), "pulse_width",
             (nominal_delays(clock, plan, slew, column), slew, level == "high", plan.loads[column]))
            for level in ("high", "low") for column in (0, len(plan.loads) - 1)]
    return jobs + [(("constraints", i, j), "constraints", (i, j, nominal_delays(clock, plan, plan.constraint_slews[j])))
                   for i in range(count) for j in range(count)]


def assemble(plan, data: dict, found: dict) -> dict:
    pins = result.capacitances(found["inputs"]["capacitance"])
    pins[DATA]["clock"] = False
    widths = {level: max(value for key, value in found["later"].items() if key[:2] == ("width", level))
              for level in ("high", "low")}
    pins[CLOCK] |= {"clock": True,
                    "min_pulse_width_high_ns": result.rounded(widths["high"], result.NS),
                    "min_pulse_width_low_ns": result.rounded(widths["low"], result.NS)}
    states, mean = result.leakage(found["inputs"]["leakage"])
    rows = found["rows"]
    count = len(plan.constraint_slews)

    def grid(key):
        return result.rounded([[found["later"][("constraints", i, j)][key] for j in range(count)]
                               for i in range(count)], result.NS)

    return data | {
        "inputs": pins,
        "outputs": {OUTPUT: {"function": "IQ", "max_capacitance_pf": result.rounded(plan.loads[-1], result.PF)}},
        "ff": {"clocked_on": CLOCK, "next_state": DATA},
        "leakage": states,
        "cell_leakage_nw": mean,
        "templates": result.templates(plan),
        "arcs": [result.arc(OUTPUT, CLOCK, "rising_edge", "non_unate", result.arc_tables(rows, CLOCK))],
        "input_power": [result.input_power(rows, CLOCK), result.input_power(rows, DATA)],
        "constraints": [
            {"pin": DATA, "related_pin": CLOCK, "timing_type": "setup_rising",
             "rise_constraint": grid("setup_rise"), "fall_constraint": grid("setup_fall")},
            {"pin": DATA, "related_pin": CLOCK, "timing_type": "hold_rising",
             "rise_constraint": grid("hold_rise"), "fall_constraint": grid("hold_fall")},
        ],
    }
