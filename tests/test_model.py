# ------------------------------------------------------------------------------
# test_model.py    the model's equations and readers on known answers
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import characterise, equations, ngspice
from model.errors import ModelError

ROOT = Path(__file__).resolve().parent.parent
KT0 = equations.BOLTZMANN * equations.T0


# ------------------------------------------------------------------------------
# Cascades
# ------------------------------------------------------------------------------

BLOCKS = {"quiet": {"gain": 10.0, "factor": 2.0, "iip3": 0.5},
          "loud":  {"gain": 4.0,  "factor": 8.0, "iip3": 2.0}}


def cascade_factor(first, second):
    """Noise factor of two blocks in series, summed at the output as the model does."""
    gain = first["gain"] * second["gain"]
    source = KT0 * gain
    added = {"first": (first["factor"] - 1) * KT0 * gain,
             "second": (second["factor"] - 1) * KT0 * second["gain"]}
    return equations.noise_factor(source, source, added)


@pytest.mark.parametrize("order", [("quiet", "loud"), ("loud", "quiet")])
def test_cascade_noise_follows_friis(order):
    first, second = (BLOCKS[name] for name in order)
    expected = first["factor"] + (second["factor"] - 1) / first["gain"]
    assert cascade_factor(first, second) == pytest.approx(expected, rel=1e-12)


def test_cascade_noise_depends_on_order():
    assert cascade_factor(BLOCKS["quiet"], BLOCKS["loud"]) == pytest.approx(2.7)
    assert cascade_factor(BLOCKS["loud"], BLOCKS["quiet"]) == pytest.approx(8.25)


@pytest.mark.parametrize("order", [("quiet", "loud"), ("loud", "quiet")])
def test_cascade_intercept(order):
    first, second = (BLOCKS[name] for name in order)
    voltage_gain = math.sqrt(first["gain"])
    expected = 1 / math.sqrt(1 / first["iip3"] ** 2 + voltage_gain ** 2 / second["iip3"] ** 2)
    found = equations.cascade_iip3([first["iip3"], second["iip3"]], [1.0, voltage_gain])
    assert found == pytest.approx(expected, rel=1e-12)


def test_cascade_intercept_values():
    quiet_first = equations.cascade_iip3([0.5, 2.0], [1.0, math.sqrt(10)])
    loud_first = equations.cascade_iip3([2.0, 0.5], [1.0, 2.0])
    assert quiet_first == pytest.approx(0.3922, abs=1e-4)
    assert loud_first == pytest.approx(0.2481, abs=1e-4)


def device(**terms):
    """Surface coefficients with the named ones set, as g20=0.3 for x^2."""
    g = {(i, j): 0.0 for i in range(4) for j in range(4 - i)}
    for name, value in terms.items():
        g[int(name[1]), int(name[2])] = value
    return g


NO_LOOP = {"fund": 0j, "second": 0j, "beat": 0j}


def test_intercept_of_a_cubic():
    """i = g1 v + g3 v^3 with no feedback: A_ip3 = sqrt(4/3 g1 / |g3|)."""
    amplitude = 1e-3
    fundamental, intermodulation, beat = equations.two_tone(1.0, 0.0, device(g10=0.02, g30=-0.06),
                                                            NO_LOOP, NO_LOOP, amplitude)
    found = equations.intercept_amplitude(amplitude, fundamental, intermodulation)
    assert found == pytest.approx(math.sqrt(4 / 3 * 0.02 / 0.06), rel=1e-9)
    assert beat == 0


def test_intercept_with_feedback_matches_the_closed_form():
    """With g2 fed back through the loop, the third-order term becomes
    g3 - (2/3) g2^2 (2 z(beat) + z(second)) for a loop measured with the device working."""
    g1, g2, g3 = 0.04, 0.19, 0.13
    loop = {"fund": 12.5 + 6.8j, "second": 17.3 + 4.8j, "beat": 2.9 + 0.56j}
    gate = 1.6 + 1.1j
    amplitude = 1e-4
    fundamental, intermodulation, _ = equations.two_tone(gate, 0.0, device(g10=g1, g20=g2, g30=g3),
                                                         loop, NO_LOOP, amplitude)
    epsilon = g3 - 2 / 3 * g2 ** 2 * (2 * loop["beat"] + loop["second"])
    expected = math.sqrt(4 / 3 * g1 / (abs(epsilon) * abs(gate) ** 2 * abs(1 - g1 * loop["fund"])))
    assert equations.intercept_amplitude(amplitude, fundamental, intermodulation) == pytest.approx(expected, rel=1e-9)


