"""detenta crosscheck: pgen_1's, dlp_1's and dftspc_1's tables against plain ngspice runs of the extracted netlists."""

import concurrent.futures
import json
import math
import re
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from detenta import kit, spice
from detenta.characterise import bench, flop, latch, library, pulse, search
from detenta.characterise.command import CONFIG, Parser, one_line
from detenta.characterise.measure import DELAY_LEVEL, SLEW_DERATE, SLEW_LEVELS
from detenta.characterise.plan import QUICK_SLEW, at_slew
from detenta.mc import workers_here

# signoff/pending lists a known miss of this command as release:crosscheck:LISTING:CORNER
LISTED = "release:crosscheck:"
# the Liberty row of the specification (Registers and block): within 5 % of ngspice, or 2 ps
RELATIVE = 0.05
ABSOLUTE = 2e-12
# Q's level at the end of a setup run, as a share of VDD, and the cut that must lose the value
STORED = 0.9
KEPT = 0.1
SHORTER = 0.1
# a pulse's energy against the supply's in one transient
ENERGY_BAR = 0.10
# quiet time before the first edge and after each edge
LEAD = 5e-6
SETTLE = 20e-6
STEPS_PER_SLEW = 20

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


@dataclass(frozen=True)
class Run:
    """One ngspice deck and the names of the figures that it prints."""
    name: str
    deck: str
    wanted: tuple[str, ...]


@dataclass(frozen=True)
class Arc:
    cell: str
    source: str
    output: str
    slew: float
    load: float
    table: dict


@dataclass(frozen=True)
class Setup:
    slew_data: float
    slew_enable: float
    value: float


@dataclass(frozen=True)
class Width:
    """A clock's shortest high pulse, its slew, the light load, and clock to Q's delay there keyed by Q rising."""
    value: float
    slew: float
    load: float
    nominal: dict


@dataclass(frozen=True)
class Energy:
    """rise_power plus fall_power of the pulse, in J, and the supply's window in the transient."""
    table: float
    slew: float
    load: float
    start: float
    end: float


@dataclass(frozen=True)
class Constraint:
    """A flip-flop's setup or hold of D's edge against CLK rising, in s, and CLK to Q's delay keyed by Q rising."""
    kind: str
    rising: bool
    value: float
    slew_data: float
    slew_clock: float
    load: float
    nominal: dict


@dataclass(frozen=True)
class Load:
    """A load on Q, its name in the listings of signoff/pending, and CLK to Q's delay there keyed by Q rising."""
    name: str
    value: float
    nominal: dict


@dataclass(frozen=True)
class Trial:
    """One copy of the flip-flop in a deck, driven through one of the characteriser's phases, with its load on Q.

    Trials of one group make one check: every one must take the new value,
    or, if not wanted, at least one must miss it. A group's listing is the
    name under which signoff/pending may list its miss, or empty.
    """
    group: str
    detail: str
    stimulus: bench.Stimulus
    phase: flop.Phase
    wanted: bool
    load: float
    listing: str = ""


# comparison rule and setup verdict

def within(table: float, measured: float) -> bool:
    """The table's value lies within 5 % of ngspice's, or within 2 ps of it."""
    if not (math.isfinite(table) and math.isfinite(measured)):
        return False
    return abs(table - measured) <= max(RELATIVE * abs(measured), ABSOLUTE)


def verdict(share: float) -> str:
    if share > STORED:
        return "stores 1"
    if share < KEPT:
        return "keeps 0"
    return "between"


def shortened(value: float) -> float:
    return value - SHORTER * abs(value)


def written(share: float, new: int) -> str:
    """Whether Q, as a share of VDD, ended at the value a pulse writes, at the old one, or between."""
    toward = share if new else 1 - share
    if toward > STORED:
        return "written"
    if toward < KEPT:
        return "kept"
    return "between"


def energy_within(table: float, measured: float) -> bool:
    if not (math.isfinite(table) and math.isfinite(measured)):
        return False
    return abs(table - measured) <= ENERGY_BAR * abs(measured)


def takes(shares: tuple, rising: bool) -> bool:
    """Q, as shares of VDD at the deadline, at its worst after it and at the end, took the new value.

    This is the characteriser's rule: past half the supply from three
    nominal delays after CLK to the end, and within a tenth of the rail at
    the end.
    """
    toward = [share if rising else 1 - share for share in shares]
    if not all(math.isfinite(share) for share in toward):
        return False
    at_deadline, least, at_end = toward
    return at_deadline >= search.HALF and least >= search.HALF and at_end >= STORED


# inputs

def read_cell(folder: Path, cell: str, corner: library.Corner) -> dict:
    path = folder / f"{cell}.json"
    hint = f"(detenta lib --corner {corner.name} writes it)"
    if not path.is_file():
        raise library.InputError(f"{path} is missing {hint}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise library.InputError(f"{path} is empty {hint}")
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise library.InputError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict) or found.get("cell") != cell:
        raise library.InputError(f"{path} does not hold the characterisation of {cell}")
    if found.get("corner") != corner.name:
        raise library.InputError(f"{path} was written for corner {found.get('corner')!r}, not {corner.name}")
    return found


