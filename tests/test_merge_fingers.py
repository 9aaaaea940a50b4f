# ------------------------------------------------------------------------------
# test_merge_fingers.py    finger merging of an extracted netlist
# ------------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests/cases/extracted_pair.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = words
    return found


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_swapped_fingers_become_one_device():
    lines, fingers, count = merge_fingers.merge(CASE.read_text().splitlines(True))
    merged = devices(lines)
    assert (fingers, count) == (3, 2)

    pair = values(merged["XM0"])
    assert merged["XM0"][1:5] == ["a", "g", "b", "vss"]
    assert (float(pair["w"]), int(pair["nf"])) == (10.0, 2)

    # each side keeps its own area and perimeter, whichever finger it came from
    assert float(pair["ad"]) == pytest.approx(1.55 + 1.55)
    assert float(pair["as"]) == pytest.approx(0.825 + 0.825)
    assert float(pair["pd"]) == pytest.approx(10.62 + 10.62)

    # a finger on another gate stays apart
    assert merged["XM1"][2] == "vdd"


def test_mim_units_stay_apart():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines(True))
    assert "X3 a vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20" in lines
    assert "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines


def test_other_lines_pass_through():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines(True))
    assert "Cw0 a b 1.5e-16" in lines
    assert any(line.startswith("X5 vdd a vss sky130_fd_pr__res_high_po_0p35") for line in lines)


def test_garbled_device_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("w=5 l=0.15\nX1", "w=5 0.15\nX1"))
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(broken),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a parameter" in result.stderr


def test_missing_subcircuit_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("".join(line for line in CASE.read_text().splitlines(True) if not line.startswith(".ends")))
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(cut),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
