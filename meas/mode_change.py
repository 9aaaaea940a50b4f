# ------------------------------------------------------------------------------
# mode_change.py    IF amplitude settling after a test-bit change
# ------------------------------------------------------------------------------

import argparse

import numpy as np

import spectrum

GRID_S        = 1e-9
BAND_DB       = 0.1
IF_PERIODS    = 1


def integral_at(time, values, cumulative, points):
    """Integral of the piecewise-linear waveform from its start to each point."""
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    inside = np.interp(points, time, values)
    return cumulative[index] + 0.5 * (points - time[index]) * (values[index] + inside)


def averaged(time, values, span, grid):
    """Moving average over span, sampled on grid."""
    # The integral is taken exactly between samples, because interpolating a
    # running trapezoid sum leaves about 1e-3 of a 70 mV LO line at the IF.
    steps = np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * steps * (values[1:] + values[:-1]))))
    upper = integral_at(time, values, cumulative, grid)
    lower = integral_at(time, values, cumulative, grid - span)
    return (upper - lower) / span


def track(time, values, intermediate, lo, start, stop, grid_step=GRID_S):
    """Centres and amplitudes of sliding windows of whole IF periods from start to stop."""
    period = 1 / intermediate
    window = IF_PERIODS * period
    samples = round(window / grid_step)
    if abs(samples * grid_step - window) > 1e-6 * window:
        raise spectrum.MeasurementError(
            f"grid step {grid_step:g} s does not divide the window of {window:g} s")

    lo_period = 1 / lo
    if start - lo_period < time[0] or stop > time[-1]:
        raise spectrum.MeasurementError(
            f"tracking from {start:g} to {stop:g} s not covered by data from {time[0]:g} "
            f"to {time[-1]:g} s")
    if stop - start < window:
        raise spectrum.MeasurementError(f"{stop - start:g} s is shorter than one window of {window:g} s")

    # Averaging over one LO period first nulls the LO and its harmonics, and
    # leaves about 1e-3 of the RF feedthrough, which a window of whole IF
    # periods does not hold whole periods of.
    grid = start + grid_step * np.arange(int(np.floor((stop - start) / grid_step + 1e-6)) + 1)
    smooth = averaged(time, values, lo_period, grid)

    # one-bin DFT over every window of `samples` points, from running sums,
    # each window's amplitude placed at its centre
    rotated = smooth[:-1] * np.exp(-2j * np.pi * intermediate * grid[:-1])
    running = np.concatenate(([0.0], np.cumsum(rotated)))
    amplitudes = 2 * np.abs(running[samples:] - running[:-samples]) / samples
    centres = grid[:len(amplitudes)] + window / 2
    return centres, amplitudes


def settling(time, values, change, intermediate, lo, band_db=BAND_DB):
    """Settling time after a change, final amplitude and largest excursion in dB."""
    if not time[0] < change < time[-1]:
        raise spectrum.MeasurementError(f"change at {change:g} s lies outside the run")
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise spectrum.MeasurementError(f"time not strictly increasing at {time[backward[0]]:.9g} s")
    if not np.isfinite(values).all():
        raise spectrum.MeasurementError("waveform holds a value that is not finite")

    window = IF_PERIODS / intermediate
    start = change - window / 2
    centres, amplitudes = track(time, values, intermediate, lo, start, time[-1])

    final = amplitudes[-1]
    if not final > 0:
        raise spectrum.MeasurementError("no IF tone at the end of the run")
    error_db = 20 * np.log10(np.maximum(amplitudes, 1e-30) / final)

    outside = np.flatnonzero(np.abs(error_db) > band_db)
    settled = centres[outside[-1] + 1] if outside.size else centres[0]

    # the run must hold a whole window of settled readings before the final one
    if settled > centres[-1] - window:
        raise spectrum.MeasurementError(
            f"IF amplitude is not within {band_db:g} dB of its final value a whole window "
            f"before the end of the run")

    # excursion over the windows that lie wholly after the change
    after = error_db[centres >= change + window / 2]
    excursion = after[np.argmax(np.abs(after))]
    return settled - change, final, excursion


def main():
    parser = argparse.ArgumentParser(description="IF settling after test-bit changes.")
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("NAME", "FILE", "CHANGE"),
                        help="figure prefix, wrdata file relative to $SIGNOFF_DIR, change time in s")
    parser.add_argument("--if", dest="intermediate", type=float, required=True, help="IF tone, Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO, Hz")
    parser.add_argument("--if-nodes", nargs=2, default=["v(if_p)", "v(if_n)"],
                        metavar=("POSITIVE", "NEGATIVE"))
    args = parser.parse_args()

    for name, path, change in args.run:
        time, (positive, negative) = spectrum.read_wrdata(path, args.if_nodes)
        delay, final, excursion = settling(time, positive - negative, float(change),
                                           args.intermediate, args.lo)
        print(f"{name}_settle_ns = {delay * 1e9:.1f}")
        print(f"{name}_final_mv = {final * 1e3:.6f}")
        print(f"{name}_excursion_db = {excursion:.4f}")


if __name__ == "__main__":
    spectrum.run(main)
