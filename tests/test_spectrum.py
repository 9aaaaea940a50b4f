# ------------------------------------------------------------------------------
# test_spectrum.py    tone amplitudes and wrdata reader
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import spectrum
from spectrum import MeasurementError

RF    = 2.451e9
LO    = 2.449e9
IF    = 2e6
START = 200e-9
STOP  = 1200e-9


def tones(time):
    return (0.9
            + 0.8e-3 * np.cos(2 * np.pi * RF * time + 0.3)
            + 0.2e-3 * np.cos(2 * np.pi * LO * time - 1.1)
            + 5.0e-3 * np.cos(2 * np.pi * IF * time + 2.0))


# ------------------------------------------------------------------------------
# Known tones
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, amplitude, phase", [
    (RF, 0.8e-3,  0.3),
    (LO, 0.2e-3, -1.1),
    (IF, 5.0e-3,  2.0),
])
def test_known_tones_through_file(uneven_grid, wrdata, frequency, amplitude, phase):
    grid = uneven_grid(190e-9, 1210e-9)
    path = wrdata("tones.txt", grid, {"v(x)": tones(grid)})
    time, (values,) = spectrum.read_wrdata(str(path), ["v(x)"])

    result = spectrum.tone(time, values, frequency, START, STOP)

    assert abs(result) == pytest.approx(amplitude, rel=1e-3)
    assert np.angle(result) == pytest.approx(phase, abs=2e-3)


def test_mean_of_offset_tone(uneven_grid):
    time = uneven_grid(190e-9, 1210e-9)
    assert spectrum.mean(time, tones(time), START, STOP) == pytest.approx(0.9, rel=1e-6)


def test_decibels():
    assert spectrum.decibels(2 / math.pi) == pytest.approx(-3.9224, abs=1e-4)
    with pytest.raises(MeasurementError):
        spectrum.decibels(0.0)


# ------------------------------------------------------------------------------
# Refused windows
# ------------------------------------------------------------------------------

def short_record(uneven_grid):
    time = uneven_grid(0, 30e-9, 2e-12, 6e-12)
    return time, np.cos(2 * np.pi * LO * time)


def test_whole_lo_periods_pass(uneven_grid):
    time, values = short_record(uneven_grid)
    stop = 25e-9
    assert abs(spectrum.tone(time, values, LO, stop - 49 / LO, stop)) == pytest.approx(1, rel=1e-3)


def test_non_integer_periods_fail(uneven_grid):
    time, values = short_record(uneven_grid)

    # 20 ns holds 48.98 LO periods
    with pytest.raises(MeasurementError, match="not a whole number"):
        spectrum.tone(time, values, LO, 5e-9, 25e-9)


def test_window_not_covered_fails(uneven_grid):
    time, values = short_record(uneven_grid)
    with pytest.raises(MeasurementError, match="not covered"):
        spectrum.tone(time, values, LO, time[-1] - 40 / LO, time[-1] + 9 / LO)
    with pytest.raises(MeasurementError, match="not covered"):
        spectrum.tone(time, values, LO, time[0] - 9 / LO, time[0] + 40 / LO)


def test_time_not_increasing_fails(uneven_grid):
    time, values = short_record(uneven_grid)
    time[2000] = time[1999]
    with pytest.raises(MeasurementError, match="strictly increasing"):
        spectrum.tone(time, values, LO, 5e-9, 5e-9 + 49 / LO)


def test_non_finite_value_fails(uneven_grid):
    time, values = short_record(uneven_grid)
    values[2000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        spectrum.tone(time, values, LO, 5e-9, 5e-9 + 49 / LO)


def test_coarse_step_fails_only_inside_window(uneven_grid):
    time, values = short_record(uneven_grid)
    gap = (time > 10e-9) & (time < 10.03e-9)
    time, values = time[~gap], values[~gap]

    with pytest.raises(MeasurementError, match="coarser"):
        spectrum.tone(time, values, LO, 5e-9, 5e-9 + 49 / LO)
    spectrum.tone(time, values, LO, 11e-9, 11e-9 + 40 / LO)


# ------------------------------------------------------------------------------
# Refused files
# ------------------------------------------------------------------------------

@pytest.fixture
def good_file(wrdata, uneven_grid):
    time = uneven_grid(0, 2e-9)
    return wrdata("good.txt", time, {"v(if_p)": np.sin(time), "v(if_n)": np.cos(time)})


def edited(path, change):
    lines = path.read_text().splitlines(keepends=True)
    change(lines)
    path.write_text("".join(lines))
    return str(path)


def test_good_file_reads(good_file):
    time, (positive, negative) = spectrum.read_wrdata(str(good_file), ["v(if_p)", "v(if_n)"])
    assert len(time) == len(positive) == len(negative) > 100
    assert time[1] > time[0]


def test_non_numeric_field_fails(good_file):
    def garble(lines):
        lines[50] = lines[50].replace("e", "x", 1)
    with pytest.raises(MeasurementError, match="non-numeric"):
        spectrum.read_wrdata(edited(good_file, garble), ["v(if_p)"])


def test_truncated_last_line_fails(good_file):
    def cut(lines):
        lines[-1] = lines[-1][:20] + "\n"
    with pytest.raises(MeasurementError, match="fields"):
        spectrum.read_wrdata(edited(good_file, cut), ["v(if_p)"])


def test_too_few_rows_fails(good_file):
    def cut(lines):
        del lines[2:]
    with pytest.raises(MeasurementError, match="data rows"):
        spectrum.read_wrdata(edited(good_file, cut), ["v(if_p)"])


def test_missing_column_fails(good_file):
    with pytest.raises(MeasurementError, match="no column v\\(rf_in\\)"):
        spectrum.read_wrdata(str(good_file), ["v(rf_in)", "v(if_p)"])


def test_missing_header_fails(good_file):
    def drop(lines):
        del lines[0]
    with pytest.raises(MeasurementError, match="header"):
        spectrum.read_wrdata(edited(good_file, drop), ["v(if_p)"])
