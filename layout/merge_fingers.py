#!/usr/bin/env python3
# Merge extracted fingers of pa_array

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GROUPS = range(1, 7)
PAS = range(1, 4)

# Couplings below this go to VSSP on both of their nets. They are 3,700 of the 5,300 pairs and 2% of the
# capacitance, and the dense matrix that they make slowed the whole-circuit runs.
SMALL_COUPLING_F = 0.1e-15


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def read(path):
    """Device and capacitor lines of the one subcircuit in path, with its header and footer."""
    lines = open(path).read().replace("\n+", " ").splitlines()
    header = [line for line in lines if line.startswith(".subckt")]
    if len(header) != 1:
        sys.exit(f"merge_fingers: {path} must hold exactly one .subckt")
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            devices.append((words[1:5], words[5], dict(word.split("=") for word in words[6:])))
        elif words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[1], words[2], value(words[3])))
        else:
            sys.exit(f"merge_fingers: cannot read the line: {line}")
    return header[0], devices, capacitors


def merge(devices):
    """Fingers with the same gate, bulk, length, model and source-drain pair become one device."""
    merged = {}
    for (drain, gate, source, bulk), model, parameters in devices:
        key = (model, gate, bulk, parameters["l"], frozenset((drain, source)))
        entry = merged.setdefault(key, {"d": drain, "s": source, "w": 0.0, "ng": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        flipped = drain != entry["d"]
        entry["w"] += value(parameters["w"])
        entry["ng"] += int(parameters.get("ng", "1"))
        entry["ad"] += value(parameters["as" if flipped else "ad"])
        entry["as"] += value(parameters["ad" if flipped else "as"])
        entry["pd"] += value(parameters["ps" if flipped else "pd"])
        entry["ps"] += value(parameters["pd" if flipped else "ps"])
    return merged


def probe_names(merged):
    """Name the mid and tail nets of one half stack in each group by their schematic paths.

    ngspice takes a dot in a net name as it is, so a bench probes these nets by the same path on the schematic and
    on the extracted array.
    """
    cascodes = defaultdict(list)
    switches = {}
    for (model, gate, bulk, length, pair), entry in merged.items():
        if gate == "VCAS":
            cascodes[entry["d"] if entry["d"].startswith("OUT") else entry["s"]].append(pair)
        elif re.fullmatch(r"P\d+", gate):
            for net in pair:
                switches.setdefault((gate, net), pair)
    names = {}
    for pa in PAS:
        for group in GROUPS:
            line = f"P{2 * pa - 2 + group}"
            drain = f"OUTP{pa}" if group % 2 else f"OUTN{pa}"
            found = [(mid, pair) for pair in sorted(cascodes[drain], key=sorted) for mid in pair
                     if mid != drain and (line, mid) in switches]
            if not found:
                sys.exit(f"merge_fingers: no half stack of PA {pa}, group {group} on {line} and {drain}")
            mid = found[0][0]
            tail = next(net for net in switches[(line, mid)] if net != mid)
            names[mid] = f"xpa{pa}_group{group}_unit1.mid_a"
            names[tail] = f"xpa{pa}_group{group}_unit1.tail_a"
    return names


def main():
    parser = argparse.ArgumentParser(description="Merge the extracted fingers of pa_array into devices")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()

    header, devices, capacitors = read(arguments.source)
    merged = merge(devices)
    names = probe_names(merged)
    print(f"merge_fingers: {len(devices)} fingers into {len(merged)} devices, {len(capacitors)} capacitors")

    # Sum the capacitors between each pair of nets
    pairs = defaultdict(float)
    for first, second, farads in capacitors:
        pairs[tuple(sorted((names.get(first, first), names.get(second, second))))] += farads

    # Ground the small couplings on both of their nets
    grounded = 0
    for (first, second), farads in list(pairs.items()):
        if farads < SMALL_COUPLING_F and "VSSP" not in (first, second):
            del pairs[(first, second)]
            for net in (first, second):
                pairs[tuple(sorted((net, "VSSP")))] += farads
            grounded += 1
    print(f"merge_fingers: {grounded} couplings under {SMALL_COUPLING_F * 1e15:.1f} fF grounded on both nets")

    # Write the merged netlist
    lines = ["* pa_array, extracted by Magic, fingers merged by layout/merge_fingers.py", header]
    for number, ((model, gate, bulk, length, _), entry) in enumerate(merged.items()):
        drain, source = names.get(entry["d"], entry["d"]), names.get(entry["s"], entry["s"])
        lines.append(f"X{number} {drain} {gate} {source} {bulk} {model} w={entry['w']:.6g} l={length} "
                     f"ng={entry['ng']} ad={entry['ad']:.6g} as={entry['as']:.6g} pd={entry['pd']:.6g} "
                     f"ps={entry['ps']:.6g} pre_layout=0")
    for number, ((first, second), farads) in enumerate(pairs.items()):
        lines.append(f"C{number} {first} {second} {farads:.6g}")
    lines.append(".ends pa_array")
    open(arguments.target, "w").write("\n".join(lines) + "\n")
    print(f"merge_fingers: wrote {arguments.target}")


if __name__ == "__main__":
    main()
