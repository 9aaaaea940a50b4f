# ------------------------------------------------------------------------------
# constant_current.py    constant against PTAT reference, table of runs
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

REFERENCES = ["constant", "ptat"]
COLUMNS    = ["gain_db", "lo_swing_v", "m3_vds_v", "power_mw"]
FIGURE     = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(root, bench, corner):
    """The one folder of a corner's run, named by signoff after the corner and any --at."""
    parent = root / "spec" / bench
    found = [path for path in parent.glob("*")
             if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))]
    if len(found) != 1:
        raise TableError(f"{parent}: {len(found)} run folders for {corner}, one expected")
    return found[0]


def figures(path):
    """The name = number lines of a log, each name at most once."""
    if not path.is_file():
        raise TableError(f"{path}: missing")

    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("Error"):
            raise TableError(f"{path}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, number = match.groups()
        if name in values:
            raise TableError(f"{path}: {name} printed twice")
        values[name] = float(number)
    return values


def pick(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise TableError(f"{path}: no {' '.join(missing)}")
    return {name: values[name] for name in names}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def gain_row(root, corner):
    # signoff runs the post only after a clean deck run, so post.log vouches for run.log
    folder = run_folder(root / "conv_gain", "conv_gain", corner)
    row = pick(figures(folder / "post.log"), ["gain_db"], folder / "post.log")
    row |= pick(figures(folder / "run.log"), ["lo_swing_v", "m3_vds_v"], folder / "run.log")
    return row


def power_row(root, corner):
    folder = run_folder(root / "power", "power", corner)
    return pick(figures(folder / "run.log"), ["power_mw"], folder / "run.log")


def collect(folder, corners, power_corners):
    rows = []
    for reference in REFERENCES:
        root = folder / reference
        for corner in corners:
            row = {"reference": reference, "corner": corner, **gain_row(root, corner)}
            row["power_mw"] = power_row(root, corner)["power_mw"] if corner in power_corners else None
            rows.append(row)
    return rows


def spread(rows, reference):
    gains = [row["gain_db"] for row in rows if row["reference"] == reference]
    return max(gains) - min(gains)


def write(rows, path):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["reference", "corner", *COLUMNS])
        for row in rows:
            writer.writerow([row["reference"], row["corner"],
                             *("" if row[name] is None else f"{row[name]:.5g}" for name in COLUMNS)])


def main():
    parser = argparse.ArgumentParser(description="Table of the constant and PTAT reference runs.")
    parser.add_argument("folder", type=Path, help="holds constant/ and ptat/, each with conv_gain/ and power/")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--power-corners", nargs="+", default=["tt"])
    parser.add_argument("--table", type=Path, required=True, help="CSV to write")
    args = parser.parse_args()

    rows = collect(args.folder, args.corners, args.power_corners)
    write(rows, args.table)

    sys.stdout.write(args.table.read_text())
    for reference in REFERENCES:
        print(f"{reference}_spread_db = {spread(rows, reference):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"constant_current.py: {error}")
