import importlib.util
import re
import subprocess

import pytest

from detenta import kit

from conftest import CASES, ROOT

STANDINS = CASES / "benches" / "standins.spice"
FIGURE = re.compile(r"^(\w+)[ \t]*=[ \t]*(\S+)", re.MULTILINE)

# defaults: pgen_1's pulse twice as wide as the shortest writing pulse, and latches that write at any supply
DEFAULTS = {"pgen_rc": "2u", "latch_rc": "1u", "latch_floor": "0", "zero_factor": "1", "regen_speed": "20", "transparent": "0",
            "slow_rc": "1u", "slow_floor": "0", "flop_rc": "0.1u", "flop_floor": "0", "flop_leak": "1e6",
            "transparent_flop": "0"}


def models():
    """The kit's models as the sign-off's bench header includes them, typical and without mismatch."""
    combined = kit.combined_lib().parent
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return lines + [f'.include "{combined / name}"' for name in files]


def run_bench(name, tmp_path, slow_latch=None, **params):
    """The bench deck with the stand-in cells, one latch instance swapped for the slow stand-in if asked."""
    values = dict(DEFAULTS, **params)
    deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if slow_latch is not None:
        pattern = re.compile(rf"^(x{slow_latch} .*) dlp_1$")
        matched = [i for i, line in enumerate(deck) if pattern.match(line)]
        assert len(matched) == 1
        deck[matched[0]] = pattern.sub(r"\1 dlp_1_slow", deck[matched[0]])
    header = models() + [".temp 25", ".param vdd=0.5"] + [f".param {key}={value}" for key, value in values.items()]
    text = "\n".join([deck[0]] + header + [f'.include "{STANDINS}"'] + deck[1:]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=300)
    (tmp_path / "run.log").write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = {}
    for key, value in FIGURE.findall(result.stdout):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    return figures


# pulse_write

