import json

from . import grids, interpolate, kitlib, paths, records, timing


# STARTING GRIDS

def start_grid(cell, corner):
    """The grid that refinement starts from, and the checks already recorded for it: the
    committed grid of the cell at the corner where its file holds one, else the kit grid of
    its grid cell with no checks."""
    path = grids.grid_path(cell.name)
    if path.is_file():
        try:
            entry = json.loads(path.read_text())["corners"].get(corner.name)
            checks = None if entry is None else list(entry["checks"])
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise grids.GridError(f"{path}: not a grid file ({error})") from None
        if checks is not None:
            return grids.read_grid(cell, corner), checks
    return kit_grid(cell, corner), []


def kit_grid(cell, corner):
    """The kit's own index grid of the cell's grid cell at the nearest shipped corner."""
    shipped = kitlib.nearest_shipped(corner)
    index_grids = kitlib.cell_grids(shipped, cell.grid_cell)["timing"]
    delay = [grid for (_, _, name), grid in index_grids.items() if kitlib.table_name(name) in timing.TABLES]
    if not delay:
        raise timing.TimingError(f"{shipped}: {cell.grid_cell} has no delay tables")
    first = delay[0]
    for grid in delay[1:]:
        if grid["index_1"] != first["index_1"] or grid["index_2"] != first["index_2"]:
            raise timing.TimingError(f"{shipped}: {cell.grid_cell} tables have unequal grids")
    scale = kitlib.time_scale_seconds(kitlib.read_header(shipped)["time_unit"])
    capacitance = kitlib.capacitance_scale_farads(kitlib.read_header(shipped)["capacitive_load_unit"])
    return {"index_1": [value * scale for value in first["index_1"]],
            "index_2": [value * capacitance for value in first["index_2"]]}


# REFINEMENT

# Refinement passes after the first check, as the design states
PASSES = 6

# Half the own check's relative bound on energy, and its whole absolute floor: a 0.05 fJ floor
# splits grid cells where the energy crosses zero
ENERGY_PERCENT = 2.5
ENERGY_FLOOR = 0.1e-15          # J
BOUNDS = {**{table: (interpolate.PERCENT, interpolate.FLOOR) for table in timing.TABLES},
          **{table: (ENERGY_PERCENT, ENERGY_FLOOR) for table in timing.POWER}}


def run_refine(cells, corners, passes=PASSES):
    """Check each cell's committed grid at grid-cell centres, refine it where a centre misses,
    and write cells/grids/CELL.json. A corner with no committed grid starts from the kit's.

    Every check simulates each arc on the grid and at every grid-cell centre, and compares
    delay and slew with 2.5% or 1 ps and energy with 2.5% or 0.1 fJ there. A pass adds the
    midpoint of each missed cell's interval on the axis whose curvature explains the miss,
    or on both."""
    index_grids, earlier = {}, {}
    for cell in cells:
        for corner in corners:
            index_grids[(cell.name, corner.name)], earlier[(cell.name, corner.name)] = start_grid(cell, corner)
    history = {key: list(checks) for key, checks in earlier.items()}
    open_keys = set(index_grids)
    for number in range(passes + 1):
        chosen_cells = [cell for cell in cells if any(key[0] == cell.name for key in open_keys)]
        centres = {key: interpolate.centres(grid["index_1"], grid["index_2"]) for key, grid in index_grids.items()}
        extra = {key: [(x1, x2) for _, _, x1, x2 in centres[key]] for key in index_grids}
        work = [(item, jobs) for item, jobs in timing.timing_jobs(chosen_cells, corners, index_grids, "refine", extra)
                if (item[0].name, item[1].name) in open_keys]
        print(f"refine: check {number}, {sum(len(jobs) for _, sides in work for _, jobs in sides)} sessions")
        joined, _ = timing.run_pin_jobs(work)
        misses = {key: [] for key in open_keys}
        for ((cell, corner, pin), _), result in zip(work, joined):
            key = (cell.name, corner.name)
            grid = index_grids[key]
            count = len(grid["index_1"]) * len(grid["index_2"])
            number_of_centres = len(centres[key])
            on_grid = {side: points[:count] + points[count + number_of_centres:] for side, points in result.items()}
            at_centres = {side: points[count:count + number_of_centres] for side, points in result.items()}
            arcs, _ = timing.arc_tables(cell, pin, grid, on_grid)
            simulated = timing.arc_values(cell, pin, at_centres, number_of_centres)
            for tables, (arc, values) in zip(arcs, simulated):
                name = f"{pin}" + (f" {arc.kind}" if arc.kind != "combinational" else "") + (f" when {arc.when}" if arc.when else "")
                for table, flat in values.items():
                    if table in BOUNDS:
                        centre_values = {(i, j): value for (i, j, _, _), value in zip(centres[key], flat)}
                        misses[key] += [(name, table, *miss)
                                        for miss in table_misses(table, grid, tables[table], centre_values)]
        for key in sorted(open_keys):
            found = misses[key]
            worst, _, _ = refinement(found)
            size = [len(index_grids[key]["index_1"]), len(index_grids[key]["index_2"])]
            history[key].append({"check": len(earlier[key]) + number, "size": size, "misses": len(found),
                                 "worst": round(worst, 4), "energy": True})
            if number == 0:
                history[key][-1]["start"] = "committed" if earlier[key] else "kit"
            print(f"refine: {key[0]} {key[1]} {size[0]}x{size[1]}: {len(found)} centre misses, "
                  f"worst {worst:.3g} of half the bound")
            if number == passes and found:
                history[key][-1]["left"] = [f"{pin} {table} cell ({i}, {j}) {ratio:.3g}"
                                            for pin, table, i, j, _, _, ratio, _ in found]
        # Each checked grid is written with its checks before it is refined, so an interrupted
        # run keeps what it has checked, and the next run starts from it
        for cell in chosen_cells:
            grids.write_grid(cell, {corner.name: (index_grids[(cell.name, corner.name)],
                                                   history[(cell.name, corner.name)])
                                    for corner in corners if (cell.name, corner.name) in open_keys})
        for key in sorted(open_keys):
            found = misses[key]
            if not found:
                open_keys.discard(key)
            elif number < passes:
                _, rows, columns = refinement(found)
                index_grids[key]["index_1"], index_grids[key]["index_2"] = interpolate.refined_by_axis(
                    index_grids[key]["index_1"], index_grids[key]["index_2"], rows, columns)
        if not open_keys:
            break
    grid_report(cells)
    return sorted(open_keys)


