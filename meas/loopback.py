# ------------------------------------------------------------------------------
# loopback.py    test-mode coupling against the antenna-path gain
# ------------------------------------------------------------------------------

import argparse

import gain
import spectrum


def main():
    parser = argparse.ArgumentParser(description="Loopback coupling from an antenna-path and a test-mode run.")
    parser.add_argument("antenna_file", help="antenna-path wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("test_file", help="test-mode wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--tone-mv", type=float, required=True, help="test tone amplitude, mV")
    gain.add_arguments(parser)
    args = parser.parse_args()

    if not args.tone_mv > 0:
        raise spectrum.MeasurementError(f"test tone {args.tone_mv:g} mV is not positive")

    ratio, _, _ = gain.conversion_gain(args.antenna_file, args)

    time, (positive, negative) = spectrum.read_wrdata(args.test_file, args.if_nodes)
    if_test = gain.if_amplitude(time, positive, negative, args)

    print(f"coupling_db = {spectrum.decibels(if_test / (ratio * args.tone_mv * 1e-3)):.4f}")
    print(f"gain_db = {spectrum.decibels(ratio):.4f}")


if __name__ == "__main__":
    spectrum.run(main)
