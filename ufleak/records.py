import contextlib
import hashlib
import json
import re
from pathlib import Path

from . import cells as cellmod
from . import corners as cornermod
from . import deck, grids, kitlib, paths, spice

KEY = "made_from"

# Step that writes each folder of build/, for the message that refuses a stale file
STEPS = {"leakage": "make leakage", "validation": "make validate", "fit": "make fit",
         "timing": "make timing", "lib": "make lib", "vt": "make vt"}


class StaleError(ValueError):
    pass


# DIGESTS

def digest(data):
    """SHA-256 of text, bytes or JSON-able data (keys sorted, so dict order does not count)."""
    if isinstance(data, str):
        data = data.encode()
    elif not isinstance(data, bytes):
        data = json.dumps(data, sort_keys=True, separators=(",", ":")).encode()
    return hashlib.sha256(data).hexdigest()


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def make(sources, reads=()):
    """A record: the digest of each source by name, and of each file read by its project path."""
    return {"sources": dict(sorted(sources.items())),
            "reads": {paths.relative(path): file_digest(path) for path in sorted(reads)}}


# SOURCES

def cell_sources(cell):
    return {f"cell {cell.name}": digest(cell.info), f"netlist {cell.name}": digest(cell.netlist)}


def model_source(process):
    return {f"models {process}": spice.model_digest(process)}


def probability_source(cell):
    return {f"probabilities {cell.name}": digest(cellmod.state_probabilities(cell))}


def grid_source(cell, corner):
    grid = grids.read_grid(cell, corner)
    return {f"grid {cell.name} {corner.name}": digest({axis: [float(value) for value in values]
                                                      for axis, values in grid.items()})}


def header_source(corner):
    header = kitlib.read_header(kitlib.nearest_shipped(corner))
    return {f"header {corner.name}": digest(json.loads(json.dumps(header, default=str)))}


def deck_source(kind):
    """The deck templates of a step, so that a result simulated from other decks is stale."""
    templates = sorted(deck.DECKS.glob(f"{kind}*.sp"))
    return {f"decks {kind}": digest({path.name: path.read_text() for path in templates})}


def set_source(name, members, corners):
    return {f"set {name}": digest({"cells": list(members), "corners": corners})}


def current(name):
    """The digest a source has now, or None where it no longer exists."""
    kind, _, rest = name.partition(" ")
    words = rest.split()
    if kind in ("cell", "netlist", "probabilities", "grid"):
        try:
            cell = cellmod.load([words[0]], built_only=False)[0]
        except cellmod.CellError:
            return None
        if kind == "probabilities":
            return probability_source(cell)[name]
        if kind == "grid":
            return grid_source(cell, cornermod.parse(words[1]))[name]
        return cell_sources(cell)[name]
    if kind == "models":
        return model_source(words[0])[name]
    if kind == "decks":
        return deck_source(words[0])[name]
    if kind == "header":
        return header_source(cornermod.parse(words[0]))[name]
    if kind == "set":
        sets = cornermod.library_sets(cellmod.load())
        if words[0] not in sets:
            return None
        return set_source(words[0], *sets[words[0]])[name]
    raise StaleError(f"record names '{name}', which is no kind of source")


# WRITING AND READING

LIBERTY_START = "/* made_from: SHA-256 of each input"
LIBERTY_LINE = re.compile(r"^ \* (source|read) (.+) = ([0-9a-f]{64})$")


def liberty_comment(record):
    lines = [LIBERTY_START]
    lines += [f" * source {name} = {value}" for name, value in record["sources"].items()]
    lines += [f" * read {name} = {value}" for name, value in record["reads"].items()]
    return "\n".join(lines + [" */"])


def strip_liberty(text):
    """Liberty text without its record comment."""
    return re.sub(re.escape(LIBERTY_START) + r".*?\n \*/\n", "", text, count=1, flags=re.S)


