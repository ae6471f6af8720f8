"""Liberty from the characterised cells, and the Verilog specify blocks taken from it."""

import json
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from detenta import build, template

KINDS = ("latch", "flop", "pulse", "tap", "combinational")
GROUND_PORTS = ("VGND", "VNB")
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_PINS = {"VPWR": "VPB", "VGND": "VNB"}
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

SPECIFY_LIB = Path("lib/ss_0p50/detenta.lib")
SPECIFY_END = "// end of specify"


class LibertyError(Exception):
    pass


def number(value) -> str:
    """Ten significant digits, never in exponent form."""
    return np.format_float_positional(float(value), precision=10, unique=True, fractional=False, trim="-")


# Reading the characterisation

class Record:
    """One JSON object, with the path and key that lead to it for error messages."""

    def __init__(self, data, where):
        if not isinstance(data, dict):
            raise LibertyError(f"{where} is not an object")
        self.data, self.where = data, where

    def has(self, key):
        return self.data.get(key) is not None

    def get(self, key):
        if key not in self.data:
            raise LibertyError(f"{self.where} has no {key}")
        return self.data[key]

    def text(self, key):
        value = self.get(key)
        if not isinstance(value, str) or not value.strip():
            raise LibertyError(f"{self.where}: {key} is not a name")
        return value

    def number(self, key, positive=False):
        value = self.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LibertyError(f"{self.where}: {key} is not a number")
        if positive and value <= 0:
            raise LibertyError(f"{self.where}: {key} is {value}, not above zero")
        return float(value)

    def flag(self, key):
        value = self.get(key)
        if not isinstance(value, bool):
            raise LibertyError(f"{self.where}: {key} is not true or false")
        return value

    def record(self, key):
        return Record(self.get(key), f"{self.where} {key}")

    def records(self, key):
        value = self.get(key)
        if not isinstance(value, list):
            raise LibertyError(f"{self.where}: {key} is not a list")
        return [Record(item, f"{self.where} {key}[{index}]") for index, item in enumerate(value)]

    def table(self, key, shape):
        value = self.get(key)
        wanted = "x".join(map(str, shape))

        def walk(item, depth):
            if depth == len(shape):
                if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                    raise LibertyError(f"{self.where}: {key} holds {item!r}, which is not a finite number")
            elif not isinstance(item, list) or len(item) != shape[depth]:
                raise LibertyError(f"{self.where}: {key} is not a {wanted} table")
            else:
                for part in item:
                    walk(part, depth + 1)

        walk(value, 0)
        return np.array(value, dtype=float)

    def axis(self, key):
        value = self.get(key)
        if not isinstance(value, list):
            raise LibertyError(f"{self.where}: {key} is not a list")
        values = self.table(key, (len(value),))
        if len(values) < 2 or np.any(np.diff(values) <= 0):
            raise LibertyError(f"{self.where}: {key} must rise through two values or more")
        return values


