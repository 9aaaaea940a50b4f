# ------------------------------------------------------------------------------
# gain_frequency.py    conversion gain against RF frequency at three corners
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
from pathlib import Path

import gain
import spectrum

ROOT = Path(__file__).resolve().parent.parent

CONFIG  = "signoff/dolmen_rx.toml"
CORNERS = ["tt", "ss_cold", "ff_cold"]

# Whole MHz, so that the 1 us window holds whole RF and LO periods.
RF_MHZ        = [2400, 2420, 2451, 2460, 2480]
IF_HZ         = 2e6
WINDOW        = (200e-9, 1200e-9)
POST_RF_MHZ   = 2451
POST_AGREE_DB = 0.01
POST_REFUSAL  = "the post of bench conv_gain exited with 1"

COLUMNS = ["corner", "rf_ghz", "lo_ghz", "gain_db", "rf_mv", "if_mv", "post_gain_db", "run"]


class SweepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def gain_arguments(rf, lo):
    parser = argparse.ArgumentParser()
    gain.add_arguments(parser)
    return parser.parse_args([
        "--rf", repr(rf), "--lo", repr(lo), "--if", repr(IF_HZ),
        "--start", repr(WINDOW[0]), "--stop", repr(WINDOW[1]),
    ])


def waveform(out):
    files = sorted(out.glob("spec/conv_gain/*/conv_gain.txt"))
    if len(files) != 1:
        raise SweepError(f"{out}: {len(files)} conv_gain.txt files, one expected")
    return files[0]


def post_gain(folder):
    log = folder / "post.log"
    found = re.findall(r"^gain_db = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SweepError(f"{log}: {len(found)} gain_db lines, one expected")
    return float(found[0])


def run_one(corner, rf_mhz, runs):
    rf = rf_mhz * 1e6
    lo = rf - IF_HZ
    out = runs / corner / f"rf_{rf_mhz}"
    command = [
        "signoff", "sim", CONFIG, "conv_gain", "--corner", corner, "--samples", "0", "-j", "1",
        "--at", f"rf_freq={rf:.0f}", "--at", f"lo_freq={lo:.0f}", "--out", str(out),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)

    # The bench's post line holds the tones at 2.451 and 2.449 GHz. Away from
    # them its gain_db is meaningless, or it refuses the run and signoff sim
    # exits 1, so the gain is measured here from the same waveform with the
    # run's own tones.
    try:
        if result.returncode != 0 and (rf_mhz == POST_RF_MHZ or POST_REFUSAL not in result.stdout):
            raise SweepError("signoff sim failed for a reason other than the post's tones")

        path = waveform(out)
        ratio, rf_amplitude, if_amplitude = gain.conversion_gain(str(path), gain_arguments(rf, lo))
        gain_db = spectrum.decibels(ratio)

        post_db = ""
        if rf_mhz == POST_RF_MHZ:
            post = post_gain(path.parent)
            if abs(post - gain_db) > POST_AGREE_DB:
                raise SweepError(f"post gives {post:.4f} dB against {gain_db:.4f} dB here")
            post_db = f"{post:.3f}"
    except (ValueError, OSError) as error:
        return None, f"{corner} at {rf_mhz} MHz: {error} (signoff sim exited {result.returncode})"

    return {
        "corner":       corner,
        "rf_ghz":       f"{rf / 1e9:.3f}",
        "lo_ghz":       f"{lo / 1e9:.3f}",
        "gain_db":      f"{gain_db:.3f}",
        "rf_mv":        f"{rf_amplitude * 1e3:.5f}",
        "if_mv":        f"{if_amplitude * 1e3:.4f}",
        "post_gain_db": post_db,
        "run":          str(path.parent.relative_to(ROOT)),
    }, None


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Conversion gain against RF frequency.")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at a time, one or two")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default="build/gain_frequency")
    args = parser.parse_args()

    if not 1 <= args.jobs <= 2:
        raise SweepError(f"--jobs {args.jobs}: one or two runs at a time")
    corners = args.corners.split(",")
    runs = (ROOT / args.runs).resolve()

    # one run a point
    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        tasks = [pool.submit(run_one, corner, rf_mhz, runs) for corner in corners for rf_mhz in RF_MHZ]
        for task in tasks:
            row, failure = task.result()
            if failure:
                failures.append(failure)
                print(f"failed: {failure}", flush=True)
            else:
                rows.append(row)
                print(f"{row['corner']} {row['rf_ghz']} GHz: gain_db = {row['gain_db']}", flush=True)

    # table of the measured points
    runs.mkdir(parents=True, exist_ok=True)
    table = runs / "gain_frequency.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{table}: {len(rows)} points, {len(failures)} failed")

    if failures:
        sys.exit(1)


if __name__ == "__main__":
    spectrum.run(main)
