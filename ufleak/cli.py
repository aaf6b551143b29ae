import argparse
import os
import sys
import time

from . import cells as cellmod
from . import corners as cornermod
from . import check, fit, leakage, lib, paths, records, refine, release, sweep, timing, validate, verilog, vt


def selected(cell_names=None, corner_names=None, release=False):
    """The chosen cells and corners. With no corner names, the corners of conditions/corners.txt
    that a first run builds, or with release every listed corner."""
    if release and corner_names:
        raise cornermod.CornerError("--release takes every listed corner, so --corners cannot narrow it")
    chosen_cells = cellmod.load(cell_names or None)
    corner_list = paths.ROOT / "conditions" / "corners.txt"
    listed = [corner.name for corner in cornermod.read(corner_list, release=True)]
    unlisted = [name for name in corner_names or [] if name not in listed]
    if unlisted:
        raise cornermod.CornerError(f"--corners names {', '.join(unlisted)}, not listed in "
                                    f"{paths.relative(corner_list)} ({', '.join(listed)})")
    chosen_corners = cornermod.read(corner_list, corner_names or None, release=release)
    return chosen_cells, chosen_corners


def _list(text):
    return [word for word in (text or "").replace(",", " ").split() if word]


def _grid(text, option):
    """'1.6:1.95:0.05' or '1.6,1.8' as a list of floats."""
    try:
        if ":" in text:
            start, stop, step = (float(value) for value in text.split(":"))
            count = int(round((stop - start) / step)) + 1
            return [round(start + index * step, 9) for index in range(count)]
        values = [float(value) for value in _list(text)]
    except ValueError:
        raise ValueError(f"{option} '{text}' is neither START:STOP:STEP nor a list of numbers") from None
    if not values:
        raise ValueError(f"{option} '{text}' holds no value")
    return values


# Sweep grids such as "-40,25,125" start with a minus sign, which argparse takes for an
# option unless the value is joined to its option with "=".
VALUE_OPTIONS = ("--vdd", "--temp", "--k")


def _joined(argv):
    words, result = list(argv), []
    while words:
        word = words.pop(0)
        if word in VALUE_OPTIONS and words:
            word = f"{word}={words.pop(0)}"
        result.append(word)
    return result


# STEPS

STEPS = {
    "cells": "read each cell's netlist and write it to build/cells",
    "leakage": "simulate each cell's states at the leakage design points",
    "validate": "simulate leakage at unseen points to test the surfaces",
    "fit": "fit the leakage surfaces and write the Pareto table",
    "timing": "simulate delay, slew, internal power and pin capacitance",
    "refine": "check the index grids at grid-cell centres and refine them",
    "vt": "extract threshold voltages of every drawn device flavour",
    "lib": "write Liberty per cell and corner, merged per library set",
    "verilog": "write Verilog models with delays from the tt library",
    "check": "run the project's own checks of libraries and results",
    "paths": "time paths/ in OpenSTA against ngspice, with SPEF and SDF",
    "map": "map rtl/ onto each written library and prove it equal",
    "sweep": "print state leakage over supply, temperature and length factor",
    "records": "report which libraries no longer match their inputs",
    "release": "collect a signed-off release in build/release",
}

SETS_HELP = {
    "lib": "library sets of conditions/libraries.toml to merge (default: every set), "
           "and their cells when --cells is not given",
    "check": "library sets of conditions/libraries.toml whose libraries are checked (default: every set), "
             "and their cells when --cells is not given",
    "paths": "library sets of conditions/libraries.toml whose path cases are timed (default: every set)",
    "map": "library sets of conditions/libraries.toml whose libraries are mapped (default: every set)",
}


def _add_root(parser, default):
    parser.add_argument("--root", default=default, help="the project folder (default: the current directory)")


RELEASE_HELP = ("every corner of conditions/corners.txt, those marked release included, in place of --corners; "
                "check times each path case at every one of them")


def _add_selection(parser, step):
    parser.add_argument("--cells", default="", help="cell names (default: every built cell)")
    parser.add_argument("--release", action="store_true", help=RELEASE_HELP)
    if step == "cells":
        parser.add_argument("--corners", default="", help="corner names, checked against conditions/corners.txt "
                                                          "and otherwise unused")
    else:
        parser.add_argument("--corners", default="", help="corner names (default: the unmarked corners of "
                                                          "conditions/corners.txt)")
    parser.add_argument("--sets", default="", help=SETS_HELP.get(
        step, "library sets of conditions/libraries.toml whose cells are taken when --cells is not given"))


def _add_checked_sets(parser, step):
    parser.add_argument("--corners", default="", help="corner names (default: the unmarked corners of "
                                                      "conditions/corners.txt)")
    parser.add_argument("--release", action="store_true", help=RELEASE_HELP)
    parser.add_argument("--sets", default="", help=SETS_HELP[step])


def _add_sweep(parser):
    parser.add_argument("--cell", help="the cell")
    parser.add_argument("--process", help="the process section of its surfaces (tt, ss or ff)")
    parser.add_argument("--vdd", default="1.6:1.95:0.05", help="supply grid in V, as START:STOP:STEP or a list "
                                                               "(default: %(default)s)")
    parser.add_argument("--temp", default="-40,0,25,85,125", help="temperature grid in C (default: %(default)s)")
    parser.add_argument("--k", default="1.0", help="length factor grid (default: %(default)s)")
    parser.add_argument("--plot", help="PNG file to plot the sweep into")


def _add_records(parser):
    parser.add_argument("--libs", default="", help="Liberty files (default: every library set at each corner)")
    parser.add_argument("--corners", default="", help="corners of the default libraries "
                                                      "(default: conditions/corners.txt)")


