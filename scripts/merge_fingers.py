#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist back into multi-finger devices.

Magic writes every finger as a device of its own, which triples the PSP
evaluations of a drawn block. Fingers with the same gate, bulk, length and
pair of source and drain nets become one device with their widths, finger
counts and junction areas and perimeters added. Dummies whose drain, gate
and source all sit on one net carry no current and are left out. Every
capacitor and every other element is kept as it is.
"""

import argparse
import re
import sys

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_(?:n|p)mos\w*)\s*(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameters(text):
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", text)
    if " ".join(f"{name}={value}" for name, value in pairs) != " ".join(text.split()):
        raise MergeError(f"cannot read the parameters {text!r}")
    return dict(pairs)


def merge(lines):
    """Return the netlist lines with parallel fingers merged and shorted dummies left out."""
    out, groups, order = [], {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = parameters(rest)
        if drain == gate == source:
            continue
        key = (model.lower(), gate, bulk, params.get("l"), frozenset((drain, source)),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng", "l"))))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "params": dict(params), "sums": {k: 0.0 for k in SUMMED}, "ng": 0}
            order.append(key)
            out.append(("device", key))
        group = groups[key]
        # a finger drawn the other way round has its drain on the group's source
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["drain"] else {}
        for k in SUMMED:
            if k in params:
                group["sums"][swap.get(k, k)] += number(params[k])
        group["ng"] += int(number(params.get("ng", "1")))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for k in SUMMED:
            if k in params:
                params[k] = f"{group['sums'][k]:.6g}"
        params["ng"] = str(group["ng"])
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        text.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} {fields}")
    return text, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        lines = open(args.extracted).read().splitlines()
        before = sum(1 for line in lines if MOS.match(line))
        if before == 0:
            raise MergeError(f"{args.extracted} holds no MOS device")
        merged, after = merge(lines)
    except (OSError, MergeError) as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write("* fingers merged by scripts/merge_fingers.py\n" + "\n".join(merged) + "\n")
    print(f"merge_fingers: {args.extracted}: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
