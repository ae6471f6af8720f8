"""Copies of one cell in an ngspice session, driven by ramps and read back as waveforms."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from detenta import spice

COPIES = 8
SUPPLIES = {"VPWR": "pwr", "VPB": "pwr", "VGND": "0", "VNB": "0"}
# the same accuracy as the sign-off's own runs, and gmin low enough not to hide the leakage
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-15 gmin=1e-15"
POINTS = 1000
TOUCHING = 1e-15


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Pins:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


def node(pin: str, copy: int) -> str:
    return f"{pin.lower()}_{copy}"


def source(pin: str, copy: int) -> str:
    return f"v{pin.lower()}_{copy}"


def supply(copy: int) -> str:
    return f"vpwr_{copy}"


def load(pin: str, copy: int) -> str:
    return f"c{pin.lower()}_{copy}"


def deck(title: str, model_lines: list[str], netlist: str, cell: str, ports, pins: Pins, vdd: float,
         temperature: float, copies: int = COPIES) -> str:
    """The cell's netlist and copies of the cell, each with its own supply, input sources and load."""
    strangers = [port for port in ports if port not in SUPPLIES and port not in pins.inputs + pins.outputs]
    if strangers:
        raise BenchError(f"{cell} has ports that are neither supplies nor pins: {', '.join(strangers)}")
    lines = [title, *model_lines, f".temp {temperature:g}", f".option {OPTIONS}", netlist.rstrip()]
    for copy in range(copies):
        nodes = {port: node(port, copy) for port in pins.inputs + pins.outputs}
        nodes |= {port: node(SUPPLIES[port], copy) if SUPPLIES[port] != "0" else "0"
                  for port in ports if port in SUPPLIES}
        lines.append(f"{supply(copy)} {node('pwr', copy)} 0 DC {vdd:g}")
        lines += [f"{source(pin, copy)} {node(pin, copy)} 0 DC 0 PWL(0 0 1 0)" for pin in pins.inputs]
        lines += [f"{load(pin, copy)} {node(pin, copy)} 0 1f" for pin in pins.outputs]
        lines.append(f"x{copy} {' '.join(nodes[port] for port in ports)} {cell}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# stimulus

@dataclass
class Stimulus:
    """Ramps on the inputs of every copy; an edge is placed by its 50 % time and lasts its full slew."""
    pins: Pins
    vdd: float
    copies: int = COPIES
    start: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)

    def _copies(self, copies):
        return range(self.copies) if copies is None else ([copies] if isinstance(copies, int) else copies)

    def set(self, pin: str, level: int, copies=None):
        for copy in self._copies(copies):
            self.start[pin, copy] = level

    def edge(self, pin: str, middle: float, level: int, slew: float, copies=None):
        if pin not in self.pins.inputs:
            raise BenchError(f"{pin} is not an input")
        for copy in self._copies(copies):
            self.edges.setdefault((pin, copy), []).append((float(middle), int(level), float(slew)))

    def load(self, pin: str, farads: float, copies=None):
        for copy in self._copies(copies):
            self.loads[pin, copy] = float(farads)

    def points(self, pin: str, copy: int) -> list[tuple[float, float]]:
        level = self.start.get((pin, copy), 0)
        points = [(0.0, level * self.vdd)]
        for middle, new, slew in sorted(self.edges.get((pin, copy), [])):
            if new == level:
                continue
            begin, end = middle - slew / 2, middle + slew / 2
            # edges that touch may miss by a rounding step
            if begin < points[-1][0] - TOUCHING:
                raise BenchError(f"the edges of {pin} on copy {copy} overlap at {middle:.4g} s")
            if begin > points[-1][0] + TOUCHING:
                points.append((begin, level * self.vdd))
            points.append((end, new * self.vdd))
            level = new
        return points

    def last_edge(self) -> float:
        return max((middle + slew / 2 for edges in self.edges.values() for middle, _, slew in edges), default=0.0)


# waveforms

