import functools
import math

from . import cells as cellmod
from . import kitlib, spice, timing
from .deck import fill, hold_step
from .pathcase import TIES, PathError, fixed, folder_name

LEAD = 1e-9                     # inputs held before the edge
LEVEL_TOLERANCE = 0.02          # share of VDD an output may lie from its rail before and after the edge
STEPS_PER_RAMP = 40


def _node(case, net, end="near"):
    if net in TIES:
        return TIES[net]
    wired = any(wire.net == net for wire in case.wires)
    return f"net_{net}_far" if wired and end == "far" else f"net_{net}"


def output_node(case, port):
    """The node of an output port: the far end of its wire, where the load sits."""
    return _node(case, port, "far")


def stage_node(case, stage):
    instance, pin = stage.split("/")
    for net, ends in case.nets.items():
        if ends["driver"] == (instance, pin):
            return _node(case, net)
    raise PathError(f"{case.name}: no net driven by {stage}")


def run_levels(case, run):
    """alterparam values of a run: each input's level before and after the edge, each output's hold."""
    levels = {}
    for port in case.netlist.inputs:
        if port == run.source:
            start = 0 if run.edge == "rise" else 1
            levels[f"from_{port}"], levels[f"to_{port}"] = start, 1 - start
        else:
            levels[f"from_{port}"] = levels[f"to_{port}"] = run.held[port]
    for port in case.netlist.outputs:
        levels[f"hold_{port}"] = 1 if port in run.hold else 0
        levels[f"holdlevel_{port}"] = run.hold.get(port, 0)
    return levels


def schedule(case, header):
    time_unit = kitlib.time_scale_seconds(header["time_unit"])
    factor = timing.ramp_factor(header)
    ramps = {port: case.sdc["transition"][port] * time_unit * factor for port in case.netlist.inputs}
    ramp = max(ramps.values())
    if any(not math.isclose(value, ramp, rel_tol=1e-9) for value in ramps.values()):
        raise PathError(f"{case.name}: every input must have the same input transition")
    end = LEAD + ramp + case.window
    return {"ramp": ramp, "tedge": LEAD, "end": end, "stop": end + 0.1e-9, "step": hold_step(ramp / STEPS_PER_RAMP, LEAD / 4)}


def deck(case, cells, corner, header):
    times = schedule(case, header)
    half = kitlib.delay_trip_point(header) * corner.vdd
    capacitance_unit = kitlib.capacitance_scale_farads(header["capacitive_load_unit"])
    used = {cell_name for cell_name, *_ in case.netlist.instances}
    known = {cell.name: cell for cell in cells}
    instances = []
    for cell_name, name, connections, _ in case.netlist.instances:
        cell = known[cell_name]
        nodes = []
        for port in cell.ports:
            if port in cellmod.RAILS:
                nodes.append(f"rail_{port.lower()}")
            else:
                net = connections[port]
                load = port in cell.inputs
                nodes.append(_node(case, net, "far" if load else "near"))
        instances.append(f"x{name} {' '.join(nodes)} {cell_name}")
    wires = []
    for wire in case.wires:
        # Without wires each resistor is 1 ohm, because ngspice stops on a milliohm ("timestep too small")
        wires += [f"r_{wire.net} net_{wire.net} net_{wire.net}_far {{max(wired*{fixed(wire.resistance)}, 1)}}",
                  f"cnear_{wire.net} net_{wire.net} 0 {{wired*{fixed(wire.near)}}}",
                  f"cfar_{wire.net} net_{wire.net}_far 0 {{wired*{fixed(wire.far)}}}"]
    sources = [f"vin_{port} net_{port} 0 pwl(0 {{from_{port}*vdd}} {{tedge}} {{from_{port}*vdd}} "
               f"{{tedge+ramp}} {{to_{port}*vdd}})" for port in case.netlist.inputs]
    for port in case.netlist.outputs:
        node = output_node(case, port)
        sources.append(f"bhold_{port} {node} 0 i=(v({node})-{{holdlevel_{port}*vdd}})*v(hold_on)*{{hold_{port}}}*1e-3")
    loads = [f"cload_{port} {output_node(case, port)} 0 {fixed(case.sdc['load'][port] * capacitance_unit)}"
             for port in case.netlist.outputs]
    blocks = []
    for index, run in enumerate(case.runs):
        levels = run_levels(case, run)
        for wired in (1, 0):
            echoes = [f"meas tran echo_{port} find v(net_{port}) at=0" for port in case.netlist.inputs]
            out = output_node(case, run.target)
            measures = [f"meas tran cross_input when v(net_{run.source})={fixed(half)} cross=1"]
            measures += [f"meas tran cross_stage{number} when v({stage_node(case, stage)})={fixed(half)} cross=1"
                         for number, stage in enumerate(run.stages)]
            measures += [f"meas tran cross_output when v({out})={fixed(half)} cross=1",
                         f"meas tran start_output find v({out}) at={fixed(times['tedge'])}",
                         f"meas tran end_output find v({out}) at={fixed(times['end'])}"]
            names = ["echo_wired", "echo_temp"] + [line.split()[2] for line in echoes + measures]
            blocks.append(fill("path_run.sp", wired=wired, index=index,
                               levels="\n".join(f"alterparam {name}={value}" for name, value in levels.items()),
                               stop=fixed(times["stop"]),
                               step=fixed(times["step"]), echoes="\n".join(echoes),
                               measures="\n".join(measures), names=" ".join(names)).rstrip())
    first = run_levels(case, case.runs[0])
    return fill("path.sp", case=case.name, corner=corner.name, library=spice.model_library(),
                process=corner.process, options=spice.DELAY_OPTIONS, temp=fixed(corner.temp),
                vdd=fixed(corner.vdd), ramp=fixed(times["ramp"]), tedge=fixed(times["tedge"]),
                levels=" ".join(f"{name}={value}" for name, value in first.items()),
                subcircuits="\n".join(known[name].netlist.rstrip() for name in sorted(used)),
                instances="\n".join(instances), wires="\n".join(wires), sources="\n".join(sources),
                loads="\n".join(loads), runs="\n".join(blocks))


