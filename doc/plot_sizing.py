# ------------------------------------------------------------------------------
# plot_sizing.py    joint sizing curves from the sizing benches' logs
# ------------------------------------------------------------------------------

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUNS = "build/signoff/dolmen_rx.sim.{bench}/spec/{bench}/tt/run.log"


def sweep(bench, width, figure):
    points = []
    with open(RUNS.format(bench=bench)) as log:
        for line in log:
            if line.startswith("sweep "):
                fields = dict(re.findall(r"(\w+)=(\S+)", line))
                points.append((float(fields[width]), float(fields[figure])))
    if len(points) < 3:
        sys.exit(f"{bench}: {len(points)} sweep points in its log, run the bench first")
    return zip(*points)


def draw(path, widths, values, chosen, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.plot(widths, values, "o-", color="tab:blue")
    axes.axvline(chosen, color="tab:red", linestyle="--", linewidth=1, label=f"chosen, {chosen:g} um")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


widths, noise = sweep("lna_sizing", "w1_um", "nf_db")
draw("doc/lna_sizing.png", widths, noise, 500, "W1 (um), W2 = 2/5 W1, input retuned", "LNA noise figure to d2 (dB)")

widths, gain = sweep("gm_sizing", "w3_um", "gain_dbs")
draw("doc/gm_sizing.png", widths, gain, 250, "W3 (um) at 3 mA, tank retuned", "rf_in to M3 drain (dBS)")
