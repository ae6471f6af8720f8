"""detenta retain: model retention yield of a latch against its supply."""

import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from detenta import fit, kit, model, spice

TARGET_YIELD = 0.999
UNIT_WIDTH = 0.42
# the retention range, where the devices are fitted in the latch's bias
FIT_RANGE = (0.10, 0.25, 0.025)
KIT_PREFIX = "sky130_fd_pr__"


class RetainError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    device: str
    w: float
    l: float


def _value(text: str) -> float:
    suffixes = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = text.lower()
    try:
        if text[-1] in suffixes and not text[-1].isdigit():
            return float(text[:-1]) * suffixes[text[-1]]
        return float(text)
    except (ValueError, IndexError) as error:
        raise RetainError(f"can't read the size {text!r}") from error


def read_schematic(path: Path, cell: str):
    """The transistors and ports of one subcircuit (sizes in um)."""
    if not path.is_file():
        raise RetainError(f"schematic {path} is missing")
    lines, inside, ports = [], False, None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    transistors = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if words[0].lower().startswith(".ends"):
            if inside:
                break
            continue
        if not inside:
            continue
        if words[0][0].upper() not in "XM":
            # the Monte-Carlo rebuilds the subcircuit from the transistors, so nothing else may be dropped
            raise RetainError(f"{path}: {cell} holds {words[0]}, and only kit transistors can be read")
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(nodes) != 5 or not nodes[4].startswith(KIT_PREFIX):
            raise RetainError(f"{path}: can't read the device line {line!r}")
        if "w" not in params or "l" not in params:
            raise RetainError(f"{path}: {words[0]} has no w or l")
        multiplier = _value(params.get("m", params.get("mult", "1")))
        transistors.append(Transistor(words[0], *nodes[:4], nodes[4][len(KIT_PREFIX):],
                                      _value(params["w"]) * multiplier, _value(params["l"])))
    if ports is None:
        raise RetainError(f"{path}: no .subckt {cell}")
    if not transistors:
        raise RetainError(f"{path}: {cell} has no transistors")
    return ports, transistors


@dataclass(frozen=True)
class LatchLoop:
    """The storage inverter (x to y) and the clocked inverter fed back from y to x.

    Each stack is (data device at the rail, clock device at the output).
    """

    x: str
    y: str
    inverter: tuple[Transistor, Transistor]
    pull_up: tuple[Transistor, Transistor]
    pull_down: tuple[Transistor, Transistor]


def find_loop(transistors, supply="VPWR", ground="VGND") -> LatchLoop:
    pmos = [t for t in transistors if t.device.startswith("pfet")]
    nmos = [t for t in transistors if t.device.startswith("nfet")]

    def stacks(devices, rail, out, data_gate):
        found = []
        for lower in devices:
            if lower.source != rail:
                continue
            for upper in devices:
                if upper is lower or upper.source != lower.drain or upper.drain != out:
                    continue
                middle = [t for t in transistors if lower.drain in (t.drain, t.source)]
                if len(middle) == 2 and data_gate in (lower.gate, upper.gate):
                    found.append((lower, upper))
        return found

    loops = []
    for p in pmos:
        for m in nmos:
            if p.source != supply or m.source != ground or p.gate != m.gate or p.drain != m.drain:
                continue
            x, y = p.gate, p.drain
            ups, downs = stacks(pmos, supply, x, y), stacks(nmos, ground, x, y)
            if len(ups) == 1 and len(downs) == 1:
                loops.append(LatchLoop(x, y, (p, m), ups[0], downs[0]))
    if len(loops) != 1:
        raise RetainError(f"expected one inverter with a clocked inverter fed back, found {len(loops)}")
    loop = loops[0]
    for data, clock in (loop.pull_up, loop.pull_down):
        if data.gate != loop.y:
            raise RetainError(f"{data.name}: the clocked inverter's data device must sit at the rail")
        if (data.w, data.l) != (clock.w, clock.l):
            raise RetainError(f"{data.name} and {clock.name}: stacked devices of unequal size")
    return loop


def parse_sizing(text: str) -> tuple[float, float, float, float]:
    """P1,N1,P2,N2 in multiples of 0.42 um."""
    words = text.split(",")
    try:
        values = tuple(float(word) for word in words)
    except ValueError:
        values = ()
    if len(values) != 4 or not all(math.isfinite(value) for value in values):
        raise RetainError(f"--sizing takes four numbers P1,N1,P2,N2 (multiples of {UNIT_WIDTH} um), not {text!r}")
    return values


def sizing_of(loop: LatchLoop) -> str:
    """P1,N1,P2,N2 of a latch in multiples of the unit width."""
    widths = (loop.inverter[0].w, loop.inverter[1].w, loop.pull_up[0].w, loop.pull_down[0].w)
    return ",".join(f"{round(w / UNIT_WIDTH, 4):g}" for w in widths)


