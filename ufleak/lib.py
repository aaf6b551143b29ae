from . import cells as cellmod
from . import corners as cornermod
from . import fit, grids, kitlib, liberty, paths, records, timing, validate, vt


def remove_stale_libraries():
    """Take every Liberty under build/lib whose record no longer matches out of the way first,
    so an interrupted run leaves no stale library under its final name."""
    for path in sorted((paths.BUILD / "lib").rglob("*.lib")):
        reason = records.stale(path)
        if reason:
            path.unlink()
            print(f"lib: removed {paths.relative(path)}: {reason}")


def left_out(cell, corner, misses):
    """Why a cell is left out of a corner's libraries, or None. misses maps (cell, process) to
    the worst unseen-point ratio of each surface that misses."""
    if (cell.name, corner.process) in misses:
        return (f"its {corner.process} surface misses unseen points by {misses[(cell.name, corner.process)]:.3g} "
                f"of the bound")
    left = grids.still_missing(cell, corner)
    if left:
        return (f"its committed grid still misses {len(left)} grid-cell centres after the last refinement "
                f"pass ({left[0]})")
    return None


def run_lib(cells, corners, chosen_sets=None):
    """Per-cell libraries of the selection, then the merged libraries of the chosen sets (default: all)."""
    built = cellmod.load()
    sets = cornermod.library_sets(built)
    if chosen_sets is not None:
        sets = {name: sets[name] for name in chosen_sets}
    remove_stale_libraries()
    misses = {(cell, process): worst for cell, process, worst in validate.unseen_misses(cells, corners)}
    for corner in corners:
        header = kitlib.corner_header(corner)
        sizes = [tuple(len(axis) for axis in grids.read_grid(cell, corner).values()) for cell in built]
        templates = liberty.templates(sizes, header)
        for cell in cells:
            path = records.cell_library_path(corner.name, cell.name)
            reason = left_out(cell, corner, misses)
            if reason:
                path.unlink(missing_ok=True)
                print(f"lib: {cell.name} left out of {corner.name}: {reason}")
                continue
            results = [records.fit_path(corner.process, cell.name), records.validation_path(corner.process, cell.name),
                       records.timing_path(corner.name, cell.name)]
            result = records.read_json(results[2])
            record = records.make({**records.cell_sources(cell), **records.probability_source(cell),
                                   **records.header_source(corner)}, results)
            text = liberty.write_cell(cell, corner, fit.corner_leakage(cell, corner),
                                      cellmod.state_probabilities(cell), result["capacitance"], header,
                                      timing={"arcs": result["arcs"], "pin_power": result["pin_power"]})
            paths.write_text(path, liberty.write_library(corner, [text], header, templates, record))
        vt_data = records.read_json(records.vt_path(corner.process))
        for library in merge_sets(corner, sets, [cell.name for cell in cells]):
            paths.write_text(library.with_suffix(".vt.md"), vt_table(corner, vt_data))


def vt_table(corner, data):
    """The threshold voltages of a corner's process section, written beside its libraries."""
    return (f"# Threshold voltages at {corner.process}\n\nFrom {paths.relative(records.vt_path(corner.process))}, made by "
            f"`make vt`; build/reports/vt.md gives the methods.\n\n" + vt.table({corner.process: data}))


def merge_sets(corner, sets, selected):
    """Merge every library set of the corner from the per-cell files.

    A set with a member outside the selection that has no file yet is not merged, so a
    narrowed run never shrinks a set, and the members and the command that builds them are
    printed. A member of the selection without a file was left out."""
    written = []
    for name, (members, set_corners) in sets.items():
        if set_corners is not None and corner.name not in set_corners:
            continue
        files = [records.cell_library_path(corner.name, member) for member in members]
        present = [path for path in files if path.is_file()]
        unbuilt = [member for member, path in zip(members, files) if not path.is_file() and member not in selected]
        if unbuilt:
            print(f"lib: {name}__{corner.name} not merged: {', '.join(unbuilt)} "
                  f"{'has' if len(unbuilt) == 1 else 'have'} no Liberty at {corner.name} yet; "
                  f"make lib CORNERS={corner.name} CELLS=\"{' '.join(unbuilt)}\" builds "
                  f"{'it' if len(unbuilt) == 1 else 'them'} and merges the set")
            continue
        for path in present:
            records.check(path)
        out = records.library_path(corner.name, name)
        liberty.merge(corner, present, out, library_name=f"{name}__{corner.name}",
                      record=records.make(records.set_source(name, members, set_corners), present))
        print(f"lib: {paths.relative(out)} with {len(present)} cells")
        written.append(out)
    return written