def make_parser():
    parser = argparse.ArgumentParser(prog="ufleak", description="Liberty characterisation of the ufleak cells, "
                                                                "one step per command.")
    _add_root(parser, None)
    steps = parser.add_subparsers(dest="step", required=True, metavar="STEP", title="steps")
    for step, summary in STEPS.items():
        subparser = steps.add_parser(step, help=summary, description=summary)
        # The step's --root has no default, because argparse copies a step's defaults over
        # a --root given before the step.
        _add_root(subparser, argparse.SUPPRESS)
        if step == "sweep":
            _add_sweep(subparser)
        elif step == "records":
            _add_records(subparser)
        elif step in ("paths", "map"):
            _add_checked_sets(subparser, step)
        elif step == "release":
            subparser.add_argument("--plan", action="store_true", help="only check that every built cell has a "
                                   "committed grid at every listed corner, and count the transients")
        elif step == "verilog":
            subparser.add_argument("--cells", default="", help="cell names (default: every built cell)")
        elif step != "vt":
            _add_selection(subparser, step)
    return parser


def parse_arguments(argv=None):
    return make_parser().parse_args(_joined(sys.argv[1:] if argv is None else argv))


def main(argv=None):
    options = parse_arguments(argv)
    start = time.monotonic()
    try:
        if options.root:
            # pool workers take the project folder from their current directory
            os.chdir(options.root)
            paths.set_root(options.root)
        paths.require_project()
        with records.step_sources():
            status = _run(options)
    except (cellmod.CellError, cornermod.CornerError, FileNotFoundError, ValueError,
            RuntimeError) as error:
        print(f"ufleak {options.step}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        # Pool workers get the same Ctrl-C and may print their own lines.
        print(f"ufleak {options.step}: interrupted", file=sys.stderr)
        return 130
    print(f"ufleak {options.step}: {time.monotonic() - start:.1f} s")
    return status


def _run(options):
    if options.step == "sweep":
        return _sweep(options)
    if options.step == "records":
        return _records(options)
    chosen_sets = _list(getattr(options, "sets", ""))
    names = _list(getattr(options, "cells", ""))

    # Library sets and state probabilities are read before any step runs, so a bad one stops
    # the flow at its start rather than at lib or fit, after the simulations
    sets = cornermod.library_sets(cellmod.load())
    cellmod.check_probability_file()
    if chosen_sets:
        unknown = [name for name in chosen_sets if name not in sets]
        if unknown:
            raise ValueError(f"conditions/libraries.toml has no set {', '.join(unknown)}")
        if not names:
            names = list(dict.fromkeys(member for name in chosen_sets for member in sets[name][0]))
    release = getattr(options, "release", False) or options.step == "release"
    cells, corners = selected(names, _list(getattr(options, "corners", "")), release)
    step = options.step
    if step == "cells":
        cellmod.write_cells(cells)
    elif step == "leakage":
        leakage.run_leakage(cells, corners)
    elif step == "validate":
        validate.run_validation(cells, corners)
    elif step == "fit":
        fit.run_fit(cells, corners)
        fit.run_pareto(cells, corners)
    elif step == "timing":
        timing.run_timing(cells, corners)
    elif step == "vt":
        vt.run_vt()
    elif step == "verilog":
        records.check(records.library_path(verilog.CORNER))
        verilog.write(cells, records.library_path(verilog.CORNER))
    elif step == "refine":
        left = refine.run_refine(cells, corners)
        for cell_name, corner_name in left:
            print(f"refine: {cell_name} {corner_name} still misses after the last pass")
    elif step == "lib":
        lib.run_lib(cells, corners, chosen_sets or None)
    elif step == "check":
        return check.run_checks(cells, corners, chosen_sets or None, release)
    elif step == "paths":
        return check.run_paths(corners, chosen_sets or None, release)
    elif step == "map":
        return check.run_map(corners, chosen_sets or None)
    elif step == "release":
        return _release(cells, corners, options.plan)
    return 0


def _release(cells, corners, plan_only):
    if plan_only:
        release.print_plan(release.plan(cells, corners))
        return 0
    return release.collect(cells, corners)


def _sweep(options):
    if not options.cell or not options.process:
        raise ValueError("sweep needs --cell and --process")
    cell = cellmod.load([options.cell], built_only=False)[0]
    rows = sweep.sweep(cell, options.process, _grid(options.vdd, "--vdd"), _grid(options.temp, "--temp"),
                      _grid(options.k, "--k"))
    whens = list(rows[0]["states"])
    print("vdd_V temp_C k " + " ".join(whens) + "  (A into the terminals at VDD; a high-impedance "
          "state gives the greater of its output held at 0 and at VDD)")
    for row in rows:
        print(f"{row['vdd']:.3f} {row['temp']:g} {row['k']:.4f} " +
              " ".join(f"{row['states'][when]:.4e}" for when in whens))
    if options.plot:
        sweep.sweep_plot(options.plot, cell, options.process, rows)
    return 0


def _records(options):
    """Print the reason for each library whose record no longer matches, and their count as a figure."""
    libraries = [paths.ROOT / name for name in _list(options.libs)]
    if not libraries:
        _, corners = selected(None, _list(options.corners))
        sets = cornermod.library_sets(cellmod.load())
        libraries = [records.library_path(corner.name, name) for corner in corners
                     for name, (_, set_corners) in sets.items()
                     if set_corners is None or corner.name in set_corners]
    stale = 0
    for path in libraries:
        reason = records.stale(path)
        stale += reason is not None
        print(f"records: {paths.relative(path)}: {reason or 'made from the inputs as they are'}")
    # signoff's spec row judges the figure, so a stale library still exits 0 here
    print(f"stale = {stale}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
