import hashlib
import json
import os
import pickle
import re
import struct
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

# An op that needed gmin or source stepping, or fell back to a transient op, is refused: ngspice
# exits 0 from a transient op whose currents can be far off (25 copies of o22ai_1 at tt, -24 C).
STEPPING = r"gmin stepping|source stepping|transient op"
ERROR = re.compile(r"^\s*(error|.*\berror:)|could not find a valid modelname|"
                   r"singular matrix|timestep too small|no convergence|" + STEPPING, re.I | re.M)

# A run that exits non-zero can also stop on these lines, which carry no "error"
FATAL = re.compile(rf"{ERROR.pattern}|undefined parameter|expression err|too few parameters|"
                   r"model name is not found", re.I | re.M)

# ngspice names the line of an error as "in line no. 3 from file deck.sp", as "Netlist line no. 3:"
# or as "Error on line 3 or its substitute:". The last two forms give no file name.
NAMED = re.compile(r"\bline no\. (\d+)(?: from file \"?([^\"\s]+))?|^\s*error on line (\d+)", re.I)
HEADING = re.compile(r"^\s*error on line \d+", re.I)

# What a truncated or garbled output.pkl raises from MemorizedResult.get() under joblib 1.6
CORRUPT = (EOFError, IndexError, KeyError, struct.error, pickle.UnpicklingError)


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


# SIZES

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
SIZE = re.compile(r"^([wl])=(.*)$", re.I)


def expression_sizes(deck):
    """(line number, card) of every device card above .control whose W or L is not a plain number.

    ngspice evaluates a size in braces, quotes or a parameter name with its parameter code,
    which puts a 1 um sky130 device in the width bin below the one the plain number selects."""
    cards = []
    for number, line in enumerate(deck.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        elif line.strip().lower().startswith(".control"):
            break
        else:
            cards.append((number, line))
    found = []
    for number, card in cards:
        words = re.sub(r"\s*=\s*", "=", card).split()
        if not words or words[0][0].lower() not in "xm":
            continue
        for word in words[1:]:
            size = SIZE.match(word)
            if size and not NUMBER.fullmatch(size.group(2)):
                found.append((number, " ".join(card.split())))
                break
    return found


# CACHE KEY

# The section word of an include is matched within its own line. With \s a newline would let
# the next .include pass for the section word, and that file would drop out of the walk.
INCLUDE = re.compile(r'^[ \t]*\.(inc(?:lude)?|lib)[ \t]+"?([^"\s]+)"?(?:[ \t]+(\S+))?', re.M | re.I)


def _included(path, section, seen, texts=None):
    """Walk the includes of a file, or of one .lib section of it, adding (file, section) to seen
    and, where texts is a list, the text read from each."""
    text = path.read_text(errors="replace")
    if section:
        match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl",
                          text, flags=re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"{path}: no section {section}")
        text = match.group(1)
    if texts is not None:
        texts.append((path, text))
    for kind, name, inner in INCLUDE.findall(text):
        target = (path.parent / name).resolve()
        inner = inner if kind.lower() == "lib" and inner else None
        if (target, inner) not in seen:
            seen.add((target, inner))
            _included(target, inner, seen, texts)


@lru_cache(maxsize=None)
def model_texts(process, pdk=None):
    """(file, text) of every file and section that a process section of the model library reads."""
    library = paths.model_library(pdk).resolve()
    texts = []
    _included(library, process, {(library, process)}, texts)
    return tuple(texts)


@lru_cache(maxsize=None)
def model_digest(process, pdk=None):
    """SHA-256 over every model file a process section includes."""
    digest = hashlib.sha256()
    for path in sorted({path for path, _ in model_texts(process, pdk)}):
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

