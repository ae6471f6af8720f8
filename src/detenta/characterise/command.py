"""detenta lib: characterise the extracted cells of the library at one corner."""

import argparse
import concurrent.futures
import concurrent.futures.process
import dataclasses
import hashlib
import multiprocessing
import multiprocessing.util
import os
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from detenta import kit, spice
from detenta.characterise import bench, flop, latch, library, plan, pulse, result, search
from detenta.mc import workers_here

KINDS = {"latch": latch, "pulse": pulse, "flop": flop}
# the kind of each cell that the characteriser knows
CELLS = {"dlp_1": "latch", "pgen_1": "pulse", "tap_1": "tap", "dftspc_1": "flop"}
CONFIG = "signoff/detenta.toml"


class RunError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise library.InputError(message)


@dataclass(frozen=True)
class Job:
    plan: plan.Plan
    task: str
    args: tuple
    folder: str
    label: str


# one bench per deck in each worker, kept for the worker's later jobs
_benches = {}


def close_benches():
    for found in _benches.values():
        found.close()
    _benches.clear()


def _bench(job: Job) -> bench.Bench:
    key = hashlib.sha256(job.plan.deck.encode()).hexdigest()
    found = _benches.get(key)
    if found is not None and found.session.process.poll() is not None:
        found.close()
        found = None
    if found is None:
        if not _benches:
            multiprocessing.util.Finalize(None, close_benches, exitpriority=10)
        folder = Path(job.folder) / f"{job.plan.cell}-{os.getpid()}-{len(_benches)}"
        found = _benches[key] = bench.Bench(job.plan.deck, folder, KINDS[job.plan.kind].PINS, job.plan.vdd)
    return found


def one_line(error: Exception) -> str:
    """The error's first line, and the first line it introduces with a colon."""
    lines = [line.strip() for line in str(error).splitlines() if line.strip()] or [type(error).__name__]
    if lines[0].endswith(":") and len(lines) > 1:
        return f"{lines[0]} {lines[1]}"
    return lines[0]


def execute(job: Job):
    """(result, transients, seconds) of one job, in whichever process runs it."""
    start = time.perf_counter()
    try:
        runner = _bench(job)
        before = runner.transients
        found = getattr(KINDS[job.plan.kind], job.task)(runner, job.plan, *job.args)
    except (spice.SpiceError, bench.BenchError, search.SearchError) as error:
        raise RunError(f"{job.plan.cell} {job.label}: {one_line(error)}") from None
    return found, runner.transients - before, time.perf_counter() - start


class Runner:
    """A process pool, or the calling process alone for one worker."""

    def __init__(self, workers: int):
        self.pool = None
        if workers > 1:
            self.pool = concurrent.futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"))

    def submit(self, job: Job) -> concurrent.futures.Future:
        if self.pool is not None:
            return self.pool.submit(execute, job)
        future = concurrent.futures.Future()
        try:
            future.set_result(execute(job))
        except RunError as error:
            future.set_exception(error)
        return future

    def close(self, cancel: bool = False):
        if self.pool is not None:
            self.pool.shutdown(wait=True, cancel_futures=cancel)
        close_benches()


class Progress:
    """One line on stderr for each finished table."""

    def __init__(self, corner: str, stream=sys.stderr):
        self.corner, self.stream, self.start = corner, stream, time.perf_counter()

    def __call__(self, job: Job, transients: int, seconds: float, done: int, total: int):
        elapsed = time.perf_counter() - self.start
        self.stream.write(f"detenta lib {self.corner}: {job.plan.cell} {job.label}, {transients} transients "
                          f"in {seconds:.1f} s ({done}/{total} for the cell, {elapsed:.0f} s)\n")
        self.stream.flush()


def slew_text(seconds: float) -> str:
    return f"{seconds * 1e9:g} ns"


