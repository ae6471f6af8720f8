"""A pulse generator that makes one high pulse for each rising edge of its clock (pgen_1)."""

from dataclasses import dataclass

from detenta.characterise import result, search
from detenta.characterise.bench import BenchError, Pins
from detenta.characterise.measure import DELAY_LEVEL, charge, energy, internal_energy, leakage_run, output_edge, settled_run
from detenta.characterise.plan import FIRST_SETTLE, LOAD_LEAST, QUICK_SLEW, Timeline, at_slew

CLOCK, OUTPUT = "CLK", "PCLK"
PINS = Pins((CLOCK,), (OUTPUT,))
RESTS = {OUTPUT: 0}
# a clock pulse passes when the output pulse keeps this share of its full width
PULSE_KEPT = 0.95
STATES = {0: 0, 1: 1}


def when(clock: int) -> str:
    return CLOCK if clock else f"!{CLOCK}"


def inputs(bench, plan) -> dict:
    """Charge over swing of CLK on both edges, and the supply current with CLK low and high."""
    slew = QUICK_SLEW

    def build(settle, dwell):
        stimulus = bench.stimulus()
        stimulus.set(CLOCK, 0)
        stimulus.load(OUTPUT, LOAD_LEAST)
        line = Timeline(stimulus, settle)
        rise = line.edge(CLOCK, 1, slew, [0, 1])
        fall = line.edge(CLOCK, 0, slew, [0])
        return stimulus, line.cursor + dwell, line.checks(), rise, fall

    waves, (rise, fall), currents = leakage_run(bench, build, FIRST_SETTLE, STATES.values(), rests=RESTS)
    capacitance = {CLOCK: {direction: abs(charge(waves, CLOCK, 0, edge)) / waves.vdd
                           for direction, edge in (("rise", rise), ("fall", fall))}}
    leakage = [{"when": when(clock), "watts": waves.vdd * currents[copy]} for clock, copy in STATES.items()]
    return {"capacitance": capacitance, "leakage": leakage}


def pulse(waves, copy: int, edge) -> tuple[tuple[float, float], tuple[float, float]]:
    """((rise delay, rise transition), (fall delay, fall transition)) of the pulse after a rising CLK edge."""
    rise = output_edge(waves, OUTPUT, copy, edge, True)
    fall = output_edge(waves, OUTPUT, copy, edge, False, after=edge.middle + rise[0])
    return rise, fall


def delays(bench, plan, index: int) -> dict:
    """One row of every table at the slew of index: the pulse's edges on each load, and CLK's falling energy."""
    slew = plan.slews[index]
    loaded = list(range(len(plan.loads)))

    def build(settle):
        stimulus = bench.stimulus()
        stimulus.set(CLOCK, 0)
        for copy in range(bench.copies):
            stimulus.load(OUTPUT, plan.loads[min(copy, len(loaded) - 1)], copy)
        line = Timeline(stimulus, settle)
        rise = line.edge(CLOCK, 1, slew, loaded)
        fall = line.edge(CLOCK, 0, slew, loaded)
        return stimulus, line.cursor, line.checks(), rise, fall

    waves, _, _, (rise, fall) = settled_run(bench, build, FIRST_SETTLE, rests=RESTS)
    samples = {direction: {"delay": [], "transition": [], "energy": []} for direction in ("rise", "fall")}
    for copy in loaded:
        (rise_delay, rise_transition), (fall_delay, fall_transition) = pulse(waves, copy, rise)
        # the pulse's energy is split halfway between its two 50 % crossings
        split = rise.middle + (rise_delay + fall_delay) / 2
        first = energy(waves, copy, rise.start, split, rest_at=rise.end)
        second = energy(waves, copy, split, rise.end)
        for direction, delay, transition, joules in (
                ("rise", rise_delay, rise_transition, internal_energy(first, plan.loads[copy], waves.vdd, True)),
                ("fall", fall_delay, fall_transition, internal_energy(second, plan.loads[copy], waves.vdd, False))):
            samples[direction]["delay"].append(delay)
            samples[direction]["transition"].append(transition)
            samples[direction]["energy"].append(joules)
    arcs = {CLOCK: {direction: {"rising CLK": found} for direction, found in samples.items()}}
    return {"arcs": arcs, "quiet": {CLOCK: {"rise": 0.0, "fall": energy(waves, 0, fall.start, fall.end)}}}


# pulse width of CLK

@dataclass(frozen=True)
class Phase:
    high: bool
    start: float
    rise: float
    end: float


