from pathlib import Path

import numpy as np

# Relative error bins of the unseen-point histogram, in percent
BINS = [0, 0.5, 1, 2, 3, 4, 5, 10, 20, 50, np.inf]


def pareto(cell_name, corner_name, contributions):
    """contributions: {when: probability-weighted leakage in watts}, ranked largest first."""
    total = sum(contributions.values())
    lines = [f"### {cell_name} at {corner_name}", "",
             "| rank | state | weighted leakage (nW) | share | cumulative | vital few |",
             "|---|---|---|---|---|---|"]
    cumulative = 0.0
    ranked = sorted(contributions.items(), key=lambda item: (-item[1], item[0]))
    for rank, (when, value) in enumerate(ranked, 1):
        share = value / total if total > 0 else float("nan")
        vital = cumulative < 0.8
        cumulative += share
        lines.append(f"| {rank} | {when} | {value * 1e9:.4g} | {share:.1%} | {cumulative:.1%} | "
                     f"{'yes' if vital else ''} |")
    return "\n".join(lines) + "\n"


def histogram_table(errors_percent):
    counts, _ = np.histogram(np.abs(errors_percent), bins=BINS)
    lines = ["| relative error (%) | points |", "|---|---|"]
    for low, high, count in zip(BINS[:-1], BINS[1:], counts):
        label = f"{low:g} to {high:g}" if np.isfinite(high) else f"over {low:g}"
        lines.append(f"| {label} | {count} |")
    return "\n".join(lines) + "\n"


def histogram_png(path, series, title):
    """series: {label: relative errors in percent}."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4))
    edges = np.linspace(-5, 5, 41)
    for label, errors in series.items():
        axes.hist(np.clip(errors, -5, 5), bins=edges, histtype="step", label=label)
    axes.set_xlabel("surface against ngspice (%), clipped at 5%")
    axes.set_ylabel("state-points")
    axes.set_title(title)
    if series:
        axes.legend(fontsize=7)
    figure.tight_layout()
    save_figure(figure, path)
    pyplot.close(figure)


def save_figure(figure, path):
    """Save a PNG under a temporary name and rename it."""
    path = Path(path)
    temporary = path.with_name(path.stem + ".tmp.png")
    figure.savefig(temporary, dpi=100)
    temporary.replace(path)
