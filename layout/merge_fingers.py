#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    parallel long fingers of an extraction as one device
# ============================================================================
"""Magic writes every drawn finger as its own transistor. Fingers that share gate,
bulk, size and both diffusion nets become one device with m, each keeping its
share of the junctions. Channels under MIN_LENGTH stay apart, because the kit
draws one width and length deviation for each instance, which a merged device
then carries on every finger.
"""

import re
import sys

MIN_LENGTH = 0.5e-6

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def is_transistor(fields):
    return len(fields) >= 6 and fields[0][0] in "Xx" and fields[5].startswith("sg13_")


def parse(line):
    fields = line.split()
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"parameter without a value: {line.strip()}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise MergeError(f"device without {key}: {line.strip()}")
        value(params[key])
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    # keep the order of first appearance so that a diff stays readable
    order = []
    groups = {}
    for line in lines:
        fields = line.split()
        if not is_transistor(fields):
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = parse(line)
        if value(params["l"]) < MIN_LENGTH or value(params.get("m", "1")) != 1:
            order.append(("line", line))
            continue
        key = (model, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((name, drain, source, params))

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk, _, width, length = item
        name, drain, source, first = fingers[0]
        count = len(fingers)

        # junctions summed by net, whichever side each finger lists first
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for _, finger_drain, finger_source, params in fingers:
            area[finger_drain] += value(params["ad"])
            area[finger_source] += value(params["as"])
            perimeter[finger_drain] += value(params["pd"])
            perimeter[finger_source] += value(params["ps"])
        if drain == source:
            ad = as_ = area[drain] / (2 * count)
            pd = ps = perimeter[drain] / (2 * count)
        else:
            ad, as_ = area[drain] / count, area[source] / count
            pd, ps = perimeter[drain] / count, perimeter[source] / count

        rest = " ".join(f"{key}={text}" for key, text in first.items()
                        if key not in ("w", "l", "m") + JUNCTIONS)
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} ad={ad:.6g} pd={pd:.6g} "
                   f"as={as_:.6g} ps={ps:.6g} w={width} l={length} {rest} m={count}\n")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    try:
        merged = merge(lines)
    except MergeError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    if not any(is_transistor(line.split()) for line in merged):
        print(f"{argv[1]}: no transistor found", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
