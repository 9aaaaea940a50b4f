# ------------------------------------------------------------------------------
# plot_noise_shares.py    the noise factor's shares at each corner
# ------------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = "build/signoff/dolmen_rx/spec/model/{corner}/noise_sources.csv"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SHOWN = 7


def shares(corner):
    path = Path(RUN.format(corner=corner))
    if not path.is_file():
        sys.exit(f"{path} is missing: run signoff run signoff/dolmen_rx.toml first")
    groups = {"antenna, signal band": 1.0}
    with path.open() as table:
        for row in csv.DictReader(table):
            groups[row["group"]] = groups.get(row["group"], 0.0) + float(row["share_of_factor"])
    if len(groups) < 3:
        sys.exit(f"{path} holds too few sources")
    return groups


factors = {corner: shares(corner) for corner in CORNERS}
largest = {}
for groups in factors.values():
    for name, value in groups.items():
        largest[name] = max(largest.get(name, 0.0), value / sum(groups.values()))
names = sorted(largest, key=lambda name: -largest[name])[:SHOWN]

figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
colours = plt.get_cmap("tab10").colors
for row, corner in enumerate(CORNERS):
    groups = factors[corner]
    total = sum(groups.values())
    left = 0.0
    for index, name in enumerate(names + ["other"]):
        value = groups.get(name, 0.0) if name != "other" else total - sum(groups.get(n, 0.0) for n in names)
        share = value / total
        axes.barh(row, share, left=left, color=colours[index % 10] if name != "other" else "0.8",
                  label=name.replace("_", " ") if row == 0 else None)
        left += share
    axes.text(1.01, row, f"{10 * math.log10(total):.2f} dB", va="center", fontsize=8)
axes.set_yticks(range(len(CORNERS)), CORNERS)
axes.set_xlim(0, 1)
axes.invert_yaxis()
axes.set_xlabel("share of the SSB noise factor (model, estimate from .noise, 290 K source)")
axes.legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.22), frameon=False)
figure.tight_layout()
figure.savefig("doc/noise_shares.png")
