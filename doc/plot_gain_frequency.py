# ------------------------------------------------------------------------------
# plot_gain_frequency.py    conversion gain against RF frequency
# ------------------------------------------------------------------------------

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LIMIT_DB   = 16
BAND_GHZ   = (2.40, 2.48)
MARGIN     = 0.01
MIN_POINTS = 3

CURVES = [
    ("ff_cold", "ff_cold (1.98 V, -40 C, res/cap high), most gain", "tab:green"),
    ("tt",      "tt",                                               "tab:blue"),
    ("ss_cold", "ss_cold (1.62 V, -40 C, res/cap low), least gain", "tab:purple"),
]


def read_table(path):
    points = defaultdict(list)
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                points[row["corner"]].append((float(row["rf_ghz"]), float(row["gain_db"])))
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"{path}: {error}, run meas/gain_frequency.py first")
    return points


def main():
    table = sys.argv[1] if len(sys.argv) > 1 else "build/gain_frequency/gain_frequency.csv"
    picture = sys.argv[2] if len(sys.argv) > 2 else "doc/gain_frequency.png"

    points = read_table(table)
    missing = [corner for corner, _, _ in CURVES if len(points.get(corner, [])) < MIN_POINTS]
    if missing:
        sys.exit(f"{table}: fewer than {MIN_POINTS} points at {' '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axvspan(*BAND_GHZ, color="0.93", label="band, 2.40 to 2.48 GHz")
    for corner, label, colour in CURVES:
        frequencies, gains = zip(*sorted(points[corner]))
        axes.plot(frequencies, gains, "o-", color=colour, markersize=4, label=label)

    axes.axhline(LIMIT_DB, color="black", linestyle="--", linewidth=1, label=f"limit, {LIMIT_DB} dB")
    axes.set_xlim(BAND_GHZ[0] - MARGIN, BAND_GHZ[1] + MARGIN)
    axes.set_ylim(LIMIT_DB - 4, None)
    axes.set_xlabel("RF frequency (GHz), LO 2 MHz below")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain, extracted core, signoff sim conv_gain", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7.5, loc="lower center", ncol=2)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main()
