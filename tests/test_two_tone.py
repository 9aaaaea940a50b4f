# ------------------------------------------------------------------------------
# test_two_tone.py    two-tone intercept script on synthetic runs
# ------------------------------------------------------------------------------

import csv
import math

import numpy as np
import pytest

TONE_1  = 2.451e9
TONE_2  = 2.452e9
LO      = 2.449e9
COMMON  = 1.65
EMF     = 20e-3
START   = 800e-9
STOP    = 2800e-9
WINDOW  = ["--lo", LO, "--start", START, "--stop", STOP]
TONES   = ["--tones", TONE_1, TONE_2]


def two_tone_run(wrdata, time, if_lines, emf=(EMF, EMF), lo_leak=0.02e-3, port_tones=(TONE_1, TONE_2),
                 name="two_tone.txt"):
    """Source and port with both tones, and an IF holding the given lines (Hz to volts)."""
    source = (emf[0] * np.cos(2 * np.pi * port_tones[0] * time)
              + emf[1] * np.cos(2 * np.pi * port_tones[1] * time + 0.9))
    port = 0.5 * source + lo_leak * np.cos(2 * np.pi * LO * time)

    difference = 5e-3 * np.cos(2 * np.pi * LO * time + 1.0) + 8e-3
    for index, (frequency, amplitude) in enumerate(if_lines.items()):
        difference = difference + amplitude * np.cos(2 * np.pi * frequency * time + 0.3 * index)

    return wrdata(name, time, {
        "v(rf_src)": source,
        "v(rf_in)":  port,
        "v(if_p)":   COMMON + 0.5 * difference,
        "v(if_n)":   COMMON - 0.5 * difference,
    })


def lines(fundamental_2, fundamental_3, product_1, product_4):
    return {2e6: fundamental_2, 3e6: fundamental_3, 1e6: product_1, 4e6: product_4}


def expected_iip3(tone_dbm, fundamental, product):
    return tone_dbm + 10 * math.log10(fundamental / product)


@pytest.fixture
def time(uneven_grid):
    return uneven_grid(START - 10e-9, STOP + 10e-9, shortest=6e-12)


# ------------------------------------------------------------------------------
# Known intercepts
# ------------------------------------------------------------------------------

def test_known_intercept(wrdata, script, read_figures, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 60e-3, 0.8e-3, 0.6e-3))

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert values["iip3_1mhz_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert values["iip3_4mhz_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert values["if_2mhz_mv"] == pytest.approx(80.0, rel=1e-3)
    assert values["if_3mhz_mv"] == pytest.approx(60.0, rel=1e-3)
    assert values["im3_1mhz_mv"] == pytest.approx(0.8, rel=1e-3)
    assert values["im3_4mhz_mv"] == pytest.approx(0.6, rel=1e-3)
    assert values["floor_1mhz_mv"] < 1e-3
    assert values["floor_4mhz_mv"] < 1e-3


def test_lower_tone_level(wrdata, script, read_figures, time):
    emf = 6.3246e-3
    path = two_tone_run(wrdata, time, lines(25e-3, 25e-3, 25e-6, 25e-6), emf=(emf, emf))

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["tone_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert values["iip3_1mhz_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert values["iip3_4mhz_dbm"] == pytest.approx(-10.0, abs=0.05)


@pytest.mark.parametrize("product_1, product_4", [(1.6e-3, 0.4e-3), (0.4e-3, 1.6e-3)])
def test_products_read_apart(wrdata, script, read_figures, time, product_1, product_4):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, product_1, product_4))

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["iip3_1mhz_dbm"] == pytest.approx(expected_iip3(-30, 80e-3, product_1), abs=0.05)
    assert values["iip3_4mhz_dbm"] == pytest.approx(expected_iip3(-30, 80e-3, product_4), abs=0.05)


def test_tones_given_in_either_order(wrdata, script, read_figures, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 40e-3, 0.8e-3, 0.8e-3))

    forward = script("two_tone.py", path, "--tones", TONE_1, TONE_2, *WINDOW)
    reverse = script("two_tone.py", path, "--tones", TONE_2, TONE_1, *WINDOW)

    assert forward.returncode == 0, forward.stderr
    assert reverse.returncode == 0, reverse.stderr
    assert read_figures(forward.stdout) == read_figures(reverse.stdout)

    # each product goes with the tone next to it
    values = read_figures(forward.stdout)
    assert values["iip3_1mhz_dbm"] == pytest.approx(expected_iip3(-30, 80e-3, 0.8e-3), abs=0.05)
    assert values["iip3_4mhz_dbm"] == pytest.approx(expected_iip3(-30, 40e-3, 0.8e-3), abs=0.05)


# ------------------------------------------------------------------------------
# One tone and the floor
# ------------------------------------------------------------------------------

