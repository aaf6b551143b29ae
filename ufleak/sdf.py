import re
from pathlib import Path

from . import paths
from .deck import fill
from .pathcase import PathError
from .pathdeck import run_levels
from .pathsta import tool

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

