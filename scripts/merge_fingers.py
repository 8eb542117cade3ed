#!/usr/bin/env python3
"""Merge the parallel fingers of each transistor in a flat extracted netlist into one device.

Magic extracts every finger of a generated device as a transistor of its own. A finger group
that shares model, length, gate, bulk and the same pair of diffusion nets becomes one device with
the summed width, junction areas and perimeters and nf set to the finger count, which is how the
schematic writes it. Capacitors pass through; those of zero value are dropped.
"""

import argparse
import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None
    if value != value or value < 0:
        raise NetlistError(f"{where}: '{text}' is not a size")
    return value


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"device line too short: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{name}: parameter without a value: {field}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    missing = [key for key in SIZES + ("l",) if key not in params]
    if missing:
        raise NetlistError(f"{name}: missing {', '.join(missing)}")
    extra = set(params) - set(SIZES) - {"l"}
    if extra:
        raise NetlistError(f"{name}: unexpected parameter {', '.join(sorted(extra))}")
    sizes = {key: number(params[key], name) for key in SIZES}
    return name, drain, gate, source, bulk, model, params["l"], sizes


def merge(text, cell):
    lines = logical_lines(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise NetlistError(f"expected one .subckt, found {len(header)}")
    ports = header[0].split()[2:]
    if not ports:
        raise NetlistError("the .subckt has no ports")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("the .subckt has no .ends")

    groups = {}
    capacitors = []
    for line in lines:
        first = line.split()[0].upper()
        if first.startswith("X") and len(line.split()) > 5 and MOSFET.match(line.split()[5]):
            name, drain, gate, source, bulk, model, length, sizes = parse_device(line)
            # one orientation per diffusion pair, with the drain's sizes following the drain net
            if source < drain:
                drain, source = source, drain
                sizes = dict(sizes, ad=sizes["as"], pd=sizes["ps"], **{"as": sizes["ad"], "ps": sizes["pd"]})
            key = (model, length, gate, bulk, drain, source)
            group = groups.setdefault(key, dict.fromkeys(SIZES, 0.0) | {"nf": 0})
            for size in SIZES:
                group[size] += sizes[size]
            group["nf"] += 1
        elif first.startswith("C"):
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"capacitor line not understood: {line}")
            value = fields[3].lower().rstrip("f")
            if number(value, fields[0]) > 0:
                capacitors.append(fields)
        elif first.startswith("."):
            continue
        else:
            raise NetlistError(f"element not understood: {line}")
    if not groups:
        raise NetlistError("no transistors in the netlist")

    out = [f"* {cell}, extracted by Magic, parallel fingers merged", f".subckt {cell} {' '.join(ports)}"]
    for index, ((model, length, gate, bulk, drain, source), group) in enumerate(sorted(groups.items())):
        sizes = " ".join(f"{size}={group[size]:.6g}" for size in SIZES)
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} l={length} nf={group['nf']} {sizes}")
    for index, (_, first, second, value) in enumerate(capacitors):
        out.append(f"C{index} {first} {second} {value}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged = merge(text, args.cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.out, "w") as handle:
        handle.write(merged)


if __name__ == "__main__":
    main()
