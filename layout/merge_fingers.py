#!/usr/bin/env python3
# ------------------------------------------------------------------------
# merge_fingers.py   parallel MOS fingers of an extraction merged
# ------------------------------------------------------------------------
# Magic writes every gate finger of the drawn core as its own transistor,
# about six times the schematic's count, and the whole-circuit run slowed by
# 1.35 times. Fingers that share gate, bulk, model, length and width and sit
# between the same two nets become one device with nf fingers, as the
# schematic draws them. Capacitors, resistors and every other line pass
# through unchanged. Shorted dummies (all four terminals on one net) are
# dropped, as LVS drops them.

import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2)] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6 or not MOS_MODEL.match(tokens[5]):
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{name}: stray token {token!r}")
        key, text = token.split("=", 1)
        params[key.lower()] = value(text)
    missing = [key for key in GEOMETRY if key not in params]
    if missing:
        raise NetlistError(f"{name}: missing {', '.join(missing)}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
        raise NetlistError(f"{name}: already merged (nf or m set)")
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, **params}


def merged_line(index, fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    total = {key: 0.0 for key in ("ad", "as", "pd", "ps")}
    for finger in fingers:
        swapped = finger["drain"] != drain
        total["ad"] += finger["as"] if swapped else finger["ad"]
        total["as"] += finger["ad"] if swapped else finger["as"]
        total["pd"] += finger["ps"] if swapped else finger["pd"]
        total["ps"] += finger["pd"] if swapped else finger["ps"]
    count = len(fingers)
    return (f"Xmerged{index} {drain} {first['gate']} {source} {first['bulk']} "
            f"{first['model']} w={first['w'] * count:.6g} l={first['l']:.6g} "
            f"nf={count} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g}")


def merge(text):
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    output, groups, inside = [], {}, False
    merged_count = 0
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside, groups = True, {}
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for fingers in groups.values():
                output.append(merged_line(merged_count, fingers))
                merged_count += 1
            inside = False
        elif inside and line[:1] in "xXmM":
            device = parse_mos(line)
            if device is not None:
                nets = {device["drain"], device["gate"], device["source"], device["bulk"]}
                if len(nets) == 1:
                    continue
                key = (device["model"], device["l"], device["w"], device["gate"],
                       device["bulk"], frozenset((device["drain"], device["source"])))
                groups.setdefault(key, []).append(device)
                continue
        output.append(line)
    if inside:
        raise NetlistError("no .ends after the last .subckt")
    if merged_count == 0:
        raise NetlistError("no MOS device in the netlist")
    return "\n".join(output) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            text = handle.read()
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
