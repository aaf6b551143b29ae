import math
from dataclasses import dataclass, field

from . import cells as cellmod
from . import surface

BALANCE_PERCENT = 1.0
BALANCE_FLOOR = 1e-15               # A
STATE_PERCENT = 5.0
STATE_FLOOR = 1e-12                 # A
TEMP_RANGE = (-40.0, 125.0)


@dataclass
class Result:
    name: str
    rows: list = field(default_factory=list)        # (item, figure text, passed)
    key: str = ""                   # signoff/pending key under which a miss may be listed
    listed: str | None = None       # the reason of that row, once the miss is listed

    def add(self, item, text, passed):
        self.rows.append((item, text, bool(passed)))

    @property
    def passed(self):
        return bool(self.rows) and all(row[2] for row in self.rows)

    def failures(self):
        return [row for row in self.rows if not row[2]]


# STATES EXACTLY ONCE

def states_once(cell, whens):
    """Every reachable input vector of the cell appears exactly once among the when strings."""
    result = Result(f"states {cell.name}")
    seen = {}
    for when in whens:
        try:
            vector = cellmod.parse_when(when, cell.inputs)
        except cellmod.CellError as error:
            result.add(when, str(error), False)
            continue
        seen[vector] = seen.get(vector, 0) + 1
    for state in cellmod.states(cell):
        count = seen.pop(state.values, 0)
        label = state.when + (" (high impedance)" if state.high_z else "")
        result.add(label, f"{count} group(s)", count == 1)
    for vector, count in seen.items():
        result.add(str(vector), f"{count} group(s) of no state", False)
    return result


# WEIGHTED VALUE

def weighted_between(cell_name, values, weighted):
    """The probability-weighted cell value lies between the least and greatest state value."""
    result = Result(f"weighted {cell_name}")
    numbers = list(values)
    if not numbers:
        result.add(cell_name, "no state values", False)
        return result
    finite = all(math.isfinite(value) for value in [*numbers, weighted])
    least, greatest = min(numbers), max(numbers)
    passed = finite and least <= weighted <= greatest
    result.add(cell_name, f"{weighted:.6g} within [{least:.6g}, {greatest:.6g}]", passed)
    return result


# SUPPLY BALANCE

def balance_error(rails, when=""):
    """Error and bound of one state's balance. A held output's current is counted on the
    side it flows, with the supplies where its source feeds the cell and with the grounds
    where the cell feeds the source, so the bound scales with the current through the cell."""
    supply = rails["VPWR"] + rails["VPB"]
    ground = rails["VGND"] + rails["VNB"]
    output = cellmod.split_key(when)[1] if when else None
    if output is not None:
        held = rails[output]
        supply += max(held, 0.0)
        ground -= min(held, 0.0)
    return abs(supply - ground), max(BALANCE_PERCENT / 100 * max(abs(supply), abs(ground)), BALANCE_FLOOR)


def supply_balance(label, points):
    """VPWR+VPB against VGND+VNB at every simulated point and state, a held output's
    current included; the worst is reported."""
    result = Result(f"balance {label}")
    worst = None
    count = 0
    for point in points:
        for when, rails in point["states"].items():
            error, bound = balance_error(rails, when)
            count += 1
            ratio = error / bound if math.isfinite(error) else math.inf
            if not ratio <= 1:
                result.add(f"{when} at {point['vdd']:g} V {point['temp']:g} C k {point['k']:g}",
                           f"{error:.3g} A against {bound:.3g} A", False)
            if worst is None or not ratio <= worst[0]:
                worst = (ratio, when, point)
    if worst is None:
        result.add(label, "no simulated point", False)
    else:
        result.add("worst", f"{worst[0]:.3g} of the bound ({worst[1]}, {count} state-points)",
                   worst[0] <= 1)
    return result


# WRITTEN TEMPERATURES

def temperature(label, value):
    result = Result(f"temperature {label}")
    passed = math.isfinite(value) and TEMP_RANGE[0] <= value <= TEMP_RANGE[1]
    result.add(label, f"{value:g} C", passed)
    return result


# STATE AGAINST SIMULATION

def compare_states(label, pairs):
    """pairs: (item, measured amperes, modelled amperes); 5% or 1 pA, NaN fails."""
    result = Result(label)
    if not pairs:
        result.add(label, "nothing to compare", False)
    for item, measured, modelled in pairs:
        ratio = surface.ratio_to_bound(measured, modelled, STATE_PERCENT, STATE_FLOOR)
        passed = surface.within(measured, modelled, STATE_PERCENT, STATE_FLOOR)
        result.add(item, f"ngspice {measured:.4g} A, model {modelled:.4g} A, "
                         f"{ratio:.3g} of the bound", passed)
    return result


def worst_ratio(pairs):
    ratios = [surface.ratio_to_bound(measured, modelled, STATE_PERCENT, STATE_FLOOR)
              for _, measured, modelled in pairs]
    return max(ratios) if ratios else math.inf


# LISTED MISSES

def mark_listed(results, rows):
    """A failing result whose key stands in signoff/pending becomes a listed miss. A passing
    one whose key still stands there fails, because a row under which nothing fails must go."""
    for result in results:
        if not result.key:
            continue
        reason = next((text for key, text in rows if key == result.key), None)
        if reason is None:
            continue
        if result.passed:
            result.add(result.key, "passes, but signoff/pending still lists it; remove the row", False)
        else:
            result.listed = reason
    return [result for result in results if not result.passed and result.listed is None]


# REPORT

def markdown(results, skipped=()):
    """The results as a table, and below it a Skipped section of (check, reason) if any."""
    lines = ["| check | item | figure | verdict |", "|---|---|---|---|"]
    for result in results:
        for item, text, passed in result.rows:
            verdict = "pass" if passed else "listed miss (signoff/pending)" if result.listed else "FAIL"
            lines.append(f"| {result.name} | {item} | {text} | {verdict} |")
    if skipped:
        lines += ["", "## Skipped", "", "These checks did not run, so they neither pass nor fail.", "",
                  "| check | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in skipped]
    return "\n".join(lines) + "\n"
