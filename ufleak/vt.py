import functools
import math
import re
from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import checks, deck, leakage, paths, records, spice


PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40.0, 25.0, 125.0)
VDD = 1.8                           # V, the drain bias of the saturation sweeps
LINEAR_VDS = 0.05                   # V
STEP = 0.002                        # V, gate step of every sweep
# The sweeps start below VGS = 0, because pfet_01v8_lvt at 125 C and VDS = VDD already passes
# the constant-current level at VGS = 0 (0.91 uA against 0.29 uA at ff).
GATE_FROM = -0.5                    # V
CRITICAL = 100e-9                   # A per square, the constant-current criterion

# The lvt flavours are drawn by no cell, so they are swept at their own least drawn length
LVT = (("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15), ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35))

# A decade that starts under 100 times abstol (1e-16 A) is read from round-off, not from the device
SWING_FLOOR = 1e-14                 # A

# The flavour cross-check is made at tt_025C_1v80
CROSS_PROCESS = "tt"
CROSS_TEMP = 25.0
CROSS_PERCENT = 5.0

# Second simulations
CONSTANT_PERCENT = 2.0
TANGENT_VOLTS = 0.005
MINISET_PERCENT = 10.0
DECADE_PERCENT = 20.0


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Fet:
    name: str
    model: str
    w: float                        # um
    l: float                        # um

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def flavour(self):
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def size(self):
        return f"{self.w:g}/{self.l:g}"


def fets(cells, pairs):
    """Every device size the cells draw, the pull-up size of each flavour cross-check pair at
    both flavours, and the lvt flavours, named d0, d1 ... in that sorted order."""
    sizes = set(cellmod.fets(cells))
    for cell, twin in pairs:
        for model in cellmod.pull_up_models(cell) + cellmod.pull_up_models(twin):
            sizes.add((model, cell.flavour_check["w"], cell.flavour_check["l"]))
    sizes.update(LVT)
    return [Fet(f"d{number}", model, w, l) for number, (model, w, l) in enumerate(sorted(sizes))]


def _number(value):
    return f"{value:.9g}"


# SWEEP DECK

def sweep_plan():
    """(temperature, VDS) of every sweep, in deck order."""
    return [(temp, vds) for temp in TEMPS for vds in (LINEAR_VDS, VDD)]


def _devices(fets_list):
    return "\n".join(deck.fill("vt_device.sp", fet=fet.name, model=fet.model, kind=fet.kind,
                                  w=_number(fet.w), l=_number(fet.l)).rstrip("\n") for fet in fets_list)


def _deck(process, fets_list, title, analyses):
    return deck.fill("vt.sp", title=title, process=process, library=spice.model_library(),
                        options=spice.OPTIONS, devices=_devices(fets_list),
                        width=str(16 * (len(fets_list) + 4) + 40), analyses=analyses)


def sweep_deck(process, fets_list):
    currents = " ".join(f"i(vsource_{fet.name})" for fet in fets_list)
    analyses = [deck.fill("vt_sweep.sp", temp=_number(temp), vds=_number(vds), start=_number(GATE_FROM),
                             vdd=_number(VDD), step=_number(STEP), index=index, currents=currents).rstrip("\n")
                for index, (temp, vds) in enumerate(sweep_plan())]
    return _deck(process, fets_list, "vt sweep", "\n".join(analyses))


def gate_points():
    count = int(round((VDD - GATE_FROM) / STEP))
    return np.round(GATE_FROM + np.arange(count + 1) * STEP, 9)


ROW = re.compile(r"^\d+\t")


def parse_sweeps(log, label, fets_list, plan, tolerance=2e-6):
    """{index: {"vgs": array, device name: source current array}} of every sweep.

    The printed table of each sweep is read by its column names. Every row must
    parse, the rows must run 0 to N-1 over the intended gate voltages, and the
    echoed temperature and drain voltage must be the intended ones."""
    columns = ["index", "v-sweep", "v(echo_temp)", "v(drain_n)"] + [f"i(vsource_{fet.name})" for fet in fets_list]
    blocks, current, header = {}, None, None
    for number, line in enumerate(log.splitlines(), 1):
        if line.startswith("@sweep "):
            words = line.split()
            if len(words) != 2 or not words[1].isdigit():
                raise spice.SimulationError(f"{label}: log line {number} '{line}' is not a sweep marker")
            current = int(words[1])
            if current in blocks:
                raise spice.SimulationError(f"{label}: sweep {current} printed twice")
            blocks[current], header = [], None
            continue
        if current is None:
            continue
        if line.startswith("Index"):
            header = line.lower().split()
            header[0] = "index"
            if header != columns:
                missing = [name for name in columns if name not in header]
                raise spice.SimulationError(f"{label}: log line {number}: sweep {current} prints "
                                            f"{' '.join(header[1:])}" + (f", without {', '.join(missing)}"
                                                                        if missing else ""))
            continue
        if ROW.match(line):
            if header is None:
                raise spice.SimulationError(f"{label}: log line {number}: a row before the column names")
            words = line.split()
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise spice.SimulationError(f"{label}: log line {number} '{line.strip()}' does not parse") from None
            if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
                raise spice.SimulationError(f"{label}: log line {number} '{line.strip()}' does not parse")
            blocks[current].append(values)
    gates = gate_points()
    sweeps = {}
    for index, (temp, vds) in enumerate(plan):
        where = f"{label}, sweep {index} ({temp:g} C, VDS {vds:g} V)"
        rows = blocks.get(index)
        if not rows:
            raise spice.SimulationError(f"{where}: no sweep printed")
        table = np.array(rows)
        if len(table) != len(gates) or not np.array_equal(table[:, 0], np.arange(len(gates))):
            raise spice.SimulationError(f"{where}: {len(table)} rows, not the {len(gates)} "
                                        f"gate points {GATE_FROM:g} to {VDD:g} V")
        for column, want, name in ((1, gates, "gate voltage"), (2, temp, "temperature"), (3, vds, "drain voltage")):
            if not np.allclose(table[:, column], want, rtol=tolerance, atol=tolerance):
                raise spice.SimulationError(f"{where}: echoed {name} differs from the intended one")
        sweep = {"vgs": gates}
        for column, fet in enumerate(fets_list, 4):
            # a PMOS draws its current out of the positive node of vsource, so i() reads negative
            sweep[fet.name] = table[:, column] * (-1.0 if fet.kind == "p" else 1.0)
        sweeps[index] = sweep
    return sweeps


def _parse_sweep_job(log, label, fets_list, plan):
    sweeps = parse_sweeps(log, label, fets_list, plan)
    return [{"temp": temp, "vds": vds, "vgs": sweeps[index]["vgs"].tolist(),
             "currents": {fet.name: sweeps[index][fet.name].tolist() for fet in fets_list}}
            for index, (temp, vds) in enumerate(plan)]


def sweep_job(process, fets_list):
    plan = sweep_plan()
    parser = functools.partial(_parse_sweep_job, fets_list=tuple(fets_list), plan=tuple(plan))
    return spice.Job(f"vt/{process}/sweep", sweep_deck(process, fets_list), process, parser,
                     f"vt sweep {process}")


# EXTRACTION

def _arrays(vgs, current):
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if vgs.size < 3 or vgs.shape != current.shape:
        raise ExtractionError(f"a sweep of {vgs.size} gate voltages and {current.size} currents")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractionError("a sweep value is not finite")
    if not np.all(np.diff(vgs) > 0):
        raise ExtractionError("the gate voltages do not rise")
    return vgs, current


def peak_gm(vgs, current, vds):
    """VT by the peak-gm method: the tangent at the greatest transconductance, extrapolated
    to zero current, less VDS/2. Returns (VT, gate voltage, gm and current at the peak)."""
    vgs, current = _arrays(vgs, current)
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if peak in (0, len(vgs) - 1) or not gm[peak] > 0:
        raise ExtractionError(f"the greatest gm lies at the sweep's end ({vgs[peak]:g} V), not at a peak")
    return vgs[peak] - current[peak] / gm[peak] - vds / 2, float(vgs[peak]), float(gm[peak]), float(current[peak])


def constant_current(vgs, current, target):
    """Gate voltage at which the current last rises through the target, interpolated in log current.

    A target outside the swept currents is refused rather than extrapolated."""
    vgs, current = _arrays(vgs, current)
    if not target > 0:
        raise ExtractionError(f"target current {target!r} is not positive")
    below = np.flatnonzero(current < target)
    if below.size == 0:
        raise ExtractionError(f"the target {target:.4g} A lies below the least swept current "
                              f"{current.min():.4g} A")
    last = int(below[-1])
    if last == len(vgs) - 1:
        raise ExtractionError(f"the current never reaches the target {target:.4g} A "
                              f"(greatest {current.max():.4g} A)")
    low, high = current[last], current[last + 1]
    if not low > 0:
        raise ExtractionError(f"the current crosses the target {target:.4g} A from {low:.4g} A, "
                              f"which has no logarithm")
    share = math.log(target / low) / math.log(high / low)
    return float(vgs[last] + share * (vgs[last + 1] - vgs[last]))


def _crossing(vgs, logs, start, level):
    """Gate voltage after index start where log10 current first reaches level, or None."""
    for index in range(start, len(vgs) - 1):
        if logs[index] <= level <= logs[index + 1] and logs[index + 1] > logs[index]:
            share = (level - logs[index]) / (logs[index + 1] - logs[index])
            return vgs[index] + share * (vgs[index + 1] - vgs[index])
    return None


def swing(vgs, current, ceiling, floor=SWING_FLOOR):
    """Subthreshold swing: the least gate-voltage step that raises the current tenfold, over
    decades that start at floor or above and end at ceiling or below.

    Returns (swing in V per decade, gate voltage where that decade starts); the first of equal
    steps is taken."""
    vgs, current = _arrays(vgs, current)
    positive = current > 0
    logs = np.where(positive, np.log10(np.where(positive, current, 1.0)), -np.inf)
    best = None
    for index in range(len(vgs)):
        if not (current[index] >= floor and current[index] * 10 <= ceiling):
            continue
        top = _crossing(vgs, logs, index, logs[index] + 1)
        if top is None:
            continue
        span = top - vgs[index]
        if best is None or span < best[0]:
            best = (float(span), float(vgs[index]))
    if best is None:
        raise ExtractionError(f"no decade of current between {floor:.3g} and {ceiling:.3g} A")
    return best


def miniset(vgs, current, vds, start):
    """VT, beta and theta of the linear-region model I = beta (VGS - VT - VDS/2) VDS / (1 + theta (VGS - VT)).

    The model is the rational function I/VDS = a (VGS - b) / (VGS - c), with b = VT + VDS/2,
    c = VT - 1/theta and a = beta/theta. It is fitted over VGS >= start, first linearly in
    (a, ab, c) and then by Gauss-Newton on the relative error."""
    vgs, current = _arrays(vgs, current)
    chosen = vgs >= start
    x, conductance = vgs[chosen], current[chosen] / vds
    if x.size < 5 or not np.all(conductance > 0):
        raise ExtractionError(f"fewer than five positive linear-region points above {start:g} V")
    design = np.column_stack([x, -np.ones_like(x), conductance])
    (a, ab, c), *_ = np.linalg.lstsq(design, conductance * x, rcond=None)
    parameters = np.array([a, ab / a, c])
    for _ in range(20):
        a, b, c = parameters
        model = a * (x - b) / (x - c)
        residual = model / conductance - 1
        jacobian = np.column_stack([(x - b) / (x - c), -a / (x - c), a * (x - b) / (x - c) ** 2]) / conductance[:, None]
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        parameters = parameters + step
        if np.max(np.abs(step) / np.maximum(np.abs(parameters), 1e-12)) < 1e-10:
            break
    a, b, c = parameters
    vt = b - vds / 2
    if not (np.all(np.isfinite(parameters)) and vt > c):
        raise ExtractionError(f"the linear-region fit gives no positive theta (b {b:g}, c {c:g})")
    theta = 1 / (vt - c)
    return float(vt), float(a * theta), float(theta)


def miniset_current(vgs, vds, vt, beta, theta):
    return beta * (vgs - vt - vds / 2) * vds / (1 + theta * (vgs - vt))


def extract(fet, sweeps):
    """Rows of one device, one per temperature and VDS, from its sweeps.

    A figure that cannot be extracted is refused with the device, temperature and VDS."""
    target = CRITICAL * fet.w / fet.l
    rows = []
    for sweep in sweeps:
        vgs, current = np.array(sweep["vgs"]), np.array(sweep["currents"][fet.name])
        row = {"device": fet.name, "model": fet.model, "w": fet.w, "l": fet.l,
               "temp": sweep["temp"], "vds": sweep["vds"], "off": float(current[np.flatnonzero(vgs == 0)[0]])}
        where = f"{fet.flavour} W {fet.w:g} um L {fet.l:g} um at {sweep['temp']:g} C, VDS {sweep['vds']:g} V"
        try:
            row["vt_constant"] = constant_current(vgs, current, target)
            row["swing"], row["swing_from"] = swing(vgs, current, target)
            if sweep["vds"] == LINEAR_VDS:
                row["vt_peak_gm"], row["peak_vgs"], row["peak_gm"], row["peak_current"] = peak_gm(vgs, current, LINEAR_VDS)
                row["vt_miniset"], row["beta"], row["theta"] = miniset(vgs, current, LINEAR_VDS, row["peak_vgs"])
        except ExtractionError as error:
            raise ExtractionError(f"{where}: {error}") from None
        rows.append(row)
    return rows


# SECOND SIMULATIONS

def op_plan(rows):
    """(row index, what, VGS, VDS) of every operating point that checks a figure."""
    plan = []
    for index, row in enumerate(rows):
        vds = row["vds"]
        plan.append((index, "constant", row["vt_constant"], vds))
        plan.append((index, "swing_low", row["swing_from"], vds))
        plan.append((index, "swing_high", row["swing_from"] + row["swing"], vds))
        if vds == LINEAR_VDS:
            plan.append((index, "peak", row["peak_vgs"], vds))
            plan.append((index, "linear", VDD, vds))
    return plan


def op_deck(process, fets_list, rows, plan):
    by_name = {fet.name: fet for fet in fets_list}
    analyses = []
    for number, (index, what, vgs, vds) in enumerate(plan):
        fet = by_name[rows[index]["device"]]
        small_signal = deck.fill("vt_ac.sp", fet=fet.name).rstrip("\n") if what == "peak" else ""
        analyses.append(deck.fill("vt_op.sp", temp=_number(rows[index]["temp"]), vgs=_number(vgs),
                                     vds=_number(vds), index=number, fet=fet.name,
                                     device=f"@m.x{fet.name}.m{fet.model}",
                                     small_signal=small_signal).rstrip("\n"))
    return _deck(process, fets_list, "vt second simulation", "\n".join(analyses))


OP_VALUES = ("model_gm", "model_id", "model_w", "model_l", "model_vth")


def parse_ops(log, label, fets_list, rows, plan, tolerance=2e-6):
    """Per planned op: the source current, and the gm, drain current, W, L and threshold that the
    device model reports, after the echoed temperature, gate and drain voltages are checked."""
    blocks = spice.printed_blocks(log, "@op", label)
    by_name = {fet.name: fet for fet in fets_list}
    results = []
    for number, (index, what, vgs, vds) in enumerate(plan):
        row = rows[index]
        fet = by_name[row["device"]]
        where = f"{label}, op {number} ({what} of {fet.flavour} {fet.size} at {row['temp']:g} C, VDS {vds:g} V)"
        values = blocks.get((number,))
        if values is None:
            raise spice.SimulationError(f"{where}: no operating point printed")
        source = f"i(vsource_{fet.name})"
        expected = {"v(echo_temp)": row["temp"], "v(gate_n)": vgs, "v(drain_n)": vds}
        for name in (*expected, source, *OP_VALUES, *(("terminal_gm",) if what == "peak" else ())):
            if name not in values or not math.isfinite(values[name]):
                raise spice.SimulationError(f"{where}: {name} missing or not finite")
        for name, want in expected.items():
            if not math.isclose(values[name], want, rel_tol=tolerance, abs_tol=tolerance):
                raise spice.SimulationError(f"{where}: echoed {name} = {values[name]:g}, intended {want:g}")
        sign = -1.0 if fet.kind == "p" else 1.0
        result = {"current": sign * values[source], "intrinsic_gm": abs(values["model_gm"]),
                  "id": abs(values["model_id"]), "w": values["model_w"], "l": values["model_l"],
                  "vth": abs(values["model_vth"])}
        if what == "peak":
            result["gm"] = values["terminal_gm"]
        results.append(result)
    return results


def op_job(process, fets_list, rows):
    plan = op_plan(rows)
    parser = functools.partial(parse_ops, fets_list=tuple(fets_list), rows=rows, plan=tuple(plan))
    return spice.Job(f"vt/{process}/ops", op_deck(process, fets_list, rows, plan), process, parser,
                     f"vt second simulation {process}"), plan


def attach(rows, plan, results):
    """Put each op's result under its row's "ops"."""
    for (index, what, vgs, vds), result in zip(plan, results):
        rows[index].setdefault("ops", {})[what] = {"vgs": vgs, "vds": vds, **result}
    return rows


def second_simulation(row):
    """(figure, text, passed) of each check of a row against its operating points."""
    ops = row.get("ops", {})
    found = []

    op = ops.get("constant")
    target = CRITICAL * op["w"] / op["l"] if op else math.nan
    error = 100 * (op["current"] / target - 1) if op else math.nan
    found.append(("constant-current VT", f"{op['current'] if op else math.nan:.4g} A at {row['vt_constant']:.4f} V "
                  f"against {target:.4g} A from the reported W/L, {error:+.2f}%", abs(error) <= CONSTANT_PERCENT))

    low, high = ops.get("swing_low"), ops.get("swing_high")
    ratio = high["current"] / low["current"] if low and high and low["current"] > 0 else math.nan
    found.append(("swing", f"{1e3 * row['swing']:.1f} mV/dec: currents {ratio:.3g} times apart, not 10",
                  abs(ratio / 10 - 1) * 100 <= DECADE_PERCENT))

    if row["vds"] == LINEAR_VDS:
        # The model's own gm is intrinsic, 4 to 5% above the terminal gm for nfet_01v8 at tt,
        # because of the source and drain sheet resistances, so the small-signal run gives it.
        op = ops.get("peak")
        tangent = op["vgs"] - op["id"] / op["gm"] - row["vds"] / 2 if op and op.get("gm", 0) > 0 else math.nan
        found.append(("peak-gm VT", f"{row['vt_peak_gm']:.4f} V against the model's tangent {tangent:.4f} V",
                      abs(tangent - row["vt_peak_gm"]) <= TANGENT_VOLTS))
        op = ops.get("linear")
        model = miniset_current(VDD, row["vds"], row["vt_miniset"], row["beta"], row["theta"])
        error = 100 * (model / op["current"] - 1) if op and op["current"] > 0 else math.nan
        found.append(("beta and theta", f"{model:.4g} A from the fit against {op['current'] if op else math.nan:.4g} A "
                      f"at VGS {VDD:g} V, {error:+.2f}%", abs(error) <= MINISET_PERCENT))
    return found


def check_rows(process, rows):
    result = checks.Result(f"vt {process}")
    if not rows:
        result.add(process, "no extracted row", False)
    for row in rows:
        label = f"{row['model'].removeprefix('sky130_fd_pr__')} {row['w']:g}/{row['l']:g} {row['temp']:g} C VDS {row['vds']:g} V"
        for figure, text, passed in second_simulation(row):
            result.add(f"{label} {figure}", text, passed)
    return result


# FLAVOUR CROSS-CHECK

def pair_job(cell, process=CROSS_PROCESS):
    return leakage.job(cell, process, [(VDD, CROSS_TEMP, 1.0)], f"vt/{process}/pair/{cell.name}",
                       "flavour cross-check")


def sweep_row(rows, model, w, l, temp, vds):
    """The extracted row of a swept device at a temperature and VDS."""
    for row in rows:
        if (row["model"] == model and math.isclose(row["w"], w) and math.isclose(row["l"], l)
                and row["temp"] == temp and row["vds"] == vds):
            return row
    raise ExtractionError(f"no sweep of {model} at W {w:g} um, L {l:g} um, {temp:g} C, VDS {vds:g} V")


def off_current(rows, model, w, l, temp=CROSS_TEMP):
    """Source current at VGS = 0 and VDS = VDD of a swept device."""
    return sweep_row(rows, model, w, l, temp, VDD)["off"]


def cross_check(name, cell_ratio, device_ratio):
    """The cells' leakage ratio must meet the devices' within 5%; NaN fails."""
    result = checks.Result(name)
    error = 100 * (cell_ratio / device_ratio - 1) if device_ratio else math.nan
    result.add("ratio", f"cells {cell_ratio:.6g}, devices {device_ratio:.6g}, {error:+.3f}%",
               abs(error) <= CROSS_PERCENT)
    return result


def vt_order(name, methods, cell_ratio):
    """Each method's VT must order the two flavours as the leakage does.

    methods: {method: (VT of the cell's flavour, VT of the twin's flavour)}; cell_ratio is the
    cell's leakage over the twin's, so a ratio above 1 needs the twin's VT above the cell's."""
    result = checks.Result(name)
    for method, (own, twin) in methods.items():
        passed = (twin > own) if cell_ratio > 1 else (twin < own) if cell_ratio < 1 else False
        result.add(method, f"{own:.4f} V against the twin's {twin:.4f} V, leakage ratio {cell_ratio:.4g}", passed)
    return result


def predicted_ratio(own_vt, twin_vt, swing_volts):
    """The leakage ratio that a VT difference and a swing alone predict."""
    return 10 ** ((twin_vt - own_vt) / swing_volts)


METHODS = (("peak gm", "vt_peak_gm", LINEAR_VDS), ("miniset", "vt_miniset", LINEAR_VDS),
           ("constant current", "vt_constant", LINEAR_VDS), ("constant current", "vt_constant", VDD))


def flavour_figures(data, check):
    """Cell ratio, device ratio and each method's (own VT, twin VT, predictions) of one cross-check."""
    rows = data["rows"]
    own, twin = check["models"]
    cell_ratio = check["vpwr"][0] / check["vpwr"][1] if check["vpwr"][1] > 0 else math.nan
    device_ratio = (off_current(rows, own, check["w"], check["l"]) / off_current(rows, twin, check["w"], check["l"]))
    swings = [sweep_row(rows, model, check["w"], check["l"], CROSS_TEMP, VDD)["swing"] for model in (own, twin)]
    methods = {}
    for method, key, vds in METHODS:
        vts = [sweep_row(rows, model, check["w"], check["l"], CROSS_TEMP, vds)[key] for model in (own, twin)]
        methods[f"{method} at VDS {vds:g} V"] = (*vts, [predicted_ratio(*vts, value) for value in swings])
    return cell_ratio, device_ratio, swings, methods


def flavour_results(data):
    checks_given = data.get("flavour_checks") or []
    if not checks_given:
        result = checks.Result("vt cross-check")
        result.add(data["process"], "no cell of the cell list states a flavour_check", False)
        return [result]
    results = []
    for check in checks_given:
        label = f"{check['cell']} against {check['twin']}"
        try:
            cell_ratio, device_ratio, _, methods = flavour_figures(data, check)
        except ExtractionError as error:
            result = checks.Result(f"vt cross-check {label}")
            result.add(check["state"], str(error), False)
            results.append(result)
            continue
        results.append(cross_check(f"vt cross-check {label}", cell_ratio, device_ratio))
        results.append(vt_order(f"vt order {label}", {name: figures[:2] for name, figures in methods.items()},
                                cell_ratio))
    return results


# REPORT

def _flavour_sizes(rows):
    """The widest drawn size of each flavour, and the other sizes."""
    sizes = sorted({(row["model"], row["w"], row["l"]) for row in rows})
    widest = {}
    for model, w, l in sizes:
        if model not in widest or (w / l) > widest[model][0] / widest[model][1]:
            widest[model] = (w, l)
    return widest, [size for size in sizes if widest[size[0]] != size[1:]]


def _figure(row, key, scale=1.0, digits="{:.4f}"):
    value = row.get(key)
    return digits.format(value * scale) if value is not None else ""


def table(data_by_process, processes=None, temps=None):
    """Markdown table, one row per flavour (at its widest drawn size), process, temperature and VDS."""
    lines = ["| flavour | W/L (um) | process | T (C) | VDS (V) | VT peak gm (V) | VT miniset (V) | "
             "VT constant current (V) | BSIM4 vth (V) | swing (mV/dec) | beta (mA/V2) | theta (1/V) | "
             "off current (A) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for process, data in data_by_process.items():
        if processes and process not in processes:
            continue
        widest, _ = _flavour_sizes(data["rows"])
        for model, (w, l) in widest.items():
            for row in data["rows"]:
                if row["model"] != model or (row["w"], row["l"]) != (w, l) or (temps and row["temp"] not in temps):
                    continue
                op = row.get("ops", {}).get("peak" if row["vds"] == LINEAR_VDS else "constant", {})
                lines.append(f"| {model.removeprefix('sky130_fd_pr__')} | {w:g}/{l:g} | {process} | {row['temp']:g} | "
                             f"{row['vds']:g} | {_figure(row, 'vt_peak_gm')} | {_figure(row, 'vt_miniset')} | "
                             f"{_figure(row, 'vt_constant')} | {_figure(op, 'vth')} | "
                             f"{_figure(row, 'swing', 1e3, '{:.1f}')} | {_figure(row, 'beta', 1e3, '{:.4g}')} | "
                             f"{_figure(row, 'theta', 1, '{:.3g}')} | {_figure(row, 'off', 1, '{:.3g}')} |")
    return "\n".join(lines) + "\n"


def report(data_by_process):
    lines = ["# Threshold voltages", "",
             f"Made by `python3 -m ufleak vt` (`make vt`) from one ngspice session per process section. Each "
             f"device's gate is swept from {GATE_FROM:g} to {VDD:g} V in {1e3 * STEP:g} mV steps at VDS = {1e3 * LINEAR_VDS:g} mV "
             f"and at VDS = {VDD:g} V, with the bulk on the source potential, and the current is read at the "
             f"source. Voltages and currents of PMOS devices are magnitudes.", "",
             "- VT peak gm: the tangent at the greatest transconductance at 50 mV, extrapolated to zero current, "
             "less VDS/2 (Jeppson, section 2.1).",
             "- VT miniset, beta and theta: I = beta (VGS - VT - VDS/2) VDS / (1 + theta (VGS - VT)) fitted from "
             "the peak-gm gate voltage to VDD at 50 mV (Jeppson, section 2.4).",
             f"- VT constant current: the gate voltage at {1e9 * CRITICAL:g} nA times W/L.",
             "- BSIM4 vth: the model's own threshold at the peak-gm point (50 mV) or at the constant-current VT "
             "(1.8 V), as a reference only.",
             f"- swing: the least gate-voltage step that raises the current tenfold below the constant-current "
             f"level and above {SWING_FLOOR:g} A.",
             "- off current: the source current at VGS = 0. A current below 1e-16 A, the decks' abstol, lies "
             "under ngspice's resolution and is shown as printed.", "",
             "Each figure is checked by an operating point of a second session (`make check`, checks `vt PROCESS`).",
             "", "## Each flavour at its widest drawn size", "", table(data_by_process)]
    others = []
    for process, data in data_by_process.items():
        _, rest = _flavour_sizes(data["rows"])
        for model, w, l in rest:
            for row in data["rows"]:
                if (row["model"], row["w"], row["l"]) == (model, w, l) and row["temp"] == CROSS_TEMP:
                    others.append(f"| {model.removeprefix('sky130_fd_pr__')} | {w:g}/{l:g} | {process} | "
                                  f"{row['vds']:g} | {row['vt_constant']:.4f} | {row['off']:.3g} |")
    if others:
        lines += ["## Other drawn sizes at 25 C", "",
                  "| flavour | W/L (um) | process | VDS (V) | VT constant current (V) | off current (A) |",
                  "|---|---|---|---|---|---|", *others, ""]
    cross = data_by_process.get(CROSS_PROCESS, {}).get("flavour_checks", [])
    for check in cross:
        cell_ratio, device_ratio, swings, methods = flavour_figures(data_by_process[CROSS_PROCESS], check)
        own, twin = (model.removeprefix("sky130_fd_pr__") for model in check["models"])
        rows = data_by_process[CROSS_PROCESS]["rows"]
        rises = [off_current(rows, model, check["w"], check["l"])
                 / sweep_row(rows, model, check["w"], check["l"], CROSS_TEMP, LINEAR_VDS)["off"]
                 for model in check["models"]]
        lines += [f"## Flavour cross-check: {check['cell']} against {check['twin']}", "",
                  f"State {check['state']} at {CROSS_PROCESS}, {CROSS_TEMP:g} C and {VDD:g} V. VPWR current "
                  f"{check['vpwr'][0]:.4g} A against {check['vpwr'][1]:.4g} A, a ratio of {cell_ratio:.6g}. The "
                  f"{own} and {twin} source currents at W {check['w']:g} um, L {check['l']:g} um, VGS = 0 and "
                  f"VDS = {VDD:g} V give {device_ratio:.6g}, {100 * (cell_ratio / device_ratio - 1):+.3f}% "
                  f"from the cells (gate: {CROSS_PERCENT:g}%).", "",
                  f"The ratio that a VT difference and a swing alone predict, 10^(dVT/S), is not a gate. From "
                  f"VDS = {1e3 * LINEAR_VDS:g} mV to {VDD:g} V the off current rises {rises[0]:.3g} times for "
                  f"{own} and {rises[1]:.3g} times for {twin}, so the leakage at {VDD:g} V is set by the drain "
                  f"more than by any VT taken at one drain voltage. Swings at {VDD:g} V: {own} "
                  f"{1e3 * swings[0]:.1f} mV/dec, {twin} {1e3 * swings[1]:.1f} mV/dec.", "",
                  f"| method | {own} VT (V) | {twin} VT (V) | predicted with the {own} swing | error | "
                  f"predicted with the {twin} swing | error |", "|---|---|---|---|---|---|---|"]
        for name, (own_vt, twin_vt, predictions) in methods.items():
            lines.append(f"| {name} | {own_vt:.4f} | {twin_vt:.4f} | " + " | ".join(
                f"{value:.4g} | {cell_ratio / value:.3g} times too small" for value in predictions) + " |")
        lines.append("")
    return "\n".join(lines)


# STEP

def run_vt():
    """Sweeps of every drawn device flavour and size at each process, the extraction, the
    operating points that check each figure, and the pair cells' supply current at tt."""
    built = cellmod.load()
    pairs = cellmod.flavour_pairs(built)
    devices = fets(built, pairs)
    members = list({cell.name: cell for pair in pairs for cell in pair}.values())
    for cell in members:
        if len(cellmod.pull_up_models(cell)) != 1:
            raise cellmod.CellError(f"{cell.name}: the flavour cross-check needs one pull-up model on VPWR, "
                                    f"not {', '.join(cellmod.pull_up_models(cell)) or 'none'}")
    print(f"vt: {len(devices)} devices, {len(PROCESSES)} processes, {len(sweep_plan())} sweeps each, "
          f"and {len(members)} cells for the flavour cross-check")
    outputs = spice.run_jobs([sweep_job(process, devices) for process in PROCESSES]
                             + [pair_job(cell) for cell in members])
    sweeps, supplies = outputs[:len(PROCESSES)], outputs[len(PROCESSES):]
    rows = {process: [row for fet in devices for row in extract(fet, sweep)]
            for process, sweep in zip(PROCESSES, sweeps)}
    jobs, plans = zip(*(op_job(process, devices, rows[process]) for process in PROCESSES))
    for process, plan, result in zip(PROCESSES, plans, spice.run_jobs(list(jobs))):
        attach(rows[process], plan, result)
    vpwr = {cell.name: supply[0]["states"] for cell, supply in zip(members, supplies)}
    flavour = []
    for cell, twin in pairs:
        check = cell.flavour_check
        flavour.append({"cell": cell.name, "twin": twin.name, "state": check["state"], "w": check["w"],
                        "l": check["l"], "models": [cellmod.pull_up_models(cell)[0], cellmod.pull_up_models(twin)[0]],
                        "vpwr": [vpwr[cell.name][check["state"]]["VPWR"], vpwr[twin.name][check["state"]]["VPWR"]]})
    sources = {}
    for cell in {cell.name: cell for cell in [*built, *members]}.values():
        sources.update(records.cell_sources(cell))
    for process in PROCESSES:
        data = {"process": process, "vdd": VDD, "devices": [fet.__dict__ for fet in devices], "rows": rows[process]}
        if process == CROSS_PROCESS:
            data["flavour_checks"] = flavour
        records.write_json(records.vt_path(process), data, records.make({**sources, **records.model_source(process)}))
    paths.write_text(paths.BUILD / "reports" / "vt.md", report({process: records.read_json(records.vt_path(process))
                                                             for process in PROCESSES}))
    print(f"vt: {paths.relative(paths.BUILD / 'reports' / 'vt.md')}")


def run_vt_checks():
    """Each extracted figure against its operating points, and the flavour cross-check at tt."""
    results = []
    for process in PROCESSES:
        try:
            data = records.read_json(records.vt_path(process))
        except (records.StaleError, FileNotFoundError) as error:
            results.append(checks.Result(f"vt {process}"))
            results[-1].add(process, str(error), False)
            continue
        results.append(check_rows(process, data["rows"]))
        if process == CROSS_PROCESS:
            results += flavour_results(data)
    return results
