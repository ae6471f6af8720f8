"""`detenta fit`: n, k and eta of the subthreshold current model from ngspice DC sweeps."""

import argparse
import json
import math
import os
import shutil
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from detenta import kit, model, spice

TEMPERATURE_C = 25.0
THERMAL_VOLTAGE = model.thermal_voltage(TEMPERATURE_C)
VGS_STEP = 0.005
VGS_STOP = 0.6
VDS_STEP = 0.05
VDS_STEP_MIN = 0.001  # finer supply steps only cost ngspice time
# drain grid under each supply: from one step up to the supply
DRAIN_STEP = 0.01
SUPPLY_LIMIT = 1.8
SLOPE_FRACTION = 0.8
ON_VOLTAGE = 0.5
SPICE_TIMEOUT = 600
# A stored fit is reused only when made by this bench. The one before swept the drain from 0.15 V
# with a stack's clock gate tied to the drain, and its fits must not stand in for these.
BENCH = "curves per supply, drain from 10 mV, clock gate at the supply"


class FitError(Exception):
    pass


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class Bench:
    device: str
    w: float
    l: float
    stack: bool = False


@dataclass
class Sweep:
    """Drain current magnitudes on curves of VGS, current[i, j] at vds[i], supply[i] and vgs[j].

    A stack's clock device has its gate at the curve's supply, as in a latch holding its data.
    """

    device: str
    process: str
    section: str
    w: float
    l: float
    stack: bool
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray
    on_current: float
    off_current: float
    deck: str
    supply: np.ndarray | None = None

    def __post_init__(self):
        if self.supply is None:
            self.supply = np.array(self.vds, dtype=float)

    def save(self, path: Path):
        info = {name: getattr(self, name) for name in ("device", "process", "section", "w", "l", "stack")}
        with open(path, "wb") as file:
            np.savez(file, vgs=self.vgs, vds=self.vds, supply=self.supply, current=self.current,
                     on_off=np.array([self.on_current, self.off_current]),
                     info=np.array(json.dumps(info)), deck=np.array(self.deck))

    @classmethod
    def load(cls, path: Path):
        with np.load(path, allow_pickle=False) as data:
            info = json.loads(str(data["info"]))
            on_current, off_current = data["on_off"]
            return cls(**info, vgs=data["vgs"], vds=data["vds"], supply=data["supply"], current=data["current"],
                       on_current=float(on_current), off_current=float(off_current), deck=str(data["deck"]))


@dataclass
class FitResult:
    device: str
    process: str
    w: float
    l: float
    stack: bool
    n: float
    k: float
    eta: float
    rms_log: float
    vgs_range: tuple[float, float]
    vds_range: tuple[float, float]
    points: int
    section: str
    supply: tuple[float, float, float]
    bench: str

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=2) + "\n"

    @classmethod
    def from_json(cls, text: str):
        fields = json.loads(text)
        for name in ("vgs_range", "vds_range", "supply"):
            fields[name] = tuple(fields[name])
        return cls(**fields)

    def current(self, vgs, vds):
        """Eq. (1) with the fitted parameters, |VGS| and |VDS| in V."""
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        exponent = (vgs + self.eta * vds) / (self.n * THERMAL_VOLTAGE)
        return self.k * self.w / self.l * np.exp(exponent) * -np.expm1(-vds / THERMAL_VOLTAGE)


# supply grid

def parse_supply(text: str) -> tuple[float, float, float]:
    """LO:HI or LO:HI:STEP in volts."""
    words = text.split(":")
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) not in (2, 3):
        raise InputError(f"--vdd takes LO:HI or LO:HI:STEP in volts, not {text!r}")
    return check_supply(*values)