def test_one_tone_run_reads_product_lines(wrdata, script, read_figures, time):
    path = two_tone_run(wrdata, time, {2e6: 80e-3, 1e6: 2e-6, 4e6: 0.4e-3}, emf=(EMF, 0.0))

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert values["if_2mhz_mv"] == pytest.approx(80.0, rel=1e-3)
    assert values["line_1mhz_mv"] == pytest.approx(2e-3, rel=0.05)
    assert values["line_4mhz_mv"] == pytest.approx(0.4, rel=1e-3)
    assert not any(name.startswith("iip3") for name in values)


def test_line_between_products_sets_floor(wrdata, script, read_figures, time):
    if_lines = lines(80e-3, 80e-3, 0.8e-3, 0.8e-3) | {3.5e6: 0.05e-3}
    path = two_tone_run(wrdata, time, if_lines)

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode == 0, result.stderr
    values = read_figures(result.stdout)
    assert values["floor_4mhz_mv"] == pytest.approx(0.05, rel=1e-3)
    assert values["floor_1mhz_mv"] < 1e-3


def test_product_near_floor_fails(wrdata, script, time):
    if_lines = lines(80e-3, 80e-3, 0.8e-3, 0.8e-3) | {1.5e6: 0.2e-3}
    path = two_tone_run(wrdata, time, if_lines)

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode != 0
    assert "12.0 dB above" in result.stderr


def test_window_of_one_microsecond_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3))
    result = script("two_tone.py", path, *TONES, "--lo", LO, "--start", START, "--stop", START + 1e-6)
    assert result.returncode != 0
    assert "not a whole number" in result.stderr


def test_lo_off_tone_grid_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3))
    result = script("two_tone.py", path, *TONES, "--lo", 2.4495e9, "--start", START, "--stop", STOP)
    assert result.returncode != 0
    assert "whole multiple" in result.stderr


# ------------------------------------------------------------------------------
# Table rows
# ------------------------------------------------------------------------------

def test_rows_go_to_the_table_of_their_kind(wrdata, script, time, tmp_path):
    two = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3), name="two.txt")
    one = two_tone_run(wrdata, time, {2e6: 80e-3, 4e6: 0.4e-3}, emf=(EMF, 0.0), name="one.txt")
    tables = [tmp_path / "two_tone.csv", tmp_path / "one_tone.csv"]

    for path, corner in [(two, "tt"), (one, "tt"), (two, "ss_hot")]:
        result = script("two_tone.py", path, *TONES, *WINDOW, "--table", *tables, "--corner", corner)
        assert result.returncode == 0, result.stderr

    with open(tables[0]) as table:
        rows = list(csv.DictReader(table))
    assert [row["corner"] for row in rows] == ["tt", "ss_hot"]
    assert float(rows[1]["iip3_1mhz_dbm"]) == pytest.approx(-10.0, abs=0.05)

    with open(tables[1]) as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 1
    assert float(rows[0]["line_4mhz_mv"]) == pytest.approx(0.4, rel=1e-3)


def test_table_of_other_figures_fails(wrdata, script, time, tmp_path):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3))
    tables = [tmp_path / "two_tone.csv", tmp_path / "one_tone.csv"]
    tables[0].write_text("corner,gain_db\ntt,21.0\n")

    result = script("two_tone.py", path, *TONES, *WINDOW, "--table", *tables, "--corner", "tt")

    assert result.returncode != 0
    assert "does not match" in result.stderr


# ------------------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------------------

def mixed_run(wrdata, time, emf, name):
    """Product lines with a third-order part of IIP3 -10 dBm and a second-order part
    at 90 degrees to it, as an IM2 beat passed by a duty imbalance would add."""
    scale = emf / EMF
    wanted = 80e-3 * scale
    third = 0.8e-3 * scale ** 3
    second = 0.3e-3 * scale ** 2

    if_lines = {2e6: (wanted, 0.2), 3e6: (wanted, 0.7)}
    for frequency in (1e6, 4e6):
        if_lines[frequency] = (abs(third + 1j * second), np.angle(third + 1j * second) + 0.4)

    difference = 5e-3 * np.cos(2 * np.pi * LO * time + 1.0)
    for frequency, (amplitude, phase) in if_lines.items():
        difference = difference + amplitude * np.cos(2 * np.pi * frequency * time + phase)

    source = emf * (np.cos(2 * np.pi * TONE_1 * time) + np.cos(2 * np.pi * TONE_2 * time + 0.9))
    return wrdata(name, time, {
        "v(rf_src)": source,
        "v(rf_in)":  0.5 * source,
        "v(if_p)":   COMMON + 0.5 * difference,
        "v(if_n)":   COMMON - 0.5 * difference,
    })


