"""How long dftspc_1 keeps each captured value, from the dynamic_hold bench's waveforms."""

import os
import sys
from pathlib import Path

from count_toggles import WaveformError, read_waveforms

# Q keeps a value while it stays within a tenth of the supply of that value's rail
BAND = 0.1


def crossings(time, signal, level):
    """Times where signal crosses level, each with its direction, linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = signal[i - 1] - level, signal[i] - level
        if (before < 0) != (after < 0):
            at = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after)
            found.append((at, after >= 0))
    return found


def level_at(time, signal, when):
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return signal[i - 1] + share * (signal[i] - signal[i - 1])
    raise WaveformError(f"no sample at {when * 1e6:.3f} us")


def phases(time, clock, supply):
    """(captured at, high from, low from, low until) for each rising edge followed by a whole period."""
    edges = crossings(time, clock, supply / 2)
    if not edges:
        raise WaveformError("CLK never crosses half the supply")
    found = []
    for k, (at, rising) in enumerate(edges):
        if not rising:
            continue
        if k + 1 >= len(edges):
            raise WaveformError(f"CLK rises at {at * 1e6:.3f} us and never falls")
        fall = edges[k + 1][0]
        until = edges[k + 2][0] if k + 2 < len(edges) else time[-1]
        found.append((at, fall, until))
    return found


def kept(value, q, supply):
    return q >= (1 - BAND) * supply if value else q <= BAND * supply


def held(time, q, supply, value, start, stop):
    """Time from start that Q keeps value up to stop, once it has reached it, and the worst share on its side."""
    inside, worst = None, 1.0
    for t, level in zip(time, q):
        if t < start:
            continue
        if t > stop:
            break
        side = level / supply if value else 1 - level / supply
        if inside is None:
            if kept(value, level, supply):
                inside = t
            continue
        worst = min(worst, side)
        if not kept(value, level, supply):
            return t - start, worst
    if inside is None:
        return 0.0, 0.0
    return stop - start, worst


def measure(path):
    columns = read_waveforms(path)
    for name in ("time", "v(vpwr)", "v(clk)", "v(d)", "v(q)"):
        if name not in columns:
            raise WaveformError(f"{path} has no column {name}")
    time, q = columns["time"], columns["v(q)"]
    supply = columns["v(vpwr)"][-1]
    if supply <= 0:
        raise WaveformError(f"{path}: the supply is {supply} V")

    results = []
    for rise, fall, until in phases(time, columns["v(clk)"], supply):
        d = level_at(time, columns["v(d)"], rise)
        if BAND * supply < d < (1 - BAND) * supply:
            raise WaveformError(f"D is at {d / supply:.2f} of the supply when CLK rises at {rise * 1e6:.3f} us")
        value = int(d > supply / 2)
        moved = level_at(time, columns["v(d)"], fall)
        if kept(value, moved, supply) or not kept(1 - value, moved, supply):
            raise WaveformError(f"D has not moved to {1 - value} by the time CLK falls at {fall * 1e6:.3f} us")
        high, worst_high = held(time, q, supply, value, rise, fall)
        low, worst_low = held(time, q, supply, value, fall, until)
        if high < fall - rise:
            low = None
        results.append({"value": value, "at": rise, "high": high, "low": low, "worst": min(worst_high, worst_low)})
    if {result["value"] for result in results} != {0, 1}:
        raise WaveformError(f"{path}: the captures are not both values")
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[0]) if argv else folder / "dynamic_hold.txt"
    try:
        results = measure(path)
    except WaveformError as error:
        print(f"held_time: {error}", file=sys.stderr)
        return 1
    print(f"captures = {len(results)}")
    # a value lost while CLK is high never reaches the low phase, so its high phase is its figure
    for result in results:
        print(f"held_{result['value']}_high_us = {result['high'] * 1e6:.3f}")
        if result["low"] is not None:
            print(f"held_{result['value']}_low_us = {result['low'] * 1e6:.3f}")
    shortest = min(r["high"] if r["low"] is None else min(r["high"], r["low"]) for r in results)
    print(f"held_us = {shortest * 1e6:.3f}")
    print(f"worst_share = {min(r['worst'] for r in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