def check_supply(low: float, high: float, step: float = VDS_STEP) -> tuple[float, float, float]:
    if not all(math.isfinite(value) for value in (low, high, step)):
        raise InputError(f"the drain range {low:g}:{high:g}:{step:g} is not a set of numbers")
    if step <= 0:
        raise InputError(f"the step of the drain range must be positive, not {step:g} V")
    if low > high:
        raise InputError(f"the drain range {low:g}:{high:g} is reversed (the low end comes first)")
    if low == high:
        raise InputError(f"the drain range {low:g}:{high:g} is empty")
    if low <= 0 or high > SUPPLY_LIMIT:
        raise InputError(f"the drain range {low:g}:{high:g} must lie above 0 V and at most {SUPPLY_LIMIT:g} V")
    if step < VDS_STEP_MIN:
        raise InputError(f"the step of the drain range must be at least {VDS_STEP_MIN * 1000:g} mV, not {step:g} V")
    if len(drain_voltages((low, high, step))) < 2:
        raise InputError(f"the drain range {low:g}:{high:g}:{step:g} gives one drain voltage, and eta needs two")
    return (float(low), float(high), float(step))


def drain_voltages(supply) -> np.ndarray:
    low, high, step = supply
    count = math.floor((high - low) / step + 1e-9) + 1
    return np.round(low + step * np.arange(count), 9)


def gate_voltages() -> np.ndarray:
    return np.round(VGS_STEP * np.arange(round(VGS_STOP / VGS_STEP) + 1), 9)


def drains_under(supply: float) -> np.ndarray:
    return np.round(DRAIN_STEP * np.arange(1, math.floor(supply / DRAIN_STEP + 1e-9) + 1), 9)


# deck

def bench_lines(index: int, bench: Bench) -> list[str]:
    """One bench on the shared gate, drain and supply nodes, with an ammeter into its drain.

    The pMOS benches sit on mirrored nodes, gate at -VGS and drain at -VDS
    with source and body at 0, so every ammeter reads a positive current.
    A stack's clock device is fully on, its gate at the supply (the far rail).
    """
    model = kit.model(bench.device)
    size = f"w={bench.w:g} l={bench.l:g}"
    gate, drain, rail = ("gp", "dp", "sp") if kit.is_pmos(bench.device) else ("gn", "dn", "sn")
    ammeter = f"Vm{index} d{index} {drain} 0" if kit.is_pmos(bench.device) else f"Vm{index} {drain} d{index} 0"
    lines = [f"* {bench.device} {size}" + (" stack" if bench.stack else ""), ammeter]
    if bench.stack:
        lines += [f"XD{index} x{index} {gate} 0 0 {model} {size}",
                  f"XC{index} d{index} {rail} x{index} 0 {model} {size}"]
    else:
        lines += [f"XD{index} d{index} {gate} 0 0 {model} {size}"]
    return lines


