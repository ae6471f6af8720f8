"""ngspice in batch mode, and in pipe mode for a session of many runs."""

import itertools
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
PROMPT_LINE = re.compile(r"^ngspice \d+ -> ")
VALUE_LINE = re.compile(r"^\S.*?\s=\s+(\S+)$")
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
    errors = error_lines(output)
    if errors:
        shown = "\n  ".join(errors[:10])
        raise SpiceError(f"ngspice reported errors on {path} (exit {result.returncode}):\n  {shown}")
    if result.returncode != 0:
        tail = "\n  ".join(output.splitlines()[-10:])
        raise SpiceError(f"ngspice exited with {result.returncode} on {path}:\n  {tail}")
    return output


def error_lines(output: str) -> list[str]:
    # the title line comes back as "Circuit: <title>" and may hold any word
    return [line.strip() for line in output.splitlines()
            if ERROR_LINE.search(line) and not line.startswith("Circuit:")]


class Session:
    """One interactive ngspice process in pipe mode, holding one circuit.

    Each command is followed by an echo of a marker, and its output is read up
    to that marker, so an error line belongs to the command that printed it.
    """

    def __init__(self, deck: str, folder: Path):
        if shutil.which(NGSPICE) is None:
            raise SpiceError(f"{NGSPICE} is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / "deck.sp"
        self.path.write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        self.markers = itertools.count()
        self.process = subprocess.Popen([NGSPICE, "-p", self.path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)
        self.command("set num_threads=1")

    def command(self, *lines: str) -> str:
        """Run the lines and return what ngspice printed, or raise on an error line."""
        marker = f"@@detenta-{next(self.markers)}@@"
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SpiceError(f"ngspice in {self.folder} has stopped: {error}") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SpiceError(f"ngspice in {self.folder} stopped during: {'; '.join(lines)}")
            if line.strip() == marker:
                break
            if not PROMPT_LINE.match(line):
                output.append(line)
        text = "".join(output)
        self.log.write(text)
        errors = error_lines(text)
        if errors:
            shown = "\n  ".join(errors[:10])
            raise SpiceError(f"ngspice reported errors in {self.folder} on {'; '.join(lines)}:\n  {shown}")
        return text

    def values(self, *names: str) -> list[float]:
        """Scalar vectors or expressions, read with print in one exchange."""
        text = self.command(*(f"print {name}" for name in names))
        found = [match.group(1) for match in (VALUE_LINE.match(line.strip()) for line in text.splitlines()) if match]
        if len(found) != len(names):
            raise SpiceError(f"ngspice in {self.folder} printed {len(found)} values for {len(names)} names "
                             f"({', '.join(names)}): {text.strip()!r}")
        numbers = []
        for name, word in zip(names, found):
            try:
                number = float(word)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise SpiceError(f"ngspice in {self.folder} gave no number for {name}: {word!r}")
            numbers.append(number)
        return numbers

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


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
