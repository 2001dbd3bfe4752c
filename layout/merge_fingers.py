#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py : folds the fingers of an extracted netlist into devices
# ----------------------------------------------------------------------------
"""Magic writes every finger of a drawn MOS device as a device of its own.
The OTA's 31 schematic devices become 371, which more than doubles the
transient time of the whole converter. This script folds the fingers that
share model, length, gate, bulk and the pair of channel nets into one device
with nf fingers, the summed width and the summed junction areas and
perimeters. Every other line, the capacitors included, is kept as it is."""

import sys

MOS_MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_device(line, number):
    words = line.split()
    if len(words) < 7 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"line {number}: no value in {word!r}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {key} is not a number: {value!r}")
    for key in SUMMED + ("l",):
        if key not in params:
            raise NetlistError(f"line {number}: device {words[0]} has no {key}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
        raise NetlistError(f"line {number}: device {words[0]} is already folded")
    drain, gate, source, bulk = words[1:5]
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "params": params}


def merge(lines):
    out = []
    groups = {}
    order = []
    inside = False
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            for key in order:
                out.append(fold(groups[key], len(out)))
            groups.clear()
            order.clear()
            inside = False
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        device = parse_device(line, number) if inside and line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        key = (device["model"], device["params"]["l"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = {"first": device, "fingers": 0,
                           "sums": {name: 0.0 for name in SUMMED}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        swapped = device["drain"] != group["first"]["drain"]
        for name in SUMMED:
            value = device["params"][name]
            if swapped and name in ("ad", "as", "pd", "ps"):
                value = device["params"][{"ad": "as", "as": "ad",
                                          "pd": "ps", "ps": "pd"}[name]]
            group["sums"][name] += value
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return out


def fold(group, index):
    first = group["first"]
    sums = group["sums"]
    return (f"XF{index} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
            f"{first['model']} ad={sums['ad']:.6g} as={sums['as']:.6g} "
            f"pd={sums['pd']:.6g} ps={sums['ps']:.6g} "
            f"w={sums['w']:.6g} l={first['params']['l']:.6g} nf={group['fingers']}")


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = merge(source.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("* folded by layout/merge_fingers.py from " + argv[1] + "\n")
        target.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