def test_beat_of_a_square_law():
    """i = g2 v^2 under two tones of amplitude A gives g2 A^2 at their difference."""
    fundamental, _, beat = equations.two_tone(1.0, 0.0, device(g10=0.01, g20=0.2), NO_LOOP, NO_LOOP, 0.01)
    assert beat == pytest.approx(0.2 * 0.01 ** 2)
    assert fundamental == pytest.approx(0.01 * 0.01)


def test_body_terminal_counts_like_the_gate():
    """A device driven at its body alone, with the same terms, gives the same lines."""
    terms = {"g10": 0.03, "g20": 0.1, "g30": -0.2}
    body = {"g01": 0.03, "g02": 0.1, "g03": -0.2}
    loop = {"fund": 5 + 1j, "second": 7 + 2j, "beat": 1 + 0j}
    by_gate = equations.two_tone(0.8 + 0.2j, 0.0, device(**terms), loop, NO_LOOP, 1e-3)
    by_body = equations.two_tone(0.0, 0.8 + 0.2j, device(**body), NO_LOOP, loop, 1e-3)
    assert by_body == pytest.approx(by_gate, rel=1e-9)


def test_surface_fit_recovers_terms():
    gate, body = np.meshgrid(np.linspace(0.62, 0.78, 41), np.linspace(-0.08, 0.08, 41))
    x, y = gate - 0.70, body
    current = 1e-3 + 0.02 * x + 0.004 * y + 0.05 * x ** 2 + 0.01 * x * y - 0.3 * x ** 3 + 0.02 * x ** 2 * y
    g = equations.surface(gate.ravel(), body.ravel(), current.ravel())
    assert g[1, 0] == pytest.approx(0.02, rel=1e-6)
    assert g[0, 1] == pytest.approx(0.004, rel=1e-6)
    assert g[2, 0] == pytest.approx(0.05, rel=1e-6)
    assert g[1, 1] == pytest.approx(0.01, rel=1e-6)
    assert g[3, 0] == pytest.approx(-0.3, rel=1e-6)
    assert g[2, 1] == pytest.approx(0.02, rel=1e-6)


# ------------------------------------------------------------------------------
# Switching pair
# ------------------------------------------------------------------------------

def square_split(phases):
    """An ideal pair's differential split, sampled half a step off the edges."""
    time = (np.arange(phases) + 0.5) / phases
    return np.where(np.cos(2 * math.pi * time) > 0, 1.0, -1.0)


@pytest.mark.parametrize("phases", [32, 64, 256])
def test_ideal_switching_gives_two_over_pi(phases):
    c1 = equations.fourier(square_split(phases), 1)
    assert abs(c1) / 2 == pytest.approx(2 / math.pi, rel=0.01)
    assert equations.switching_efficiency(c1) == pytest.approx(1.0, rel=0.01)
    assert abs(equations.fourier(square_split(phases), 0)) < 1e-12


def test_ideal_conversion_gain():
    c1 = equations.fourier(square_split(256), 1)
    gain = equations.conversion_gain(5.0, 0.02, equations.switching_efficiency(c1), 200.0)
    assert gain == pytest.approx(5.0 * 0.02 * (2 / math.pi) * 200.0, rel=1e-3)


def test_too_few_phases_fail():
    with pytest.raises(ModelError):
        equations.fourier(square_split(8), 3)


def test_folding_weights():
    c = {0: 0.1, 1: 1.2, 3: 0.4}
    density = {0: 1.0, (1, -1): 2.0, (1, 1): 3.0, (3, 1): 4.0}
    assert equations.folded(density, c) == pytest.approx(0.01 + 0.36 * 5.0 + 0.04 * 4.0)


# ------------------------------------------------------------------------------
# Injected tone at a switch gate
# ------------------------------------------------------------------------------

