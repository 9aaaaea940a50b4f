# ------------------------------------------------------------------------------
# two_tone.py    third-order intercept from a two-tone run
# ------------------------------------------------------------------------------

import argparse
import cmath
import collections
import csv
import math
import os

import gain
import spectrum

PORT_OHMS         = 50
TONE_MATCH_DB     = 0.1
ABSENT_RATIO      = 1e-3
FLOOR_MARGIN_DB   = 20
GRID_TOLERANCE    = 1e-6
PHASE_MATCH_DEG   = 20
MIN_LEVEL_STEP_DB = 3

ORDER_COLUMNS = ["line", "tone_dbm", "total_mv", "third_mv", "second_mv", "iip3_third_dbm"]

Reading = collections.namedtuple("Reading", "fundamental wanted product spurious iip3 floor")


def available_dbm(emf):
    return 10 * math.log10(emf ** 2 / (8 * PORT_OHMS) / 1e-3)


def label(frequency):
    return f"{frequency / 1e6:g}mhz".replace(".", "p")


# ------------------------------------------------------------------------------
# Frequency plan
# ------------------------------------------------------------------------------

def if_plan(tones, lo):
    """IF frequencies of each tone and of the third-order product next to it."""
    first, second = sorted(tones)
    plan = [
        (abs(first - lo),  abs(2 * first - second - lo)),
        (abs(second - lo), abs(2 * second - first - lo)),
    ]

    lines = [frequency for pair in plan for frequency in pair]
    if min(lines) <= 0 or len(set(lines)) != len(lines):
        raise spectrum.MeasurementError(
            f"tones {first:g} and {second:g} Hz with the LO at {lo:g} Hz do not give four "
            f"distinct IF lines")
    return plan


def check_grid(tones, lo):
    """Tone spacing, after checking that every product falls on a multiple of it."""
    spacing = abs(tones[1] - tones[0])
    for frequency in (*tones, lo):
        multiple = frequency / spacing
        if abs(multiple - round(multiple)) > GRID_TOLERANCE:
            raise spectrum.MeasurementError(
                f"{frequency:g} Hz is not a whole multiple of the tone spacing {spacing:g} Hz, "
                f"so no IF bin is free of products")
    return spacing


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def phasor(time, values, frequency, args):
    """Complex amplitude, its phase taken at the window's start."""
    return spectrum.tone(time, values, frequency, args.start, args.stop) * cmath.exp(
        2j * math.pi * frequency * args.start)


def line(time, values, frequency, args):
    return abs(phasor(time, values, frequency, args))


def degrees(value):
    return math.degrees(cmath.phase(value))


def floor_near(time, difference, frequency, args):
    """Largest line half a tone spacing either side, where no product can fall."""
    half = check_grid(args.tones, args.lo) / 2
    return max(line(time, difference, frequency + offset, args) for offset in (-half, half))


def port_above_lo(time, port, tones, args):
    leak = line(time, port, args.lo, args)
    for frequency in tones:
        level = line(time, port, frequency, args)
        if leak >= level:
            raise spectrum.MeasurementError(
                f"port is {leak * 1e3:.4g} mV at the LO {args.lo:g} Hz and only {level * 1e3:.4g} mV "
                f"at the tone {frequency:g} Hz")


def source_emfs(time, source, args):
    """EMF of each tone, and whether the second one is off."""
    emfs = [line(time, source, frequency, args) for frequency in args.tones]
    if not emfs[0] > 0:
        raise spectrum.MeasurementError(f"no source tone at {args.tones[0]:g} Hz")
    if emfs[1] < ABSENT_RATIO * emfs[0]:
        return emfs, True

    mismatch = abs(spectrum.decibels(emfs[0] / emfs[1]))
    if mismatch > TONE_MATCH_DB:
        raise spectrum.MeasurementError(
            f"source tones differ by {mismatch:.3f} dB, more than {TONE_MATCH_DB} dB")
    return emfs, False