class Cell:
    """One cell's characterisation at one corner, checked against the schema."""

    def __init__(self, path: Path, cells_dir: Path):
        where = str(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise LibertyError(f"{where}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise LibertyError(f"{where} is not JSON: {error.msg} at line {error.lineno}") from None
        top = Record(data, where)
        self.name = top.text("cell")
        if self.name != path.stem:
            raise LibertyError(f"{where} holds the cell {self.name}")
        self.corner, self.process = top.text("corner"), top.text("process")
        self.vdd, self.temp = top.number("vdd", positive=True), top.number("temp")
        self.area = top.number("area_um2", positive=True)
        self.kind = top.text("kind")
        if self.kind not in KINDS:
            raise LibertyError(f"{where}: kind {self.kind!r} is none of {', '.join(KINDS)}")
        self.supplies, signals = self._ports(cells_dir, where)
        self.inputs, self.outputs = {}, {}
        self.leakage, self.leakage_total = [], None
        self.arcs, self.input_power, self.constraints = [], [], []
        self.latch = self.ff = self.pulse = None
        if self.kind == "tap":
            if signals:
                raise LibertyError(f"{where}: the tap cell has the signal ports {', '.join(signals)}")
            if top.has("cell_leakage_nw"):
                self.leakage_total = top.number("cell_leakage_nw")
            return

        templates = top.record("templates")
        delay = templates.record("delay")
        self.transitions, self.loads = delay.axis("index_1_ns"), delay.axis("index_2_pf")
        self._read_pins(top, signals)
        if self.kind == "latch":
            latch = top.record("latch")
            self.latch = {key: latch.text(key) for key in ("enable", "data_in")}
        if self.kind == "flop":
            ff = top.record("ff")
            self.ff = {key: self._pin(ff, key, self.inputs) for key in ("next_state", "clocked_on")}
            if not self.inputs[self.ff["clocked_on"]]["clock"]:
                raise LibertyError(f"{ff.where}: clocked_on {self.ff['clocked_on']} is not a clock pin")
        if self.kind == "pulse":
            pulse = top.record("pulse_clock")
            self.pulse = {key: pulse.text(key) for key in ("pin", "type")}
            if self.pulse["pin"] not in self.outputs:
                raise LibertyError(f"{where}: the pulse clock {self.pulse['pin']} is not an output")
        for state in top.records("leakage"):
            self.leakage.append((state.text("when"), state.number("power_nw")))
        if not self.leakage:
            raise LibertyError(f"{where}: leakage lists no state")
        self.leakage_total = top.number("cell_leakage_nw")
        self._read_arcs(top)
        self._read_constraints(top, templates)

    def _read_pins(self, top, signals):
        for name, pin in self._pins(top, "inputs"):
            entry = {"clock": pin.flag("clock")}
            for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
                entry[key] = pin.number(key, positive=True)
            for key in ("min_pulse_width_high_ns", "min_pulse_width_low_ns"):
                if pin.has(key):
                    entry[key] = pin.number(key, positive=True)
            self.inputs[name] = entry
        for name, pin in self._pins(top, "outputs"):
            entry = {key: pin.text(key) for key in ("function",) if pin.has(key)}
            if pin.has("max_capacitance_pf"):
                entry["max_capacitance_pf"] = pin.number("max_capacitance_pf", positive=True)
            self.outputs[name] = entry
        stated = sorted([*self.inputs, *self.outputs])
        if stated != sorted(signals):
            raise LibertyError(f"{top.where}: pins {', '.join(stated)} differ from the schematic's {', '.join(sorted(signals))}")

    def _read_arcs(self, top):
        shape = (len(self.transitions), len(self.loads))
        for arc in top.records("arcs"):
            entry = {"pin": self._pin(arc, "pin", self.outputs), "related_pin": self._pin(arc, "related_pin", self.inputs),
                     "timing_type": self._choice(arc, "timing_type", TIMING_TYPES),
                     "when": arc.text("when") if arc.has("when") else None}

            # a pulse rises and falls after the same clock edge, so neither unate sense fits
            if self.kind == "pulse" and not arc.has("timing_sense"):
                entry["timing_sense"] = "non_unate"
            else:
                entry["timing_sense"] = self._choice(arc, "timing_sense", TIMING_SENSES)
            for key in DELAY_TABLES:
                entry[key] = arc.table(key, shape)
                if key.endswith("transition") and entry[key].min() <= 0:
                    raise LibertyError(f"{arc.where}: {key} holds a transition of zero or less")
            for key in ENERGY_TABLES:
                entry[key] = arc.table(key, shape)
            self.arcs.append(entry)
        if not self.arcs:
            raise LibertyError(f"{top.where}: arcs lists no arc")
        for power in top.records("input_power"):
            self.input_power.append({"pin": self._pin(power, "pin", self.inputs),
                                     "rise_power": power.table("rise_power_pj", (len(self.transitions),)),
                                     "fall_power": power.table("fall_power_pj", (len(self.transitions),))})

    def _read_constraints(self, top, templates):
        registers = ("latch", "flop")
        checks = top.records("constraints") if self.kind in registers or "constraints" in top.data else []
        if self.kind in registers and not checks:
            raise LibertyError(f"{top.where}: constraints lists no setup or hold")
        if not checks:
            return
        constraint = templates.record("constraint")
        self.constrained, self.related = constraint.axis("index_1_ns"), constraint.axis("index_2_ns")
        for check in checks:
            entry = {"pin": self._pin(check, "pin", self.inputs), "related_pin": self._pin(check, "related_pin", self.inputs),
                     "timing_type": self._choice(check, "timing_type", CONSTRAINT_TYPES)}
            for key in CONSTRAINT_TABLES:
                entry[key] = check.table(key, (len(self.constrained), len(self.related)))
            self.constraints.append(entry)

    def _ports(self, cells_dir, where):
        try:
            ports = build.schematic_ports(cells_dir, self.name)
        except build.BuildError as error:
            raise LibertyError(f"{where}: {error}") from None
        supplies = [port for port in template.SUPPLY_PORTS if port in ports]
        if "VPWR" not in supplies or "VGND" not in supplies:
            raise LibertyError(f"{where}: the schematic of {self.name} lacks VPWR or VGND")
        return supplies, [port for port in ports if port not in template.SUPPLY_PORTS]

    def _pins(self, top, key):
        group = top.record(key)
        return [(name, group.record(name)) for name in sorted(group.data)]

    @staticmethod
    def _pin(record, key, pins):
        name = record.text(key)
        if name not in pins:
            raise LibertyError(f"{record.where}: {key} {name} is not one of {', '.join(pins) or 'no pins'}")
        return name

    @staticmethod
    def _choice(record, key, allowed):
        value = record.text(key)
        if value not in allowed:
            raise LibertyError(f"{record.where}: {key} {value!r} is none of {', '.join(allowed)}")
        return value


def read_corner(corner: str, folder: Path, cells_dir: Path):
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise LibertyError(f"{folder} holds no characterised cell")
    cells = [Cell(path, cells_dir) for path in paths]
    for cell in cells:
        if cell.corner != corner:
            raise LibertyError(f"{folder / (cell.name + '.json')} is of corner {cell.corner}, not {corner}")
    for key in ("process", "vdd", "temp"):
        values = {getattr(cell, key) for cell in cells}
        if len(values) > 1:
            listed = ", ".join(f"{cell.name} {getattr(cell, key)}" for cell in cells)
            raise LibertyError(f"{folder}: the cells disagree on {key} ({listed})")
    return cells


# Writing Liberty

class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, key, value):
        self.line(f"{key} : {value} ;")

    def quoted(self, key, value):
        self.line(f'{key} : "{value}" ;')

    def open(self, kind, *names):
        quoted = ", ".join(f'"{name}"' for name in names)
        self.line(f"{kind} ({quoted}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def index(self, key, values):
        self.line(f'{key} ("{", ".join(number(value) for value in values)}") ;')

    def table(self, kind, template_name, values):
        self.open(kind, template_name)
        rows = np.atleast_2d(values)
        if len(rows) == 1:
            self.line(f'values ("{", ".join(number(value) for value in rows[0])}") ;')
        else:
            self.line("values ( \\")
            for at, row in enumerate(rows):
                end = ", \\" if at < len(rows) - 1 else " \\"
                self.line(f'  "{", ".join(number(value) for value in row)}"{end}')
            self.line(") ;")
        self.close()


def _template(out, group, name, axes):
    out.open(group, name)
    for axis, (variable, _) in enumerate(axes, 1):
        out.attribute(f"variable_{axis}", variable)
    for axis, (_, values) in enumerate(axes, 1):
        out.index(f"index_{axis}", values)
    out.close()


def _templates(out, cell):
    if cell.kind == "tap":
        return
    loads = ("total_output_net_capacitance", cell.loads)
    _template(out, "lu_table_template", f"{cell.name}_delay", [("input_net_transition", cell.transitions), loads])
    if cell.constraints:
        _template(out, "lu_table_template", f"{cell.name}_constraint",
                  [("constrained_pin_transition", cell.constrained), ("related_pin_transition", cell.related)])
    _template(out, "power_lut_template", f"{cell.name}_energy", [("input_transition_time", cell.transitions), loads])
    if cell.input_power:
        _template(out, "power_lut_template", f"{cell.name}_input_energy",
                  [("input_transition_time", cell.transitions)])


def _cell(out, cell):
    out.open("cell", cell.name)
    out.attribute("area", number(cell.area))
    if cell.leakage_total is not None:
        out.attribute("cell_leakage_power", number(cell.leakage_total))
    # The kit's Liberty carries no tap cell at all. We list ours so that the library is whole,
    # and keep synthesis and sizing off it.
    if cell.kind == "tap":
        out.attribute("dont_touch", "true")
        out.attribute("dont_use", "true")
    for when, power in cell.leakage:
        out.open("leakage_power")
        out.quoted("when", when)
        out.attribute("value", number(power))
        out.close()
    for port in cell.supplies:
        out.open("pg_pin", port)
        out.attribute("pg_type", PG_TYPES[port])
        out.attribute("voltage_name", port)
        if port in BIAS_PINS and BIAS_PINS[port] in cell.supplies:
            out.attribute("related_bias_pin", BIAS_PINS[port])
        if port not in BIAS_PINS:
            out.attribute("physical_connection", "device_layer")
        out.close()
    if cell.latch:
        out.open("latch", "IQ", "IQN")
        out.quoted("enable", cell.latch["enable"])
        out.quoted("data_in", cell.latch["data_in"])
        out.close()
    if cell.ff:
        out.open("ff", "IQ", "IQN")
        out.quoted("next_state", cell.ff["next_state"])
        out.quoted("clocked_on", cell.ff["clocked_on"])
        out.close()

    for name, pin in cell.inputs.items():
        out.open("pin", name)
        out.attribute("direction", "input")
        out.attribute("related_power_pin", "VPWR")
        out.attribute("related_ground_pin", "VGND")
        out.attribute("capacitance", number(pin["capacitance_pf"]))
        out.attribute("rise_capacitance", number(pin["rise_capacitance_pf"]))
        out.attribute("fall_capacitance", number(pin["fall_capacitance_pf"]))
        if pin["clock"]:
            out.attribute("clock", "true")
        for edge in ("high", "low"):
            if f"min_pulse_width_{edge}_ns" in pin:
                out.attribute(f"min_pulse_width_{edge}", number(pin[f"min_pulse_width_{edge}_ns"]))
        for power in (power for power in cell.input_power if power["pin"] == name):
            out.open("internal_power")
            for key in ENERGY_TABLES:
                out.table(key, f"{cell.name}_input_energy", power[key])
            out.close()
        for check in (check for check in cell.constraints if check["pin"] == name):
            out.open("timing")
            out.quoted("related_pin", check["related_pin"])
            out.attribute("timing_type", check["timing_type"])
            for key in CONSTRAINT_TABLES:
                out.table(key, f"{cell.name}_constraint", check[key])
            out.close()
        out.close()

    for name, pin in cell.outputs.items():
        out.open("pin", name)
        out.attribute("direction", "output")
        out.attribute("related_power_pin", "VPWR")
        out.attribute("related_ground_pin", "VGND")
        if "function" in pin:
            out.quoted("function", pin["function"])
        if "max_capacitance_pf" in pin:
            out.attribute("max_capacitance", number(pin["max_capacitance_pf"]))
        if cell.pulse and cell.pulse["pin"] == name:
            out.attribute("pulse_clock", cell.pulse["type"])
        for arc in (arc for arc in cell.arcs if arc["pin"] == name):
            out.open("internal_power")
            out.quoted("related_pin", arc["related_pin"])
            if arc["when"]:
                out.quoted("when", arc["when"])
            for key in ENERGY_TABLES:
                out.table(key, f"{cell.name}_energy", arc[key])
            out.close()
        for arc in (arc for arc in cell.arcs if arc["pin"] == name):
            out.open("timing")
            out.quoted("related_pin", arc["related_pin"])
            out.attribute("timing_type", arc["timing_type"])
            out.attribute("timing_sense", arc["timing_sense"])
            if arc["when"]:
                out.quoted("when", arc["when"])
            for key in DELAY_TABLES:
                out.table(key, f"{cell.name}_delay", arc[key])
            out.close()
        out.close()
    out.close()


def library_text(corner: str, cells) -> str:
    first = cells[0]
    vdd, temp = first.vdd, first.temp
    out = Writer()
    out.line(f"/* written by detenta liberty --corner {corner}, from the characterised cells */")
    out.open("library", f"detenta_{corner}")
    out.line("technology (cmos) ;")
    out.attribute("delay_model", "table_lookup")
    out.quoted("time_unit", "1ns")
    out.quoted("voltage_unit", "1V")
    out.quoted("current_unit", "1mA")
    out.quoted("leakage_power_unit", "1nW")
    out.quoted("pulling_resistance_unit", "1kohm")
    out.line("capacitive_load_unit (1, pf) ;")

    # Liberty has no process number for a corner name, so every corner states 1
    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", number(vdd))
    out.attribute("nom_temperature", number(temp))
    out.open("operating_conditions", corner)
    out.attribute("process", "1")
    out.attribute("voltage", number(vdd))
    out.attribute("temperature", number(temp))
    out.attribute("tree_type", "balanced_tree")
    out.close()
    out.attribute("default_operating_conditions", corner)

    # transitions are stored as the full ramp, 20 % to 80 % divided by 0.6
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", "50")
        out.attribute(f"output_threshold_pct_{edge}", "50")
        out.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        out.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    out.attribute("slew_derate_from_library", "0.6")

    timed = [cell for cell in cells if cell.kind != "tap"]
    if timed:
        out.attribute("default_max_transition", number(max(cell.transitions[-1] for cell in timed)))
    for key in ("default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
                "default_cell_leakage_power", "default_leakage_power_density"):
        out.attribute(key, "0")
    out.attribute("default_fanout_load", "1")
    for port in template.SUPPLY_PORTS:
        out.line(f"voltage_map ({port}, {number(0 if port in GROUND_PORTS else vdd)}) ;")

    for cell in cells:
        _templates(out, cell)
    for cell in cells:
        _cell(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"


def write_atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private, and a committed view must be readable like any other
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_library(corner: str, folder: Path, out: Path, cells_dir: Path = Path("cells")):
    cells = read_corner(corner, folder, cells_dir)
    write_atomic(out, library_text(corner, cells))
    return cells


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="detenta liberty", description="Write a corner's Liberty from its characterised cells.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--in", dest="folder", metavar="DIR", help="default: build/lib/CORNER/cells")
    parser.add_argument("--out", metavar="FILE", help="default: build/lib/CORNER/detenta.lib")
    parser.add_argument("--cells-dir", default="cells")
    args = parser.parse_args(argv)
    folder = Path(args.folder or f"build/lib/{args.corner}/cells")
    out = Path(args.out or f"build/lib/{args.corner}/detenta.lib")
    try:
        cells = write_library(args.corner, folder, out, Path(args.cells_dir))
    except LibertyError as error:
        print(f"detenta liberty: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {len(cells)} cells at {args.corner}")
    return 0


# Verilog specify blocks from Liberty

def text_of(value):
    return str(getattr(value, "value", value))


def names_of(group):
    return [text_of(name) for name in group.args]


def _parse(path: Path):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except Exception as error:
        raise LibertyError(f"{path} is not Liberty: {' '.join(str(error).split())}") from None


class Entry:
    """The middle entry of a table, where every Verilog delay and limit is read."""

    def __init__(self, library, table, where):
        names = names_of(table)
        found = [group for group in library.groups
                 if group.group_name in ("lu_table_template", "power_lut_template") and names and names_of(group)[:1] == names[:1]]
        if len(found) != 1:
            raise LibertyError(f"{where}: no single template {names[0] if names else '(none)'}")
        self.template = found[0]
        self.variables, self.point = [], []
        for axis in ("1", "2"):
            source = table if f"index_{axis}" in table else self.template
            if f"index_{axis}" not in source:
                continue
            values = source.get_array(f"index_{axis}").ravel()
            middle = (len(values) - 1) // 2
            self.variables.append((text_of(self.template[f"variable_{axis}"]), values[middle]))
            self.point.append(middle)
        if not self.point:
            raise LibertyError(f"{where}: template {names[0]} has no index")
        try:
            self.value = float(table.get_array("values")[tuple(self.point)] if len(self.point) == 2
                               else table.get_array("values").ravel()[self.point[0]])
        except (IndexError, AssertionError, TypeError, ValueError):
            raise LibertyError(f"{where}: the values do not fit template {names[0]}") from None

    @property
    def key(self):
        return tuple(self.variables)

    def describe(self):
        return ", ".join(f"{variable} {number(value)} {'pF' if 'capacitance' in variable else 'ns'}"
                         for variable, value in self.variables)


def _verilog_condition(when):
    if "'" in when:
        raise LibertyError(f"the condition {when!r} uses a postfix inversion, which the specify writer does not take")
    return when.replace("+", "|").replace("*", "&")


def _ns(value):
    return f"{value:.3f}"


def specify_block(library, cell, source: Path) -> str:
    """The specify block of one timed cell, between its markers, indented for a module body."""
    name = names_of(cell)[0]
    storage = cell.get_groups("latch") + cell.get_groups("ff")
    if len(storage) > 1 or not (storage or is_pulse_generator(cell)):
        raise LibertyError(f"{source}: {name} has {len(storage)} latch or ff groups, not one")
    state = names_of(storage[0]) if storage else []
    data = text_of(storage[0].get("data_in") or storage[0].get("next_state") or "") if storage else ""
    pins = {names_of(pin)[0]: pin for pin in cell.get_groups("pin")}
    statements = []

    def add(table, text, where):
        statements.append((Entry(library, table, where), text))

    for pin_name, pin in pins.items():
        if text_of(pin.get("direction", "")) != "output":
            continue
        function = text_of(pin.get("function", "")).replace(" ", "")
        polarity = {state[0]: "+", f"!{state[0]}": "-"}.get(function, "") if state else ""
        if len(state) > 1 and function == state[1]:
            polarity = "-"
        for timing in pin.get_groups("timing"):
            related, kind = text_of(timing["related_pin"]), text_of(timing.get("timing_type", "combinational"))
            where = f"{source}: {name} {related} to {pin_name}"
            rise, fall = (timing.get_groups(table) for table in ("cell_rise", "cell_fall"))
            if len(rise) != 1 or len(fall) != 1:
                raise LibertyError(f"{where} lacks cell_rise or cell_fall")
            rise, fall = Entry(library, rise[0], where), Entry(library, fall[0], where)
            if rise.key != fall.key:
                raise LibertyError(f"{where}: cell_rise and cell_fall use different axes")
            if kind in ("rising_edge", "falling_edge") and not data:
                # a pulse generator's output follows no data input, so its path is a plain one
                path = f"({related} => {pin_name})"
            elif kind in ("rising_edge", "falling_edge"):
                edge = "posedge" if kind == "rising_edge" else "negedge"
                path = f"({edge} {related} => ({pin_name} {polarity}: {data}))"
            elif kind == "combinational":
                sense = {"positive_unate": "+", "negative_unate": "-"}.get(text_of(timing.get("timing_sense", "")), "")
                path = f"({related} {sense}=> {pin_name})"
            else:
                raise LibertyError(f"{where}: timing_type {kind} has no specify form here")
            if timing.get("when"):
                path = f"if ({_verilog_condition(text_of(timing['when']))}) {path}"
            statements.append((rise, f"{path} = ({_ns(rise.value)}, {_ns(fall.value)});"))

    limits = {}
    for pin_name, pin in pins.items():
        for timing in pin.get_groups("timing"):
            kind = text_of(timing.get("timing_type", ""))
            match = re.fullmatch(r"(setup|hold)_(rising|falling)", kind)
            if not match:
                continue
            related = text_of(timing["related_pin"])
            where = f"{source}: {name} {kind} of {pin_name}"
            reference = f"{'posedge' if match[2] == 'rising' else 'negedge'} {related}"
            for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                found = timing.get_groups(table)
                if len(found) != 1:
                    raise LibertyError(f"{where} lacks {table}")
                limits.setdefault((reference, f"{edge} {pin_name}"), {})[match[1]] = Entry(library, found[0], where)
    for (reference, event), pair in limits.items():
        setup, hold = pair.get("setup"), pair.get("hold")
        if setup and hold:
            if setup.key != hold.key:
                raise LibertyError(f"{source}: {name} setup and hold of {event} use different axes")
            statements.append((setup, f"$setuphold({reference}, {event}, {_ns(setup.value)}, {_ns(hold.value)});"))
        elif setup:
            statements.append((setup, f"$setup({event}, {reference}, {_ns(setup.value)});"))
        else:
            statements.append((hold, f"$hold({reference}, {event}, {_ns(hold.value)});"))
    if not statements:
        raise LibertyError(f"{source}: {name} has no arc or constraint")

    lines = [f"    // specify: written by detenta specify from {source}, not to be edited",
             "    // each delay, setup and hold is the middle entry of its Liberty table",
             "    specify"]
    for key in dict.fromkeys(entry.key for entry, _ in statements):
        described = next(entry for entry, _ in statements if entry.key == key).describe()
        lines.append(f"        // at {described}")
        lines += [f"        {text}" for entry, text in statements if entry.key == key]
    for pin_name, pin in pins.items():
        for edge, level in (("posedge", "high"), ("negedge", "low")):
            width = pin.get(f"min_pulse_width_{level}")
            if width is not None:
                lines.append(f"        $width({edge} {pin_name}, {_ns(float(width))});")
    lines += ["    endspecify", f"    {SPECIFY_END}"]
    return "\n".join(lines) + "\n"


def with_specify(verilog: str, block: str, where) -> str:
    start = re.search(r"(?m)^[ \t]*// specify: written by detenta specify\b.*\n", verilog)
    if start:
        end = re.compile(rf"(?m)^[ \t]*{re.escape(SPECIFY_END)}[ \t]*\n").search(verilog, start.end())
        if not end:
            raise LibertyError(f"{where}: the specify block has no closing '{SPECIFY_END}'")
        return verilog[:start.start()] + block + verilog[end.end():]
    ends = list(re.finditer(r"(?m)^endmodule\b", verilog))
    if len(ends) != 1:
        raise LibertyError(f"{where}: there is not one endmodule to place the specify block before")
    return verilog[:ends[0].start()] + "\n" + block + verilog[ends[0].start():]


def is_pulse_generator(cell):
    return any(pin.get("pulse_clock") is not None for pin in cell.get_groups("pin"))


# A pulse generator is timed like a register, and the sign-off asks for its delays in Verilog too.
def sequential_cells(library):
    return [cell for cell in library.get_groups("cell")
            if cell.get_groups("latch") or cell.get_groups("ff") or is_pulse_generator(cell)]


def specify(lib: Path, cells_dir: Path, check: bool):
    """{Verilog path: whether it differs from the transform}; writes the files unless check is set."""
    library = _parse(lib)
    cells = sequential_cells(library)
    if not cells:
        raise LibertyError(f"{lib} holds no latch or flip-flop")
    results, written = {}, {}
    for cell in cells:
        name = names_of(cell)[0]
        path = Path(cells_dir) / name / f"{name}.v"
        try:
            verilog = path.read_text()
        except OSError as error:
            raise LibertyError(f"{path}: {error.strerror}") from None
        wanted = with_specify(verilog, specify_block(library, cell, lib), path)
        results[path] = wanted != verilog
        written[path] = wanted
    if not check:
        for path, text in written.items():
            if results[path]:
                write_atomic(path, text)
    return results


def specify_main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="detenta specify",
                                     description="Write each sequential cell's Verilog specify block from Liberty.")
    parser.add_argument("--lib", default=str(SPECIFY_LIB))
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--check", action="store_true", help="exit 1 if a committed block differs, and write nothing")
    args = parser.parse_args(argv)
    try:
        results = specify(Path(args.lib), Path(args.cells_dir), args.check)
    except LibertyError as error:
        print(f"detenta specify: {error}", file=sys.stderr)
        return 1
    for path, differs in results.items():
        if args.check:
            print(f"{path}: {'differs from' if differs else 'agrees with'} {args.lib}")
        else:
            print(f"{path}: {'written' if differs else 'unchanged'}")
    return 1 if args.check and any(results.values()) else 0
