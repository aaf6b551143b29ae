import re
from pathlib import Path

from . import paths
from .deck import fill
from .pathcase import PathError
from .pathdeck import run_levels
from .pathsta import SDF_DIGITS, tool

SDF_LIMIT = 1e-12               # SDF-annotated delay against Liberty, and iverilog against OpenSTA

TUPLE = r"\((?:[-\d.]*:[-\d.]*:[-\d.]*|[-\d.]*)\)"
IOPATH = re.compile(rf"^(\s*)\(IOPATH (\S+) (\S+) ({TUPLE})(?: ({TUPLE}))?\)$")

# ENABLE ARCS

def enable_pins(cell):
    """The inputs named in a three-state cell's three_state string."""
    names = set(re.findall(r"\w+", cell.three_state or ""))
    return [pin for pin in cell.inputs if pin in names]


def _triple(least, greatest):
    # OpenSTA's write_sdf -include_typ writes the mean of min and max as the typical value
    return "(" + ":".join(f"{value * 1e9:.{SDF_DIGITS}f}" for value in (least, (least + greatest) / 2, greatest)) + ")"


def _tristate(edges, instance, pin, output, kind, target):
    """The SDF triple of one three-state edge (kind enable or disable, target such as 0Z) as
    OpenSTA reports it."""
    found = [delay for edge, delay in edges.items() if edge.start == f"{instance}/{pin}"
             and edge.arc == f"{pin} -> {output} tristate {kind}" and edge.transition.endswith(f" -> {target}")]
    if len(found) != 1:
        raise PathError(f"OpenSTA reports {len(found)} {target} {kind} edges of {instance}/{pin}, not one")
    return _triple(*found[0])