def two_tone_figures(time, port, difference, emfs, args):
    port_above_lo(time, port, args.tones, args)
    tone_dbm = available_dbm(sum(emfs) / 2)

    readings = []
    for fundamental, product in if_plan(args.tones, args.lo):
        wanted = phasor(time, difference, fundamental, args)
        spurious = phasor(time, difference, product, args)
        if not abs(spurious) < abs(wanted):
            raise spectrum.MeasurementError(
                f"IF line at {product:g} Hz ({abs(spurious) * 1e3:.4g} mV) is not below the tone at "
                f"{fundamental:g} Hz ({abs(wanted) * 1e3:.4g} mV)")

        floor = floor_near(time, difference, product, args)
        margin = spectrum.decibels(abs(spurious) / floor) if floor > 0 else math.inf
        if margin < FLOOR_MARGIN_DB:
            raise spectrum.MeasurementError(
                f"IF line at {product:g} Hz ({abs(spurious) * 1e3:.4g} mV) stands {margin:.1f} dB above "
                f"the {floor * 1e3:.4g} mV beside it, less than {FLOOR_MARGIN_DB} dB")

        # each product is referred through the tone next to it, the IF gain of
        # the two differing by the IF pole
        iip3 = tone_dbm + spectrum.decibels(abs(wanted) / abs(spurious)) / 2
        readings.append(Reading(fundamental, wanted, product, spurious, iip3, floor))

    by_product = sorted(readings, key=lambda reading: reading.product)
    by_fundamental = sorted(readings, key=lambda reading: reading.fundamental)
    figures = {"tone_dbm": tone_dbm}
    figures |= {f"iip3_{label(reading.product)}_dbm": reading.iip3 for reading in by_product}
    figures |= {f"if_{label(reading.fundamental)}_mv": abs(reading.wanted) * 1e3 for reading in by_fundamental}
    figures |= {f"im3_{label(reading.product)}_mv": abs(reading.spurious) * 1e3 for reading in by_product}
    figures |= {f"floor_{label(reading.product)}_mv": reading.floor * 1e3 for reading in by_product}

    # phases at the window's start, which the order split compares between levels
    figures |= {f"if_{label(reading.fundamental)}_deg": degrees(reading.wanted) for reading in by_fundamental}
    figures |= {f"im3_{label(reading.product)}_deg": degrees(reading.spurious) for reading in by_product}
    return figures


def one_tone_figures(time, port, difference, emfs, args):
    """With the second tone off, the lines where the products would fall show the floor."""
    port_above_lo(time, port, args.tones[:1], args)
    fundamental = abs(args.tones[0] - args.lo)
    products = sorted(product for _, product in if_plan(args.tones, args.lo))

    figures = {"tone_dbm": available_dbm(emfs[0]),
               f"if_{label(fundamental)}_mv": line(time, difference, fundamental, args) * 1e3}
    for product in products:
        figures[f"line_{label(product)}_mv"] = line(time, difference, product, args) * 1e3
    for product in products:
        figures[f"floor_{label(product)}_mv"] = floor_near(time, difference, product, args) * 1e3
    return figures


def measure(args):
    """Figures of a run and whether it held one tone."""
    check_grid(args.tones, args.lo)
    nodes = [args.source_node, args.rf_node, *args.if_nodes]
    time, (source, port, positive, negative) = spectrum.read_wrdata(args.file, nodes)

    emfs, one_tone = source_emfs(time, source, args)
    reader = one_tone_figures if one_tone else two_tone_figures
    return reader(time, port, positive - negative, emfs, args), one_tone


# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------

def table_phasor(row, name):
    return float(row[f"{name}_mv"]) * cmath.exp(1j * math.radians(float(row[f"{name}_deg"])))


