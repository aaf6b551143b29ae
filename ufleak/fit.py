import math

from . import cells as cellmod
from . import corners as cornermod
from . import paths, records, report, surface


# FIT

def run_fit(cells, corners):
    for cell in cells:
        for process in cornermod.processes(corners):
            source = records.leakage_path(process, cell.name)
            try:
                model = surface.fit(records.read_json(source))
            except surface.FitError as error:
                raise surface.FitError(f"{paths.relative(source)}: {error}") from None
            records.write_json(records.fit_path(process, cell.name), model,
                       records.make(records.cell_sources(cell), [source]))
            floored = sum(rail["floored"] for band in model["bands"]
                          for state in band["states"].values() for rail in state.values())
            dropped = sum(rail["dropped"] for band in model["bands"]
                          for state in band["states"].values() for rail in state.values())
            print(f"fit: {cell.name} {process}: {floored} floored rail points, {dropped} dropped band rails")


# WRITTEN LEAKAGE

def written_value(values, where="state"):
    """The greatest of a state's variant values; a value that is not finite is refused."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"{where}: variant values {values!r} are not all finite")
    return max(values)


def state_values(cell, model, vdd, temp, k=1.0):
    """{when: {state key: supply current}} from the surfaces, held variants under their when."""
    values = {}
    for variant in cellmod.variants(cell):
        values.setdefault(variant.when, {})[variant.key] = surface.predict(model, variant.key, vdd, temp, k)
    return values


def corner_leakage(cell, corner):
    """State leakage power in watts at a written corner, from the surface at k = 1.

    A high-impedance state takes the greater of its two held variants."""
    model = records.read_json(records.fit_path(corner.process, cell.name))
    return {when: corner.vdd * written_value(held.values(), f"{cell.name} {when} at {corner.name}")
            for when, held in state_values(cell, model, corner.vdd, corner.temp, 1.0).items()}


def run_pareto(cells, corners):
    parts = ["# Leakage states by weighted contribution", ""]
    for corner in corners:
        for cell in cells:
            power = corner_leakage(cell, corner)
            probabilities = cellmod.state_probabilities(cell)
            parts.append(report.pareto(cell.name, corner.name,
                                       {when: probabilities[when] * power[when] for when in power}))
    path = paths.BUILD / "reports" / "pareto.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    paths.write_text(path, "\n".join(parts))