class Waves:
    def __init__(self, time: np.ndarray, columns: dict, vdd: float):
        self.time, self.columns, self.vdd = time, columns, vdd

    def volts(self, pin: str, copy: int) -> np.ndarray:
        return self.columns[f"v({node(pin, copy)})"]

    def drawn(self, copy: int) -> np.ndarray:
        """Current that the supply delivers into the copy."""
        return -self.columns[f"i({supply(copy)})"]

    def into(self, pin: str, copy: int) -> np.ndarray:
        """Current that an input's source delivers into the pin."""
        return -self.columns[f"i({source(pin, copy)})"]

    def at(self, values: np.ndarray, time: float) -> float:
        return float(np.interp(time, self.time, values))

    def integral(self, values: np.ndarray, start: float, end: float) -> float:
        """The integral of a waveform from start to end, trapezoidal over ngspice's own points."""
        inside = (self.time > start) & (self.time < end)
        times = np.concatenate([[start], self.time[inside], [end]])
        samples = np.concatenate([[self.at(values, start)], values[inside], [self.at(values, end)]])
        return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)))

    def crossings(self, values: np.ndarray, level: float, rising: bool, start: float = -math.inf,
                  end: float = math.inf) -> list[float]:
        """Times in [start, end] where values crosses level in the given direction."""
        above = values >= level if rising else values <= level
        found = np.nonzero(~above[:-1] & above[1:])[0]
        times = []
        for index in found:
            t0, t1, v0, v1 = self.time[index], self.time[index + 1], values[index], values[index + 1]
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
            if start <= time <= end:
                times.append(float(time))
        return times


class Bench:
    """One ngspice session with copies of a cell, which runs one stimulus per transient."""

    def __init__(self, text: str, folder: Path, pins: Pins, vdd: float, copies: int = COPIES):
        self.pins, self.vdd, self.copies = pins, vdd, copies
        self.vectors = [f"v({node(pin, copy)})" for copy in range(copies) for pin in pins.inputs + pins.outputs]
        self.vectors += [f"i({supply(copy)})" for copy in range(copies)]
        self.vectors += [f"i({source(pin, copy)})" for copy in range(copies) for pin in pins.inputs]
        self.session = spice.Session(text, folder)
        self.transients = 0
        self.session.command("set wr_singlescale", "save " + " ".join(self.vectors))

    def close(self):
        self.session.close()

    def stimulus(self) -> Stimulus:
        return Stimulus(self.pins, self.vdd, self.copies)

    def run(self, stimulus: Stimulus, stop: float, step: float | None = None) -> Waves:
        """A transient to stop with every source and load as the stimulus sets them."""
        if stop <= stimulus.last_edge():
            raise BenchError(f"the transient stops at {stop:.4g} s, before the last edge ends")
        lines = ["destroy all"]
        for copy in range(self.copies):
            for pin in self.pins.inputs:
                points = stimulus.points(pin, copy)
                pairs = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)
                lines += [f"alter {source(pin, copy)} dc = {points[0][1]:.9g}",
                          f"alter @{source(pin, copy)}[pwl] = [ {pairs} ]"]
            for pin in self.pins.outputs:
                lines.append(f"alter {load(pin, copy)} = {stimulus.loads.get((pin, copy), 0.0):.9g}")
        step = step or stop / POINTS
        lines.append(f"tran {step / 10:.6g} {stop:.12g} 0 {step:.6g}")
        self.session.command(*lines)
        self.transients += 1
        # ngspice runs in the session's folder and splits a path at commas
        self.session.command("wrdata waves.txt " + " ".join(self.vectors))
        data = spice.read_wrdata(self.session.folder / "waves.txt", 1 + len(self.vectors))
        if data[-1, 0] < stop * (1 - 1e-6):
            raise spice.SpiceError(f"the transient in {self.session.folder} ended at {data[-1, 0]:.4g} s, "
                                   f"not at {stop:.4g} s")
        return Waves(data[:, 0], {name: data[:, 1 + index] for index, name in enumerate(self.vectors)}, self.vdd)
