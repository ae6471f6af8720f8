"""What one cell's characterisation at one corner takes: its deck, pins and table axes."""

import math
from dataclasses import dataclass, field

import numpy as np

from detenta.characterise.bench import Pins, Stimulus
from detenta.characterise.measure import Edge
from detenta.characterise.library import Corner

# table axes in s and F
SLEW_RANGE = (20e-9, 2e-6)
LOAD_LEAST = 0.5e-15
LOAD_MULTIPLE = 8
POINTS = 7
CONSTRAINT_POINTS = 3
# the input edges of capacitance, leakage and pulse width runs
QUICK_SLEW = SLEW_RANGE[0]
FIRST_SETTLE = 20e-6


def geometric(low: float, high: float, count: int, digits: int = 3) -> tuple[float, ...]:
    """count values from low to high in equal ratios, to digits significant figures.

    Equal ratios put the points close together at the light end, where
    delay against slew and load bends most.
    """
    values = np.geomspace(low, high, count)
    return tuple(float(f"{value:.{digits}g}") for value in values)


def load_axis(largest_input: float, multiple: float = LOAD_MULTIPLE) -> tuple[float, ...]:
    top = float(f"{largest_input * multiple:.2g}")
    if not top > LOAD_LEAST * 2:
        raise ValueError(f"the largest input capacitance {largest_input:g} F gives no load range")
    return geometric(LOAD_LEAST, top, POINTS)


@dataclass(frozen=True)
class Plan:
    cell: str
    kind: str
    corner: Corner
    deck: str
    pins: Pins
    slews: tuple = geometric(*SLEW_RANGE, POINTS)
    loads: tuple = ()
    constraint_slews: tuple = geometric(*SLEW_RANGE, CONSTRAINT_POINTS)

    @property
    def vdd(self) -> float:
        return self.corner.vdd


def at_slew(slews, row_values, slew: float) -> float:
    """A value from one column of a table at any slew, linear in the log of slew."""
    return float(np.interp(math.log(slew), np.log(slews), np.asarray(row_values, dtype=float)))


@dataclass
class Timeline:
    """Input edges one after another, each given its slew and a settling time before the next."""
    stimulus: Stimulus
    settle: float
    cursor: float = 0.0
    ends: list = field(default_factory=list)

    def __post_init__(self):
        self.cursor = self.settle / 4

    def edge(self, pin: str, level: int, slew: float, copies=None) -> Edge:
        """One edge on the copies given (all by default), and its window up to the next."""
        return self.together([(pin, level, copies)], slew)[0]

    def together(self, moves, slew: float) -> list[Edge]:
        """Edges of (pin, level, copies) at one time, sharing a window."""
        middle = self.cursor + slew / 2
        for pin, level, copies in moves:
            self.stimulus.edge(pin, middle, level, slew, copies)
        self.cursor += slew + self.settle
        self.ends.append(self.cursor)
        return [Edge(pin, middle, bool(level), slew, self.cursor) for pin, level, _ in moves]

    def checks(self) -> list[float]:
        """The end of every window, where each output must have settled."""
        return list(self.ends)
