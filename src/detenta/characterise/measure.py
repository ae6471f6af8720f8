"""Delay, transition, energy and charge read from the waveforms of one copy."""

from dataclasses import dataclass

import numpy as np

from detenta.characterise.bench import BenchError, Waves

DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)
SLEW_DERATE = 0.6
# an output counts as settled within this share of the supply from its rail
SETTLED = 0.02
SETTLE_DOUBLINGS = 3
# leakage: the supply current at the end of a dwell, which must have moved less than this over its last
# quarter, or less than the solver's own current tolerance
LEAK_DWELL = 200e-6
LEAK_STEADY = 0.01
LEAK_FLOOR = 1e-15


@dataclass(frozen=True)
class Edge:
    """An input edge: its 50 % time and full slew, and where its window ends."""
    pin: str
    middle: float
    rising: bool
    slew: float
    end: float

    @property
    def start(self) -> float:
        return self.middle - self.slew / 2


def output_edge(waves: Waves, pin: str, copy: int, edge: Edge, rising: bool,
                after: float | None = None) -> tuple[float, float]:
    """(delay, transition) of the first output edge in edge's window, or after a time.

    Delay is from 50 % to 50 %, and transition is the 20 to 80 % time over 0.6.
    """
    volts = waves.volts(pin, copy)
    vdd = waves.vdd
    after = edge.start if after is None else after
    middles = waves.crossings(volts, DELAY_LEVEL * vdd, rising, after, edge.end)
    direction = "rise" if rising else "fall"
    if not middles:
        raise BenchError(f"{pin} of copy {copy} did not {direction} after {edge.pin} moved at {edge.middle:.4g} s")
    middle = middles[0]
    first, second = (level * vdd for level in (SLEW_LEVELS if rising else SLEW_LEVELS[::-1]))
    before = waves.crossings(volts, first, rising, after, middle)
    after = waves.crossings(volts, second, rising, middle, edge.end)
    if not before or not after:
        raise BenchError(f"{pin} of copy {copy} did not make a full {direction} after {edge.pin} moved "
                         f"at {edge.middle:.4g} s")
    return middle - edge.middle, (after[0] - before[-1]) / SLEW_DERATE


def standing(waves: Waves, values: np.ndarray, end: float) -> float:
    return waves.at(values, end)


def energy(waves: Waves, copy: int, start: float, end: float, rest_at: float | None = None) -> float:
    """Energy in J that the supply delivers into a copy from start to end, less the window times its current at end.

    rest_at takes the standing current at another time, for part of a window.
    """
    drawn = waves.drawn(copy)
    rest = standing(waves, drawn, end if rest_at is None else rest_at)
    return waves.vdd * (waves.integral(drawn, start, end) - rest * (end - start))


def internal_energy(drawn: float, load: float, vdd: float, rising: bool) -> float:
    """The supply's energy over an output edge less what charges the load, which only a rising edge
    draws from the supply; a falling edge empties the load into ground."""
    return drawn - load * vdd ** 2 if rising else drawn


def charge(waves: Waves, pin: str, copy: int, edge: Edge) -> float:
    """Charge in C that an input's source delivers over the edge's window, less its current at the end."""
    current = waves.into(pin, copy)
    rest = standing(waves, current, edge.end)
    return waves.integral(current, edge.start, edge.end) - rest * (edge.end - edge.start)


def unsettled(waves: Waves, pins, copies, times, rests=None) -> list[tuple[str, int, float]]:
    """(pin, copy, time) where an output is not within SETTLED of a rail, or of the rail that rests gives it."""
    found = []
    rests = rests or {}
    for pin in pins:
        for copy in copies:
            volts = waves.volts(pin, copy)
            for time in times:
                share = waves.at(volts, time) / waves.vdd
                away = abs(share - rests[pin]) if pin in rests else min(share, 1 - share)
                if away > SETTLED:
                    found.append((pin, copy, time))
    return found


def settled_run(bench, build, settle: float, doublings: int = SETTLE_DOUBLINGS, rests=None):
    """Run build(settle) -> (stimulus, stop, check times, ...), doubling settle until every output has settled at each.

    rests names outputs that must come back to one rail (0 or 1). Returns
    (waves, stimulus, settle, extra), where extra is whatever build returned
    after the check times.
    """
    for _ in range(doublings + 1):
        stimulus, stop, times, *extra = build(settle)
        waves = bench.run(stimulus, stop, settle / 20)
        late = unsettled(waves, bench.pins.outputs, range(bench.copies), times, rests)
        if not late:
            return waves, stimulus, settle, extra
        settle *= 2
    pin, copy, time = late[0]
    raise BenchError(f"{pin} of copy {copy} had not settled at {time:.4g} s after {doublings} doublings "
                     f"of the settling time, to {settle / 2:.4g} s")


def leakage_run(bench, build, settle: float, copies, rests=None, dwell: float = LEAK_DWELL,
                doublings: int = SETTLE_DOUBLINGS):
    """settled_run with build(settle, dwell), doubling the dwell at the end until each copy's supply current is steady.

    Returns (waves, extra, {copy: standing supply current in A}).
    """
    for _ in range(doublings + 1):
        waves, _, _, extra = settled_run(bench, lambda time: build(time, dwell), settle, rests=rests)
        stop = waves.time[-1]
        currents = {copy: (waves.at(waves.drawn(copy), stop), waves.at(waves.drawn(copy), stop - dwell / 4))
                    for copy in copies}
        if all(abs(last - earlier) <= max(LEAK_STEADY * abs(last), LEAK_FLOOR) for last, earlier in currents.values()):
            return waves, extra, {copy: last for copy, (last, _) in currents.items()}
        dwell *= 2
    raise BenchError(f"the supply current had not settled after a dwell of {dwell / 2:.4g} s")


def arc_samples(waves, output: str, copies, edge, rising: bool, loads) -> dict:
    """Delay, transition and internal energy of one output edge on each loaded copy."""
    samples = {"delay": [], "transition": [], "energy": []}
    for copy in copies:
        delay, transition = output_edge(waves, output, copy, edge, rising)
        samples["delay"].append(delay)
        samples["transition"].append(transition)
        samples["energy"].append(internal_energy(energy(waves, copy, edge.start, edge.end), loads[copy], waves.vdd,
                                                 rising))
    return samples
