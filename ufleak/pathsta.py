import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from . import paths, readcheck
from .pathcase import PathError

SDF_DIGITS = 4                  # decimals of the SDF's delays in ns, so 0.1 ps

EDGE_HEADER = re.compile(r"(\S+) -> (\S+) (\w[\w ]*)")
EDGE_DELAY = re.compile(r"  (\^|v) -> (\^|v|0Z|1Z|Z0|Z1) (-?[\d.]+):(-?[\d.]+)( disabled)?")


def tool(command, environment=None, timeout=600, cwd=None):
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH")
    result = subprocess.run(command, env={**os.environ, **(environment or {})}, capture_output=True,
                            text=True, timeout=timeout, cwd=cwd)
    return result.returncode, (result.stdout + result.stderr).splitlines()


def queries(case):
    return [(run.source, run.edge, run.target, run.output) for run in case.runs]


@dataclass(frozen=True)
class Edge:
    start: str                      # full name of the pin or port the edge leaves
    arc: str                        # OpenSTA's heading, such as "TE -> Z tristate disable"
    condition: str                  # the arc set's when, or ""
    transition: str                 # such as "^ -> Z1"

    @property
    def label(self):
        instance = self.start.rpartition("/")[0]
        arc = f"{instance}/{self.arc}" if instance else self.arc
        return f"{arc}{f' when {self.condition}' if self.condition else ''} {self.transition}"


def edges(lines, where):
    """{Edge: (least, greatest) delay in s} from the report_edges blocks of path.tcl's output."""
    found, start, arc, condition = {}, None, None, ""
    for line in lines:
        if line.startswith("ufleak edges "):
            start, arc, condition = line.split()[2], None, ""
            continue
        if start is None:
            continue
        if line == "ufleak end":
            start = None
            continue
        header = EDGE_HEADER.fullmatch(line)
        delay = EDGE_DELAY.fullmatch(line)
        if header:
            arc, condition = line, ""
        elif line == "  Disabled by constant":
            continue
        elif line.startswith("  Condition: ") and arc:
            condition = line.removeprefix("  Condition: ")
        elif delay and arc:
            key = Edge(start, arc, condition, f"{delay.group(1)} -> {delay.group(2)}")
            if key in found:
                raise PathError(f"{where}: OpenSTA reports the edge {key.label} twice")
            found[key] = (float(delay.group(3)) * 1e-9, float(delay.group(4)) * 1e-9)
        else:
            raise PathError(f"{where}: line '{line}' of OpenSTA's edge report is not read")
    if start is not None:
        raise PathError(f"{where}: OpenSTA's edge report of {start} is cut short")
    return found


def sta_report(lines, wanted, where):
    """{query: {"type", "delay", "arrivals": {pin: s}}} from path.tcl's output; a query with no
    reported path maps to None."""
    problems = readcheck.problems(lines)
    if problems:
        raise PathError(f"{where}: OpenSTA printed\n" + "\n".join(problems[:10]))
    found, current, text = {}, None, []
    annotation, unannotated = False, []
    for line in lines:
        if line == "ufleak annotation":
            annotation = True
            continue
        if annotation:
            words = line.split()
            if line == "ufleak end":
                annotation = False
            elif len(words) == 4 and words[2] == "->":
                unannotated.append((words[1], words[3]))
            continue
        if line.startswith("ufleak path "):
            current, text = tuple(line.split()[2:]), []
        elif line == "ufleak end" and current is not None:
            try:
                checks_found = json.loads("\n".join(text))["checks"]
            except (json.JSONDecodeError, KeyError, TypeError):
                raise PathError(f"{where}: OpenSTA's report for {' '.join(current)} does not parse") from None
            if not checks_found:
                found[current] = None
            else:
                path = checks_found[0]
                try:
                    arrivals = {point["pin"]: float(point["arrival"]) for point in path["source_path"]}
                except (KeyError, TypeError, ValueError):
                    raise PathError(f"{where}: OpenSTA's report for {' '.join(current)} has a point "
                                    f"without a pin or an arrival") from None
                source, _, target, _ = current
                if source not in arrivals or target not in arrivals:
                    raise PathError(f"{where}: OpenSTA's path for {' '.join(current)} has no {source} or {target}")
                slew = path["source_path"][-1].get("slew")
                if not isinstance(slew, (int, float)):
                    raise PathError(f"{where}: OpenSTA's path for {' '.join(current)} gives no slew at {target}")
                found[current] = {"type": path.get("type"), "delay": arrivals[target] - arrivals[source],
                                  "slew": float(slew),
                                  "arrivals": {pin: time - arrivals[source] for pin, time in arrivals.items()}}
            current = None
        elif current is not None:
            text.append(line)
    for query in wanted:
        if query not in found:
            raise PathError(f"{where}: OpenSTA reported nothing for {' '.join(query)}")
    found["unannotated"] = unannotated
    found["edges"] = edges(lines, where)
    return found


def sta(case, library, folder, spef_path=None, sdf_in=None, sdf_out=None):
    environment = {"LIBERTY": str(library), "NETLIST": str(case.netlist.path), "TOP": case.netlist.top,
                   "SDC": str(case.folder / f"{case.name}.sdc"), "SPEF": str(spef_path or ""),
                   "SDF": str(sdf_in or ""), "WRITE_SDF": str(sdf_out or ""), "SDF_DIGITS": str(SDF_DIGITS),
                   "QUERIES": " ".join("{" + " ".join(query) + "}" for query in queries(case))}
    command = ["sta", "-no_init", "-no_splash", "-exit", str(paths.ROOT / "sta" / "path.tcl")]
    status, lines = tool(command, environment)
    what = "with SPEF" if spef_path else "with SDF" if sdf_in else "without SPEF"
    (folder / f"sta_{what.replace(' ', '_').lower()}.log").write_text("\n".join(lines) + "\n")
    if status:
        raise PathError(f"OpenSTA timing {case.name} {what}: exit {status}\n" + "\n".join(lines[-10:]))
    return sta_report(lines, queries(case), f"OpenSTA timing {case.name} {what}")

