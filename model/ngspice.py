# ------------------------------------------------------------------------------
# ngspice.py    runs the model's decks and reads their output
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

from model.errors import ModelError

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]:#(),+-]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|is not available|"
                     r"unable to open|undefined parameter|is not a valid|failed!|too (few|many) parameters",
                     re.I | re.M)


def run(folder, name, body, header=None, netlist=None):
    """Run one deck in folder, with the corner's header and the cells' netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise ModelError("SIGNOFF_HEADER does not name a file")
    deck = folder / f"{name}.sp"
    includes = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = FAILURE.search(log)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise ModelError(f"ngspice failed on {deck.name}: {reason}; see {folder / (name + '.log')}")
    return log


def values(log, names=None):
    """Lines 'name = number' of a log, each name's last value; every name asked for must be there."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2].rstrip(","))
            except ValueError:
                found[match[1].lower()] = math.nan
    for name in names or []:
        if name.lower() not in found:
            raise ModelError(f"the log holds no value for {name}")
        if not math.isfinite(found[name.lower()]):
            raise ModelError(f"the log's value for {name} is not a number")
    return found


def tagged(log, tag):
    """Values printed after an 'echo TAG' line, up to the next tag."""
    blocks, current = {}, None
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == tag:
            current = blocks.setdefault(words[1], [])
        elif current is not None:
            current.append(line)
    return {key: values("\n".join(lines)) for key, lines in blocks.items()}
