import importlib.util
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("held_time", ROOT / "benches" / "held_time.py")
held_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(held_time)

SUPPLY = 0.5
HALF = 30.52
LIMIT = 30.52
FIRST = 2.0
RAMP = 0.1
DELAY = 0.4
HOLD = 1.0




def ramp_clock(half=HALF):
    """CLK with straight edges of RAMP centred on each edge time."""
    edges = []
    for k in range(2):
        edges += [(FIRST + 2 * k * half, 1), (FIRST + (2 * k + 1) * half, 0)]

    def wave(t):
        level = 0.0
        for at, up in edges:
            if t >= at - RAMP / 2:
                share = min((t - at + RAMP / 2) / RAMP, 1.0)
                level = SUPPLY * (share if up else 1 - share)
        return level
    return wave


def data(first_value, half=HALF, hold=HOLD):
    """D at first_value before the first edge, moved to the other value hold after each rising edge."""
    def wave(t):
        value = first_value
        for k in range(2):
            if t >= FIRST + 2 * k * half + hold:
                value = 1 - value
        return SUPPLY * value
    return wave


def output(first_value, half=HALF, lost=None):
    """Q that takes each captured value DELAY after its edge, and loses it at the time after the edge that lost gives."""
    def wave(t):
        value = 1 - first_value
        for k in range(2):
            captured = first_value if k == 0 else 1 - first_value
            if t >= FIRST + 2 * k * half + DELAY:
                value = captured
            if lost and k in lost and t >= FIRST + 2 * k * half + lost[k]:
                value = 1 - captured
        return SUPPLY * value
    return wave


def write(path, first_value=1, half=HALF, lost=None, hold=HOLD, stop=None, step=0.01, columns=None):
    stop = FIRST + 4 * half if stop is None else stop
    clk, d, q = ramp_clock(half), data(first_value, half, hold), output(first_value, half, lost)
    names = ["time", "v(VPWR)", "v(clk)", "v(d)", "v(q)"] if columns is None else columns
    rows = [" ".join(f"{name:>16s}" for name in names)]
    count = round(stop / step)
    for i in range(count + 1):
        t = i * step
        values = [t * 1e-6, SUPPLY, clk(t), d(t), q(t)][:len(names)]
        rows.append(" ".join(f"{value:16.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(path, capsys):
    assert held_time.main([str(path)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("first", [1, 0])
def test_both_values_held_through_both_phases(tmp_path, capsys, first):
    found = figures(write(tmp_path / "w.txt", first), capsys)
    assert found["captures"] == 2
    assert found["held_us"] == pytest.approx(HALF, abs=0.01)
    assert found[f"held_{first}_high_us"] == pytest.approx(HALF, abs=0.01)
    assert found[f"held_{1 - first}_low_us"] == pytest.approx(HALF, abs=0.01)


@pytest.mark.parametrize("first", [1, 0])
def test_a_value_lost_just_short_of_the_half_period_falls_below_the_limit(tmp_path, capsys, first):
    found = figures(write(tmp_path / "w.txt", first, lost={0: HALF + LIMIT - 0.02}), capsys)
    assert found["held_us"] < LIMIT
    assert found["held_us"] == pytest.approx(LIMIT - 0.02, abs=0.015)
    assert found[f"held_{first}_high_us"] == pytest.approx(HALF, abs=0.01)


def test_a_longer_clock_phase_kept_just_past_the_limit_meets_it(tmp_path, capsys):
    half = LIMIT + 0.05
    found = figures(write(tmp_path / "w.txt", 1, half=half, lost={0: half + LIMIT + 0.02}), capsys)
    assert found["held_us"] >= LIMIT
    assert found["held_us"] == pytest.approx(LIMIT + 0.02, abs=0.015)


@pytest.mark.parametrize("first", [1, 0])
@pytest.mark.parametrize("which", [0, 1])
def test_the_figure_is_the_shorter_of_the_two_captures(tmp_path, capsys, first, which):
    lost = {which: 12.0, 1 - which: 20.0}
    found = figures(write(tmp_path / "w.txt", first, lost=lost), capsys)
    value = first if which == 0 else 1 - first
    assert found[f"held_{value}_high_us"] == pytest.approx(12.0, abs=0.015)
    assert found[f"held_{1 - value}_high_us"] == pytest.approx(20.0, abs=0.015)
    assert found["held_us"] == pytest.approx(12.0, abs=0.015)


def test_a_value_never_captured_holds_for_no_time(tmp_path, capsys):
    found = figures(write(tmp_path / "w.txt", 1, lost={0: 0.0}), capsys)
    assert found["held_1_high_us"] == 0.0
    assert "held_1_low_us" not in found
    assert found["held_us"] == 0.0


def test_a_waveform_that_stops_early_holds_only_as_long_as_it_runs(tmp_path, capsys):
    found = figures(write(tmp_path / "w.txt", 1, stop=FIRST + 3 * HALF + 10.0), capsys)
    assert found["held_0_low_us"] == pytest.approx(10.0, abs=0.015)
    assert found["held_us"] < LIMIT


def fails(path, capsys, words):
    assert held_time.main([str(path)]) == 1
    assert words in capsys.readouterr().err


def test_a_missing_waveform_fails(tmp_path, capsys):
    fails(tmp_path / "none.txt", capsys, "is missing")


def test_a_garbled_waveform_fails(tmp_path, capsys):
    path = write(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(path, capsys, "not a row of numbers")


def test_a_waveform_without_q_fails(tmp_path, capsys):
    fails(write(tmp_path / "w.txt", columns=["time", "v(VPWR)", "v(clk)", "v(d)"]), capsys, "no column v(q)")


def test_d_that_never_moves_fails(tmp_path, capsys):
    fails(write(tmp_path / "w.txt", hold=4 * HALF), capsys, "D has not moved")


def test_one_captured_value_only_fails(tmp_path, capsys):
    path = write(tmp_path / "w.txt")
    text = path.read_text().splitlines()
    # D back at 1 before the second edge, and moved to 0 after it
    rows = [text[0]]
    second = FIRST + 2 * HALF
    for line in text[1:]:
        values = line.split()
        t = float(values[0]) * 1e6
        if t >= second - 5:
            values[3] = f"{SUPPLY if t < second + HOLD else 0.0:16.9e}"
        rows.append(" ".join(values))
    path.write_text("\n".join(rows) + "\n")
    fails(path, capsys, "not both values")
