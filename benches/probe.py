#!/usr/bin/env python3
"""Copy pa_taper and the merged pa_core with an ammeter in every source and in the switch gate,
and pa_top as pa_top_probe with the two copies in their places."""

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


def role(name, model):
    """Ammeter name for a device: by its model in the core, by its own name in the taper."""
    if "g5v0d10v5" in model:
        return "sw"
    if name is None:
        return "pu" if "pfet" in model else "pd"
    return name.lower()


def probed(name, path, by_model):
    ports, lines = devices(path)
    out = [f".subckt {name}_probe {' '.join(ports)}"]
    seen = set()
    for line in lines:
        fields = line.split()
        if fields[0][0] not in "Xx":
            out.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        meter = role(None if by_model else fields[0], model)
        if meter in seen:
            raise ValueError(f"{path}: two devices for ammeter {meter}; merge the fingers first")
        seen.add(meter)
        out.append(f"v{meter} {source} {source}_{meter} 0")
        fields[3] = f"{source}_{meter}"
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
    parser.add_argument("taper", help="netlist of pa_taper (build/cells/pa_taper.spice)")
    parser.add_argument("core", help="merged extraction of pa_core")
    parser.add_argument("top", help="netlist of pa_top (netlist/pa_top.spice)")
    args = parser.parse_args(argv)
    lines = [f"* written by benches/probe.py from {args.taper}, {args.core} and {args.top}"]
    lines += probed("pa_taper", args.taper, by_model=False)
    lines += probed("pa_core", args.core, by_model=True)
    lines += top_probe(args.top)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