def resize(transistors, loop: LatchLoop, sizing):
    """The latch with the storage inverter at (P1, N1) and both stacks of the clocked one at (P2, N2)."""
    import dataclasses

    widths = {loop.inverter[0].name: sizing[0], loop.inverter[1].name: sizing[1]}
    widths.update({t.name: sizing[2] for t in loop.pull_up})
    widths.update({t.name: sizing[3] for t in loop.pull_down})
    resized = []
    for transistor in transistors:
        if transistor.name in widths:
            width = round(widths[transistor.name] * UNIT_WIDTH, 6)
            least = kit.min_width(transistor.device)
            if width < least - 1e-9:
                raise RetainError(f"{transistor.name} would be {width:g} um wide, below the kit's "
                                  f"{least:g} um for {transistor.device}")
            transistor = dataclasses.replace(transistor, w=width)
        resized.append(transistor)
    return resized


def latch(cells_dir: Path, cell: str, sizing_text: str | None = None):
    """Ports, transistors and loop of a cell's schematic, resized when a sizing is given."""
    schematic = Path(cells_dir) / cell / f"{cell}.spice"
    if not schematic.is_file():
        raise RetainError(f"unknown cell {cell}: no schematic {schematic}")
    ports, transistors = read_schematic(schematic, cell)
    loop = find_loop(transistors)
    if sizing_text is not None:
        transistors = resize(transistors, loop, parse_sizing(sizing_text))
        loop = find_loop(transistors)
    return ports, transistors, loop


def inverters(loop: LatchLoop, process: str, build_dir: Path, fit_range=FIT_RANGE):
    """Inverter 1 (the plain one) and inverter 2 (the clocked one's equivalent).

    The four fits share one ngspice process. The equivalent inverter takes the data device's
    threshold spread, as the clock device is fully on.
    """
    chosen = [(loop.inverter[0], False), (loop.inverter[1], False),
              (loop.pull_up[0], True), (loop.pull_down[0], True)]
    benches = [fit.Bench(t.device, t.w, t.l, stack) for t, stack in chosen]
    results = fit.load_or_fit_many(benches, process, fit_range, build_dir)
    devices = []
    for (transistor, _), result in zip(chosen, results):
        sigma = kit.pelgrom(transistor.device) / math.sqrt(transistor.w * transistor.l)
        devices.append(model.Device(result.n, result.k, result.eta, transistor.w, transistor.l, sigma))
    return model.Inverter(devices[0], devices[1]), model.Inverter(devices[2], devices[3])


def write_params(path: Path, plain, clocked, command: str):
    import dataclasses
    import json

    data = {
        "generator": command,
        "plain": {"pmos": dataclasses.asdict(plain.pmos), "nmos": dataclasses.asdict(plain.nmos)},
        "clocked": {"pmos": dataclasses.asdict(clocked.pmos), "nmos": dataclasses.asdict(clocked.nmos)},
    }
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def read_params(path: Path):
    import json

    try:
        data = json.loads(Path(path).read_text())
        return tuple(model.Inverter(model.Device(**data[side]["pmos"]), model.Device(**data[side]["nmos"]))
                     for side in ("plain", "clocked"))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RetainError(f"can't read the model parameters in {path}: {error}") from error


def parse_range(text: str):
    """LOW:HIGH:STEP in volts, checked as the fit checks its drain range."""
    if len(text.split(":")) != 3:
        raise RetainError(f"the supply range {text!r} must be LOW:HIGH:STEP")
    try:
        supply = fit.parse_supply(text)
    except fit.InputError as error:
        raise RetainError(str(error).replace("drain range", "supply range")) from error
    return [float(v) for v in fit.drain_voltages(supply)]


def probit(value: float) -> float:
    from scipy.stats import norm

    if value <= 0.0:
        return -math.inf
    if value >= 1.0:
        return math.inf
    return float(norm.ppf(value))


def sweep(plain, clocked, supplies, vt):
    return [(vdd, model.retention_yield(plain, clocked, vdd, vt)) for vdd in supplies]


