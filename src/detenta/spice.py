"""ngspice in batch mode."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

NGSPICE = "ngspice"

# ngspice exits with 0 after many of these, so the output is read as well
ERROR_LINE = re.compile(
    r"^\s*error"
    r"|could not find a valid modelname"
    r"|no such vector"
    r"|no such command"
    r"|is not available or has zero length"
    r"|^\s*fatal|fatal error"
    r"|simulation interrupted"
    r"|simulation\(s\) aborted"
    r"|^\s*doanalyses:"
    r"|timestep too small"
    r"|^\s*meas.*failed",
    re.IGNORECASE,
)
THREADS_LINE = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def one_thread(deck: str) -> str:
    """The deck with `set num_threads=1` at the top of its .control section."""
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise SpiceError("the deck has no .control section, so its thread count can't be set")
    end = next((i for i, line in enumerate(lines) if line.strip().lower() == ".endc" and i > starts[0]), len(lines))
    threads = [THREADS_LINE.match(line) for line in lines[starts[0] + 1:end]]
    counts = {match.group(1) for match in threads if match}
    if counts - {"1"}:
        asked = ",".join(sorted(counts))
        raise SpiceError(f"the deck asks for num_threads={asked}, but every ngspice process runs one thread")
    if not counts:
        lines.insert(starts[0] + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def run(deck: str, folder: Path, timeout: float = 600) -> str:
    """Run deck as folder/deck.sp with `ngspice -b` and return its stdout and stderr, also kept in deck.log."""
    folder = Path(folder)
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(one_thread(deck))
    try:
        result = subprocess.run([NGSPICE, "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice took more than {timeout:g} s on {path}") from error
    output = result.stdout
    (folder / "deck.log").write_text(output)
    # the title line comes back as "Circuit: <title>" and may hold any word
    errors = [line.strip() for line in output.splitlines()
              if ERROR_LINE.search(line) and not line.startswith("Circuit:")]
    if errors:
        shown = "\n  ".join(errors[:10])
        raise SpiceError(f"ngspice reported errors on {path} (exit {result.returncode}):\n  {shown}")
    if result.returncode != 0:
        tail = "\n  ".join(output.splitlines()[-10:])
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}:\n  {tail}")
    return output


def read_wrdata(path: Path, columns: int) -> np.ndarray:
    """The rows of an ngspice wrdata file as a (rows, columns) array."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise SpiceError(f"{path}:{number}: {len(words)} columns where {columns} were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{path}:{number}: a value is not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return np.array(rows)