def test_the_margin_is_the_ratio_of_the_two_pulses(tmp_path):
    figures = run_bench("pulse_write", tmp_path)
    assert figures["writes"] == 1
    assert figures["margin"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("ratio", [1.15, 1.25, 2.4, 2.6])
def test_the_margin_on_either_side_of_each_limit(tmp_path, ratio):
    figures = run_bench("pulse_write", tmp_path, pgen_rc=f"{ratio}u")
    margin = figures["margin"]
    assert margin == pytest.approx(ratio, rel=0.02)
    inside = 1.2 <= margin <= 2.5
    assert inside == (1.2 <= ratio <= 2.5)


def test_a_pulse_that_does_not_write_gives_no_margin(tmp_path):
    figures = run_bench("pulse_write", tmp_path, pgen_rc="0.8u")
    assert figures["writes"] == 0
    assert figures["margin"] == 0


def test_both_pulses_give_a_slow_latch_the_same_time_to_settle(tmp_path):
    """A latch written near its limit regenerates slowly, and is read as long after either pulse."""
    figures = run_bench("pulse_write", tmp_path, regen_speed="0.7")
    assert figures["margin"] == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("latch_rc, factor", [("1u", 2), ("2u", 0.5)])
def test_a_pulse_must_write_both_values(tmp_path, latch_rc, factor):
    """pgen_1's pulse writes a 1 and not a 0, or the other way round."""
    figures = run_bench("pulse_write", tmp_path, pgen_rc="1.4u", latch_rc=latch_rc, zero_factor=factor)
    assert figures["writes"] == 0
    assert figures["margin"] == 0


@pytest.mark.parametrize("slow_latch", [0, 7])
def test_the_slowest_latch_sets_the_shortest_pulse(tmp_path, slow_latch):
    figures = run_bench("pulse_write", tmp_path, slow_latch=slow_latch, slow_rc="1.5u")
    assert figures["writes"] == 1
    assert figures["margin"] == pytest.approx(2.0 / 1.5, rel=0.02)


# min_supply

@pytest.mark.parametrize("floor", [0.395, 0.405, 0.295, 0.305, 0.47])
def test_the_lowest_supply_on_either_side_of_each_limit(tmp_path, floor):
    """The figure lies within the search's 6.25 mV above the supply where the latches stop writing."""
    figures = run_bench("min_supply", tmp_path, latch_floor=floor)
    assert floor < figures["dlp_1_vmin_v"] <= floor + 0.00625 + 1e-9


def test_a_register_that_works_at_every_supply_tried_stops_at_the_lowest(tmp_path):
    figures = run_bench("min_supply", tmp_path)
    assert figures["dlp_1_vmin_v"] == pytest.approx(0.2)


def test_a_register_that_fails_at_the_nominal_supply_is_reported_above_it(tmp_path):
    figures = run_bench("min_supply", tmp_path, latch_floor=0.6)
    assert figures["dlp_1_vmin_v"] == pytest.approx(0.55)


@pytest.mark.parametrize("slow_latch", [0, 7])
def test_the_weakest_latch_sets_the_lowest_supply(tmp_path, slow_latch):
    figures = run_bench("min_supply", tmp_path, slow_latch=slow_latch, slow_floor=0.355)
    assert 0.355 < figures["dlp_1_vmin_v"] <= 0.3625 + 1e-9


@pytest.mark.parametrize("floor", [0.395, 0.405, 0.295, 0.305, 0.25])
def test_the_flip_flops_lowest_supply_on_either_side_of_each_limit(tmp_path, floor):
    """At 0.25 V the flip-flop's D still moves within the period, so the search goes below the stretch row."""
    figures = run_bench("min_supply", tmp_path, flop_floor=floor)
    assert floor < figures["dftspc_1_vmin_v"] <= floor + 0.00625 + 1e-9


@pytest.mark.parametrize("latch_floor, flop_floor", [(0.45, 0.32), (0.32, 0.45)])
def test_each_register_has_a_search_of_its_own(tmp_path, latch_floor, flop_floor):
    figures = run_bench("min_supply", tmp_path, latch_floor=latch_floor, flop_floor=flop_floor)
    assert latch_floor < figures["dlp_1_vmin_v"] <= latch_floor + 0.00625 + 1e-9
    assert flop_floor < figures["dftspc_1_vmin_v"] <= flop_floor + 0.00625 + 1e-9


def test_the_flip_flop_holds_with_d_already_at_the_next_value(tmp_path):
    """A flip-flop that takes D while CLK is high captures the moved D and fails at every supply."""
    figures = run_bench("min_supply", tmp_path, transparent_flop=1)
    assert figures["dftspc_1_vmin_v"] == pytest.approx(0.55)
    assert figures["dlp_1_vmin_v"] == pytest.approx(0.2)


# dynamic_hold, with its held time

def held_time():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("held_time", ROOT / "benches" / "held_time.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_flip_flop_that_keeps_its_state_holds_through_both_phases(tmp_path):
    run_bench("dynamic_hold", tmp_path)
    results = held_time().measure(tmp_path / "dynamic_hold.txt")
    assert [result["value"] for result in results] == [1, 0]
    assert min(min(result["high"], result["low"]) for result in results) == pytest.approx(30.52e-6, abs=0.06e-6)


def test_a_held_one_that_leaks_away_is_lost_in_the_low_phase(tmp_path):
    """qn leaks to VPWR through 100 us, so Q is a tenth of the supply from its rail after 100 us * ln(10 / 9)."""
    run_bench("dynamic_hold", tmp_path, flop_leak="100u")
    results = held_time().measure(tmp_path / "dynamic_hold.txt")
    one = [result for result in results if result["value"] == 1][0]
    assert one["high"] == pytest.approx(30.52e-6, abs=0.06e-6)
    assert one["low"] == pytest.approx(100e-6 * 0.1053605, rel=0.03)


# race_through, with its toggle count

def count_toggles():
    spec = importlib.util.spec_from_file_location("count_toggles", ROOT / "benches" / "count_toggles.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("transparent", [0, 1])
def test_race_through_counts_one_toggle_only_without_a_race(tmp_path, transparent):
    run_bench("race_through", tmp_path, transparent=transparent, pgen_rc="1u", latch_rc="0.2u")
    latches = ["qa0"] + [f"qb{k}" for k in range(8)]
    counts = count_toggles().measure(tmp_path / "race_through.txt", latches)
    flat = [count for latch in latches for count in counts[latch]]
    assert len(counts["qa0"]) == 4
    if transparent:
        assert count_toggles().worst(flat) != 1
    else:
        assert flat == [1] * len(flat)


# pulse_write's copy of pgen_1's pulse gate and output stage

def devices(text, subckt):
    """name: (drain, gate, source, model, w, l) for each device of one subcircuit."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", subckt])
    found = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words[:1] == [".ends"]:
            break
        if words and words[0].upper().startswith("XM"):
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1], words[2], words[3], words[5], float(sizes["w"]), float(sizes["l"]))
    return found


def test_the_copy_is_pgen_1s_pulse_gate_and_output_stage():
    cell = devices((ROOT / "cells" / "pgen_1" / "pgen_1.spice").read_text(), "pgen_1")
    copy = devices((ROOT / "benches" / "pulse_write.sp").read_text(), "pulse_copy")
    # the copy's source takes CLK's place, and the delayed input is held high
    rename = {"CLK": "A", "late_n": "VPWR", "PCLK": "Y"}
    expected = {name: tuple(rename.get(node, node) for node in device[:3]) + device[3:]
                for name, device in cell.items() if name in copy}
    assert set(copy) == {"XMgp1", "XMgp2", "XMgn1", "XMgn2", "XMop", "XMon"}
    assert copy == expected


# own_pulse

def test_the_own_pulse_writes_every_latch(tmp_path):
    figures = run_bench("own_pulse", tmp_path)
    assert figures["missed"] == 0
    assert figures["pulse_width"] == pytest.approx(2e-6 * 0.693, rel=0.05)


@pytest.mark.parametrize("ratio", [0.95, 1.05])
def test_the_own_pulse_on_either_side_of_the_write_time(tmp_path, ratio):
    """The stand-in latch writes when GATE stays high for latch_rc*ln(2), here 1u*ln(2)."""
    figures = run_bench("own_pulse", tmp_path, pgen_rc=f"{ratio}u")
    assert (figures["missed"] == 0) == (ratio > 1)


@pytest.mark.parametrize("latch_rc, factor", [("1u", 2), ("2u", 0.5)])
def test_the_own_pulse_must_write_both_values(tmp_path, latch_rc, factor):
    """pgen_1's pulse writes a 1 and not a 0 into every latch, or the other way round."""
    figures = run_bench("own_pulse", tmp_path, pgen_rc="1.4u", latch_rc=latch_rc, zero_factor=factor)
    assert figures["missed"] >= 8


@pytest.mark.parametrize("slow_latch", [0, 7])
def test_one_slow_latch_is_a_miss(tmp_path, slow_latch):
    figures = run_bench("own_pulse", tmp_path, slow_latch=slow_latch, slow_rc="2.5u")
    assert figures["missed"] >= 1


def test_no_pulse_is_a_miss_of_every_latch_and_no_width(tmp_path):
    figures = run_bench("own_pulse", tmp_path, pgen_rc="1p")
    assert figures["missed"] >= 8
    assert "pulse_width" not in figures