def deck(benches: list[Bench], process: str, supply) -> str:
    ammeters = " ".join(f"i(Vm{i})" for i in range(len(benches)))
    lines = [
        f"* detenta fit at {process}",
        f'.lib "{kit.combined_lib()}" {kit.section(process)}',
        f".temp {TEMPERATURE_C:g}",
        # Lower gmin, because the default adds a current across each junction
        # as large as the off current we fit. abstol must sit below it too.
        ".option gmin=1e-15 abstol=1e-17 reltol=1e-5",
        "Vg gn 0 0",
        "Vd dn 0 0",
        "Vs sn 0 0",
        "Eg gp 0 gn 0 -1",
        "Ed dp 0 dn 0 -1",
        "Es sp 0 sn 0 -1",
    ]
    for index, bench in enumerate(benches):
        lines += bench_lines(index, bench)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, rail in enumerate(drain_voltages(supply)):
        drains = drains_under(rail)
        lines += [
            f"alter Vs dc = {rail:g}",
            f"dc Vg 0 {VGS_STOP:g} {VGS_STEP:g} Vd {drains[0]:g} {drains[-1]:g} {DRAIN_STEP:g}",
            f"wrdata sweep{index}.txt v(dn) v(sn) {ammeters}",
        ]
    lines += [
        f"alter Vs dc = {ON_VOLTAGE:g}",
        f"dc Vg 0 {ON_VOLTAGE:g} {ON_VOLTAGE:g} Vd {ON_VOLTAGE:g} {ON_VOLTAGE:g} {ON_VOLTAGE:g}",
        f"wrdata on_off.txt v(dn) {ammeters}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(benches: list[Bench], process: str, supply, folder: Path) -> list[Sweep]:
    """All benches in one ngspice process."""
    folder = Path(folder)
    text = deck(benches, process, supply)
    spice.run(text, folder, timeout=SPICE_TIMEOUT)
    vgs = gate_voltages()
    columns = 3 + len(benches)
    parts, drains, supplies = [], [], []
    for index, rail in enumerate(drain_voltages(supply)):
        path = folder / f"sweep{index}.txt"
        data = spice.read_wrdata(path, columns)
        under = drains_under(rail)
        if len(data) != len(vgs) * len(under):
            raise spice.SpiceError(f"{path}: {len(data)} rows where the sweep has {len(vgs) * len(under)}")
        if not (np.allclose(data[:, 0], np.tile(vgs, len(under)), atol=1e-6)
                and np.allclose(data[:, 1], np.repeat(under, len(vgs)), atol=1e-6)
                and np.allclose(data[:, 2], rail, atol=1e-6)):
            raise spice.SpiceError(f"{path}: the voltages are not the grid of the deck")
        parts.append(data[:, 3:].reshape(len(under), len(vgs), len(benches)))
        drains.append(under)
        supplies.append(np.full(len(under), rail))
    grid = np.concatenate(parts)
    on_off = spice.read_wrdata(folder / "on_off.txt", 2 + len(benches))
    if len(on_off) != 2 or not np.allclose(on_off[:, :2], [[0, ON_VOLTAGE], [ON_VOLTAGE, ON_VOLTAGE]], atol=1e-6):
        raise spice.SpiceError(f"{folder / 'on_off.txt'}: not the on and off points of the deck")

    sweeps = []
    for index, bench in enumerate(benches):
        current = grid[:, :, index]
        if not np.all(current > 0):
            raise FitError(f"{bench.device}: the drain current of the sweep is not positive everywhere")
        off_current, on_current = on_off[:, 2 + index]
        if not (on_current > 0 and off_current > 0):
            raise FitError(f"{bench.device}: the on and off currents must be positive, "
                           f"not {on_current:.3e} and {off_current:.3e} A")
        sweeps.append(Sweep(bench.device, process, kit.section(process), bench.w, bench.l, bench.stack,
                            vgs, np.concatenate(drains), current, on_current=float(on_current),
                            off_current=float(off_current), deck=text, supply=np.concatenate(supplies)))
    return sweeps


# fit

def subthreshold(vgs: np.ndarray, vds: np.ndarray, current: np.ndarray, supply=None) -> np.ndarray:
    """Mask of the points that Eq. (1) describes, current[i, j] at vds[i], supply[i] and vgs[j].

    Below subthreshold, junction and gate leakage flatten ln I. Above it the
    device turns on and ln I bends over. Both ends lower the slope, so we
    keep a point where the local slope d(ln I)/dVGS of its own drain
    voltage's curve is at least SLOPE_FRACTION of that curve's steepest
    slope. That needs no threshold voltage and follows the corner. Only
    gates inside their supply count (0 <= VGS <= supply), as in a latch.
    Without a supply each curve's drain voltage stands for it.
    """
    supply = vds if supply is None else supply
    slope = np.gradient(np.log(current), vgs, axis=1)
    steepest = slope.max(axis=1, keepdims=True)
    if not np.all(steepest > 0):
        raise FitError("a curve of the sweep never rises with VGS")
    inside = (vgs[None, :] >= 0) & (vgs[None, :] <= supply[:, None] + 1e-9)
    return (slope >= SLOPE_FRACTION * steepest) & inside


def fit_sweep(data: Sweep, supply) -> FitResult:
    """Least squares of Eq. (1) in logs, with dVth = 0 and VBS = 0.

    The model is that of "Analytical Stability Modeling for CMOS Latches in
    Low Voltage Operation", section 3.3. A stack gives the equivalent inverter
    of its section 4.1, fitted in the latch's bias (clock gate at the supply).
    Every supply's curves count, so the fit spans the supply range.
    In logs the model is linear in (1, VGS, VDS):

        ln I - ln(1 - exp(-VDS/vT)) - ln(W/L) = ln k + VGS/(n vT) + eta VDS/(n vT)
    """
    mask = subthreshold(data.vgs, data.vds, data.current, data.supply)
    vgs = np.broadcast_to(data.vgs[None, :], mask.shape)[mask]
    vds = np.broadcast_to(data.vds[:, None], mask.shape)[mask]
    current = data.current[mask]
    if len(np.unique(vgs)) < 3 or len(np.unique(vds)) < 2:
        raise FitError(f"{data.device}: too few subthreshold points ({mask.sum()}) to fit n, k and eta")

    target = np.log(current) - np.log(-np.expm1(-vds / THERMAL_VOLTAGE)) - math.log(data.w / data.l)
    design = np.column_stack([np.ones_like(vgs), vgs, vds])
    coefficients, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    log_k, gate, drain = coefficients
    if rank < 3 or gate <= 0:
        raise FitError(f"{data.device}: the subthreshold points don't determine n, k and eta")
    residual = target - design @ coefficients
    return FitResult(
        device=data.device, process=data.process, w=data.w, l=data.l, stack=data.stack,
        n=float(1 / (gate * THERMAL_VOLTAGE)), k=float(math.exp(log_k)), eta=float(drain / gate),
        rms_log=float(np.sqrt(np.mean(residual ** 2))),
        vgs_range=(float(vgs.min()), float(vgs.max())), vds_range=(float(vds.min()), float(vds.max())),
        points=int(mask.sum()), section=data.section, supply=tuple(supply), bench=BENCH,
    )


# stored results

def stem(device: str, process: str, w: float, l: float, stack: bool) -> str:
    return f"{device}_{process}_w{w:g}_l{l:g}" + ("_stack" if stack else "")


def paths(bench: Bench, process: str, build_dir: Path) -> tuple[Path, Path]:
    name = stem(bench.device, process, bench.w, bench.l, bench.stack)
    folder = Path(build_dir) / "fit"
    return folder / f"{name}.json", folder / f"{name}.npz"


def check_bench(bench: Bench) -> Bench:
    for name, value in (("W", bench.w), ("L", bench.l)):
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"{name} must be a positive length in um, not {value:g}")
    return Bench(kit.device(bench.device), float(bench.w), float(bench.l), bool(bench.stack))


