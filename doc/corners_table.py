# ------------------------------------------------------------------------------
# corners_table.py    sweep table from corners.csv as reStructuredText
# ------------------------------------------------------------------------------

import csv
import sys

COLUMNS = [
    ("Corner",         "corner",          None),
    ("Gain (dB)",      "gain_db",         2),
    ("M3 Vds (V)",     "m3_vds_v",        3),
    ("LO swing (V)",   "lo_swing_v",      3),
    ("Loopback (dB)",  "coupling_db",     2),
    ("From tt (dB)",   "coupling_rel_db", 2),
]


def cell(row, key, digits):
    if digits is None:
        return row[key]
    if not row[key]:
        return "failed"
    return f"{float(row[key]):.{digits}f}"


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/corners/corners.csv"
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        sys.exit(f"{path}: no rows")

    header = ", ".join(f'"{title}"' for title, _, _ in COLUMNS)
    print(".. csv-table::")
    print(f"   :header: {header}")
    print("   :widths: 34, 12, 12, 12, 14, 12")
    print()
    for row in rows:
        print("   " + ", ".join(cell(row, key, digits) for _, key, digits in COLUMNS))


if __name__ == "__main__":
    main()