def split_orders(rows, plan):
    """Third- and second-order parts of each product line from two tone levels.

    Each product line is taken as c3 a^3 + c2 a^2 in the tone amplitude a, the
    second-order part being the IM2 beat or the IF harmonic that the LO's duty
    imbalance passes. The phasors of the two runs share their time reference.
    """
    if len(rows) != 2:
        raise spectrum.MeasurementError(f"{len(rows)} rows for one corner, two levels needed")
    low, high = sorted(rows, key=lambda row: float(row["tone_dbm"]))
    levels = [float(low["tone_dbm"]), float(high["tone_dbm"])]
    if levels[1] - levels[0] < MIN_LEVEL_STEP_DB:
        raise spectrum.MeasurementError(
            f"levels {levels[0]:g} and {levels[1]:g} dBm are closer than {MIN_LEVEL_STEP_DB} dB")

    for fundamental, _ in plan:
        name = f"if_{label(fundamental)}"
        turn = cmath.phase(table_phasor(high, name) / table_phasor(low, name))
        if abs(math.degrees(turn)) > PHASE_MATCH_DEG:
            raise spectrum.MeasurementError(
                f"{name} turns by {math.degrees(turn):.1f} degrees between the levels, so the runs "
                f"do not share a time reference")

    amplitudes = [10 ** (level / 20) for level in levels]
    results = []
    for fundamental, product in plan:
        name = f"im3_{label(product)}"
        measured = [table_phasor(low, name), table_phasor(high, name)]
        determinant = amplitudes[0] ** 3 * amplitudes[1] ** 2 - amplitudes[1] ** 3 * amplitudes[0] ** 2
        third = (measured[0] * amplitudes[1] ** 2 - measured[1] * amplitudes[0] ** 2) / determinant
        second = (amplitudes[0] ** 3 * measured[1] - amplitudes[1] ** 3 * measured[0]) / determinant

        for row, level, amplitude, total in zip((low, high), levels, amplitudes, measured):
            wanted = float(row[f"if_{label(fundamental)}_mv"])
            third_mv = abs(third) * amplitude ** 3
            results.append({
                "line": label(product), "tone_dbm": level, "total_mv": abs(total),
                "third_mv": third_mv, "second_mv": abs(second) * amplitude ** 2,
                "iip3_third_dbm": level + spectrum.decibels(wanted / third_mv) / 2,
            })
    return results


def orders_table(source, target, plan):
    with open(source) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise spectrum.MeasurementError(f"{source}: no rows")

    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)

    with open(target, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner", *ORDER_COLUMNS])
        for corner, group in corners.items():
            try:
                results = split_orders(group, plan)
            except (KeyError, ValueError) as error:
                raise spectrum.MeasurementError(f"{source}: {corner}: {error}") from None
            for result in results:
                writer.writerow([corner, result["line"],
                                 *(f"{result[name]:.6g}" for name in ORDER_COLUMNS[1:])])


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def append_row(path, corner, figures):
    header = ["corner", *figures]
    if os.path.exists(path):
        with open(path) as table:
            existing = next(csv.reader(table), None)
        if existing != header:
            raise spectrum.MeasurementError(f"{path}: header {existing} does not match {header}")
    else:
        with open(path, "w", newline="") as table:
            csv.writer(table).writerow(header)

    with open(path, "a", newline="") as table:
        csv.writer(table).writerow([corner, *(f"{value:.6g}" for value in figures.values())])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="IIP3 of a two-tone transient run.")
    parser.add_argument("file", nargs="?", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--tones", type=float, nargs=2, required=True, metavar=("F1", "F2"),
                        help="the two RF tones, Hz; a run with F2 off reads as one tone")
    parser.add_argument("--lo", type=float, required=True, help="LO, Hz")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window stop, s")
    parser.add_argument("--source-node", default="v(rf_src)", help="EMF of both tones")
    parser.add_argument("--rf-node", default="v(rf_in)")
    gain.add_if_nodes(parser)
    parser.add_argument("--table", nargs=2, metavar=("TWO_TONE_CSV", "ONE_TONE_CSV"),
                        help="append the figures as a row to the file for the kind of run")
    parser.add_argument("--corner", default="", help="first column of the row")
    parser.add_argument("--split", nargs=2, metavar=("TWO_TONE_CSV", "ORDERS_CSV"),
                        help="in place of a run, split each product line of a table into its orders")
    args = parser.parse_args()

    if args.split:
        if args.file is not None:
            parser.error("--split reads a table, not a run")
        orders_table(*args.split, if_plan(args.tones, args.lo))
        with open(args.split[1]) as table:
            print(table.read(), end="")
        return

    if args.file is None or args.start is None or args.stop is None:
        parser.error("a run needs its file, --start and --stop")

    figures, one_tone = measure(args)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.table:
        append_row(args.table[1] if one_tone else args.table[0], args.corner, figures)


if __name__ == "__main__":
    spectrum.run(main)