def table_misses(table, grid, values, centre_values):
    """Centres of one table that miss its bound (BOUNDS), as (i, j, interpolated, simulated,
    ratio, (split index_1, split index_2))."""
    percent, floor = BOUNDS[table]
    found = []
    for miss in interpolate.centre_misses(grid["index_1"], grid["index_2"], values, centre_values, percent, floor):
        i, j, _, value, _ = miss
        bound = max(percent / 100 * abs(value), floor)
        found.append((*miss, interpolate.split_axes(grid["index_1"], grid["index_2"], values, i, j, bound)))
    return found


def refinement(found):
    """Worst ratio to the bound and the index_1 and index_2 intervals to split, from misses
    given as (pin, table, i, j, interpolated, simulated, ratio, (split index_1, split index_2))."""
    worst = 0.0
    rows, columns = set(), set()
    for _, _, i, j, _, _, ratio, (first, second) in found:
        if not ratio <= worst and worst == worst:
            worst = ratio
        if first:
            rows.add(i)
        if second:
            columns.add(j)
    return worst, rows, columns


def grid_report(cells, path=None):
    """build/reports/grids.md from the checks recorded in each committed grid file."""
    lines = ["# Index grid refinement", "",
             "Bilinear interpolation at every grid-cell centre against ngspice, bound 2.5% or 1 ps on "
             "delay and slew (half of signoff's) and 2.5% or 0.1 fJ on energy, as recorded by `python3 -m ufleak refine` in cells/grids/. A run starts "
             "from the committed grid, marked as such in its first check, and the checks above that mark were "
             "made by earlier runs with the decks of their day.", "",
             "| cell | corner | check | tables compared | grid (slews x loads) | centre misses | worst (of the bound) |",
             "|---|---|---|---|---|---|---|"]
    left = []
    for cell in cells:
        data = json.loads(grids.grid_path(cell.name).read_text())
        for corner_name, entry in data["corners"].items():
            for check in entry["checks"]:
                start = f" ({check['start']} grid)" if "start" in check else ""
                compared = "delay, slew, energy" if check.get("energy") else "delay, slew"
                lines.append(f"| {cell.name} | {corner_name} | {check['check']}{start} | {compared} | "
                             f"{check['size'][0]} x {check['size'][1]} | {check['misses']} | {check['worst']:.3g} |")
                left += [f"- {cell.name} {corner_name}: {item}" for item in check.get("left", [])]
    if left:
        lines += ["", "Centres still missing after the last pass (pin, table, cell, ratio to the bound):", ""] + left
    paths.write_text(path or paths.BUILD / "reports" / "grids.md", "\n".join(lines) + "\n")
