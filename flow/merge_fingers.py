"""Extracted netlist with parallel fingers merged"""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merged_lines(lines):
    groups = defaultdict(list)
    order = []
    kept = []
    dropped = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            kept.append(line)
            continue

        # Drop dummies with all four terminals on one net
        drain, gate, source, bulk, model = fields[1:6]
        if drain == gate == source == bulk:
            dropped += 1
            continue

        # Group fingers on the same nets, length and model
        parameters = dict(field.split("=", 1) for field in fields[6:])
        first, second = sorted((drain, source))
        key = (first, second, gate, bulk, model, parameters["l"])
        if key not in groups:
            order.append(key)
        groups[key].append((drain, source, parameters))

    # Sum widths, areas and perimeters, each area on the net that it touches
    devices = []
    for index, key in enumerate(order):
        first, second, gate, bulk, model, length = key
        width = 0.0
        area = {first: 0.0, second: 0.0}
        perimeter = {first: 0.0, second: 0.0}
        for drain, source, parameters in groups[key]:
            width += number(parameters["w"])
            area[drain] += number(parameters["ad"])
            area[source] += number(parameters["as"])
            perimeter[drain] += number(parameters["pd"])
            perimeter[source] += number(parameters["ps"])
        devices.append(
            f"XM{index} {first} {gate} {second} {bulk} {model} w={width:.6g} l={length} ng={len(groups[key])}"
            f" ad={area[first]:.6g} pd={perimeter[first]:.6g} as={area[second]:.6g} ps={perimeter[second]:.6g} pre_layout=0")
    fingers = sum(len(group) for group in groups.values())
    print(f"merge_fingers: {fingers} fingers into {len(devices)} devices, {dropped} shorted dummies dropped", file=sys.stderr)

    # Put the devices after the subcircuit line
    start = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    return kept[:start] + devices + kept[start:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args()
    with open(args.extracted) as stream:
        lines = stream.read().splitlines()
    with open(args.output, "w") as stream:
        stream.write("\n".join(merged_lines(lines)) + "\n")


if __name__ == "__main__":
    main()