F_LO, F_TONE = 2.449e9, 3e6
WINDOW = (100e-9, 100e-9 + 1 / F_TONE)


def injection_run(grid, transfer):
    """A tone of 1 mV at 3 MHz and an IF that carries it through transfer in the
    window, over a DC offset and the LO's feedthrough. Before the window the IF
    carries twice the tone and a settling step, which a read over the wrong
    edges would see."""
    time = grid(0.0, WINDOW[1] + 2e-9)
    tone = 1e-3 * np.exp(2j * math.pi * F_TONE * time)
    settled = np.where(time < WINDOW[0], 2.0, 1.0) * transfer
    if_diff = (np.real(-1j * tone * settled) + 0.5e-3 + 0.08 * np.cos(2 * math.pi * F_LO * time + 0.3)
               + 0.02 * np.cos(4 * math.pi * F_LO * time) + 0.05 * np.exp(-time / 5e-9))
    return time, {"if_diff": if_diff, "inject": 1e-3 * np.sin(2 * math.pi * F_TONE * time)}


@pytest.mark.parametrize("transfer", [-0.27 + 0.01j, 0.27 - 0.01j, 0.09 * np.exp(1j)])
def test_injection_reader_recovers_the_transfer(transfer, wrdata, uneven_grid):
    path = wrdata("injection.txt", *injection_run(uneven_grid, transfer))
    found = characterise.read_injection(path, *WINDOW)
    assert abs(found - transfer) < 0.005 * abs(transfer)


def test_injection_window_of_a_part_period_fails(wrdata, uneven_grid):
    path = wrdata("injection.txt", *injection_run(uneven_grid, -0.27))
    with pytest.raises(ModelError):
        characterise.read_injection(path, WINDOW[0], WINDOW[0] + 0.8 / F_TONE)


