# ------------------------------------------------------------------------------
# test_loopback.py    loopback coupling script on synthetic runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

RF      = 2.451e9
LO      = 2.449e9
IF      = 2e6
COMMON  = 1.65
PORT_MV = 0.3162
TONE_MV = 3.162
GAIN_DB = 19.0
WINDOW  = ["--rf", RF, "--lo", LO, "--if", IF, "--start", 200e-9, "--stop", 1200e-9]


def if_columns(time, if_mv):
    difference = if_mv * 1e-3 * np.cos(2 * np.pi * IF * time + 0.5)
    return {"v(if_p)": COMMON + 0.5 * difference, "v(if_n)": COMMON - 0.5 * difference}


@pytest.fixture
def runs(uneven_grid, wrdata):
    time = uneven_grid(190e-9, 1210e-9)
    port = (PORT_MV * np.cos(2 * np.pi * RF * time) + 0.02 * np.cos(2 * np.pi * LO * time)) * 1e-3
    antenna = wrdata("antenna.txt", time,
                     {"v(rf_in)": port, **if_columns(time, PORT_MV * 10 ** (GAIN_DB / 20))})

    # the test-mode run writes no port column, since the port is only terminated
    if_test_mv = TONE_MV * 10 ** ((GAIN_DB - 24.0) / 20)
    test = wrdata("test.txt", time, if_columns(time, if_test_mv))
    return antenna, test


def test_known_coupling(runs, script, read_figures):
    antenna, test = runs
    result = script("loopback.py", antenna, test, "--tone-mv", TONE_MV, *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["coupling_db"] == pytest.approx(-24.0, abs=0.01)
    assert values["gain_db"] == pytest.approx(GAIN_DB, abs=0.01)


def test_files_in_wrong_order_fail(runs, script):
    antenna, test = runs
    result = script("loopback.py", test, antenna, "--tone-mv", TONE_MV, *WINDOW)
    assert result.returncode != 0
    assert "v(rf_in)" in result.stderr


def test_test_run_truncated_fails(runs, script):
    antenna, test = runs
    lines = test.read_text().splitlines(keepends=True)
    test.write_text("".join(lines[:len(lines) // 2]))

    result = script("loopback.py", antenna, test, "--tone-mv", TONE_MV, *WINDOW)

    assert result.returncode != 0
    assert "not covered" in result.stderr
