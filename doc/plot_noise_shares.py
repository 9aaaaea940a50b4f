# ------------------------------------------------------------------------------
# plot_noise_shares.py    the noise factor's shares at each corner
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = "{build}/dolmen_rx/spec/model/{corner}/command.log"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SHOWN = 7


def shares(build, corner):
    """The model bench's printed shares of the noise factor, and its noise figure."""
    path = Path(RUN.format(build=build, corner=corner))
    if not path.is_file():
        sys.exit(f"{path} is missing: run signoff run signoff/dolmen_rx.toml first")
    text = path.read_text()
    groups = {name: float(value) for name, value in re.findall(r"^nf_share_(\w+) = (\S+)$", text, re.M)}
    figure = re.search(r"^nf_ssb_db = (\S+)$", text, re.M)
    if len(groups) < 3 or not figure:
        sys.exit(f"{path} holds no noise shares")
    if abs(sum(groups.values()) - 1) > 0.01:
        sys.exit(f"{path}: the shares add up to {sum(groups.values()):.3f}")
    return groups, float(figure[1])


build = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
factors = {corner: shares(build, corner) for corner in CORNERS}
largest = {}
for groups, _ in factors.values():
    for name, value in groups.items():
        largest[name] = max(largest.get(name, 0.0), value)
names = sorted(largest, key=lambda name: -largest[name])[:SHOWN]

figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
colours = plt.get_cmap("tab10").colors
for row, corner in enumerate(CORNERS):
    groups, noise_figure = factors[corner]
    left = 0.0
    for index, name in enumerate(names + ["other"]):
        share = groups.get(name, 0.0) if name != "other" else 1 - sum(groups.get(n, 0.0) for n in names)
        axes.barh(row, share, left=left, color=colours[index % 10] if name != "other" else "0.8",
                  label=name.replace("_", " ") if row == 0 else None)
        left += share
    axes.text(1.01, row, f"{noise_figure:.2f} dB", va="center", fontsize=8)
axes.set_yticks(range(len(CORNERS)), CORNERS)
axes.set_xlim(0, 1)
axes.invert_yaxis()
axes.set_xlabel("share of the SSB noise factor (model, estimate from .noise, 290 K source)")
axes.legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.22), frameon=False)
figure.tight_layout()
figure.savefig("doc/noise_shares.png")
