# ------------------------------------------------------------------------------
# test_mode_change.py    IF settling script on synthetic runs
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

IF      = 2e6
LO      = 2.449e9
COMMON  = 1.65
CHANGE  = 0.5e-6
STOP    = 2.5e-6
IF_MV   = 3.0
WINDOW  = 1 / IF
ARGS    = ["--if", IF, "--lo", LO]

# relative envelope error at the edges of the 0.1 dB band
BELOW = 1 - 10 ** (-0.1 / 20)
ABOVE = 10 ** (0.1 / 20) - 1


def envelope_run(wrdata, time, envelope, name="mon.txt"):
    """IF carrying the envelope at 2 MHz, with an LO line, RF feedthrough and an offset."""
    difference = (envelope * np.cos(2 * np.pi * IF * time + 0.4)
                  + 70e-3 * np.cos(2 * np.pi * LO * time + 1.0)
                  + 2e-3 * np.cos(2 * np.pi * (LO + IF) * time)
                  + 10e-3)
    return wrdata(name, time, {
        "v(if_p)": COMMON + 0.5 * difference,
        "v(if_n)": COMMON - 0.5 * difference,
    })


def exponential(time, depth, tau):
    """Envelope that leaves its level by depth at the change and returns with tau."""
    after = np.clip(time - CHANGE, 0, None)
    shape = np.where(time >= CHANGE, np.exp(-after / tau), 0.0)
    return IF_MV * 1e-3 * (1 + depth * shape)


def expected_settling(depth, tau, band):
    """Envelope's own 0.1 dB time, plus the bias of a window placed at its centre."""
    half = WINDOW / (2 * tau)
    return tau * math.log(abs(depth) / band) + tau * math.log(math.sinh(half) / half)


@pytest.fixture
def time(uneven_grid):
    return uneven_grid(0.0, STOP, shortest=8e-12, longest=12e-12)


# ------------------------------------------------------------------------------
# Known settling
# ------------------------------------------------------------------------------

def test_known_exponential_recovery(wrdata, script, read_figures, time):
    tau = 0.25e-6
    path = envelope_run(wrdata, time, exponential(time, -0.1, tau))

    result = script("mode_change.py", "--run", "mon", path, CHANGE, *ARGS)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["mon_settle_ns"] == pytest.approx(expected_settling(-0.1, tau, BELOW) * 1e9, abs=50)
    assert values["mon_final_mv"] == pytest.approx(IF_MV, rel=1e-3)
    assert values["mon_excursion_db"] < -0.2


def test_settling_from_above(wrdata, script, read_figures, time):
    tau = 0.25e-6
    path = envelope_run(wrdata, time, exponential(time, 0.1, tau))

    result = script("mode_change.py", "--run", "mon", path, CHANGE, *ARGS)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["mon_settle_ns"] == pytest.approx(expected_settling(0.1, tau, ABOVE) * 1e9, abs=50)
    assert values["mon_excursion_db"] > 0.2


def test_instant_step_reads_half_window(wrdata, script, read_figures, time):
    envelope = np.where(time >= CHANGE, IF_MV * 1e-3, 0.0)
    path = envelope_run(wrdata, time, envelope, name="loop.txt")

    result = script("mode_change.py", "--run", "loop", path, CHANGE, *ARGS)

    # the window centred at the change holds half the new tone
    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    expected = WINDOW * (1 - BELOW - 0.5)
    assert values["loop_settle_ns"] == pytest.approx(expected * 1e9, abs=15)
    assert values["loop_excursion_db"] == pytest.approx(0, abs=0.05)


def test_no_change_settles_at_once(wrdata, script, read_figures, time):
    path = envelope_run(wrdata, time, np.full_like(time, IF_MV * 1e-3))
    result = script("mode_change.py", "--run", "mon", path, CHANGE, *ARGS)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["mon_settle_ns"] == pytest.approx(0, abs=1)


def test_two_runs_in_either_order(wrdata, script, read_figures, time):
    slow = envelope_run(wrdata, time, exponential(time, -0.1, 0.25e-6), name="slow.txt")
    fast = envelope_run(wrdata, time, exponential(time, -0.1, 0.1e-6), name="fast.txt")

    first = script("mode_change.py", "--run", "mon", slow, CHANGE, "--run", "loop", fast, CHANGE, *ARGS)
    second = script("mode_change.py", "--run", "mon", fast, CHANGE, "--run", "loop", slow, CHANGE, *ARGS)

    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr
    one, two = read_figures(first.stdout), read_figures(second.stdout)
    assert one["mon_settle_ns"] == two["loop_settle_ns"]
    assert one["loop_settle_ns"] == two["mon_settle_ns"]
    assert one["mon_settle_ns"] > one["loop_settle_ns"] + 150


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

def test_run_ending_before_settling_fails(wrdata, script, time):
    short = time < 1.3e-6
    path = envelope_run(wrdata, time[short], exponential(time[short], -0.1, 0.5e-6))

    result = script("mode_change.py", "--run", "mon", path, CHANGE, *ARGS)

    assert result.returncode != 0
    assert "not within" in result.stderr


def test_truncated_file_fails(wrdata, script, time):
    path = envelope_run(wrdata, time, exponential(time, -0.1, 0.25e-6))
    text = path.read_text()
    path.write_text(text[:len(text) // 2] + "1.3e-6 1.6")

    result = script("mode_change.py", "--run", "mon", path, CHANGE, *ARGS)

    assert result.returncode != 0
    assert "fields" in result.stderr or "non-numeric" in result.stderr


def test_change_outside_run_fails(wrdata, script, time):
    path = envelope_run(wrdata, time, exponential(time, -0.1, 0.25e-6))
    result = script("mode_change.py", "--run", "mon", path, 2.9e-6, *ARGS)
    assert result.returncode != 0
    assert "outside the run" in result.stderr


def test_change_before_first_window_fails(wrdata, script, time):
    path = envelope_run(wrdata, time, exponential(time, -0.1, 0.25e-6))
    result = script("mode_change.py", "--run", "mon", path, 0.1e-6, *ARGS)
    assert result.returncode != 0
    assert "not covered" in result.stderr