def supply_of(vdd) -> tuple[float, float, float]:
    return parse_supply(vdd) if isinstance(vdd, str) else check_supply(*vdd)


def stored_result(bench: Bench, process: str, supply, build_dir: Path) -> FitResult | None:
    """The stored fit of these inputs, if there is one with its sweep."""
    json_path, npz_path = paths(bench, process, build_dir)
    if not (json_path.is_file() and npz_path.is_file()):
        return None
    try:
        result = FitResult.from_json(json_path.read_text())
    except (ValueError, TypeError, KeyError):
        return None
    inputs = (result.device, result.process, result.w, result.l, result.stack, result.supply, result.bench)
    if inputs != (bench.device, process, bench.w, bench.l, bench.stack, tuple(supply), BENCH):
        return None
    return result


def write_atomic(path: Path, write):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    os.close(handle)
    try:
        write(Path(temporary))
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def load_or_fit_many(benches: list[Bench], process: str, vdd, build_dir: Path) -> list[FitResult]:
    """Stored fits where the inputs match, the others from one ngspice process."""
    supply = supply_of(vdd)
    kit.section(process)
    benches = [check_bench(bench) for bench in benches]
    results = {bench: stored_result(bench, process, supply, build_dir) for bench in benches}
    missing = [bench for bench, result in results.items() if result is None]
    if missing:
        folder = Path(build_dir) / "fit"
        folder.mkdir(parents=True, exist_ok=True)
        run_folder = Path(tempfile.mkdtemp(prefix=f"run_{process}_", dir=folder))
        sweeps = sweep(missing, process, supply, run_folder)
        for bench, data in zip(missing, sweeps):
            json_path, npz_path = paths(bench, process, build_dir)
            write_atomic(npz_path, data.save)
            result = fit_sweep(data, supply)
            write_atomic(json_path, lambda path: path.write_text(result.to_json()))
            results[bench] = result
        # a failed run keeps its folder with the deck, the log and the data
        shutil.rmtree(run_folder)
    return [results[bench] for bench in benches]


