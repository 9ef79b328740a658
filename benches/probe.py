#!/usr/bin/env python3
"""Copy pa_taper and the merged pa_core with an ammeter in every source and in the switch gate,
and pa_top as pa_top_probe with the two copies in their places."""

# The taper's meters carry the names of its schematic devices (vxmp1, ...), found in an
# extraction by model, gate and channel nets, so the power bench reads the same names
# from a schematic or a drawn taper.

import argparse
import re
import sys


def devices(path):
    """Subcircuit ports and device lines of a netlist, continuation lines joined."""
    ports, lines = None, []
    for line in open(path):
        line = line.rstrip("\n")
        header = re.match(r"^\**\.subckt \S+ (.*)$", line, re.IGNORECASE)
        if header:
            ports = header.group(1).split()
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and line[0] in "XxCcRr":
            lines.append(line)
    if ports is None or not any(line[0] in "Xx" for line in lines):
        raise ValueError(f"{path}: no subcircuit with transistors")
    return ports, lines


def channel(fields):
    """Model, gate and the unordered channel nets of a device line, in lower case."""
    drain, gate, source, _, model = (field.lower() for field in fields[1:6])
    return model, gate, frozenset((drain, source))


def schematic_names(path):
    """Device name and source net of a schematic netlist's devices, by model, gate and channel nets."""
    names = {}
    for line in devices(path)[1]:
        fields = line.split()
        if fields[0][0] not in "Xx":
            continue
        key = channel(fields)
        if key in names:
            raise ValueError(f"{path}: {names[key]} and {fields[0]} share model, gate and channel nets")
        names[key] = (fields[0].lower(), fields[3].lower())
    return names


def role(fields, names):
    """Ammeter name and the terminal it sits in (3 for the line's source, 1 for its drain): by
    model in the core, by schematic name in the taper, where it sits in the schematic's source."""
    model = fields[5]
    if names is None:
        if "g5v0d10v5" in model:
            return "sw", 3
        return ("pu" if "pfet" in model else "pd"), 3
    key = channel(fields)
    if key not in names:
        raise ValueError(f"{' '.join(fields[:6])}: no schematic device on these nets")
    name, source = names[key]
    return name, (3 if fields[3].lower() == source else 1)


def probed(name, path, names=None):
    ports, lines = devices(path)
    out = [f".subckt {name}_probe {' '.join(ports)}"]
    seen = set()
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "Xx":
            out.append(line)
            continue
        gate = fields[2]
        meter, terminal = role(fields, names)
        source = fields[terminal]
        if meter in seen:
            raise ValueError(f"{path}: two devices for ammeter {meter}; merge the fingers first")
        seen.add(meter)
        out.append(f"v{meter} {source} {source}_{meter} 0")
        fields[terminal] = f"{source}_{meter}"
        if meter == "sw":
            out.append(f"vgate {gate} {gate}_sw 0")
            fields[2] = f"{gate}_sw"
        out.append(" ".join(fields))
    out.append(f".ends {name}_probe")
    return out


def top_probe(path):
    """pa_top as pa_top_probe, with the probed taper and core in place of the cells."""
    out, inside = [], False
    for line in open(path):
        line = line.rstrip("\n")
        header = re.match(r"^\.subckt pa_top (.*)$", line, re.IGNORECASE)
        if header:
            out.append(f".subckt pa_top_probe {header.group(1)}")
            inside = True
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if re.match(r"^\.ends", line, re.IGNORECASE):
            out.append(".ends pa_top_probe")
            break
        fields = line.split()
        if fields[0][0] in "Xx" and fields[-1] in ("pa_taper", "pa_core"):
            fields[-1] += "_probe"
        out.append(" ".join(fields))
    if not inside or out[-1] != ".ends pa_top_probe":
        raise ValueError(f"{path}: no whole pa_top subcircuit")
    if sum(line.endswith("_probe") for line in out) != 3:
        raise ValueError(f"{path}: pa_top does not hold one pa_taper and one pa_core")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("taper", help="merged extraction of pa_taper")
    parser.add_argument("taper_schematic", help="schematic netlist of pa_taper (build/cells/pa_taper.spice)")
    parser.add_argument("core", help="merged extraction of pa_core")
    parser.add_argument("top", help="netlist of pa_top (netlist/pa_top.spice)")
    args = parser.parse_args(argv)
    lines = [f"* written by benches/probe.py from {args.taper}, {args.taper_schematic}, {args.core} and {args.top}"]
    lines += probed("pa_taper", args.taper, schematic_names(args.taper_schematic))
    lines += probed("pa_core", args.core)
    lines += top_probe(args.top)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
