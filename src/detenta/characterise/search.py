"""Searches over copies of a cell, pass rules, and the choice of the slowest side state."""

import math

import numpy as np

RELATIVE = 0.01
FLOOR = 1e-9
TRANSIENTS = 6
# pass rule: the output settles within this many nominal delays of the edge that moves it
SETTLE_MULTIPLE = 3.0
# levels as shares of the supply
SETTLED = 0.1
HALF = 0.5


class SearchError(Exception):
    pass


class Search:
    """The least passing value of a monotonic pass rule, with several trial values per transient.

    The first transient holds both ends of the bracket, which checks them;
    each one after that puts its values inside the bracket, so that eight
    values narrow it ninefold. A bracket that passes or fails at both ends
    moves by twice its width, but never below least, where a pass ends the
    search. The result is the passing end of the bracket.
    """

    def __init__(self, low: float, high: float, copies: int = 8, relative: float = RELATIVE,
                 floor: float = FLOOR, transients: int = TRANSIENTS, least: float = -math.inf,
                 name: str = "search"):
        if not least <= low < high:
            raise SearchError(f"{name}: the bracket {low:g} to {high:g} is empty or below {least:g}")
        if copies < 2:
            raise SearchError(f"{name}: a search needs at least two values per transient")
        self.low, self.high, self.copies = float(low), float(high), copies
        self.relative, self.floor, self.limit, self.name = relative, floor, transients, name
        self.least = least
        self.checked = False
        self.transients = 0
        self.asked = None

    @property
    def done(self) -> bool:
        return self.checked and self.high - self.low <= max(self.relative * abs(self.high), self.floor)

    @property
    def value(self) -> float:
        if not self.done:
            raise SearchError(f"{self.name}: the search has not finished")
        return self.high

    def points(self) -> list[float]:
        """The values for the next transient, or [] when the search is done."""
        if self.done:
            return []
        if self.transients >= self.limit:
            raise SearchError(f"{self.name}: no result within {self.limit} transients "
                              f"(bracket {self.low:.4g} to {self.high:.4g})")
        width = self.high - self.low
        if self.checked:
            steps = np.arange(1, self.copies + 1) / (self.copies + 1)
        else:
            steps = np.arange(self.copies) / (self.copies - 1)
        self.asked = [float(self.low + width * step) for step in steps]
        return list(self.asked)

    def record(self, passes):
        """Take the pass or fail of each value from points()."""
        if self.asked is None or len(passes) != len(self.asked):
            raise SearchError(f"{self.name}: {len(passes)} results for {len(self.asked or [])} values")
        values, passes, self.asked = self.asked, [bool(passed) for passed in passes], None
        self.transients += 1
        width = self.high - self.low
        if self.checked:
            values, passes = [self.low, *values, self.high], [False, *passes, True]
        if all(passes):
            if values[0] <= self.least:
                self.low = self.high = values[0]
                self.checked = True
            else:
                self.low, self.high = max(self.least, self.low - 2 * width), self.low
            return
        if not passes[-1]:
            self.low, self.high = self.high, self.high + 2 * width
            return
        # the highest failing value, and the value above it, which passes
        failing = max(index for index, passed in enumerate(passes) if not passed)
        self.low, self.high = values[failing], values[failing + 1]
        self.checked = True


def run_together(searches, trial):
    """Run searches in step: trial(list of value lists, one per search still running) -> list of pass lists."""
    while True:
        running = [search for search in searches if not search.done]
        if not running:
            return [search.value for search in searches]
        asked = [search.points() for search in running]
        for search, passes in zip(running, trial(running, asked)):
            search.record(passes)


# pass rules

def settles(time, volts, vdd: float, rising: bool, deadline: float, end: float) -> bool:
    """The output is past half the supply from the deadline to the end, and ends within SETTLED of its rail."""
    time, volts = np.asarray(time), np.asarray(volts)
    share = volts / vdd if rising else 1 - volts / vdd
    after = (time >= deadline) & (time <= end)
    if not after.any() or np.interp(deadline, time, share) < HALF:
        return False
    if (share[after] < HALF).any():
        return False
    return float(np.interp(end, time, share)) >= 1 - SETTLED


def keeps(time, volts, vdd: float, high: bool, start: float, end: float) -> bool:
    """The output stays on its side of half the supply from start to end, and ends within SETTLED of its rail."""
    time, volts = np.asarray(time), np.asarray(volts)
    share = volts / vdd if high else 1 - volts / vdd
    inside = (time >= start) & (time <= end)
    if np.interp(start, time, share) < HALF or (share[inside] < HALF).any():
        return False
    return float(np.interp(end, time, share)) >= 1 - SETTLED


# side states

def slowest(candidates: dict, table: str):
    """The side state whose table holds the longest delays, by their sum over the table.

    candidates maps each state (a Liberty `when`, or None) to its tables by
    name. The first of equal states wins, so the choice does not hang on
    rounding between states that give the same delays.
    """
    if not candidates:
        raise SearchError(f"no side state gives {table}")
    best, score = None, -math.inf
    for state, tables in candidates.items():
        values = np.asarray(tables[table], dtype=float)
        if not np.isfinite(values).all():
            raise SearchError(f"{table} in state {state} has values that are not finite")
        total = float(values.sum())
        if total > score:
            best, score = state, total
    return best
