import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("count_toggles", ROOT / "benches" / "count_toggles.py")
count_toggles = importlib.util.module_from_spec(spec)
spec.loader.exec_module(count_toggles)

LATCHES = ["qa0"] + [f"qb{k}" for k in range(8)]
SUPPLY = 0.5
PERIOD = 20.0


def clock(t):
    return SUPPLY if (t - 1.0) % PERIOD < PERIOD / 2 and t >= 1.0 else 0.0


def write(path, waves, stop=100.0, step=0.05):
    """A wrdata file in the bench's layout: time, supply, CLK and every Q, sampled every step us."""
    names = ["time", "v(VPWR)", "v(clk)"] + [f"v({latch})" for latch in LATCHES]
    rows = [" ".join(f"{name:>16s}" for name in names)]
    count = round(stop / step)
    for i in range(count + 1):
        t = i * step
        values = [t * 1e-6, SUPPLY, clock(t)] + [waves.get(latch, toggling)(t) for latch in LATCHES]
        rows.append(" ".join(f"{value:16.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def edges_until(t):
    return sum(1 for k in range(5) if t >= 1.0 + k * PERIOD + 0.5)


def toggling(t):
    """Q that toggles once, half a microsecond after each rising edge."""
    return SUPPLY * (edges_until(t) % 2)


def toggling_twice_at(edge):
    def wave(t):
        flips = edges_until(t)
        if t >= 1.0 + edge * PERIOD + 1.0:
            flips += 1
        return SUPPLY * (flips % 2)
    return wave


def missing_at(edge):
    def wave(t):
        flips = edges_until(t)
        if t >= 1.0 + edge * PERIOD + 0.5:
            flips -= 1
        return SUPPLY * (flips % 2)
    return wave


def run(path, capsys):
    status = count_toggles.main([str(path)])
    out = capsys.readouterr()
    return status, out.out, out.err


# counts

def test_one_toggle_on_every_edge_gives_one(tmp_path, capsys):
    status, out, _ = run(write(tmp_path / "w.txt", {}), capsys)
    assert status == 0
    assert "edges = 5" in out
    assert "toggles_per_edge = 1" in out


def test_a_double_toggle_on_one_latch_and_edge_is_the_worst(tmp_path, capsys):
    status, out, _ = run(write(tmp_path / "w.txt", {"qb5": toggling_twice_at(3)}), capsys)
    assert status == 0
    assert "toggles_per_edge = 2" in out


def test_a_missed_toggle_is_the_worst(tmp_path, capsys):
    status, out, _ = run(write(tmp_path / "w.txt", {"qa0": missing_at(0)}), capsys)
    assert status == 0
    assert "toggles_per_edge = 0" in out


def test_the_lone_latch_counts_as_much_as_the_eight(tmp_path):
    counts = count_toggles.measure(write(tmp_path / "w.txt", {"qa0": toggling_twice_at(4)}), LATCHES)
    assert counts["qa0"] == [1, 1, 1, 1, 2]
    assert all(counts[latch] == [1] * 5 for latch in LATCHES[1:])


def test_a_swing_that_stops_between_the_thresholds_is_no_toggle(tmp_path):
    def halfway(t):
        return 0.5 * SUPPLY if t >= 1.5 else 0.0
    counts = count_toggles.measure(write(tmp_path / "w.txt", {"qb0": halfway}), LATCHES)
    assert counts["qb0"] == [0, 0, 0, 0, 0]


# the worst of several counts, with ties going to the larger count

@pytest.mark.parametrize("counts, expected", [
    ([1, 1, 2, 1], 2), ([2, 1, 1, 1], 2),
    ([1, 0, 1], 0), ([0, 1, 1], 0),
    ([0, 2], 2), ([2, 0], 2),
    ([1, 3, 0], 3), ([0, 3, 1], 3),
])
def test_the_worst_count_in_either_order(counts, expected):
    assert count_toggles.worst(counts) == expected


def test_no_count_at_all_is_an_error():
    with pytest.raises(count_toggles.WaveformError):
        count_toggles.worst([])


# inputs that must fail

def test_a_missing_file_fails(tmp_path, capsys):
    status, out, err = run(tmp_path / "absent.txt", capsys)
    assert status == 1
    assert "missing" in err
    assert "toggles_per_edge" not in out


@pytest.mark.parametrize("case, message", [
    ("garbled_row.txt", "not a row of numbers"),
    ("short_row.txt", "columns where the header names"),
    ("no_clock.txt", "no column v(clk)"),
    ("header_only.txt", "holds no waveform"),
    ("clock_never_rises.txt", "CLK never rises"),
])
def test_a_garbled_file_fails(case, message, capsys):
    status, out, err = run(CASES / "race_through" / case, capsys)
    assert status == 1
    assert message in err
    assert "toggles_per_edge" not in out