def read(path):
    """The record of a JSON result or a Liberty file; a file without one is refused."""
    path = Path(path)
    if not path.is_file():
        raise StaleError(f"{paths.relative(path)} is missing; run {step(path)}")
    if path.suffix == ".json":
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise StaleError(f"{paths.relative(path)}:{error.lineno}: not JSON ({error.msg})") from None
        record = data.get(KEY) if isinstance(data, dict) else None
        if not isinstance(record, dict) or set(record) != {"sources", "reads"}:
            raise StaleError(f"{paths.relative(path)} holds no record of its inputs; run {step(path)}")
        return record
    record = {"sources": {}, "reads": {}}
    lines = path.read_text().splitlines()
    try:
        start = lines.index(LIBERTY_START)
    except ValueError:
        raise StaleError(f"{paths.relative(path)} holds no record of its inputs; run {step(path)}") from None
    for number, line in enumerate(lines[start + 1:], start + 2):
        if line == " */":
            return record
        match = LIBERTY_LINE.match(line)
        if not match:
            raise StaleError(f"{paths.relative(path)}:{number}: '{line}' is not a record line")
        record["sources" if match.group(1) == "source" else "reads"][match.group(2)] = match.group(3)
    raise StaleError(f"{paths.relative(path)}: the record comment has no end")


def step(path):
    parts = Path(paths.relative(path)).parts
    if len(parts) > 1 and parts[0] == "build" and parts[1] in STEPS:
        return STEPS[parts[1]]
    return "the step that writes it"


# CHECKING

# Digests of sources shared by every check within one step, because a source
# (a cell's netlist, the kit header) is read by many results and does not change
# while a step runs. Outside a step each check reads its sources afresh.
_step_sources = None


@contextlib.contextmanager
def step_sources():
    global _step_sources
    _step_sources = {}
    try:
        yield
    finally:
        _step_sources = None


def check(path):
    """Refuse a file whose record no longer matches the inputs it names, or any file it read."""
    _Checker().check(Path(path))


def stale(path):
    """The reason a file is stale, or None where its record matches."""
    try:
        check(path)
    except StaleError as error:
        return str(error)
    return None


class _Checker:
    def __init__(self):
        self.sources = _step_sources if _step_sources is not None else {}
        self.done = set()

    def source(self, name):
        if name not in self.sources:
            self.sources[name] = current(name)
        return self.sources[name]

    def check(self, path):
        key = path.resolve()
        if key in self.done:
            return
        record = read(path)
        where = paths.relative(path)
        for name, value in record["sources"].items():
            now = self.source(name)
            if now is None:
                raise StaleError(f"{where} was made from {name}, which no longer exists; run {step(path)}")
            if now != value:
                raise StaleError(f"{where} was made from another {name} than today's; run {step(path)}")
        for name, value in record["reads"].items():
            read_path = paths.ROOT / name
            if not read_path.is_file():
                raise StaleError(f"{where} was made from {name}, which is missing; run {step(read_path)}")
            if file_digest(read_path) != value:
                raise StaleError(f"{where} was made from another {name} than today's; run {step(path)}")
            self.check(read_path)
        self.done.add(key)


# RESULT FILES

def write_json(path, data, record):
    paths.write_text(path, json.dumps({**data, KEY: record}, indent=1) + "\n")


def read_json(path):
    """A step's result, after its record of inputs is checked against today's inputs."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run {step(path)} first")
    check(path)
    return json.loads(path.read_text())


def leakage_path(process, cell):
    return paths.BUILD / "leakage" / process / f"{cell}.json"


def validation_path(process, cell):
    return paths.BUILD / "validation" / process / f"{cell}.json"


def fit_path(process, cell):
    return paths.BUILD / "fit" / process / f"{cell}.json"


def timing_path(corner, cell):
    return paths.BUILD / "timing" / corner / f"{cell}.json"


def vt_path(process):
    return paths.BUILD / "vt" / f"{process}.json"


def library_path(corner_name, name="ufleak"):
    return paths.BUILD / "lib" / f"{name}__{corner_name}.lib"


def cell_library_path(corner_name, cell_name):
    return paths.BUILD / "lib" / corner_name / f"{cell_name}.lib"
