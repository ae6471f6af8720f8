"""Toggles of each latch's Q after each rising CLK edge, from the race_through bench's waveforms."""

import os
import sys
from pathlib import Path

# a toggle is a full move of Q between these shares of the supply, so a slow or stuck edge never counts twice
LOW, HIGH = 0.3, 0.7


class WaveformError(Exception):
    pass


def read_waveforms(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def rising_edges(time, clock, supply):
    """Times where the clock crosses half the supply upwards."""
    half = supply / 2
    return [time[i] for i in range(1, len(time)) if clock[i - 1] < half <= clock[i]]


def toggles(time, signal, supply, start, stop):
    """Full swings of signal between LOW and HIGH of the supply in [start, stop)."""
    count, level = 0, None
    for t, value in zip(time, signal):
        if t < start:
            if value <= LOW * supply:
                level = 0
            elif value >= HIGH * supply:
                level = 1
            continue
        if t >= stop:
            break
        if value >= HIGH * supply:
            if level == 0:
                count += 1
            level = 1
        elif value <= LOW * supply:
            if level == 1:
                count += 1
            level = 0
    return count


def worst(counts):
    """The count furthest from one toggle, the larger one where two are as far."""
    if not counts:
        raise WaveformError("no latch and edge to count")
    return max(counts, key=lambda count: (abs(count - 1), count))


def measure(path, latches):
    columns = read_waveforms(path)
    for name in ["time", "v(vpwr)", "v(clk)"] + [f"v({latch})" for latch in latches]:
        if name not in columns:
            raise WaveformError(f"{path} has no column {name}")
    time = columns["time"]
    supply = columns["v(vpwr)"][-1]
    if supply <= 0:
        raise WaveformError(f"{path}: the supply is {supply} V")
    edges = rising_edges(time, columns["v(clk)"], supply)
    if not edges:
        raise WaveformError(f"{path}: CLK never rises")
    bounds = edges + [time[-1]]
    counts = {}
    for latch in latches:
        signal = columns[f"v({latch})"]
        counts[latch] = [toggles(time, signal, supply, start, stop) for start, stop in zip(bounds, bounds[1:])]
    return counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "race_through.txt"
    latches = ["qa0"] + [f"qb{k}" for k in range(8)]
    try:
        counts = measure(path, latches)
    except WaveformError as error:
        print(f"count_toggles: {error}", file=sys.stderr)
        return 1
    flat = [count for latch in latches for count in counts[latch]]
    print(f"edges = {len(counts[latches[0]])}")
    print(f"toggles_per_edge = {worst(flat)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
