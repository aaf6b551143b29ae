import math
import re
import string
from pathlib import Path

from . import cells as cellmod


DECKS = Path(__file__).resolve().parent / "decks"


class DeckError(ValueError):
    pass


def hold_step(largest, spacing):
    """The longest time step up to largest of which spacing is a whole number.

    The sources of a deck change only at multiples of spacing while the levels are held before
    the edge. ngspice stopped with "Timestep too small" where its time points came within 0.1 fs
    of such a breakpoint (timing decks of nand3_1 at ss_n40C_1v60, ufl_ebuf_1 at ff_n40C_1v95
    and o22ai_1 at ff_100C_1v95). A deck gives this step as both the print step and the largest
    step of its tran, so ngspice starts at a hundredth of it and doubles, its time points lie
    0.28 of a step past the step grid, and after each breakpoint half a step past it."""
    return spacing / math.ceil(spacing / largest)


_LONE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")


def fill(name, **values):
    """Text of a template in ufleak/decks with every placeholder filled.

    Lines are filled one at a time so that an error names its line. A line
    holding only a placeholder whose value is empty is left out, so an empty
    list of lines leaves no blank line in the deck."""
    path = DECKS / name
    named = set()
    text = []
    for number, line in enumerate(path.read_text().splitlines(keepends=True), 1):
        template = string.Template(line)
        lone = _LONE.fullmatch(line.strip())
        try:
            filled = template.substitute(values)
        except KeyError as error:
            raise DeckError(f"{path}, line {number}: no value for ${error.args[0]}") from None
        except ValueError:
            raise DeckError(f"{path}, line {number}: a $ that starts no placeholder "
                            f"(a dollar sign is written $$)") from None
        named.update(template.get_identifiers())
        if not (lone and values[lone.group(1) or lone.group(2)] == ""):
            text.append(filled)
    unused = sorted(set(values) - named)
    if unused:
        raise DeckError(f"{path}: no placeholder for {', '.join('$' + key for key in unused)}")
    return "".join(text)


def node(prefix, pin):
    return f"{prefix}_{pin.lower()}"


def instance(cell, name="xdut", local=None, subckt=None):
    """The cell's instance line, rails on rail_* nodes and signals on pin_* nodes.

    With local, the rails and outputs go on nodes of that prefix instead (copy0_vpwr,
    copy0_y), so that copies of a cell can share the input nodes."""
    for port in cell.ports:
        if port.lower() in ("gnd", "0"):
            raise cellmod.CellError(f"{cell.name}: port {port} would be node 0 in ngspice")
    connections = []
    for port in cell.ports:
        if local and (port in cellmod.RAILS or port in cell.outputs):
            connections.append(node(local, port))
        else:
            connections.append(node("rail", port) if port in cellmod.RAILS else node("pin", port))
    return f"{name} {' '.join(connections)} {subckt or cell.name}"
