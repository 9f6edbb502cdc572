#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_netlist.py: extracted oscillator with parallel fingers merged
# ----------------------------------------------------------------------------
# Magic writes every finger and every MIM unit as a device of its own, 502
# transistors where the schematic has 74, which makes each transient about
# four times as long. Fingers on the same four nets with the same length are
# one device with ng fingers, and MIM units on the same two nets are one
# device with m units, exactly as the schematic draws them. Wiring
# capacitors and every other line are kept as Magic wrote them.
import re
import sys
from collections import OrderedDict

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def params(words):
    found = {}
    for word in words:
        key, sep, text = word.partition("=")
        if not sep:
            raise ValueError(f"not a parameter: {word!r}")
        found[key.lower()] = text
    return found


def merge(lines):
    head, tail, mos, mims = [], [], OrderedDict(), OrderedDict()
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = words[1:5]
            given = params(words[6:])
            # a finger's source and drain swap from one finger to the next
            key = (words[5], gate, bulk, tuple(sorted((drain, source))), given["l"],
                   given.get("pre_layout", ""))
            entry = mos.setdefault(key, dict(name=words[0], drain=drain, source=source,
                                             fingers=[], w=0.0, area={drain: 0.0, source: 0.0},
                                             perimeter={drain: 0.0, source: 0.0}))
            entry["fingers"].append(value(given["w"]))
            entry["w"] += value(given["w"])
            # junction area and perimeter stay on the net they were drawn on
            entry["area"][drain] += value(given["ad"])
            entry["area"][source] += value(given["as"])
            entry["perimeter"][drain] += value(given["pd"])
            entry["perimeter"][source] += value(given["ps"])
        elif len(words) >= 4 and words[0][0] in "xX" and words[3] == "cap_cmim":
            given = params(words[4:])
            key = (words[1], words[2], given["w"], given["l"])
            entry = mims.setdefault(key, dict(name=words[0], m=0))
            entry["m"] += int(value(given.get("m", "1")))
        elif not mos and not mims:
            head.append(line)
        else:
            tail.append(line)
    body = []
    for (model, gate, bulk, _, length, layout), entry in mos.items():
        widths = set(round(w, 12) for w in entry["fingers"])
        if len(widths) != 1:
            raise ValueError(f"{entry['name']}: fingers of unequal width {sorted(widths)}")
        drain, source = entry["drain"], entry["source"]
        extra = f" pre_layout={layout}" if layout else ""
        body.append(f"{entry['name']} {drain} {gate} {source} {bulk} {model} "
                    f"w={entry['w']:.6g} l={length} ng={len(entry['fingers'])} m=1 "
                    f"as={entry['area'][source]:.6g} ad={entry['area'][drain]:.6g} "
                    f"ps={entry['perimeter'][source]:.6g} pd={entry['perimeter'][drain]:.6g}{extra}")
    for (top, bottom, width, length), entry in mims.items():
        body.append(f"{entry['name']} {top} {bottom} cap_cmim w={width} l={length} m={entry['m']}")
    return head + body + tail


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: vco_netlist.py EXTRACTED MERGED")
    source, target = sys.argv[1:]
    try:
        lines = open(source).read().splitlines()
    except OSError as exc:
        raise SystemExit(f"cannot read the extracted netlist: {exc}")
    if not any(line.lower().startswith(".subckt vco ") for line in lines):
        raise SystemExit(f"{source} holds no subcircuit vco")
    try:
        merged = merge(lines)
    except (KeyError, ValueError) as exc:
        raise SystemExit(f"{source}: {exc}")
    with open(target, "w") as out:
        out.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