PRINTED = re.compile(r"^([vi]\([^)]*\)|[a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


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
    _empty(run_dir)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # stderr joins stdout, so that an error sits after the marker of the analysis it broke. This
    # needs stdout line-buffered, because a full buffer reaches the pipe after the stderr lines.
    command = ["stdbuf", "-oL", "ngspice", "-b", "deck.sp"]
    try:
        result = subprocess.run(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{label}: ngspice did not finish in {timeout} s") from error
    log = result.stdout
    (run_dir / "ngspice.log").write_text(log)

    problem = _problem(log, deck, result.returncode)
    if problem:
        raise SimulationError(f"{label}: {problem}(see {run_dir}/ngspice.log)")
    return log


def _empty(run_dir):
    """Create a run folder or delete the files in it.

    Subfolders stay, because they are the run folders of other jobs (test/dr1 below test)."""
    runs = (paths.BUILD / "runs").resolve()
    folder = Path(run_dir).resolve()
    if runs not in folder.parents:
        raise SimulationError(f"{run_dir} is not below {runs}, so it is not emptied for a run")
    folder.mkdir(parents=True, exist_ok=True)
    for entry in folder.iterdir():
        if entry.is_symlink() or not entry.is_dir():
            entry.unlink()


# ERRORS

def _problem(log, deck, returncode):
    """The start of the message for a failed run, or None for a clean one."""
    lines = log.splitlines()
    index = _first_error(lines, FATAL if returncode else ERROR)
    if index is None:
        return f"ngspice exited with {returncode} {_place(log, len(log))}" if returncode else None
    position = sum(len(line) for line in log.splitlines(keepends=True)[:index])
    said = f"says '{lines[index].strip()}'{_named_line(lines, index, deck)} {_place(log, position)}"
    return f"ngspice exited with {returncode} and {said}" if returncode else f"ngspice {said}"


def _first_error(lines, pattern):
    """Index of the first error line. A heading ('Error on line 3 or its substitute:') counts only
    when no other error line follows, because the reason comes two lines below it."""
    heading = None
    for index, line in enumerate(lines):
        if pattern.search(line):
            if not HEADING.match(line):
                return index
            if heading is None:
                heading = index
    return heading


def _named_line(lines, index, deck):
    """The deck line ngspice names for the error at lines[index], as a message part."""
    before = []
    for line in reversed(lines[max(index - 2, 0):index]):
        if not line.strip():
            break
        before.append(line)
    after = []
    for line in lines[index + 1:index + 4]:
        if not line.strip():
            break
        after.append(line)
    block = before[::-1] + [lines[index]] + after
    deck_lines = deck.splitlines()

    # by number, nearest the error line first
    for line in before + [lines[index]] + after:
        match = NAMED.search(line)
        if not match:
            continue
        number = int(match.group(1) or match.group(3))
        source = match.group(2)
        if source and source != "deck.sp":
            return f" at line {number} of {source}"
        card = _card(deck_lines, number)
        if source:
            return f" at deck line {number} '{card}'" if card else f" at deck line {number}"
        if card is None or not _agrees(card, block):
            return f" at line {number} of a file the deck includes"
        return f" at deck line {number} '{card}'"

    # by quoting the card, which can come after a blank line ("Check line .subckt sub p n")
    nearby = before + lines[index:index + 5]
    quoted = [number for number, card in _netlist_cards(deck_lines)
              if any(_quotes(line, card) for line in nearby)]
    if len(quoted) == 1:
        return f" at deck line {quoted[0]} '{_card(deck_lines, quoted[0])}'"
    return ""


def _card(deck_lines, number):
    """Deck line number (from 1) with its continuation lines, or None past the deck's end."""
    if not 1 <= number <= len(deck_lines):
        return None
    parts = [deck_lines[number - 1].strip()]
    for line in deck_lines[number:]:
        if not line.startswith("+"):
            break
        parts.append(line.strip())
    return " ".join(parts)


def _netlist_cards(deck_lines):
    for number, line in enumerate(deck_lines[1:], 2):
        line = line.strip()
        if line.lower().startswith(".control"):
            break
        if line and not line.startswith(("*", "+")):
            yield number, _card(deck_lines, number)


def _quotes(line, card):
    """Whether a log line ends with a card, quoted as ngspice does (lower case, continuations joined)."""
    card = " ".join(re.sub(r"\s\+", " ", card).lower().split())
    line = " ".join(line.lower().split())
    return line == card or line.endswith(" " + card)


def _agrees(card, block):
    """Whether a card numbered without a file name holds what the error names.

    ngspice numbers lines of included files the same way, so the number alone
    does not tell a deck line from a line of the kit library."""
    text = "\n".join(block)
    match = re.search(r"undefined parameter \[([^\]]+)\]|expression err: *(.+)", text, re.I)
    if match:
        subject = match.group(1) or match.group(2)
    else:
        match = re.search(r"^\s*error on line \d+ or its substitute:\s*\n\s*(\S+)", text, re.I | re.M)
        if not match:
            return True
        # "d.x1.d1 a 0 nomodel" for device d1 of a subcircuit instance x1
        subject = match.group(1).split(".")[-1]
    return "".join(subject.lower().split()) in "".join(card.lower().split())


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
        expressions = expression_sizes(deck)
        if expressions:
            number, card = expressions[0]
            raise SimulationError(f"{label}: deck line {number} '{card}' gives a size that is not a plain number, "
                                  f"so ngspice would evaluate it and could pick another model bin")
        self.name = name
        self.deck = deck
        self.process = process
        self.parser = parser
        self.label = label


def execute(job):
    """Run a job, or take its output from the cache, and parse it.

    The cache holds ngspice's output only. A run that fails is never stored,
    an entry that does not load is dropped and the deck run again, and an
    output that does not parse is taken out again before the error is raised."""
    run_dir = paths.BUILD / "runs" / job.name
    _empty(run_dir)
    cached = memory().cache(_simulate, ignore=["run_dir", "label"])
    arguments = (cache_key(job.deck, job.process), job.deck, run_dir, job.label)
    stored = cached.call_and_shelve(*arguments)
    try:
        log = stored.get()
    except CORRUPT:
        stored.clear()
        print(f"{job.label} ({job.name}): dropped a corrupt cache entry, running the deck again",
              flush=True)
        stored = cached.call_and_shelve(*arguments)
        log = stored.get()

    # a cache hit leaves the folder as a run would
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "deck.sp").write_text(job.deck)
    (run_dir / "ngspice.log").write_text(log)

    # A log stored before a rule was added is judged by today's rules too
    try:
        problem = _problem(log, job.deck, 0)
        if problem:
            raise SimulationError(f"{job.label}: {problem}(see {run_dir}/ngspice.log)")
        result = job.parser(log, job.label)
    except Exception:
        stored.clear()
        raise
    partial = run_dir / "result.json.partial"
    partial.write_text(json.dumps(result, indent=1))
    partial.replace(run_dir / "result.json")
    return result


def workers():
    return int(os.environ.get("UFLEAK_JOBS", len(os.sched_getaffinity(0))))


def run_jobs(jobs, quiet=False, step=""):
    """Run jobs in a joblib pool, one ngspice thread each, and return results in order.
    Unless quiet, a progress line is printed as each job ends, led by step if given."""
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
            line = progress(done, len(jobs), time.monotonic() - start)
            print(f"  {step}: {line}" if step else f"  {line}", flush=True)
    return results


def _indexed(index, job):
    return index, execute(job)


# PROGRESS

def time_left(elapsed, done, total):
    """Seconds left if the jobs still queued take the mean time of those done; None before the first."""
    if done <= 0:
        return None
    return elapsed / done * (total - done)


def duration(seconds):
    if seconds < 120:
        return f"{seconds:.0f} s"
    if seconds < 7200:
        return f"{seconds / 60:.0f} min"
    return f"{seconds / 3600:.1f} h"


def progress(done, total, elapsed):
    line = f"{done} of {total} jobs done, {elapsed:.1f} s"
    left = time_left(elapsed, done, total)
    if left is not None and done < total:
        line += f", about {duration(left)} left"
    return line