def plot(rows, point, path: Path, title: str):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    finite = [(v, probit(y)) for v, y in rows if y is not None and 0.0 < y < 1.0]
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.plot([v for v, _ in finite], [z for _, z in finite], "o-", markersize=3)
    ticks = [0.001, 0.01, 0.1, 0.5, 0.9, 0.99, 0.999, 0.999999]
    axis.set_yticks([probit(t) for t in ticks])
    axis.set_yticklabels([f"{100 * t:g} %" for t in ticks])
    axis.axhline(probit(TARGET_YIELD), color="grey", linewidth=0.8)
    if point is not None:
        axis.axvline(point, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("model retention yield")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    import argparse

    from detenta import mc

    parser = argparse.ArgumentParser(prog="detenta retain", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--vdd", default="0.10:0.40:0.01", help="LOW:HIGH:STEP in V")
    parser.add_argument("--corner", default="tt", help="tt, ss, ff, fs or sf")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--build-dir", default="build")
    parser.add_argument("--sizing", help=f"P1,N1,P2,N2 in multiples of {UNIT_WIDTH} um (default: the cell's own)")
    parser.add_argument("--plot", metavar="PNG", help="write the yield on a normal-probability axis")
    parser.add_argument("--save-params", metavar="JSON", help="write the two inverters' model parameters")
    args = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else argv

    try:
        supplies = parse_range(args.vdd)
        kit.section(args.corner)
        ports, transistors, loop = latch(Path(args.cells_dir), args.cell, args.sizing)
        mc.check_ports(args.cell, ports)
    except (RetainError, kit.KitError, mc.InputError) as error:
        print(f"detenta retain: {error}", file=sys.stderr)
        return 2

    try:
        plain, clocked = inverters(loop, args.corner, Path(args.build_dir))
    except (fit.FitError, fit.InputError, kit.KitError, spice.SpiceError) as error:
        print(f"detenta retain: {error}", file=sys.stderr)
        return 1

    vt = model.thermal_voltage()
    start = time.perf_counter()
    rows = sweep(plain, clocked, supplies, vt)
    point = model.supply_at_yield(plain, clocked, TARGET_YIELD, vt, supplies[0], supplies[-1])
    edge = model.validity_edge(plain, clocked, vt, supplies[0], supplies[-1])
    elapsed = time.perf_counter() - start

    print(f"{args.cell} at {args.corner}: storage inverter {loop.inverter[0].name}/{loop.inverter[1].name}, "
          f"clocked inverter {loop.pull_up[0].name}/{loop.pull_down[0].name} (x = {loop.x}, y = {loop.y})")
    print(f"{'VDD (V)':>8} {'yield':>12} {'sigma':>7}")
    for vdd, value in rows:
        if value is None:
            print(f"{vdd:8.3f}  outside the model: {model.outside(plain, clocked, vdd, vt)}")
        else:
            print(f"{vdd:8.3f} {value:12.7f} {probit(value):7.2f}")
    if edge is None:
        print(f"the model holds nowhere up to {supplies[-1]:.3f} V")
    elif edge > supplies[0]:
        print(f"the model holds from {edge:.4f} V")
    if point is None:
        print(f"VDD at {100 * TARGET_YIELD:g} %: not reached below {supplies[-1]:.3f} V")
    else:
        at_edge = " (the edge of the model's validity)" if edge is not None and point - edge < 1e-4 else ""
        print(f"VDD at {100 * TARGET_YIELD:g} %: {point:.4f} V{at_edge}")
    print(f"model sweep: {len(rows)} supplies in {elapsed * 1e3:.1f} ms")
    if args.plot:
        plot(rows, point, Path(args.plot), f"{args.cell}, {args.corner}, model (Eq. 26)")
    if args.save_params:
        write_params(Path(args.save_params), plain, clocked, "detenta retain " + " ".join(argv))

    # the latch without mismatch bounds every yield point from below
    try:
        runs = Path(args.build_dir) / "retain"
        runs.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"butterfly_{args.cell}_{args.corner}_", dir=runs))
        nominal = mc.nominal_retention(args.cell, ports, transistors, loop, args.corner,
                                       supplies[0], supplies[-1], folder)
    except (spice.SpiceError, mc.InputError) as error:
        print(f"detenta retain: {error}", file=sys.stderr)
        return 1
    if nominal is None:
        print(f"latch without mismatch (ngspice butterfly): not bistable up to {supplies[-1]:.3f} V")
    else:
        print(f"latch without mismatch (ngspice butterfly): bistable from {nominal:.4f} V, "
              f"to {mc.RESOLUTION * 1e3:g} mV")
    return check_bound(point, nominal)


def check_bound(point: float | None, nominal: float | None, resolution: float = None) -> int:
    """1 where the model's point lies below the nominal latch's retention VDD, which no yield can do.

    nominal is None where the latch without mismatch is not bistable anywhere in the range.
    """
    from detenta import mc

    resolution = mc.RESOLUTION if resolution is None else resolution
    if point is None:
        return 0
    if nominal is None:
        print(f"detenta retain: the model's VDD at {100 * TARGET_YIELD:g} % ({point:.4f} V) lies in a range where "
              f"the latch without mismatch is never bistable", file=sys.stderr)
        return 1
    if point < nominal - resolution:
        print(f"detenta retain: the model's VDD at {100 * TARGET_YIELD:g} % ({point:.4f} V) lies below the "
              f"retention VDD of the latch without mismatch ({nominal:.4f} V)", file=sys.stderr)
        return 1
    return 0