def width_phase(stimulus, start, high: bool, widths, slew, nominal) -> Phase:
    """CLK high for widths[k] on copy k, or low for widths[k] between two long high times."""
    settle = nominal["fall"] + slew
    if high:
        rise = start + slew / 2 + settle
        stimulus.edge(CLOCK, rise, 1, slew)
        for copy, width in enumerate(widths):
            stimulus.edge(CLOCK, rise + width, 0, slew, copy)
        end = rise + max(widths) + 2 * settle
        return Phase(True, start, rise, end)
    first = start + slew / 2
    stimulus.edge(CLOCK, first, 1, slew)
    fall = first + 2 * settle
    stimulus.edge(CLOCK, fall, 0, slew)
    for copy, width in enumerate(widths):
        stimulus.edge(CLOCK, fall + width, 1, slew, copy)
    rise = fall + min(widths) - slew / 2
    end = fall + max(widths) + 2 * settle
    # CLK ends high on every copy, and the next phase starts from CLK low
    for copy in range(len(widths)):
        stimulus.edge(CLOCK, end, 0, slew, copy)
    return Phase(False, start, rise, end + slew / 2 + settle)


def judge(waves, phase: Phase, copies, width: float) -> list[bool]:
    """Whether the pulse that starts in the phase's test keeps PULSE_KEPT of its full width, and ends."""
    passes = []
    for copy in copies:
        volts = waves.volts(OUTPUT, copy)
        level = DELAY_LEVEL * waves.vdd
        rises = waves.crossings(volts, level, True, phase.rise, phase.end)
        falls = waves.crossings(volts, level, False, rises[0], phase.end) if rises else []
        ended = waves.at(volts, phase.end) / waves.vdd <= search.SETTLED
        passes.append(bool(rises and falls and ended and falls[0] - rises[0] >= PULSE_KEPT * width))
    return passes


def pulse_width(bench, plan, nominal: dict, slew: float, high: bool) -> float:
    """The shortest high (or low) time of CLK that keeps the pulse whole.

    nominal holds the pulse's rise and fall delays from CLK on the light load
    at this slew. A high time shorter than the pulse cuts it short, and a low
    time shorter than the chain's reset shortens the next one.
    """
    width = nominal["fall"] - nominal["rise"]
    if not width > 0:
        raise BenchError(f"the pulse ends {nominal['fall'] * 1e9:.4g} ns after CLK, "
                         f"before it starts at {nominal['rise'] * 1e9:.4g} ns")
    found = search.Search(slew, 2 * nominal["fall"] + slew, bench.copies, least=slew,
                          name=f"CLK {'high' if high else 'low'} time")

    def trial(_running, asked):
        stimulus = bench.stimulus()
        stimulus.set(CLOCK, 0)
        stimulus.load(OUTPUT, plan.loads[0])
        phase = width_phase(stimulus, 0.0, high, asked[0], slew, nominal)
        waves = bench.run(stimulus, phase.end, (phase.end - phase.start) / 100)
        return [judge(waves, phase, range(len(asked[0])), width)]

    return search.run_together([found], trial)[0]


def later(plan, rows) -> list:
    """(key, task, arguments) of the pulse width run, which takes the pulse's delays from the tables."""
    tables = result.arc_tables(rows, CLOCK)
    slew = plan.constraint_slews[len(plan.constraint_slews) // 2]
    nominal = {direction: at_slew(plan.slews, [row[0] for row in tables[direction]["delay"]], slew)
               for direction in ("rise", "fall")}
    return [(("width", "high"), "pulse_width", (nominal, slew, True)),
            (("width", "low"), "pulse_width", (nominal, slew, False))]


def assemble(plan, data: dict, found: dict) -> dict:
    pins = result.capacitances(found["inputs"]["capacitance"])
    widths = {which: found["later"][("width", which)] for which in ("high", "low")}
    pins[CLOCK] |= {"clock": True, "min_pulse_width_high_ns": result.rounded(widths["high"], result.NS),
                    "min_pulse_width_low_ns": result.rounded(widths["low"], result.NS)}
    states, mean = result.leakage(found["inputs"]["leakage"])
    rows = found["rows"]
    return data | {
        "inputs": pins,
        # the pulse is no boolean function of CLK, so the output has none
        "outputs": {OUTPUT: {"function": None, "max_capacitance_pf": result.rounded(plan.loads[-1], result.PF)}},
        "pulse_clock": {"pin": OUTPUT, "type": "rise_triggered_high_pulse"},
        "leakage": states,
        "cell_leakage_nw": mean,
        "templates": result.templates(plan),
        "arcs": [result.arc(OUTPUT, CLOCK, "rising_edge", "non_unate", result.arc_tables(rows, CLOCK))],
        "input_power": [result.input_power(rows, CLOCK)],
        "constraints": [],
    }
