import functools
import itertools
import math
import re
import string
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import spice
from .corners import check_point

DECKS = Path(__file__).resolve().parent / "decks"

# DESIGN FACTORS

VDD = (1.60, 1.95)
BANDS = ((-40.0, 1.25), (1.25, 42.5), (42.5, 83.75), (83.75, 125.0))
K = (1.0, 1.0667)
VALIDATION_SEED = 20261219
INTERIOR_POINTS = 12


def decode(coded, band):
    """Physical (vdd, temp, k) of a coded point in a temperature band."""
    x_vdd, x_temp, x_k = coded
    low, high = BANDS[band]

    # Rounded so that ngspice's six printed digits echo the value exactly
    return (round(_scale(x_vdd, *VDD), 4), round(_scale(x_temp, low, high), 3),
            round(_scale(x_k, *K), 5))


def encode(vdd, temp, k, band):
    low, high = BANDS[band]
    return (_unscale(vdd, *VDD), _unscale(temp, low, high), _unscale(k, *K))


def _scale(x, low, high):
    return (low + high) / 2 + x * (high - low) / 2


def _unscale(value, low, high):
    return (value - (low + high) / 2) / ((high - low) / 2)


def band_of(temp):
    for band, (low, high) in enumerate(BANDS):
        if low <= temp <= high:
            return band
    raise ValueError(f"temperature {temp:g} C lies in no band")


def box_behnken():
    """The three-factor Box-Behnken layout: 12 edge midpoints and one centre point."""
    points = []
    for pair in itertools.combinations(range(3), 2):
        for signs in itertools.product((-1, 1), repeat=2):
            point = [0, 0, 0]
            point[pair[0]], point[pair[1]] = signs
            points.append(tuple(point))
    points.append((0, 0, 0))
    return points


def design_points():
    return [(band, decode(coded, band)) for band in range(len(BANDS)) for coded in box_behnken()]


def validation_points(corners=()):
    """Unseen points: cube vertices and seeded interior points per band, and written corners."""
    rng = np.random.default_rng(VALIDATION_SEED)
    points = []
    for band in range(len(BANDS)):
        for coded in itertools.product((-1, 1), repeat=3):
            points.append(("vertex", band, decode(coded, band)))
        for coded in rng.uniform(-1, 1, size=(INTERIOR_POINTS, 3)):
            points.append(("interior", band, decode(tuple(coded), band)))
    for corner in corners:
        points.append((f"corner {corner.name}", band_of(corner.temp), (corner.vdd, corner.temp, 1.0)))
    return points


# DECK

class DeckError(ValueError):
    pass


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


def instance(cell):
    """The cell's instance line, rails on rail_* nodes and signals on pin_* nodes."""
    for port in cell.ports:
        if port.lower() in ("gnd", "0"):
            raise cellmod.CellError(f"{cell.name}: port {port} would be node 0 in ngspice")
    connections = [node("rail", port) if port in cellmod.RAILS else node("pin", port)
                   for port in cell.ports]
    return f"xdut {' '.join(connections)} {cell.name}"


def _number(value):
    return f"{value:.9g}"