def _close(value, want, tolerance):
    return abs(value - want) <= tolerance


def parse(log, label, case, vdd, temp):
    """[{"run", "wired", "delay": s, "stages": [s]}], times from the input's crossing."""
    blocks = spice.printed_blocks(log, "@run", label)
    results = []
    for index, run in enumerate(case.runs):
        for wired in (1, 0):
            at = f"{label}, run {index} ({run.label}, {'with' if wired else 'without'} wires)"
            block = blocks.get((index, wired))
            if block is None:
                raise spice.SimulationError(f"{at}: nothing printed")
            names = ["echo_wired", "echo_temp", "cross_input", "cross_output", "start_output", "end_output"]
            names += [f"echo_{port}" for port in case.netlist.inputs]
            names += [f"cross_stage{number}" for number in range(len(run.stages))]
            missing = [name for name in names if name not in block]
            if missing:
                raise spice.SimulationError(f"{at}: {', '.join(missing)} missing from the output")
            if block["echo_wired"] != wired or not _close(block["echo_temp"], temp, 1e-6):
                raise spice.SimulationError(f"{at}: echoed wiring {block['echo_wired']:g} and temperature "
                                            f"{block['echo_temp']:g}, intended {wired} and {temp:g}")
            levels = run_levels(case, run)
            for port in case.netlist.inputs:
                if not _close(block[f"echo_{port}"], levels[f"from_{port}"] * vdd, 1e-6 * vdd):
                    raise spice.SimulationError(f"{at}: {port} starts at {block[f'echo_{port}']:.4g} V")
            start, end = (0.0, vdd) if run.output == "rise" else (vdd, 0.0)
            for name, want in (("start_output", start), ("end_output", end)):
                if not _close(block[name], want, LEVEL_TOLERANCE * vdd):
                    raise spice.SimulationError(f"{at}: {run.target} is at {block[name]:.4g} V "
                                                f"{'before the edge' if name == 'start_output' else 'at the window end'}"
                                                f", not {want:g} V")
            origin = block["cross_input"]
            results.append({"run": index, "wired": wired, "delay": block["cross_output"] - origin,
                            "stages": [block[f"cross_stage{number}"] - origin
                                       for number in range(len(run.stages))]})
    return results


def job(case, cells, corner, header):
    label = f"path {case.name} {corner.name}"
    parser = functools.partial(parse, case=case, vdd=corner.vdd, temp=corner.temp)
    return spice.Job(f"paths/{folder_name(case, corner.name)}", deck(case, cells, corner, header), corner.process, parser, label)


def by_run(results):
    return {(result["run"], result["wired"]): result for result in results}


def simulate(case, cells, corner, header):
    return by_run(spice.run_jobs([job(case, cells, corner, header)], quiet=True)[0])
