"""detenta mc: Monte-Carlo retention of a latch in ngspice with the kit's mismatch models."""

import concurrent.futures
import hashlib
import json
import math
import os
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from detenta import fit, kit, mcstats, model, retain, spice

SUPPLY_LIMIT = 0.6
WRITE_SUPPLY = 0.5
RESOLUTION = 0.001
COARSE_STEP = 0.01
START_MARGIN = 0.03
PROBE_TRIALS = 8
FIRST_DWELL = 1e-3
DOUBLINGS = 12
DC_POINTS = 25
LOOP_SOURCE = "Vloop"
DWELL_SPAN = (0.10, 0.40)
TEMPERATURE_C = fit.TEMPERATURE_C

# trial waveform (s)
WRITE_TIME = 10e-6
GATE_EDGE = 100e-9
DATA_HOLD = 1e-6
RAMP_TIME = 100e-6
SETTLE_TIME = 20e-6


InputError = fit.InputError


# inputs

def parse_vdd(text: str) -> tuple[float, float] | float:
    """One supply, or LOW:HIGH for the per-trial retention VDD."""
    words = text.split(":")
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) not in (1, 2) or not all(math.isfinite(value) for value in values):
        raise InputError(f"--vdd takes a supply or LOW:HIGH in volts, not {text!r}")
    for value in values:
        if not 0 < value <= SUPPLY_LIMIT:
            raise InputError(f"the supply {value:g} V lies outside 0 to {SUPPLY_LIMIT:g} V")
    if len(values) == 1:
        return values[0]
    low, high = values
    if low >= high:
        raise InputError(f"the supply range {text} is reversed or empty (the low end comes first)")
    return low, high


def trial_seed(seed: int, trial: int) -> int:
    """ngspice's seed for one trial, from the run's seed and the trial number alone."""
    digest = hashlib.sha256(f"detenta mc {seed} {trial}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % 2147483646 + 1


# deck

PORT_NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "D": "d", "GATE": "gate", "Q": "q"}


STORE_NODES = ("x", "y")


def device_line(t, gate: str, loop) -> str:
    """One transistor, with the loop's nodes named x and y, so the benches can probe them."""
    names = {loop.x: STORE_NODES[0], loop.y: STORE_NODES[1]}
    nodes = [t.drain, gate, t.source, t.body]
    clash = [node for node in nodes if node in STORE_NODES and node not in names]
    if clash:
        raise InputError(f"{t.name}: node {clash[0]} would clash with the storage node of that name")
    nodes = [names.get(node, node) for node in nodes]
    return f"{t.name} {' '.join(nodes)} {kit.model(t.device)} w={t.w:g} l={t.l:g}"


def header(title: str, section: str) -> list[str]:
    return [title, f'.lib "{kit.combined_lib()}" {section}', f".temp {TEMPERATURE_C:g}",
            ".option gmin=1e-15 abstol=1e-17 noinit"]


def check_ports(cell: str, ports):
    if set(ports) != set(PORT_NODES):
        raise InputError(f"{cell}: the Monte-Carlo drives a latch with ports {', '.join(PORT_NODES)}, "
                         f"and {cell} has {', '.join(ports)}")


def subckt(cell: str, ports, transistors, loop) -> list[str]:
    """The latch with a 0 V source between y and the feedback devices' gates.

    The source changes nothing in a transient. In a DC sweep it adds an
    offset inside the loop, which the bistability test uses.
    """
    opened = f"{STORE_NODES[1]}_loop"
    feedback = {loop.pull_up[0].name, loop.pull_down[0].name}
    lines = [f".subckt {cell} {' '.join(ports)}", f"{LOOP_SOURCE} {STORE_NODES[1]} {opened} DC 0"]
    lines += [device_line(t, opened if t.name in feedback else t.gate, loop) for t in transistors]
    return lines + [f".ends {cell}"]