def middle(path: str, table, rows: list, columns: list) -> float:
    """The middle entry of a table whose rows and columns follow the two axes."""
    if (not isinstance(table, list) or len(table) != len(rows)
            or not all(isinstance(row, list) and len(row) == len(columns) for row in table)):
        raise library.InputError(f"{path} is not a {len(rows)} x {len(columns)} table")
    value = table[len(rows) // 2][len(columns) // 2]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise library.InputError(f"{path} has {value!r} in its middle")
    return float(value)


def axis(found: dict, cell: str, template: str, key: str) -> list:
    values = found.get("templates", {}).get(template, {}).get(key)
    if not isinstance(values, list) or not values or not all(isinstance(value, (int, float)) for value in values):
        raise library.InputError(f"{cell}: templates.{template}.{key} is not a list of numbers")
    return values


def find_arc(found: dict, cell: str, source: str, output: str) -> dict:
    arcs = [arc for arc in found.get("arcs", []) if isinstance(arc, dict)
            and (arc.get("related_pin"), arc.get("pin")) == (source, output)]
    if len(arcs) != 1:
        raise library.InputError(f"{cell} has {len(arcs)} arcs from {source} to {output}, not one")
    return arcs[0]


def arc_point(found: dict, cell: str, source: str, output: str) -> Arc:
    """The arc from source to output at the middle of its tables, in s and F."""
    slews = axis(found, cell, "delay", "index_1_ns")
    loads = axis(found, cell, "delay", "index_2_pf")
    arc = find_arc(found, cell, source, output)
    table = {name: middle(f"{cell} {source} to {output} {name}", arc.get(name), slews, loads) * 1e-9
             for name in FIGURES}
    return Arc(cell, source, output, slews[len(slews) // 2] * 1e-9, loads[len(loads) // 2] * 1e-12, table)


def setup_point(found: dict, cell: str) -> Setup:
    """Setup of D rising against GATE falling at the middle of its table, in s."""
    data = axis(found, cell, "constraint", "index_1_ns")
    enable = axis(found, cell, "constraint", "index_2_ns")
    setups = [entry for entry in found.get("constraints", []) if isinstance(entry, dict)
              and (entry.get("pin"), entry.get("related_pin"), entry.get("timing_type"))
              == (latch.DATA, latch.ENABLE, "setup_falling")]
    if len(setups) != 1:
        raise library.InputError(f"{cell} has {len(setups)} setup_falling tables of D against GATE, not one")
    value = middle(f"{cell} setup_falling rise_constraint", setups[0].get("rise_constraint"), data, enable)
    return Setup(data[len(data) // 2] * 1e-9, enable[len(enable) // 2] * 1e-9, value * 1e-9)


def constraint_point(found: dict, cell: str, kind: str, rising: bool) -> Constraint:
    """A flip-flop's setup or hold of D rising (or falling) against CLK rising, at the middle of its table."""
    data = axis(found, cell, "constraint", "index_1_ns")
    clock = axis(found, cell, "constraint", "index_2_ns")
    loads = axis(found, cell, "delay", "index_2_pf")
    timing_type = f"{kind}_rising"
    entries = [entry for entry in found.get("constraints", []) if isinstance(entry, dict)
               and (entry.get("pin"), entry.get("related_pin"), entry.get("timing_type"))
               == (flop.DATA, flop.CLOCK, timing_type)]
    if len(entries) != 1:
        raise library.InputError(f"{cell} has {len(entries)} {timing_type} tables of D against CLK, not one")
    table = "rise_constraint" if rising else "fall_constraint"
    value = middle(f"{cell} {timing_type} {table}", entries[0].get(table), data, clock)
    slew = clock[len(clock) // 2] * 1e-9
    return Constraint(kind, rising, value * 1e-9, data[len(data) // 2] * 1e-9, slew, loads[0] * 1e-12,
                      load_delays(found, cell, flop.CLOCK, flop.OUTPUT, slew))


def load_delays(found: dict, cell: str, clock: str, output: str, slew: float, column: int = 0) -> dict:
    """Clock to output's delay at a slew on one load of the table (the light load unless given), in s,
    keyed by the output rising."""
    slews = axis(found, cell, "delay", "index_1_ns")
    loads = axis(found, cell, "delay", "index_2_pf")
    arc = find_arc(found, cell, clock, output)
    nominal = {}
    for rising, name in ((True, "cell_rise"), (False, "cell_fall")):
        middle(f"{cell} {clock} to {output} {name}", arc.get(name), slews, loads)
        delays = [row[column] for row in arc[name]]
        if not all(isinstance(delay, (int, float)) and math.isfinite(delay) for delay in delays):
            raise library.InputError(f"{cell} {clock} to {output} {name} has no delay on the load of "
                                     f"{loads[column]:g} pF")
        nominal[rising] = at_slew([value * 1e-9 for value in slews], delays, slew) * 1e-9
    return nominal


def width_loads(found: dict, cell: str, clock: str, output: str, slew: float) -> list[Load]:
    """The light load, the middle of the delay table and max_capacitance, which must be the table's last load."""
    loads = axis(found, cell, "delay", "index_2_pf")
    most = found.get("outputs", {}).get(output, {}).get("max_capacitance_pf")
    if not isinstance(most, (int, float)) or not math.isfinite(most) or most <= 0:
        raise library.InputError(f"{cell}: outputs.{output}.max_capacitance_pf is {most!r}, not a load")
    if not math.isclose(most, loads[-1], rel_tol=1e-3):
        raise library.InputError(f"{cell}: max_capacitance of {most:g} pF is not the delay table's last load, "
                                 f"{loads[-1]:g} pF")
    return [Load(name, loads[column] * 1e-12, load_delays(found, cell, clock, output, slew, column))
            for name, column in (("light", 0), ("middle_load", len(loads) // 2), ("max_capacitance", len(loads) - 1))]


def width_point(found: dict, cell: str, clock: str = latch.ENABLE, output: str = latch.OUTPUT) -> Width:
    """The clock's min_pulse_width_high, taken at the middle constraint slew on the light load."""
    value = found.get("inputs", {}).get(clock, {}).get("min_pulse_width_high_ns")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise library.InputError(f"{cell}: inputs.{clock}.min_pulse_width_high_ns is {value!r}, not a width")
    constraint = axis(found, cell, "constraint", "index_2_ns")
    loads = axis(found, cell, "delay", "index_2_pf")
    slew = constraint[len(constraint) // 2] * 1e-9
    return Width(value * 1e-9, slew, loads[0] * 1e-12, load_delays(found, cell, clock, output, slew))


def energy_point(found: dict, cell: str, arc: Arc) -> Energy:
    """rise_power plus fall_power of the pulse at the middle of the tables."""
    slews = axis(found, cell, "delay", "index_1_ns")
    loads = axis(found, cell, "delay", "index_2_pf")
    entry = find_arc(found, cell, arc.source, arc.output)
    total = sum(middle(f"{cell} {arc.source} to {arc.output} {name}", entry.get(name), slews, loads)
                for name in ("rise_power", "fall_power"))
    # from one slew before CLK starts to rise, to the settling time after it ends
    return Energy(total * 1e-12, arc.slew, arc.load, LEAD - arc.slew, LEAD + arc.slew + SETTLE)


def read_netlist(found: dict, cell: str) -> library.Netlist:
    path = found.get("netlist")
    if not isinstance(path, str) or not path:
        raise library.InputError(f"{cell}: the characterisation names no netlist")
    return library.read_netlist(Path(path), cell)


# decks

def nodes(netlist: library.Netlist, pins: bench.Pins, suffix: str = "") -> list[str]:
    strangers = [port for port in netlist.ports
                 if port not in bench.SUPPLIES and port not in pins.inputs + pins.outputs]
    if strangers:
        raise library.InputError(f"{netlist.path}: {netlist.cell} has ports that are neither supplies nor pins: "
                                 f"{', '.join(strangers)}")
    return [("pwr" if bench.SUPPLIES[port] == "pwr" else "0") if port in bench.SUPPLIES else port.lower() + suffix
            for port in netlist.ports]


def copies_deck(title: str, corner: library.Corner, netlist: library.Netlist, stimuli: list, loads: list,
                stop: float, step: float, measures: list[str]) -> str:
    """One copy of the cell for each stimulus and its load, with its nodes named PIN_INDEX."""
    lines = header(title, corner, netlist)
    for index, (stimulus, load) in enumerate(zip(stimuli, loads, strict=True)):
        for pin in stimulus.pins.inputs:
            points = stimulus.points(pin, 0)
            pairs = " ".join(f"{moment:.12g} {volts:.9g}" for moment, volts in points)
            lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 pwl({pairs})")
        lines += [f"c{pin.lower()}_{index} {pin.lower()}_{index} 0 {load:.9g}" for pin in stimulus.pins.outputs]
        lines.append(f"x{index} {' '.join(nodes(netlist, stimulus.pins, f'_{index}'))} {netlist.cell}")
    lines += [".control", f"tran {step:.6g} {stop:.12g} 0 {step:.6g}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header(title: str, corner: library.Corner, netlist: library.Netlist) -> list[str]:
    return [f"* {title}", f'.lib "{kit.combined_lib()}" {kit.section(corner.process)}', f".temp {corner.temp:g}",
            f".option {bench.OPTIONS}", netlist.text.rstrip(), f"vpwr pwr 0 {corner.vdd:g}"]


def deck(title: str, corner: library.Corner, netlist: library.Netlist, stimulus: bench.Stimulus, load: float,
         stop: float, step: float, measures: list[str]) -> str:
    lines = header(title, corner, netlist)
    for pin in stimulus.pins.inputs:
        points = stimulus.points(pin, 0)
        if len(points) == 1:
            lines.append(f"v{pin.lower()} {pin.lower()} 0 dc {points[0][1]:.9g}")
        else:
            pairs = " ".join(f"{moment:.12g} {volts:.9g}" for moment, volts in points)
            lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pairs})")
    for pin in stimulus.pins.outputs:
        lines.append(f"c{pin.lower()} {pin.lower()} 0 {load:.9g}")
    lines += [f"x1 {' '.join(nodes(netlist, stimulus.pins))} {netlist.cell}",
              ".control", f"tran {step:.6g} {stop:.12g} 0 {step:.6g}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(pin: str, share: float, rising: bool, vdd: float) -> str:
    return f"v({pin.lower()}) val={share * vdd:.6g} {'rise' if rising else 'fall'}=1"


def arc_measures(source: str, output: str, vdd: float, fall_after_rise: bool) -> list[str]:
    """ngspice measures of the four figures, each at the first crossing of its levels.

    fall_after_rise times the output's fall from the source's rise, as for a pulse.
    """
    low, high = SLEW_LEVELS
    return [f"meas tran cell_rise trig {crossing(source, DELAY_LEVEL, True, vdd)} "
            f"targ {crossing(output, DELAY_LEVEL, True, vdd)}",
            f"meas tran cell_fall trig {crossing(source, DELAY_LEVEL, fall_after_rise, vdd)} "
            f"targ {crossing(output, DELAY_LEVEL, False, vdd)}",
            f"meas tran rise_transition trig {crossing(output, low, True, vdd)} "
            f"targ {crossing(output, high, True, vdd)}",
            f"meas tran fall_transition trig {crossing(output, high, False, vdd)} "
            f"targ {crossing(output, low, False, vdd)}"]


def pulse_run(corner, netlist, arc: Arc) -> Run:
    """CLK rises once and stays high, and the pulse on PCLK rises and falls after it."""
    stimulus = bench.Stimulus(pulse.PINS, corner.vdd, copies=1)
    stimulus.edge(pulse.CLOCK, LEAD + arc.slew / 2, 1, arc.slew)
    text = deck(f"detenta crosscheck: pgen_1 CLK to PCLK at {corner.name}", corner, netlist, stimulus, arc.load,
                LEAD + arc.slew + SETTLE, arc.slew / STEPS_PER_SLEW,
                arc_measures(pulse.CLOCK, pulse.OUTPUT, corner.vdd, True))
    return Run(f"{arc.cell} {arc.source} to {arc.output}", text, FIGURES)


def latch_run(corner, netlist, arc: Arc) -> Run:
    """D rises and falls with GATE high."""
    stimulus = bench.Stimulus(latch.PINS, corner.vdd, copies=1)
    stimulus.set(latch.ENABLE, 1)
    rise = LEAD + arc.slew / 2
    fall = rise + arc.slew + SETTLE
    stimulus.edge(latch.DATA, rise, 1, arc.slew)
    stimulus.edge(latch.DATA, fall, 0, arc.slew)
    text = deck(f"detenta crosscheck: dlp_1 D to Q at {corner.name}", corner, netlist, stimulus, arc.load,
                fall + arc.slew / 2 + SETTLE, arc.slew / STEPS_PER_SLEW,
                arc_measures(latch.DATA, latch.OUTPUT, corner.vdd, False))
    return Run(f"{arc.cell} {arc.source} to {arc.output}", text, FIGURES)


def setup_run(corner, netlist, setup: Setup, lead: float, load: float, label: str) -> Run:
    """GATE falls with Q at 0, and D rises lead before GATE's 50 % point; Q's level at the end."""
    stimulus = bench.Stimulus(latch.PINS, corner.vdd, copies=1)
    stimulus.set(latch.ENABLE, 1)
    closing = LEAD + abs(lead) + setup.slew_data + setup.slew_enable
    stimulus.edge(latch.ENABLE, closing, 0, setup.slew_enable)
    stimulus.edge(latch.DATA, closing - lead, 1, setup.slew_data)
    end = closing + abs(lead) + setup.slew_data + SETTLE
    step = min(setup.slew_data, setup.slew_enable) / STEPS_PER_SLEW
    # the transient runs a step past the reading, which ngspice can't take at the very last point
    text = deck(f"detenta crosscheck: dlp_1 setup of D {label} at {corner.name}", corner, netlist, stimulus, load,
                end + step, step, [f"meas tran q_end find v({latch.OUTPUT.lower()}) at={end:.12g}"])
    return Run(f"dlp_1 setup {label}", text, ("q_end",))


def width_run(corner, netlist, width: Width, pulse_width: float, new: int, label: str) -> Run:
    """D moves to new with GATE low, and GATE goes high for pulse_width; Q's level at the end.

    The edges follow the characteriser's own pulse width phase.
    """
    stimulus = bench.Stimulus(latch.PINS, corner.vdd, copies=1)
    stimulus.set(latch.ENABLE, 1)
    stimulus.set(latch.DATA, 1 - new)
    closed = LEAD + width.slew / 2
    stimulus.edge(latch.ENABLE, closed, 0, width.slew)
    moved = closed + width.slew / 2 + QUICK_SLEW / 2
    stimulus.edge(latch.DATA, moved, new, QUICK_SLEW)
    opened = moved + QUICK_SLEW / 2 + width.slew / 2 + width.nominal[bool(new)]
    stimulus.edge(latch.ENABLE, opened, 1, width.slew)
    stimulus.edge(latch.ENABLE, opened + pulse_width, 0, width.slew)
    end = opened + pulse_width + width.slew / 2 + SETTLE
    step = width.slew / STEPS_PER_SLEW
    text = deck(f"detenta crosscheck: dlp_1 GATE pulse writing {new} {label} at {corner.name}", corner, netlist,
                stimulus, width.load, end + step, step,
                [f"meas tran q_end find v({latch.OUTPUT.lower()}) at={end:.12g}"])
    return Run(f"dlp_1 GATE pulse writing {new} {label}", text, ("q_end",))


def energy_run(corner, netlist, energy: Energy) -> Run:
    """CLK rises once; the supply's charge over the window and its current at the end."""
    stimulus = bench.Stimulus(pulse.PINS, corner.vdd, copies=1)
    stimulus.edge(pulse.CLOCK, LEAD + energy.slew / 2, 1, energy.slew)
    step = energy.slew / STEPS_PER_SLEW
    text = deck(f"detenta crosscheck: pgen_1 pulse energy at {corner.name}", corner, netlist, stimulus, energy.load,
                energy.end + step, step,
                [f"meas tran supply_charge integ i(vpwr) from={energy.start:.12g} to={energy.end:.12g}",
                 f"meas tran supply_rest find i(vpwr) at={energy.end:.12g}"])
    return Run("pgen_1 pulse energy", text, ("supply_charge", "supply_rest"))


def flop_run(corner, netlist, arc: Arc) -> Run:
    """CLK takes D = 0, then D = 1 and D = 0 again, each on its own rising edge; the last two edges are timed.

    Q has no one value before the first rising edge, so the measures start
    a slew before the edge that they time.
    """
    stimulus = bench.Stimulus(flop.PINS, corner.vdd, copies=1)
    moment = LEAD + arc.slew / 2
    timed = []
    for pin, level in ((flop.CLOCK, 1), (flop.CLOCK, 0), (flop.DATA, 1), (flop.CLOCK, 1), (flop.CLOCK, 0),
                       (flop.DATA, 0), (flop.CLOCK, 1)):
        stimulus.edge(pin, moment, level, arc.slew)
        if pin == flop.CLOCK and level:
            timed.append(moment - arc.slew)
        moment += arc.slew + SETTLE
    low, high = (level * corner.vdd for level in SLEW_LEVELS)
    half = DELAY_LEVEL * corner.vdd
    rise, fall = (f"td={start:.12g}" for start in timed[1:])
    measures = [
        f"meas tran cell_rise trig v(clk) val={half:.6g} rise=1 {rise} targ v(q) val={half:.6g} rise=1 {rise}",
        f"meas tran cell_fall trig v(clk) val={half:.6g} rise=1 {fall} targ v(q) val={half:.6g} fall=1 {fall}",
        f"meas tran rise_transition trig v(q) val={low:.6g} rise=1 {rise} targ v(q) val={high:.6g} rise=1 {rise}",
        f"meas tran fall_transition trig v(q) val={high:.6g} fall=1 {fall} targ v(q) val={low:.6g} fall=1 {fall}"]
    text = deck(f"detenta crosscheck: dftspc_1 CLK to Q at {corner.name}", corner, netlist, stimulus, arc.load,
                moment - arc.slew / 2, arc.slew / STEPS_PER_SLEW, measures)
    return Run(f"{arc.cell} {arc.source} to {arc.output}", text, FIGURES)


def rest_text(rest: float) -> str:
    return f"after CLK low for {flop.rest_text(rest)}"


def moment_text(kind: str, value: float) -> str:
    offset = -value if kind == "setup" else value
    return f"D {abs(offset) * 1e9:.2f} ns {'before' if offset < 0 else 'after'} CLK"


def constraint_trials(corner, constraint: Constraint) -> list[Trial]:
    """The characteriser's own phase at the table's value and 10 % short of it, after each of its rests."""
    delay = constraint.nominal[constraint.rising == (constraint.kind == "setup")]
    trials = []
    for value, wanted, label in ((constraint.value, True, "at the table's value"),
                                 (shortened(constraint.value), False, "10 % short of it")):
        for rest in flop.RESTS:
            stimulus = bench.Stimulus(flop.PINS, corner.vdd, copies=1)
            phase = flop.constraint_phase(stimulus, LEAD, constraint.kind, constraint.rising, [value],
                                          constraint.slew_data, constraint.slew_clock, delay, rest)
            trials.append(Trial(f"{label}, {moment_text(constraint.kind, value)}", rest_text(rest), stimulus, phase,
                                wanted, constraint.load))
    return trials


def width_trials(corner, width: Width, loads: list[Load]) -> list[Trial]:
    """The characteriser's own CLK high phase for each value: at the table's width on each load, and 10 % short
    of it on the light load and on max_capacitance.

    The Liberty gives one width for every load up to max_capacitance, so
    the table's width must take both values on each. The characteriser
    takes the longer of the widths that it finds on the light load and on
    max_capacitance, so 10 % short must miss a value on one of those two.
    """
    def trial(pulse_width, wanted, load, rising, rest, group, detail):
        stimulus = bench.Stimulus(flop.PINS, corner.vdd, copies=1)
        phase = flop.width_phase(stimulus, LEAD, True, rising, [pulse_width], QUICK_SLEW, width.slew,
                                 load.nominal[rising], rest)
        listing = f"dftspc_1_clk_high_{load.name}" if wanted and load is not loads[0] else ""
        return Trial(group, detail, stimulus, phase, wanted, load.value, listing)

    trials = []
    for load in loads:
        for rising in (True, False):
            for rest in flop.RESTS:
                trials.append(trial(width.value, True, load, rising, rest,
                                    f"at the table's width {flop.load_text(load.value)}, taking {int(rising)}",
                                    f"taking {int(rising)} {rest_text(rest)}"))
    shorter = shortened(width.value)
    for load in (loads[0], loads[-1]):
        for rising in (True, False):
            for rest in flop.RESTS:
                trials.append(trial(shorter, False, load, rising, rest, f"{shorter * 1e9:.2f} ns",
                                    f"taking {int(rising)} {flop.load_text(load.value)} {rest_text(rest)}"))
    return trials


def trials_run(name: str, corner, netlist, trials: list[Trial], slew: float) -> Run:
    """Each trial on its own copy of the cell in one transient; Q at the deadline, at its worst after, and at the end."""
    stimuli = [trial.stimulus for trial in trials]
    stop = max(trial.phase.end for trial in trials)
    step = slew / STEPS_PER_SLEW
    measures, wanted = [], []
    for index, trial in enumerate(trials):
        phase, output = trial.phase, f"v({flop.OUTPUT.lower()}_{index})"
        worst = "min" if phase.rising else "max"
        measures += [f"meas tran q_deadline_{index} find {output} at={phase.deadlines[0]:.12g}",
                     f"meas tran q_worst_{index} {worst} {output} from={phase.deadlines[0]:.12g} to={phase.end:.12g}",
                     f"meas tran q_end_{index} find {output} at={phase.end:.12g}"]
        wanted += [f"q_{figure}_{index}" for figure in ("deadline", "worst", "end")]
    # the transient runs a step past the last reading, which ngspice can't take at the very last point
    text = copies_deck(f"detenta crosscheck: {name} at {corner.name}", corner, netlist, stimuli,
                       [trial.load for trial in trials], stop + step, step, measures)
    return Run(name, text, tuple(wanted))


def drawn_energy(energy: Energy, found: dict, vdd: float) -> float:
    """The supply's energy over the window less its standing current, and less the load's charge once."""
    # the source's current flows into its positive node, so the supply's own current is negative
    charge = -found["supply_charge"] + found["supply_rest"] * (energy.end - energy.start)
    return vdd * charge - energy.load * vdd ** 2


# simulation

def simulate(run: Run, folder: Path) -> dict:
    """The figures that ngspice prints for a run, by lower-case name."""
    output = spice.run(run.deck, folder)
    found = {}
    for name, value in VALUE.findall(output):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def results(run: Run, folder: Path) -> tuple[dict, str | None]:
    """(figures, None), or ({}, the reason) when ngspice fails or leaves a figure out."""
    try:
        found = simulate(run, folder)
    except (spice.SpiceError, OSError) as error:
        return {}, one_line(error)
    missing = [name for name in run.wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        return {}, f"ngspice gave no {', '.join(missing)} (log in {folder})"
    return found, None


# the command

def report_arc(arc: Arc, found: dict, reason: str | None) -> int:
    """One line for each figure of the arc; returns the count that fail."""
    where = f"{arc.cell} {arc.source} to {arc.output} at {arc.slew * 1e9:g} ns, {arc.load * 1e15:.3g} fF"
    failures = 0
    for name in FIGURES:
        table = arc.table[name]
        if reason:
            failures += 1
            print(f"{where}, {name}: table {table * 1e9:.2f} ns, ngspice failed, FAIL")
            continue
        measured = found[name] / (SLEW_DERATE if name.endswith("transition") else 1)
        passed = within(table, measured)
        failures += not passed
        print(f"{where}, {name}: table {table * 1e9:.2f} ns, ngspice {measured * 1e9:.2f} ns, "
              f"difference {(table - measured) * 1e9:+.2f} ns ({100 * (table / measured - 1):+.2f} %), "
              f"{'pass' if passed else 'FAIL'}")
    return failures


def report_setup(setup: Setup, lead: float, wanted: str, found: dict, reason: str | None, vdd: float) -> int:
    where = (f"dlp_1 setup of D rising against GATE falling at D {setup.slew_data * 1e9:g} ns, "
             f"GATE {setup.slew_enable * 1e9:g} ns (table {setup.value * 1e9:.2f} ns), "
             f"D {lead * 1e9:.2f} ns before GATE")
    if reason:
        print(f"{where}: ngspice failed, FAIL")
        return 1
    share = found["q_end"] / vdd
    passed = verdict(share) == wanted
    print(f"{where}: Q ends at {share:.3f} of VDD, {verdict(share)}, wanted {wanted}, "
          f"{'pass' if passed else 'FAIL'}")
    return int(not passed)


def report_width(width: Width, table_runs: list, short_runs: list, vdd: float) -> int:
    """GATE's pulse of the table's width writes both values, and one 10 % shorter misses at least one."""
    where = (f"dlp_1 GATE pulse at {width.slew * 1e9:g} ns, {width.load * 1e15:.3g} fF "
             f"(table {width.value * 1e9:.2f} ns)")
    failures = 0
    for new, (found, reason) in zip((1, 0), table_runs):
        if reason:
            failures += 1
            print(f"{where}, writing {new} at the table's width: ngspice failed, FAIL")
            continue
        share = found["q_end"] / vdd
        passed = written(share, new) == "written"
        failures += not passed
        print(f"{where}, writing {new} at the table's width: Q ends at {share:.3f} of VDD, {written(share, new)}, "
              f"wanted written, {'pass' if passed else 'FAIL'}")
    shorter = shortened(width.value)
    if any(reason for _, reason in short_runs):
        print(f"{where}, {shorter * 1e9:.2f} ns: ngspice failed, FAIL")
        return failures + 1
    outcomes = [(new, found["q_end"] / vdd) for new, (found, _) in zip((1, 0), short_runs)]
    passed = any(written(share, new) == "kept" for new, share in outcomes)
    shown = ", ".join(f"writing {new} Q ends at {share:.3f} of VDD, {written(share, new)}" for new, share in outcomes)
    print(f"{where}, {shorter * 1e9:.2f} ns: {shown}, wanted kept in either, {'pass' if passed else 'FAIL'}")
    return failures + int(not passed)


def report_energy(energy: Energy, found: dict, reason: str | None, vdd: float) -> int:
    where = (f"pgen_1 pulse energy at {energy.slew * 1e9:g} ns, {energy.load * 1e15:.3g} fF, "
             f"rise_power + fall_power: table {energy.table * 1e12:.6f} pJ")
    if reason:
        print(f"{where}, ngspice failed, FAIL")
        return 1
    measured = drawn_energy(energy, found, vdd)
    passed = energy_within(energy.table, measured)
    print(f"{where}, ngspice {measured * 1e12:.6f} pJ, difference {100 * (energy.table / measured - 1):+.2f} %, "
          f"{'pass' if passed else 'FAIL'}")
    return int(not passed)


def report_trials(where: str, trials: list[Trial], found: dict, reason: str | None, vdd: float,
                  listed: dict) -> list[tuple[str, bool]]:
    """One line for each group of trials; returns each group's listing and whether it passed.

    listed maps a listing to its key in signoff/pending, and a failing
    group whose listing is there says so on its line.
    """
    groups = {}
    for index, trial in enumerate(trials):
        groups.setdefault(trial.group, []).append((index, trial))
    outcomes = []
    for group, members in groups.items():
        wanted, listing = members[0][1].wanted, members[0][1].listing
        failed = f"FAIL, listed as {listed[listing]}" if listing in listed else "FAIL"
        if reason:
            outcomes.append((listing, False))
            print(f"{where}, {group}: ngspice failed, {failed}")
            continue
        shown, taken = [], []
        for index, trial in members:
            shares = tuple(found[f"q_{figure}_{index}"] / vdd for figure in ("deadline", "worst", "end"))
            taken.append(takes(shares, trial.phase.rising))
            shown.append(f"{trial.detail} Q {', '.join(f'{share:.3f}' for share in shares)} of VDD, "
                         f"{'taken' if taken[-1] else 'missed'}")
        passed = all(taken) if wanted else not all(taken)
        outcomes.append((listing, passed))
        print(f"{where}, {group}: {'; '.join(shown)}, wanted {'taken in each' if wanted else 'missed in one'}, "
              f"{'pass' if passed else failed}")
    return outcomes


def read_listed(path: Path, corner: str, listings: set[str]) -> dict:
    """The listings that signoff/pending holds for this corner, each with its key.

    A key of this command that is not LISTING:CORNER, or whose listing names
    no check, is an error.
    """
    if not path.is_file():
        raise library.InputError(f"{path} is missing")
    listed = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#") or not words[0].startswith(LISTED):
            continue
        key = words[0]
        parts = key[len(LISTED):].split(":")
        if len(parts) != 2 or not all(parts) or len(words) < 2:
            raise library.InputError(f"{path}:{number}: {key} is not {LISTED}LISTING:CORNER with a reason")
        listing, where = parts
        if listing not in listings:
            raise library.InputError(f"{path}:{number}: {key} names no check of detenta crosscheck "
                                     f"(listings: {', '.join(sorted(listings))})")
        if where == corner:
            listed[listing] = key
    return listed


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog="detenta crosscheck", description=__doc__)
    parser.add_argument("--corner", required=True, help="a corner of the sign-off configuration")
    parser.add_argument("--lib-dir", default="build/lib", help="where detenta lib writes CORNER/cells/CELL.json")
    parser.add_argument("--workers", type=int, default=workers_here())
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", type=Path,
                        help="signoff/pending, whose release:crosscheck:LISTING:CORNER rows list known misses")
    try:
        args = parser.parse_args(argv)
        if args.workers <= 0:
            raise library.InputError(f"--workers must be at least 1, not {args.workers}")
        corner = library.corner(library.read_library(Path(args.config)), args.corner)
        cells = Path(args.lib_dir) / corner.name / "cells"
        generator = read_cell(cells, "pgen_1", corner)
        storage = read_cell(cells, "dlp_1", corner)
        pulse_arc = arc_point(generator, "pgen_1", pulse.CLOCK, pulse.OUTPUT)
        data_arc = arc_point(storage, "dlp_1", latch.DATA, latch.OUTPUT)
        setup = setup_point(storage, "dlp_1")
        width = width_point(storage, "dlp_1")
        energy = energy_point(generator, "pgen_1", pulse_arc)
        light = axis(storage, "dlp_1", "delay", "index_2_pf")[0] * 1e-12
        generator_netlist, storage_netlist = read_netlist(generator, "pgen_1"), read_netlist(storage, "dlp_1")
        register = read_cell(cells, "dftspc_1", corner)
        register_arc = arc_point(register, "dftspc_1", flop.CLOCK, flop.OUTPUT)
        register_checks = [constraint_point(register, "dftspc_1", "setup", True),
                           constraint_point(register, "dftspc_1", "hold", False)]
        register_width = width_point(register, "dftspc_1", flop.CLOCK, flop.OUTPUT)
        register_loads = width_loads(register, "dftspc_1", flop.CLOCK, flop.OUTPUT, register_width.slew)
        register_netlist = read_netlist(register, "dftspc_1")
        # (run name, where its lines say it was taken, trials)
        register_runs = [(f"dftspc_1 {check.kind} of D {'rising' if check.rising else 'falling'}",
                          f"against CLK rising at D {check.slew_data * 1e9:g} ns, CLK {check.slew_clock * 1e9:g} ns "
                          f"(table {check.value * 1e9:.2f} ns)", constraint_trials(corner, check))
                         for check in register_checks]
        register_runs.append(("dftspc_1 CLK high", f"at {register_width.slew * 1e9:g} ns "
                              f"(table {register_width.value * 1e9:.2f} ns)",
                              width_trials(corner, register_width, register_loads)))
        listings = {trial.listing for _, _, trials in register_runs for trial in trials if trial.listing}
        listed = read_listed(args.pending, corner.name, listings) if args.pending else {}
        leads = [(setup.value, "stores 1", "at the table's setup"),
                 (shortened(setup.value), "keeps 0", "10 % short of it")]
        runs = [pulse_run(corner, generator_netlist, pulse_arc), latch_run(corner, storage_netlist, data_arc),
                *(setup_run(corner, storage_netlist, setup, lead, light, label) for lead, _, label in leads),
                *(width_run(corner, storage_netlist, width, pulse_width, new, label)
                  for pulse_width, label in ((width.value, "at the table's width"),
                                             (shortened(width.value), "10 % short of it"))
                  for new in (1, 0)),
                energy_run(corner, generator_netlist, energy),
                flop_run(corner, register_netlist, register_arc),
                *(trials_run(name, corner, register_netlist, trials, register_width.slew)
                  for name, _, trials in register_runs)]
    except (library.InputError, kit.KitError, bench.BenchError) as error:
        print(f"detenta crosscheck: {error}", file=sys.stderr)
        return 2

    work = Path(args.lib_dir) / corner.name / "work"
    work.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="crosscheck-", dir=work))
    start = time.perf_counter()
    with concurrent.futures.ThreadPoolExecutor(min(args.workers, len(runs))) as pool:
        outcomes = list(pool.map(lambda pair: results(pair[1], folder / f"run{pair[0]}"), enumerate(runs)))
    for run, (_, reason) in zip(runs, outcomes):
        if reason:
            print(f"detenta crosscheck: {run.name}: {reason}", file=sys.stderr)

    failures = report_arc(pulse_arc, *outcomes[0]) + report_arc(data_arc, *outcomes[1])
    for (lead, wanted, _), outcome in zip(leads, outcomes[2:4]):
        failures += report_setup(setup, lead, wanted, *outcome, corner.vdd)
    failures += report_width(width, outcomes[4:6], outcomes[6:8], corner.vdd)
    failures += report_energy(energy, *outcomes[8], corner.vdd)
    failures += report_arc(register_arc, *outcomes[9])
    grouped = []
    for (name, where, trials), outcome in zip(register_runs, outcomes[10:]):
        grouped += report_trials(f"{name} {where}", trials, *outcome, corner.vdd, listed)
    failures += sum(not passed and listing not in listed for listing, passed in grouped)
    misses = sum(not passed and listing in listed for listing, passed in grouped)
    # a row of signoff/pending under which every check passes must go
    for listing, key in sorted(listed.items()):
        if all(passed for named, passed in grouped if named == listing):
            failures += 1
            print(f"{key}: listed in {args.pending}, yet every check under it passes, FAIL")
    checks = 3 * len(FIGURES) + len(leads) + 3 + 1 + len(grouped)
    seconds = time.perf_counter() - start
    shown = f" ({misses} more {'fails' if misses == 1 else 'fail'} as listed in {args.pending})" if misses else ""
    if failures:
        print(f"{corner.name}: {failures} of {checks} checks fail{shown}, in {seconds:.0f} s "
              f"(decks and logs in {folder})")
        return 1
    shutil.rmtree(folder)
    print(f"{corner.name}: 0 of {checks} checks fail{shown}, in {seconds:.0f} s")
    return 0
