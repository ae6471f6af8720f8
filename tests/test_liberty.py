import itertools
import json
import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from detenta import liberty

from conftest import CASES, CELLS, ROOT

TRANSITIONS = [20.0, 50.0, 100.0, 200.0, 400.0, 800.0, 2000.0]
LOADS = [0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032]
CONSTRAINED = [20.0, 200.0, 2000.0]
RELATED = [30.0, 300.0, 3000.0]
FIXTURE = CASES / "liberty"


def grid(base, rows=7, columns=7):
    """A table that grows along both axes, with no two entries equal."""
    return [[base * (1 + 0.1 * row + 0.013 * column) for column in range(columns)] for row in range(rows)]


def line(base):
    return [base * (1 + 0.07 * at) for at in range(7)]


def arc(pin, related, kind, sense, base):
    return {"pin": pin, "related_pin": related, "timing_type": kind, "timing_sense": sense, "when": None,
            "cell_rise": grid(300 * base), "rise_transition": grid(500 * base),
            "cell_fall": grid(700 * base), "fall_transition": grid(900 * base),
            "rise_power": grid(0.004 * base), "fall_power": grid(0.006 * base)}


def fake_cells(corner="tt_0p50", vdd=0.5):
    """A characterisation of dlp_1, pgen_1, tap_1 and dftspc_1 in the characteriser's schema."""
    head = {"corner": corner, "process": corner[:2], "vdd": vdd, "temp": 25,
            "generator": f"detenta lib --corner {corner}"}
    templates = {"delay": {"index_1_ns": TRANSITIONS, "index_2_pf": LOADS},
                 "constraint": {"index_1_ns": CONSTRAINED, "index_2_ns": RELATED}}
    states = [(d, g, q) for d in (0, 1) for g in (0, 1) for q in (0, 1) if not g or d == q]
    dlp = {
        "cell": "dlp_1", **head, "netlist": "build/extracted/dlp_1.spice", "area_um2": 18.768, "kind": "latch",
        "inputs": {
            "D": {"capacitance_pf": 0.0021, "rise_capacitance_pf": 0.00217, "fall_capacitance_pf": 0.00203, "clock": False},
            "GATE": {"capacitance_pf": 0.0031, "rise_capacitance_pf": 0.00319, "fall_capacitance_pf": 0.00301, "clock": True,
                     "min_pulse_width_high_ns": 951.2345678},
        },
        "outputs": {"Q": {"function": "IQ", "max_capacitance_pf": 0.03}},
        "latch": {"enable": "GATE", "data_in": "D"},
        "leakage": [{"when": " & ".join(("" if level else "!") + pin for pin, level in zip(("D", "GATE", "Q"), state)),
                     "power_nw": 0.1 + 0.011 * at} for at, state in enumerate(states)],
        "cell_leakage_nw": 0.1275,
        "templates": templates,
        "arcs": [arc("Q", "GATE", "rising_edge", "non_unate", 1.0), arc("Q", "D", "combinational", "positive_unate", 1.3)],
        "input_power": [{"pin": "GATE", "rise_power_pj": line(0.0011), "fall_power_pj": line(0.0013)},
                        {"pin": "D", "rise_power_pj": line(0.0007), "fall_power_pj": line(0.0009)}],
        "constraints": [
            {"pin": "D", "related_pin": "GATE", "timing_type": "setup_falling",
             "rise_constraint": grid(110.0, 3, 3), "fall_constraint": grid(130.0, 3, 3)},
            {"pin": "D", "related_pin": "GATE", "timing_type": "hold_falling",
             "rise_constraint": grid(-40.0, 3, 3), "fall_constraint": grid(60.0, 3, 3)},
        ],
    }
    pgen = {
        "cell": "pgen_1", **head, "netlist": "build/extracted/pgen_1.spice", "area_um2": 37.536, "kind": "pulse",
        "inputs": {"CLK": {"capacitance_pf": 0.0041, "rise_capacitance_pf": 0.00423, "fall_capacitance_pf": 0.00397,
                           "clock": True}},
        "outputs": {"PCLK": {"max_capacitance_pf": 0.05}},
        "pulse_clock": {"pin": "PCLK", "type": "rise_triggered_high_pulse"},
        "leakage": [{"when": "!CLK", "power_nw": 0.31}, {"when": "CLK", "power_nw": 0.37}],
        "cell_leakage_nw": 0.34,
        "templates": {"delay": templates["delay"]},
        "arcs": [arc("PCLK", "CLK", "combinational", "non_unate", 1.7)],
        "input_power": [{"pin": "CLK", "rise_power_pj": line(0.0017), "fall_power_pj": line(0.0019)}],
    }
    tap = {"cell": "tap_1", **head, "netlist": "build/extracted/tap_1.spice", "area_um2": 1.8768, "kind": "tap"}
    flop_states = list(itertools.product((0, 1), repeat=3))
    dff = {
        "cell": "dftspc_1", **head, "netlist": "build/extracted/dftspc_1.spice", "area_um2": 24.3984, "kind": "flop",
        "inputs": {
            "D": {"capacitance_pf": 0.00123, "rise_capacitance_pf": 0.00123, "fall_capacitance_pf": 0.0012,
                  "clock": False},
            "CLK": {"capacitance_pf": 0.00238, "rise_capacitance_pf": 0.00238, "fall_capacitance_pf": 0.00237,
                    "clock": True, "min_pulse_width_high_ns": 647.51234, "min_pulse_width_low_ns": 262.31},
        },
        "outputs": {"Q": {"function": "IQ", "max_capacitance_pf": 0.03}},
        "ff": {"clocked_on": "CLK", "next_state": "D"},
        "leakage": [{"when": " & ".join(("" if level else "!") + pin for pin, level in zip(("D", "CLK", "Q"), state)),
                     "power_nw": 0.006 + 0.0007 * at} for at, state in enumerate(flop_states)],
        "cell_leakage_nw": 0.00845,
        "templates": templates,
        "arcs": [arc("Q", "CLK", "rising_edge", "non_unate", 1.9)],
        "input_power": [{"pin": "CLK", "rise_power_pj": line(0.00021), "fall_power_pj": line(0.00079)},
                        {"pin": "D", "rise_power_pj": line(0.00028), "fall_power_pj": line(0.00062)}],
        "constraints": [
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "rise_constraint": grid(-36.0, 3, 3), "fall_constraint": grid(290.0, 3, 3)},
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising",
             "rise_constraint": grid(55.0, 3, 3), "fall_constraint": grid(-280.0, 3, 3)},
        ],
    }
    return {"dlp_1": dlp, "pgen_1": pgen, "tap_1": tap, "dftspc_1": dff}