def open_loop_deck(cell: str, ports, transistors, loop, process: str) -> str:
    """The latch without mismatch, its feedback devices' gates driven from a source (yin) for a butterfly."""
    check_ports(cell, ports)
    feedback = {loop.pull_up[0].name, loop.pull_down[0].name}
    lines = header(f"* detenta mc: {cell} at {process}, loop open at the feedback gates, no mismatch",
                   kit.section(process))
    lines.append(f".subckt {cell}_open {' '.join(ports)} YIN")
    lines += [device_line(t, "YIN" if t.name in feedback else t.gate, loop) for t in transistors]
    lines += [
        f".ends {cell}_open",
        f"Vdd vdd 0 DC {WRITE_SUPPLY:g}",
        "Vin yin 0 DC 0",
        "Vdata data_level 0 DC 0",
        "Bdata d 0 V = V(data_level) * V(vdd)",
        "Vgate gate 0 DC 0",
        f"X1 {' '.join(PORT_NODES[port] for port in ports)} yin {cell}_open",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BUTTERFLY_POINTS = 200


def butterfly_bistable(session, supply: float, data: int) -> bool:
    """y against the feedback input crosses the diagonal three times: both eyes of the butterfly open."""
    supply = float(supply)
    session.command("destroy all", f"alter Vdd dc = {supply!r}", f"alter Vdata dc = {data}",
                    f"dc vin 0 {supply!r} {supply / BUTTERFLY_POINTS!r}")
    # ngspice runs in the session's folder and splits a path at commas
    session.command(f"wrdata butterfly.txt v(x1.{STORE_NODES[1]})")
    sweep = spice.read_wrdata(session.folder / "butterfly.txt", 2)
    if len(sweep) != BUTTERFLY_POINTS + 1:
        raise spice.SpiceError(f"the butterfly sweep gave {len(sweep)} points, not {BUTTERFLY_POINTS + 1}")
    gap = sweep[:, 1] - sweep[:, 0]
    signs = np.sign(gap[gap != 0])
    return int(np.sum(signs[1:] != signs[:-1])) >= 3


def butterfly_retention(session, low: float, high: float, resolution: float = RESOLUTION) -> float | None:
    """The lowest supply in [low, high] where both values' butterflies are bistable, to resolution, or None.

    Bisection, which takes the loss of bistability to be a single edge in the supply, as it is
    for a latch without mismatch.
    """
    def bistable(supply):
        return all(butterfly_bistable(session, supply, data) for data in (0, 1))

    return model.lowest_supply(bistable, low, high, resolution)


def nominal_retention(cell: str, ports, transistors, loop, process: str, low: float, high: float,
                      folder: Path, resolution: float = RESOLUTION) -> float | None:
    """Retention VDD of the latch without mismatch from its butterfly, in one ngspice session."""
    with spice.Session(open_loop_deck(cell, ports, transistors, loop, process), folder) as session:
        return butterfly_retention(session, low, high, resolution)


def deck(cell: str, ports, transistors, loop, process: str, mismatch: bool = True) -> str:
    check_ports(cell, ports)
    section = kit.section(process) + ("_mm" if mismatch else "")
    lines = header(f"* detenta mc: {cell} at {process}" + ("" if mismatch else " without mismatch"), section)
    lines += [
        *subckt(cell, ports, transistors, loop),
        f"Vdd vdd 0 DC {WRITE_SUPPLY:g} PWL(0 {WRITE_SUPPLY:g} 1 {WRITE_SUPPLY:g})",
        "Vgate gate_level 0 DC 0 PWL(0 0 1 0)",
        "Vdata data_level 0 DC 0 PWL(0 0 1 0)",
        # D and GATE follow the supply, so a high input never holds the latch above its own rail
        "Bdata d 0 V = V(data_level) * V(vdd)",
        "Bgate gate 0 V = V(gate_level) * V(vdd)",
        f"X1 {' '.join(PORT_NODES[port] for port in ports)} {cell}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# one worker's latch

@dataclass
class Trial:
    index: int
    seed: int
    vdd: list = field(default_factory=lambda: [math.nan, math.nan])
    bistable_vdd: float = math.nan
    retained: list = field(default_factory=lambda: [None, None])
    bistable: bool | None = None
    error: str = ""


class Bench:
    """One ngspice session that draws trials and runs them."""

    def __init__(self, text: str, folder: Path, resolution: float = RESOLUTION):
        self.session = spice.Session(text, folder)
        self.resolution = resolution

    def close(self):
        self.session.close()

    def draw(self, seed: int):
        self.session.command("destroy all", "remcirc", f"setseed {seed}", "mc_source")

    def retains(self, value: int, supply: float, dwell: float) -> bool:
        """Write value at 0.5 V, dwell at supply, come back and read Q.

        D moves to the other value once GATE has fallen, so the input stack's
        leakage works against the stored value, as it may in the register.
        """
        supply = float(supply)
        closed = WRITE_TIME / 2 + GATE_EDGE
        moved = closed + DATA_HOLD
        down = WRITE_TIME
        low = down + RAMP_TIME
        up = low + dwell
        back = up + RAMP_TIME
        stop = back + SETTLE_TIME
        high = WRITE_SUPPLY
        # the first operating point of tran takes each source's DC value
        self.session.command(
            "destroy all",
            f"alter Vdd dc = {high}", "alter Vgate dc = 1", f"alter Vdata dc = {value}",
            f"alter @Vdd[pwl] = [ 0 {high} {down} {high} {low} {supply!r} {up} {supply!r} {back} {high} {stop} {high} ]",
            f"alter @Vgate[pwl] = [ 0 1 {WRITE_TIME / 2} 1 {WRITE_TIME / 2 + GATE_EDGE} 0 {stop} 0 ]",
            f"alter @Vdata[pwl] = [ 0 {value} {moved} {value} {moved + GATE_EDGE} {1 - value} {stop} {1 - value} ]",
            f"tran {stop / 200:.6g} {stop:.12g} 0 {max(dwell / 20, RAMP_TIME / 10):.6g}",
        )
        q, lowest = self.session.values("v(q)[length(v(q))-1]", "vecmin(v(vdd))")
        # ngspice keeps the old waveform, without a word, when it can't read an alter
        if abs(lowest - supply) > 1e-6:
            raise spice.SpiceError(f"the supply dwelt at {lowest:g} V, not at the {supply:g} V asked for")
        return (q > high / 2) == bool(value)

    def holds(self, value: int, supply: float) -> bool:
        """DC test: with GATE low and D at the other value, the loop forced to value and then released keeps value.

        A DC sweep of the offset in the loop, from the side that forces the
        value to zero, follows that state while it exists. Q is high when x is
        below y.
        """
        supply = float(supply)
        start = -supply if value else supply
        self.session.command("destroy all", f"alter Vdd dc = {supply!r}", "alter Vgate dc = 0",
                             f"alter Vdata dc = {1 - value}",
                             f"dc v.x1.{LOOP_SOURCE.lower()} {start!r} 0 {-start / DC_POINTS!r}")
        x, y = (f"v(x1.{node})" for node in STORE_NODES)
        points, x, y, rail = self.session.values(f"length({x})", f"{x}[length({x})-1]", f"{y}[length({y})-1]",
                                                 "v(vdd)[0]")
        # a sweep that stops one step short of zero would still show the forced state
        if points != DC_POINTS + 1:
            raise spice.SpiceError(f"the DC sweep from {start:g} V gave {points:g} points, not {DC_POINTS + 1}")
        if abs(rail - supply) > 1e-6:
            raise spice.SpiceError(f"the DC sweep ran at {rail:g} V, not at the {supply:g} V asked for")
        return (y > x) == bool(value)

    def is_bistable(self, supply: float) -> bool:
        return self.holds(0, supply) and self.holds(1, supply)

    def bisect(self, passes, failing: float, passing: float) -> float:
        return model.bisect(passes, failing, passing, self.resolution)

    def lowest(self, passes, low: float, high: float, start: float | None = None) -> float:
        """The lowest supply in [low, high] from which passes holds all the way up, or inf.

        Read-back is not monotonic in the supply. Below the retention VDD a
        latch that has lost its state can come back up into the stored value,
        so the search walks down in coarse steps from start (the top, or a
        supply known to pass) to the first failure and bisects only that step.
        """
        if not passes(high):
            return math.inf
        passing = high
        if start is not None and start < high:
            trying = max(low, start)
            while trying < high and not passes(trying):
                trying = min(high, round(trying + COARSE_STEP, 9))
            if trying == high:
                return self.bisect(passes, round(high - COARSE_STEP, 9), high)
            passing = trying
        while passing > low:
            below = max(low, round(passing - COARSE_STEP, 9))
            if not passes(below):
                return self.bisect(passes, below, passing)
            passing = below
        return low

    def run(self, trial: Trial, dwell: float, span, with_dc: bool = True) -> Trial:
        """The DC bistability VDD by bisection, then each value's retention VDD from a little above it."""
        self.draw(trial.seed)
        if isinstance(span, tuple):
            low, high = span
            start = None
            if with_dc:
                if not self.is_bistable(high):
                    trial.bistable_vdd = math.inf
                elif self.is_bistable(low):
                    trial.bistable_vdd = low
                else:
                    trial.bistable_vdd = self.bisect(self.is_bistable, low, high)
                start = min(high, trial.bistable_vdd + START_MARGIN)
            for value in (0, 1):
                trial.vdd[value] = self.lowest(lambda v: self.retains(value, v, dwell), low, high, start)
        else:
            trial.retained = [self.retains(value, span, dwell) for value in (0, 1)]
            if with_dc:
                trial.bistable = self.is_bistable(span)
        return trial


class Pool:
    """K benches on threads, each with its own ngspice session and run folder."""

    def __init__(self, text: str, folder: Path, workers: int, resolution: float, progress=None):
        self.text, self.folder, self.resolution = text, Path(folder), resolution
        self.local = threading.local()
        self.benches, self.lock = [], threading.Lock()
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.progress = progress

    def bench(self) -> Bench:
        if getattr(self.local, "bench", None) is None:
            with self.lock:
                number = len(self.benches)
                self.benches.append(None)
            bench = Bench(self.text, self.folder / f"worker{number}", self.resolution)
            with self.lock:
                self.benches[number] = bench
            self.local.bench = bench
        return self.local.bench

    def one(self, trial: Trial, dwell: float, span, with_dc: bool) -> Trial:
        # a session that can't load stops the run, rather than failing every trial in turn
        bench = self.bench()
        try:
            return bench.run(trial, dwell, span, with_dc)
        except spice.SpiceError as error:
            trial.error = str(error).splitlines()[0] if str(error) else "ngspice failed"
            # a session that stopped can't draw the next trial, so the thread starts a new one
            if bench.session.process.poll() is not None:
                bench.close()
                self.local.bench = None
            return trial

    def map(self, trials, dwell: float, span, with_dc: bool = True):
        futures = [self.executor.submit(self.one, trial, dwell, span, with_dc) for trial in trials]
        done = []
        for future in concurrent.futures.as_completed(futures):
            done.append(future.result())
            if self.progress:
                self.progress(len(done), len(futures))
        return sorted(done, key=lambda trial: trial.index)

    def close(self):
        self.executor.shutdown(wait=True)
        for bench in self.benches:
            if bench is not None:
                bench.close()


class Progress:
    """Trials done, rate and time left on stderr: one line kept up to date on a terminal, every tenth in a log."""

    def __init__(self, label: str, stream=sys.stderr, tenths: bool = True):
        self.label, self.stream, self.every_tenth = label, stream, tenths
        self.start = time.perf_counter()
        self.shown = -1.0
        self.tenths = -1

    def __call__(self, done: int, total: int):
        now = time.perf_counter()
        terminal = self.stream.isatty()
        if terminal and done < total and now - self.shown < 1.0:
            return
        if not terminal and (done * 10 // total == self.tenths or (not self.every_tenth and done < total)):
            return
        self.shown, self.tenths = now, done * 10 // total
        elapsed = now - self.start
        rate = done / elapsed if elapsed > 0 else 0.0
        left = (total - done) / rate if rate > 0 else math.inf
        line = f"{self.label}: {done}/{total} trials, {rate:.2f} trials/s, {left:.0f} s left"
        self.stream.write(f"\r{line}" + ("\n" if done == total else "") if terminal else line + "\n")
        self.stream.flush()


def workers_here() -> int:
    """The cores this process may run on."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def settle_dwell(pool: Pool, seed: int, span, first: float = FIRST_DWELL, doublings: int = DOUBLINGS):
    """Double the dwell until no probe trial changes its retention VDD, the worse of its two values.

    Below a trial's retention VDD the value on the side of the one remaining
    state reads back by chance, so that value's own VDD is left out of the
    comparison. Returns the dwell and the (dwell, changed trials) steps.
    """
    probes = [Trial(i, trial_seed(seed, i)) for i in range(PROBE_TRIALS)]
    dwell = first
    before = pool.map([Trial(t.index, t.seed) for t in probes], dwell, span, with_dc=False)
    steps = []
    for _ in range(doublings):
        failed = [t for t in before if t.error]
        if failed:
            raise spice.SpiceError(f"probe trial {failed[0].index} failed: {failed[0].error}")
        after = pool.map([Trial(t.index, t.seed) for t in probes], 2 * dwell, span, with_dc=False)
        changed = [a.index for b, a in zip(before, after) if max(b.vdd) != max(a.vdd) or a.error]
        steps.append((2 * dwell, changed))
        if not changed:
            return 2 * dwell, steps
        dwell, before = 2 * dwell, after
    raise spice.SpiceError(f"the dwell did not settle in {doublings} doublings from {first:g} s "
                           f"(trials {steps[-1][1]} still changed at {dwell:g} s)")


# results

def value_statistics(values, low: float):
    """Mean, sigma and fourth central moment of one value's retention VDDs, and its tail fit."""
    array = np.asarray(values, dtype=float)
    found = {"below_range": int(np.sum(array <= low)), "above_range": int(np.sum(~np.isfinite(array)))}
    finite = array[np.isfinite(array)]
    if finite.size == array.size and array.size > 1:
        centred = finite - finite.mean()
        found.update(mean=float(finite.mean()), sigma=float(finite.std(ddof=1)),
                     fourth_moment=float(np.mean(centred ** 4)))
    # A value that most trials keep down to the bottom of the range is fitted
    # over the trials that lose it above the bottom, if there are enough.
    count = max(mcstats.MIN_TAIL, math.ceil(round(mcstats.TAIL_FRACTION * array.size, 9)))
    above = int(np.sum(array > low))
    if above < mcstats.MIN_TAIL:
        found["tail_error"] = f"only {above} trials lose it above the bottom of the range ({low:g} V)"
        return found, None
    try:
        tail_fit = mcstats.fit_tail(array, fraction=min(count, above) / array.size)
    except mcstats.StatsError as error:
        found["tail_error"] = str(error)
        return found, None
    found.update(tail_mean=tail_fit.mean, tail_sigma=tail_fit.sigma, tail_points=tail_fit.points)
    return found, tail_fit


def summarize(trials, span, resolution: float) -> dict:
    """The yield figures of a run with a range: per-value fits, the 99.9 % points and the DC comparison."""
    low, high = span
    good = [t for t in trials if not t.error]
    summary = {"trials_run": len(trials), "trials_failed": [(t.index, t.error) for t in trials if t.error]}
    if len(good) < 2 * mcstats.MIN_TAIL:
        summary["error"] = f"{len(good)} trials ran, too few for the fits"
        return summary
    values = [[t.vdd[value] for t in good] for value in (0, 1)]
    worse = mcstats.worse_of_two(*values)
    fits = []
    for value in (0, 1):
        found, tail_fit = value_statistics(values[value], low)
        summary[f"q{value}"] = found
        fits.append(tail_fit)

    # 99.9 % point
    summary["empirical_point"] = float(mcstats.empirical_point(worse))
    fitted = [fit for fit in fits if fit is not None]
    point = float(mcstats.point(fitted)) if fitted else None
    # A value that too few trials lose above the bottom of the range for a fit
    # adds nothing to the sum only if no trial loses it at the point itself.
    for value, tail_fit in enumerate(fits):
        if tail_fit is None and point is not None:
            above = int(np.sum(np.asarray(values[value]) > point))
            summary[f"q{value}"]["left_out"] = above == 0
            if above:
                point = None
    summary["point"] = point
    if point is not None:
        summary["point_extrapolated"] = bool(mcstats.extrapolated(worse, point))
        # fits against the count where about one trial in ten fails
        check = float(np.quantile(worse[np.isfinite(worse)], 0.9))
        summary["check"] = {"vdd": check, "counted_yield": float(mcstats.counted_yield(worse, check)),
                            "fitted_yield": float(mcstats.yield_at(fitted, check))}

    # transient against DC, worse of two
    disagreements = []
    for t in good:
        transient, held = max(t.vdd), t.bistable_vdd
        if math.isnan(held):
            continue
        both_inf = math.isinf(transient) and math.isinf(held)
        if not both_inf and not abs(transient - held) <= resolution + 1e-12:
            disagreements.append((t.index, transient, held))
    summary["dc_compared"] = sum(1 for t in good if not math.isnan(t.bistable_vdd))
    summary["dc_disagreements"] = disagreements
    return summary


def summarize_one(trials, supply: float) -> dict:
    """The yield at one supply, counted, with its interval, and the DC comparison."""
    good = [t for t in trials if not t.error]
    failures = sum(1 for t in good if not all(t.retained))
    summary = {"trials_run": len(trials), "trials_failed": [(t.index, t.error) for t in trials if t.error],
               "failures": failures, "good": len(good)}
    if good:
        summary["yield"] = 1 - failures / len(good)
        summary["interval"] = list(mcstats.clopper_pearson(failures, len(good)))
        summary["extrapolated"] = failures == 0
    summary["dc_disagreements"] = [(t.index, t.retained, t.bistable) for t in good
                                   if t.bistable is not None and all(t.retained) != t.bistable]
    return summary


def write_trials(path: Path, trials, span, command: str):
    lines = [f"# generated by: {command}",
             "# trial\tseed\tvdd_q0\tvdd_q1\tworse\tvdd_bistable\terror" if isinstance(span, tuple)
             else "# trial\tseed\tretained_q0\tretained_q1\tbistable\terror"]
    for t in trials:
        if isinstance(span, tuple):
            fields = [*(f"{v:.5f}" for v in t.vdd), f"{max(t.vdd):.5f}", f"{t.bistable_vdd:.5f}"]
        else:
            fields = [str(int(bool(v))) if v is not None else "-" for v in (*t.retained, t.bistable)]
        lines.append("\t".join([str(t.index), str(t.seed), *fields, t.error.replace("\t", " ") or "-"]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_trials(path: Path) -> list[Trial]:
    """The trials of a range run from its table."""
    trials = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split("\t")
        try:
            index, seed = int(fields[0]), int(fields[1])
            q0, q1, _, bistable = (float(word) for word in fields[2:6])
        except (ValueError, IndexError):
            raise InputError(f"{path}:{number}: not a trial row: {line!r}") from None
        error = fields[6] if len(fields) > 6 and fields[6] != "-" else ""
        trials.append(Trial(index, seed, [q0, q1], bistable, error=error))
    if not trials:
        raise InputError(f"{path} holds no trials")
    return trials


def report(summary: dict, header: str, span) -> str:
    lines = [header]
    if "dwell" in summary:
        lines.append(f"dwell {summary['dwell']:g} s, {summary['dwell_note']}")
    if isinstance(span, tuple):
        if summary.get("error"):
            lines.append(summary["error"])
        for value in (0, 1):
            found = summary.get(f"q{value}", {})
            if not found:
                continue
            moments = (f"mean {found['mean']:.4f} V, sigma {found['sigma'] * 1e3:.2f} mV"
                       if "mean" in found else "mean and sigma not available (trials above the range)")
            tail = (f"tail fit mean {found['tail_mean']:.4f} V, sigma {found['tail_sigma'] * 1e3:.2f} mV "
                    f"over {found['tail_points']} trials" if "tail_mean" in found
                    else f"no tail fit: {found['tail_error']}"
                    + (", and no trial loses it at the point, so it adds nothing" if found.get("left_out") else ""))
            lines.append(f"Q={value}: {moments}, {found['below_range']} at or below {span[0]:g} V, "
                         f"{found['above_range']} above {span[1]:g} V; {tail}")
        if summary.get("point") is not None:
            label = " (an extrapolation: no trial fails above it)" if summary["point_extrapolated"] else ""
            lines.append(f"VDD at 99.9 %, probit fits of both values added: {summary['point']:.4f} V{label}")
            check = summary["check"]
            lines.append(f"at {check['vdd']:.4f} V the fits give a yield of {check['fitted_yield']:.4f}, "
                         f"the count {check['counted_yield']:.4f}")
        elif "q0" in summary:
            lines.append("VDD at 99.9 % from the fits: not available")
        if "empirical_point" in summary:
            lines.append(f"VDD at 99.9 %, empirical, worse of two: {summary['empirical_point']:.4f} V")
        if "dc_compared" in summary:
            lines.append(f"DC bistability: {summary['dc_compared'] - len(summary['dc_disagreements'])} of "
                         f"{summary['dc_compared']} trials agree with the worse value within one step")
        for index, transient, held in summary.get("dc_disagreements", []):
            lines.append(f"  trial {index}: transient {transient:.4f} V, DC {held:.4f} V")
    else:
        if "yield" in summary:
            low, high = summary["interval"]
            label = " (no failing trial: a yield of 99.9 % would be an extrapolation)" if summary["extrapolated"] else ""
            lines.append(f"yield {summary['yield']:.4f} ({summary['good'] - summary['failures']} of "
                         f"{summary['good']} trials keep both values), 95 % interval {low:.4f} to {high:.4f}{label}")
        lines.append(f"DC bistability: {len(summary['dc_disagreements'])} trials disagree with the transient")
        for index, retained, bistable in summary["dc_disagreements"]:
            lines.append(f"  trial {index}: transient keeps {retained}, bistable {bistable}")
    for index, error in summary["trials_failed"]:
        lines.append(f"trial {index}: simulation failed: {error}")
    if "rate" in summary:
        lines.append(f"{summary['trials_run']} trials in {summary['seconds']:.0f} s on {summary['workers']} workers, "
                     f"{summary['rate']:.2f} trials/s")
    return "\n".join(lines)


# command

def run(text: str, folder: Path, trials: int, seed: int, span, workers: int, dwell, resolution: float,
        label: str):
    """Dwell, then every trial; returns (trials, summary)."""
    pool = Pool(text, folder, workers, resolution)
    try:
        start = time.perf_counter()
        summary = {}
        if dwell is None:
            probe_span = span if isinstance(span, tuple) else DWELL_SPAN
            pool.progress = Progress(f"{label}: dwell", tenths=False)
            dwell, steps = settle_dwell(pool, seed, probe_span)
            summary["dwell_note"] = (f"the first doubling from {FIRST_DWELL:g} s that changed no probe trial "
                                     f"(trials 0 to {PROBE_TRIALS - 1}; trials changed per doubling: "
                                     + ", ".join(f"{d:g} s: {len(c)}" for d, c in steps) + ")")
        else:
            summary["dwell_note"] = "as given"
        summary["dwell"] = dwell
        pool.progress = Progress(label)
        done = pool.map([Trial(i, trial_seed(seed, i)) for i in range(trials)], dwell, span)
        seconds = time.perf_counter() - start
    finally:
        pool.close()
    summary.update(summarize(done, span, resolution) if isinstance(span, tuple) else summarize_one(done, span))
    summary.update(seconds=seconds, workers=workers, rate=trials / seconds, resolution=resolution,
                   span=list(span) if isinstance(span, tuple) else span)
    return done, summary


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = fit.Parser(prog="detenta mc", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--vdd", required=True, help="a supply, or LOW:HIGH for each trial's retention VDD")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(kit.SECTIONS)}")
    parser.add_argument("--sizing", help=f"P1,N1,P2,N2 in multiples of {retain.UNIT_WIDTH} um")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=workers_here())
    parser.add_argument("--dwell", type=float, help="dwell in s (default: doubled until no probe trial changes)")
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="bisection step in V")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--out", metavar="TSV", help="write every trial's result")
    parser.add_argument("--summary", metavar="JSON", help="write the figures of the run")
    parser.add_argument("--against", metavar="JSON", help="hold mean and sigma per value against a study's run")
    try:
        args = parser.parse_args(argv)
        if args.trials <= 0:
            raise InputError(f"--trials must be at least 1, not {args.trials}")
        if args.workers <= 0:
            raise InputError(f"--workers must be at least 1, not {args.workers}")
        if args.seed < 0:
            raise InputError(f"--seed must not be negative, not {args.seed}")
        if args.dwell is not None and not (math.isfinite(args.dwell) and args.dwell > 0):
            raise InputError(f"--dwell must be a positive time in s, not {args.dwell}")
        if not (math.isfinite(args.resolution) and 1e-5 <= args.resolution <= COARSE_STEP):
            raise InputError(f"--resolution must lie between 1e-05 and {COARSE_STEP:g} V, not {args.resolution}")
        span = parse_vdd(args.vdd)
        kit.section(args.corner)
        ports, transistors, loop = retain.latch(Path(args.cells_dir), args.cell, args.sizing)
        text = deck(args.cell, ports, transistors, loop, args.corner)
        if args.against is not None:
            if not isinstance(span, tuple):
                raise InputError("--against needs a supply range")
            from detenta import study

            reference = study.read_study(Path(args.against))
            key = study.key_for(reference, args.sizing or retain.sizing_of(loop), args.corner)
            differs = study.mismatch(study.usable(reference, key), span, args.resolution)
            if differs:
                raise InputError(differs)
    except (InputError, retain.RetainError, kit.KitError) as error:
        print(f"detenta mc: {error}", file=sys.stderr)
        return 2

    sizing = args.sizing or "own"
    folder = Path(args.build_dir) / "mc" / f"{args.cell}_{args.corner}_{sizing.replace(',', '_')}"
    label = f"{args.cell} {args.corner} {sizing}"
    try:
        done, summary = run(text, folder, args.trials, args.seed, span, min(args.workers, args.trials),
                            args.dwell, args.resolution, label)
    except spice.SpiceError as error:
        print(f"detenta mc: {error}", file=sys.stderr)
        return 1

    command = "detenta mc " + " ".join(argv)
    range_text = f"{span[0]:g} to {span[1]:g} V" if isinstance(span, tuple) else f"{span:g} V"
    header = (f"{args.cell} at {args.corner}, sizing {sizing}, {args.trials} trials from seed {args.seed}, "
              f"VDD {range_text}, resolution {args.resolution * 1e3:g} mV")
    print(report(summary, header, span))
    summary.update(command=command, cell=args.cell, corner=args.corner, sizing=sizing, seed=args.seed,
                   trials=args.trials)
    if args.out:
        write_trials(Path(args.out), done, span, command)
    elif isinstance(span, tuple):
        print("trial\tvdd_q0\tvdd_q1\tvdd_bistable")
        for t in done:
            print(f"{t.index}\t{t.vdd[0]:.5f}\t{t.vdd[1]:.5f}\t{t.bistable_vdd:.5f}")
    if args.summary:
        Path(args.summary).write_text(json.dumps(summary, indent=1) + "\n")
    faults = []
    if args.against is not None:
        print(f"held against the study's {key}")
        faults = study.hold(summary, reference, key)
        for fault in faults:
            print(f"detenta mc: {fault}", file=sys.stderr)
    return 1 if summary["trials_failed"] or summary.get("error") or faults else 0
