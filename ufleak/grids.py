import json
import math

from . import paths


class GridError(ValueError):
    pass


class MissingGrid(GridError):
    pass


def grid_path(cell_name):
    return paths.ROOT / "cells" / "grids" / f"{cell_name}.json"


def read_grid(cell, corner):
    """Committed index grid of a cell at a corner, in seconds and farads."""
    path = grid_path(cell.name)
    command = f'make grids CORNERS={corner.name} CELLS={cell.name}'
    if not path.is_file():
        raise MissingGrid(f"{paths.relative(path)}: no committed grid for {cell.name}; {command} refines one "
                          f"from the kit's grid")
    try:
        data = json.loads(path.read_text())
        corners = data["corners"]
        if data.get("cell") != cell.name:
            raise GridError(f"{paths.relative(path)}: a grid of {data.get('cell')!r}, not of {cell.name}")
        if corner.name not in corners:
            raise MissingGrid(f"{paths.relative(path)}: no committed grid for {corner.name}; {command} refines one "
                              f"from the kit's grid")
        entry = corners[corner.name]
        grid = {"index_1": [value * 1e-9 for value in entry["input_transition_ns"]],
                "index_2": [value * 1e-12 for value in entry["load_pf"]]}
    except GridError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise GridError(f"{paths.relative(path)}: no usable grid for {corner.name} ({error})") from None
    for name, values in grid.items():
        if len(values) < 2 or not all(0 < low < high for low, high in zip(values, values[1:])) \
                or not all(math.isfinite(value) for value in values):
            raise GridError(f"{paths.relative(path)}: {corner.name} {name} is not a rising list of positive, "
                            f"finite values")
    return grid


def still_missing(cell, corner):
    """The centres that the last recorded check of the committed grid still misses after the
    last refinement pass, as the refinement wrote them; empty for a finished grid."""
    path = grid_path(cell.name)
    read_grid(cell, corner)
    try:
        checks = json.loads(path.read_text())["corners"][corner.name]["checks"]
        last = checks[-1]
        left, misses = last.get("left", []), last["misses"]
    except (KeyError, IndexError, TypeError, AttributeError, ValueError) as error:
        raise GridError(f"{paths.relative(path)}: {corner.name} has no usable checks ({error})") from None
    # A malformed count is refused on its own, because the message below sends the reader to make grids
    if isinstance(misses, bool) or not isinstance(misses, int) or misses < 0:
        raise GridError(f"{paths.relative(path)}: {corner.name} records misses = {misses!r} in its last check, "
                        f"not a count of centres")
    if isinstance(left, list) and not all(isinstance(centre, str) for centre in left):
        raise GridError(f"{paths.relative(path)}: {corner.name} lists {left!r} as left in its last check, "
                        f"not the names of centres")
    if not isinstance(left, list) or len(left) != misses:
        raise GridError(f"{paths.relative(path)}: {corner.name} records {misses!r} centre misses in its last check "
                        f"and {len(left) if isinstance(left, list) else left!r} left, so its refinement stopped "
                        f"before the last pass; make grids CORNERS={corner.name} CELLS={cell.name} goes on from it")
    return left


def energy_checked(cell, corner):
    """Whether the last recorded check of the committed grid compared the energy tables at the
    grid-cell centres, as `make grids` has done since it records `energy` in each check."""
    path = grid_path(cell.name)
    read_grid(cell, corner)
    try:
        flag = json.loads(path.read_text())["corners"][corner.name]["checks"][-1].get("energy", False)
    except (KeyError, IndexError, TypeError, AttributeError, ValueError) as error:
        raise GridError(f"{paths.relative(path)}: {corner.name} has no usable checks ({error})") from None
    if not isinstance(flag, bool):
        raise GridError(f"{paths.relative(path)}: {corner.name} records energy = {flag!r} in its last check, "
                        f"not true or false")
    return flag


def write_grid(cell, refined):
    """Merge refined grids, {corner: (grid, history)}, into the cell's grid file."""
    path = grid_path(cell.name)
    data = json.loads(path.read_text()) if path.is_file() else {}
    data["generated_by"] = ("python3 -m ufleak refine: the committed grid, or the kit grid of the cell's "
                            "grid cell where none is committed, refined at grid-cell centres to 2.5% or "
                            "1 ps on delay and slew and 2.5% or 0.1 fJ on energy; not for editing")
    data["cell"] = cell.name
    data["grid_cell"] = cell.grid_cell
    corners = data.setdefault("corners", {})
    for corner_name, (grid, history) in refined.items():
        corners[corner_name] = {"input_transition_ns": [round(value * 1e9, 9) for value in grid["index_1"]],
                                "load_pf": [round(value * 1e12, 9) for value in grid["index_2"]],
                                "checks": history}
    data["corners"] = dict(sorted(corners.items()))
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)
