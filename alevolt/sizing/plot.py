"""The plot of a sizing log."""

from __future__ import annotations

from pathlib import Path

from .log import log_rows


def plot(log: Path, out: Path) -> None:
    """Cost against evaluations, like Figure 7 of the paper, from a sizing log."""
    # Imported here because matplotlib is slow to load and only a finished run plots.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    recorded = log_rows(log)
    model = [(int(row["index"]), float(row["cost"])) for row in recorded if row["source"] == "model"]
    simulated = [(int(row["index"]), float(row["cost"])) for row in recorded
                 if row["source"] == "simulated" and row["stage"] != "incumbent"]
    figure, axes = pyplot.subplots(figsize=(7, 4))
    if model:
        axes.scatter(*zip(*model), s=2, color="0.65", label="model evaluation")
    if simulated:
        axes.scatter(*zip(*simulated), s=14, color="tab:red", label="simulated evaluation")
    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_yscale("symlog", linthresh=0.01)
    axes.set_xlabel("evaluation")
    axes.set_ylabel("cost (shortfall above 0, area / 36000 um2 - 1 below)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    pyplot.close(figure)