def garbled(kind, time, columns):
    if kind == "short":
        keep = time < WINDOW[1] - 50e-9
        return time[keep], {name: column[keep] for name, column in columns.items()}
    if kind == "no_source":
        return time, {"if_diff": columns["if_diff"]}
    if kind == "silent_source":
        return time, {**columns, "inject": 0 * columns["inject"]}
    columns["if_diff"][len(time) // 2] = math.nan
    return time, columns


@pytest.mark.parametrize("kind", ["short", "no_source", "silent_source", "not_a_number"])
def test_garbled_injection_fails(kind, wrdata, uneven_grid):
    path = wrdata("injection.txt", *garbled(kind, *injection_run(uneven_grid, -0.27)))
    with pytest.raises(ModelError):
        characterise.read_injection(path, *WINDOW)


def test_missing_injection_fails(tmp_path):
    with pytest.raises(ModelError):
        characterise.read_injection(tmp_path / "injection.txt", *WINDOW)


# ------------------------------------------------------------------------------
# Low-frequency noise at the switch gates
# ------------------------------------------------------------------------------

# four phases of a switch with white and flicker parts, and a load that is white
SOURCES = {"switch": {"density": [5e-18, 8e-18, 13e-18, 20e-18], "flicker": [1e-18, 4e-18, 9e-18, 16e-18]},
           "load":   {"density": [2e-18, 3e-18, 2e-18, 1e-18], "flicker": [0.0] * 4}}


def test_frozen_transfer_averages_like_root_density():
    assert equations.frozen_transfer([-0.1, -0.3 + 0j, 0j, 0.2j]) == pytest.approx(0.15)
    assert equations.frozen_noise([1e-18, 4e-18, 9e-18, 16e-18], [0.0] * 4, False) == pytest.approx((0.0, 6.25e-18))


@pytest.mark.parametrize("order", [("switch", "load"), ("load", "switch")])
def test_injected_transfer_scales_only_the_gate_source(order):
    """A ratio of 2 quadruples the switch's flicker part (6.25 to 25) and leaves
    its white part (4) and the load (2) as they are."""
    parts = {name: equations.frozen_noise(SOURCES[name]["density"], SOURCES[name]["flicker"], True)
             for name in order}
    found = equations.injected_noise(parts, lambda name: name == "switch", 0.3 / equations.frozen_transfer([0.1, 0.2]))
    assert list(found) == list(order)
    assert found["switch"] == pytest.approx(29e-18)
    assert found["load"] == pytest.approx(2e-18)


# ------------------------------------------------------------------------------
# Noise referred to 290 K: a matched 6 dB pad at 105 C
# ------------------------------------------------------------------------------

PAD = """
.temp 105
vrf   src  0    dc 0 ac 1
Rs    src  in   50      noisy=0
R1    in   mid  16.61
R2    mid  out  16.61
R3    mid  0    66.93
Rl    out  0    50      noisy=0
.control
ac lin 1 100e6 100e6
let gain_z = v(out)
print real(gain_z) imag(gain_z)
noise v(out) vrf lin 1 100e6 100e6 1
print all
.endc
"""


def pad_reading(folder):
    """The pad's noise figure as the model reads a block: source noise at 290 K added by hand."""
    header = folder / "header.spice"
    header.write_text("* no models\n")
    log = ngspice.run(folder, "pad", PAD, str(header))
    transfer = equations.complex_of(ngspice.values(log), "gain_z")
    entries, _ = characterise.noise_entries(ngspice.values(log))
    source = equations.source_noise(abs(transfer) ** 2)
    added = {name: value ** 2 for name, value in entries.items()}
    return equations.db10(equations.noise_factor(source, source, added))


def check_pad(reading):
    """A matched 6 dB pad at 378.15 K: F = 1 + (L - 1) T / 290."""
    loss = 10 ** (6.02 / 10)
    expected = equations.db10(1 + (loss - 1) * 378.15 / 290)
    if abs(reading - expected) > 0.05:
        raise AssertionError(f"the pad reads {reading:.2f} dB, not {expected:.2f} dB")


def test_pad_at_105c_reads_6p89(tmp_path):
    reading = pad_reading(tmp_path)
    assert reading == pytest.approx(6.89, abs=0.05)
    check_pad(reading)


def test_pad_reading_of_6db_fails():
    with pytest.raises(AssertionError):
        check_pad(6.0)


# ------------------------------------------------------------------------------
# Missing and garbled output
# ------------------------------------------------------------------------------

def test_missing_value_fails():
    with pytest.raises(ModelError):
        ngspice.values("gain_z = 1.0\n", ["real(gain_z)"])


def test_garbled_value_fails():
    with pytest.raises(ModelError):
        ngspice.values("real(gain_z) = 1.0e-3.2x\n", ["real(gain_z)"])


def test_truncated_table_fails(tmp_path):
    table = tmp_path / "transfer.txt"
    table.write_text(" v-sweep  lo_diff\n-0.9 -0.2\n")
    with pytest.raises(ModelError):
        characterise.read_table(table, ["lo_diff"])


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "transfer.txt"
    table.write_text(" v-sweep  lo_diff\n-0.9 -0.2\n-0.8 -0.3\n-0.7 nan\n-0.6\n")
    with pytest.raises(ModelError):
        characterise.read_table(table, ["lo_diff"])


def test_missing_column_fails(tmp_path):
    table = tmp_path / "transfer.txt"
    table.write_text(" v-sweep  other\n-0.9 -0.2\n-0.8 -0.3\n-0.7 -0.4\n")
    with pytest.raises(ModelError):
        characterise.read_table(table, ["lo_diff"])


def test_garbled_value_in_a_tagged_block_fails():
    blocks = ngspice.tagged("at rf\nreal(port_z) = 1.0e-3.2x\nimag(port_z) = 0.5\n", "at")
    with pytest.raises(ModelError):
        equations.complex_of(blocks["rf"], "port_z")


def test_garbled_noise_entry_fails():
    blocks = ngspice.tagged("at band_0\nonoise.m.xdut.xcore.xm1 = 1e-9x\n", "at")
    with pytest.raises(ModelError):
        characterise.noise_entries(blocks["band_0"])


def test_empty_noise_listing_fails():
    with pytest.raises(ModelError):
        characterise.noise_entries({"onoise_spectrum": 1e-9})


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(ModelError):
        ngspice.run(tmp_path, "broken", "R1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n", str(header))


def test_model_bench_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
