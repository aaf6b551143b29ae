import math

from . import cells as cellmod
from . import checks, kitlib, paths

CORNER = "tt_025C_1v80"
# Not an accuracy bound: a unit or sense error in the comparison moves a state by 1000 or more
FACTOR = 10.0


def kit_path():
    return paths.kit_liberty_dir() / f"{paths.cell_library_dir().name}__{CORNER}.lib"


def pairs(cell, ours, kit):
    """(when, our watts, kit watts) per state of the cell, matched by input vector.

    ours and kit map when strings to watts; a state that either side lacks gets NaN."""
    def by_vector(states, source):
        found = {}
        for when, watts in states.items():
            try:
                vector = cellmod.parse_when(when, cell.inputs)
            except cellmod.CellError as error:
                raise ValueError(f"{source}: {cell.name}: {error}") from None
            if vector in found:
                raise ValueError(f"{source}: {cell.name} gives the state of {when} twice")
            found[vector] = watts
        return found

    ours_by, kit_by = by_vector(ours, "our library"), by_vector(kit, paths.relative(kit_path()))
    return [(state.when, ours_by.get(state.values, math.nan), kit_by.get(state.values, math.nan))
            for state in cellmod.states(cell)]


def check(cell_name, rows):
    """Every state within a factor of 10 of the kit's value, either way; NaN and zero fail."""
    result = checks.Result(f"kit leakage {cell_name}", key=f"plan:check:kit_leakage:{cell_name}")
    if not rows:
        result.add(cell_name, "no state to compare", False)
    for when, ours, kit in rows:
        ratio = ours / kit if kit > 0 else math.nan
        result.add(when, f"{ours * 1e12:.4g} pW against the kit's {kit * 1e12:.4g} pW, ratio {ratio:.3g}",
                   1 / FACTOR <= ratio <= FACTOR)
    return result


def report(sections):
    """Markdown of (cell name, rows, off currents as [(flavour, W/L, amperes)]) sections."""
    lines = ["# Leakage against the kit's tables", "",
             f"Made by `make check` at {CORNER}. Each state of our {CORNER} library against the kit's shipped "
             f"{CORNER} Liberty, read in its "
             f"own leakage_power_unit. The kit's values come from other models than the installed ones, "
             f"so this is a reference and not an accuracy bound. The check only asks for a factor of "
             f"{FACTOR:g} either way, which catches a unit or sense error in the comparison itself. "
             f"Off currents are single-device source currents at VGS = 0 and VDS = 1.8 V, tt and 25 C, "
             f"from `make vt`.", ""]
    if not sections:
        lines.append("No built cell has kit_reference = true.")
    for cell_name, rows, off in sections:
        lines += [f"## {cell_name}", "",
                  "Off currents: " + ", ".join(f"{flavour} {size} {amperes * 1e15:.4g} fA"
                                               for flavour, size, amperes in off) + ".", "",
                  "| state | ours (pW) | kit (pW) | ours over kit |", "|---|---|---|---|"]
        for when, ours, kit in rows:
            ratio = ours / kit if kit > 0 else math.nan
            lines.append(f"| {when} | {ours * 1e12:.4g} | {kit * 1e12:.4g} | {ratio:.3g} |")
        lines.append("")
    return "\n".join(lines)


def kit_states(cell_name):
    return kitlib.cell_leakage(kit_path(), cell_name)
