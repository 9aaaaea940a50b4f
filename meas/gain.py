# ------------------------------------------------------------------------------
# gain.py    conversion gain from the rf_in port to the IF
# ------------------------------------------------------------------------------

import argparse

import spectrum


def add_if_nodes(parser):
    parser.add_argument("--if-nodes", nargs=2, default=["v(if_p)", "v(if_n)"],
                        metavar=("POSITIVE", "NEGATIVE"))


def add_arguments(parser):
    parser.add_argument("--rf", type=float, required=True, help="RF tone, Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO, Hz")
    parser.add_argument("--if", dest="intermediate", type=float, required=True, help="IF tone, Hz")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--rf-node", default="v(rf_in)")
    add_if_nodes(parser)


def if_amplitude(time, positive, negative, args):
    return abs(spectrum.tone(time, positive - negative, args.intermediate, args.start, args.stop))


def conversion_gain(path, args):
    """Gain as a ratio, with the port and IF amplitudes in volts."""
    time, (port, positive, negative) = spectrum.read_wrdata(path, [args.rf_node, *args.if_nodes])

    rf = abs(spectrum.tone(time, port, args.rf, args.start, args.stop))
    lo = abs(spectrum.tone(time, port, args.lo, args.start, args.stop))

    # refuse a run whose strongest port line is not the RF tone, as with RF and LO swapped
    if lo >= rf:
        raise spectrum.MeasurementError(
            f"{args.rf_node} is {lo * 1e3:.4g} mV at {args.lo:g} Hz and only {rf * 1e3:.4g} mV "
            f"at the RF tone {args.rf:g} Hz")

    intermediate = if_amplitude(time, positive, negative, args)
    return intermediate / rf, rf, intermediate


def main():
    parser = argparse.ArgumentParser(description="Conversion gain of one transient run.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR")
    add_arguments(parser)
    args = parser.parse_args()

    ratio, rf, intermediate = conversion_gain(args.file, args)

    print(f"gain_db = {spectrum.decibels(ratio):.4f}")
    print(f"rf_mv = {rf * 1e3:.6f}")
    print(f"if_mv = {intermediate * 1e3:.6f}")


if __name__ == "__main__":
    spectrum.run(main)
