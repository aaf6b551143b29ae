import itertools
import math

import numpy as np

from . import cells as cellmod


FLOOR = 1e-15                       # A, applied before the log


class FitError(ValueError):
    pass


def terms(coded):
    """The ten terms of a full quadratic in three coded factors."""
    x1, x2, x3 = np.asarray(coded, dtype=float).T
    return np.column_stack([np.ones_like(x1), x1, x2, x3, x1 * x1, x2 * x2, x3 * x3,
                            x1 * x2, x1 * x3, x2 * x3])


def fit_rail(coded, currents):
    """Least-squares quadratic in log current, with the 1 fA floor.

    Returns (coefficients or None when the rail is dropped, floored count)."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise FitError("a rail current is missing or not finite")
    floored = currents < FLOOR
    if floored.all():
        return None, int(floored.sum())
    logs = np.log(np.maximum(currents, FLOOR))
    coefficients, *_ = np.linalg.lstsq(terms(coded), logs, rcond=None)
    if not np.all(np.isfinite(coefficients)):
        raise FitError("a fitted coefficient is not finite")
    return coefficients.tolist(), int(floored.sum())


def fit(data):
    """Surfaces of every state and rail in every band from one design run.

    A held output is fitted like a rail."""
    whens = list(data["points"][0]["states"])
    terminals = {}
    for when in whens:
        output = cellmod.split_key(when)[1]
        terminals[when] = cellmod.RAILS + ((output,) if output else ())
    for number, point in enumerate(data["points"]):
        for when in whens:
            found = point["states"].get(when)
            if found is None or set(found) != set(terminals[when]):
                raise FitError(f"design point {number}: state {when} has rails "
                               f"{', '.join(found or []) or 'none'}, not {', '.join(terminals[when])}")
    bands = []
    for band in range(len(BANDS)):
        chosen = [point for point in data["points"] if point["band"] == band]
        if len(chosen) < 10:
            raise FitError(f"band {band} has {len(chosen)} design points, fewer than ten terms")
        coded = [encode(point["vdd"], point["temp"], point["k"], band) for point in chosen]
        states = {}
        for when in whens:
            rails = {}
            for rail in terminals[when]:
                currents = [point["states"][when][rail] for point in chosen]
                coefficients, floored = fit_rail(coded, currents)
                rails[rail] = {"coefficients": coefficients, "floored": floored,
                               "dropped": coefficients is None}
            states[when] = rails
        bands.append({"band": band, "range": list(BANDS[band]), "states": states})
    return {"cell": data["cell"], "process": data["process"], "bands": bands}


def predict_rail(model, when, rail, vdd, temp, k=1.0):
    band = band_of(temp)
    entry = model["bands"][band]["states"][when][rail]
    if entry["dropped"]:
        return 0.0
    with np.errstate(over="ignore"):
        exponent = terms([encode(vdd, temp, k, band)]) @ np.asarray(entry["coefficients"])
        value = float(np.exp(exponent)[0])
    if not math.isfinite(value):
        raise FitError(f"{model['cell']} {when} {rail}: prediction at {vdd:g} V, {temp:g} C, "
                       f"k {k:g} is not finite")
    return value


def predict(model, when, vdd, temp, k=1.0):
    """Leakage power over VDD of one state: the current into every terminal at VDD,
    which is VPWR and VPB and an output held at VDD."""
    return sum(predict_rail(model, when, rail, vdd, temp, k) for rail in cellmod.supply_terminals(when))


def drawn(when, rails):
    """The same sum from simulated rail currents; a held output without its current is refused."""
    terminals = cellmod.supply_terminals(when)
    missing = [terminal for terminal in terminals if terminal not in rails]
    if missing:
        raise KeyError(f"state {when} has no current for {', '.join(missing)}")
    return sum(rails[terminal] for terminal in terminals)


def within(measured, modelled, percent=5.0, floor=1e-12):
    """True when two currents agree within percent or the absolute floor; NaN fails."""
    error = abs(modelled - measured)
    bound = max(percent / 100 * abs(measured), floor)
    return bool(error <= bound)


def ratio_to_bound(measured, modelled, percent=5.0, floor=1e-12):
    error = abs(modelled - measured)
    ratio = error / max(percent / 100 * abs(measured), floor)
    return ratio if math.isfinite(ratio) else math.inf


# DESIGN FACTORS

VDD = (1.60, 1.95)


BANDS = ((-40.0, 1.25), (1.25, 42.5), (42.5, 83.75), (83.75, 125.0))


K = (1.0, 1.0667)


VALIDATION_SEED = 20261219


# Length factors of the interior validation points: fixed levels that are not design levels, so
# that a validation session holds six copies of the cell with the vertices' 1.0 and 1.0667.
VALIDATION_K = (1.011, 1.022, 1.044, 1.056)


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
    """Unseen points: cube vertices and seeded interior points per band, and written corners.

    An interior point takes its VDD and temperature from the seeded draw and its length factor
    from VALIDATION_K, so that each lies off every design point."""
    rng = np.random.default_rng(VALIDATION_SEED)
    points = []
    for band in range(len(BANDS)):
        for coded in itertools.product((-1, 1), repeat=3):
            points.append(("vertex", band, decode(coded, band)))
        for coded, k in zip(rng.uniform(-1, 1, size=(INTERIOR_POINTS, 2)),
                            rng.choice(VALIDATION_K, size=INTERIOR_POINTS)):
            vdd, temp, _ = decode((*coded, -1), band)
            points.append(("interior", band, (vdd, temp, float(k))))
    for corner in corners:
        points.append((f"corner {corner.name}", band_of(corner.temp), (corner.vdd, corner.temp, 1.0)))
    return points
