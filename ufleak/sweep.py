from . import corners as cornermod
from . import fit, records, report


def sweep(cell, process, vdds, temps, ks):
    """State leakage in amperes over a grid, from the surfaces; points outside the fit are refused."""
    for vdd in vdds:
        for temp in temps:
            for k in ks:
                cornermod.check_point(vdd, temp, k, where=f"sweep of {cell.name}")
    model = records.read_json(records.fit_path(process, cell.name))
    rows = []
    for vdd in vdds:
        for temp in temps:
            for k in ks:
                values = fit.state_values(cell, model, vdd, temp, k)
                rows.append({"vdd": vdd, "temp": temp, "k": k,
                             "states": {when: fit.written_value(held.values(), f"{cell.name} {when}")
                                        for when, held in values.items()}})
    return rows


def sweep_plot(path, cell, process, rows):
    """One panel per state against temperature; colour gives the supply and dashes the length factor."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    whens = list(rows[0]["states"])
    vdds = sorted({row["vdd"] for row in rows})
    ks = sorted({row["k"] for row in rows})
    columns = min(4, len(whens))
    lines_of_panels = -(-len(whens) // columns)
    figure, axes = pyplot.subplots(lines_of_panels, columns, figsize=(3.2 * columns, 2.6 * lines_of_panels + 0.8),
                                   sharex=True, squeeze=False)
    colours = pyplot.get_cmap("viridis")
    dashes = ["-", "--", ":", "-."]
    for panel, when in zip(axes.flat, whens):
        for number, vdd in enumerate(vdds):
            for index, k in enumerate(ks):
                chosen = sorted((row for row in rows if row["k"] == k and row["vdd"] == vdd),
                                key=lambda row: row["temp"])
                panel.semilogy([row["temp"] for row in chosen], [row["states"][when] for row in chosen],
                               color=colours(number / max(1, len(vdds) - 1)),
                               linestyle=dashes[index % len(dashes)], linewidth=1,
                               label=f"{vdd:g} V, k {k:g}")
        panel.set_title(when, fontsize=9)
        panel.tick_params(labelsize=7)
    for panel in axes.flat[len(whens):]:
        panel.set_visible(False)
    for panel in axes[-1]:
        panel.set_xlabel("temperature (C)", fontsize=8)
    for panel in axes[:, 0]:
        panel.set_ylabel("supply current (A)", fontsize=8)
    handles, labels = axes.flat[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=min(len(labels), 6), fontsize=7)
    figure.suptitle(f"{cell.name} {process}, from the response surfaces", fontsize=10)
    figure.tight_layout(rect=(0, 0.1, 1, 0.97))
    report.save_figure(figure, path)
    titles = [panel.get_title() for panel in axes.flat if panel.get_visible()]
    pyplot.close(figure)
    return titles