def deck(cell, process, points, title="leakage", floating=False):
    """A leakage deck: one session, one op per state at each point.

    points is a list of (vdd, temp, k). Per point the length factor is set
    first by alterparam and reset, because reset restores the netlist's
    temperature and source values, then temperature and every source.
    A three-state output is tied through rhold to its own source vhold."""
    variants = cellmod.variants(cell, floating)
    xdut = instance(cell)
    sources = [f"vin_{pin.lower()} {node('pin', pin)} 0 dc 0" for pin in cell.inputs]
    pins = " ".join(f"v({node('pin', pin)})" for pin in cell.inputs)
    hold, probes = "", ""
    if cell.three_state:
        output = node("pin", cell.outputs[0])
        hold = fill("leakage_hold.sp", output=output).rstrip("\n")
        probes = f" v({output}) v(node_hold) i(vhold)"
    blocks = []
    for index, (vdd, temp, k) in enumerate(points):
        runs = []
        for number, variant in enumerate(variants):
            levels = [f"alter vin_{pin.lower()} dc={_number(vdd * level)}" for pin, level in variant.state.values]
            holding = ""
            if cell.three_state and variant.hold is None:
                holding = fill("leakage_free.sp").rstrip("\n")
            elif cell.three_state:
                holding = fill("leakage_held.sp", level=_number(vdd * variant.hold)).rstrip("\n")
            runs.append(fill("leakage_state.sp", levels="\n".join(levels), hold=holding, index=index,
                             number=number, pins=pins, probes=probes).rstrip("\n"))
        blocks.append(fill("leakage_point.sp", k=_number(k), temp=_number(temp), vdd=_number(vdd),
                           states="\n".join(runs)).rstrip("\n"))
    return fill("leakage.sp", title=title, cell=cell.name, process=process,
                library=spice.model_library(), options=spice.OPTIONS,
                netlist=cellmod.scaled_netlist(cell).rstrip(), instance=xdut,
                sources="\n".join(sources), hold=hold, points="\n".join(blocks))


# PARSER

def parse(log, label, cell_inputs, points, whens, tolerance=2e-6):
    """Rail currents per point and state, after checking every echoed condition.

    whens holds the state keys of the deck. Currents are returned as drawn from
    VPWR and VPB and as returned to VGND and VNB, so a positive number is the
    normal direction. A held output's current is returned as fed into the cell
    by its hold source, under the output's pin name."""
    blocks = spice.printed_blocks(log, "@point", label)
    results = []
    for index, (vdd, temp, k) in enumerate(points):
        states = {}
        for number, when in enumerate(whens):
            where = f"{label}, state {when}, point {index} (VDD {vdd:g} V, {temp:g} C, k {k:g})"
            values = blocks.get((index, number))
            if values is None:
                raise spice.SimulationError(f"{where}: no operating point printed")
            vector, output, hold = cellmod.split_key(when)
            levels = dict(cellmod.parse_when(vector, cell_inputs))
            expected = {"v(echo_temp)": temp, "v(echo_k)": k,
                        "v(rail_vpwr)": vdd, "v(rail_vpb)": vdd, "v(rail_vgnd)": 0.0, "v(rail_vnb)": 0.0}
            expected.update({f"v(pin_{pin.lower()})": vdd * level for pin, level in levels.items()})
            if output is not None:
                expected.update({"v(node_hold)": vdd * hold, f"v({node('pin', output)})": vdd * hold})
            for name, want in expected.items():
                if name not in values:
                    raise spice.SimulationError(f"{where}: {name} missing from the output")
                got = values[name]
                if not math.isclose(got, want, rel_tol=tolerance, abs_tol=tolerance):
                    raise spice.SimulationError(f"{where}: echoed {name} = {got:g}, intended {want:g}")
            rails = {}
            for rail in cellmod.RAILS:
                name = f"i(v{rail.lower()})"
                if name not in values or not math.isfinite(values[name]):
                    raise spice.SimulationError(f"{where}: {name} missing or not finite")
                sign = -1.0 if rail in ("VPWR", "VPB") else 1.0
                rails[rail] = sign * values[name]
            if output is not None:
                if "i(vhold)" not in values or not math.isfinite(values["i(vhold)"]):
                    raise spice.SimulationError(f"{where}: i(vhold) missing or not finite")
                rails[output] = -values["i(vhold)"]
            states[when] = rails
        results.append({"vdd": vdd, "temp": temp, "k": k, "states": states})
    return results


def job(cell, process, points, name, title="leakage", floating=False):
    whens = [variant.key for variant in cellmod.variants(cell, floating)]
    points = [tuple(float(value) for value in point) for point in points]
    for vdd, temp, k in points:
        check_point(vdd, temp, k, where=f"{cell.name} {title}")
    parser = functools.partial(parse, cell_inputs=tuple(cell.inputs), points=tuple(points),
                               whens=tuple(whens))
    return spice.Job(name, deck(cell, process, points, title, floating), process, parser,
                     f"{cell.name} {title} {process}")
