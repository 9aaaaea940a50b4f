# ------------------------------------------------------------------------------
# test_feedthrough.py    LO feedthrough script on synthetic runs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

LO        = 2.449e9
STOP      = 20.1e-9
COMMON    = 1.65
LO_MV     = 3.0
LO2_MV    = 0.5
OFFSET_MV = 1.7


def lo_only_run(wrdata, uneven_grid, name="feedthrough.txt"):
    """Differential LO, 2 LO and offset inside the window, another offset outside it."""
    time = uneven_grid(0, STOP + 1e-9, 1e-12, 3e-12)
    inside = (time >= STOP - 49 / LO) & (time <= STOP)
    difference = (np.where(inside, OFFSET_MV, -4.0)
                  + LO_MV * np.cos(2 * np.pi * LO * time + 0.2)
                  + LO2_MV * np.cos(4 * np.pi * LO * time - 0.9)
                  + 0.3 * np.cos(6 * np.pi * LO * time)) * 1e-3
    return wrdata(name, time, {"v(if_p)": COMMON + 0.25 * difference,
                               "v(if_n)": COMMON - 0.75 * difference})


def test_known_feedthrough(wrdata, uneven_grid, script, read_figures):
    path = lo_only_run(wrdata, uneven_grid)
    result = script("feedthrough.py", path, "--lo", LO, "--periods", 49, "--stop", STOP)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["lo_if_dbv"] == pytest.approx(20 * math.log10(LO_MV * 1e-3), abs=0.01)
    assert values["lo2_if_dbv"] == pytest.approx(20 * math.log10(LO2_MV * 1e-3), abs=0.01)
    assert values["if_offset_mv"] == pytest.approx(OFFSET_MV, abs=0.01)


def test_relative_name_read_from_signoff_dir(wrdata, uneven_grid, script, read_figures, tmp_path):
    lo_only_run(wrdata, uneven_grid)
    result = script("feedthrough.py", "feedthrough.txt", "--lo", LO, "--periods", 49, "--stop", STOP,
                    signoff_dir=tmp_path)

    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["if_offset_mv"] == pytest.approx(OFFSET_MV, abs=0.01)


def test_window_past_data_fails(wrdata, uneven_grid, script):
    path = lo_only_run(wrdata, uneven_grid)
    result = script("feedthrough.py", path, "--lo", LO, "--periods", 49, "--stop", STOP + 2e-9)
    assert result.returncode != 0
    assert "not covered" in result.stderr


def test_garbled_file_fails(wrdata, uneven_grid, script):
    path = lo_only_run(wrdata, uneven_grid)
    lines = path.read_text().splitlines(keepends=True)
    lines[3000] = " ".join(lines[3000].split()[:2]) + "\n"
    path.write_text("".join(lines))

    result = script("feedthrough.py", path, "--lo", LO, "--periods", 49, "--stop", STOP)

    assert result.returncode != 0
    assert "fields" in result.stderr