def load_or_fit(device: str, process: str, w: float, l: float, stack: bool, vdd, build_dir: Path) -> FitResult:
    """vdd is LO:HI[:STEP] as text or a (low, high, step) tuple in volts."""
    return load_or_fit_many([Bench(device, w, l, stack)], process, vdd, build_dir)[0]


def load_sweep(device: str, process: str, w: float, l: float, stack: bool, build_dir: Path) -> Sweep:
    _, npz_path = paths(Bench(kit.device(device), w, l, stack), process, build_dir)
    if not npz_path.is_file():
        raise FitError(f"no stored sweep {npz_path}")
    return Sweep.load(npz_path)


# command

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def report(result: FitResult, data: Sweep, json_path: Path, npz_path: Path, reused: bool) -> str:
    what = "equivalent inverter (stack of two)" if result.stack else "device"
    return "\n".join([
        f"{result.device} {what} at {result.process} (kit section {result.section}), "
        f"W = {result.w:g} um, L = {result.l:g} um, 25 C",
        f"  n    {result.n:.4f}",
        f"  k    {result.k:.4e} A",
        f"  eta  {result.eta:.4f}",
        f"  fit  VGS {result.vgs_range[0]:.3f} to {result.vgs_range[1]:.3f} V, "
        f"VDS {result.vds_range[0]:.3f} to {result.vds_range[1]:.3f} V, {result.points} points, "
        f"RMS ln-error {result.rms_log:.4f}",
        f"  on   {data.on_current:.4e} A at |VGS| = |VDS| = {ON_VOLTAGE:g} V",
        f"  off  {data.off_current:.4e} A at VGS = 0, |VDS| = {ON_VOLTAGE:g} V",
        f"  {'reused' if reused else 'stored'} {json_path} and {npz_path}",
    ])


def main(argv=None) -> int:
    parser = Parser(prog="detenta fit", description=__doc__.splitlines()[0])
    parser.add_argument("--dev", required=True, help=f"one of {', '.join(kit.DEVICES)}")
    parser.add_argument("--vdd", required=True, help="drain voltages LO:HI or LO:HI:STEP in V (step 0.05)")
    parser.add_argument("--corner", default="tt", help=f"process, one of {', '.join(kit.SECTIONS)}")
    parser.add_argument("--w", type=float, default=1.0, help="width in um (of the data device with --stack)")
    parser.add_argument("--l", type=float, default=0.15, help="length in um")
    parser.add_argument("--stack", action="store_true", help="two devices in series, the equivalent inverter")
    parser.add_argument("--build-dir", default="build")
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        supply = parse_supply(args.vdd)
        bench = check_bench(Bench(args.dev, args.w, args.l, args.stack))
        kit.section(args.corner)
    except (InputError, kit.KitError) as error:
        print(f"detenta fit: {error}", file=sys.stderr)
        return 2

    build_dir = Path(args.build_dir)
    try:
        reused = stored_result(bench, args.corner, supply, build_dir) is not None
        result = load_or_fit_many([bench], args.corner, supply, build_dir)[0]
        data = load_sweep(bench.device, args.corner, bench.w, bench.l, bench.stack, build_dir)
    except (kit.KitError, spice.SpiceError, FitError) as error:
        print(f"detenta fit: {error}", file=sys.stderr)
        return 1
    print(report(result, data, *paths(bench, args.corner, build_dir), reused))
    return 0


if __name__ == "__main__":
    sys.exit(main())
