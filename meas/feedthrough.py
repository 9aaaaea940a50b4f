# ------------------------------------------------------------------------------
# feedthrough.py    LO feedthrough and offset at the IF
# ------------------------------------------------------------------------------

import argparse

import gain
import spectrum


def main():
    parser = argparse.ArgumentParser(description="LO feedthrough and IF offset of an LO-only run.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--lo", type=float, required=True, help="LO, Hz")
    parser.add_argument("--periods", type=int, required=True, help="LO periods in the window")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    gain.add_if_nodes(parser)
    args = parser.parse_args()

    start = args.stop - args.periods / args.lo
    time, (positive, negative) = spectrum.read_wrdata(args.file, args.if_nodes)
    difference = positive - negative

    lo = abs(spectrum.tone(time, difference, args.lo, start, args.stop))
    second = abs(spectrum.tone(time, difference, 2 * args.lo, start, args.stop))
    offset = spectrum.mean(time, difference, start, args.stop)

    print(f"lo_if_dbv = {spectrum.decibels(lo):.4f}")
    print(f"lo2_if_dbv = {spectrum.decibels(second):.4f}")
    print(f"if_offset_mv = {offset * 1e3:.6f}")


if __name__ == "__main__":
    spectrum.run(main)