def write_cells(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in cells.items():
        (folder / f"{name}.json").write_text(json.dumps(data, indent=1))
    return folder


@pytest.fixture
def written(tmp_path):
    cells = fake_cells()
    out = tmp_path / "detenta.lib"
    liberty.write_library("tt_0p50", write_cells(tmp_path / "cells", cells), out, CELLS)
    return cells, out


def groups(parent, kind):
    return {str(liberty.names_of(group)[0]): group for group in parent.get_groups(kind)}


def table(group, kind):
    found = group.get_groups(kind)
    assert len(found) == 1, f"{kind}: {len(found)} groups"
    return found[0].get_array("values")


def index(library, name):
    template = [group for group in library.groups if group.group_name.endswith("_template") and liberty.names_of(group) == [name]]
    assert len(template) == 1, name
    return template[0]


def same(read, wanted):
    wanted = np.atleast_2d(np.array(wanted, dtype=float))
    assert read.shape == wanted.shape
    assert np.allclose(read, wanted, rtol=1e-9, atol=0), f"{read} against {wanted}"


def test_header_states_corner_units_and_thresholds(written):
    _, out = written
    library = parse_liberty(out.read_text())
    assert liberty.names_of(library) == ["detenta_tt_0p50"]
    for key, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW"),
                       ("current_unit", "1mA"), ("pulling_resistance_unit", "1kohm")):
        assert liberty.text_of(library[key]) == value
    assert [str(part) for part in library["capacitive_load_unit"]] == ["1", "pf"]
    assert (library["nom_voltage"], library["nom_temperature"]) == (0.5, 25)
    conditions = groups(library, "operating_conditions")["tt_0p50"]
    assert (conditions["voltage"], conditions["temperature"]) == (0.5, 25)
    assert liberty.text_of(library["default_operating_conditions"]) == "tt_0p50"
    for edge in ("rise", "fall"):
        assert library[f"input_threshold_pct_{edge}"] == library[f"output_threshold_pct_{edge}"] == 50
        assert (library[f"slew_lower_threshold_pct_{edge}"], library[f"slew_upper_threshold_pct_{edge}"]) == (20, 80)
    assert library["slew_derate_from_library"] == 0.6
    assert library["default_max_transition"] == 2000
    maps = {str(name): float(volts) for name, volts in library.get_attributes("voltage_map")}
    assert maps == {"VPWR": 0.5, "VGND": 0.0, "VPB": 0.5, "VNB": 0.0}