def test_orders_split_from_two_levels(wrdata, script, time, tmp_path):
    tables = [tmp_path / "two_tone.csv", tmp_path / "one_tone.csv"]
    for emf, name in [(EMF, "high.txt"), (EMF / math.sqrt(10), "low.txt")]:
        path = mixed_run(wrdata, time, emf, name)
        result = script("two_tone.py", path, *TONES, *WINDOW, "--table", *tables, "--corner", "tt")
        assert result.returncode == 0, result.stderr

    orders = tmp_path / "orders.csv"
    result = script("two_tone.py", *TONES, "--lo", LO, "--split", tables[0], orders)

    assert result.returncode == 0, result.stderr
    with open(orders) as table:
        rows = {(row["line"], round(float(row["tone_dbm"]))): row for row in csv.DictReader(table)}
    assert len(rows) == 4
    for line in ("1mhz", "4mhz"):
        high, low = rows[(line, -30)], rows[(line, -40)]
        assert float(high["third_mv"]) == pytest.approx(0.8, rel=1e-3)
        assert float(high["second_mv"]) == pytest.approx(0.3, rel=1e-3)
        assert float(low["third_mv"]) == pytest.approx(0.8e-3 * 10 ** 1.5, rel=1e-3)
        assert float(low["second_mv"]) == pytest.approx(0.03, rel=1e-3)
        assert float(low["iip3_third_dbm"]) == pytest.approx(-10.0, abs=0.02)
        assert float(low["total_mv"]) > float(low["third_mv"])


def order_rows(path, turn_deg=0.0, levels=(-30, -40)):
    header = "corner,tone_dbm,if_2mhz_mv,if_3mhz_mv,im3_1mhz_mv,im3_4mhz_mv,"
    header += "if_2mhz_deg,if_3mhz_deg,im3_1mhz_deg,im3_4mhz_deg\n"
    lines = [f"tt,{level},80,80,0.8,0.8,{10 + turn_deg * index},20,30,40\n"
             for index, level in enumerate(levels)]
    path.write_text(header + "".join(lines))
    return path


def test_orders_refuse_runs_without_a_common_time(script, tmp_path):
    table = order_rows(tmp_path / "two_tone.csv", turn_deg=45.0)
    result = script("two_tone.py", *TONES, "--lo", LO, "--split", table, tmp_path / "orders.csv")
    assert result.returncode != 0
    assert "time reference" in result.stderr


def test_orders_refuse_one_level(script, tmp_path):
    table = order_rows(tmp_path / "two_tone.csv", levels=(-30,))
    result = script("two_tone.py", *TONES, "--lo", LO, "--split", table, tmp_path / "orders.csv")
    assert result.returncode != 0
    assert "two levels needed" in result.stderr


def test_orders_refuse_a_table_without_phases(script, tmp_path):
    table = tmp_path / "two_tone.csv"
    table.write_text("corner,tone_dbm,im3_1mhz_mv\ntt,-30,0.8\ntt,-40,0.03\n")
    result = script("two_tone.py", *TONES, "--lo", LO, "--split", table, tmp_path / "orders.csv")
    assert result.returncode != 0
    assert "tt" in result.stderr


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

def test_unequal_tones_fail(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3), emf=(EMF, 0.9 * EMF))
    result = script("two_tone.py", path, *TONES, *WINDOW)
    assert result.returncode != 0
    assert "differ" in result.stderr


def test_lo_stronger_than_tones_at_port_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3), lo_leak=2 * EMF)
    result = script("two_tone.py", path, *TONES, *WINDOW)
    assert result.returncode != 0
    assert "at the LO" in result.stderr


def test_tone_at_lo_frequency_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3), port_tones=(LO, TONE_2))
    result = script("two_tone.py", path, *TONES, *WINDOW)
    assert result.returncode != 0


def test_product_above_tone_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(0.5e-3, 80e-3, 0.8e-3, 0.8e-3))
    result = script("two_tone.py", path, *TONES, *WINDOW)
    assert result.returncode != 0
    assert "not below" in result.stderr


def test_run_ending_early_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time[time < 2000e-9], lines(80e-3, 80e-3, 0.8e-3, 0.8e-3))
    result = script("two_tone.py", path, *TONES, *WINDOW)
    assert result.returncode != 0
    assert "not covered" in result.stderr


def test_truncated_file_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3))
    text = path.read_text()
    path.write_text(text[:len(text) - len(text) // 50 - 7])

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode != 0
    assert "fields" in result.stderr or "not covered" in result.stderr


def test_garbled_file_fails(wrdata, script, time):
    path = two_tone_run(wrdata, time, lines(80e-3, 80e-3, 0.8e-3, 0.8e-3))
    text = path.read_text().splitlines(keepends=True)
    text[50000] = text[50000].replace("e-", "x-", 1)
    path.write_text("".join(text))

    result = script("two_tone.py", path, *TONES, *WINDOW)

    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_missing_source_column_fails(wrdata, script, time):
    path = wrdata("two_tone.txt", time, {"v(rf_in)": np.cos(time), "v(if_p)": np.sin(time),
                                         "v(if_n)": np.sin(time)})
    result = script("two_tone.py", path, *TONES, *WINDOW)
    assert result.returncode != 0
    assert "v(rf_src)" in result.stderr