def run(plans: dict, wanted, runner: Runner, folder: Path, progress) -> dict:
    """Every job of the wanted cells; returns {cell: {"inputs", "rows", "later"}}.

    Every cell's capacitance is measured, since the load axis follows the
    largest input of the library.
    """
    found = {cell: {"rows": {}, "later": {}} for cell in plans}
    totals = {cell: 1 + len(each.slews) * (cell in wanted) for cell, each in plans.items()}
    counts = dict.fromkeys(plans, 0)
    pending = {}

    def submit(cell, key, task, args, label):
        job = Job(plans[cell], task, args, str(folder), label)
        pending[runner.submit(job)] = (cell, key, job)

    def wait_all():
        while pending:
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                cell, key, job = pending.pop(future)
                value, transients, seconds = future.result()
                counts[cell] += 1
                progress(job, transients, seconds, counts[cell], totals[cell])
                yield cell, key, value

    # capacitance first, since every cell's load axis follows the largest input
    for cell in plans:
        submit(cell, "inputs", "inputs", (), "capacitance and leakage")
    for cell, _, value in wait_all():
        found[cell]["inputs"] = value
    largest = max(farads for cell in plans for edges in found[cell]["inputs"]["capacitance"].values()
                  for farads in edges.values())
    try:
        loads = plan.load_axis(largest)
    except ValueError as error:
        raise RunError(str(error)) from None
    for cell in plans:
        plans[cell] = dataclasses.replace(plans[cell], loads=loads)

    # rows of the cells in turn, so that every cell's later jobs are ready at about the same time
    timed = [cell for cell in plans if cell in wanted]
    for index in range(max((len(plans[cell].slews) for cell in timed), default=0)):
        for cell in timed:
            if index < len(plans[cell].slews):
                submit(cell, ("row", index), "delays", (index,), f"delay row at {slew_text(plans[cell].slews[index])}")
    for cell, key, value in wait_all():
        if key[0] == "row":
            found[cell]["rows"][key[1]] = value
            if len(found[cell]["rows"]) == len(plans[cell].slews):
                rows = [found[cell]["rows"][index] for index in range(len(plans[cell].slews))]
                found[cell]["rows"] = rows
                jobs = KINDS[plans[cell].kind].later(plans[cell], rows)
                totals[cell] += len(jobs)
                for later_key, task, args in jobs:
                    submit(cell, later_key, task, args, label(plans[cell], later_key, args))
        else:
            found[cell]["later"][key] = value
    return found


def label(each, key, args) -> str:
    if key[0] == "constraints":
        (data, related), (i, j) = each.pins.inputs, key[1:]
        return (f"setup and hold at {data} {slew_text(each.constraint_slews[i])}, "
                f"{related} {slew_text(each.constraint_slews[j])}")
    return " ".join(["pulse width", *key[1:], f"at {slew_text(args[1])}"])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog="detenta lib", description=__doc__)
    parser.add_argument("--corner", required=True, help="a corner of the sign-off configuration")
    parser.add_argument("--cells", nargs="+", help="cells to write (default: every cell of the library)")
    parser.add_argument("--out-dir", help="default: build/lib/CORNER/cells")
    parser.add_argument("--workers", type=int, default=workers_here())
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--netlists", default="build/extracted", help="where signoff extract writes CELL.spice")
    try:
        args = parser.parse_args(argv)
        if args.workers <= 0:
            raise library.InputError(f"--workers must be at least 1, not {args.workers}")
        found = library.read_library(Path(args.config))
        corner = library.corner(found, args.corner)
        section = kit.section(corner.process)
        models = kit.combined_lib()
        unknown = [cell for cell in args.cells or [] if cell not in found.cells]
        if unknown:
            raise library.InputError(f"{', '.join(unknown)} is not a cell of the library ({', '.join(found.cells)})")
        plans, headers = {}, {}
        for cell in found.cells:
            kind = CELLS.get(cell)
            if kind is None:
                raise library.InputError(f"there is no characterisation for {cell} (known: {', '.join(CELLS)})")
            path = Path(args.netlists) / f"{cell}.spice"
            netlist = library.read_netlist(path, cell)
            area = library.area(Path(found.lef.format(cell=cell)), cell)
            headers[cell] = (str(path), area, kind)
            if kind in KINDS:
                text = bench.deck(f"* detenta lib: {cell} at {corner.name}", [f'.lib "{models}" {section}'],
                                  netlist.text, cell, netlist.ports, KINDS[kind].PINS, corner.vdd, corner.temp)
                plans[cell] = plan.Plan(cell, kind, corner, text, KINDS[kind].PINS)
    except (library.InputError, kit.KitError, bench.BenchError) as error:
        print(f"detenta lib: {error}", file=sys.stderr)
        return 2

    out_dir = Path(args.out_dir or f"build/lib/{corner.name}/cells")
    work = Path(f"build/lib/{corner.name}/work")
    work.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run-", dir=work))
    start = time.perf_counter()
    wanted = args.cells or list(headers)
    runner = Runner(min(args.workers, sum(len(each.slews) for each in plans.values())))
    try:
        found = run(plans, wanted, runner, folder, Progress(corner.name))
    except (RunError, concurrent.futures.process.BrokenProcessPool) as error:
        runner.close(cancel=True)
        text = str(error) if isinstance(error, RunError) else f"a worker stopped: {error}"
        print(f"detenta lib: {text} (logs in {folder})", file=sys.stderr)
        return 1
    runner.close()

    results = {}
    for cell in wanted:
        netlist, area, kind = headers[cell]
        data = result.header(cell, corner, netlist, area, kind)
        if kind in KINDS:
            results[cell] = KINDS[kind].assemble(plans[cell], data, found[cell])
        else:
            results[cell] = data | {"inputs": {}, "outputs": {}, "leakage": [], "arcs": [], "input_power": [],
                                    "constraints": []}
    for path in result.write(results, out_dir):
        print(f"wrote {path}")
    print(f"{len(results)} cells at {corner.name} in {time.perf_counter() - start:.0f} s on {args.workers} workers")
    shutil.rmtree(folder)
    return 0