def test_every_number_round_trips(written):
    cells, out = written
    library = parse_liberty(out.read_text())
    read = groups(library, "cell")
    assert sorted(read) == ["dftspc_1", "dlp_1", "pgen_1", "tap_1"]
    for name, data in cells.items():
        cell = read[name]
        assert cell["area"] == data["area_um2"]
        if data["kind"] == "tap":
            assert [liberty.text_of(cell[key]) for key in ("dont_touch", "dont_use")] == ["true", "true"]
            assert sorted(groups(cell, "pg_pin")) == ["VGND", "VPWR"]
            assert not cell.get_groups("pin") and not cell.get_groups("leakage_power")
            continue
        assert sorted(groups(cell, "pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]
        assert cell["cell_leakage_power"] == data["cell_leakage_nw"]
        leakage = {liberty.text_of(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
        assert leakage == pytest.approx({state["when"]: state["power_nw"] for state in data["leakage"]}, rel=1e-9)

        delay = index(library, f"{name}_delay")
        same(delay.get_array("index_1"), data["templates"]["delay"]["index_1_ns"])
        same(delay.get_array("index_2"), data["templates"]["delay"]["index_2_pf"])
        pins = groups(cell, "pin")
        assert sorted(pins) == sorted([*data["inputs"], *data["outputs"]])
        for pin_name, wanted in data["inputs"].items():
            pin = pins[pin_name]
            assert liberty.text_of(pin["direction"]) == "input"
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert pin[key] == wanted[f"{key}_pf"]
            assert liberty.text_of(pin.get("clock", "false")) == ("true" if wanted["clock"] else "false")
            assert pin.get("min_pulse_width_high") == wanted.get("min_pulse_width_high_ns")
            assert pin.get("min_pulse_width_low") == wanted.get("min_pulse_width_low_ns")
            powers = [power for power in data["input_power"] if power["pin"] == pin_name]
            assert len(pin.get_groups("internal_power")) == len(powers) == 1
            for key in ("rise_power", "fall_power"):
                same(table(pin.get_groups("internal_power")[0], key), powers[0][f"{key}_pj"])
        for pin_name, wanted in data["outputs"].items():
            pin = pins[pin_name]
            assert liberty.text_of(pin["direction"]) == "output"
            assert pin.get("max_capacitance") == wanted["max_capacitance_pf"]
            assert liberty.text_of(pin.get("function", "")) == wanted.get("function", "")

        timings = {(liberty.text_of(timing["related_pin"]), liberty.names_of(pin)[0], liberty.text_of(timing["timing_type"])): timing
                   for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")}
        energies = {(liberty.text_of(power["related_pin"]), liberty.names_of(pin)[0]): power
                    for pin in cell.get_groups("pin") for power in pin.get_groups("internal_power") if power.get("related_pin")}
        for wanted in data["arcs"]:
            timing = timings.pop((wanted["related_pin"], wanted["pin"], wanted["timing_type"]))
            assert liberty.text_of(timing["timing_sense"]) == wanted["timing_sense"]
            for key in liberty.DELAY_TABLES:
                same(table(timing, key), wanted[key])
            power = energies.pop((wanted["related_pin"], wanted["pin"]))
            for key in liberty.ENERGY_TABLES:
                same(table(power, key), wanted[key])
        for wanted in data.get("constraints", []):
            timing = timings.pop((wanted["related_pin"], wanted["pin"], wanted["timing_type"]))
            for key in liberty.CONSTRAINT_TABLES:
                same(table(timing, key), wanted[key])
        assert not timings and not energies
        if data.get("constraints"):
            constraint = index(library, f"{name}_constraint")
            assert [liberty.text_of(constraint[f"variable_{axis}"]) for axis in "12"] == [
                "constrained_pin_transition", "related_pin_transition"]
            same(constraint.get_array("index_1"), data["templates"]["constraint"]["index_1_ns"])
            same(constraint.get_array("index_2"), data["templates"]["constraint"]["index_2_ns"])

    latch = read["dlp_1"].get_groups("latch")
    assert len(latch) == 1 and liberty.names_of(latch[0]) == ["IQ", "IQN"]
    assert (liberty.text_of(latch[0]["enable"]), liberty.text_of(latch[0]["data_in"])) == ("GATE", "D")
    assert not read["dlp_1"].get_groups("ff") and not read["dftspc_1"].get_groups("latch")
    assert liberty.text_of(groups(read["pgen_1"], "pin")["PCLK"]["pulse_clock"]) == "rise_triggered_high_pulse"


def test_the_flop_takes_d_on_clk_rising_in_an_ff_group(written):
    _, out = written
    text = out.read_text()
    assert re.search(r'\n    ff \("IQ", "IQN"\) \{\n      next_state : "D" ;\n      clocked_on : "CLK" ;\n    \}\n', text)
    cell = groups(parse_liberty(text), "cell")["dftspc_1"]
    [ff] = cell.get_groups("ff")
    assert liberty.names_of(ff) == ["IQ", "IQN"]
    assert (liberty.text_of(ff["next_state"]), liberty.text_of(ff["clocked_on"])) == ("D", "CLK")
    pins = groups(cell, "pin")
    assert liberty.text_of(pins["Q"]["function"]) == "IQ"
    assert liberty.text_of(pins["CLK"]["clock"]) == "true" and "clock" not in pins["D"]
    assert (pins["CLK"]["min_pulse_width_high"], pins["CLK"]["min_pulse_width_low"]) == (647.51234, 262.31)
    checks = {liberty.text_of(timing["timing_type"]): liberty.text_of(timing["related_pin"])
              for timing in pins["D"].get_groups("timing")}
    assert checks == {"setup_rising": "CLK", "hold_rising": "CLK"}
    [arc] = pins["Q"].get_groups("timing")
    assert (liberty.text_of(arc["related_pin"]), liberty.text_of(arc["timing_type"])) == ("CLK", "rising_edge")


def test_ten_significant_digits_survive(tmp_path):
    cells = fake_cells()
    cells["dlp_1"]["arcs"][0]["cell_rise"][6][6] = 1234.567891
    cells["dlp_1"]["arcs"][0]["rise_power"][0][0] = 0.0001234567891
    out = tmp_path / "detenta.lib"
    liberty.write_library("tt_0p50", write_cells(tmp_path / "cells", cells), out, CELLS)
    text = out.read_text()
    assert "1234.567891" in text and "0.0001234567891" in text
    assert not re.search(r"\d[eE][-+]?\d", text)


def test_opensta_reads_the_library_without_a_warning(written, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    _, out = written
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert not re.findall(r"(?im)^\[?(warning|error).*", said)
    assert "CELLS 4" in said


def test_yosys_reads_the_library(written):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    _, out = written
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {out}"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"(?i)warning|error", run.stdout + run.stderr)


def test_opensta_internal_power_of_pgen_1_is_the_table_energy_per_period(written, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    cells, out = written
    (tmp_path / "top.v").write_text("module top (clk, pclk);\n  input clk;\n  output pclk;\n"
                                    "  pgen_1 pulse (.CLK(clk), .PCLK(pclk));\nendmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {out}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clk -period 10000 [get_ports clk]\n"
                      "set_clock_transition 200 [get_clocks clk]\n"
                      "set_load 0.004 [get_ports pclk]\n"
                      "report_power -digits 6\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    totals = [row.split() for row in run.stdout.splitlines() if row.startswith("Total")]
    assert run.returncode == 0 and len(totals) == 1, run.stdout + run.stderr
    internal_w, leakage_w = float(totals[0][1]), float(totals[0][3])

    # Each 10 us period: CLK rises and falls once at 200 ns, and PCLK rises and falls once into 0.004 pF,
    # which is entry [3] of the transition axis and [3][3] of the energy tables.
    pgen = cells["pgen_1"]
    pulse, clock = pgen["arcs"][0], pgen["input_power"][0]
    energy_pj = pulse["rise_power"][3][3] + pulse["fall_power"][3][3] + clock["rise_power_pj"][3] + clock["fall_power_pj"][3]
    expected_w = energy_pj * 1e-12 / 10e-6
    assert internal_w == pytest.approx(expected_w, rel=0.2)
    assert leakage_w == pytest.approx(pgen["cell_leakage_nw"] * 1e-9, rel=0.2)


def test_opensta_times_the_flop_against_clk_rising_with_its_tables(written, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    cells, out = written
    (tmp_path / "top.v").write_text("module top (clk, d, q);\n  input clk, d;\n  output q;\n"
                                    "  dftspc_1 register (.D(d), .CLK(clk), .Q(q));\nendmodule\n")
    script = tmp_path / "timing.tcl"
    # D at 200 ns and CLK at 300 ns are the middle of the constraint axes
    script.write_text(f"read_liberty {out}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name clk -period 10000 [get_ports clk]\n"
                      "set_clock_transition 300 [get_clocks clk]\n"
                      "set_input_delay 0 -clock clk [get_ports d]\n"
                      "set_input_transition 200 [get_ports d]\n"
                      "report_checks -path_delay min_max -to [get_pins register/D] -digits 3\n"
                      "report_check_types -min_pulse_width -verbose -digits 3\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert said.count("Endpoint: register (rising edge-triggered flip-flop clocked by clk)") == 2, said
    setup, hold = cells["dftspc_1"]["constraints"]
    read = {name: float(re.search(rf"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library {name} time$", said, re.MULTILINE).group(1))
            for name in ("setup", "hold")}
    # the worse edge of D: falling for setup, rising for hold
    assert -read["setup"] == pytest.approx(max(setup["rise_constraint"][1][1], setup["fall_constraint"][1][1]),
                                           abs=1e-3)
    assert read["hold"] == pytest.approx(max(hold["rise_constraint"][1][1], hold["fall_constraint"][1][1]), abs=1e-3)
    width = float(re.search(r"^\s*([\d.]+)\s+required pulse width \(high\)$", said, re.MULTILINE).group(1))
    assert width == pytest.approx(cells["dftspc_1"]["inputs"]["CLK"]["min_pulse_width_high_ns"], abs=1e-3)


def test_yosys_maps_a_rising_edge_register_to_the_flop(written, tmp_path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    _, out = written
    (tmp_path / "dff.v").write_text("module dff (input clk, input d, output reg q);\n"
                                    "  always @(posedge clk) q <= d;\nendmodule\n")
    run = subprocess.run(["yosys", "-p", f"read_verilog {tmp_path / 'dff.v'}; proc; techmap; opt; "
                          f"dfflibmap -liberty {out}; stat"], capture_output=True, text=True, timeout=60)
    said = run.stdout + run.stderr
    assert run.returncode == 0, said
    assert re.search(r"cell dftspc_1 \(noninv, pins=3, area=24\.40\) is a direct match for cell type \$_DFF_P_", said)
    assert re.search(r"^\s+1 cells\n\s+1\s+dftspc_1$", said, re.MULTILINE), said


def break_missing_key(cells):
    del cells["dlp_1"]["arcs"][1]["cell_fall"]


def break_missing_template(cells):
    del cells["pgen_1"]["templates"]


def break_short_row(cells):
    cells["dlp_1"]["arcs"][0]["rise_transition"][2].pop()


def break_text_in_table(cells):
    cells["dlp_1"]["constraints"][1]["fall_constraint"][1][1] = "12"


def break_vdd(cells):
    cells["pgen_1"]["vdd"] = 0.45


def break_corner(cells):
    cells["tap_1"]["corner"] = "ss_0p50"


def break_pin_name(cells):
    cells["dlp_1"]["inputs"]["DATA"] = cells["dlp_1"]["inputs"].pop("D")


def break_related_pin(cells):
    cells["dlp_1"]["arcs"][0]["related_pin"] = "CLK"


def break_kind(cells):
    cells["tap_1"]["kind"] = "well"


def break_zero_slew(cells):
    cells["pgen_1"]["arcs"][0]["fall_transition"][0][0] = 0.0


def break_missing_ff(cells):
    del cells["dftspc_1"]["ff"]


def break_ff_pin(cells):
    cells["dftspc_1"]["ff"]["clocked_on"] = "CK"


def break_ff_clock(cells):
    cells["dftspc_1"]["inputs"]["CLK"]["clock"] = False


def break_ff_data(cells):
    cells["dftspc_1"]["ff"]["next_state"] = 1


def break_flop_constraints(cells):
    cells["dftspc_1"]["constraints"] = []


def break_flop_width(cells):
    cells["dftspc_1"]["inputs"]["CLK"]["min_pulse_width_low_ns"] = "262"


@pytest.mark.parametrize("breaking, says", [
    (break_missing_key, r"dlp_1.json arcs\[1\] has no cell_fall"),
    (break_missing_template, r"pgen_1.json has no templates"),
    (break_short_row, r"rise_transition is not a 7x7 table"),
    (break_text_in_table, r"fall_constraint holds '12', which is not a finite number"),
    (break_vdd, r"the cells disagree on vdd \(dftspc_1 0.5, dlp_1 0.5, pgen_1 0.45, tap_1 0.5\)"),
    (break_corner, r"tap_1.json is of corner ss_0p50, not tt_0p50"),
    (break_pin_name, r"pins DATA, GATE, Q differ from the schematic's D, GATE, Q"),
    (break_related_pin, r"related_pin CLK is not one of"),
    (break_kind, r"kind 'well' is none of"),
    (break_zero_slew, r"fall_transition holds a transition of zero or less"),
    (break_missing_ff, r"dftspc_1.json has no ff$"),
    (break_ff_pin, r"dftspc_1.json ff: clocked_on CK is not one of CLK, D$"),
    (break_ff_clock, r"dftspc_1.json ff: clocked_on CLK is not a clock pin$"),
    (break_ff_data, r"dftspc_1.json ff: next_state is not a name$"),
    (break_flop_constraints, r"dftspc_1.json: constraints lists no setup or hold$"),
    (break_flop_width, r"dftspc_1.json inputs CLK: min_pulse_width_low_ns is not a number$"),
])
def test_a_faulty_characterisation_fails_in_one_line_and_writes_nothing(tmp_path, capsys, breaking, says):
    cells = fake_cells()
    breaking(cells)
    folder = write_cells(tmp_path / "cells", cells)
    out = tmp_path / "lib" / "detenta.lib"
    out.parent.mkdir()
    out.write_text("previous\n")
    code = liberty.main(["--corner", "tt_0p50", "--in", str(folder), "--out", str(out), "--cells-dir", str(CELLS)])
    error = capsys.readouterr().err
    assert code == 1
    assert len(error.splitlines()) == 1 and error.startswith("detenta liberty: ")
    assert re.search(says, error), error
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in out.parent.iterdir()) == ["detenta.lib"]


def test_garbled_or_missing_json_fails_in_one_line(tmp_path, capsys):
    folder = write_cells(tmp_path / "cells", fake_cells())
    (folder / "pgen_1.json").write_text('{"cell": "pgen_1", "corner": ')
    out = tmp_path / "detenta.lib"
    assert liberty.main(["--corner", "tt_0p50", "--in", str(folder), "--out", str(out), "--cells-dir", str(CELLS)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "pgen_1.json is not JSON" in error
    assert liberty.main(["--corner", "tt_0p50", "--in", str(tmp_path / "none"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "holds no characterised cell" in error
    assert not out.exists()


def test_both_corners_write_their_own_conditions(tmp_path):
    out = tmp_path / "detenta.lib"
    liberty.write_library("ss_0p50", write_cells(tmp_path / "cells", fake_cells("ss_0p50", 0.5)), out, CELLS)
    library = parse_liberty(out.read_text())
    assert liberty.names_of(library) == ["detenta_ss_0p50"]
    assert sorted(groups(library, "operating_conditions")) == ["ss_0p50"]


# specify blocks

def specify_lines(verilog):
    block = re.search(r"(?sm)^[ \t]*specify\n(.*?)^[ \t]*endspecify\n", verilog)
    assert block, "no specify block"
    return [row.strip() for row in block[1].splitlines() if row.strip() and not row.strip().startswith("//")]


def test_specify_of_the_fixture_is_up_to_date(monkeypatch):
    monkeypatch.chdir(ROOT)
    results = liberty.specify(FIXTURE.relative_to(ROOT) / "detenta.lib", FIXTURE.relative_to(ROOT), check=True)
    assert results == {FIXTURE.relative_to(ROOT) / "dlp_1" / "dlp_1.v": False}


def test_specify_takes_the_middle_entry_of_each_table(tmp_path):
    shutil.copytree(FIXTURE / "dlp_1", tmp_path / "dlp_1")
    liberty.specify(FIXTURE / "detenta.lib", tmp_path, check=False)
    text = (tmp_path / "dlp_1" / "dlp_1.v").read_text()
    cells = fake_cells("ss_0p50")["dlp_1"]
    gate, data = cells["arcs"]
    setup, hold = cells["constraints"]
    ns = "{:.3f}".format
    assert specify_lines(text) == [
        f"(posedge GATE => (Q +: D)) = ({ns(gate['cell_rise'][3][3])}, {ns(gate['cell_fall'][3][3])});",
        f"(D +=> Q) = ({ns(data['cell_rise'][3][3])}, {ns(data['cell_fall'][3][3])});",
        f"$setuphold(negedge GATE, posedge D, {ns(setup['rise_constraint'][1][1])}, {ns(hold['rise_constraint'][1][1])});",
        f"$setuphold(negedge GATE, negedge D, {ns(setup['fall_constraint'][1][1])}, {ns(hold['fall_constraint'][1][1])});",
        "$width(posedge GATE, 951.235);",
    ]
    assert "// at input_net_transition 200 ns, total_output_net_capacitance 0.004 pF" in text
    assert "// at constrained_pin_transition 200 ns, related_pin_transition 300 ns" in text


def test_the_flop_fixture_is_what_the_writer_makes_of_the_fake_flop(tmp_path):
    out = tmp_path / "dftspc_1.lib"
    cells = {"dftspc_1": fake_cells("ss_0p50")["dftspc_1"]}
    liberty.write_library("ss_0p50", write_cells(tmp_path / "cells", cells), out, CELLS)
    assert out.read_text() == (FIXTURE / "dftspc_1.lib").read_text()


def test_specify_of_the_flop_fixture_is_up_to_date(monkeypatch):
    monkeypatch.chdir(ROOT)
    results = liberty.specify(FIXTURE.relative_to(ROOT) / "dftspc_1.lib", FIXTURE.relative_to(ROOT), check=True)
    assert results == {FIXTURE.relative_to(ROOT) / "dftspc_1" / "dftspc_1.v": False}


def test_specify_times_the_flop_from_clk_rising(tmp_path):
    shutil.copytree(CELLS / "dftspc_1", tmp_path / "dftspc_1")
    liberty.specify(FIXTURE / "dftspc_1.lib", tmp_path, check=False)
    text = (tmp_path / "dftspc_1" / "dftspc_1.v").read_text()
    cell = fake_cells("ss_0p50")["dftspc_1"]
    [clock] = cell["arcs"]
    setup, hold = cell["constraints"]
    ns = "{:.3f}".format
    assert specify_lines(text) == [
        f"(posedge CLK => (Q +: D)) = ({ns(clock['cell_rise'][3][3])}, {ns(clock['cell_fall'][3][3])});",
        f"$setuphold(posedge CLK, posedge D, {ns(setup['rise_constraint'][1][1])}, {ns(hold['rise_constraint'][1][1])});",
        f"$setuphold(posedge CLK, negedge D, {ns(setup['fall_constraint'][1][1])}, {ns(hold['fall_constraint'][1][1])});",
        "$width(posedge CLK, 647.512);",
        "$width(negedge CLK, 262.310);",
    ]
    assert re.search(r"(?s)    always @\(posedge CLK\) Q <= D;\n\n    // specify: written by detenta specify from "
                     r".*endspecify\n    // end of specify\nendmodule\n$", text)
    assert specify_lines(text) == specify_lines((FIXTURE / "dftspc_1" / "dftspc_1.v").read_text())


def test_icarus_compiles_the_flop_with_its_specify_block(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not on PATH"
    for defines in ([], ["-DUSE_POWER_PINS"]):
        run = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "dftspc_1.vvp"),
                              str(FIXTURE / "dftspc_1" / "dftspc_1.v")], capture_output=True, text=True, timeout=60)
        assert run.returncode == 0 and not run.stdout + run.stderr, run.stdout + run.stderr


def test_specify_check_finds_a_stale_block_and_writing_repairs_it(tmp_path, capsys):
    cells = tmp_path / "cells"
    shutil.copytree(FIXTURE / "dlp_1", cells / "dlp_1")
    lib = FIXTURE / "detenta.lib"
    verilog = cells / "dlp_1" / "dlp_1.v"
    stale = re.sub(r"\(D \+=> Q\) = \(\d+", "(D +=> Q) = (1", verilog.read_text())
    verilog.write_text(stale)
    assert liberty.specify_main(["--lib", str(lib), "--cells-dir", str(cells), "--check"]) == 1
    assert verilog.read_text() == stale
    assert "differs from" in capsys.readouterr().out
    assert liberty.specify_main(["--lib", str(lib), "--cells-dir", str(cells)]) == 0
    assert liberty.specify_main(["--lib", str(lib), "--cells-dir", str(cells), "--check"]) == 0


def test_specify_goes_in_once_before_endmodule_and_leaves_an_untimed_cell_alone(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    for name in ("dlp_1", "pgen_1"):
        plain = re.sub(r"(?s)\n[ \t]*// specify: written by.*?// end of specify\n", "\n", (CELLS / name / f"{name}.v").read_text())
        (cells / name / f"{name}.v").write_text(plain)
    pgen = (cells / "pgen_1" / "pgen_1.v").read_text()
    lib = FIXTURE / "detenta.lib"
    liberty.specify(lib, cells, check=False)
    once = (cells / "dlp_1" / "dlp_1.v").read_text()
    liberty.specify(lib, cells, check=False)
    assert (cells / "dlp_1" / "dlp_1.v").read_text() == once
    assert once.count("endspecify") == 1
    assert re.search(r"(?s)endspecify\n    // end of specify\nendmodule\n$", once)
    assert specify_lines(once) == specify_lines((FIXTURE / "dlp_1" / "dlp_1.v").read_text())
    assert (cells / "pgen_1" / "pgen_1.v").read_text() == pgen


def test_icarus_compiles_dlp_1_with_its_specify_block(tmp_path):
    assert shutil.which("iverilog"), "Icarus Verilog is not on PATH"
    for defines in ([], ["-DUSE_POWER_PINS"]):
        run = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "dlp_1.vvp"), str(FIXTURE / "dlp_1" / "dlp_1.v")],
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0 and not run.stdout + run.stderr, run.stdout + run.stderr


def test_specify_fails_in_one_line_without_a_library(tmp_path, capsys):
    assert liberty.specify_main(["--lib", str(tmp_path / "none.lib"), "--cells-dir", str(CELLS), "--check"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "none.lib" in error
    (tmp_path / "bad.lib").write_text("library (x) { cell (y) { area : 1 ; }\n")
    assert liberty.specify_main(["--lib", str(tmp_path / "bad.lib"), "--cells-dir", str(CELLS), "--check"]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and "bad.lib is not Liberty" in error


def test_committed_verilog_specify_is_the_transform_of_the_committed_library(monkeypatch):
    monkeypatch.chdir(ROOT)
    results = liberty.specify(liberty.SPECIFY_LIB, CELLS.relative_to(ROOT), check=True)
    assert results and not any(results.values()), results