def enable_rewrite(text, case, cells, edges, where):
    """The SDF with each three-state enable IOPATH written as six values (01 10 0Z Z1 1Z Z0).

    OpenSTA 3.1.0 writes TE to Z as (Z1) (Z0) and its own reader takes Z1 and Z0 from the fourth
    and sixth values, so the enable arcs stay unannotated. 0Z and 1Z are the disable delays that
    OpenSTA computes from Liberty on the same netlist, and 01 and 10 repeat Z1 and Z0. The data
    pin's IOPATH is left as written, because enable delays in its six values would land on it."""
    known = {cell.name: cell for cell in cells}
    enables = {}
    for cell_name, name, _, _ in case.netlist.instances:
        cell = known[cell_name]
        if cell.three_state:
            enables[name] = (enable_pins(cell), cell.outputs[0])
    lines, instance, rewritten = text.splitlines(), None, set()
    for number, line in enumerate(lines):
        found = re.fullmatch(r"\s*\(INSTANCE (\S*)\)", line)
        if found:
            instance = found.group(1)
            continue
        path = IOPATH.fullmatch(line)
        if not path or instance not in enables or path.group(2) not in enables[instance][0]:
            continue
        pin, output = path.group(2), enables[instance][1]
        if path.group(3) != output:
            raise PathError(f"{where}:{number + 1}: IOPATH {pin} {path.group(3)} of {instance} does not end at {output}")
        rise = path.group(4)
        fall = path.group(5) or rise
        values = [rise, fall, _tristate(edges, instance, pin, output, "disable", "0Z"), rise,
                  _tristate(edges, instance, pin, output, "disable", "1Z"), fall]
        lines[number] = f"{path.group(1)}(IOPATH {path.group(2)} {output} {' '.join(values)})"
        rewritten.add((instance, pin))
    missing = sorted(f"{instance}/{pin}" for instance, (pins, _) in enables.items() for pin in pins
                     if (instance, pin) not in rewritten)
    if missing:
        raise PathError(f"{where}: OpenSTA wrote no IOPATH for the enable {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# READ-BACK

def compare_edges(liberty, annotated, limit=SDF_LIMIT):
    """[(label, Liberty (least, greatest), SDF (least, greatest) or None, passed)] for every edge
    that OpenSTA reports from Liberty and SPEF, and every edge that only the SDF session reports."""
    rows = []
    for edge, delays in liberty.items():
        found = annotated.get(edge)
        passed = found is not None and all(abs(a - b) <= limit for a, b in zip(delays, found))
        rows.append((edge.label, delays, found, passed))
    rows += [(edge.label, None, delays, False) for edge, delays in annotated.items() if edge not in liberty]
    return rows


# vvp reports the SDF header's VOLTAGE and TEMPERATURE triples, which carry no typical value
SDF_HEADER_MESSAGE = re.compile(r"^SDF ERROR: (.+):(\d+): Chosen value not defined\.$")


def testbench(case, sdf_path):
    """A testbench that annotates the SDF and, per run, sets the held levels, waits, moves the source
    and prints each change of the run's output with its time."""
    inputs, outputs = case.netlist.inputs, case.netlist.outputs
    steps = []
    for index, run in enumerate(case.runs):
        levels = run_levels(case, run)
        setting = " ".join(f"{port} = 1'b{levels[f'from_{port}']};" for port in inputs)
        steps += [f"        {setting}", f'        #10 $display("ufleak run {index} edge %0.4f", $realtime);',
                  f"        {run.source} = 1'b{levels[f'to_{run.source}']};", "        #10;"]
    monitors = [f'    always @({port}) $display("ufleak output {port} %b %0.4f", {port}, $realtime);'
                for port in outputs]
    return fill("path_testbench.v", sdf=str(sdf_path), top=case.netlist.top,
                registers=", ".join(inputs), outputs=", ".join(outputs),
                connections=", ".join(f".{port}({port})" for port in inputs + outputs),
                steps="\n".join(steps), monitors="\n".join(monitors))


def sdf_messages(lines, sdf_text):
    """vvp's lines about the SDF other than the two about the header's VOLTAGE and TEMPERATURE."""
    sdf_lines = sdf_text.splitlines()
    left = []
    for line in lines:
        if "SDF" not in line:
            continue
        match = SDF_HEADER_MESSAGE.match(line.strip())
        number = int(match.group(2)) if match else 0
        if match and 0 < number <= len(sdf_lines) \
                and sdf_lines[number - 1].strip().startswith(("(VOLTAGE", "(TEMPERATURE")):
            continue
        left.append(line)
    return left


def edge_times(lines, case):
    """{run: output edge time after the input edge, s} from the testbench's printed lines."""
    edges, changes = {}, []
    for line in lines:
        words = line.split()
        if line.startswith("ufleak run "):
            edges[int(words[2])] = float(words[4]) * 1e-9
        elif line.startswith("ufleak output "):
            changes.append((words[2], words[3], float(words[4]) * 1e-9))
    times = {}
    for index, run in enumerate(case.runs):
        if index not in edges:
            raise PathError(f"iverilog {case.name}: run {index} printed no edge")
        after = [time for port, value, time in changes
                 if port == run.target and time >= edges[index] and time < edges[index] + 10e-9
                 and value == ("1" if run.output == "rise" else "0")]
        if not after:
            raise PathError(f"iverilog {case.name}: {run.target} has no {run.output} after run {index}'s edge")
        times[index] = after[0] - edges[index]
    return times


def iverilog(case, sdf_path, folder):
    sdf_text = Path(sdf_path).read_text()
    if "(COND" in sdf_text:
        raise PathError(f"{paths.relative(sdf_path)}: holds COND, which iverilog does not read")
    bench = folder / "testbench.v"
    paths.write_text(bench, testbench(case, sdf_path.resolve()))
    cell_names = sorted({cell_name for cell_name, *_ in case.netlist.instances})
    models = [str(paths.ROOT / "verilog" / f"{name}.v") for name in cell_names]
    status, lines = tool(["iverilog", "-gspecify", "-ginterconnect", "-o", str(folder / "testbench.vvp"),
                           str(bench), str(case.netlist.path), *models])
    if status or lines:
        raise PathError(f"iverilog {case.name}: exit {status}\n" + "\n".join(lines[-10:]))
    status, lines = tool(["vvp", "-n", str(folder / "testbench.vvp")], cwd=folder)
    (folder / "vvp.log").write_text("\n".join(lines) + "\n")
    if status:
        raise PathError(f"vvp {case.name}: exit {status}\n" + "\n".join(lines[-10:]))
    left = sdf_messages(lines, sdf_text)
    if left:
        raise PathError(f"vvp {case.name}: SDF messages\n" + "\n".join(left[:10]))
    return edge_times(lines, case)

