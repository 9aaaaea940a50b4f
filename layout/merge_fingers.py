# ------------------------------------------------------------------------------
# merge_fingers.py    extracted core with parallel fingers merged
# ------------------------------------------------------------------------------
#
# Magic writes one MOSFET a finger and one MIM a unit. Fingers that share gate,
# body, model, length and finger width and whose drain and source join the
# same two nets become one device with nf fingers, and MIM units on the same
# two nets become one MIM of the summed area. Parasitic capacitors, resistors
# and every other line pass through unchanged, so the capacitance is Magic's.

import argparse
import math
import re
import sys
from collections import OrderedDict

MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def parameters(words):
    values = OrderedDict()
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {word}")
        values[name.lower()] = value
    return values


def number(text):
    return float(text)


def join_lines(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def merge(lines):
    mosfets = OrderedDict()
    mims = OrderedDict()
    body = []
    inside = False
    header = footer = None

    for line in join_lines(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            header = line
            continue
        if words[0].lower() == ".ends":
            footer = line
            inside = False
            continue
        if not inside or words[0].startswith("*"):
            continue

        if words[0][0] in "Xx" and len(words) >= 6 and words[5] in MOSFETS:
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:])
            fingers = int(values.get("nf", "1"))
            finger_width = number(values["w"]) / fingers
            key = (model, gate, bulk, frozenset((drain, source)),
                   round(number(values["l"]), 4), round(finger_width, 4))
            group = mosfets.setdefault(key, {"drain": drain, "source": source, "fingers": 0,
                                             "areas": {}, "perimeters": {}})
            group["fingers"] += fingers
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                group["areas"][node] = group["areas"].get(node, 0.0) + number(values.get(area, "0"))
                group["perimeters"][node] = group["perimeters"].get(node, 0.0) + number(values.get(perimeter, "0"))
            continue

        if words[0][0] in "Xx" and len(words) >= 4 and words[3] == MIM:
            top, bottom = words[1:3]
            values = parameters(words[4:])
            key = (top, bottom)
            mims[key] = mims.get(key, 0.0) + number(values["w"]) * number(values["l"])
            continue

        body.append(line)

    if header is None or footer is None:
        raise ValueError("no complete .subckt in the netlist")

    out = [header]
    for index, (key, group) in enumerate(mosfets.items()):
        model, gate, bulk, _, length, finger_width = key
        drain, source = group["drain"], group["source"]
        fingers = group["fingers"]
        if drain == source:
            # a device shorted across its channel, a dummy: its two sides are one net
            area = sum(group["areas"].values()) / 2
            perimeter = sum(group["perimeters"].values()) / 2
            drain_area = source_area = area
            drain_perimeter = source_perimeter = perimeter
        else:
            drain_area, source_area = group["areas"][drain], group["areas"][source]
            drain_perimeter, source_perimeter = group["perimeters"][drain], group["perimeters"][source]
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                   f"w={finger_width * fingers:.6g} l={length:.6g} nf={fingers} "
                   f"ad={drain_area:.6g} as={source_area:.6g} pd={drain_perimeter:.6g} ps={source_perimeter:.6g}")
    for index, ((top, bottom), area) in enumerate(mims.items()):
        side = math.sqrt(area)
        out.append(f"XC{index} {top} {bottom} {MIM} w={side:.6g} l={side:.6g}")
    out.extend(body)
    out.append(footer)
    return out, sum(group["fingers"] for group in mosfets.values()), len(mosfets)


def main():
    parser = argparse.ArgumentParser(description="Merge parallel fingers of an extracted netlist.")
    parser.add_argument("netlist", help="Magic's flat extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args()

    try:
        with open(args.netlist) as source:
            lines, fingers, devices = merge(source.readlines())
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")

    with open(args.output, "w") as output:
        output.write(f"* generated by layout/merge_fingers.py from {args.netlist}, do not edit\n")
        output.write("\n".join(lines) + "\n")
    print(f"merge_fingers: {fingers} fingers into {devices} MOSFETs, {args.output}")


if __name__ == "__main__":
    main()
