import hashlib
import json
import os
import re
import subprocess
import time
from functools import lru_cache
from pathlib import Path

import joblib

from . import paths

# Every deck sets these as .option cards, which survive reset. ngspice's
# defaults (gmin 1e-12 S, abstol 1 pA) are larger than most leakage currents.
OPTIONS = "gmin=1e-18 abstol=1e-16"

# Delay decks take abstol 1e-15. At 1e-16 ngspice stops some delay points with "timestep too
# small" on an input source's branch (see the README for the points tried).
DELAY_OPTIONS = "gmin=1e-18 abstol=1e-15"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR = re.compile(r"^\s*(error|.*\berror:)|could not find a valid modelname|"
                   r"singular matrix|timestep too small|no convergence", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def model_library(pdk=None):
    library = paths.model_library(pdk)
    if not library.exists():
        raise SimulationError(f"no model library {library}")
    return library


def header(process, title, pdk=None):
    library = model_library(pdk)
    return (f"* {title}\n"
            f".lib \"{library}\" {process}\n"
            f".option {OPTIONS}\n")


# CACHE KEY

def _included(path, section, seen):
    text = path.read_text(errors="replace")
    if section:
        match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl",
                          text, flags=re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"{path}: no section {section}")
        text = match.group(1)
    for match in re.finditer(r"^\s*\.(include|lib)\s+\"?([^\"\s]+)\"?(?:\s+(\S+))?",
                             text, flags=re.M | re.I):
        target = (path.parent / match.group(2)).resolve()
        inner = match.group(3) if match.group(1).lower() == "lib" else None
        if (target, inner) not in seen:
            seen.add((target, inner))
            _included(target, inner, seen)


@lru_cache(maxsize=None)
def model_digest(process, pdk=None):
    """SHA-256 over every model file a process section includes."""
    library = paths.model_library(pdk).resolve()
    seen = {(library, process)}
    _included(library, process, seen)
    digest = hashlib.sha256()
    for path in sorted({path for path, _ in seen}):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    return hashlib.sha256(result.stdout.encode()).hexdigest()


def cache_key(deck, process):
    parts = [hashlib.sha256(deck.encode()).hexdigest(), model_digest(process), ngspice_version()]
    return hashlib.sha256("/".join(parts).encode()).hexdigest()


# OUTPUT

PRINTED = re.compile(r"^([vi]\([^)]*\)|[a-z_]+)\s*=\s*(\S+)\s*$")


def printed_blocks(log, marker, label):
    """Printed values grouped under each echoed marker line ('@point 3 state 1').

    The key of a block is the tuple of integers on its marker line."""
    blocks = {}
    current = None
    for line in log.splitlines():
        if line.startswith(marker + " "):
            current = tuple(int(word) for word in line.split()[1:] if word.lstrip("-").isdigit())
            if current in blocks:
                raise SimulationError(f"{label}: {line.strip()} printed twice")
            blocks[current] = {}
            continue
        match = PRINTED.match(line.strip())
        if match and current is not None:
            try:
                blocks[current][match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{label}: '{line.strip()}' does not parse") from None
    return blocks


# RUNNING

def run_ngspice(deck, run_dir, label, timeout=1800):
    """Run one batch deck in its own folder and return its output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        # stderr joins stdout, so that an error sits after the marker of the analysis it broke
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{label}: ngspice did not finish in {timeout} s") from error
    log = result.stdout
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{label}: ngspice exited with {result.returncode} "
                              f"{_place(log, len(log))}(see {run_dir}/ngspice.log)")
    match = ERROR.search(log)
    if match:
        line = log[match.start():].lstrip().splitlines()[0]
        raise SimulationError(f"{label}: ngspice says '{line.strip()}' {_place(log, match.start())}"
                              f"(see {run_dir}/ngspice.log)")
    return log


def _place(log, position):
    """Where in a deck's sequence of analyses an error came, from the markers echoed before it."""
    markers = [line for line in log[:position].splitlines() if line.startswith("@")]
    return f"in the analysis after '{markers[-1]}' " if markers else "before the first analysis "


def _simulate(key, deck, run_dir, label):
    return run_ngspice(deck, run_dir, label)


_memory = None


def memory():
    global _memory
    if _memory is None:
        _memory = joblib.Memory(paths.BUILD / "cache", verbose=0)
    return _memory


class Job:
    """One ngspice session: a deck, the parser of its output and its run folder name."""

    def __init__(self, name, deck, process, parser, label):
        self.name = name
        self.deck = deck
        self.process = process
        self.parser = parser
        self.label = label


def execute(job):
    """Run a job, or take its output from the cache, and parse it.

    The cache holds ngspice's output only. A run that fails is never stored,
    and an output that does not parse is taken out again before the error
    is raised."""
    cached = memory().cache(_simulate, ignore=["run_dir", "label"])
    run_dir = paths.BUILD / "runs" / job.name
    stored = cached.call_and_shelve(cache_key(job.deck, job.process), job.deck, run_dir, job.label)
    try:
        result = job.parser(stored.get(), job.label)
    except Exception:
        stored.clear()
        raise
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "result.json").write_text(json.dumps(result, indent=1))
    return result


def workers():
    return int(os.environ.get("UFLEAK_JOBS", len(os.sched_getaffinity(0))))


def run_jobs(jobs, quiet=False):
    """Run jobs in a joblib pool, one ngspice thread each, and return results in order."""
    jobs = list(jobs)
    if not jobs:
        return []
    start = time.monotonic()
    results = [None] * len(jobs)
    pool = joblib.Parallel(n_jobs=min(workers(), len(jobs)), return_as="generator_unordered")
    calls = (joblib.delayed(_indexed)(index, job) for index, job in enumerate(jobs))
    for done, (index, result) in enumerate(pool(calls), 1):
        results[index] = result
        if not quiet:
            print(f"  {done} of {len(jobs)} jobs done, {time.monotonic() - start:.1f} s", flush=True)
    return results


def _indexed(index, job):
    return index, execute(job)
