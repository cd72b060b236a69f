"""Merge the parallel MOS fingers of a flat Magic extraction into one device each, keeping every capacitor."""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    """The netlist can't be read as a flat extraction."""


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def unfold(lines):
    """Join '+' continuation lines onto the line before."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(line):
    words = line.split()
    model_at = next((index for index, word in enumerate(words) if word in MOS_MODELS), None)
    if model_at != 5:
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "params": params}


def merge(lines):
    """The netlist with each group of parallel fingers (same model, gate, bulk, length and pair of
    diffusion nets) written as one device of the summed width and finger count."""
    out, groups, order = [], {}, []
    inside = False
    for line in unfold(lines):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError("a subcircuit inside another: the extraction is not flat")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            out.append(("groups", None))
            inside = False
        device = parse_mos(line) if inside and lowered[:1] == "x" else None
        if device is None:
            out.append(("line", line))
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends, number(device["params"]["l"]))
        if key not in groups:
            groups[key] = {"first": device, "ends": ends, "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            order.append(key)
        group = groups[key]
        swapped = device["drain"] != ends[0]
        for name in SUMMED:
            # a finger drawn the other way round brings its drain area to the other end
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            if source_name in device["params"]:
                group["sums"][name] += number(device["params"][source_name])
        group["fingers"] += int(number(device["params"].get("ng", "1")))
    if inside:
        raise MergeError("no .ends: the netlist is cut off")
    if not order:
        raise MergeError("no MOS device found")

    text = []
    for kind, line in out:
        if kind == "line":
            text.append(line)
            continue
        for index, key in enumerate(order):
            group = groups[key]
            first = group["first"]
            params = OrderedDict(first["params"])
            for name in SUMMED:
                if name in params:
                    params[name] = f"{group['sums'][name]:.6g}"
            params["ng"] = str(group["fingers"])
            words = [f"Xm{index}", group["ends"][0], first["gate"], group["ends"][1], first["bulk"], first["model"]]
            text.append(" ".join(words + [f"{name}={value}" for name, value in params.items()]))
        order = []
    return text, sum(group["fingers"] for group in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as stream:
            lines = stream.readlines()
        text, fingers, devices = merge(lines)
    except OSError as error:
        print(f"error: merge_fingers: can't read {args.source}: {error.strerror}", file=sys.stderr)
        return 2
    except MergeError as error:
        print(f"error: merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 2
    with open(args.target, "w") as stream:
        stream.write(f"* written by layout/merge_fingers.py from {args.source}: {fingers} fingers in {devices} devices\n")
        stream.write("\n".join(text) + "\n")
    print(f"merge_fingers: {fingers} fingers in {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
