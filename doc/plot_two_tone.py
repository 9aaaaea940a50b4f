# ------------------------------------------------------------------------------
# plot_two_tone.py    two-tone IF lines against tone level
# ------------------------------------------------------------------------------

import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

IF_LOAD_OHMS = 10e3
EXTEND_DBM   = 0.0

# figure, ideal slope drawn through it (0 for none), its style, legend text,
# marker and whether it is filled, the hollow ones lying over the filled
LINES = [
    ("if_2mhz_mv",  1, "-",  "2 MHz",      "o", True),
    ("if_3mhz_mv",  0, "",   "3 MHz",      "s", False),
    ("im3_1mhz_mv", 3, "--", "IM3 1 MHz",  "v", True),
    ("im3_4mhz_mv", 3, ":",  "IM3 4 MHz",  "^", False),
]

COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:purple"]


def if_dbm(amplitude_mv):
    """Power of a differential IF amplitude into the bench's 10 kohm load."""
    volts = float(amplitude_mv) * 1e-3
    return 10 * math.log10(volts ** 2 / (2 * IF_LOAD_OHMS) / 1e-3)


def read(path):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        sys.exit(f"{path}: no rows")

    missing = [key for key, *_ in LINES if key not in rows[0]]
    if missing or "tone_dbm" not in rows[0]:
        sys.exit(f"{path}: no column {' '.join(missing or ['tone_dbm'])}")

    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    for name, points in corners.items():
        if len({row["tone_dbm"] for row in points}) != 2:
            sys.exit(f"{path}: {name} has {len(points)} rows, two tone levels needed")
    return corners


def slope(levels, powers):
    """Change of IF power per dB of tone level between the two levels."""
    return (powers[1] - powers[0]) / (levels[1] - levels[0])


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_two_tone.py TABLE.csv PICTURE.png")
    source, target = sys.argv[1:]
    corners = read(source)

    figure, axes = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    lowest = 0.0
    for colour, (corner, rows) in zip(COLOURS, corners.items()):
        rows = sorted(rows, key=lambda row: float(row["tone_dbm"]))
        levels = np.array([float(row["tone_dbm"]) for row in rows])
        span = np.array([levels.min() - 5, EXTEND_DBM])

        for key, ideal, style, title, marker, filled in LINES:
            powers = np.array([if_dbm(row[key]) for row in rows])
            measured = slope(levels, powers)
            lowest = min(lowest, powers.min())
            print(f"{corner} {key} slope {measured:.2f}")

            axes.plot(levels, powers, marker, color=colour, linestyle="none",
                      markerfacecolor=colour if filled else "none", markersize=7 if filled else 9,
                      label=f"{corner}, {title}, slope {measured:.2f}")

            # The ideal slope is drawn through the higher level, which stands
            # farther above the floor, so its crossing gives that level's intercept.
            if ideal:
                offset = powers[-1] - ideal * levels[-1]
                axes.plot(span, ideal * span + offset, style, color=colour, linewidth=0.8)

    axes.set_title("1:1 and 3:1 lines through the higher level", fontsize=9)
    axes.set_xlabel("available power per tone (dBm)")
    axes.set_ylabel("IF line power into 10 kohm (dBm)")
    axes.set_ylim(bottom=lowest - 10, top=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6.5, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
