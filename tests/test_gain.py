# ------------------------------------------------------------------------------
# test_gain.py    conversion gain script on synthetic runs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

RF      = 2.451e9
LO      = 2.449e9
IF      = 2e6
PORT_MV = 0.3162
COMMON  = 1.65
WINDOW  = ["--rf", RF, "--lo", LO, "--if", IF, "--start", 200e-9, "--stop", 1200e-9]


def run_file(wrdata, time, port, difference, name="conv_gain.txt"):
    return wrdata(name, time, {
        "v(rf_in)": port,
        "v(if_p)":  COMMON + 0.5 * difference,
        "v(if_n)":  COMMON - 0.5 * difference,
    })


def mixer_run(wrdata, time, port_mv, gain_db, lo_leak_mv=0.02, name="conv_gain.txt"):
    """Port tone with an LO leak, and an IF at the given gain over the port amplitude."""
    port = (port_mv * np.cos(2 * np.pi * RF * time + 0.4)
            + lo_leak_mv * np.cos(2 * np.pi * LO * time)) * 1e-3
    if_mv = port_mv * 10 ** (gain_db / 20)
    difference = (if_mv * np.cos(2 * np.pi * IF * time - 0.7)
                  + 5.0 * np.cos(2 * np.pi * LO * time + 1.0)) * 1e-3
    return run_file(wrdata, time, port, difference, name)


@pytest.fixture
def time(uneven_grid):
    return uneven_grid(190e-9, 1210e-9)


# ------------------------------------------------------------------------------
# Known gains
# ------------------------------------------------------------------------------

def test_matched_port(wrdata, script, read_figures, time):
    result = script("gain.py", mixer_run(wrdata, time, PORT_MV, 19.0), *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["gain_db"] == pytest.approx(19.0, abs=0.01)
    assert values["rf_mv"] == pytest.approx(PORT_MV, rel=1e-3)
    assert values["if_mv"] == pytest.approx(PORT_MV * 10 ** (19.0 / 20), rel=1e-3)


def test_unmatched_port_uses_port_voltage(wrdata, script, read_figures, time):
    result = script("gain.py", mixer_run(wrdata, time, 0.6 * PORT_MV, 19.0), *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["rf_mv"] == pytest.approx(0.6 * PORT_MV, rel=1e-3)
    assert values["gain_db"] == pytest.approx(19.0, abs=0.01)


def test_square_switching_gives_two_over_pi(wrdata, script, read_figures, time):
    port = PORT_MV * 1e-3 * np.cos(2 * np.pi * RF * time + 0.4)
    difference = port * np.sign(np.cos(2 * np.pi * LO * time))
    path = run_file(wrdata, time, port, difference)

    result = script("gain.py", path, *WINDOW)

    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["gain_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.05)


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

def test_rf_and_lo_swapped_fails(wrdata, script, time):
    port = (0.1 * np.cos(2 * np.pi * RF * time) + PORT_MV * np.cos(2 * np.pi * LO * time)) * 1e-3
    difference = 1e-3 * np.cos(2 * np.pi * IF * time)
    path = run_file(wrdata, time, port, difference)

    result = script("gain.py", path, *WINDOW)

    assert result.returncode != 0
    assert "RF tone" in result.stderr


def test_truncated_waveform_fails(wrdata, script, time):
    path = mixer_run(wrdata, time[time < 1000e-9], PORT_MV, 19.0)
    result = script("gain.py", path, *WINDOW)
    assert result.returncode != 0
    assert "not covered" in result.stderr


def test_non_integer_periods_fail(wrdata, script, time):
    window = WINDOW[:-1] + [1200.1e-9]
    result = script("gain.py", mixer_run(wrdata, time, PORT_MV, 19.0), *window)
    assert result.returncode != 0
    assert "not a whole number" in result.stderr


def test_non_numeric_field_fails(wrdata, script, time):
    path = mixer_run(wrdata, time, PORT_MV, 19.0)
    lines = path.read_text().splitlines(keepends=True)
    lines[70000] = lines[70000].replace("e-0", "e-0?", 1)
    path.write_text("".join(lines))

    result = script("gain.py", path, *WINDOW)

    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_missing_column_fails(wrdata, script, time):
    path = wrdata("conv_gain.txt", time, {"v(rf_in)": np.cos(time), "v(if_p)": np.sin(time)})
    result = script("gain.py", path, *WINDOW)
    assert result.returncode != 0
    assert "v(if_n)" in result.stderr


def test_missing_file_fails(script, tmp_path):
    result = script("gain.py", "conv_gain.txt", *WINDOW, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "conv_gain.txt" in result.stderr
