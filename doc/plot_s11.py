# ------------------------------------------------------------------------------
# plot_s11.py    input match over the band at four corners
# ------------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TRACE    = "{runs}/spec/s11/{corner}/s11.txt"
LIMIT_DB = -7
BAND_GHZ = (2.40, 2.48)
MARGIN   = 0.01

CURVES = [
    ("tt",      "tt",                                    "tab:blue"),
    ("ss_cold", "ss_cold (1.62 V, -40 C, res/cap low)",  "tab:purple"),
    ("ss_hot",  "ss_hot (1.62 V, 105 C, res/cap high)",  "tab:red"),
    ("ff_cold", "ff_cold (1.98 V, -40 C, res/cap high)", "tab:green"),
]


def trace(runs, corner):
    path = TRACE.format(runs=runs, corner=corner)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        sys.exit(f"{error}, run the s11 bench at {corner} first")

    if header != ["frequency", "s11_trace"]:
        sys.exit(f"{path}: header {' '.join(header)} is not frequency and s11_trace")
    try:
        points = [(float(row[0]) / 1e9, float(row[1])) for row in rows if len(row) == 2]
    except ValueError:
        sys.exit(f"{path}: non-numeric field")
    if len(points) != len(rows) or len(points) < 3:
        sys.exit(f"{path}: {len(points)} usable rows of {len(rows)}")

    frequencies = [frequency for frequency, _ in points]
    if frequencies[0] > BAND_GHZ[0] or frequencies[-1] < BAND_GHZ[1]:
        sys.exit(f"{path}: {frequencies[0]} to {frequencies[-1]} GHz does not cover the band")
    return zip(*points)


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else "build/s11"
    picture = sys.argv[2] if len(sys.argv) > 2 else "doc/s11.png"

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axvspan(*BAND_GHZ, color="0.93", label="band, 2.40 to 2.48 GHz")
    for corner, label, colour in CURVES:
        frequencies, s11 = trace(runs, corner)
        axes.plot(frequencies, s11, color=colour, label=label)

    axes.axhline(LIMIT_DB, color="black", linestyle="--", linewidth=1, label=f"limit, {LIMIT_DB} dB")
    axes.set_xlim(BAND_GHZ[0] - MARGIN, BAND_GHZ[1] + MARGIN)
    axes.set_ylim(top=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("S11 at rf_in, extracted core, signoff sim s11", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main()
