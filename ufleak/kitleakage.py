import math
from typing import NamedTuple

from . import cells as cellmod
from . import checks, corners, kitlib, liberty, paths

# Not an accuracy bound: a unit or sense error in the comparison moves a state by 1000 or more
FACTOR = 10.0


class Chosen(NamedTuple):
    corner: object                  # corners.Corner
    cell: object                    # cells.Cell
    library: object                 # path of the checked library that gives our states
    states: list                    # (when, our watts) in file order


class Section(NamedTuple):
    cell_name: str
    corner: object                  # corners.Corner
    library: object
    rows: list                      # (when, our watts, kit watts)
    temp: float                     # C, of the off currents
    vds: float                      # V, of the off currents
    off: list                       # (flavour, W/L, amperes)


def kit_path(corner_name):
    """The kit's plain Liberty of a corner. A name with a suffix, such as the ccsnoise
    libraries carry, is refused, because those tables are not the plain ones."""
    if not corners.NAME.fullmatch(corner_name):
        raise ValueError(f"'{corner_name}' is not a corner name (PROCESS_TEMPC_VvMM)")
    return paths.kit_liberty_dir() / f"{paths.cell_library_dir().name}__{corner_name}.lib"


def kit_states(cell_name, corner_name):
    return kitlib.cell_leakage(kit_path(corner_name), cell_name)


def vt_temperature(temp, swept_temps):
    """The VT sweep temperature nearest a corner's, the lower one on a tie."""
    return min(swept_temps, key=lambda swept: (abs(swept - temp), swept))


# CHOICE OF LIBRARIES

def choose(cells, libraries):
    """What the kit leakage check compares among libraries of (corner, set name, path).

    Returns (chosen, skipped, failed). chosen holds one Chosen per corner and kit-reference cell,
    from the first library holding the cell with the ufleak set ahead of the others. skipped holds
    (check, reason) of each corner left uncompared, or a single one for the whole check when
    nothing is compared and nothing failed. failed holds a failing Result per unreadable library."""
    references = [cell for cell in cells if cell.kit_reference]
    by_corner = {}
    for corner, name, path in libraries:
        by_corner.setdefault(corner.name, (corner, []))[1].append((name, path))

    chosen, skipped, failed, read = [], [], [], {}
    for corner, held in by_corner.values():
        kit = kit_path(corner.name)
        if not kit.is_file():
            skipped.append((f"kit leakage {corner.name}",
                            f"the kit ships no Liberty at {corner.name} ({kit.name} is not in {kit.parent})"))
            continue
        found = 0
        for cell in references:
            for name, path in sorted(held, key=lambda entry: entry[0] != "ufleak"):
                if path not in read:
                    try:
                        read[path] = liberty.read_leakage(path)["cells"]
                    except ValueError as error:
                        read[path] = None
                        failed.append(checks.Result(f"kit leakage {corner.name}"))
                        failed[-1].add(paths.relative(path), str(error), False)
                if read[path] is not None and cell.name in read[path]:
                    chosen.append(Chosen(corner, cell, path, list(read[path][cell.name]["states"])))
                    found += 1
                    break
        if not found and not any(read[path] is None for _, path in held if path in read):
            skipped.append((f"kit leakage {corner.name}",
                            f"no checked library at {corner.name} holds a cell with kit_reference = true"))

    if not chosen and not failed:
        shipped_none = [name.removeprefix("kit leakage ") for name, reason in skipped
                        if reason.startswith("the kit ships no Liberty")]
        reason = "no checked library holds a cell with kit_reference = true at a corner the kit ships a Liberty for"
        if not references:
            reason = "no chosen cell has kit_reference = true"
        elif shipped_none:
            reason += f", and the kit ships none at {', '.join(shipped_none)}"
        skipped = [("kit leakage", reason)]
    return chosen, skipped, failed


# COMPARISON

def pairs(cell, ours, kit, corner_name):
    """(when, our watts, kit watts) per state of the cell, matched by input vector.

    ours and kit hold (when, watts) pairs or map when strings to watts; a state that either
    side lacks gets NaN."""
    def by_vector(states, source):
        found = {}
        for when, watts in (states.items() if isinstance(states, dict) else states):
            try:
                vector = cellmod.parse_when(when, cell.inputs)
            except cellmod.CellError as error:
                raise ValueError(f"{source}: {cell.name}: {error}") from None
            if vector in found:
                raise ValueError(f"{source}: {cell.name} gives the state of {when} twice")
            found[vector] = watts
        return found

    ours_by = by_vector(ours, f"our {corner_name} library")
    kit_by = by_vector(kit, paths.relative(kit_path(corner_name)))
    return [(state.when, ours_by.get(state.values, math.nan), kit_by.get(state.values, math.nan))
            for state in cellmod.states(cell)]


def check(cell_name, corner_name, rows):
    """Every state within a factor of 10 of the kit's value, either way; NaN and zero fail."""
    result = checks.Result(f"kit leakage {cell_name} {corner_name}",
                           key=f"plan:check:kit_leakage:{cell_name}/{corner_name}")
    if not rows:
        result.add(cell_name, "no state to compare", False)
    for when, ours, kit in rows:
        ratio = ours / kit if kit > 0 else math.nan
        result.add(when, f"{ours * 1e12:.4g} pW against the kit's {kit * 1e12:.4g} pW, ratio {ratio:.3g}",
                   1 / FACTOR <= ratio <= FACTOR)
    return result


# REPORT

def report(sections, checked=None, skipped=()):
    """Markdown of the Section list, with the (check, reason) of each corner left uncompared.
    checked names the corners of the run, by default those of the sections."""
    checked = checked or list(dict.fromkeys(section.corner.name for section in sections))
    lines = ["# Leakage against the kit's tables", "",
             f"Made by `make check` at {', '.join(checked) or 'no corner'}. Each state of our library at a "
             f"corner is compared with the kit's shipped Liberty of the same corner, read in its own "
             f"leakage_power_unit. The kit's values come from other models than the installed ones, "
             f"so this is a reference and not an accuracy bound. The check only asks for a factor of "
             f"{FACTOR:g} either way, which catches a unit or sense error in the comparison itself. "
             f"Off currents are single-device source currents at VGS = 0 from `make vt`, at the corner's "
             f"process and at the swept temperature nearest the corner's.", ""]
    if not sections:
        lines += ["No checked library holds a cell with kit_reference = true at a corner the kit ships.", ""]
    for section in sections:
        corner = section.corner
        lines += [f"## {section.cell_name} at {corner.name}", "",
                  f"Ours from {paths.relative(section.library)}, the kit's from {kit_path(corner.name).name}.", "",
                  f"Off currents at {corner.process}, {section.temp:g} C and VDS = {section.vds:g} V: "
                  + ", ".join(f"{flavour} {size} {amperes * 1e15:.4g} fA" for flavour, size, amperes in section.off)
                  + ".", "",
                  "| state | ours (pW) | kit (pW) | ours over kit |", "|---|---|---|---|"]
        for when, ours, kit in section.rows:
            ratio = ours / kit if kit > 0 else math.nan
            lines.append(f"| {when} | {ours * 1e12:.4g} | {kit * 1e12:.4g} | {ratio:.3g} |")
        lines.append("")
    if skipped:
        lines += ["## Not compared", "", "| check | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in skipped]
        lines.append("")
    return "\n".join(lines)
