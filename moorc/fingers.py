"""Merges the fingers of an extracted netlist into one device each, for faster simulation.

Magic extracts every gate finger as a transistor of its own. Fingers that share gate, bulk, model and length
and join the same two nets are one device with nf fingers, and ngspice evaluates that in the time of one.
Dummies whose drain, source and gate are one net conduct nothing and are dropped. Capacitors and every
other line are kept as they are.
"""

import argparse
import re
from pathlib import Path

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """A device line that cannot be read."""


def parameters(text):
    values = {}
    for item in text.split():
        name, _, value = item.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value: {item}")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter that is not a number: {item}") from None
    missing = {"w", "l"} - set(values)
    if missing:
        raise NetlistError(f"device without {', '.join(sorted(missing))}")
    return values


def merge(lines):
    """The lines of a flat netlist with parallel fingers merged; returns (lines, fingers before, devices after)."""
    groups, kept, fingers = {}, [], 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if values.get("m", 1) != 1:
            raise NetlistError(f"{name}: m= is not merged")
        fingers += 1
        if drain == source == gate:
            continue
        first, second = sorted((drain, source))
        if (drain, source) != (first, second):
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (first, gate, second, bulk, model, values["l"])
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, **{item: 0.0 for item in SUMMED}}
            kept.append(("device", key))
        group = groups[key]
        group["nf"] += int(values.get("nf", 1))
        for item in SUMMED:
            group[item] += values.get(item, 0.0)
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        drain, gate, source, bulk, model, length = item
        group = groups[item]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} l={length:.6g} nf={group['nf']}")
    return out, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moorc.fingers", description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    lines = Path(args.source).read_text().splitlines()
    merged, fingers, devices = merge(lines)
    if devices == 0:
        raise SystemExit(f"{args.source}: no transistor found")
    header = f"* {Path(args.target).name}, written by python3 -m moorc.fingers from {Path(args.source).name}"
    Path(args.target).write_text("\n".join([header, *merged]) + "\n")
    print(f"{args.source}: {fingers} fingers into {devices} devices")


if __name__ == "__main__":
    main()
