import math
import os
import queue
import re
import resource
import subprocess
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

# Without the HSPICE-compatible mode ngspice takes minutes over the kit's parameterised subcircuits.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

# ngspice goes on after many of these and still exits 0, so the log is read for them.
ERROR_LINE = re.compile(
    r"(?i)\berror\b|could not find|can't find|cannot find|not found|no such|not available|\bunknown\b"
    r"|\bfatal\b|aborted|timestep too small|unable to")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
SAFE_NAME = re.compile(r"[^A-Za-z0-9_.-]+")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    figures: tuple = ()


@dataclass
class Batch:
    figures: list
    wall_s: float
    cpu_s: float
    workers: int


def run(decks, folder, jobs=None):
    """Runs every deck with ngspice -b, at most jobs at once, and returns their figures in deck order."""
    decks = list(decks)
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SpiceError(f"the number of ngspice workers must be a whole number of 1 or more, not {jobs!r}")
    names = [_file_name(deck.name) for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks of one batch have the same name")
    workers = min(jobs, len(decks)) or 1

    # WORKER FOLDERS
    folders = queue.Queue()
    for index in range(workers):
        worker = Path(folder) / f"worker{index}"
        worker.mkdir(parents=True, exist_ok=True)
        (worker / ".spiceinit").write_text(SPICEINIT)
        folders.put(worker)

    def one(deck, name):
        worker = folders.get()
        try:
            return run_in(deck, worker, name)
        finally:
            folders.put(worker)

    # RUNS
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, deck, name) for deck, name in zip(decks, names)]
        _, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        failed = [future for future in futures if future.done() and not future.cancelled() and future.exception()]
        if failed:
            raise failed[0].exception()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Batch([future.result() for future in futures], time.monotonic() - started, cpu, workers)


def run_in(deck, worker, name=None):
    """One deck in a worker folder that already holds the .spiceinit; the log stays beside the deck."""
    name = name or _file_name(deck.name)
    path = Path(worker) / f"{name}.sp"
    log = Path(worker) / f"{name}.log"
    path.write_text(deck.text if deck.text.endswith("\n") else deck.text + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=worker, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{deck.name}: ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    return read_figures(text, deck, done.returncode, log)


def read_figures(text, deck, returncode=0, log=None):
    where = f"{deck.name}" + (f" (log {log})" if log else "")
    lines = text.splitlines()
    for line in lines:
        if ERROR_LINE.search(line):
            raise SpiceError(f"{where}: ngspice reports '{line.strip()}'")
    if returncode != 0:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
        raise SpiceError(f"{where}: ngspice exited with {returncode}, last line '{last}'")

    # A deck that names its figures gets exactly those; one that names none gets every number printed.
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        number = _number(value)
        if deck.figures and name not in deck.figures or not deck.figures and number is None:
            continue
        if number is None:
            raise SpiceError(f"{where}: cannot read the figure in '{line.strip()}'")
        if name in figures:
            raise SpiceError(f"{where}: {name} is printed twice, the second time as '{line.strip()}'")
        figures[name] = number
    missing = [name for name in deck.figures if name not in figures]
    if missing:
        raise SpiceError(f"{where}: no line '{missing[0]} = number' in the output")
    return figures


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _file_name(name):
    cleaned = SAFE_NAME.sub("_", name).strip("._")
    if not cleaned:
        raise SpiceError(f"the deck name {name!r} gives no file name")
    return cleaned
